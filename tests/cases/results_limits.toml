# test input: two rows as a locked file holds them
[[spec]]
name = "function"
figure = "dc.err_mv"
max = 51.25
about = "Transfer error, every corner and rail"

[[spec]]
name = "ripple"
figure = "ripple.rejection_db"
min = 20
about = "Output ripple below a 1 MHz VCC ripple"
