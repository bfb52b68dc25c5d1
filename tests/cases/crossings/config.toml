# small crossing configuration for the report's tests
[[corner]]
name = "tt_rc_high"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.8
temp = 27

[[bench]]
name = "vco"
deck = "benches/vco.sp"

[[spec]]
name = "function"
figure = "vco.function"
min = 1

[[spec]]
name = "centre_frequency"
figure = "vco.f_mhz"
min = 80
max = 120
unit = "MHz"

[[spec]]
name = "duty"
figure = "vco.duty_pct"
min = 47
max = 53
unit = "%"

[[spec]]
name = "duty_mismatch"
figure = "vco.duty_pct"
min = 47
max = 53
samples = 20
