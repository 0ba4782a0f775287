# M4 sits 6 nm above the other sinks
failures = ["centroid sinks"]
figures = ["6.0 nm in y (M3 to M4)"]

[[shift]]
row = "sinks"
device = "M4"
y_nm = 6
