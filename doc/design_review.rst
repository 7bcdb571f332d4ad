Second review cases
===================

A second review of the plan, made by reading the plan and the specification, raised five cases. This page gives
each case in brief, the shortest simulation that was run for it, and what the library does about it. A case that
held stays as a row of signoff/sg13g2_scl.limits.toml, so every whole signoff run judges it again.

.. list-table::
   :header-rows: 1

   * - case
     - held
     - state
   * - 1. Device mismatch sets the swing
     - yes
     - fixed in scl_buf_1 and the fixture's replica
   * - 2. A chain of SFB buffers loses swing
     - not simulated
     - not built yet (scl_sfbuf_1)
   * - 3. The 1 nA to 100 nA range is never simulated
     - yes, at 1 nA and 125 °C
     - still open, on the pending list
   * - 4. Abutted slices short their bias rails
     - not simulated
     - not built yet (scl_endcap and the slice)
   * - 5. Many gates kick VBP together
     - not simulated
     - not built yet (scl_rbias)

1. Device mismatch
------------------

One replica sets VBN and VBP for a whole slice, and the process corners move every device together, so no corner
shows the spread between the replica and a gate. A tail or load that differs from the replica moves the gate's
swing exponentially in subthreshold.

The case held. ``signoff sim signoff/sg13g2_scl.toml scl_buf_1_edges --samples 30`` ran the kit's mismatch
models in the cell and in the fixture's replica (30 fixed seeds at tt). On the first sizing (tail 1u/2u, loads
0.5u/1u, a replica of single devices) the swing at Y spread from 3.43 to 7.89 U_T, and 2 of the 30 samples fell
under 4 U_T. The tail, one load, the replica's tail and the replica's load each gave 14 to 15 mV of the swing's
spread, and the input pair almost nothing.

The fix grows the tail to 2u/4u and the loads to 1u/2u, and builds the replica from four of these devices in
parallel at 4 x IREF. The taller tail needs a row of 6.30 um instead of 5.04 um. On the same 30 seeds, after
extraction, the swing now spans 4.94 to 6.69 U_T, the cell's current 9.17 to 10.98 nA and the input offset
-13.3 to +11.2 mV. The rows buf_swing_mismatch (at least 4 U_T in every sample), buf_tail_mismatch and
buf_offset_mismatch hold these. The price is area (72.6 instead of 48.4 um²) and delay (264 instead of 196 ns at
10 fF and ss), because the larger loads add capacitance at the outputs. scl_rbias must keep the replica of four
unit devices.

2. A chain of SFB buffers
-------------------------

A source-follower output at a gain of about 0.7 no longer steers the next pair fully, so a chain of scl_sfbuf_1
settles below the swing that a single cell shows when it is driven at the full core swing. scl_sfbuf_1 is not
built yet. Its plan row on the pending list carries the rule: its swing, delay and logic rows must also hold
4 U_T with inputs from a settled chain of scl_sfbuf_1, at both corners.

3. The bias range
-----------------

The plan promises operation from 1 nA to 100 nA without resizing, but the corners vary only process, supply and
temperature. Rows at IREF = 1 nA and 100 nA now run at both corners (``at = {iref = ...}`` in
signoff/sg13g2_scl.limits.toml).

At 100 nA every row holds: the swing is 5.92 to 5.98 U_T, the current 100.0 nA and the delay at most 30.7 ns.
At 1 nA the tt corner holds, but ss (125 °C) fails twice. The 2u/4u tail carries more than 1 nA with its gate at
VSS, so the ideal fixture drives VBN to -68 mV, which a replica bias fed from VSS cannot do (row buf_vbn_1na).
And the off input still carries about 7% of the tail, so the swing drops to 5.37 U_T (row buf_swing_1na). Both
rows stand on the pending list with their reasons. At 1 nA the logic check also needs ten times the step time,
because every delay grows as 1/IREF: in a scratch run of the first sizing it failed at a 2 us step and passed at
20 us.

4. Bias rails of abutted slices
-------------------------------

Each slice has its own scl_rbias and IREF. If scl_endcap carried VBN and VBP through to the slice's outer edges,
slices placed side by side would share their bias and split their currents. The row cells carry the bias rails
on Metal1 to both of their sides, as rows need. scl_endcap is not built yet, and its plan row carries the rule:
VBN and VBP end inside it, clear of the slice's outer edges, top and bottom rows included, while VDD and VSS run
through, and LVS runs on two abutted slices with separate bias nets.

5. Many gates kick VBP together
-------------------------------

The two loads of a gate move in opposite directions, so what is left of the kick on VBP has one sign for both
edges, and the kicks of gates that switch together add up. The fixture's bias is stiff, so no present row sees
it. scl_rbias is not built yet, and its plan row carries the rule: the kick row switches every gate of the
largest slice at once, with the planned decoupling, and bounds the swing and delay error of a victim gate.
