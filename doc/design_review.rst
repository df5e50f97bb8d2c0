Design review
=============

Exlatch is a standard-cell library for IHP SG13G2 whose storage cells must survive a particle strike that upsets several nodes at once. The cells use the sg13_lv devices at 1.2 V on a row template of our own. This note describes the cells as they stand and keeps the findings of the design review, each with the part that covers it.

Cells as built
--------------

The cells below are built from their xschem schematics through layout, LEF, Liberty at both corners and Verilog, and ``signoff run signoff/exlatch.toml`` judges all of them. ``signoff/pending`` holds no row against their checks except the two hardening rows of exl_dicelat_1 (``dicel_single`` and ``dicel_pair_spacing``), whose benches are not built yet. exl_qnulat_1 is drawn as well and passes the layout checks, but it has no Liberty or Verilog view yet.

.. list-table::
   :header-rows: 1
   :widths: 25 50 25

   * - Cell
     - Function
     - Size (um)
   * - exl_dicelat_1
     - latch with one DICE cell, transparent while GATE is high
     - 12.00 x 7.56
   * - exl_qnulat_1
     - latch with five DICE cells and 40 C-elements, transparent while GATE is high (layout views only)
     - 146.88 x 7.56
   * - exl_inv_1
     - inverter
     - 2.88 x 7.56
   * - exl_buf_1
     - buffer
     - 3.84 x 7.56
   * - exl_tiehi, exl_tielo
     - constant 1 and constant 0, with no gate on a rail
     - 2.40 x 7.56
   * - exl_tap_1
     - well and substrate tap
     - 0.48 x 7.56
   * - exl_fill_1, _2, _4, _8
     - fill with the template's tap bands
     - 0.48 to 3.84 x 7.56

exl_dicelat_1 is the plain DICE latch against which the QNU latch will be measured. Its DICE cell holds n0 to n3, the even nodes at one value and the odd nodes at the other. An input inverter drives d_n onto the even nodes, and a second inverter on d_n drives d_p onto the odd nodes, each node through its own transmission gate, so the D pin loads one inverter gate. One local clock pair (clk_n, clk_p) opens all four transmission gates, and an output inverter drives Q from n0. That single clock pair is the known weakness of the cell.

The layouts are drawn by Python scripts from five KLayout PCells of our own: Stack, TransmissionGate, ClockedInverter, CElement and GuardRingFrame. The gallery cell exl_pcells places them over their options and is judged by signoff as a block. It holds 166 devices in 27 frames, among them five C-elements, five clocked inverters and four stacks narrower than a contact, and is clean in signoff's ``drc`` and ``lvs`` checks. exl_qnulat_1 places the CElement and ClockedInverter PCells as well. The routed block exl_hitreg holds nine DICE latches, buffers, an inverter and both tie cells. It stays open in ``signoff/pending`` until the QNU cells, the clock gate and the clock mux join it. Its other row there is for the constant ID outputs, which ``logic`` cannot judge and ``tests/test_hitreg.py`` checks instead.

The QNU latch exl_qnulat_1 is proven on its schematic and drawn in five DICE groups side by side, with its even nodes on Metal3 across the whole cell. signoff's ``drc``, ``abutment``, ``lvs``, ``pex``, ``lef`` and ``original`` checks pass for it. Its extracted netlist carries 48 to 70 fF of wiring on each even node, about ten times the estimate with which the storage study sized the core, and on it the CI subset and the write test miss cases that ``signoff/pending`` lists (finding L3). It has no Liberty or Verilog yet. The flip-flop exl_qnudff_1, the clock gate exl_icg_1, the clock mux exl_gfcmux_1, the hardening benches on extracted netlists, and the cut-feedback fault are not built yet. Each of them has a row in ``signoff/pending``. The storage study of exl_qnulat_1 has run on its schematic (``doc/hardening.md``), and its whole list has not.

QNU latch on its schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~

``cells/exl_qnulat_1/schematic.py`` generates ``cells/exl_qnulat_1/exl_qnulat_1.sch`` from the C-element table and the sizes. The schematic is committed, and signoff's ``[[rebuilt]]`` check compares it with a fresh copy. The storage study on the schematic chose the core sizes, starting from sizes D of the bare-core probes (``doc/hardening.md``). The cell has 292 devices.

