# The kit's corners CI characterises sg13g2_dfrbpq_1's delay arcs at, against the kit's tables:
# five of its six. The sixth, tt 1.20 V 25 C, is the sign-off library's own point: CI compares
# that library there instead of characterising the same cell at the same point twice.
[[point]]
corner = "tt"
vdd = 1.50
temp = 25

[[point]]
corner = "ss"
vdd = 1.08
temp = 125

[[point]]
corner = "ss"
vdd = 1.35
temp = 125

[[point]]
corner = "ff"
vdd = 1.32
temp = -40

[[point]]
corner = "ff"
vdd = 1.65
temp = -40
