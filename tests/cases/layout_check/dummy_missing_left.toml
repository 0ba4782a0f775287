# The left dummy of the tail row is left out
failures = ["fingers tail", "dummies tail"]
figures = ["fingers where the pattern", "the left end is fing_"]

[[omit]]
row = "tail"
dummy = 0
