# MB1 sits 6 nm right of MTP, just past one grid step
failures = ["centroid tail"]
figures = ["6.0 nm in x (MTP to MB1)", "check-layout FAIL"]

[[shift]]
row = "tail"
device = "MB1"
x_nm = 6
