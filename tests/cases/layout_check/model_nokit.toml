# The NMOS unit finger takes a model that the kit does not have
failures = ["design"]
figures = ["unit nu: no layout for the model nokit", "check-layout FAIL"]
models = { nu = "nokit" }