.. list-table::
   :header-rows: 1
   :widths: 45 10 45

   * - Part
     - Devices
     - W/L (um)
   * - five DICE cells, n0 to n19
     - 40
     - even-node PMOS 2.00/0.13 and NMOS 1.00/0.26, odd-node PMOS 0.20/0.13 and NMOS 0.30/0.50
   * - series devices at the rails of the even-node DICE devices (S1)
     - 20
     - PMOS 2.00/0.13, NMOS 1.60/0.13
   * - 40 C-elements, four on each odd node
     - 160
     - PMOS 0.60/0.13, NMOS 0.30/0.13
   * - ten transmission gates on the even nodes
     - 20
     - 0.80/0.13 both devices
   * - six input inverters, one per DICE and one for the output stage
     - 12
     - PMOS 1.60/0.13, NMOS 0.80/0.13
   * - six local clock pairs, one per DICE and one for the output stage
     - 24
     - PMOS 2.00/0.13 and 2.00/0.13, NMOS 1.00/0.13 and 1.50/0.13 (finding L4)
   * - transmission gate on q_n
     - 2
     - 0.50/0.13 both devices
   * - two clocked inverters with two data inputs, on (n1, n9) and (n5, n13)
     - 12
     - PMOS 0.75/0.13, NMOS 0.50/0.13
   * - output inverter, Q from q_n
     - 2
     - PMOS 1.12/0.13, NMOS 0.74/0.13

Each odd node reads the eight even nodes of the other four DICE once, two at a time through its four C-elements. The local clock pair of a DICE opens its two transmission gates and turns off its four series devices while GATE is high. ``tests/test_qnulat_schematic.py`` reads the netlist, finds every two-device stack whose gates are storage nodes, and compares the output and inputs of each C-element with the table. On a copy with two inputs swapped it finds 8 differences. A second test requires the core (DICE, series devices and C-elements) to map onto itself when every node index moves by 4 modulo 20, which the swapped copy does not. The write test is described with finding S1.

Strikes are run by ``exlatch/upset/``. A strike is a double-exponential current with a rise time of 5 ps and a fall time of 50 ps. Its direction is set by the collecting diffusion, which is read from the netlist's devices (n+ pulls the net down, p+ pulls it up). Every case is its own instance of the cell in a shared ngspice run, ten cases to a run. The cell is written at the operating point with GATE high. GATE falls at 0.3 ns, D turns against the stored value at 0.4 ns, and the strike comes at 0.6 ns and is followed for 1.5 ns. Recovery time runs from the strike until the last storage net and Q are back within 10 % of VDD of their right rails. A case still out when the window closes is counted as not recovered and does not stop the run. The maximum step is 20 ps, because 2 ps moved no recovery time of twenty cases at the slow corner by more than 3 ps.

The CI subset in ``tests/test_qnulat_upset.py`` strikes the schematic with estimated wiring of 6 fF on each even node and 2 fF on each odd node, and the extracted netlist with its own wiring, at both corners, at both stored values and with 100 fC per net. A set of several nets is struck from the side that pushes each net off its level. It holds 166 cases a corner:

