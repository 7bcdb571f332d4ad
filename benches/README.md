# Datasheet benches

The benches measure scl_buf_1, scl_sfbuf_1, scl_tie and scl_rbias for their spec rows. Each bench is a plain ngspice deck, or a script that signoff runs as a `command`, at each corner. A deck instantiates its cells by name, feeds them from `{vdd}`, holds the logic cells under the ideal replica-bias fixture or the real scl_rbias, and prints its figures as `name = number`. Signoff supplies the device models, the temperature, the corner parameters (`vdd`, `vsw` and `iref`) and the cell itself, extracted or from the CDL. The decks therefore hold no `.lib`, `.temp` or default for a corner parameter, and a corner that lacks a parameter stops the run with an ngspice error.

The edges and rate decks drive A and A_N differentially between VDD - vsw and VDD with 10 ns edges, and load Y and Y_N with 10 fF each to VSS. The fixture lines are the text of the library's `fixture` key in signoff/sg13g2_scl.cells.toml, and tests/test_benches.py fails if a deck's copy differs from it.

You run a bench at one corner with

    signoff sim signoff/sg13g2_scl.toml scl_buf_1_edges --corner tt

and add `--schematic` to simulate the CDL instead of the extracted netlist.

## scl_buf_1_edges

A rises at `hold` (5 us) and falls at twice `hold`, and the run ends at three times `hold`. The levels and currents are read just before each input edge, when Y has settled for a whole `hold`. The cell's VDD port is fed through the zero-volt source Vcell, which feeds nothing else, so the supply current leaves out the two replica branches of the fixture, which draw 2 x iref from the same VDD. U_T comes from a behavioural source that reads ngspice's `temper`, so it follows the temperature that signoff sets.

| figure | unit | meaning |
|---|---|---|
| swing_ut | U_T | static swing at Y (settled high level minus settled low level) divided by kT/q at the simulated temperature |
| swing_mv | mV | the same swing in millivolts |
| idd_na | nA | current through Vcell, the greater of the two static states |
| delay_rise_ns | ns | from A rising through VDD - vsw/2 to Y rising through the middle of its measured levels |
| delay_fall_ns | ns | from A falling through VDD - vsw/2 to Y falling through the middle of its measured levels |
| delay_ns | ns | the greater of delay_rise_ns and delay_fall_ns |
| vbn_mv | mV | the tail bias VBN that the fixture sets, which a real replica bias can make only at or above VSS |
| drift_mv | mV | change of the high level over the second half of its `hold`, plus change of the low level against the operating point |

The deck prints `Error: Y has not settled` when drift_mv exceeds `drift_limit`. Signoff then voids the run, so no figure of that run is judged.

| parameter | default | use |
|---|---|---|
| cload | 10f | load on each output |
| edge | 10n | rise and fall time of the inputs |
| hold | 5u | time in each input state |
| drift_limit | 1m | largest drift of the levels, in volts |

## scl_buf_1_rate

The inputs carry a square wave of frequency `rate`, so the data rate of the alternating pattern is twice that frequency. A rate passes when Y, read just before the last falling and the last rising input edge of a 10-period run, spans at least 90% of the static swing. Y is read there and not as a peak-to-peak value, because each input edge kicks Y through the gate-drain capacitance of the input pair and a peak-to-peak reading would pass rates that fail. The static swing is v(Y_N) - v(Y) at the operating point, where the two halves of the cell stand in opposite states.

The search is bounded by count. It tries `rate_low` and then `rate_high`, and then halves the bracket `steps` times in logarithmic steps, so each run has `steps` + 2 transients. The figure is the highest rate that passed, and the true limit lies below it by at most a factor of (rate_high/rate_low)^(1/2^steps), which is 1.8% for the defaults. The bracket scales with IREF, because the delay scales as 1/IREF, and each input edge is cut to a quarter of the period above 25 MHz, so that the pulse keeps a positive width.

| figure | unit | meaning |
|---|---|---|
| fmax_mhz | MHz | highest square-wave frequency at which Y still reaches 90% of its static swing, 10 fF on each output |

When Y misses 90% at `rate_low`, or still reaches it at `rate_high`, the deck prints an `Error:` line and no fmax_mhz. Signoff voids such a run, and you widen the bracket.

| parameter | default | use |
|---|---|---|
| cload | 10f | load on each output |
| edge | 10n | rise and fall time of the inputs, to be kept below a quarter of the shortest period |
| periods | 10 | periods simulated at each rate |
| rate_low | 100k × iref/10n | low end of the bracket, in Hz, so 100 kHz at 10 nA |
| rate_high | 10meg × iref/10n | high end of the bracket, in Hz, so 10 MHz at 10 nA |
| steps | 8 | halvings of the bracket |

