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
| scl_sfbuf_1 | SCL buffer with source-follower outputs, Y = A, legal when A = !A_N | A, A_N (in), Y, Y_N (out), VDD, VSS, VBN, VBP |
| scl_tie | constant SCL levels, HI = 1 and LO = 0 | HI, LO (out), VDD, VSS, VBN, VBP |
| scl_rbias | replica bias of a slice, drives the rails VBN and VBP | IREF, IAMP, VREF (analog), VBN, VBP (driven rails), VDD, VSS |
| scl_tap | substrate tie to VSS | VDD, VSS, VBN, VBP |

The suffix _1 is the unit tail current, which equals the slice reference current IREF (10 nA). The logic levels are
VDD and VDD − V_SW, with V_SW = 6 U_T at each corner (0.154 V at 25 °C, 0.206 V at 125 °C). VBN and VBP are the bias
rails of a row. They are made by a replica bias for each slice and join from cell to cell by abutment, as the supply
rails do.

| Liberty | corner | IREF |
|---|---|---|
| lib/sg13g2_scl_tt.lib, lib/sg13g2_scl_ss.lib | tt (1.20 V, 25 °C), ss (1.08 V, 125 °C) | 10 nA |
| lib/sg13g2_scl_tt_1na.lib, lib/sg13g2_scl_ss_1na.lib | the same | 1 nA |
| lib/sg13g2_scl_tt_100na.lib, lib/sg13g2_scl_ss_100na.lib | the same | 100 nA |

Every Liberty file describes the cells after extraction, with the island junctions, under the ideal replica
fixture. Each holds every cell of its corner, and its arcs run from the inputs' crossing to the outputs' crossing
(section "Liberty"). The Verilog models in verilog/ carry the delays of the 10 nA typical Liberty.

### scl_sfbuf_1

scl_sfbuf_1 is the core of scl_buf_1 at its default sizes, whose outputs are the inner nets YC and YC_N, with an
NMOS source follower (sg13_lv_nmos, drain on VDD) from each of them to Y and Y_N, and an NMOS sink from each
output to VSS. Each sink is `sink_ratio` parallel chains of the tail's own three 0.5u/5.335u segments on VBN, so
it carries sink_ratio × IREF, and the cell draws (1 + 2·sink_ratio) × IREF. The follower's bulk is on VSS, so its
gain is about 1/n and its level shift moves with corner and current. The outputs sit lower than scl_buf_1's, by
the shift, with a swing of the core's swing times the gain. The stated levels therefore come from two corner
parameters, `sfshift` (VDD minus the high level of Y) and `sfgain` (the follower's gain from YC to Y), measured by
the figures `high_drop_mv` and `gain` of the bench scl_sfbuf_1_edges on the schematic:

| corner | IREF | sfshift | sfgain | swing at Y |
|---|---|---|---|---|
| tt (1.20 V, 25 °C) | 10 nA | 0.277 V | 0.870 | 5.15 U_T |
| ss (1.08 V, 125 °C) | 10 nA | 0.227 V | 0.849 | 5.03 U_T |
| tt | 1 nA | 0.216 V | 0.866 | 5.12 U_T |
| ss | 1 nA | 0.151 V | 0.842 | 4.95 U_T |
| tt | 100 nA | 0.342 V | 0.872 | 5.15 U_T |
| ss | 100 nA | 0.310 V | 0.854 | 5.04 U_T |

The output levels are `vdd - sfshift - 0.9*sfgain*vsw` and `vdd - sfshift - 0.1*sfgain*vsw`. Inputs take the
library's levels, VDD − V_SW to VDD, as scl_buf_1's do, so the Liberty tables of both cells describe inputs driven
at those levels. An input driven by another scl_sfbuf_1 sits lower, and the bench scl_sfbuf_1_chain holds the swing
of such a chain at 4 U_T or more (see Verification).

| parameter | default | range | meaning |
|---|---|---|---|
| sink_ratio | 1 | the whole numbers 1 to 4 | parallel chains in each sink, I_B / I_SS |
| w_follow, l_follow | 0.5, 0.5 um | 0.30 to 1.00 um, 0.13 to 4.00 um | width and length of each follower |

The default, a sink equal to the tail (γ_I = I_SS,C / (2·I_B) = 0.5), is the signed-off cell. The other ratios are
there for the study of γ_I, and the kit's DRC and LVS check ratio 4 and the smallest follower (signoff's variants
configuration). The core stands in the middle, and each output has a block beside it: its sinks stacked in the NMOS
band as the tail is, and its follower over them. The cell is 47, 73, 103 and 129 sites wide at ratios 1 to 4. From
ratio 3 on, a pSD tie stands between the sink chains of each block, so that no two ties are more than 38 um apart
(LU.b).

### scl_rbias

scl_rbias makes VBN and VBP for a slice from two reference currents pushed into its pins, IREF and IAMP, and the
voltage VREF = VDD − V_SW. IAMP biases the first amplifier only. It is nominally equal to IREF and is specified
from IREF/2 to 2·IREF, so you feed it from the same generator as IREF (a second mirror output). The cell holds two
loops, as the ideal fixture does.

| pin | direction | what you connect |
|---|---|---|
| IREF | current in | the slice's reference current, 1 to 100 nA, pushed in from VDD's side. The pin sits at the replica's top, −66 to +90 mV from VREF (CI run of commit 6f3c7de, section "Verification"), so the generator must hold IREF with as little as V_SW − 90 mV across its output. 1 nA fails at 125 °C on fast NMOS: the tail leaks more than IREF, so VBN rests at VSS and every gate draws more than IREF |
| IAMP | current in | a second output of the same generator, IREF/2 to 2·IREF |
| VREF | voltage in | VDD − V_SW, the corner's swing below VDD |
| VBN, VBP | driven rails | the row's bias rails, by abutment |
| VDD, VSS | supplies | the row's rails |

| loop | replica | amplifier | holds |
|---|---|---|---|
| VBN | IREF flows into a copy of the gate's stack, four fully-on 0.5u/0.5u input segments over the three tail segments on VBN. The stack's top, the pin IREF itself, is the loop's one integrating node, with the thick-oxide capacitor MCX over a lead resistor | OTA1, a thick-oxide pair (MNA 1u/1u, MNB two of them) on a tail of six times IAMP (mirror MIA, MNT), compares IREF's node with VREF. Its mirror MPA2 (eight times MPA) feeds the diode MND (six 0.5u/5.335u devices) on VBN | the stack's top at VREF, so the replica tail carries IREF at the gate's own tail voltage |
| VBP | a replica half-gate: a tail on VBN, a fully-on input stack and one load 0.7u/1.4u in an island tied to its drain R, as in the gate | OTA2 (MN3, MN4, 0.3u/0.3u, mirror MPP3 and MPP4 of the load's size), whose output is VBP itself, with the thick-oxide capacitor MCP as its dominant pole. OTA2's tail is three 0.3u/10u segments on VBN | R at VREF, so a gate's low output sits at VDD − V_SW |

No amplifier current follows VBN in the VBN loop, so MND's conductance on VBN is not cancelled and the replica's
top is the loop's only integrating node. MCX (sg13_hv_nmos, gate on IREF) sits over the lead resistor MRZ1 and MRZ2,
two tail segments in series with their gates on VBN, whose conductance scales with IREF. The loop's zero therefore
follows the tail's transconductance from 1 to 100 nA. MND is built from the tail's own segment, so its current
tracks IREF at every current and corner, and OTA1's split stays within about ±1.8·n·U_T of the middle over IAMP's
range. MNB is twice MNA, which centres the replica's top on VREF over that range.

IAMP keeps OTA1 alive from the first microseconds of power-up, whatever VBN does, so the cell needs no start-up
device and has no zero-current state. OTA2's tail hangs from VBN, which OTA1 lifts as soon as IREF and IAMP flow.

Both capacitors are thick-oxide NMOS (sg13_hv_nmos), because a thin-oxide gate leaks about 144 pA per um² at 1 V,
more than IREF at 1 nA. OTA1's pair is thick-oxide for the same reason. MCX is 64.8 um² and MCP 86.4 um². MCP is
sized for the kick of 32 unit loads switching at once. The replica is one unit at IREF, not four at 4 × IREF as the
fixture has, because multiplying IREF would need a mirror whose error goes straight into every gate's current.

The cell is 156 sites (74.88 um) wide. From left to right it holds the VBN replica with the pin IREF, MND with the
lead resistor over it, MCX, OTA1's NMOS with the pin IAMP, OTA2 under one VDD island that holds the PMOS of both
amplifiers, the VBP replica with its load's island, and MCP. Two pSD ties near the middle keep LU.b, and the
floorplan refuses any drawing in which two ties, the taps beside the cell counted, stand more than 38 um apart.
The capacitors take about half of the width, so the cell does not fit the 101 sites of a slice's row yet (row
rbias_width, on the pending list).

