# Two unlike fingers of nfeeds trade places
failures = ["fingers nfeeds"]
figures = ["finger 3 from the left is MB9 where the pattern -PPWW- has MB6"]

[[swap]]
row = "nfeeds"
positions = [2, 3]
