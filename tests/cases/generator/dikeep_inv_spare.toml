[order]
spare_tracks = 1

[pins]
A = "input"
Y = "output"
