# THALIS SG13G2 SCL cell library

THALIS is an open cell library of subthreshold source-coupled logic (SCL) for IHP SG13G2. Each gate steers a constant
tail current of a few nanoamps between two branches, whose PMOS loads sit in NWell islands of their own, tied to their
drains. The cells are drawn for pitch-matched detector read-out slices, where a constant supply current and a small
swing keep the logic quiet next to the analog front end. Every cell is a KLayout PCell in Python, delivered with CDL,
LEF, Liberty and Verilog views.

## Cells

| cell | function | ports |
|---|---|---|
| scl_buf_1 | SCL buffer, Y = A, legal when A = !A_N | A, A_N (in), Y, Y_N (out), VDD, VSS, VBN, VBP |
| scl_tap | substrate tie to VSS | VDD, VSS, VBN, VBP |

The suffix _1 is the unit tail current, which equals the slice reference current IREF (10 nA). The logic levels are
VDD and VDD − V_SW, with V_SW = 6 U_T at each corner (0.154 V at 25 °C, 0.206 V at 125 °C). VBN and VBP are the bias
rails of a row. They are made by a replica bias for each slice and join from cell to cell by abutment, as the supply
rails do.

## Set-up

You need the tools of the `chip` machine on PATH (ngspice 45, Magic, Netgen, KLayout, OpenROAD with OpenSTA, Yosys),
Python 3.11 as `python3`, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. The project needs
`signoff`: only its last line SIGNOFF PASS means that the library is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, signoff/pending.

Two commands build and test everything:

| command | does |
|---|---|
| `make` | creates the venvs under build/, writes the schematic netlists, compiles the layouts to build/gds, writes LEF, extracts the cells with `signoff extract`, characterises them in ngspice, writes Liberty and Verilog, and prints the datasheet table |
| `make test` | `make`, then pytest, then `signoff run signoff/sg13g2_scl.toml` whole, then prints signoff/pending |

The views that `make` writes go to build/. The committed views in cdl/, lef/, lib/ and verilog/ must equal them,
which signoff's check `rebuilt` enforces. After a change that moves a view, run `make update` and commit the result.
CI runs `.ci/run`, which installs the Debian packages it uses and calls `make test` with an empty HOME.

To place the cells in KLayout, start it with the kit's folder and this tree's klayout/ folder on KLAYOUT_PATH:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:$PWD/klayout klayout

The library SG13G2_SCL then stands beside the kit's SG13_dev. Its PCells take the device sizes as parameters, and the
defaults are the signed-off cells. A sizing that the kit's rules or grid forbid is refused with a message that names
the rule (for example `Gat.a` for a gate shorter than 0.13 um), and no layout is written.

## Physical design

The stick compiler (klayout/python/scl/stick.py) reads every rule value by name from the kit's rule table and every
layer number from the kit's layer properties, so no rule value is typed into the project. The same compiler serves
the PCells and the batch build.

