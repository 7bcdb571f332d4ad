# Characteriser test configuration of the tie cell under the library's replica fixture
include = "tests/cases/char/limits.toml"

[library]
cells = ["scl_tie"]

[[cell]]
name = "scl_tie"
ports = "HI LO VDD VSS VBN VBP"
bias = {VBN = "open", VBP = "open"}
levels = {HI = ["vdd - 0.9*vsw", "vdd - 0.1*vsw"], LO = ["vdd - 0.9*vsw", "vdd - 0.1*vsw"]}
fixture = """* Ideal replica bias from its own supply. The replica has four of the gate's devices in parallel at
* 4 x IREF (m=4 on every series segment), so its mismatch counts half. VBN holds the replica tail at
* that current, and VBP holds the replica output at VDD - vsw.
Vfx_dd fx_dd VSS {vdd}
Ifx_ref fx_dd fx_x {4*iref}
Xfx_i1a fx_x VDD fx_i1b VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_i1b fx_i1b VDD fx_i1c VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_i1c fx_i1c VDD fx_i1d VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_i1d fx_i1d VDD fx_t1 VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_t1a fx_t1 VBN fx_t1b VSS sg13_lv_nmos w=0.5u l=5.335u m=4
Xfx_t1b fx_t1b VBN fx_t1c VSS sg13_lv_nmos w=0.5u l=5.335u m=4
Xfx_t1c fx_t1c VBN VSS VSS sg13_lv_nmos w=0.5u l=5.335u m=4
Bfx_ref fx_ref VSS V = v(VDD) - {vsw}
Gfx_n VSS VBN fx_x fx_ref 1n
Cfx_n VBN VSS 10p
Rfx_n VBN VSS 1T
Xfx_l fx_r VBP fx_dd fx_r sg13_lv_pmos w=0.7u l=1.4u m=4
Xfx_i2a fx_r VDD fx_i2b VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_i2b fx_i2b VDD fx_i2c VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_i2c fx_i2c VDD fx_i2d VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_i2d fx_i2d VDD fx_t2 VSS sg13_lv_nmos w=0.5u l=0.5u m=4
Xfx_t2a fx_t2 VBN fx_t2b VSS sg13_lv_nmos w=0.5u l=5.335u m=4
Xfx_t2b fx_t2b VBN fx_t2c VSS sg13_lv_nmos w=0.5u l=5.335u m=4
Xfx_t2c fx_t2c VBN VSS VSS sg13_lv_nmos w=0.5u l=5.335u m=4
Gfx_p VSS VBP fx_r fx_ref 1n
Cfx_p VBP VSS 10p
Rfx_p VBP VSS 1T
"""
