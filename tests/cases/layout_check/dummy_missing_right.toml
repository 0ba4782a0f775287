# The right dummy of the ncasc row is left out
failures = ["fingers ncasc", "dummies ncasc"]
figures = ["the right end is fing_"]

[[omit]]
row = "ncasc"
dummy = -1
