# Exlatch

Exlatch is a standard-cell library for IHP SG13G2 whose storage cells survive particle strikes that upset several nodes at once. The cells use the sg13_lv devices at 1.2 V on a row template of our own, 7.56 um tall, with guard bands in every cell. The plan of the first release is a quadruple-node-upset (QNU) resilient latch, a plain DICE latch for comparison, a flip-flop built from the QNU latch, a clock gate, a glitch-free clock mux and the row cells that a block needs.

## Build and test

```
bash scripts/setup.sh && make all
make test
```

The first command installs `make` and the Python packages (`requirements.txt`), checks that the EDA tools and the PDK are on the machine, and builds every layout, netlist and LEF abstract and the Verilog models into `build/`. The second extracts the layouts with `signoff extract` and runs the unit tests, some of which simulate the extracted netlists. The routed block is extracted too, so where `build/block` holds no result yet it says so in one line and runs the block flow first. The block flow takes `NUM_CORES` cores, 4 unless given (or every core of a smaller machine), whether `make block` or `make test` starts it. `.ci/run` does both, with the block flow (`make block`, below) between them, characterises both corners (`make liberty`, below), then runs the sign-off and prints the pending list and the time of each step.

Sign-off is the `signoff` command of the machine, which the project needs and does not contain:

```
signoff run signoff/exlatch.toml
```

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is listed in `signoff/pending`, which also holds every cell, spec row, study and fault of the release that is not built yet.

The tools come with the machine: KLayout (and its Python module), xschem with the kit's symbols, ngspice 45 with the kit's OSDI models, Magic and Netgen (through `signoff`), OpenROAD and OpenROAD-flow-scripts (under `$FLOW_HOME`) for the routed block, and the IHP SG13G2 PDK under `$PDK_ROOT`. pytest and the `klayout` module are installed from PyPI.

## Cells

| cell | function | ports | size (um) |
|---|---|---|---|
| exl_dicelat_1 | latch, transparent while GATE is high, one DICE cell | D, GATE, Q, VDD, VSS | 12.00 x 7.56 |
| exl_qnulat_1 | latch, transparent while GATE is high, five DICE cells and 40 C-elements | D, GATE, Q, VDD, VSS | 146.88 x 7.56 |
| exl_inv_1 | inverter | A, Y, VDD, VSS | 2.88 x 7.56 |
| exl_buf_1 | buffer, two inverters | A, X, VDD, VSS | 3.84 x 7.56 |
| exl_tiehi | constant 1 | L_HI, VDD, VSS | 2.40 x 7.56 |
| exl_tielo | constant 0 | L_LO, VDD, VSS | 2.40 x 7.56 |
| exl_tap_1 | well and substrate tap | VDD, VSS | 0.48 x 7.56 |
| exl_fill_1, _2, _4, _8 | fill, with the tap bands of the template | VDD, VSS | 0.48 to 3.84 x 7.56 |

A tie cell drives its output through one transistor whose gate is held by a diode-connected transistor of the other type, so no gate sits on a rail. That inner node (`bias`) sits a subthreshold voltage off its rail, 83 mV above VSS in exl_tiehi at the typical corner on the schematic. `tests/test_row_cells.py` checks the truth table of the four cells at both corners on the schematic and extracted netlists.

The other cells of the release are listed in `signoff/pending` until they are built. exl_qnulat_1, below, is drawn and signed off as a layout, but it has no Liberty or Verilog view yet, so it stands in `signoff/exlatch.toml` as a `[[cell]]` entry beside `[library] cells`, which the characteriser reads, and the platform of the routed block leaves it out. `exl_pcells` is not a library cell. It is the PCell gallery described below, signed off as a block.

## QNU latch on its schematic

exl_qnulat_1 is a latch, transparent while GATE is high, with ports D, GATE, Q, VDD and VSS. It holds its value in five DICE cells, n0 to n19, the even nodes at the complement of Q and the odd nodes at Q. In DICE k, node x(i) is pulled up by a PMOS gated by x(i-1) and pulled down by an NMOS gated by x(i+1), indices modulo 4 within the DICE. Each odd node is also driven by four C-elements whose inputs are even nodes of two other DICE. For DICE 1 the table is the one below, and the other DICE add 4 to every index (modulo 20). Each odd node reads the eight even nodes of the other four DICE once, and each of the 40 pairs appears once in the cell.

| odd node | C-element inputs (rail side first) |
|---|---|
| n1 | (n4, n8), (n12, n18), (n14, n16), (n6, n10) |
| n3 | (n4, n12), (n8, n18), (n10, n16), (n6, n14) |

`cells/exl_qnulat_1/schematic.py` writes the schematic from this table and the sizes, and `make update-views` copies it over the committed `exl_qnulat_1.sch`, which signoff's `rebuilt` check compares with a fresh one. The cell has 292 devices.

| part | devices | W/L (um) |
|---|---|---|
| DICE devices on the even nodes | 20 | PMOS 2.00/0.13, NMOS 1.00/0.26 |
| clocked series devices under them | 20 | PMOS 2.00/0.13, NMOS 1.60/0.13 |
| DICE devices on the odd nodes | 20 | PMOS 0.20/0.13, NMOS 0.30/0.50 |
| C-elements | 160 | PMOS 0.60/0.13, NMOS 0.30/0.13 |
| transmission gates on the even nodes | 20 | PMOS 0.80/0.13, NMOS 0.80/0.13 |
| input inverters (d_n1 to d_n6) | 12 | PMOS 1.60/0.13, NMOS 0.80/0.13 |
| local clock pairs (ck_n1 to ck_n6, ck_p1 to ck_p6) | 24 | PMOS 2.00 and 2.00, NMOS 1.00 and 1.50, L 0.13 |
| output transmission gate, two clocked inverters on (n1, n9) and (n5, n13), output inverter | 16 | see the schematic |

