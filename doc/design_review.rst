Design review
=============

Exlatch is a standard-cell library for IHP SG13G2 whose storage cells must survive a particle strike that upsets several nodes at once. The cells use the sg13_lv devices at 1.2 V on a row template of our own. This note describes the cells as they stand and keeps the findings of the design review, each with the part that covers it.

Cells as built
--------------

The cells below are built from their xschem schematics through layout, LEF, Liberty at both corners and Verilog, and ``signoff run signoff/exlatch.toml`` judges all of them. ``signoff/pending`` holds no row against their checks except the two hardening rows of exl_dicelat_1 (``dicel_single`` and ``dicel_pair_spacing``), whose benches are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 25 50 25

   * - Cell
     - Function
     - Size (um)
   * - exl_dicelat_1
     - latch with one DICE cell, transparent while GATE is high
     - 12.00 x 7.56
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

The layouts are drawn by Python scripts from three KLayout PCells of our own: Stack, TransmissionGate and GuardRingFrame. The gallery cell exl_pcells places them over their options and is judged by signoff as a block. The routed block exl_hitreg holds nine DICE latches, buffers, an inverter and both tie cells. It stays open in ``signoff/pending`` until the QNU cells, the clock gate and the clock mux join it. Its other row there is for the constant ID outputs, which ``logic`` cannot judge and ``tests/test_hitreg.py`` checks instead.

The QNU latch exl_qnulat_1, the flip-flop exl_qnudff_1, the clock gate exl_icg_1, the clock mux exl_gfcmux_1, the ClockedInverter and CElement PCells, the hardening benches and study, and the cut-feedback fault are not built yet. Each of them has a row in ``signoff/pending``.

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
     - Unit tests of the strike injection, with a 10 fF capacitor struck through an n+ and a p+ diffusion and a floating NMOS stack struck at its middle net. The injection and its tests are not built yet.
   * - 6
     - Hold-phase stimulus not stated
     - With D equal to the stored value, a strike on a clock net tests nothing.
     - high
     - In the hold phase the data input is held opposite to the stored value, and in the mux so are S and the other side's enable.
     - Every hold-phase case list of the hardening benches, among them those of ``icg_single`` and ``gfcmux_single``. The benches are not built yet.
   * - 7
     - Cut-feedback fault not caught
     - A C-element with disagreeing inputs acts as a cut one, so singles and pairs cannot tell the cut latch from the intact one. Only triples around one odd node can.
     - high
     - A feedback list (80 sets, 160 cases) runs in CI at both corners. The intact and cut latches are simulated before the fault and its row are chosen, and a miss is listed.
     - The cut-feedback ``[[fault]]`` entry of exl_qnulat_1, pointed at ``qnul_upset``. The fault is not written yet (``release:cut_feedback_fault`` in ``signoff/pending``), and exl_qnulat_1 is not built yet.
   * - 8
     - Fault extraction lost the net names
     - Under a layout fault only top-cell labels survive, and the bench crashed when it found no n0 to n19 or a case that never recovered.
     - high
     - Every storage net is labelled on the text purpose in the top cell. A case that never recovers is a counted failure, and the bench still exits 0.
     - Unit tests of the hardening benches for a case that never recovers and for a missing net, which are not built yet. For exl_dicelat_1, ``cells/exl_dicelat_1/layout.py`` labels n0 to n3 on Metal1 text in the top cell, and ``tests/test_dicelat_write.py`` reads those nets from the extracted netlist.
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
     - ``tests/test_dicelat_write.py`` writes 0 then 1 and 1 then 0 into exl_dicelat_1 at the slow corner (mos_ss, 1.08 V, 125 C) within a 2 ns transparent phase, on the schematic netlist and on the one that ``signoff extract`` writes. It checks n0 to n3 and Q just before GATE falls and 1 ns after, with D turned against the stored value in between. exl_qnulat_1 with its six inverters and its write bench is not built yet.
   * - 11
     - CI too slow for 2 cores
     - 47 minutes on 8 cores is about 140 on 2, and recounting the ngspice runs made it worse.
     - high
     - A budget of 102 CPU-minutes (about 55 minutes on 2 cores), printed per step. The storage list is a release gate with a pending row, and the thesis pulses run at the typical corner only.
     - ``.ci/run`` prints the wall time and CPU-minutes of each of its steps (setup, build, block, tests, liberty, signoff). The storage list stands in ``signoff/pending`` as ``release:storage_study``. The hardening benches and the thesis pulse runs are not built yet, and no step compares the printed times with the budget.
   * - 12
     - A failed case spoiled its batch
     - Cases 2 ns apart without a rewrite start from a wrong state after one failure and must be rerun alone.
     - high
     - Every case rewrites its state first, and cases are 1.2 ns apart. The fault bench holds only the listed cases.
     - A unit test of the hardening benches with a failing case in mid-batch. The benches are not built yet.
   * - 13
     - Template bands broke DRC and blocked wiring
     - The NMOS band sat 0.25 um from the tap pSD (pSD.j needs 0.30), Metal1 tracks sat 0.12 um from the rails (M1.e needs 0.22), and guard stripes across the middle blocked twelve crossings.
     - high
     - 7.56 um rows with an open middle channel. Guard bands are the rail taps and vertical stripes, with closed rings only around groups without crossings. Inner Metal2 stays away from pin columns.
     - ``tests/test_template.py`` checks pSD.j from the NMOS band to the tap pSD and M1.e from the first and last channel tracks to the rails. The assembler refuses a pin without two Metal2 tracks clear of inner Metal2, which ``tests/test_assemble.py`` checks. signoff's ``drc`` and ``abutment`` checks judge every row cell of the library (exl_tap_1, the four fill cells, exl_dicelat_1, exl_inv_1, exl_buf_1, exl_tiehi and exl_tielo), and ``drc`` judges the open and closed frames of exl_pcells. The twelve crossings belong to exl_qnulat_1, which is not built yet.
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
     - ``exlatch/ngspice.py`` writes ``set num_threads=1`` into the ``.spiceinit`` of every run and sets OMP_NUM_THREADS to 1. No test checks it. The convergence check and its unit test belong to the hardening benches, which are not built yet.

Second review cases
~~~~~~~~~~~~~~~~~~~

Five more cases were found later by reading the architecture against the specification, and nothing was simulated to find them. Case 1 holds by switch-level reasoning on the C-element table and the other four by reading. Each case sets a rule for the part it touches and stays open in ``signoff/pending`` (review2:1 to review2:5) until that part is built.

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
     - Yes, by switch-level reasoning. The set appears only in the release-time storage list.
     - Before exl_qnulat_1 is laid out, an exhaustive switch-level search over every set of up to four storage nodes finds no self-holding upset, and the storage list runs on the schematic at both corners. The C-element feedback is changed until both pass.
     - The switch-level search and the storage list on the schematic of exl_qnulat_1. Neither is built yet, and neither is the cell. Open as review2:1.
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

Found on the built latch
~~~~~~~~~~~~~~~~~~~~~~~~

Two faults were measured on exl_dicelat_1 after it was built, and both are repaired.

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
