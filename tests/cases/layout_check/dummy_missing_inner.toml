# The second dummy from the left of the ncasc row is left out
failures = ["fingers ncasc"]
figures = ["fingers where the pattern"]

[[omit]]
row = "ncasc"
dummy = 1