The storage study on the schematic chose the core sizes, starting from sizes D of earlier probes of the bare core (doc/hardening.md). The local clock pairs were 0.50/0.75 um (NMOS/PMOS) and 0.74/1.12 um in the study and were widened for the layout's wiring, as described below under the layout. The even-node devices hold their nodes against any transmission gate of a sensible size at the slow corner: at sizes D, gates of 4.0 um from 6.0/4.0 um inverters still left four nets unwritten, and writing the odd nodes too lost to the four C-elements on each. So each even-node device has a series device at its rail, which the DICE's own clock pair turns off while GATE is high. The transmission gates then meet no keeper, and a struck clock pair still reaches one DICE only. `tests/test_qnulat_schematic.py` writes 0 and 1 at the slow corner with D driven by the kit's sg13g2_inv_1, and every storage net and Q is within 10 % of its rail 50 ps before GATE falls, after a 1 ns transparent phase, and 1 ns after it falls. On the schematic the last net settles 0.758 ns after GATE rises (writing 0, n10 last). The same writes run on the extracted netlist, where the storage nets are still up to 0.49 V off their rails at the end of the transparent phase and all right 1 ns after GATE falls. Those two writes are listed in `signoff/pending` as `release:qnul_write_extracted:CORNER:VALUE`, and the test fails when the listed writes and the failing ones differ. The same file compares every C-element of the netlist with the table above and checks that the core maps onto itself when every node index moves by 4.

### Strike runner

`exlatch/upset/` strikes nets of a latch netlist with a double-exponential current of charge Q (rise 5 ps, fall 50 ps). The direction follows the diffusion that collects, read from the netlist's devices: an n+ drain or source pulls the net down and a p+ one pulls it up. Every case is its own instance of the cell in a shared ngspice run of 10 cases. The cell is transparent at the operating point, GATE falls at 0.3 ns, D turns against the stored value at 0.4 ns, the strike comes at 0.6 ns, and 1.5 ns are observed after it. The recovery time runs from the strike to the moment the last storage net and Q are back within 10 % of VDD of their right rails. A case that is still out at the end is counted as not recovered. A net that the netlist lacks, or a strike from a side that the net has no diffusion of, stops the run. On a schematic the runner adds the estimated wiring, 6 fF on each even node and 2 fF on each odd node.

The maximum step is 20 ps. Against 2 ps it moved no recovery time of twenty cases at the slow corner by more than 3 ps. A run's step follows its fastest case, so small runs are cheaper a case: on exl_qnulat_1 a case costs about 3 CPU-s at 10 a run and 5.1 at 40.

### CI subset

`tests/test_qnulat_upset.py` runs 166 cases at each corner, on the schematic with the estimated wiring and on the netlist that `signoff extract` writes, which carries its own wiring and gets none added. Every case strikes 100 fC on each struck net at both stored values:

- every single of n0 to n19 and q_n, from each diffusion side;
- the pairs (n0, n2) and (n1, n3) of every DICE;
- the feedback triples of n1: n0, n2 and one input of one of n1's C-elements;
- the sets n0, n4, n8, n12 and n2, n6, n10, n14;
- the node sets of "Latch resilient to quadruple-node upsets", sections 4.4 and 5.3, whose output node Q is our q_n;
- the quadruples n0, n2, n4, n16, n0, n2, n6, n8 and n0, n2, n8, n10;
- one two-DICE set of each failure class of the storage study (n1, n2, n5, n7, n0, n2, n16, n19, n0, n2, n4, n7 and n0, n2, n5, n6).

A multi-node set strikes each net from the side that pushes it off its stored level. The test prints each corner's count and worst case and writes every recovery time to `build/upset/`, one file for each netlist and corner. A case past 1.0 ns stays in the subset as a row of `signoff/pending` (`release:qnul_subset:CORNER:CASE` on the schematic and `release:qnul_subset_extracted:CORNER:CASE` on the extracted netlist), and the test fails when the misses and the rows differ either way. Where `build/extracted/exl_qnulat_1.spice` is missing, the extracted cases fail and say so.

| netlist | corner | recovered | worst single | worst pair | worst triple | worst quadruple |
|---|---|---|---|---|---|---|
| schematic | typ_1p20V_25C | 166 of 166 | 0.399 ns (q_n) | 0.435 ns (n1, n3) | 0.469 ns (n0, n1, n2) | 0.603 ns (n1, n2, n5, n7) |
| schematic | slow_1p08V_125C | 166 of 166 | 0.537 ns (q_n) | 0.628 ns (n1, n3) | 0.671 ns (n0, n1, n2) | 0.895 ns (n1, n2, n5, n7) |
| extracted | typ_1p20V_25C | 163 of 166 | 0.645 ns (n2) | 0.813 ns (n9, n11) | 0.920 ns (n0, n1, n2) | 1.165 ns (n0, n2, n5, n6) |
| extracted | slow_1p08V_125C | 103 of 166 | 1.086 ns (n2) | 1.338 ns (n9, n11) | 1.401 ns (n0, n1, n2) | not back 1.5 ns after the strike (n0, n4, n8, n12) |

These figures come from the clean-clone `.ci/run` of fe55ef0 on 8 cores (4.2 to 4.3 CPU-s a case on the schematic and 4.7 to 5.0 on the extracted netlist). On the schematic they match the figures of 5da43ad within 2 ps, so the wider clock pairs moved no recovery. The extracted cell misses 3 cases at the typical corner and 63 at the slow corner, each listed with its time. Its even nodes carry 48 to 70 fF of wiring against the 6 fF of the estimate, as the layout section below describes, and the core has not been sized for that yet. The tests step runs over its line because of this subset, and `signoff/pending` lists the overrun.

### Storage study

```
make storage-schematic
```

