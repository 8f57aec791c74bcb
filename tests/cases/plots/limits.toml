# limits for tests/test_plots.py: a row without a bound and a row given twice
[[spec]]
name = "reported"
figure = "b.x"
unit = "%"

[[spec]]
name = "twice"
figure = "b.y"
max = 1.0

[[spec]]
name = "twice"
figure = "b.y"
max = 2.0
