# Characteriser test configuration: fixed bias voltages instead of a replica fixture
include = "tests/cases/char/limits.toml"

[library]
cells = ["scl_buf_1", "scl_tap"]

[[cell]]
name = "scl_buf_1"
ports = "A A_N Y Y_N VDD VSS VBN VBP"
legal = "A ^ A_N"
bias = {VBN = "0.1235", VBP = "0.9383"}
levels = {A = ["vdd - vsw", "vdd"], A_N = ["vdd - vsw", "vdd"], Y = ["vdd - 0.9*vsw", "vdd - 0.1*vsw"], Y_N = ["vdd - 0.9*vsw", "vdd - 0.1*vsw"]}
fixture = """
Rhold_n VBN VSS 1T
Rhold_p VBP VSS 1T
"""

[[cell]]
name = "scl_tap"
ports = "VDD VSS VBN VBP"
bias = {VBN = "open", VBP = "open"}
