# A small configuration for tests/test_crossings.py: two rows on one bench, one with a lower and one with an
# upper limit, and one stretch row.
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
