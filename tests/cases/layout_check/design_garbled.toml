# The device table is not TOML
failures = ["design"]
figures = ["check-layout FAIL"]
design = "garbled"
