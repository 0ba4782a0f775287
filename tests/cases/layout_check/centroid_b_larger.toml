# M4 is off by more than M3
failures = ["centroid sinks"]
figures = ["8.0 nm in x (MB3 to M4)"]

[[shift]]
row = "sinks"
device = "M3"
x_nm = 3

[[shift]]
row = "sinks"
device = "M4"
x_nm = 8
