# One finger cell of nfeeds has no shapes, so it has no centre
failures = ["fingers nfeeds", "dummies nfeeds"]
figures = ["fing_MB9 in row_nfeeds has no shapes"]
hollow = ["fing_MB9"]