The load of a slice is stated in unit loads, the rail load of one scl_buf_1. One unit is 35.5 fF on VBN and
21.0 fF on VBP at tt (34.9 fF and 19.0 fF at ss), from the rows unit_load_vbn and unit_load_vbp in the CI run of
commit 6f3c7de. scl_sfbuf_1 counts three units on VBN and scl_tie one. The margin rows run with 1 and 32 units, so
a slice's extracted rail capacitance must stay under 32 units, 1.14 pF on VBN and 0.67 pF on VBP at tt.

### scl_tie

scl_tie holds a tail and both branches of scl_buf_1's core. The input device of the branch LO has its gate on HI,
and the input device of the branch HI has its gate on the tail node, its own source, so it stays off. The whole
tail current flows through LO's load, so LO sits at VDD − V_SW as a gate's low output does, and HI sits at VDD
through its idle load. No gate is tied straight to a rail. The cell draws IREF, and its Liberty gives HI the
function "1" and LO the function "0", with no arcs. One tie can feed many inputs, because each input is a gate.

## Liberty

A differential stage switches where its two inputs cross, and its outputs cross above the middle of their swing:
the rising output of scl_buf_1 moves through its PMOS load, which weakens as the output rises, and that of
scl_sfbuf_1 through its follower, while a falling output moves with the tail or sink current. The Liberty files
therefore place their thresholds so that each arc runs from the inputs' crossing to the outputs' crossing, and a
path's delays add up in OpenSTA.

| threshold | value | why |
|---|---|---|
| input_threshold_pct_rise, _fall | 50% | the characteriser and signoff drive A and A_N with equal complementary edges, which cross at 50% |
| output_threshold_pct_rise, _fall | the share of the swing at which Y and Y_N cross at the middle of the tables, the mean over the logic cells (table below) | the next stage switches there |
| slew_lower_threshold_pct, _upper | 20% and 80% | |

Every threshold is a share of the pin's own swing: of its levels for an input, and of its settled start and end
values for an output. The characteriser measures the crossing share in every run, for Y and Y_N and for both
changes, and takes each cell's share at the middle of its tables (slew 300 ns × 10 nA / IREF, 10 fF). The corner's
threshold is the mean of its cells' shares, rounded to 0.1%. The header of each Liberty file repeats these figures,
and signoff's rebuilt check compares the committed files with those that each CI run builds:

| corner | output threshold | scl_buf_1 at the middle | scl_buf_1 over its tables | scl_sfbuf_1 at the middle | scl_sfbuf_1 over its tables |
|---|---|---|---|---|---|
| tt | 56.1% | 55.0% | 53.2% to 62.2% | 57.3% | 53.0% to 76.3% |
| ss | 52.7% | 51.7% | 50.3% to 55.5% | 53.7% | 50.1% to 74.5% |
| tt_1na | 54.8% | 53.7% | 52.1% to 59.6% | 55.8% | 51.8% to 75.9% |
| ss_1na | 48.6% | 47.9% | 46.2% to 48.9% | 49.3% | 46.0% to 72.3% |
| tt_100na | 59.9% | 58.5% | 56.6% to 68.4% | 61.3% | 56.4% to 75.5% |
| ss_100na | 57.2% | 55.9% | 54.6% to 64.3% | 58.5% | 54.4% to 74.7% |

The share rises for slow inputs and, in scl_sfbuf_1, with the load.

Both buffer types share one file, and so one threshold, because OpenSTA shifts an arrival wherever a driver and its
load come from different Liberty files, by the slew times the difference between the load's input threshold and
the driver's output threshold over the slew span (and at the design's ports, through the first file read). A
differential pair crosses where it crosses whatever file its driver is in, so the shift is wrong here. With one
file for each buffer type, OpenSTA's longest path through the mixed chain came out 14.2% (straight ramps) and 18.3%
(the chain's edge) over its simulation at tt in scratch runs of this work. One file leaves each type about 1% of its swing off its own share, and the crossing share of
scl_sfbuf_1 grows with its load, since its falling output is slewed by the sink current.

The inputs are not driven by straight ramps. Inside a chain, A and A_N arrive with unequal slews (about 300 ns
rising and 430 ns falling at tt) and edges that start fast and end slowly, and tables made with straight ramps
missed such a stage by up to 10% at either pin's own slew. The characteriser and signoff's arcs check drive every
input with the mean output edge of a stage inside a chain of scl_buf_1 instead (`[models] waveform` in
signoff/sg13g2_scl.cells.toml, in units of its time from 20% to 80%). benches/driver_waveform.py wrote it from
stage 3 of the bench scl_buf_1_chain_sta at tt, and chains of scl_sfbuf_1 and at ss give the same shape within
0.1 units. The Liberty header lists its points.

The benches scl_chain_sta, scl_buf_1_chain_sta and scl_sfbuf_1_chain_sta set chains beside OpenSTA. Each deck
writes its waves, and the post script benches/chain_sta.py measures the chain from the inputs' crossing to the
outputs' crossing, writes the same chain as a Verilog netlist, and runs OpenSTA on the corner's Liberty with the
deck's input slew and load. It also times each stage alone, at the slews that the chain gave its two inputs and
with the next stage's pins as load.

| figure | meaning |
|---|---|
| chain_rise_ns, chain_fall_ns | the simulated chain, from the inputs' crossing to the outputs' crossing, for A rising and falling |
| sta_rise_ns, sta_fall_ns, sta_min_rise_ns, sta_min_fall_ns | OpenSTA's longest and shortest paths to Y |
| sta_error_pct | the greater over both edges of the longest path's difference from the chain, as a share of the chain |
| sta_bracket_pct | the least margin by which the shortest and longest paths enclose the chain, negative outside |
| stage_error_pct | the greatest difference between a stage and its arcs from either input at that input's own slew |
| slew_error_pct | the greatest difference between a stage output's slew on OpenSTA's paths and in the chain |

The CI run of commit 3e7623a (section "CI time") gave, at 10 nA:

| chain | corner | simulated, rise and fall | longest path | shortest path | sta_error_pct | sta_bracket_pct | stage_error_pct |
|---|---|---|---|---|---|---|---|
| five scl_buf_1 | tt | 1081.6, 1084.6 ns | 1108.6, 1093.0 ns | 1070.0, 1059.1 ns | 2.49 | 0.77 | 6.67 |
| five scl_buf_1 | ss | 1445.9, 1446.5 ns | 1460.6, 1467.9 ns | 1445.8, 1423.0 ns | 1.48 | 0.004 | 4.08 |
| five scl_sfbuf_1 | tt | 940.1, 946.0 ns | 937.2, 930.6 ns | 873.2, 904.6 ns | 1.62 | −1.62 | 9.64 |
| five scl_sfbuf_1 | ss | 1268.9, 1272.1 ns | 1242.0, 1252.4 ns | 1179.8, 1200.6 ns | 2.12 | −2.12 | 8.60 |
| mixed, under scl_rbias | tt | 797.7, 801.0 ns | 790.2, 799.4 ns | 757.8, 776.1 ns | 0.95 | −0.95 | 8.06 |
| mixed, under scl_rbias | ss | 1075.1, 1075.7 ns | 1049.9, 1074.4 ns | 1027.4, 1037.5 ns | 2.34 | −2.34 | 6.85 |

The five scl_buf_1 at ss lie inside the bracket by 0.004%, which leaves no room.

OpenSTA's longest path stays within 5% of every chain. Where scl_sfbuf_1 takes part, it runs up to 2.3% under the
simulation, so the shortest and longest paths do not enclose it (rows chain_sta_bracket and
sfbuf_chain_sta_bracket, on the pending list). A stage after scl_sfbuf_1 takes its inputs at the follower's
shifted levels, where it runs 3 to 5% slower than its tables, which drive every input at the library's levels,
and scl_sfbuf_1 crosses above the file's one threshold. A stage timed alone at its faster input's slew misses by
up to 6.7% in a chain of scl_buf_1 (rows buf_chain_stage_error and sfbuf_chain_stage_error, on the pending list),
while the arcs at its slower input, which the longest path takes, stay within 2.7%. Until these rows close, add a
margin of a few percent to paths through scl_sfbuf_1.

These were tried on the way, in scratch runs of this work on the chains' waves (shortest and longest path against
the chain, both corners):