runs the storage study on the schematics, which takes some hours on all cores but one (`STUDY_JOBS`) and is not part of CI. It strikes every rotation-distinct set of one to four of n0 to n19 and every set that holds q_n in exl_qnulat_1 (5,180 cases a corner), and the rotation-distinct sets of the two-C-element core of the thesis's topology (2,478 cases a corner, written by `cells/exl_qnulat_1/twocore.py`), at both corners. It then bisects the charge per net over the cases that fail, and writes `build/storage/report.md`. `doc/hardening.md` holds the results, the sizes tried and the mechanism of each failure. The whole list of 15,092 cases a corner is the release's run and stands in `signoff/pending` until it is met.

## QNU latch layout

`cells/exl_qnulat_1/layout.py` draws exl_qnulat_1 on the PCells from the sizes of its schematic generator. The cell is one row high and 146.88 um wide. The output stage sits at the left edge, and the five DICE groups follow it side by side, each between two guard stripes of the frame. Within a group the nodes of one value lie at opposite ends: n(4k) and n(4k+1) at the left, n(4k+2) and n(4k+3) at the right.

| part of a group, left to right | devices |
|---|---|
| even node n(4k) | its DICE PMOS and series PMOS in one stack, its DICE NMOS and series NMOS in two stacks joined by a Metal1 bridge, its transmission gate |
| odd node n(4k+1) | its DICE devices on one column pair, pitched for the L 0.50 NMOS |
| four C-elements of n(4k+1) | two pairs, each pair sharing its output column |
| input inverter and local clock pair | the clock inverters folded in two fingers |
| four C-elements of n(4k+3), its DICE devices, then n(4k+2) | mirror of the left end |

The output stage holds the output inverter, the two clocked inverters on a shared q_n column, q_n's transmission gate, and the sixth input inverter and clock pair. The first 4.5 um of the cell hold the pins of D, GATE and Q and the stub that takes D down from its bus to its pin.

Wiring uses three metals. Metal1 runs horizontally on the channel tracks and Metal2 only vertically, as in the other cells. The even nodes, D and the odd nodes n5, n9 and n13 run across the cell on Metal3, which no other cell uses:

| Metal3 track (y = 0.42 x track) | net |
|---|---|
| 2 | D |
| 4 to 13 | n0, n2, n4, ... n18 |
| 14, 15, 16 | n5, n9, n13, from their DICE to the clocked inverters |

