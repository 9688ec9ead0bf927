# Figures of the test runs, as the crossings configuration names them
[[spec]]
name = "pm_reg"
figure = "loop.pm_deg"
stretch = true

[[spec]]
name = "vz_offset"
figure = "offset.vz_err_mv"
stretch = true

[[spec]]
name = "ilaser_vdd2"
figure = "vdd2.di_pct"
stretch = true

[[spec]]
name = "sink_margin"
figure = "stray.sink_margin_ma"
min = 0.2
unit = "mA"