| Liberty | chain of five scl_buf_1 | chain of five scl_sfbuf_1 | mixed chain under scl_rbias |
|---|---|---|---|
| 50% thresholds, straight ramps (before) | −16% to +16% (the review's run at tt) | not run | longest path +10.6% at tt (CI run of 6f3c7de) |
| a file for each buffer type, straight ramps | −6.8% to +2.2% | −10.6% to +1.8% | −20.7% to +14.2% |
| one file, straight ramps | −5.2% to +0.1% | −9.8% to −2.4% | −7.2% to −2.5% |
| one file, straight ramps, slews from 50% to 80% | −13.6% to +0.7% | −15.3% to −1.5% | −13.0% to 0% |
| a file for each buffer type, the chain's edge | −3.2% to +4.3% | −8.7% to +4.5% | −19.4% to +18.3% |
| one file, the chain's edge (drawn) | the table above | | |

## Set-up

You need the tools below on PATH, Python 3.11 as `python3` and the IHP SG13G2 kit under `$PDK_ROOT`. The versions
are the ones that the project was run with, each as the tool printed it (the command is given beside it). `make`
installs the two venvs under build/ from requirements.txt and requirements-hdl21.txt, which pin their packages.

| tool | version | used for |
|---|---|---|
| ngspice | ngspice-45 (`ngspice -v`) | the characterisation, the benches and every simulation of `signoff` |
| Magic | 8.3.629 (`magic -dnull -noconsole --version`) | extraction: `signoff extract`, and signoff's lvs and pex |
| Netgen | 1.5.321 (banner of `netgen -batch`) | signoff's lvs |
| KLayout, the application | 0.30.8 (`klayout -v`), running its PCells in Python 3.13.5 | the kit's DRC deck in signoff's drc and abutment, the PCell library's test, placing the cells |
| KLayout, the Python module in build/venv | 0.30.12 (`pip list`, pinned in requirements.txt) | the stick compiler, the LEF writer and the island measurement |
| OpenROAD | 26Q2 (`openroad -version`) | reading the LEF in pytest |
| OpenSTA | 3.1.0 (`sta -version`) | signoff's liberty check, and the chain bench's post script benches/chain_sta.py |
| Yosys | 0.69+post, git sha1 v0.69 (`yosys -V`) | signoff's liberty check |
| Python | 3.11.7 (`python3 -V`) | the venvs and the project's scripts |
| hdl21 and ihp-hdl21, in build/venv-hdl21 | 7.0.0 and 7.0.0 (`pip list`, pinned in requirements-hdl21.txt) | the schematic netlists (`make cdl`) |
| IHP SG13G2 kit | prints none: the kit has no version file and no git history. Its CHANGELOG.md begins with "[Unreleased] - 2024-10-14", its standard cells' release notes say rev0.1.4 of 12 Jan 2026, and its Magic files say 1.0.0 of 3 Nov 2025 | device models, the DRC deck, the Magic and Netgen set-up, the rule and layer tables |
| signoff | 1.6c (`signoff --version`) | sign-off, extraction and bench runs |
| GNU Make, GNU patch | 4.4.1 and 2.8 (`--version`) | the build, and the planted fault's patch |

The project needs `signoff`: only its last line SIGNOFF PASS means that the library is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, signoff/pending.

Two commands build and test everything:

| command | does |
|---|---|
| `make` | creates the venvs under build/, writes the schematic netlists, compiles the layouts to build/gds, writes LEF, extracts the cells with `signoff extract`, adds the island junctions (build/netlist), characterises the cells in ngspice at 10 nA and at the range corners, writes Liberty and Verilog, builds the sizing variants' GDS, CDL and LEF in build/variants, and prints the datasheet table |
| `make test` | `make`, then pytest, then `signoff run` whole on signoff/sg13g2_scl.toml, signoff/sg13g2_scl_range.toml and signoff/sg13g2_scl_variants.toml, then prints signoff/pending |

The views that `make` writes go to build/. The committed views in cdl/, lef/, lib/ and verilog/ must equal them,
which signoff's check `rebuilt` enforces. After a change that moves a view, run `make update` and commit the result.
It copies the schematic netlists first, because the extraction matches each layout against the committed CDL.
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
| row height | 6.30 um (15 Metal1 tracks of 0.42 um) | from the bottom: VSS rail, VBN rail, the NMOS band (1.35 to 3.67 um in scl_buf_1), one row of NWell islands (3.98 to 5.30 um), VBP rail, VDD rail. The plan's 5.04 um held the first sizing, but mismatch needs a tail of 8 um² of gate, which does not fit under the islands in 5.04 um |
| supply rails | Metal1, 0.62 um, centred on the row edges | rows flip and share rails. The plan's 0.44 um was widened, because VSS and VDD reach the tail and load sources through a Metal2 jumper across the bias rail, and a Via1 on the rail whose Metal2 keeps half of M2.b (0.105 um) inside the cell needs 0.31 um of rail inside the cell |
| bias rails | Metal1, 0.20 um, VBN centred 0.63 um above VSS, VBP centred 0.63 um below VDD | 0.22 um (M1.e) from the wide supply rails. The tail and load gates take their contacts inside the rail, so no wire leaves it |
| tail | three series segments of 0.5u/5.335u, stacked in the NMOS band with one gate over all three | on the kit's tt and ss models, a tail of W/L near 1/32 carries less than 1 nA with its gate at VSS at 125 °C, so the replica can set VBN above VSS at IREF = 1 nA. Drawn straight it would widen the cell to about 45 sites |
| input pair | each input device four series segments of 0.5u/0.5u in one strip, with no contact between them | the short segments carry the kit's higher halo threshold, which keeps the on device out of its linear region at 1 nA and 125 °C (see "1 nA at 125 °C" below) |
| NWell islands | one island for each load, 2.97 by 1.32 um in scl_buf_1, its drain butted against the ntap that ties the island to it | bulk tied to drain. Islands keep at least 0.9 um (half of NW.b1) from every cell edge, so any two cells abut in any flip, and 2.34 um from each other. The butted tie keeps its own contact, because the kit's LU.a counts an ntap only where it has one |
| supply crossings | Metal2 jumpers for VSS and for each load's VDD, under OBS in the LEF | Metal1 cannot cross the bias rails. Each jumper keeps 0.105 um from the row edge |
| pins | Metal1, each signal pin holding a Via1 on a Metal2 track (x = 0.24 + k·0.48 um) | the compiler refuses a pin with no such place |
| thick oxide | the capacitors and OTA1's pair of scl_rbias only, as sg13_hv_nmos under ThickGateOx, TGO.c past their diffusion | a thin-oxide gate leaks more than IREF at 1 nA. The compiler refuses Gat.a3, TGO.b, TGO.d, TGO.e and NW.d1 |
| substrate ties | none in a logic cell of 79 sites or fewer, which covers the defaults. scl_tap carries a pSD tie centred on the VSS rail, symmetric about the row edge, with one contact on each inner site boundary. A compact scl_buf_1 wider than 79 sites, the space between two tap columns, carries the same 2-site tie on its own VSS rail, near its middle | flipped rows merge the ties of aligned tap columns, and taps of any width put their contacts on the same grid. The kit's deck judges LU.b on whole pieces of N+Activ, so it passes a wide cell whose middle lies more than 20 um from any tie; tests/test_wide_tie.py measures every point instead |
| tap spacing | tap columns aligned across all rows, 81 sites (38.88 um) apart, the first column within 20 um of each row end | LU.b (20 um from any N+Activ to a pSD tie) is measured in the plane. 38.88 um is the largest site multiple under 40 um minus the tap width (0.96 um). The NMOS band lies at most 3.67 um above the tap's rail, so the farthest N+Activ is about 19.8 um from a tie |

The PCell scl_buf_1 takes these parameters, each within its range. Each length and width is that of one segment, so
the defaults give a tail of 0.5u/16.005u and input devices of 0.5u/2u. The cell widens on the site grid when a
sizing needs it. Only the default sizing runs on scl_rbias's rails: scl_rbias sets VBN and VBP for the default
devices, and another sizing needs a replica bias of its own, as in the variants' bench (see "Checked sizings").

| parameter | default | range | meaning |
|---|---|---|---|
| w_tail, l_tail | 0.5, 5.335 um | 0.30 to 4.00 um, 0.13 to 8.00 um | width and length of one tail segment |
| tail_segments | 3 | 1 to 4 | tail segments in series |
| w_pair, l_pair | 0.5, 0.5 um | 0.30 to 2.00 um, 0.13 to 8.00 um | width and length of one segment of each input device |
| pair_segments | 4 | 1 to 4 | segments in series in each input device |
| w_load, l_load | 0.7, 1.4 um | 0.30 to 4.00 um, 0.13 to 8.00 um | width and length of each load |
| sites (scl_tap) | 2 | 2 to 16 | width of the tap in sites |

The lowest width, 0.30 um, is the narrowest diffusion that holds a contact (Cnt.a plus twice Cnt.c), and the
lowest length is Gat.a. The input pair stops at 2 um, two rows of 1 um in the band. A wider pair adds input
capacitance and nothing to the switching, which in weak inversion needs a few n·U_T at any width, and its matching
grows with l_pair and pair_segments instead. A tap of two sites keeps the pSD of two abutted taps pSD.b apart.
scl_sfbuf_1's parameters are given in its own section, and scl_tie and scl_rbias take none, so their PCells are
the signed-off cells.

A value outside its range is refused with a message that names the parameter and the range, for example
`range: l_pair = 0.125 is outside its range, 0.13 to 8.00 um (Gat.a sets the lower bound)`. A value inside its
range that is off the kit's 5 nm grid is refused with `grid:`, and any other refusal names the rule that the
sizing breaks. The ranges were checked by tests/test_ranges.py and signoff/sg13g2_scl_variants.toml in the CI run of
commit a35084a (see "Checked sizings"), where no point of the grid was refused.

### Folding and floorplans

A device wider than its finger limit, 1.0 um for NMOS and 0.8 um for PMOS, folds into F = ⌈W / limit⌉ parallel
fingers, each W/F rounded half up to the 5 nm grid. A folded series device becomes F parallel chains of its
segments, because signoff's LVS merges parallel devices but not series ones. The schematic applies the same rule
on its own (schematic/sizing.py), so the CDL holds the same chains.

scl_buf_1 has two floorplans. The compact one, described above, is drawn wherever every device has one finger and
the compiler accepts the result, which includes the signed-off defaults. Every other sizing gets the spread
floorplan:

| part | spread floorplan |
|---|---|
| input pair | the A half (Y_N, the A gates, TAIL) and the A_N half (TAIL, the A_N gates, Y) stand at either end of the NMOS band, their rows stacked and their gates joined on a GatPoly bar under the pins A and A_N, over the VBN rail |
| tail | between the halves, as whichever is narrower: whole chains in one strip each, stacked in columns, or each chain folded into rows of equal segments, joined at alternate ends. Its gates take VBN from a GatPoly bar on the rail, and each column takes VSS down on a Metal2 jumper |
| wiring | TAIL, Y_N and Y run on one Metal1 track between the band and the islands. The pins Y_N and Y sit on that track at the cell's ends |
| loads | the fingers of each load in strips inside its island, each strip's P+ within LU.a (20 um) of its own butted ntap, the outputs joined over the strips |
| substrate ties | a pSD tie in the band between two blocks wherever two ties would otherwise stand more than 38 um apart (the taps beside the cell count), so that LU.b holds between taps in a cell of any width |

The stick compiler measures M1.e as the kit's deck does, from the wide part of a Metal1 shape over a parallel run
of more than 1 um. It used to treat every shape that touched a wide part as wide, and so refused legal sizings.

### Checked sizings

tests/test_ranges.py compiles 41 points through the compiler's own checks: each parameter at its lowest, default,
one interior and highest value, one at a time, the all-smallest and all-largest points, and eight sizings that a
review had found refused. It also checks the folded gate area, LU.a in the islands and LU.b between taps on the
largest sizings.

The extreme sizings are cells of their own (klayout/python/scl/cells/variants.toml), with hdl21 schematics of the
same sizes. signoff/sg13g2_scl_variants.toml, of kind analog, runs the kit's DRC, LVS and extraction on them, each
placed between two scl_tap, and the row variant_swing of each after extraction: the smaller static swing of its two
input states, with a replica of itself setting VBN to IREF and VBP to a low output of VDD − V_SW (bench
benches/variant_swing.sp, at tt, ss, and ff at 1.32 V and −40 °C). `make signoff-variants` runs it, and so does
`make test`. The figures come from that configuration's whole run in the CI run of commit 6f3c7de (under
taskset -c 0,1), and those of scl_buf_1_lpair8 from the CI run of commit 3e7623a (section "CI time"). The swing is
the least and greatest over the three corners. scl_buf_1_lpair8 is the review's sizing of 84 sites, past the space
between two tap columns, and carries its own tie (see the design review, W25).

