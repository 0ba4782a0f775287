# MB1 sits 4 nm right of MTP, inside one grid step
failures = []
figures = ["4.0 nm in x (MTP to MB1)"]

[[shift]]
row = "tail"
device = "MB1"
x_nm = 4
