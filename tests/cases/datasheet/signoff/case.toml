include = "signoff/case.limits.toml"

[[bench]]
name = "osc"
deck = "benches/osc.sp"

[[spec]]
name = "refwin_early"
figure = "refwindow.refwin_rise_ns"
min = 2.4
unit = "ns"
about = "least reference window delay"
