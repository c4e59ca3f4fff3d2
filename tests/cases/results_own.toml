# test input: the drawn cells and one own stretch row
[[cell]]
name = "agrix_core"
layout = "build/layout/agrix_core.gds"

[[cell]]
name = "agrix_ea"
layout = "build/layout/agrix_ea.gds"

[[spec]]
name = "offset_3sigma"
figure = "dc.vos_mv"
min = -1.0
max = 1.0
about = "Offset, 3 sigma"
stretch = true

# two rows on one figure share their about text: the table lists them in this order
[[spec]]
name = "limit_low"
figure = "overdrive.is_lim_ua"
min = 13
about = "I_S with OUT held at GND"

[[spec]]
name = "limit_high"
figure = "overdrive.is_lim_ua"
max = 20
about = "I_S with OUT held at GND"

[[spec]]
name = "final"
figure = "overdrive.final_err_mv"
max = 51.25
about = "|OUT - 25 x Vsense| after an overdrive"
