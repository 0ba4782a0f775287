# The top cell carries another name
failures = ["gds"]
figures = ["has no top cell ota_mirrors (top cells: ota_core)"]
top = "ota_core"
