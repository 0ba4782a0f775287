# MB1 sits exactly one grid step left of MTP
failures = []
figures = ["5.0 nm in x (MB1 to MTP)"]

[[shift]]
row = "tail"
device = "MB1"
x_nm = -5
