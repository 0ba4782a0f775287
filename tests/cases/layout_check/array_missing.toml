# The sinks row is not placed
failures = ["row sinks", "fingers sinks", "dummies sinks", "centroid sinks"]
figures = ["row_sinks is not placed in ota_mirrors"]
omit_rows = ["sinks"]
