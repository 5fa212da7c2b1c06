# Points the CI fit never sees (its grid: 0.45, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2 V x -40, 25, 125 C):
# cold near threshold, and warm between the grid's supplies and temperatures.
[[point]]
corner = "tt"
vdd = 0.55
temp = -40

[[point]]
corner = "tt"
vdd = 1.05
temp = 85
