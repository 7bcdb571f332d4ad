# Configuration of the leakage tests: the fixture of the test netlist scl_buf_1.spice
[[cell]]
name = "scl_buf_1"
fixture = """
* Ideal replica bias of the test netlist
Vfx_dd fx_dd VSS {vdd}
Ifx_ref fx_dd fx_x {4*iref}
Xfx_i1 fx_x VDD fx_t1 VSS sg13_lv_nmos w=1u l=1u m=4
Xfx_t1 fx_t1 VBN VSS VSS sg13_lv_nmos w=2u l=4u m=4
Bfx_ref fx_ref VSS V = v(VDD) - {vsw}
Gfx_n VSS VBN fx_x fx_ref 1n
Cfx_n VBN VSS 10p
Rfx_n VBN VSS 1T
Xfx_l fx_r VBP fx_dd fx_r sg13_lv_pmos w=1u l=2u m=4
Xfx_i2 fx_r VDD fx_t2 VSS sg13_lv_nmos w=1u l=1u m=4
Xfx_t2 fx_t2 VBN VSS VSS sg13_lv_nmos w=2u l=4u m=4
Gfx_p VSS VBP fx_r fx_ref 1n
Cfx_p VBP VSS 10p
Rfx_p VBP VSS 1T
"""

[[cell]]
name = "scl_tap"
