Design review
=============

This table holds every finding of the reviews of the plan and of the work on the cells so far: the failing
case, its severity, the fix or the reason for none, and the test or run that covers it. R1 to R12 are the
findings of "Design review of the architecture" (the plan's first review and its review of the
island-junction change), and R13 to R17 those of its review of the repair step. S1 to S5 are the five cases of
the second review of the plan. W1 to W12 were found while the library moved to its own netlist with island
junctions, W13 when a review placed the PCells away from their defaults, W14 to W18 while scl_sfbuf_1, scl_tie
and scl_rbias were built, W19 to W22 while scl_rbias's VBN loop was repaired, W23 in the review of that repair,
W24 to W29 while the Liberty was made to add up along a chain, and W30 in a review of the documents.

The first review gave R1 to R7 no severity, and the second review gave its cases none. Their severity here
is the project's own rating: high where a signed-off figure or a planted fault would be wrong, medium where
a later cell or the study would be, low where only effort or time is at stake.

A row whose state is "not built yet" is carried by a ``plan:`` row of signoff/pending, and a row whose
figure is not met stands on the pending list with its reason. "Whole run" means the whole run of
``signoff run signoff/sg13g2_scl.toml`` that the README's datasheet names, and "range run" the whole run of
``signoff run signoff/sg13g2_scl_range.toml`` in the same CI job.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - The tap fault is not caught in a slice of two or more rows, because LU.b counts the taps of the
       rows beside it.
     - high
     - Taps stand in columns aligned across all rows. The fault removes one tap column from every row.
     - Not built yet (plan:fault_tap_removed, plan:slice). The [[fault]] must fail ``routed``.
   * - R2
     - The replica-bias loop rings with one cell on VBP (8° to 11° of phase margin).
     - high
     - The loop is compensated inside scl_rbias. Characterisation and signoff use an ideal replica fixture.
       The VBN loop has one integrating node since the repair (W19).
     - Rows rbias_margin_vbn and rbias_margin_vbp (bench scl_rbias_loop, 1 and 32 unit loads, 1, 10 and
       100 nA, IAMP = IREF/2 and 2·IREF, both corners) in the whole run.
   * - R3
     - A fixed 200 mV swing leaves the 4 to 6 U_T band.
     - high
     - V_SW is 6 U_T at each corner, given as the corner parameter ``vsw``. Every swing is stated in U_T.
     - Rows buf_swing, buf_swing_1na, buf_swing_100na and buf_swing_mismatch in the whole run.
   * - R4
     - A source-follower output is no plain shift of one V_GS, because its gain is about 1/n.
     - medium
     - The output levels of scl_sfbuf_1 come from its measured gain and shift at each corner, given as the
       corner parameters ``sfshift`` and ``sfgain`` of both configurations.
     - The logic check of scl_sfbuf_1 in the whole run and in the range run (its ``levels`` use both
       parameters), and the figures ``gain`` and ``high_drop_mv`` of bench scl_sfbuf_1_edges.
   * - R5
     - A CI budget measured on 8 cores does not bound a 2-core machine.
     - medium
     - ``.ci/run`` is budgeted at 100 core-minutes and timed under ``taskset -c 0,1``.
     - The README's section "CI time", renewed at this landing.
   * - R6
     - One scl_sfbuf_1 gives only one γ_I.
     - medium
     - The sink-to-tail ratio is a PCell parameter, and the study extracts each variant on its own.
     - The parameter ``sink_ratio`` (1 to 4): tests/test_follower_and_tie.py compiles every ratio, and the
       variants run checks ratio 4 with the kit's DRC and LVS. The study itself is not built yet
       (plan:study_gamma_i).
   * - R7
     - The first buffer's fixture needed scl_rbias, a cell of the second step.
     - low
     - The ideal replica fixture removes the dependence.
     - The whole run, which uses that fixture and no scl_rbias.
   * - R8
     - An own netlist with ddnwpsub subcircuits would not match the schematic, so signoff would refuse it.
     - high
     - Each island is a linear capacitor from its net to VSS at the mid-swing reverse bias. The leakage
       runs in a ``command`` bench that adds ddnwpsub.
     - The whole run signs off on build/netlist (pex, lvs, logic, arcs, spec pass). Bench
       island_leakage with rows leak_*_1na.
   * - R9
     - A diode-connected VBN mirror puts a gate's current 21 to 67% above IREF.
     - high
     - scl_rbias makes VBN with a replica tail under a fully-on input device, as the fixture does.
     - Rows rbias_gate_current and rbias_gate_current_switched (within 5% at 1, 10 and 100 nA, both
       corners) and rbias_swing in the whole run.
   * - R10
     - A long, narrow tail sets VBN at 1 nA and 125 °C, but the swing stays at 5.37 U_T.
     - high
     - The loss is found and cured, see W3. The 1 nA rows stay at their bounds.
     - Rows buf_swing_1na, buf_vbn_1na and leak_swing_1na at both corners. For the follower output that
       the finding estimated at 3.65 to 4.44 U_T, row sfbuf_leak_swing_1na (ddnwpsub on both of the core's
       islands, 1 nA, both corners, at least 4 U_T) and sfbuf_chain_swing_range at 1 nA.
   * - R11
     - The hand check of the junction misses the fixed corner term, a factor of 1.96.
     - medium
     - The writer computes area, perimeter and corner terms with their bias, and is checked at two island
       sizes so that the corner term is separated.
     - tests/test_islands.py, against ngspice's AC analysis of ddnwpsub within 5% at both corners.
   * - R12
     - A 0.5 by 16 um tail drawn straight widens the cell to about 45 sites.
     - medium
     - The tail folds into three series segments of 0.5u/5.335u stacked in the NMOS band, with the same
       series devices in the schematic.
     - drc, abutment and lvs of scl_buf_1 in the whole run. tests/test_stick.py.
   * - R13
     - Input thresholds moved to the outputs' crossing share would not measure from the crossing, and one
       Liberty file cannot hold the shares of both buffer types.
     - high
     - Only the output thresholds move, to the share at which the outputs cross at the middle of the tables;
       the inputs stay at 50%. The buffer types were first given Liberty files of their own, which OpenSTA
       cannot chain (W26), so both share one file per corner and one share, the mean of the two, each about
       1% of the swing off its own. The README's section "Liberty" states the shares and their spread.
     - Rows chain_sta_error, buf_chain_sta_error and sfbuf_chain_sta_error in the whole run, and the brackets
       (chain_sta_bracket and sfbuf_chain_sta_bracket on the pending list, W29). tests/test_characterize.py
       reads the crossing share again by hand from one run's waves.
   * - R14
     - scl_rbias's row breaks the tap columns, and its own ties can hide the tap fault in a small slice.
     - high
     - Not built yet. The slice keeps scl_rbias's row at one end with at least five logic rows, and a test
       names the rows that must report LU.b.
     - Not built yet (plan:slice, plan:fault_tap_removed).
   * - R15
     - The loop was benched at 8 unit loads, while five logic rows load VBN with about 30.
     - high
     - The load is stated as capacitance on each rail: one unit is 35.5 fF on VBN and 21.0 fF on VBP at tt.
       The margin rows run at 1 and 32 units, the kick and power-up rows at 32. The slice's extracted rail
       capacitance must stay under 32 units.
     - Rows rbias_margin_vbn and rbias_margin_vbp at 1 and 32 units, rbias_kick_* and rbias_startup_* at 32,
       and unit_load_vbn and unit_load_vbp, in the whole run. The slice's own figure is not built yet
       (plan:slice).
   * - R16
     - The CI budget was nearly spent before the slice.
     - medium
     - The budget is 120 core-minutes. The replica bias's benches were trimmed to fit their new rows (steps of
       tstop/20000 in the main bench, tstop/10000 in the power-up bench).
     - The README's section "CI time". The slice's own items are not built yet (plan:slice).
   * - R17
     - The second reference current IAMP was not carried through the benches and its range.
     - medium
     - scl_rbias takes IAMP after seven recorded topologies on one reference input had missed a row. IAMP is
       nominally IREF, specified from IREF/2 to 2·IREF, and every bench of scl_rbias (scl_rbias,
       scl_rbias_loop, scl_rbias_startup, scl_rbias_kick, scl_chain_sta) feeds it from the same ideal
       generator as IREF.
     - Rows rbias_margin_vbn and rbias_margin_vbp at IAMP = IREF/2 and 2·IREF in the whole run. The slice's
       bench is not built yet (plan:slice).
   * - S1
     - Device mismatch sets the swing, since one replica biases a whole slice.
     - high
     - Tail and loads grown and the fixture's replica built from four unit devices (first landing), kept
       through every resize since. scl_rbias's replica is one unit, and the mismatch of OTA2's pair MN3 and
       MN4 (0.3u/0.3u) moves the low level of every gate of a slice together: under scl_rbias the swing
       falls below 4 U_T in some samples at tt. No requirement sets a mismatch floor, so the cell stays.
     - Rows buf_swing_mismatch, buf_tail_mismatch and buf_offset_mismatch (30 fixed seeds at tt), under the
       fixture only. No row runs mismatch under scl_rbias.
   * - S2
     - A chain of scl_sfbuf_1 loses swing, because each follower has a gain under one.
     - high
     - The swing, delay and logic rows of scl_sfbuf_1 must hold with inputs from a settled chain.
     - Row sfbuf_chain_swing (at least 4 U_T at the last of three, both corners) in the whole run, and
       sfbuf_chain_swing_range at 1 nA and 100 nA in the range run.
   * - S3
     - The range from 1 nA to 100 nA is never simulated.
     - high
     - Spec rows at IREF = 1 and 100 nA at both corners, and the range configuration for logic, Liberty
       and arcs.
     - Rows buf_*_1na and buf_*_100na in the whole run. The range run (logic at both currents and both
       corners).
   * - S4
     - Abutted slices short their bias rails.
     - medium
     - VBN and VBP end inside scl_endcap, clear of the slice's outer edges.
     - Not built yet (plan:scl_endcap).
   * - S5
     - Many gates kick VBP together.
     - medium
     - The kick row of scl_rbias switches every gate of the largest slice at once. MCP is sized for 32 units.
     - Rows rbias_kick_vbp, rbias_kick_vbn, rbias_kick_swing and rbias_kick_delay (bench scl_rbias_kick,
       32 unit loads, no decoupling since scl_decap_4 is not built) in the whole run.
   * - W1
     - The signed-off netlist had no island junctions, so Liberty and the datasheet understated the
       delay at 10 fF by about a third.
     - high
     - scl.islands measures each island from the GDS and adds its capacitor to the netlist of
       ``signoff extract``. Liberty, logic, arcs and spec all simulate that netlist.
     - The whole run, tests/test_islands.py, and the README's table of delay with and without the
       corner term.
   * - W2
     - Compact islands save little, because the corner term of ddnwpsub is fixed for every instance.
     - low
     - None is possible in the layout. Butted ties shrink each island from 3.795 by 1.62 um to 3.57 by
       1.62 um (8.23 to 8.05 fF at 0.977 V), and the smaller loads of W3 to 2.97 by 1.32 um (7.33 fF).
     - The README's area and delay table.
   * - W3
     - At 1 nA and 125 °C the on input device works in its linear region (V_DS of 3.3 mV), so the off
       device carries 7.6% of the tail and the swing reads 5.37 U_T. The off branch is 85% of the loss,
       the islands' leakage 7%, the load's source junction 5%, the fixture 2%.
     - high
     - Each input device becomes four series segments of 0.5u/0.5u, whose higher threshold lowers the
       tail node. The loads shrink to 0.7u/1.4u to win back the delay of the stack.
     - Rows buf_swing_1na and leak_swing_1na. Three recorded attempts in the README.
   * - W4
     - The island capacitors take the delay at 100 nA and ss past its 40 ns bound.
     - medium
     - The smaller loads and islands of W3 bring it back to 39.8 ns, with 0.4% of margin.
     - Row buf_delay_100na.
   * - W5
     - signoff's logic check has no ``at``, so it ran at 10 nA only, and at 1 nA the step of 2 us was
       too short.
     - medium
     - The range configuration has corners at 1 nA and 100 nA with Liberty of their own. signoff takes
       the step from each corner's Liberty (about 30 us at 1 nA).
     - The range run: logic, liberty and arcs at tt_1na, ss_1na, tt_100na and ss_100na.
   * - W6
     - The characteriser sized its runs for 5 fF of the cell's own load, too little once the islands
       are in the netlist, and at 100 nA an output still moved after 12 time constants.
     - low
     - The own load is read from the netlist's capacitors, and runs last 24 time constants.
     - tests/test_characterize.py. The arcs check of both runs.
   * - W7
     - ngspice's default gmin across each of ddnwpsub's four diodes adds about 4 pA per island, all of
       the apparent leakage at 25 °C.
     - low
     - The leakage bench sets gmin to 1e-15 S.
     - tests/test_island_leakage.py.
   * - W8
     - The island capacitor leaves out the model's temperature scaling.
     - low
     - None needed. The written value errs high, by 0.3% for scl_buf_1's island and by up to 14% for a
       20 by 20 um well at 125 °C.
     - tests/test_islands.py compares the written value with ngspice at both corners' temperatures.
   * - W9
     - With signoff's KLU solver, ngspice stalled at a 10 ps step on one arcs transient at ss and one at
       tt_1na, for more than 20 minutes each, where the sparse solver took under a second.
     - medium
     - Both configurations pass ``rshunt=1e15`` (1 fA per volt on each node) through ``[spice] options``,
       and the characteriser takes the same options. The stall is a numerical one: removing any small
       capacitor also ended it, so a later cell can meet it again.
     - The arcs check of both runs. tests/test_characterize.py for the options.
   * - W10
     - The Verilog model carries the delays of the 10 nA typical Liberty, which lie outside the 1 nA tables.
     - low
     - None in this landing. A gate-level simulation at another current takes its delays from that
       corner's Liberty (SDF), not from the model.
     - signoff's liberty check of the range run, which passes.
   * - W11
     - tests/test_benches.py runs the decks on the committed CDL, so it passes while the committed CDL and
       the fixture describe different devices.
     - low
     - None in this landing. signoff's spec rows run the decks on the extracted cell, and ``rebuilt`` holds
       the committed CDL to the schematic.
     - The whole run (rebuilt, spec).
   * - W12
     - Liberty's internal energy of every output edge is negative (−0.5 to −72 fJ), because the
       characteriser subtracts the load's C·VDD²/2 while an SCL output swings only V_SW.
     - low
     - None needed. A power tool adds C·VDD²/2 for each output edge, so the sum is the energy that the
       supply really gives, which is near zero beyond the standing current.
     - signoff's arcs check, which compares each pin's energy within a factor of 1.35.
   * - W13
     - PCells refused most legal sizings away from their defaults: w_tail 2.5 um (NW.d), l_tail 8 um (a
       Metal1 short), w_pair 2 um (Gat.b), w_load 2 um (NW.d), among others.
     - medium
     - Stated ranges for every parameter, with the parameter and range named in each refusal; folding into
       parallel fingers and chains, with the same chains in the schematic; a spread floorplan where the
       compact one cannot hold a sizing; LU.a and LU.b held inside wide cells of the spread floorplan (W25
       covers the compact one); M1.e measured as the kit's deck does.
     - tests/test_ranges.py (41 grid points through the compiler's checks) and
       signoff/sg13g2_scl_variants.toml (the kit's DRC and LVS and a swing row on the extreme sizings),
       both in the CI run of commit a35084a.
   * - W14
     - A thin-oxide gate leaks about 144 pA per um² at 1 V (tt), more than IREF at 1 nA, so thin-oxide
       capacitors on the replica's top and on VBP pulled the gate current 27% off at 1 nA and collapsed
       the swing.
     - high
     - Both capacitors of scl_rbias are thick-oxide (sg13_hv_nmos). The stick compiler draws ThickGateOx
       over strips marked thick and refuses Gat.a3, TGO.b, TGO.d, TGO.e and NW.d1. The amplifiers' inputs
       are 0.3u/0.3u. scl_decap_4 must be thick-oxide as well.
     - drc and lvs of scl_rbias in the whole run, rows rbias_gate_current at 1 nA, and
       tests/test_rbias_layout.py.
   * - W15
     - With OTA1's tail fed from VBP (a PMOS on VBP into a diode), a positive path runs around the VBN
       loop (VBN, replica P, VBP, the tail, MPA2) and cancels about 90% of the diode's conductance
       wherever the VBP loop follows, so VBP needed about 4 pF.
     - high
     - OTA1's tail hangs from VBN instead, and a weak PMOS on VBP (MST) starts the cell.
     - Schematic runs of the rejected topology (attempt 1 in the README's section on scl_rbias).
   * - W16
     - With OTA1's tail on VBN, the pair's split in weak inversion depends on the replica's top against
       VREF only, so MPA2's current follows VBN exactly as the diode's does, VBN's conductance cancels and
       the VBN loop has 2° to 31° of phase margin.
     - high
     - Fixed by the repair of W19. A degenerated tail (attempt 3), a filtered tail bias (attempts 4, 6 and 7)
       and a bias from VBP (attempts 1 and 5) had missed a row each.
     - Row rbias_margin_vbn in the whole run, with the attempts in the README's section on scl_rbias.
   * - W17
     - OpenSTA's path delay of a chain of scl_buf_1 and scl_sfbuf_1 runs 11 to 15% over the simulated
       chain at tt, because its longest path follows the slower of Y and Y_N at each stage, while the
       differential chain switches where they cross.
     - medium
     - Not fixed. OpenSTA's shortest and longest paths bracket the simulation.
     - Row chain_sta_error, on the pending list with its cause.
   * - W18
     - scl_rbias is wider than the slice's row of 101 sites: 143 sites before the repair, 156 sites after it,
       because its two thick-oxide capacitors (64.8 and 86.4 um²) take about 80 of them.
     - medium
     - Not fixed. Row rbias_width holds the cell to 48.48 um and stands on the pending list. At about 4 fF
       per um² of thick-oxide gate the two capacitors hold about 0.6 pF, which MIM at 1.5 fF per um² over the
       whole cell (305 um² in 101 sites) cannot hold, so the fix needs a smaller capacitance per loop as well.
     - Row rbias_width (the LEF's size) in the whole run.
   * - W19
     - Any topology in which an amplifier's current follows VBN leaves VBN with a cancelled conductance and a
       second integrating node, so the VBN loop rings (the structural cause of W16).
     - high
     - OTA1's tail is mirrored from IAMP, so no amplifier current follows VBN, and MND on VBN keeps its
       conductance. The replica's top is the loop's one integrating node, with a lead resistor of two tail
       segments under MCX whose zero follows IREF.
     - Rows rbias_margin_vbn, rbias_margin_vbp and rbias_startup_* in the whole run.
   * - W20
     - The loop bench refused the operating point at ss and 100 nA, because the replica's top sat 106 mV above
       VREF, past the bench's check of V_SW/2, from OTA1's split.
     - high
     - MND is built from the tail's own segment, so its current tracks IREF over current and corner, and MNB
       is twice MNA, which centres the split. The bench keeps its check of V_SW/2.
     - Rows rbias_margin_vbn and rbias_margin_vbp at every point in the whole run, where the bench checks the
       operating point before each loop.
   * - W21
     - With IAMP, the product of OTA1's offset and its gain into VBN is about n·U_T, so over IAMP's range of
       4:1 the split moves from about 0.8 to 0.2, the crossover moves about fourfold, and the replica's top
       moves by about 150 mV at ss.
     - medium
     - The worst margin lies at IAMP = 2·IREF, 100 nA and 32 units, and the worst offset at IAMP = IREF/2,
       100 nA and ss, 13 mV inside the bench's check in the scratch runs of this repair. Mismatch is not run
       in the loop bench.
     - Rows rbias_margin_vbn and rbias_margin_vbp at both ends of IAMP's range in the whole run.
   * - W22
     - The chain bench gave the bias 40 us to settle, while the replica's top must charge MCX from IREF alone
       at power-up (about 26 us at 10 nA) and OTA2 then slews VBP, so the bias still moved over the second
       half of that time.
     - medium
     - The chain bench's settling time is 120 us, inside the settling row's bound of 500 us at 10 nA. Its check
       of 1 mV over the second half stays.
     - Bench scl_chain_sta in the whole run (row chain_sta_error, whose figure is on the pending list).
   * - W23
     - The settling rows' text said "within 1% of V_SW of their final values", while the benches scl_rbias and
       scl_rbias_startup take a band of 1% of each rail's own final value: about 2 mV on VBN and 9 mV on VBP at
       tt and 10 nA, against 1.5 mV for 1% of V_SW. The rows were looser than their text.
     - medium
     - The text now states the benches' band, which is unchanged. A scratch copy of both benches with a band of
       1% of V_SW on both rails (`signoff sim` at tt and ss, commit e4f333c) met every settling row: 369 to 401
       us, 37.6 to 37.8 us and 3.7 to 4.2 us at 1, 10 and 100 nA, and 0.004 to 0.025 of the hold after power-up.
     - Rows rbias_settle_* and rbias_startup_settle in the whole run; the tighter band in that scratch run only.
   * - W24
     - OpenSTA's path delay through five scl_buf_1 under the ideal fixture ran 9 to 16% over the simulated chain
       on its longest paths and 9 to 16% under it on its shortest, because every arc ran from 50% of one pin to
       50% of another while a stage switches where its inputs cross and its outputs cross above the middle.
     - high
     - Output thresholds at the outputs' crossing share (R13), and the driver waveform of W27. The longest path
       now lies within 5% of the chain, crossing to crossing.
     - Rows buf_chain_sta_error and buf_chain_sta_bracket in the whole run (bench scl_buf_1_chain_sta).
   * - W25
     - A review placement of scl_buf_1 at l_pair = 8 um (compact floorplan, 84 sites, between two scl_tap)
       left a point of N+Activ 20.645 um from the nearest tie. The kit's deck judges LU.b on whole pieces of
       N+Activ and passed it, so W13's "LU.b held inside wide cells" was true of the spread floorplan only.
     - high
     - A row cell of either floorplan wider than the space between two tap columns (79 sites) carries its own
       pSD tie on its VSS rail, drawn as scl_tap draws its own. The review's case now lies 10.62 um from a tie.
       The default cells are unchanged.
     - tests/test_wide_tie.py (a sizing of 79 sites without a tie and one of 80 with one, and the project's
       own pointwise LU.b measurement between two taps, with its own cases just past 20 um), and the variant
       scl_buf_1_lpair8 through the kit's DRC and LVS in signoff/sg13g2_scl_variants.toml.
   * - W26
     - With scl_buf_1 and scl_sfbuf_1 in Liberty files of their own, OpenSTA shifted every arrival where a
       driver of one file met a load of the other, by the slew times the difference between the load's input
       threshold and the driver's output threshold over the slew span, and at each port through the first file
       read. OpenSTA's longest path through a mixed chain came out 14.2% to 18.3% over the simulation at tt in
       scratch runs.
     - high
     - One Liberty file per corner holds every cell, so no arrival is converted inside the library.
     - Row chain_sta_error in the whole run. tests/test_liberty.py refuses cells whose thresholds differ.
   * - W27
     - Inside a chain A and A_N arrive with unequal slews (about 300 and 430 ns at tt) and shapes that start
       fast and end slowly. Tables made with straight ramps, looked up at either pin's own slew, missed a
       stage's delay by up to 10%, and OpenSTA's longest path ran up to 5% under a chain.
     - medium
     - The characteriser and signoff drive the inputs with the mean output edge of a stage inside a chain of
       scl_buf_1 (``[models] waveform``, written by benches/driver_waveform.py). The slew thresholds stay at 20%
       and 80%; thresholds of 50% and 80%, which give both pins of a pair equal slews, widened the bracket in a
       scratch run.
     - Rows buf_chain_stage_error and sfbuf_chain_stage_error (on the pending list at 6.7% and 9.6%) and the
       arcs check, which drives the same waveform, in the whole run and the range run.
   * - W28
     - The crossing share of scl_sfbuf_1 grows with its load (53.0% to 76.3% over its tables at tt), since its
       falling output is slewed by the sink current, so one threshold cannot describe it at large loads.
     - medium
     - None beyond stating the spread in the Liberty header and the README. The share is taken at the middle
       of the tables, and a chain's stages work near it.
     - The Liberty header and the README's section "Liberty".
   * - W29
     - A stage after scl_sfbuf_1 takes its inputs at the follower's shifted levels, where it runs 3 to 5% slower
       than its tables, which drive every input at the library's levels, VDD − V_SW to VDD. With scl_sfbuf_1
       above the one output threshold as well, OpenSTA's longest path runs up to 2.3% under a chain that holds
       scl_sfbuf_1.
     - medium
     - None yet: a Liberty pin has one set of levels. The longest path stays within 5%.
     - Rows chain_sta_bracket and sfbuf_chain_sta_bracket, on the pending list.
   * - W30
     - The README misstated where 1 nA at 125 °C, the mismatch rows, the IREF pin, the datasheet's rate and
       other sizings hold.
     - medium
     - Stated in the README, S1 and signoff/pending.
     - No row: a review's scratch runs only.