| variant | sizing | size | drc | lvs | swing at tt, ss, ff |
|---|---|---|---|---|---|
| scl_buf_1_min | every parameter at its lowest | spread, 15 sites, 45.36 um² | pass | pass, 5 devices | 5.95 to 5.97 U_T |
| scl_buf_1_max | every parameter at its highest | spread, 284 sites, 858.82 um² | pass | pass, 42 devices | 5.97 to 6.01 U_T |
| scl_buf_1_wtail4 | w_tail 4.0 um, the rest at default | spread, 88 sites, 266.11 um² | pass | pass, 22 devices | 5.97 to 6.00 U_T |
| scl_buf_1_ltail8 | l_tail 8.0 um, the rest at default | compact, 27 sites, 81.65 um² | pass | pass, 13 devices | 5.97 to 6.00 U_T |
| scl_buf_1_lpair8 | l_pair 8.0 um, the rest at default, with its own tie | compact, 84 sites, 254.02 um² | pass | pass, 13 devices | 5.96 to 6.00 U_T |
| scl_tap_16 | 16 sites | 16 sites, 48.38 um² | pass | open (see below) | none |
| scl_sfbuf_1_min | w_follow 0.30 um, l_follow 0.13 um, sink_ratio 1 | 47 sites, 142.13 um² | pass | pass | none |
| scl_sfbuf_1_max | w_follow 1.00 um, l_follow 4.00 um, sink_ratio 4 | 129 sites, 390.10 um² | pass | pass | none |

