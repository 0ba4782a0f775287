# M3 and M4 each within a grid step of MB3 but 7 nm apart
failures = ["centroid sinks"]
figures = ["7.0 nm in x (M4 to M3)"]

[[shift]]
row = "sinks"
device = "M3"
x_nm = 4

[[shift]]
row = "sinks"
device = "M4"
x_nm = -3
