# Recorded cases of the chain post script

report_tt.rpt is the output of `sta` for a chain of five scl_buf_1 on the tt Liberty, written by benches/chain_sta.py at a 30 ns input slew and 10 fF on the last stage, in a scratch run of the bench scl_buf_1_chain_sta. It holds the longest and shortest paths to Y, rising and falling, with the slew of each point. The other reports are edited copies of it:

| file | change |
|---|---|
| report_truncated.rpt | cut inside the shortest falling path, without its arrival time and the end marker |
| report_garbled.rpt | the longest falling path's arrival time made unreadable |
| report_warning.rpt | a warning line from sta put in front |
| report_wrong_edge.rpt | the longest falling path made to end at Y rising |

setup_tt.txt holds the edge, load and edge times that benches/scl_buf_1_chain_sta.sp wrote in that run. The tests build their waveforms themselves, from ideal stages of known delay and slew.
