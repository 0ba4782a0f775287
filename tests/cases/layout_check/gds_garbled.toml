# The GDS is random bytes
failures = ["gds"]
figures = ["cannot be read"]
gds = "garbled"
