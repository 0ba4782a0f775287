# The GDS stops halfway
failures = ["gds"]
figures = ["cannot be read"]
gds = "truncated"
