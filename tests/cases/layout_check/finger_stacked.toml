# Two sinks fingers sit on one x, one above the other
failures = ["fingers sinks", "centroid sinks"]
figures = ["have one centre x"]

[[stack]]
row = "sinks"
positions = [1, 2]
