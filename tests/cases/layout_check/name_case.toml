# The first finger of pfeeds has its cell name in lower case
failures = ["fingers pfeeds"]
figures = ["names no device of ota_mirrors"]

[[rename]]
row = "pfeeds"
position = 1
lower = true