The two scl_sfbuf_1 variants were added with commit d1e222b, and their drc and lvs come from the same run.
Their core is scl_buf_1's default one, so no swing row measures them, and tests/test_follower_and_tie.py compiles
ten points of scl_sfbuf_1's ranges through the compiler's checks.

signoff's kind analog fails the LVS of every cell whose schematic holds no device, and a substrate tap has none, so
the LVS of scl_tap and scl_tap_16 stands in signoff/pending with a row that begins with 'tool:'. The main
configuration signs off scl_tap's LVS under kind cells, and tests/test_ranges.py checks that each tap variant holds
no device and labels its four rails.

Abutment is a check of kind cells, which would also ask for Liberty, so the variants configuration does not run
it. A scratch copy of the configuration of kind cells, run with `--only abutment,drc,lvs` on the variants of
commit a35084a (before the scl_sfbuf_1 variants), passed all three, every pair of variants and taps in every flip
among them. The scl_sfbuf_1 variants have not been through that check.

### Island junctions

Each load's island is a junction to the substrate on Y or Y_N, and Magic's extraction with the kit's rules gives no
well capacitance. The kit has no model of a plain NWell-to-substrate junction. Its nearest is ddnwpsub in the kit's
diodes.lib, the junction of the isolation box around an isolated NMOS. That is also an n-type region on the p
substrate, so its area and perimeter terms serve for a plain island. It has a third term, a
fixed 14.4 um of equivalent perimeter for every instance, which models the box's corners. The library keeps that
corner term, because it cannot tell how much of it a plain island has and the term errs on the side of more
delay.

The library therefore signs off on a netlist of its own, build/netlist/CELL.spice. `make netlist` runs scl.islands,
which measures each island's area, perimeter and corners in the cell's GDS, follows its ntap to the labelled net,
and adds to the netlist of `signoff extract` one capacitor from that net to VSS. The capacitor holds all three
terms of ddnwpsub, read from the kit's model file, at the net's mid-swing reverse bias, VDD − V_SW/2. One netlist
serves both corners, so the value is taken at the lower bias (0.977 V at ss), which gives the larger capacitance.
The model's temperature scaling is left out, which errs high by 0.3% for these islands at 125 °C.

| island of scl_buf_1 | area | perimeter | corner term | total at 0.977 V | total at 1.123 V |
|---|---|---|---|---|---|
| 2.97 by 1.32 um, on Y and on Y_N | 0.16 fF | 3.10 fF | 4.06 fF | 7.33 fF | 7.13 fF |

The characteriser and every signoff check simulate this netlist, so Liberty, logic, arcs and spec all see the
junctions. The capacitor carries no leakage, so the bench island_leakage puts ddnwpsub itself on every island
at 1 nA (see Verification). tests/test_islands.py compares the written value with ngspice's small-signal
capacitance of ddnwpsub at two island sizes and both corners, within 5%, so that the fixed corner term is checked
on its own.

The corner term is more than half of each island's capacitance. This table gives the delay at 10 fF, greater edge,
on the drawing of commit 36cb722 with three netlists: Magic's extraction alone (`-D netlist=`), build/netlist with each
island capacitor cut to its area and perimeter terms, and build/netlist as signed off. Each figure comes from
`signoff sim signoff/sg13g2_scl.toml scl_buf_1_edges --samples 0` at commit 36cb722.

| netlist | 10 nA, tt | 10 nA, ss | 1 nA, ss | 100 nA, ss |
|---|---|---|---|---|
| Magic's extraction alone | 194.3 ns | 240.2 ns | 2425 ns | 26.8 ns |
| with island capacitors, area and perimeter terms | 236.2 ns | 291.5 ns | 2924 ns | 32.6 ns |
| with island capacitors, all three terms (signed off) | 288.3 ns | 355.3 ns | 3542 ns | 39.8 ns |

### Area and delay against the first landing

Compact islands save less than their area suggests, because the corner term does not shrink. Most of the gain
below came from the smaller loads, whose gate-to-bulk capacitance sits on the outputs.

| drawing | area | delay at 10 fF, tt | delay at 10 fF, ss | run |
|---|---|---|---|---|
| first landing: 24 sites, tail 2u/4u, pair 1u/1u, loads 1u/2u, no island junctions | 72.58 um² | 224.9 ns | 264.4 ns | the first landing's datasheet run (commit e24a86f) |
| first landing, with 8.22 fF of island junction on each output | 72.58 um² | 330.0 ns | 389.6 ns | `signoff sim` of the first landing's views with two island capacitors, a scratch run of the landing of commit b0f121d |
| butted ties and folded tail: 23 sites, 3.57 by 1.62 um islands of 8.05 fF | 69.55 um² | 320.0 ns | 385.1 ns | `signoff sim` of the views of commit 94c2f14, a scratch run of the landing of commit b0f121d |
| the drawn cell since commit 36cb722: 21 sites, stacked pair, 0.7u/1.4u loads, 2.97 by 1.32 um islands of 7.33 fF | 63.50 um² | 288.3 ns | 355.3 ns | the datasheet run below |
| the kit's sg13g2_buf_1 | 7.26 um² | 0.076 ns | 0.116 ns | the kit's typical and slow Liberty, at its fastest input slew (18.6 ps) and 10 fF, linear between its 1 fF and 23.4 fF columns |

scl_buf_1 is 8.7 times the area of sg13g2_buf_1 and some 3,800 times slower at 10 fF and tt. It draws 12 nW at any rate,
because its tail current flows at all times, and its supply current does not move when it switches.

## Datasheet

<!-- datasheet begin: generated by scl.datasheet from a whole signoff run; do not edit -->
From the whole run `signoff run signoff/sg13g2_scl.toml` (make test by .ci/run under taskset -c 0,1 in a clean clone on 2026-12-21, commit 3e7623a, signoff 1.6c, verdict OPEN), on the library's own netlist (extraction with island junctions), under the ideal replica fixture at IREF = 10 nA.

| cell | figure | tt (1.20 V, 25 °C) | ss (1.08 V, 125 °C) | unit |
|---|---|---|---|---|
| scl_buf_1 | swing at Y | 5.92 | 5.92 | U_T |
| scl_buf_1 | supply current | 10.00 | 10.00 | nA |
| scl_buf_1 | delay at 10 fF, greater edge | 288.3 | 355.3 | ns |
| scl_buf_1 | delay at 100 fF, greater edge | 1444.2 | 1772.2 | ns |
| scl_buf_1 | maximum rate (square wave) | 0.523 | 0.422 | MHz |
| scl_sfbuf_1 | swing at Y | 5.15 | 5.03 | U_T |
| scl_sfbuf_1 | supply current | 29.97 | 29.95 | nA |
| scl_sfbuf_1 | delay at 10 fF, greater edge | 213.4 | 267.2 | ns |
| scl_sfbuf_1 | delay at 100 fF, greater edge | 779.7 | 1005.1 | ns |
| scl_sfbuf_1 | maximum rate (square wave) | 0.851 | 0.673 | MHz |
| scl_tie | VDD minus LO | 5.98 | 5.98 | U_T |
| scl_tie | VDD minus HI | 0.000 | 0.003 | U_T |
| scl_tie | supply current | 10.00 | 10.00 | nA |
<!-- datasheet end -->

