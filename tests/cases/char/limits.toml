# Corner of the characteriser's test configuration
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vsw = 0.154, iref = 1e-8}
