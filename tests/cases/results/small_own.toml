# small_own.toml    project rows of the test configuration
[[spec]]
name   = "centroid"
about  = "Centroid offset"
figure = "layout.centroid_um"
max    = 0.1
unit   = "um"

[[spec]]
name   = "code"
about  = "Trim code inside the range"
figure = "trim.code"
min    = 1
max    = 30
