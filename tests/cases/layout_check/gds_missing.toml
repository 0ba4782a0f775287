# No GDS is written
failures = ["gds"]
figures = ["does not exist"]
gds = "missing"
