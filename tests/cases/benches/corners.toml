# One corner, included by no_fixture.toml
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vsw = 0.154, iref = 1e-8}
