.subckt vco a b
.ends vco