- every single of n0 to n19 and q_n, from each diffusion side the net has
- the pairs (n0, n2) and (n1, n3) of every DICE, in that DICE's indices
- the eight feedback triples of n1, which are n0 and n2 with one input of one of n1's C-elements
- n0, n4, n8, n12 and n2, n6, n10, n14 of second review case 1
- the node sets of "Latch resilient to quadruple-node upsets", sections 4.4 and 5.3, in our names (the thesis's Q is our q_n)
- the quadruples (n0, n2, n4, n16), (n0, n2, n6, n8) and (n0, n2, n8, n10), which failed in earlier probes of the bare core
- one two-DICE set of each failure class of the storage study, (n1, n2, n5, n7), (n0, n2, n16, n19), (n0, n2, n4, n7) and (n0, n2, n5, n6)

The test pinned to one core on the tree of 5da43ad, with the four class sets added, gave these results on the schematic. The run on the tree of fe55ef0, with the wider clock pairs, gave the same figures within 2 ps. On the extracted netlist it recovered 163 of 166 cases at the typical corner and 103 at the slow corner (finding L3).

.. list-table::
   :header-rows: 1
   :widths: 20 12 17 17 17 17

   * - Corner
     - Recovered
     - Worst single
     - Worst pair
     - Worst triple
     - Worst quadruple
   * - typ_1p20V_25C
     - 166 of 166
     - 0.400 ns (q_n)
     - 0.435 ns (n1, n3)
     - 0.470 ns (n0, n1, n2)
     - 0.604 ns (n1, n2, n5, n7)
   * - slow_1p08V_125C
     - 166 of 166
     - 0.539 ns (q_n)
     - 0.629 ns (n1, n3)
     - 0.672 ns (n0, n1, n2)
     - 0.895 ns (n1, n2, n5, n7)

At sizes D three quadruples were late at the slow corner, n0, n2, n4, n6 (1.043 ns), n0, n2, n8, n10 (1.041 ns) and n0, n2, n8, n12 (1.093 ns), all with the even nodes at 1. The storage study sized the core until every case of its list recovered at both corners, and the rows of those misses left ``signoff/pending``. A miss of the subset would again stand there as a ``release:qnul_subset:CORNER:CASE`` row, and the test fails when the misses and those rows differ in either direction.

Template
~~~~~~~~

Every cell sits on the site ``ExlSite``, 0.48 um wide and 7.56 um tall, which is 18 Metal1 pitches of 0.42 um. The extra height over the kit's row gives a middle channel between the NMOS and PMOS bands for gate contacts, poly crossings and horizontal Metal1.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - y (um)
     - Band
   * - -0.22 to 0.22
     - VSS rail on Metal1 over the p+ tap
   * - 0.50 to 2.30
     - NMOS Activ
   * - 1.26 to 6.30
     - channel tracks on Metal1, 0.42 um apart
   * - 3.78
     - NWell edge
   * - 4.70 to 7.00
     - PMOS Activ
   * - 7.34 to 7.78
     - VDD rail on Metal1 over the n+ tap

Guard bands frame every cell. The tap bands under both rails run the full width, and half-width stripes of p+ (below the NWell edge) and n+ (above it) stand on both side edges, so abutted cells share one full stripe. GuardRingFrame can also place stripes inside a large cell between groups that must not share charge. The frame stays open across the middle channel so that poly and Metal1 can cross it, and it is closed with two horizontal bars only around a group that no wire crosses.

Because every cell ties its own wells, a routed block needs no tap grid, which would cut the rows into gaps too short for the wide cells. The platform's tap script places exl_tap_1 only at both ends of every row.

Findings
--------

Each finding below is kept with its fix and the part that covers it. Where that part is not built yet, the row names it and says so. A high finding would fail a spec row, a signoff check or CI on every run. A medium finding fails one cell or gives a false pass.

First review
~~~~~~~~~~~~

The first review read the architecture against the requirements and the kit's rules before any cell was built. Every finding was worked as a concrete case, some of them in scratch ngspice decks at the slow corner.

.. list-table::
   :header-rows: 1
   :widths: 3 15 27 7 23 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Flip-flop inverts D
     - A slave that shares the master's output inverter leaves three inversions, so D = 1 captures Q = 0.
     - high
     - Each slave DICE is written from a master odd node through its own inverter, which gives four inversions from D to Q.
     - exl_qnudff_1's bench case D = 1 at a rising edge gives Q = 1, and signoff's ``logic`` check of the cell. exl_qnudff_1 is not built yet.
   * - 2
     - Constraints judged on Q alone
     - A GATE fall inside the bypass window shows the new Q, and then the hold stage restores the old value.
     - high
     - A constraint point also needs every storage node within 10 % of its rail 1 ns after the closing edge, with D moved again after the hold time.
     - For exl_dicelat_1, ``tests/test_characterize.py`` runs the setup search on a case in which Q is right from 20 ps and the DICE nodes only from 90 ps, and the search must return 90 ps. Its setup timing cases check that D moves back only once GATE is at its rail and the hold time has passed. signoff's ``arcs`` check re-simulates the Liberty of exl_dicelat_1. The characterisation of exl_qnulat_1 is not built yet.
   * - 3
     - One clock pair writes the whole DICE
     - In the hold phase with D opposite, 100 fC on the pair's output opens all four transmission gates and the DICE takes D.
     - high
     - Two clock pairs in the clock gate and the mux, each serving an even and an odd node (replaced by second review case 4). exl_dicelat_1 keeps its one pair, and its clock-net critical charge is reported.
     - ``icg_single`` and ``gfcmux_single``, and the hardening study's table of exl_dicelat_1. exl_icg_1, exl_gfcmux_1 and the study are not built yet.
   * - 4
     - Master-to-slave link on one net
     - A strike on master q_n shortly before CLK falls writes all five slave DICE cells.
     - high
     - One inverter per slave DICE from separate master nets, and an edge list of strikes from 500 ps before to 50 ps after each clock edge.
     - ``qnudff_upset`` with the edge list. exl_qnudff_1 and its bench are not built yet.
   * - 5
     - Strike direction followed the stored value
     - A stack middle net holding 0 was driven up, while its n+ diffusion really pulls it below ground and flips the odd node above.
     - high
     - The collecting diffusion sets the direction (n+ down, p+ up). A net with both kinds is struck on each side, and the reachable sets take every diffusion on the struck side of the well edge.
     - The strike runner takes the direction from the diffusions of the netlist's devices. ``tests/test_upset_runner.py`` strikes a bare 10 fF capacitor through an n+ and a p+ diffusion and requires a move of Q/C within 1 %, down and up. A strike from a side the net has no diffusion of fails. The floating NMOS stack test is not written. The spacing tool (``exlatch/upset/spacing.py``) reads each net's n+ and p+ diffusions from the kit's LVS extraction of the layout, and ``tests/test_spacing.py`` checks that a strike on one side of the well edge reaches only that side's diffusions. The reachable sets come with the upset bench on the extracted cell, which is not built yet.
   * - 6
     - Hold-phase stimulus not stated
     - With D equal to the stored value, a strike on a clock net tests nothing.
     - high
     - In the hold phase the data input is held opposite to the stored value, and in the mux so are S and the other side's enable.
     - Every hold-phase case list of the hardening benches, among them those of ``icg_single`` and ``gfcmux_single``. The benches are not built yet. The strike runner turns D against the stored value before every strike, and the CI subset of exl_qnulat_1 runs that way.
   * - 7
     - Cut-feedback fault not caught
     - A C-element with disagreeing inputs acts as a cut one, so singles and pairs cannot tell the cut latch from the intact one. Only triples around one odd node can.
     - high
     - A feedback list (80 sets, 160 cases) runs in CI at both corners. The intact and cut latches are simulated before the fault and its row are chosen, and a miss is listed.
     - The cut-feedback ``[[fault]]`` entry of exl_qnulat_1, pointed at ``qnul_upset``. The fault is not written yet (``release:cut_feedback_fault`` in ``signoff/pending``), and exl_qnulat_1 is not drawn yet.
   * - 8
     - Fault extraction lost the net names
     - Under a layout fault only top-cell labels survive, and the bench crashed when it found no n0 to n19 or a case that never recovered.
     - high
     - Every storage net is labelled on the text purpose in the top cell. A case that never recovers is a counted failure, and the bench still exits 0.
     - For the strike runner, ``tests/test_upset_runner.py`` counts a DICE pair that flips exl_dicelat_1 as a failure and not a crash, and fails on a strike at a missing net. ``cells/exl_qnulat_1/layout.py`` labels n0 to n19, q_n and the d_n and local clock nets on Metal1 text in the top cell, and the CI subset strikes those nets by name on the extracted netlist. The benches on extracted cells are not built yet. For exl_dicelat_1, ``cells/exl_dicelat_1/layout.py`` labels n0 to n3 on Metal1 text in the top cell, and ``tests/test_dicelat_write.py`` reads those nets from the extracted netlist.
   * - 9
     - Storage strike in the clock gate reached GCLK
     - At 100 fC the DICE node feeding the NAND stays above VDD/2 long enough to pulse GCLK.
     - high
     - The NAND and the mux output gates take the enable from a C-element over two same-parity DICE nodes. An output pulse that the clocks did not command counts as a failure, and the output stage is listed as unhardened.
     - ``icg_single`` and ``gfcmux_single``. exl_icg_1 and exl_gfcmux_1 are not built yet.
   * - 10
     - One input inverter wrote all ten even nodes
     - The single d_n net must write ten contested nodes at the slow corner, and an upset of it near the closing edge writes every DICE.
     - medium
     - Six input inverters from D, one per DICE and one for the output path, each sized to write at the slow corner.
     - ``tests/test_dicelat_write.py`` writes 0 then 1 and 1 then 0 into exl_dicelat_1 at the slow corner (mos_ss, 1.08 V, 125 C) within a 2 ns transparent phase, on the schematic netlist and on the one that ``signoff extract`` writes. It checks n0 to n3 and Q just before GATE falls and 1 ns after, with D turned against the stored value in between. ``tests/test_qnulat_schematic.py`` writes 0 and 1 into exl_qnulat_1 with its six inverters at the slow corner (S1), on the schematic and on the extracted netlist. The schematic settles in 0.758 ns. The extracted cell is not settled at the end of the 1 ns transparent phase at either value, and both writes are listed misses in ``signoff/pending`` (finding L3).
   * - 11
     - CI too slow for 2 cores
     - 47 minutes on 8 cores is about 140 on 2, and recounting the ngspice runs made it worse.
     - high
     - A budget of 102 CPU-minutes (about 55 minutes on 2 cores), printed per step. The storage list is a release gate with a pending row, and the thesis pulses run at the typical corner only.
     - ``.ci/run`` prints the wall time and CPU-minutes of each of its steps (setup, build, block, tests, liberty, signoff). The storage list stands in ``signoff/pending`` as ``release:storage_study``. The hardening benches and the thesis pulse runs are not built yet, and no step compares the printed times with the budget. The CI subset of exl_qnulat_1 puts the tests step over its line, which stands as ``release:ci_budget_tests``.
   * - 12
     - A failed case spoiled its batch
     - Cases 2 ns apart without a rewrite start from a wrong state after one failure and must be rerun alone.
     - high
     - Every case rewrites its state first, and cases are 1.2 ns apart. The fault bench holds only the listed cases.
     - The strike runner gives every case its own instance of the cell in one run, in place of rewrites in sequence. ``tests/test_upset_runner.py`` puts a failing case between two good ones and requires both within 1 ps of their runs alone. The fault bench is not built yet.
   * - 13
     - Template bands broke DRC and blocked wiring
     - The NMOS band sat 0.25 um from the tap pSD (pSD.j needs 0.30), Metal1 tracks sat 0.12 um from the rails (M1.e needs 0.22), and guard stripes across the middle blocked twelve crossings.
     - high
     - 7.56 um rows with an open middle channel. Guard bands are the rail taps and vertical stripes, with closed rings only around groups without crossings. Inner Metal2 stays away from pin columns.
     - ``tests/test_template.py`` checks pSD.j from the NMOS band to the tap pSD and M1.e from the first and last channel tracks to the rails. The assembler refuses a pin without two Metal2 tracks clear of inner Metal2, which ``tests/test_assemble.py`` checks. signoff's ``drc`` and ``abutment`` checks judge every row cell of the library (exl_tap_1, the four fill cells, exl_dicelat_1, exl_inv_1, exl_buf_1, exl_tiehi and exl_tielo), and ``drc`` judges the open and closed frames of exl_pcells. In exl_qnulat_1 the inner guard stripes between the five DICE groups stay open across the channel, and every Metal1 track, Metal2 stub and Metal3 bus crosses them. ``drc`` and ``abutment`` judge the cell, and ``tests/test_assemble.py`` checks that the assembler keeps devices 0.49 um from an inner stripe and splits the pSD at it.
   * - 14
     - Height rule wrong
     - The height had to be a common multiple of 0.42 and 0.48 um, though only the horizontal pitch matters.
     - low
     - Height is a multiple of 0.42 um, and 7.56 um leaves room for the middle channel.
     - ``tests/test_template.py`` checks that the row height is 18 pitches of 0.42 um, and ``exlatch/template.py`` refuses on import a height that is not a whole number of pitches.
   * - 15
     - ngspice threads and time step
     - Two threads doubled the user time, a 100 ps maximum step misjudged the state, and the print step capped the internal step.
     - medium
     - ``set num_threads=1``. The step is chosen by a convergence check against 1 ps on a reference set and recorded.
     - ``exlatch/ngspice.py`` writes ``set num_threads=1`` into the ``.spiceinit`` of every run and sets OMP_NUM_THREADS to 1. No test checks it. The strike runner's maximum step of 20 ps was chosen against 2 ps rather than 1 ps. No convergence routine is written, and no unit test checks one.

Second review cases
~~~~~~~~~~~~~~~~~~~

Five more cases were found later by reading the architecture against the specification, and nothing was simulated to find them. Case 1 holds by switch-level reasoning on the C-element table of that time, and a later probe confirmed it (row 2.1 below). The other four hold by reading. Each case sets a rule for the part it touches and stays open in ``signoff/pending`` until that part is built. Case 1 is closed, and cases 2 to 5 stay open as review2:2 to review2:5.

.. list-table::
   :header-rows: 1
   :widths: 3 30 12 30 25

   * - No.
     - Case
     - Holds
     - Rule for the part
     - Covered by
   * - 1
     - In the QNU core, a strike that raises n0, n4, n8 and n12 while the even nodes hold 0 makes CE1, CE5, CE10 and CE14 pull n1, n5, n9 and n13 low. Their DICE PMOS devices and the other C-elements cannot pull them back, so the struck nodes never discharge and both output clocked inverters drive q_n wrong.
     - Yes, for the table of that time, by switch-level reasoning and in the probe of row 2.1.
     - Before exl_qnulat_1 is laid out, an exhaustive switch-level search over every set of up to four storage nodes finds no self-holding upset, and the storage list runs on the schematic at both corners. The C-element feedback is changed until both pass.
     - The CI subset of exl_qnulat_1 strikes this set and n2, n6, n10, n14 at both stored values. n0, n4, n8, n12 recovers at both corners in 0.48 to 0.75 ns, so review2:1 is closed. The switch-level search is not written. The storage study (``doc/hardening.md``) recovers every rotation-distinct set of up to four of n0 to n19 and every set with q_n at both corners, and the whole list is not run yet (``release:storage_study``).
   * - 2
     - In the clock mux, S can return during a switch after CLK1's first stage has sampled a request but before CLK0 samples the change. Both sides then turn on and X merges CLK0 and CLK1 into one long high or a very short low.
     - Yes, by reading.
     - In exl_gfcmux_1, S is synchronised into one held select that changes only when its own side is on and the other is fully off. ``gfcmux_glitch`` sweeps pairs of S edges at every spacing and also counts short lows and merged highs.
     - ``gfcmux_glitch``. exl_gfcmux_1 and its bench are not built yet. Open as review2:2.
   * - 3
     - No row covers the multi-node strikes that the flip-flop's layout allows. One strike on the clock drivers of four slave DICE cells lets the master write four of the five.
     - Yes, by reading.
     - In exl_qnudff_1, ``qnudff_upset`` includes every set reachable at 1 um in the cell's layout, in both clock phases, with both stored values and opposite data, at both corners.
     - ``qnudff_upset``. exl_qnudff_1 and its bench are not built yet. Open as review2:3.
   * - 4
     - A clock pair that serves one even and one odd DICE node (n0 and n1) writes both on one strike when the input is opposite. Both nodes are then left with both devices off, and they flip the other two.
     - Yes, by reading.
     - Every DICE node gets a local clock pair of its own in exl_icg_1 and in every DICE flip-flop of exl_gfcmux_1. exl_dicelat_1 keeps its single pair by definition, and the study measures that weakness.
     - ``icg_single`` and ``gfcmux_single``. exl_icg_1, exl_gfcmux_1 and their benches are not built yet. Open as review2:4.
   * - 5
     - In the clock gate, a GATE fall just before CLK rises can pass the setup search (Q on time, storage right 1 ns later) and still put a runt pulse on GCLK.
     - Yes, by reading.
     - For exl_icg_1, a setup or hold point passes only if GCLK gives a full pulse or stays below 10 % of VDD throughout. ``icg_glitch`` sweeps right up to the published Liberty limits.
     - The characteriser's setup and hold judge for exl_icg_1, and ``icg_glitch``. exl_icg_1, its characterisation and the bench are not built yet. Open as review2:5.

Later reviews of the QNU core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the second review, case 1 was run in ngspice on a schematic netlist of the bare QNU core. The probe struck every set of one to four of n0 to n19 that is distinct under rotation of the five DICE (2,478 cases with both stored values) at the typical corner, with 100 fC per node, and judged each case 1.0 ns after the strike. Rows 2.1 and 2.2 come from it. Two later reviews read the changed architecture with ngspice runs of the bare core, the second after the move to four C-elements on each odd node. The rows below are those of the later reviews that name the QNU core.

.. list-table::
   :header-rows: 1
   :widths: 3 15 27 7 23 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2.1
     - Second review case 1 confirmed
     - The probe failed 86 of the 2,478 cases, all quadruples, among them n0, n4, n8, n12 with the even nodes at 0. Any table in which every C-element pairs two first or two second even nodes of their DICE holds ten such sets at any sizes.
     - high
     - The table is no longer of that kind, and each odd node reads the eight even nodes of the other four DICE once through four C-elements (2.2).
     - The structural and rotation tests of ``tests/test_qnulat_schematic.py`` hold the schematic to the table. The CI subset strikes both sets of case 1, and they recover at both corners. The storage study recovers every case of its list at both corners (``doc/hardening.md``).
   * - 2.2
     - No two-C-element table recovers every quadruple
     - At 100 fC a struck node stays near 2.2 V for about 200 ps, so a C-element with both inputs struck overpowers the right one and flips a second DICE. A mixed table at the best sizes found failed 39 of the 2,478 cases, all quadruples. A third C-element per odd node, or C-elements on the even nodes, failed 45 at best.
     - high
     - Four C-elements on each odd node, 40 in the core. The storage list stays the release gate, and the layout keeps every set that still fails out of reach of one strike.
     - The storage study ran the mixed two-C-element table beside the cell. At the best sizes found for it, it failed 252 of the 2,478 rotation-distinct cases at the typical corner and 2,153 at the slow corner, where even single strikes on n0 and n2 take more than 1.0 ns. The cell at its chosen sizes recovers every case of its study list at both corners (``doc/hardening.md``). In the drawn cell the spacing tool finds that one strike reaches storage nets of three DICE at a radius of 15.3 um at the least, and the nearest failing set of the storage study, n1, n3, n5, n7 of sizes D, at 16.6 um. The whole list is not run (``release:storage_study``).
   * - 3.1
     - A thesis quadruple and slow-corner triples failed
     - In the two-C-element core the set n0, n2, n4, n6 of "Latch resilient to quadruple-node upsets", section 5.3, failed at both stored values and both corners. At the slow corner (n0, n6, n8) and (n0, n6, n18) failed as well.
     - high
     - A failing set stays in its list and is a listed miss in ``signoff/pending``. The claim of the cell is stated per corner from the storage list, and the layout keeps failing sets apart, as the spacing tool measures.
     - The CI subset holds the thesis's sets and fails when its misses and the listed rows differ. n0, n2, n4, n6 recovered late at the slow corner at sizes D (1.043 ns, even nodes at 1) and recovers at both corners at the chosen sizes. The storage study recovers (n0, n6, n8) and (n0, n6, n18), and every other set of its list, at both corners. In the drawn cell the least same-value pair is 3.4 um of strike radius apart (n1 and n3 of every DICE), the even pairs 10.1 um, and no failing set of the storage study is reached below 16.6 um. ``qnul_safe_radius``, the bench that runs the reachable sets, is not built yet.
   * - 3.4
     - Cutting one C-element is not caught
     - In the two-C-element core a single cut C-element only slowed recovery, and no feedback case separated it without failing the intact latch at the slow corner with estimated wiring.
     - high
     - The fault cuts the feedback node n1 by removing all of its C-elements. The pair (n0, n2), which the cut two-C-element latch left wrong at both corners, is the first candidate row.
     - The cut-feedback ``[[fault]]`` of exl_qnulat_1, which is not written yet (``release:cut_feedback_fault``). The intact schematic recovers (n0, n2) at both corners in the CI subset. A scratch copy of the schematic with the outputs of n1's four C-elements cut, run through the same subset, left (n0, n2) wrong at the end of the 1.5 ns window at both stored values and both corners, with 42 misses a corner and no single among them.
   * - 4.1
     - Even nodes recover too slowly at the slow corner
     - Each even node drives eight C-element inputs and about 6 fF of wire. At the first sizes tried, with 6 fF on each even node and 2 fF on each odd node, n0 settled in 0.93 ns at the slow corner, (n0, n2) in 1.02 ns and n0, n2, n4, n6 in 1.17 ns.
     - high
     - Schematic runs carry the estimated wiring until the extracted cell gives its own. Sizing aims at 0.8 ns or less at the slow corner for every single, pair and triple, which sizes D met on the bare core.
     - The storage study carries the wiring. At the slow corner the slowest single, pair and triple of its list take 0.539, 0.666 and 0.733 ns, and the slowest quadruple 0.895 ns (``doc/hardening.md``). The drawn cell carries 48 to 70 fF on each even node, and the estimate did not hold (finding L3). ``qnul_recovery`` on the extracted cell is not built yet.
   * - 4.2
     - The feedback list flipped the whole core
     - The list took the two even nodes of x's DICE and one input of each of two of x's C-elements, which spans three DICE. For n1, the set n0, n2, n4, n12 with the even nodes at 1 left all twenty nodes wrong at 3 ns, so the fault could not turn its row from pass to fail.
     - high
     - The list takes the two even nodes of x's DICE and one input of one of x's C-elements, triples within two DICE (80 sets, 160 cases). The fault points at a row that the intact latch passes.
     - The CI subset holds the eight feedback triples of n1, and all recover at both corners. The full list comes with ``qnul_upset`` on the extracted cell, and the ``[[fault]]`` is not written yet.
   * - 4.3
     - Characterisation outgrows CI
     - exl_dicelat_1 (26 devices) took about 8 CPU-minutes a corner. At that rate per device the QNU latch (272 devices) and the flip-flop (about 556) take some 510 CPU-minutes for both corners.
     - high
     - Constraint tables of 4 by 4, searches that interpolate on a measured pushout instead of a bisection, and every table point of a step in one run. The cost per device is measured on exl_qnulat_1 before the flip-flop is characterised, and an overrun is a pending row with its figure.
     - The ``.ci/run`` timing lines and the characterisation of exl_qnulat_1, which is not built yet. The schematic has 292 devices, the 20 series devices of S1 included.
   * - 4.4
     - The bench counts predate the four C-elements
     - Each core has 128 nets with diffusion and 168 strikes, so the lists hold about 17,000 cases. At 2.2 s a case on the bare core that is about 620 CPU-minutes, beyond CI's limit once the flip-flop comes.
     - high
     - The edge list strikes storage and clock nets only. The QNU latch's benches come first and set the cost per case, and the flip-flop's lists are recounted from its extracted nets before its bench is written.
     - The ``.ci/run`` timing lines. In the CI subset runs made while the schematic was built, and in the clean-clone ``.ci/run`` of 17f268c, the strike runner took about 2.6 to 3.1 CPU-s a case at 10 cases a run (a trial at 40 a run took 5.1). The benches on the extracted cell and ``qnudff_upset`` are not built yet.

Found on the built latch
~~~~~~~~~~~~~~~~~~~~~~~~

Two faults were measured on exl_dicelat_1 after it was built, one on the schematic of exl_qnulat_1 and two on its extracted netlist. C1 is a limit of the characterisation method, not of a cell. L3 is open.

.. list-table::
   :header-rows: 1
   :widths: 3 16 28 26 27

   * - No.
     - Finding
     - Measured
     - Fix
     - Covered by
   * - L1
     - D pin load of exl_dicelat_1
     - D wired to the odd nodes through two transmission gates drew 30 fF from the D pin per rising edge, against 2.7 fF for sg13g2_dlhq_1.
     - The odd nodes are written from d_p, a second inverter on d_n, so D loads one inverter gate. Both data inverters are 0.74/1.12 um, because at 0.50/0.75 um d_p stalled against the odd-node keepers and D to Q took 733 ps falling.
     - ``tests/test_dicelat_load.py`` integrates the charge from an ideal D source over each edge on the extracted netlist at the typical corner and requires at most 5 fF per edge (3.69 fF in the run that landed the fix). On the schematic netlist it requires the rising-edge charge within 25 % of Cox W L summed over the gates on D.
   * - L2
     - Pin metal written as OBS
     - The rest of each pin's own Metal1 stood in OBS where the second Via1 pad ends, so every pin of exl_dicelat_1 had one usable Metal2 track.
     - Every Metal1 shape of a pin's net is in its PORT. The net's Metal2 and all other nets stay in OBS.
     - ``tests/test_lef.py`` checks on a drawn case that a pin's PORT holds exactly the Metal1 of its net, while the net's Metal2 and the other nets stay in OBS. The ``pin_access`` bench prints ``lef_min_tracks`` for the spec row ``pin_access_lef``, and ``tests/test_pinaccess.py`` requires at least 2 tracks on every signal pin of every row cell in the committed LEF, exl_dicelat_1 included.
   * - S1
     - Even nodes of exl_qnulat_1 not written
     - At sizes D the ten transmission gates could not write the even nodes at the slow corner. Gates of 4.0 um from input inverters of 6.0/4.0 um (PMOS/NMOS width) still left four nets unwritten. Ten more gates that wrote the odd nodes as well lost to the four C-elements on each odd node.
     - Each even-node DICE device has a series device at its rail, which the DICE's own local clock pair turns off while GATE is high, so the write meets no keeper. The series devices slow recovery. In the first sizing runs a single strike on n0 at the slow corner recovered in 0.62 ns with series devices of 2.0/0.8 um and in 0.55 ns with 3.0/1.2 um. The storage study then set them to PMOS 2.00/0.13 and NMOS 1.60/0.13, because one row of the template holds 2.0 um, and set the input inverters to 1.60/0.80 um and kept the gates at 0.80/0.80 um.
     - ``tests/test_qnulat_schematic.py`` writes 0 and 1 at the slow corner with D driven by the kit's sg13g2_inv_1. It requires n0 to n19, q_n and Q within 10 % of their rails 50 ps before GATE falls and 1 ns after, and prints the time at which the last of them settles after GATE rises. At the sizes of 99c6f72 that was 0.81 ns (n10, writing 0).
   * - L3
     - Wiring of the drawn exl_qnulat_1
     - Each even node runs the whole 146.88 um cell on Metal3 and carries 48 to 70 fF of wiring, against the 6 fF with which the storage study sized the core. On the extracted netlist the CI subset misses 3 cases at the typical corner and 63 at the slow corner, among them every even single struck from its n+ side at the slow corner (up to 1.086 ns), and neither write settles within the 1 ns transparent phase at the slow corner.
     - Open. The even nodes lie side by side on Metal3, so they load neither a write nor a strike on several of them, and D and GATE keep off the storage and clock nets. A probe on a copy of the extracted netlist with the even-node devices and their series devices twice as wide missed 8 cases at the slow corner. The core must be sized again with the extracted wiring in the storage study.
     - Every miss stands in ``signoff/pending`` with its time (``release:qnul_subset_extracted`` and ``release:qnul_write_extracted``), and ``tests/test_qnulat_upset.py`` and ``tests/test_qnulat_schematic.py`` fail when the misses and the rows differ.
   * - L4
     - Local clocks of exl_qnulat_1 too slow for the layout
     - With the clock pairs of the storage study (0.50/0.75 and 0.74/1.12 um) and 12 to 13 fF of wiring on each clock net, ck_p reached half VDD 0.34 ns after GATE at the slow corner. D, turned by the strike runner 0.1 ns after GATE, moved the even nodes by 0.2 V through the still open gates.
     - The clock pairs are 1.00/2.00 and 1.50/2.00 um, drawn as two fingers each, and close the gates in 0.17 ns, with the even nodes moving less than 0.05 V. On the schematic the CI subset gives the figures of the smaller pairs within 2 ps.
     - The CI subset on the extracted netlist checks every storage net within 10 % of its rail 50 ps before each strike and stops on a cell that is not written. The storage study has not been run again with the wider pairs.
   * - C1
     - Setup and hold together
     - D that moves at the setup limit and back at the closing edge is lost on the extracted exl_dicelat_1, although STA accepts it.
     - None; the kit's method stays.
     - The README's warning; no test.