## scl_buf_1_offset

The deck holds the common level of A and A_N at VDD - vsw/2 and sweeps their difference A - A_N from -vsw to +vsw in one DC analysis of `points` steps. The source VA sets half of the difference on A, and a voltage-controlled source mirrors it on A_N about the common level, so the common level stays fixed over the whole sweep. No load is placed on Y and Y_N, because the analysis is static.

The deck looks for the step over which v(Y) - v(Y_N) changes sign and interpolates linearly between its two points. A point at which the difference is exactly zero counts as positive, so a crossing that lands on a point is counted once. The interpolated value resolves the offset far more finely than the step, because the transfer curve is nearly straight where Y crosses Y_N. A positive offset_mv means that the cell needs A above A_N by that amount before Y equals Y_N. Without mismatch the schematic is symmetric and reads zero, so only an asymmetry of the extracted cell moves the crossing. The limits file judges the figure twice, in buf_offset on the nominal models and in buf_offset_mismatch over the mismatch samples.

| figure | unit | meaning |
|---|---|---|
| offset_mv | mV | A - A_N at which v(Y) equals v(Y_N), interpolated between the two sweep points around the crossing |
| step_mv | mV | step of A - A_N in the sweep, 2 x vsw / `points` |

When the sweep returns other than `points` + 1 points, the deck prints `Error: the sweep has ... points` and stops ngspice with exit status 1. When Y equals Y_N nowhere in the sweep or more than once, it prints `Error: Y equals Y_N ... times over the legal input range` and no offset_mv. An offset beyond vsw in either direction therefore gives an error and not a figure. Signoff voids such a run.

| parameter | default | use |
|---|---|---|
| points | 400 | steps of the sweep over 2 x vsw in A - A_N |

## island_leakage

The island capacitors of the signed-off netlist carry no current, but at 125 °C and 1 nA each island's junction to the substrate leaks a few percent of the tail. island_leakage.py is a `command` bench that puts the kit's junction model back. For each corner and sample it copies $SIGNOFF_NETLIST into $SIGNOFF_DIR and adds, inside the cell's .subckt, one ddnwpsub instance for each island of build/netlist/CELL.islands.json, from the island's net (NWell) to VSS (bn), with a zero-volt source in series that reads its current. The instance takes w and l from the island's bounding box and ab and pb from the island's own area and perimeter, so a notched island leaks by its real outline. The corner diode of ddnwpsub is the same in every instance, so the number of corners does not change the leakage.

The deck includes $SIGNOFF_HEADER, the copied netlist, the cell's `fixture` read from the configuration and the stimulus of scl_buf_1_edges, that is every element and parameter line of benches/scl_buf_1_edges.sp before its `.control`, without the deck's copy of the fixture. It runs the same transient and reads the levels at the same times. The currents are averaged over the last tenth of each input state, because the junction's capacitance turns the timestep's noise into current. The ddnwpsub instances add their own capacitance to the island capacitors, so the bench prints no delay. The deck sets ngspice's gmin to 1e-15 S, because the default 1e-12 S across each of the model's four diodes adds about 4 pA per island at 1 V, which is all of the current at 25 °C and a tenth of it at 125 °C. You run it with

    signoff sim signoff/sg13g2_scl.toml island_leakage --corner ss

| figure | unit | meaning |
|---|---|---|
| swing_ut | U_T | static swing at Y, as in scl_buf_1_edges, with the junctions in place |
| swing_mv | mV | the same swing in millivolts |
| idd_na | nA | current through Vcell in the greater static state, island leakage included |
| vbn_mv | mV | the tail bias that the fixture sets |
| drift_mv | mV | drift of the levels, as in scl_buf_1_edges |
| leak_NET_pa | pA | leakage of the island on net NET into the substrate, in its greater static state |
| leak_total_pa | pA | leakage of all islands together, in the greater static state |

