# The dummy between the two strips of the NMOS ncasc row is a PMOS dummy
failures = ["dummies ncasc"]
figures = ["finger 10 from the left is dummy_pc of the pmos unit pc, but the row's devices are nmos"]

[[rename]]
row = "ncasc"
position = 9
unit = "pc"