The swing is measured at Y and stated in U_T at the corner's own temperature. The supply current is the cell's own,
without the fixture. The delay runs from the middle of the input swing to the middle of the output swing, with 10 fF
or 100 fF on each output, and the greater edge is given. The maximum rate is the highest square-wave frequency at
which the output still reaches 90% of its static swing. Delay and rate are measured with 10 ns input edges. Behind
an SCL stage, whose edges are slower, the maximum rate is lower. scl_tie's rows are VDD minus each output in U_T.

scl_sfbuf_1 draws three times scl_buf_1's current (the core and two sinks equal to the tail) on 2.2 times its area.
At 100 fF its delay is 0.54 and 0.57 times scl_buf_1's at tt and ss, because the follower charges the load with its
own transconductance and the sink discharges it with I_B, where scl_buf_1's load moves with the tail current through
its load device. At 10 fF the gain is smaller (0.74 and 0.75), since the core's own delay then dominates. The study
compares the two at equal total current.

For comparison, the kit's sg13g2_buf_1 switches in 0.076 ns at 10 fF at the typical corner and leaks about 110 pW
(its typical Liberty). The table "Area and delay against the first landing" sets the two side by side.

## Verification

signoff/sg13g2_scl.toml is of kind cells for the kit ihp-sg13g2, with the corners tt (1.20 V, 25 °C) and ss
(1.08 V, 125 °C) in signoff/sg13g2_scl.limits.toml. The cells, their fixture, the tap's bench and scl_rbias's main bench are in
signoff/sg13g2_scl.cells.toml, which both configurations include. It runs drc, abutment, lvs, pex, lef, original,
routed, logic, liberty, arcs, spec, rebuilt, goals and faults, on the library's own netlist (`extracted`, see
"Island junctions"). Logic, arcs, the characterisation and the datasheet benches all see the cell under the same
ideal replica-bias fixture, the library's `fixture` text: two slow ideal servos, fed from a supply of their own,
set VBN so that a replica tail carries IREF at the gate's own tail voltage, and VBP so that a replica half-gate
sits at VDD − V_SW. The replica holds four of the cell's devices in parallel (m=4 on every series segment).

Besides the datasheet rows, the specification holds scl_buf_1 to these rows after extraction:

| rows | what they hold |
|---|---|
| buf_swing_mismatch, buf_tail_mismatch, buf_offset_mismatch | with the kit's mismatch models in the cell and in the fixture's replica (30 fixed seeds at tt): swing at least 4 U_T, current 7.3 to 13.7 nA and input offset within 25.7 mV (1 U_T) in every sample. These rows run under the fixture. Under scl_rbias, whose one-unit replica and OTA2 add their own mismatch to every gate of the slice, the swing falls below 4 U_T in some samples at tt |
| buf_offset | input offset within 1 mV without mismatch |
| buf_*_1na, buf_*_100na | swing, current and delay at IREF = 1 nA and 100 nA at both corners, and VBN at or above VSS at 1 nA |
| leak_*_1na | swing, current and VBN at IREF = 1 nA at both corners with the kit's ddnwpsub on every island (bench island_leakage), so that the islands' leakage is judged at 125 °C. The islands' leakage itself (68 pA at ss) is a recorded row only |

The stated output levels of `levels` are written with the corner parameter `vsw` (for example `vdd - 0.9*vsw`), so
the logic check follows the swing's proportionality to absolute temperature at each corner.

The other cells are held to these rows:

| cell | rows | what they hold |
|---|---|---|
| scl_sfbuf_1 | sfbuf_swing, sfbuf_supply_current, sfbuf_delay, sfbuf_delay_100ff, sfbuf_max_rate | the datasheet rows: swing at Y 4 to 6 U_T, current 27 to 33 nA, and recording bounds on delay and rate |
| scl_sfbuf_1 | sfbuf_chain_swing | the swing at the last of three scl_sfbuf_1 in a chain whose first is driven at the library's levels (bench scl_sfbuf_1_chain), at least 4 U_T and negative for a wrong sense. The range configuration holds the same at 1 nA and 100 nA |
| scl_sfbuf_1 | sfbuf_leak_*_1na | swing and current at 1 nA with ddnwpsub on both of the core's islands, whose nets YC and YC_N are inner nets (bench island_leakage_sfbuf) |
| scl_tie | tie_lo_swing, tie_hi_drop, tie_supply_current | VDD − LO 5.5 to 6.5 U_T, VDD − HI at most 0.6 U_T, current 9 to 11 nA |
| scl_buf_1, scl_sfbuf_1 | buf_delay_100ff, sfbuf_delay_100ff | delay at 100 fF on each output, a recording bound of 3 us |
| scl_rbias | rbias_gate_current, rbias_gate_current_switched, rbias_swing | one scl_buf_1 biased by scl_rbias from power-up at IREF = 1, 10 and 100 nA: its current within 5% of IREF before and after it switches, and its swing 5.5 to 6.5 U_T (bench scl_rbias) |
| scl_rbias | rbias_settle_* | VBN and VBP within 1% of their final values within a quarter of the bench's hold, 500 us × 10 nA / IREF |
| scl_rbias | rbias_margin_vbn, rbias_margin_vbp | the phase margin of each loop at least 60° with one unit load (the rail load of one scl_buf_1) and with 32, the largest slice specified, at IAMP = IREF/2 and 2·IREF (bench scl_rbias_loop). The script cuts each loop on the extracted netlist by topology: every PMOS diffusion on VBN (MPA2) or every diffusion on VBP moves to a node of its own, with a Tian probe between it and the rail. It refuses an operating point whose replica's top or R lies more than V_SW/2 from VREF |
| scl_rbias | rbias_startup_current, rbias_startup_swing, rbias_startup_settle | power-up from zero with 32 unit loads in three orders: VDD, IREF and IAMP together, both currents 100 us after VDD, and VDD ramped ten times slower. A gate's current within 5% of IREF (a zero-current state fails it), its swing 5.5 to 6.5 U_T, and the rails within 1% of their final values within a quarter of the hold (bench scl_rbias_startup) |
| scl_rbias | rbias_kick_* | 32 unit loads switching at once with no decoupling: the kick on VBN and VBP at most 2 mV, and a victim scl_buf_1's swing and delay within 5% of the same gate under the ideal fixture (bench scl_rbias_kick) |
| scl_buf_1 | unit_load_vbn, unit_load_vbp | one scl_buf_1's small-signal capacitance on VBN and on VBP at 10 kHz × IREF / 1 nA, the unit of scl_rbias's load; recorded only (bench unit_load) |
| scl_rbias | chain_sta_error, chain_sta_bracket | a chain of scl_buf_1, scl_sfbuf_1, scl_buf_1 and scl_sfbuf_1 under one scl_rbias: OpenSTA's longest path on the corner's Liberty within 5% of the simulated chain, and its shortest and longest paths enclosing it (bench scl_chain_sta and its post script benches/chain_sta.py, section "Liberty") |
| scl_buf_1, scl_sfbuf_1 | buf_chain_sta_error, buf_chain_sta_bracket, buf_chain_stage_error, and the same for sfbuf | chains of five of each buffer under the ideal fixture, 10 fF on the last stage and a 50 ns input edge: the same two rows, and each stage within 5% of its arcs from either input at the slew that the chain gave that input (benches scl_buf_1_chain_sta and scl_sfbuf_1_chain_sta) |

