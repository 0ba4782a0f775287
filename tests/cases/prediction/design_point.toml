# One operating point of the class-AB stage near the plan's values, with C_c and R_c from the MCPZC formula at 60 degrees
[stage]
name = "design_point"
gm1 = 2.5e-6
ro1 = 1e9
ca = 0.3e-12
gm2 = 16e-6
ro2 = 30e6
cl = 10e-12
mirror_pole = 1e6

[compensation]
# equations.mcpzc(2.5e-6, 16e-6, 10e-12, 0.3e-12, 60) to 4 significant digits
cc = 9.426e-13
rc = 7.256e5
