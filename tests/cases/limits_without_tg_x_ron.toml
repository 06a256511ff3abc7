# Written for tests/test_sizing_ota.py: a limits file with one row, and not tg_x_ron.
[[spec]]
name = "other"
max = 1
