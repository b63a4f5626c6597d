kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.20
temp = 25

[[corner]]
name = "slow_1p14V_125C"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast_1p26V_m40C"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"

[[spec]]
name = "band_low_edge"
figure = "osc.f_low_ghz"
max = 3.20
unit = "GHz"
about = "lowest frequency of band 0"

[[spec]]
name = "prescaler_power_down"
figure = "divider.current_ratio_pct"
max = 72
unit = "%"
about = "prescaler current in divide-by-4 over divide-by-5"

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 1.0
max = 2.5
unit = "MHz"
about = "closed-loop bandwidth"

[[spec]]
name = "quadrature_error"
figure = "quad.phase_error_deg"
max = 2.0
unit = "deg"
corners = ["slow_1p14V_125C"]
samples = 3
about = "quadrature error"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 50
unit = "mW"
corners = ["typ_1p20V_25C"]
about = "whole loop power"

[[spec]]
name = "logic_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["typ_1p20V_25C"]
about = "setup slack"

[[spec]]
name = "lock_time"
figure = "model.lock_time_us"
max = 20
unit = "us"
stretch = true
about = "lock time from reset"

[[spec]]
name = "prescaler_area"
figure = "prescaler.area_um2"
stretch = true
unit = "um2"
about = "prescaler area"
