# The left dummy of pcasc carries a suffix after its unit
failures = ["fingers pcasc"]
figures = ["_0 names no unit of ota_mirrors"]

[[rename]]
row = "pcasc"
position = 0
suffix = "_0"
