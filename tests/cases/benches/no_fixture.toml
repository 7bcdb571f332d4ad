# A configuration whose buffer has no fixture
include = "tests/cases/benches/corners.toml"

[[cell]]
name = "scl_buf_1"
ports = "A A_N Y Y_N VDD VSS VBN VBP"