| decision | value | reason |
|---|---|---|
| site | scl_site, 0.48 um wide, 6.30 um high | the kit's Metal2 pitch, so the kit's vertical tracks serve |
| row height | 6.30 um (15 Metal1 tracks of 0.42 um) | from the bottom: VSS rail, VBN rail, one band of NMOS strips (1.35 to 3.35 um), one row of NWell islands (3.68 to 5.30 um), VBP rail, VDD rail. The plan's 5.04 um held the first sizing, but mismatch needs a 2u/4u tail and 1u/2u loads (see the document "Second review cases", case 1), and a 2 um tail below islands for 1 um loads needs at least 6.18 um, so the row grows to the next whole track |
| supply rails | Metal1, 0.62 um, centred on the row edges | rows flip and share rails. The plan's 0.44 um was widened, because VSS and VDD reach the tail and load sources through a Metal2 jumper across the bias rail, and a Via1 on the rail whose Metal2 keeps half of M2.b (0.105 um) inside the cell needs 0.31 um of rail inside the cell |
| bias rails | Metal1, 0.20 um, VBN centred 0.63 um above VSS, VBP centred 0.63 um below VDD | 0.22 um (M1.e) from the wide supply rails. The tail and load gates take their contacts inside the rail, so no wire leaves it |
| NWell islands | one island for each load, 3.795 by 1.62 um in scl_buf_1, tied to that load's drain by an ntap inside it | bulk tied to drain. Islands keep at least 0.9 um (half of NW.b1) from every cell edge, so any two cells abut in any flip, and 2.13 um from each other |
| supply crossings | three Metal2 jumpers in scl_buf_1 (one for VSS, one for each load's VDD), under OBS in the LEF | Metal1 cannot cross the bias rails. Each jumper keeps 0.105 um from the row edge |
| pins | Metal1, each signal pin holding a Via1 on a Metal2 track (x = 0.24 + k·0.48 um) | the compiler refuses a pin with no such place |
| substrate ties | none in the logic cells. scl_tap carries a pSD tie centred on the VSS rail, symmetric about the row edge | flipped rows merge the ties of aligned tap columns |
| tap spacing | tap columns aligned across all rows, 81 sites (38.88 um) apart, the first column within 20 um of each row end | LU.b (20 um from any N+Activ to a pSD tie) is measured in the plane. 38.88 um is the largest site multiple under 40 um minus the tap width (0.96 um). The NMOS band lies at most 3.35 um above the tap's rail, so the farthest N+Activ is about 19.4 um from a tie |

scl_buf_1 is 24 sites wide, 11.52 by 6.30 um, so 72.58 um². That is 10.0 times the kit's sg13g2_buf_1 (7.26 um²).
The width comes from the two islands, each with its own tie, which must keep NW.b1 from each other and from any
neighbour's islands, and the height from the tail that mismatch needs. scl_tap is 2 sites wide (6.05 um²).

## Datasheet

<!-- datasheet begin: generated by scl.datasheet from a whole signoff run; do not edit -->
From the whole run `signoff run signoff/sg13g2_scl.toml` (make test by .ci/run in a clean clone on 2026-12-20, commit e24a86f, signoff 1.6c, verdict OPEN), after extraction, under the ideal replica fixture at IREF = 10 nA.

| cell | figure | tt (1.20 V, 25 °C) | ss (1.08 V, 125 °C) | unit |
|---|---|---|---|---|
| scl_buf_1 | swing at Y | 5.92 | 5.85 | U_T |
| scl_buf_1 | supply current | 10.00 | 10.01 | nA |
| scl_buf_1 | delay at 10 fF, greater edge | 224.9 | 264.4 | ns |
| scl_buf_1 | maximum rate (square wave) | 0.673 | 0.533 | MHz |
<!-- datasheet end -->

The swing is measured at Y and stated in U_T at the corner's own temperature. The supply current is the cell's own,
without the fixture. The delay runs from the middle of the input swing to the middle of the output swing, with 10 fF
on each output, and the greater edge is given. The maximum rate is the highest square-wave frequency at which the
output still reaches 90% of its static swing.

For comparison, the kit's sg13g2_buf_1 at the typical corner switches in about 0.08 ns at 10 fF and leaks about
110 pW (its typical Liberty). scl_buf_1 is some 3,000 times slower, and it draws 12 nW at any rate, because its tail
current flows at all times. What it gives in return is a supply current that does not move when it switches.

## Verification

signoff/sg13g2_scl.toml is of kind cells for the kit ihp-sg13g2, with the corners tt (1.20 V, 25 °C) and ss
(1.08 V, 125 °C) in signoff/sg13g2_scl.limits.toml. It runs drc, abutment, lvs, pex, lef, original, routed, logic,
liberty, arcs, spec, rebuilt, goals and faults. Logic, arcs, the characterisation and the datasheet benches all see
the cell under the same ideal replica-bias fixture, the `fixture` text of scl_buf_1: two slow ideal servos, fed from
a supply of their own, set VBN so that a replica tail carries IREF at the gate's own tail voltage, and VBP so that a
replica half-gate sits at VDD − V_SW.

Besides the datasheet rows, the specification holds scl_buf_1 to these rows after extraction:

| rows | what they hold |
|---|---|
| buf_swing_mismatch, buf_tail_mismatch, buf_offset_mismatch | with the kit's mismatch models in the cell and in the fixture's replica (30 fixed seeds at tt): swing at least 4 U_T, current 7.3 to 13.7 nA and input offset within 25.7 mV (1 U_T) in every sample |
| buf_offset | input offset within 1 mV without mismatch |
| buf_*_1na, buf_*_100na | swing, current and delay at IREF = 1 nA and 100 nA at both corners, and VBN at or above VSS at 1 nA |

The stated output levels of `levels` are written with the corner parameter `vsw` (for example `vdd - 0.9*vsw`), so
the logic check follows the swing's proportionality to absolute temperature at each corner.

| planted fault | patch | must fail |
|---|---|---|
| load NWell tied to VDD | tests/faults/load_nwell_to_vdd.patch wires the Y_N island's tie to VDD through a Metal2 jumper | lvs |

The project's own pytest suite covers the stick compiler, the schematic netlists, the LEF, Liberty and Verilog
writers, the characteriser's measurements, the benches, the hand calculation of the delay at large loads, and the
datasheet table.

## CI time

`taskset -c 0,1 bash .ci/run` in a clean clone of this landing (commit 16494ff), with an empty HOME, took 3.4 minutes
of wall time on two cores (202 s, so at most 6.7 core-minutes against the budget of 100). It ends with SIGNOFF OPEN.
