# test input: one own stretch row
[[spec]]
name = "offset_3sigma"
figure = "dc.vos_mv"
min = -1.0
max = 1.0
about = "Offset, 3 sigma"
stretch = true