The bench exits with status 1 and an `Error:` line, and prints no figure, when an input is missing or garbled (the island record, the netlist, the header, the fixture, or a stimulus deck that does not hold the configuration's fixture), when an island's net or VSS is not a net of the cell's .subckt, when ngspice fails or a measure is missing, and when the levels drift by more than `drift_limit`. An island whose record says it is a rectangle (four corners) must agree with its bounding box within 0.1%, and no island may hold more area than its bounding box or less edge.

| option | default | use |
|---|---|---|
| --cell | scl_buf_1 | cell whose .subckt receives the junctions |
| --config | signoff/sg13g2_scl.toml | configuration that holds the cell's fixture |
| --islands | build/netlist/{cell}.islands.json | island record |
| --stimulus | benches/{cell}_edges.sp | deck whose stimulus is used |
| --substrate | VSS | net of the junctions' substrate side |

At 1 nA and ss the output needs longer than the 50 us that the 1 nA rows of scl_buf_1_edges give it to settle with the junctions in place, so the rows of this bench run at `hold = 1e-4`.

tests/test_island_leakage.py runs the bench on a test netlist whose ddnwpsub is replaced by a fixed current per um² and per um of edge (tests/cases/leakage/known_junction.lib, a deliberate stand-in) and reads that current back for two unequal islands and for a notched one. With the kit's ddnwpsub it checks that an island at ss reads between the current of a lone junction at the low output level and at VDD, and that the islands read under 0.1 pA at tt.

## scl_sfbuf_1_edges

The deck is scl_buf_1_edges with scl_sfbuf_1 as the cell, and it reads the levels at the same times. Vcell feeds the whole cell, so idd_na holds the core, both followers and both sinks, about three times iref. It also reads the core output YC (v(xdut.YC)) before each edge, and prints the figures of the follower below besides those of scl_buf_1_edges.

| figure | unit | meaning |
|---|---|---|
| core_swing_ut | U_T | static swing at the core output YC |
| gain | | swing at Y divided by the swing at YC, the follower's gain over the swing |
| shift_high_mv | mV | YC minus Y with Y high |
| shift_low_mv | mV | YC minus Y with Y low |
| high_drop_mv | mV | VDD minus the high level of Y, the value of the corner parameter sfshift |

The corner parameters sfgain and sfshift of `levels` are the figures gain and high_drop_mv of this deck, taken on the schematic at each corner (at `iref = 1e-9` with `hold = 5e-5`, and at `iref = 1e-7`, for the range corners).

## scl_sfbuf_1_rate

The deck is scl_buf_1_rate with scl_sfbuf_1 as the cell, with the same search, bracket and figure fmax_mhz.

## scl_sfbuf_1_chain

Two chains of three scl_sfbuf_1 share the fixture's bias. The first stage of each is driven from ideal sources at VDD and VDD - vsw, one chain with A high and one with A low, and each later stage takes the outputs of the one before. The deck reads every stage at the operating point. Each swing is the output in the chain with A high minus the output in the chain with A low (for Y_N the other way round), so a stage of the wrong logic sense reads a negative swing.

| figure | unit | meaning |
|---|---|---|
| stage1_swing_ut, stage2_swing_ut | U_T | swing at Y of the first and second stage |
| swing_y_ut, swing_y_n_ut | U_T | swing at Y and at Y_N of the last stage |
| swing_ut | U_T | the smaller of swing_y_ut and swing_y_n_ut |
| high_v, low_v | V | Y of the last stage with A high and with A low |

## scl_tie_levels

The deck holds scl_tie under the fixture with `cload` on each output and reads it at the operating point. Vcell feeds the cell alone.

| figure | unit | meaning |
|---|---|---|
| hi_drop_ut | U_T | VDD minus HI |
| lo_swing_ut | U_T | VDD minus LO, which must be close to vsw |
| lo_swing_mv | mV | the same in millivolts |
| idd_na | nA | current through Vcell |
| vbn_mv | mV | the tail bias that the fixture sets |

The leakage bench takes its stimulus from benches/CELL_edges.sp by default, so `--cell scl_sfbuf_1` runs on the stimulus of scl_sfbuf_1_edges and puts the junctions on the inner nets YC and YC_N that its island record names.

## Running a deck without signoff

The tests run each deck in ngspice on the CDL with a wrapper that stands in for signoff. The wrapper replaces the title, loads `.lib cornerMOSlv.lib mos_tt` (or `mos_ss`) and `.temp`, includes the CDL with its kit devices called as subcircuits, and appends the corner's `.param` lines after the deck. A later `.param` wins in ngspice, so the same lines can override any default above, as `signoff sim --at hold=1e-6` does. Keep the `.lib` line in the wrapper, because signoff refuses a deck with a `.lib` of its own.

tests/test_handcalc.py runs scl_buf_1_edges at 100 fF and 1 pF on both corners and compares the rise and the fall delay with the single-pole estimate ln 2 x V_SW x C_L / I_SS, which must hold within a factor of 1.4.

tests/test_benches.py places a DC source in series with A in a copy of scl_buf_1_offset and checks that offset_mv reads the source back with its sign, and that a source beyond vsw gives the error line.

## scl_rbias

Three benches hold the replica bias scl_rbias. Each feeds IREF from an ideal source to VDD and VREF from a behavioural source at VDD - vsw, so the cell sees the corner's swing.

### scl_rbias.sp

VDD and IREF ramp from zero together over `ramp`, and VREF follows VDD. One scl_buf_1, the victim, takes VBN and VBP from the cell, with `cload` on each output and A high. The victim's state is read just before `hold`, when it switches once, and again at the end of the run. Every time is scaled as 1/IREF from its value at 10 nA. The settling time is the last moment before `hold` at which VBN or VBP lies outside `share` of its settled value. The time step is tstop/50000, 50 ns at 10 nA, which puts about fifty points in each period of ringing near the VBN loop's crossover. A coarser step can step over a ringing rail and report it as settled. A rail that still rings at `hold` gives a settling time equal to `hold`.

| figure | unit | meaning |
|---|---|---|
| gate_current_err_pct | % | the victim's supply current against IREF |
| swing_ut | U_T | the victim's static swing, Y high minus Y_N low |
| vbn_mv, vbp_mv | mV | the rails at the end of `hold` |
| settle_us | us | the greater settling time of VBN and VBP from the start of the ramp |
| switched_gate_current_err_pct, switched_swing_ut, switched_vbn_mv, switched_vbp_mv | | the same after the victim has switched |

| parameter | default | use |
|---|---|---|
| cload | 10f | load on each output of the victim |
| share | 0.01 | band about the settled rail that ends the settling time |
| ramp | 10u x 10 nA/IREF | rise time of VDD and IREF |
| hold | 2m x 10 nA/IREF | time before the victim switches |
| after | 0.5m x 10 nA/IREF | time after the switch |

### scl_rbias_loop.py

The loop bench is a `command` bench. It reads the netlist of scl_rbias from $SIGNOFF_NETLIST and breaks one loop at a time. For the VBN loop, the drain and source terminals on VBN of every PMOS move to a new port LOOP_DRIVE. These are MPA2 and the start-up device MST. MST must move with MPA2, because its current follows VBP, which follows VBN through the P replica, and a cut at MPA2 alone would leave that path closed inside the measured loop. For the VBP loop, every drain and source terminal on VBP moves. Gates, bulks and parasitic capacitors stay on the rail. A voltage source in series from LOOP_DRIVE to the rail and a current source into the rail inject in two AC runs, and the loop gain is combined by Middlebrook's double injection, T = (Tv·Ti - 1)/(Tv + Ti + 2). The rails carry `load` copies of scl_buf_1 in one static state, taken from `--unit`. The operating point must hold IREF and R within vsw/2 of VREF, so that a bias found in its off state gives an error and not a margin.

| figure | unit | meaning |
|---|---|---|
| pm_vbn_deg, pm_vbp_deg | degrees | phase margin at the first fall of the loop gain through 1 |
| fc_vbn_khz, fc_vbp_khz | kHz | the crossover frequency |
| dc_gain_vbn_db, dc_gain_vbp_db | dB | the loop gain at 1 mHz |
| load_units | | the count of unit loads |

| option | default | use |
|---|---|---|
| --load | 1 | unit loads, unless the corner parameter `load` is set (`at = {load = [1, 8]}`) |
| --unit | build/netlist/scl_buf_1.spice | netlist that holds the unit load's .subckt scl_buf_1 |

The bench exits with status 1 and an `Error:` line when a netlist or the header is missing, when the cell's ports differ from IREF VREF VBN VBP VDD VSS, when no terminal can be moved, when ngspice fails, when the bias is not alive, when a loop feeds back positively, and when no crossover lies between 1 mHz and 1 GHz. tests/test_rbias_loop.py tests the netlist editing, the reading of the injections and the margin on loops of known gain.

### scl_rbias_kick.sp

The slice switches all at once, lumped as one scl_buf_1 whose devices have m = `units` and whose outputs carry `units` x `cload`. Because every gate of the slice sees the same inputs and the same load, the lumped gate carries exactly the currents of `units` copies. A victim scl_buf_1 switches on the same edge, and the same victim under the ideal fixture, on rails of its own, serves as the reference. The planned decoupling is given as `cdec_n` and `cdec_p`.

| figure | unit | meaning |
|---|---|---|
| kick_vbn_mv, kick_vbp_mv | mV | greater excursion of each rail after the edge |
| victim_swing_err_pct | % | the victim's swing against the reference victim's |
| victim_delay_err_pct | % | the victim's delay against the reference victim's |

## scl_chain_sta, scl_buf_1_chain_sta and scl_sfbuf_1_chain_sta

scl_chain_sta chains four stages, scl_buf_1, scl_sfbuf_1, scl_buf_1 and scl_sfbuf_1, each stage's Y and Y_N driving the next stage's A and A_N, with `cload` on each output of the last stage. All four are biased by one scl_rbias on shared VBN and VBP, with IREF and IAMP from ideal current sources and VREF from an ideal source at VDD - vsw. The supply, VREF and the input sources rise from zero over `ramp`, and IREF and IAMP follow from 2 x `ramp` to 3 x `ramp`, so the bias must start by itself. A rises at `settle` and falls at `settle` + `hold`. The deck refuses a run in which VBN and VBP together move by more than `drift_limit` (peak to peak) over the second half of `settle`, or in which Y drifts by more than `drift_limit`, with an `Error:` line.

scl_buf_1_chain_sta and scl_sfbuf_1_chain_sta chain five of one buffer under the library's ideal fixture, from the operating point. A rises at `hold` and falls at 2 x `hold`, and the run ends at 3 x `hold`. Each deck refuses a run in which Y drifts by more than `drift_limit` before an edge.

In all three the first stage is driven differentially between VDD - vsw and VDD with straight ramps of `edge`. Each deck writes the waves of every stage's outputs to chain_waves.txt and the edge, load and edge times to chain_setup.txt in the run's folder.

| parameter | scl_chain_sta | the fixture chains | use |
|---|---|---|---|
| cload | 10f | 10f | load on each output of the last stage |
| edge | 10n | 50n | rise and fall time of the inputs |
| ramp | 1u | | rise time of the supply at power-up |
| settle | 120u | | time from power-up to the first edge |
| hold | 10u | 10u | time in each input state |
| drift_limit | 1m | 1m | largest movement of the bias and of the levels, in volts |

The post script chain_sta.py takes the chain's cells with `--stages` (as scl_buf_1,scl_sfbuf_1 or scl_buf_1*5) and the corner's Liberty from the configuration's `[[corner]] lib` (`--config`, signoff/sg13g2_scl.toml by default). It refuses an IREF other than the corner's, for which the Liberty was made. It measures each stage's crossing, the time at which its two outputs meet, and each output's slew between the Liberty's slew thresholds of its settled levels. It then builds the same chain as a Verilog netlist and times it in OpenSTA: the input transition is the part of the input ramp between the slew thresholds (30 ns for a 50 ns ramp at 20% and 80%), the load of each output of the last stage is cload_ff, and the inner nets carry the Liberty's pin capacitances. It reports OpenSTA's longest and shortest paths from A or A_N to Y for each edge of Y. Last, it times each stage alone, with the rise and fall slews that the chain gave each of its inputs and the next stage's pin capacitances as load. It exits with status 1 and an `Error:` line when sta fails or prints a warning, or when a crossing, slew or delay cannot be read.

| figure | unit | meaning |
|---|---|---|
| chain_rise_ns, chain_fall_ns | ns | from the inputs' crossing to the crossing of the last stage's outputs, for A rising and falling |
| sta_rise_ns, sta_fall_ns | ns | OpenSTA's longest path to Y rising and falling |
| sta_min_rise_ns, sta_min_fall_ns | ns | OpenSTA's shortest path |
| sta_error_pct | % | the larger of abs(chain - sta) / chain over both edges, for the longest path |
| sta_min_error_pct | % | the same for the shortest path |
| sta_bracket_pct | % | the least of (chain - shortest) / chain and (longest - chain) / chain over both edges, negative when the paths do not enclose the chain |
| stage_error_pct | % | the greatest abs(stage - arc) / stage over every stage, both edges and both inputs, each arc at its own input's slew |
| slew_error_pct | % | the greatest abs(sta - chain) / chain of a stage output's slew on OpenSTA's longest and shortest paths |

OpenSTA follows one output of each stage, the slower one on a longest path, while the next stage switches where its two inputs cross. The Liberty's output thresholds stand at the share of the swing where the outputs cross, so each arc ends there, and the longest path takes the arc from the input with the slower slew.

driver_waveform.py reads the waves of a chain run and prints the mean output edge of one stage as `[models] waveform`: for both edges, the share that each of the stage's two outputs has moved of its settled swing, averaged over the two pins and over both edges, in units of its time from 20% to 80%, from 0.2% to 99.8% of the way. You run it on the folder of a run of scl_buf_1_chain_sta, as `python3 benches/driver_waveform.py --run DIR --stages 5 --stage 3`.

tests/test_chain_sta.py checks both scripts' parsing and arithmetic on ideal chains of known delay and slew and on recorded reports in tests/cases/chain_sta/, and runs the post script with sta on the committed tt Liberty.
