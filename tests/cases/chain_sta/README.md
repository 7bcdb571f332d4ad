# Recorded cases of the chain post script

report_tt.rpt is the output of `sta` for the chain on the tt Liberty (lib/sg13g2_scl_tt.lib with scl_sfbuf_1), written by benches/chain_sta.py at a 6 ns input slew and 10 fF loads. The other reports are edited copies of it:

| file | change |
|---|---|
| report_truncated.rpt | cut inside the fall path, without its arrival time and the end marker |
| report_garbled.rpt | the fall arrival time made unreadable |
| report_warning.rpt | a warning line from sta put in front |
| report_wrong_edge.rpt | the fall path made to end at Y rising |

delays_tt.txt holds the figures that benches/scl_chain_sta.sp wrote at tt under the draft replica bias. delays_empty.txt, delays_missing.txt and delays_garbled.txt lack chain_fall_ns or hold it unreadable.
