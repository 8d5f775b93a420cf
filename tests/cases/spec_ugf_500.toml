# The SKY130 specification with a unity-gain frequency of 500 MHz, which no sizing reaches.
# Binding rows hold at every corner after extraction; stretch rows are measured and gate nothing.
kind = "analog"
kit = "sky130"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 3.0
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "low"
cap = "low"

# BINDING ROWS, 2 PF PER OUTPUT
[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
cell = "fdfc_ota"
min = 66
unit = "dB"
about = "differential DC gain"

[[spec]]
name = "unity_gain_freq"
figure = "ac.ugf_mhz"
cell = "fdfc_ota"
min = 500
unit = "MHz"
about = "differential unity-gain frequency"

[[spec]]
name = "phase_margin"
figure = "ac.pm_deg"
cell = "fdfc_ota"
min = 60
unit = "deg"
about = "differential phase margin"

[[spec]]
name = "swing"
figure = "swing.swing_vpp"
cell = "fdfc_ota"
min = 2.8
unit = "Vpp"
about = "differential output swing"

[[spec]]
name = "cm_settling"
figure = "wake.cm_settle_us"
cell = "fdfc_ota"
max = 5
unit = "us"
about = "output common mode within 10 mV of its final value, from enable"

[[spec]]
name = "supply_current"
figure = "wake.idd_ua"
cell = "fdfc_ota"
max = 120
unit = "uA"
about = "supply current when enabled, bias included"

# STRETCH ROWS
[[spec]]
name = "noise"
figure = "noise.vn_nv"
cell = "fdfc_ota"
max = 25
unit = "nV/rtHz"
about = "input-referred noise density at 100 kHz"
stretch = true

[[spec]]
name = "offset"
figure = "offset.vos_mv"
cell = "fdfc_ota"
max = 2
unit = "mV"
about = "input offset, standard deviation of 40 fixed-seed mismatch runs"
samples = 40
statistic = "sigma"
stretch = true
