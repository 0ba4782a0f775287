# The device table does not exist
failures = ["design"]
figures = ["check-layout FAIL"]
design = "missing"
