[[bench]]
name = "powerup"
deck = "benches/powerup.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "dac"
deck = "benches/dac.sp"

[[spec]]
name = "powerup_settle"
figure = "powerup.settle_us"
max = 80
unit = "us"
about = "Bias settling after vdd reaches 1.08 V (transistors)"

[[spec]]
name = "noise"
figure = "noise.in_pa"
max = 60
unit = "pA"
about = "Input-referred noise | 10 Hz to 1 kHz (schematic)"

[[spec]]
name = "noise_stretch"
figure = "noise.in_pa"
max = 45
unit = "pA"
stretch = true
about = "Input-referred noise, stretch"

[[spec]]
name = "noise_mismatch"
figure = "noise.in_pa"
max = 60
unit = "pA"
samples = 3

[[spec]]
name = "vcm_range"
figure = "dac.vcm_v"
min = 0.62
max = 0.75
unit = "V"
about = "vcm from the bias cell (transistors)"

[[spec]]
name = "vcm_floor"
figure = "dac.vcm_v"
min = 0.66
unit = "V"
