# Island writer test configuration
[library]
cells = ["twin"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vsw = 0.154, iref = 1e-8}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
params = {vsw = 0.206, iref = 1e-8}
