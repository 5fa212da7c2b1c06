# The operating points the user named for the first release (issue 4): near-threshold cold,
# under the bonnet at 150 C (beyond the models' -40..125 C: flagged as extrapolated), and
# the slow corner's supply at cold crank.
[[point]]
corner = "tt"
vdd = 0.50
temp = -40

[[point]]
corner = "tt"
vdd = 0.80
temp = 150

[[point]]
corner = "ss"
vdd = 1.08
temp = -40
