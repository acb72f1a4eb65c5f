# A small configuration for the datasheet tests: one upper, one lower and one
# two-sided row, a stretch row, and a row that the run below did not measure.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "idd"
figure = "channel.idd_ma"
max = 9
unit = "mA"
at = {flo = [40e6, 120e6]}

[[spec]]
name = "opamp_pm"
figure = "tia_loop.dm_pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "conv_gain"
figure = "channel.gain_db"
min = 14
max = 22
unit = "dB"
at = {flo = [40e6, 120e6]}

[[spec]]
name = "hr3_cal"
figure = "model_cal.hr3_p10_db"
min = 55
unit = "dBc"
at = {flo = [40e6, 120e6]}

[[spec]]
name = "lo_edge"
figure = "lo_skew.edge_ps"
max = 80
unit = "ps"
at = {flo = 120e6}
stretch = true