The even nodes hold one level and are written together, so they lie side by side. D has an empty track between it and them, and GATE runs on Metal1 track 11 with no local clock beside it, so that both couple little into the clock and storage nets (D's largest coupling is 7.4 fF to n0). A C-element input reaches its bus from a gate contact through a Metal2 stub on its own gate column, which is why the second input of each C-element sits 0.41 um from its output column (pitches 0.51 and 0.82 um). The odd-node PMOS is 0.20 um wide, narrower than a contact, and is drawn with a contact pad of 0.30 um on each contacted column. Tracks 1 and 17 of Metal3 are left free for the supply vias that the block's power grid puts on the rails.

The assembler (`exlatch/assemble.py`) places the stubs (`drop` from a column, `lift` from a Metal1 track, `jog` between two tracks of one net), draws the buses from the stubs of each net, and refuses two Metal2 columns closer than M2.b, two nets on one Metal3 track, a bus shorter than M3.d allows and a device within 0.49 um of an inner guard stripe. `tests/test_assemble.py` checks each of these, the distances one grid step inside and one step past their limits.

signoff's `drc`, `abutment`, `lvs` (292 devices, drawn as 316 transistors), `pex`, `lef` and `original` pass for the cell. The `pin_access` bench gives every pin two Metal2 tracks.

| figure | exl_qnulat_1 | sg13g2_dlhq_1 (the kit's LEF) |
|---|---|---|
| size (um) | 146.88 x 7.56 | 8.16 x 3.78 |
| area (um2) | 1110.4 | 30.84 |
| devices | 292 | |
| area a device (um2) | 3.80 | |

The template's packing limit is 1.81 um2 a device, so the cell is 2.1 times as large as its device count needs. The wider C-element pitch for the stubs (12.4 um in all), the 0.51 um gaps between diffusions of different widths and the margins at the five inner guard stripes take most of the difference.

The netlist that `signoff extract` writes carries 622 fF of wiring in all. Each even node runs the whole cell on Metal3 and carries 48 to 70 fF, about ten times the 6 fF with which the storage study sized the core, and most of it is coupling to the neighbouring even nodes:

| nets | wiring (fF) |
|---|---|
| n0 to n18 (even) | 48 to 70 |
| n1 to n19 (odd), with n5, n9 and n13 on Metal3 | 13 to 39 |
| q_n | 4.2 |
| D, GATE | 26.6, 36.3 |
| ck_n1, ck_p1, d_n1 | 13.2, 11.6, 10.8 |

These are the sums of the capacitors at each net in the extracted netlist of fe55ef0. With the local clock pairs of the study (0.50/0.75 and 0.74/1.12 um), put into a copy of the extracted netlist by narrowing the fingers, ck_p reaches half VDD 0.34 ns after GATE at the slow corner, so the change of D that the strike runner makes 0.1 ns after GATE moves the even nodes by 0.2 V before the strike. The schematic now has 1.00/2.00 and 1.50/2.00 um, which take 0.17 ns, and the even nodes move less than 0.05 V. With the core's sizes unchanged, the extracted cell misses cases of the CI subset and is not written within 1 ns at the slow corner (above, and `signoff/pending`). In a probe on a copy of the extracted netlist with every even-node device and series device twice as wide, the slow corner missed 8 of the 166 cases instead of 63. That probe left the diffusion capacitance of the wider devices out, and the storage study has not been run with the extracted wiring.

### Spacing

```
python3 -m exlatch.upset.spacing build/gds/exl_qnulat_1.gds --cell exl_qnulat_1
```

reads each net's source and drain diffusions from the layout through the kit's own KLayout LVS deck (`nsd_fet` in the substrate, `psd_fet` in the NWell) and prints, for every same-value pair of every DICE and for every failing set of `doc/failing_sets.txt`, the least strike radius that reaches a diffusion of each net on the side that flips it. A strike at a point outside the NWell reaches n+, one inside reaches p+, so a set whose nets need both sides has no radius. The failing sets are those that `doc/hardening.md` names from the storage study (sizes D and the two-C-element core), because the cell at its chosen sizes failed none on its schematic. A missing GDS, cell or net, or a net without the diffusion that flips it, fails the command.

| figure | exl_qnulat_1 (fe55ef0) |
|---|---|
| least same-value pair | 3.435 um (n1 and n3 of every DICE, either side) |
| same-value even pairs | 10.145 um |
| least radius that reaches storage nets of three DICE | 15.300 um (DICE 0, 1 and 2, p+) |
| least failing set within two DICE | 16.635 um (n1, n3, n5, n7 at 0) |
| least failing set over three DICE | 39.155 um (n0, n2, n8, n12 at 0) |

11 of the 22 failing sets need both diffusion sides and no single strike reaches them. `tests/test_spacing.py` checks the tool on drawn rectangles at known distances on both sides of the well edge, one step inside and outside a radius, and on sets in both orders. The tool takes about 15 s on exl_qnulat_1, nearly all of it in the kit's deck.

## Template

The site is `ExlSite`, 0.48 um by 7.56 um. `exlatch/template.py` holds the bands and tracks, and every PCell and cell script reads them from there.

| y (um) | band |
|---|---|
| -0.22 to 0.22 | VSS rail on Metal1, p+ tap Activ from -0.15 to 0.15 |
| 0.50 to 2.30 | NMOS Activ |
| 1.26 to 6.30 | channel tracks on Metal1, 0.42 um apart |
| 3.78 | NWell edge |
| 4.70 to 7.00 | PMOS Activ |
| 7.34 to 7.78 | VDD rail on Metal1, n+ tap Activ from 7.41 to 7.71 |

Devices sit in rows of diffusion and gate columns at the least contacted pitch (0.51 um around a 0.13 um gate). Each diffusion column that must reach the channel climbs on Metal2, so inner Metal2 runs only vertically. Gates climb on their own poly to a contact on their track and carry no Metal2, except where a gate of exl_qnulat_1 takes a Metal2 stub to a Metal3 bus. A pin is a bar on its net's track over two Metal2 routing tracks of the 0.48 um grid that stay 0.41 um clear of every inner Metal2, so a cell leaves room for that beside each input and output inverter. Guard bands frame every cell: the tap bands under both rails and half-width stripes of p+ (below the NWell edge) and n+ (above it) on both side edges, which abutted cells share.

## PCells

The PCells are KLayout PCells in Python, registered as the library `Exlatch`. To place them in the KLayout editor, start it with the registering macro:

```
klayout -e -rm exlatch/pcells/klayout_macro.py
```

The library then appears in the library browser. Cell scripts in `cells/CELL/layout.py` place the PCells through `exlatch/assemble.py`, wire them and write a flat `build/gds/CELL.gds`.

| PCell | draws | parameters |
|---|---|---|
| Stack | devices of one type sharing diffusion, with a Metal1 strap on each contacted column | kind, devices, w, l (one, or one per device), pitch or pitches, contacts |
| TransmissionGate | an NMOS and a PMOS on the same two diffusion columns | w_n, w_p, l, pitch |
| CElement | a two-input Muller C-element, two NMOS and two PMOS in series on rail, inner and output columns | w_n, w_p, l, pitch or pitches |
| ClockedInverter | a clocked inverter, one or two data gates from the rail column and the clock gate beside the output column, NMOS and PMOS on the same columns | inputs, w_n, w_p, l, pitch or pitches |
| GuardRingFrame | rails, tap bands and guard stripes over a span of sites | columns, left, right, inner, closed, contact_pitch |

The PCells draw no gate contacts. The assembler puts them on the channel tracks, where they take the track's Metal1.

Every parameter set is checked before anything is drawn. `exlatch.pcells.validate` raises a `ValueError` for a refused set, and `Assembly.place` calls it before the cell is made. KLayout itself only prints an error raised while a PCell draws, so in the editor a refused cell stays empty. The limits are:

- Widths, lengths and pitches are multiples of 0.01 um, so that centred shapes stay on the 5 nm grid.
- A width is at least the Activ width of 0.15 um and stays inside its device band above, at most 1.80 um for NMOS and 2.30 um for PMOS. Below the width of a contact (0.30 um) every contacted column gets a contact pad of 0.30 um, and every pitch must then be at least L + 0.44 um so that the gate keeps Gat.d from the pads.
- Every pitch is at least the least contacted pitch of its gate, also beside an uncontacted column, so that every gate can be contacted.
- `contacts` gives a 1 or 0 for each diffusion column, and both end columns are contacted.
- CElement and ClockedInverter contact only their end columns. The inner columns are strike targets, so they carry no contact and no strap, and the assembler refuses to route to them.
- A ClockedInverter takes 1 or 2 data inputs.
- A frame's tap contact pitch runs from 0.34 um to the frame's width, so that both wells are tied.
- A closed frame needs two stripes or more, because its bars reach the tap bands only through them.

The gallery `cells/exl_pcells` places every PCell over these options, with a labelled net on every contacted column and every gate, and signoff's drc and lvs judge it as a block (`row = false`, no LEF). It holds 42 stacks (4 of them narrower than a contact), 4 transmission gates, 5 C-elements and 5 clocked inverters (166 devices) in 27 frames of 1, 4 and 12 sites, open and closed, at tap contact pitches of 0.34 um, 0.48 um and the frame's width. Its schematic lists the same devices on the same nets. The NMOS and PMOS gates of one column are separate nets, and so are the two rail columns of a C-element or clocked inverter, whose output column joins both rows through Metal2. A PMOS near the widest leaves no room for a gate contact between its Activ and a closed frame's n+ bar, so the widest devices sit in an open frame.

## LEF abstracts

`exlatch/lef.py` writes each cell's LEF from its GDS. The pin directions are the pin types of the cell's xschem symbol (`dir=in`, `out` or `inout`). As in the kit's LEF, every Metal1 shape of a signal pin's net is in the pin's PORT, with the net traced through Metal3, Via2, Metal2, Via1, contacts, poly and source and drain diffusion. The net's own Metal2 and Metal3 are OBS with all other metal, because inner Metal2 runs on diffusion columns off the routing grid and is not meant for access, and the Metal3 of exl_qnulat_1 carries its buses. The rails keep only the rail bars in their PORT.

The `pin_access` bench (`exlatch/pinaccess.py`) reads the committed LEF of every row cell, the `[library]` cells and any `[[cell]]` entry beside them that is a row cell (exl_qnulat_1). For each signal pin it counts the Metal2 tracks (0.48 um from the cell origin, with the cell placed N and FN) at which one of the kit's Via1 definitions fits with its Metal1 pad inside the PORT and 0.18 um from other Metal1, and its Metal2 pad 0.21 um from other Metal2. It prints `lef_min_tracks`, the least count over all pins, for the spec row `pin_access_lef`:

```
python3 -m exlatch.pinaccess signoff/exlatch.toml
```

For the routed block (exl_hitreg) the bench reads the detailed router's own access points from the `[routed]` database instead, whenever the netlist it is given holds no row cell. `exlatch/odb_access.py` runs in `openroad -python` and writes out the access points of every signal pin, and `exlatch/routedaccess.py` counts for each instance pin the distinct Metal2 tracks of the block's own track grid that hold a Metal1 access point with a via up. A point counts for a track only if its x lies exactly on it, so the router's half-track and off-grid points count for none. Pins without a net are not judged, because the router gives them no access points. The bench prints `routed_min_tracks`, the least count over every instance of every master pin, for the spec row `pin_access_routed`, and `lef_min_tracks` over the masters that the block uses. The table of master pins, with the instance that has the fewest tracks, goes to stderr:

```
python3 -m exlatch.pinaccess signoff/exlatch.toml --netlist build/extracted/exl_hitreg.spice
```

Note that the router stops looking for access points once a pin has enough of them (three on every pin of the first routed block), so the routed count of a pin can be lower than its LEF count.

The routed block of commit 1d30ab1 (`make block NUM_CORES=4`) gives the same table as that of commit aabd9c5, before the tap rule changed. It gives `routed_min_tracks = 2` and `lef_min_tracks = 2`. The fewest tracks of each master pin over its instances:

| master | pin | instances | tracks (routed) | tracks (LEF) |
|---|---|---|---|---|
| exl_buf_1 | A | 9 | 2 | 2 |
| exl_buf_1 | X | 9 | 3 | 3 |
| exl_dicelat_1 | D | 9 | 3 | 3 |
| exl_dicelat_1 | GATE | 9 | 2 | 2 |
| exl_dicelat_1 | Q | 9 | 3 | 2 |
| exl_inv_1 | A | 1 | 2 | 2 |
| exl_inv_1 | Y | 1 | 3 | 3 |
| exl_tiehi | L_HI | 1 | 3 | 2 |
| exl_tielo | L_LO | 1 | 2 | 2 |

The router finds a third track on exl_dicelat_1's Q (x 10.56) and exl_tiehi's L_HI (x 0.96), where the LEF count finds no Via1 that meets its rules. We have not looked into which via the router takes there.

## Characterisation

`exlatch/characterize/` characterises every cell of the library in ngspice on the netlist that `signoff extract` writes, so the tables and signoff's `arcs` check simulate the same parasitics. It follows the kit's Liberty conventions: delays from 50 % to 50 %, slews from 20 % to 80 %, a straight input ramp, times in ns, capacitances in pF, energies in pJ and leakage in pW. The Liberty files hold at their two corners only, typ_1p20V_25C (tt, 1.2 V, 25 C) and slow_1p08V_125C (ss, 1.08 V, 125 C). The library claims no supply or temperature range beyond them, the slow corner does not bound timing at low temperature, and no fast corner bounds hold. Tables have 5 input slews (0.01 to 1 ns) by 5 loads (0.5 to 60 fF), and constraint tables 5 D slews by 5 GATE slews. Each ngspice run holds 10 instances of the cell with their own sources and supply, one thread each, and the runs of a step are spread over `JOBS` workers. The grouping into runs does not depend on `JOBS`, so the tables do not either.

```
make liberty JOBS=4          # build/lib/exlatch_CORNER.lib for both corners
make update-models           # copies them to lib/ and writes verilog/ from the typical one
```

| figure | how it is measured |
|---|---|
| delay, slew, internal energy | D to Q with GATE high, and GATE rising to Q with D set while GATE was low. Energy is drawn from the cell's own supply, less leakage and, on a rising Q, the load's CV² |
| setup, hold | bisection to 1 ps of D against the falling GATE, at a load of 5.5 fF |
| minimum pulse width | bisection of a GATE high pulse that writes D, the larger of writing 0 and 1, at a load of 5.5 fF |
| pin capacitance | charge from the pin's source over the swing, at 0.1 ns |
| input energy | D moving while GATE is low, and GATE moving with D equal to Q, each state in its own `when` group |
| leakage | supply power at the operating point of each of the six states, the state held by node sets on Q and n0 to n3 |

A setup point passes only if Q reaches the new value within 110 % of the unconstrained D to Q delay, and Q and all four DICE nodes are within 10 % of their rails 1 ns after D has moved back to its old value. D moves back 100 ps after GATE reaches its low rail, and never before the hold time, so a point cannot pass on D still being right after the latch closed. A hold point passes if Q never crosses VDD/2 and the same nodes are right 1 ns after the closing edge. Setup and hold are each found with the other side held, as the kit's are, so a D pulse that meets both only at their limits is not captured. D that moves at the setup limit and back at the closing edge is lost, although STA accepts it. The storage nets of each latch are listed in `exlatch/characterize/latch.py`.

The characteriser prints a line to stderr before every run of the setup, hold and pulse width searches, such as `exl_dicelat_1 typ_1p20V_25C: setup step 3 of 12, 50 cases`. The first line of each search is its bracket, with twice the cases of a step. The pulse width search has 10 cases a step.

The inverter, the buffer and the tie cells are listed by kind in `exlatch/characterize/combinational.py`. A cell that is in no list and is neither a tap nor a fill cell stops the characteriser. In each instance of exl_inv_1 or exl_buf_1, A rises once and falls once, and each edge of the output gives the delay, slew and energy tables of the A arc (negative unate for the inverter, positive for the buffer). These runs take a maximum step of 1 ps, because the inverter's delays at the smaller loads are only tens of picoseconds. The A capacitance is the charge from A's source over the swing at 0.1 ns and 5.5 fF, so it includes the Miller charge of the switching output. Leakage is taken at the operating point with A low and with A high (`when` "!A" and "A"). Every edge of A moves the output, so A has no internal power of its own, as in the kit's sg13g2_inv_1 and sg13g2_buf_1. The tie cells carry their constant function and the leakage of their operating point, as the kit's sg13g2_tiehi and sg13g2_tielo do. An output that is more than 10 % off its rail at an operating point stops the run.

exl_inv_1 and exl_buf_1 at a 0.1 ns input slew and a 5.5 fF load, from the committed Liberty files (`make liberty JOBS=4` and `make update-models` at commit 6ba8bcd, the last change to `lib/`):

| figure | exl_inv_1 typ | exl_inv_1 slow | exl_buf_1 typ | exl_buf_1 slow |
|---|---|---|---|---|
| A to output, rising / falling (ps) | 65.1 / 61.5 | 84.4 / 80.2 | 102.9 / 105.9 | 143.3 / 147.5 |
| output slew, rising / falling (ps) | 44.9 / 37.6 | 55.0 / 46.0 | 36.0 / 31.7 | 55.9 / 50.9 |
| A capacitance (fF) | 3.40 | 3.28 | 2.61 | 2.53 |
| mean leakage (pW) | 45.8 | 301 | 89.2 | 500 |

The tie cells leak 14.3 pW (exl_tiehi) and 17.5 pW (exl_tielo) at the typical corner. The four cells take 0.48 CPU-minutes of ngspice at each corner (the characteriser of commit 91cbc74 on a configuration that lists only them, one job).

The Verilog models (`verilog/CELL.v`) are written by `exlatch/characterize/verilog.py` from the committed typical Liberty. Each `specify` figure is the table entry nearest to a 0.1 ns slew and a 5 fF load. The tap and fill cells are listed with area, `dont_use` and `dont_touch`, as the kit lists its fill cells, and their models are empty modules.

exl_dicelat_1 at a 0.1 ns input slew and a 5.5 fF load, from the committed Liberty files (`make liberty JOBS=4` with the characteriser of commit a97f234):

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| D to Q, Q rising / falling (ps) | 268 / 412 | 419 / 606 |
| GATE to Q, Q rising / falling (ps) | 300 / 309 | 470 / 478 |
| setup, D rising / falling (ps) | 92 / 270 | 161 / 403 |
| hold, D rising / falling (ps) | -67 / -228 | -111 / -329 |
| GATE minimum pulse width (ps) | 159 | 226 |
| D / GATE capacitance (fF) | 3.68 / 3.26 | 3.56 / 3.18 |
| mean leakage (pW) | 419 | 2283 |

That run took 10.9 CPU-minutes for the typical corner and 10.5 for the slow one, most of it in the setup and hold bisections (50 cases a step, 11 or 12 steps).

## Comparison with the kit latch

The `compare_kit` bench (`exlatch/characterize/compare_kit.py`) places exl_dicelat_1 beside the kit's nearest latch, sg13g2_dlhq_1, in one ngspice run at each corner. Both latches are taken from their extracted netlists. `make extract` extracts the kit's sg13g2_dlhq_1 and sg13g2_inv_1 from the kit's layouts into `build/extracted/`. D and GATE of every latch instance are driven by their own sg13g2_inv_1, whose input is a straight ramp of 50 ps from 20 % to 80 %, so that the pin loads of each latch count. Each latch instance has its own supply, apart from the drivers' supply, and Q is loaded by 5 fF.

| figure | measured |
|---|---|
| `_d_to_q_rise_ps`, `_d_to_q_fall_ps` | GATE high, from 50 % of the D driver's input to 50 % of Q, for each edge of Q |
| `_clock_energy_fJ` | energy from the latch's supply over one fall and one rise of GATE with D steady, less the leakage over the same span, as the mean of D = 0 and D = 1 |
| `_d_charge_rise_fC`, `_d_charge_fall_fC` | charge through the D pin on each edge of D, GATE high |
| `_area_um2` | SIZE of the cell's LEF macro (the kit's from the kit's stdcell LEF) |

The figures of exl_dicelat_1 are printed with the prefix `dicel`, those of sg13g2_dlhq_1 with `kit`. Our ratios are printed as `dicel_area_ratio`, `dicel_d_to_q_ratio` (slower edge over slower edge), `dicel_clock_energy_ratio` and `dicel_d_charge_ratio` (larger edge over larger edge). The GATE energy is taken on the second of two cycles, because the operating point leaves some inner nodes of sg13g2_dlhq_1 off their settled levels.

The figures of the clean-clone `.ci/run` at commit 1625223:

| figure | exl_dicelat_1 typ | sg13g2_dlhq_1 typ | exl_dicelat_1 slow | sg13g2_dlhq_1 slow |
|---|---|---|---|---|
| area (um²) | 90.72 | 30.84 | 90.72 | 30.84 |
| D to Q, Q rising / falling (ps) | 274 / 408 | 227 / 197 | 443 / 619 | 353 / 308 |
| energy per GATE cycle (fJ) | 27.5 | 19.2 | 22.3 | 15.6 |
| D charge per edge (fC) | 4.43 | 3.22 | 3.86 | 2.80 |

The ratios of exl_dicelat_1 to the kit latch are 2.94 in area, 1.80 in D to Q delay (1.75 at the slow corner), 1.43 in clock energy and 1.37 in D charge. Its Q falling delay is twice the kit's.

The stretch rows `kit_area_ratio`, `kit_delay_ratio`, `kit_energy_ratio` and `kit_qcrit_ratio` judge exl_qnulat_1. The bench prints none of their figures until that cell is built, and those rows are pending. To run the bench outside signoff at a corner of the limits file:

```
python3 -m exlatch.characterize.compare_kit --netlist build/extracted/exl_dicelat_1.spice --corner slow_1p08V_125C
```

## Routed block

exl_hitreg is the first block built from the library. Eight DICE latches hold HIT while GATE is high, a status latch holds VALID with them, and a tie-high and a tie-low cell drive the two bits of the block's type. GATE reaches the latches through an exl_buf_1, and the outputs leave through exl_buf_1 and exl_inv_1. The netlist `flow/exl_hitreg/exl_hitreg.v` is structural and written by hand, so yosys only copies it. In the full block a clock mux and a clock gate will take the place of `gate_buffer`, and eight QNU flip-flops will sit between HIT and the latches, which will become QNU latches.

| port | direction | function |
|---|---|---|
| GATE | in | latch clock, transparent while high |
| HIT[7:0] | in | hit flags |
| Q[7:0] | out | held flags |
| VALID | in | event valid, held with the hits |
| VALID_N | out | held VALID, inverted |
| ID[1:0] | out | block type, 2'b10 |

The SDC puts a 5 ns clock on GATE, with 1 ns input and output delays.

```
make block NUM_CORES=4
```

runs OpenROAD-flow-scripts (`$FLOW_HOME`) to its final stage with `OR_SEED=1`, and every result, log and report lands under `build/block/`. It first assembles the flow's platform folder `build/platform/exlatch/` (`make platform`). Only our own cells are in it, so no kit cell can reach the block.

| platform file | source |
|---|---|
| `lef/sg13g2_tech.lef` | the kit's technology LEF, copied from `$PDK_ROOT` |
| `lef/`, `lib/`, `gds/` | our site, LEF abstracts, Liberty and cell layouts |
| `make_tracks.tcl` | `flow/make_tracks.tcl` |
| `config.mk`, `pdn.tcl`, `tapcell.tcl` | `flow/platform/` |
| `setRC.tcl`, `rcx_patterns.rules`, `sg13g2.map`, `sg13g2.lyp` | the kit's ORFS platform, copied |
| `exlatch.lyt` | the kit platform's `sg13g2.lyt`, pointed at the copied map and layer properties |

We set up the flow as follows:

- The power grid has Metal1 followpins on the rails, and Metal4 and Metal5 straps 1.2 um wide (every 19.2 um and 15.12 um). The Metal5 straps are the block's VDD and VSS pins. Signal pins are on Metal2 and Metal3.
- The tap script places exl_tap_1 at both ends of every row and nowhere else. Every cell ties its own wells through the tap bands under both rails, so the kit's latch-up rules LU.a and LU.b (20 um) hold inside each cell wherever it is placed, and a grid of taps would only cut the rows into gaps. The former grid (a tap every 19.2 um in the inner rows and every 9.6 um in the edge rows) barred every cell wider than 9.12 um from the edge rows and every cell wider than 18.72 um from the block.
- The flow keeps the netlist as written. `keep_netlist.tcl` connects the supplies and then marks every instance and signal net dont_touch before the floorplan (global_connect skips dont_touch instances), and CTS skips GATE. Tie fanout repair, port buffering and timing repair are off.
- The core utilisation leaves gaps of every size in the rows, so all four fill widths are placed. The final step writes the count of each master to `build/block/reports/exlatch/exl_hitreg/base/6_masters.rpt`.
- `make block` also writes `build/netlist/exl_hitreg.spice` with `exlatch/blocknetlist.py`. Its source is the flow's final netlist `6_final.v` rather than `exl_hitreg.v`, because it holds whatever the flow placed. It leaves out the tap and fill cells, which hold no devices.
- The flow's own `make lvs` is not used. signoff judges the block in its `routed` check (final ODB and GDS) and as the block cell exl_hitreg in drc, lvs, pex and original.

`tests/test_tapcell.py` runs the platform's floorplan, tracks and tap script in OpenROAD on three rows of 140 sites (67.2 um) and places test-only cells of 130, 138 and 139 sites (62.40 to 66.72 um, in `tests/cases/wide_cells.lef`) with `detailed_placement`. With the tap script the 130- and 138-site cells fit in every row, and the 139-site cell, one site more than the row leaves between its end taps, fits in none. With the former grid (`tests/cases/tapcell_grid.tcl`) the 130-site cell fits in no row, and exl_dicelat_1 is moved out of the edge row.

The results of `make block NUM_CORES=4` at commit 1d30ab1:

| master | instances |
|---|---|
| exl_dicelat_1 | 9 |
| exl_buf_1 | 9 |
| exl_inv_1 | 1 |
| exl_tiehi | 1 |
| exl_tielo | 1 |
| exl_tap_1 | 12 |
| exl_fill_8, _4, _2, _1 | 40, 10, 6, 11 |

| figure | value |
|---|---|
| die | 61.765 x 61.765 um (3814.9 um²) |
| core | 56.64 x 45.36 um in 6 rows (2569.2 um²) |
| cell area, without taps and fill | 1135.8 um² (44 % of the core, 46 % with the taps) |
| routing | 0 violations after detailed routing |
| timing at the typical corner | no setup or hold violation, 0.9 ns borrowed by the latches on the worst path |
| run time, as `.ci/run` prints it | 52 s wall, 0.90 CPU-minutes (clean-clone `.ci/run` of d3c69d6 on 8 cores, `NUM_CORES=4`) |

The requested utilisation is 35 %, but the core's lower edge snaps from 2.4 um to the first row boundary at 7.56 um, so only 6 rows fit and the effective figure is 44 %. The former tap grid placed 20 taps in the same block (47 % of the core with the taps, commit aabd9c5), and the end taps are 12, two for each of the 6 rows.

signoff's `routed` check passes with DRC, LVS (276 devices) and every row cell in use. The `logic` check simulates the extracted block against `build/netlist/exl_hitreg.v`, the hand-written netlist after the models of its cells. It runs the 18 vectors of the block's `[[cell]]` entry, in which every bit is written 0 and 1 and held while its input is the opposite, and the patterns (0x55, 0xAA, 0x33, 0xCC, 0x0F, 0xF0) tell every two bits apart. Q[7:0] and VALID_N agree at both corners. With HIT[0] and HIT[2] swapped in a scratch copy of the model, Q[0] and Q[2] failed at both corners. The check's own sample of 300 vectors took 473 s of the sign-off, and these take about 20 s. ID[1:0] are constants, which that check cannot judge, so `tests/test_hitreg.py` checks their levels on the extracted block, and the item stays in `signoff/pending`.

## Placing the cells in a design of your own

A design of your own is placed and routed by OpenROAD-flow-scripts on the same platform folder as exl_hitreg. `scripts/setup.sh` checks that `FLOW_HOME` is the flow's folder and `PDK_ROOT` holds the kit, and

```
make platform
```

writes the platform to `build/platform/exlatch/` from the committed LEF, Liberty and tracks and the built layouts. The flow is then run from its own Makefile, with every result under a work folder of yours:

```
mkdir -p WORK
make -C WORK -f $FLOW_HOME/Makefile DESIGN_CONFIG=/path/to/config.mk \
    PLATFORM_DIR=$PWD/build/platform/exlatch WORK_HOME=$PWD/WORK finish
```

A design's `config.mk` needs little more than its netlist and constraints:

```
export DESIGN_NAME = user_regs
export PLATFORM = exlatch
export SYNTH_NETLIST_FILES = $(DESIGN_DIR)/user_regs.v
export SDC_FILE = $(DESIGN_DIR)/user_regs.sdc
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.50
```

| variable | value |
|---|---|
| `PLATFORM` | `exlatch` |
| `PLATFORM_DIR` | the absolute path of `build/platform/exlatch`, because the platform is not in the flow's own tree |
| `SYNTH_NETLIST_FILES` | a structural netlist of our cells, which yosys only copies |
| `SDC_FILE` | the design's constraints, timed against the typical Liberty |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | as for any platform |

The platform sets the rest. The flow's tie fanout repair takes exl_tiehi and exl_tielo, so a netlist gives its constants through tie cells. Port buffering, clock tree synthesis and timing repair take exl_buf_1, filler takes the four fill cells, and the tap script closes every row with exl_tap_1. These steps can stay on. A scratch design of four exl_dicelat_1, three exl_buf_1 and two exl_inv_1 with port buffering and clock tree synthesis on routed with no violation at 35 % requested utilisation on the platform of commit 1d30ab1, and the flow added nine exl_buf_1. With the former tap grid the same design stopped in detailed placement (DPL-0036). That design is not in the repository.

The flow cannot yet do the following:

- Synthesise RTL. The library has no two-input logic cell and no flip-flop, so yosys has nothing to map logic onto, and the platform names no latch map. The design must be a structural netlist.
- Repair antennas. There is no antenna diode among the cells, so the platform turns antenna repair off, and a design with long nets must be checked against the flow's own antenna report.
- Time at the slow corner. The platform holds the typical Liberty only, and `lib/exlatch_slow_1p08V_125C.lib` is for timing outside the flow at that corner only, not as a worst case (see Characterisation for what the two files do not bound).
- Choose a drive strength. Every cell has drive strength 1.

## Files

| folder | holds |
|---|---|
| `exlatch/` | template, layers, PCells, assembler, LEF generator, pin access bench, netlister, ngspice helpers, the netlist resizer of the sizing screens |
| `cells/CELL/` | xschem schematic and symbol (the source of the netlist and of the LEF pin directions) and the layout script |
| `exlatch/characterize/` | characteriser, Liberty writer, Liberty reader, Verilog generator and the kit comparison bench |
| `exlatch/upset/` | strike runner, the case lists of exl_qnulat_1, the storage study, its report, the charge bisection and the spacing tool |
| `lef/`, `flow/make_tracks.tcl` | committed LEF abstracts and block tracks, rebuilt and compared by `signoff` |
| `flow/platform/`, `flow/exl_hitreg/` | our ORFS platform configuration, PDN and tap scripts, and the netlist, constraints and flow settings of exl_hitreg |
| `lib/`, `verilog/` | committed Liberty files of both corners and the Verilog models, rebuilt and compared by `signoff` |
| `signoff/` | configuration, the locked limits and the pending list |
| `doc/` | design review table, the hardening notes and the sizing screens (`doc/screens/`) |
| `tests/` | pytest tests and `cases/`, the inputs we write (no input is taken from elsewhere yet, so there is no `fixtures/`) |

`make update-views` copies rebuilt LEF, tracks and the generated schematics over the committed ones after a change. The gallery's schematic is written by `cells/exl_pcells/schematic.py` from the gallery's device list, and that of exl_qnulat_1 by `cells/exl_qnulat_1/schematic.py`.
