# A small configuration for tests/test_crossings.py: two rows on one bench, one with a lower and one with an
# upper limit, one stretch row, and one row at a parameter's value (at = {iload = 0}, as decode_0ma).
[[spec]]
name = "low_row"
figure = "bench1.a_v"
min = 1.5
unit = "V"

[[spec]]
name = "high_row"
figure = "bench1.b_us"
max = 100
unit = "us"

[[spec]]
name = "wish_row"
figure = "bench1.c"
max = 0
stretch = true

[[spec]]
name = "light_row"
figure = "bench1.a_v"
min = 1.5
unit = "V"
at = { iload = 0 }