The drawn cell is the eleventh topology tried for the VBN loop. Attempts 1 to 5 ran as scratch runs of `signoff sim`
on the schematic in the landing before, attempts 6 and 7 are the two candidates of the review's study of the VBN
loop (the plan's section "Stability of the VBN loop", on the schematic, 1 and 8 or 32 units), and attempts 8 to 11
ran as scratch schematic runs before commit f40072c, with the loop bench's own cut and probe:

| attempt | topology | worst VBN margin | why it misses |
|---|---|---|---|
| 1 | OTA1's tail fed from VBP through a PMOS and a diode, thin-oxide capacitors | 42° at ss and 100 nA (8 units) | a positive path (VBN, replica P, VBP, OTA1's tail, MPA2) cancels about 90% of the diode's conductance, so VBP needed about 4 pF, whose thin-oxide leakage broke every row at 1 nA |
| 2 | OTA1's tail on VBN, the start-up device MST, thick-oxide capacitors (the cell drawn before) | 2° (8 units) | in weak inversion the pair's split depends only on the replica's top against VREF, so MPA2 follows VBN exactly as the diode does, and VBN's conductance cancels |
| 3 | as 2, with OTA1's tail degenerated by a diode-connected device in its source | below zero at 100 nA | the tail and the diode follow VBN with unequal exponents, so the replica's top moves by 22 times over the range, and at 100 nA the gate current misses by 58 to 80% |
| 4 | as 2, with OTA1's tail on a low-pass-filtered VBN (an off NMOS and a thick-oxide PMOS capacitor) | zero-current state at five of six points | the tail's thin-oxide gate leaks more than the off NMOS conducts, so the filtered node never reaches VBN |
| 5 | as 1 with thick-oxide capacitors, and OTA2's tail starved to about 0.02 × IREF | 37° (8 units) | VBN's own pole under 8 loads limits it at 100 nA, the swing reaches 6.6 U_T at ss, and the kick moves the victim by 6 to 16% |
| 6 | as 2, with OTA1's tail on a copy of VBN filtered by a diode-connected long NMOS into a thick-oxide capacitor, a lead resistor in triode on VBN under MCX, a start-up device | 47.6° (32 units) | the filter's conductance scales as IREF·exp(−VBN/U_T), so power-up fails at tt and 100 nA, and three points miss 60° at 32 units |
| 7 | as 6, with the diode and mirror doubled, OTA1 unbalanced and MIM capacitors | 64.8° (32 units) | power-up still fails at tt and 100 nA (a gate's current −34%), and its MIM capacitors are larger than the cell |
| 8 | OTA1's tail mirrored from IAMP, a thin-oxide pair 0.3u/0.3u, a diode of four 0.5u/4u, a lead resistor of two tail segments | 44° at ss, 100 nA, 32 units and IAMP = 2·IREF | the diode's current does not track the tail's over IREF, so at IAMP = IREF/2 the split saturates and the replica's top sits 142 mV above VREF at ss and 100 nA, past the bench's check |
| 9 | as 8, with a thick-oxide pair 1u/1u | 64.5° | the same diode puts the replica's top 306 mV above VREF at ss, 100 nA and IAMP = IREF/2 |
| 10 | as 9, with a diode of three 0.5u/5.335u and OTA2's tail mirrored from IAMP as well | 47.1°, and 53.7° on VBP | OTA2's gain then follows IAMP while its load follows IREF, so the VBP loop's crossover moves with IAMP too |
| 11 | as 9, with a diode of the tail's own segment (3u/5.335u), MNB twice MNA, OTA1's tail six times IAMP and larger capacitors (the drawn cell) | 71.3° on the schematic | meets every row |

Attempts 8 to 11 take the second reference current IAMP, which the plan allows once three topologies on one
reference input have missed a row. The CI run of commit 6f3c7de (section "CI time") measured, over tt and ss,
IREF = 1, 10 and 100 nA, 1 and 32 unit loads and IAMP = IREF/2 and 2·IREF:

| rows | least | greatest | bound |
|---|---|---|---|
| rbias_gate_current, rbias_gate_current_switched | −0.003% | +0.43% | within 5% |
| rbias_swing | 5.93 U_T | 6.00 U_T | 5.5 to 6.5 U_T |
| rbias_settle_1na, _10na, _100na | 362 us, 35 us, 3.5 us | 362 us, 36 us, 3.9 us | 5000, 500, 50 us |
| rbias_margin_vbn (1 and 32 units) | 70.0° | 110.7° | at least 60° |
| rbias_margin_vbp (1 and 32 units) | 77.4° | 92.8° | at least 60° |
| rbias_startup_current (three orders, 32 units) | −0.59% | +0.43% | within 5% |
| rbias_startup_swing | 5.93 U_T | 6.00 U_T | 5.5 to 6.5 U_T |
| rbias_startup_settle | 0.002 | 0.021 | at most 0.25 of the hold |
| rbias_kick_vbn, rbias_kick_vbp (32 units) | 0.21 mV, 0.99 mV | 0.38 mV, 1.70 mV | at most 2 mV |
| rbias_kick_swing, rbias_kick_delay | +0.89%, −0.16% | +1.74%, +4.78% | within 5% |

The worst VBN margin lies at 100 nA, 32 units and IAMP = 2·IREF, where OTA1's split is most even and its gain
into VBN highest. The replica's top lies −66 mV to +90 mV from VREF over all points, the highest at ss,
100 nA and IAMP = IREF/2, inside the loop bench's check of V_SW/2 (103 mV at ss). The kick's delay row has the
least room, at tt and 1 nA. The cell is 156 sites (74.88 um) wide, over the 101 sites of a slice's row, so row
rbias_width stands on the pending list (see the design review, W18).

At the fast corner (1.32 V, −40 °C, V_SW = 6 U_T = 0.1205 V, the kit's ff models), which is not yet a
configuration of the library, scratch runs of the loop bench, the main bench, the power-up bench and the kick bench
(`signoff sim` of a copy of the configuration with an ff corner added, on the extracted netlist of commit 6f3c7de)
gave the table below. The kick's delay row has the least room here too, 4.88% at 1 nA. The table's rows run without
mismatch. Under scl_rbias with the kit's mismatch, the swing already falls below 4 U_T in some samples at this corner.

| rows | least | greatest | bound |
|---|---|---|---|
| rbias_margin_vbn (1 and 32 units, both ends of IAMP) | 68.4° | 112.5° | at least 60° |
| rbias_margin_vbp | 74.4° | 86.2° | at least 60° |
| rbias_gate_current, rbias_gate_current_switched | −0.04% | +0.04% | within 5% |
| rbias_swing | 5.92 U_T | 5.95 U_T | 5.5 to 6.5 U_T |
| rbias_settle_1na, _10na, _100na | 432 us, 44 us, 4.6 us | | 5000, 500, 50 us |
| rbias_startup_current (three orders, 32 units) | −0.31% | +0.04% | within 5% |
| rbias_startup_swing | 5.92 U_T | 5.99 U_T | 5.5 to 6.5 U_T |
| rbias_startup_settle | 0.002 | 0.020 | at most 0.25 of the hold |
| rbias_kick_vbn, rbias_kick_vbp (32 units) | 0.16 mV, 1.40 mV | 0.20 mV, 1.43 mV | at most 2 mV |
| rbias_kick_swing, rbias_kick_delay | −0.39%, −1.90% | +1.01%, +4.88% | within 5% |

A chain of scl_buf_1, scl_sfbuf_1, scl_buf_1 and scl_sfbuf_1 under one scl_rbias is set beside OpenSTA (section
"Liberty"). The bench powers the slice up from zero and gives the bias 120 us to settle, because the replica's top
charges MCX from IREF alone (about 26 us at 10 nA). The bias must then move by less than 1 mV over the second half
of that time, and it does at both corners.

signoff/sg13g2_scl_range.toml signs off the bias range. It is of kind models, with the corners tt_1na, ss_1na,
tt_100na and ss_100na of signoff/sg13g2_scl_range.limits.toml (tt and ss at IREF = 1 nA and 100 nA), and runs
logic, liberty, arcs, spec (the tap's rows, buf_max_rate_1na, buf_max_rate_100na, sfbuf_max_rate_1na,
sfbuf_max_rate_100na, sfbuf_chain_swing_range, rbias_gate_current_range and rbias_swing_range) and rebuilt on the
same cells, fixture and netlist. The rate bench's search bracket scales with IREF, 100 kHz to 10 MHz at 10 nA. The
CI run of commit 6f3c7de measured these rates at 10 fF, against recording bounds scaled as IREF from the 10 nA row's:

| IREF | tt | ss | bound |
|---|---|---|---|
| 1 nA | 0.0552 MHz | 0.0429 MHz | at least 0.035 MHz |
| 100 nA | 4.14 MHz | 3.52 MHz | at least 3.5 MHz |

The rate rises less than tenfold from 10 nA to 100 nA (0.422 to 3.52 MHz at ss), because the delay at 100 nA is
39.8 ns where 1/IREF scaling gives 35.5 ns, and the fixed 10 ns input edges take a larger share of the period. The
margin at 100 nA and ss is 0.6%. The drawn checks
stay with the main configuration. Each range corner has its own Liberty, lib/sg13g2_scl_CORNER.lib, whose slew
index is scaled as 1/IREF from the one at 10 nA (100 ns to 40 us at 1 nA, 1 ns to 400 ns at 100 nA). signoff takes
the logic check's step from each corner's Liberty, about 30 us at 1 nA. You run it with `make signoff-range`, and
`make test` runs it after the main configuration, and then the variants' configuration (see "Checked sizings").

Both configurations pass `rshunt=1e15` to ngspice through `[spice] options`, and the characteriser uses the same
options. With signoff's KLU solver, one arcs transient of scl_buf_1 at ss and one at tt_1na stalled at a 10 ps step
for more than 20 minutes, while ngspice's sparse solver finished the same deck in under a second. The shunt of
1 fA per volt on each node ended both stalls and moves no figure measurably.

| planted fault | patch | must fail |
|---|---|---|
| load NWell tied to VDD | tests/faults/load_nwell_to_vdd.patch takes the butted tie off the Y_N load, gives that island an ntap of its own and wires it to VDD through a Metal2 jumper | lvs |
| follower source cut | tests/faults/follower_source_cut.patch stops the riser from the source of scl_sfbuf_1's Y follower short of the output track, so the follower's source reaches no other device | lvs |

The project's own pytest suite covers the stick compiler and its ranges, the schematic netlists, the island measurement and its
junction model, the LEF, Liberty and Verilog writers, the characteriser's measurements (the crossing share among them,
read again by hand from one run's waves), the benches (the leakage bench, scl_rbias's loop, power-up and unit-load
benches, the chain post script and the driver waveform script among them), the pointwise LU.b measurement of wide
cells, the hand calculation of the delay at large loads, and the datasheet table.

### 1 nA at 125 °C

At IREF = 1 nA and ss the first sizing (tail 2u/4u, pair 1u/1u, loads 1u/2u) missed two rows: VBN at −68 mV and a
swing of 5.37 U_T. Runs that removed one cause at a time, on operating points of the first sizing with ddnwpsub on
both islands (scratch runs of the landing of commit b0f121d), split the loss of 0.77 U_T:

| cause | share of the loss |
|---|---|
| the off input device's channel current | 85% |
| the islands' leakage | 7% |
| the load's source junction, forward-biased by V_SW inside its island | 5% |
| the fixture's servo error | 2% |
| the NMOS drain and source junctions | under 1% |

The off device carried 7.6% of the tail where exp(−V_SW/(n·U_T)) gives 0.6%. At 1 nA and 125 °C the on device
needs only 0.199 V of V_GS, so the tail node sat 3.3 mV below the low output and the on device worked in its
linear region. The tail node then rose until the off device took the rest. Three recorded attempts, each on a
scratch netlist with the first layout's wiring and 8.2 fF on each output, led to the drawn sizing:

| attempt | sizing | swing at 1 nA, ss | delay at 10 fF, 10 nA, ss | delay at 10 fF, 100 nA, ss |
|---|---|---|---|---|
| 1 | tail 3 × 0.5u/5.335u in series, pair 1u/1u, loads 1u/2u | 5.36 U_T (missed) | 403.9 ns (missed) | 46.4 ns (missed) |
| 2 | as 1, each input device 4 × 0.5u/0.3u in series | 5.90 U_T | 424.2 ns (missed) | 47.3 ns (missed) |
| 3 | as 1, each input device 4 × 0.5u/0.5u in series, loads 0.7u/1.4u | 5.88 U_T | 384.7 ns | 42.7 ns (missed) |

The folded tail sets VBN to +65 mV. The stacked pair's higher threshold lowers the tail node, so the on device
sees 25 mV of V_DS and the off branch falls to 1.3% of the tail. The smaller loads win back the delay of the stack,
and their smaller islands brought the 100 nA delay under its bound once drawn. The drawn cell reads these figures in the datasheet
run:

| row | tt | ss | bound |
|---|---|---|---|
| buf_swing_1na | 5.91 U_T | 5.88 U_T | 5.5 to 6.5 U_T |
| leak_swing_1na (with ddnwpsub on both islands) | 5.91 U_T | 5.87 U_T | 5.5 to 6.5 U_T |
| buf_vbn_1na | 128.8 mV | 65.1 mV | at least 0 |
| leak_supply_current_1na | 1.000 nA | 1.069 nA | 0.9 to 1.1 nA |
| buf_delay_100na | 32.0 ns | 39.8 ns | at most 40 ns |
| buf_swing_mismatch (30 seeds, tt, under the fixture) | 4.36 to 7.02 U_T | | at least 4 U_T |
| buf_offset_mismatch (30 seeds, tt, under the fixture) | −13.0 to +20.0 mV | | within 25.7 mV |

Two margins are thin: the delay at 100 nA and ss (0.4%) and the current at 1 nA and ss with the islands' leakage
(3%, of which 68 pA is the islands' own). The replica of scl_rbias must keep its loads in islands tied to their drains as the cell
does: with the junction in the cell but not in the replica, the swing at 1 nA and ss falls to 5.43 U_T.

## CI time

`taskset -c 0,1 bash .ci/run` in a clean clone of commit 3e7623a, with an empty HOME, took 29.0 minutes of wall time
on two cores (1737 s, so at most 57.9 core-minutes against the budget of 120; the processes used 52.7 CPU-minutes).
The characterisation took 223 s at 10 nA and 471 s at the range corners on two processes, and pytest 201 s (793
tests). In the main sign-off run the spec check took 584 s, with the three chain benches, and the logic check 162 s.
Three signoff runs end it, with SIGNOFF OPEN (routed, and the rows rbias_width, chain_sta_bracket,
sfbuf_chain_sta_bracket, buf_chain_stage_error and sfbuf_chain_stage_error), SIGNOFF PASS (the range) and SIGNOFF
OPEN (the variants, the taps' LVS). The commits that followed merge the post script's two sta scripts into one and
let the Liberty writer check a record's driver waveform with the characteriser's own reader. On the same chain waves
the post script writes the same report and figures, and the Liberty writer the same files.

The run of commit e4f333c took 33.0 minutes under the same command, with 266 s of characterisation at 10 nA
against 223 s here. The time of a run moves with the machine's load, so two such totals compare only roughly.
