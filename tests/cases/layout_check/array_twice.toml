# The nfeeds row is placed twice
failures = ["row nfeeds"]
figures = ["row_nfeeds placed 2 times"]
repeat_rows = ["nfeeds"]
