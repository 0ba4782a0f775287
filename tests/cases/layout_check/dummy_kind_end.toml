# The left dummy of the PMOS tail row is an NMOS dummy
failures = ["dummies tail"]
figures = ["finger 1 from the left is dummy_nu of the nmos unit nu, but the row's devices are pmos"]

[[rename]]
row = "tail"
position = 0
unit = "nu"
