# Bounds as the locked rows give them; the stretch row must not count
[[spec]]
name = "pm_reg"
figure = "loop.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "pm_goal"
figure = "loop.pm_deg"
min = 60
unit = "deg"
stretch = true

[[spec]]
name = "vz_offset"
figure = "offset.vz_err_mv"
min = -25
max = 25
unit = "mV"

[[spec]]
name = "ilaser_vdd2"
figure = "vdd2.di_pct"
max = 3
unit = "%"

[[spec]]
name = "ilaser_vdd2_cross"
figure = "vdd2.di_pct"
max = 3
unit = "%"
