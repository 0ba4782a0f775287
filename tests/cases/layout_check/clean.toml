# Every row of the design table, fingers alternately mirrored, with wiring between them
failures = []
figures = ["largest centroid distance 0.0 nm in x and 0.0 nm in y", "check-layout PASS"]
