# Design review findings and their coverage

The design review of the architecture ("Design review of the architecture", its findings table) raised seven
findings, R1 to R7. This page tells you which test or signoff run covers each one in this tree, and which later
work will cover the rest. A second review of the plan raised five more cases. They are
answered case by case in the document "Second review cases".

| finding | subject | covered by | state |
|---|---|---|---|
| R1 | the tap fault is invisible in a slice of two or more rows | the [[fault]] "tap removed from a slice" on the reference slice, failing `routed` (LU.b) | later: the reference slice and its fault are `plan:` rows in signoff/pending |
| R2 | the replica-bias loop rings with one cell on VBP | scl_rbias bench rows: phase margin at one-cell and full-slice load, settling, VBP kick, VBN and VBP against the ideal replica | later: scl_rbias is a `plan:` row. Until then every simulation uses the ideal replica fixture, whose servos are frozen over a transient |
| R3 | a fixed swing leaves the 4 to 6 U_T band | the corner parameter `vsw` (0.154 V at tt, 0.206 V at ss), `levels` written as `vdd - vsw`, and the spec row `buf_swing` (5.5 to 6.5 U_T at Y, both corners, after extraction) | covered in the whole signoff run of every landing |
| R4 | the SFB output is no plain V_GS shift | `levels` of scl_sfbuf_1 from its measured gain and shift | later: scl_sfbuf_1 is a `plan:` row |
| R5 | an 8-core budget does not bound a 2-core machine | the `taskset -c 0,1` timing of `.ci/run` in the README | covered: the README records the minutes of the landing's own run |
| R6 | one scl_sfbuf_1 gives only one gamma_I | the sink-to-tail ratio as a PCell parameter, and the study's variants | later: scl_sfbuf_1 and the study are `plan:` rows |
| R7 | step 1 needed a cell from step 2 | the ideal replica fixture in signoff/sg13g2_scl.toml, shared by the characteriser and signoff's logic, arcs and spec runs | covered: the first landing runs signoff whole with that fixture and no scl_rbias |
