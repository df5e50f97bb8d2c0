Design review
=============

The design review looks for cases in which a planned cell, bench or CI step would fail, so that each one is fixed in the plan before the part is built. We keep its findings here with the fix and the test or run that covers each one. The rows are based on reading the plan against the requirements and the kit's rules.

A high finding breaks a spec row, a sign-off check or CI at every landing. A medium finding breaks one cell or gives a false pass.

Findings
--------

The first landing holds the template, the Stack, TransmissionGate and GuardRingFrame PCells, the tap and fill cells, and exl_dicelat_1 through layout. A row whose test belongs to a later part names that part by its step in the order of work and is marked "not built yet".

.. list-table::
   :header-rows: 1
   :widths: 3 15 28 7 24 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - Flip-flop inverts D
     - Sharing the master's output inverter with the slave leaves three inversions (D = 1 captures Q = 0).
     - high
     - Each slave DICE is written from a master odd node through its own inverter, with four inversions from D to Q.
     - Step 6, exl_qnudff_1 bench case D = 1 at a rising edge gives Q = 1, and ``logic``. Not built yet.
   * - 2
     - Constraints judged on Q alone
     - A GATE fall inside the bypass window shows the new Q, then the hold stage restores the old value.
     - high
     - A point also needs every storage node within 10 % of its rail 1 ns after the closing edge, with D moved again after the hold time.
     - For exl_dicelat_1: ``tests/test_characterize.py`` (a setup search with Q right from 20 ps and the DICE nodes right only from 90 ps returns 90 ps) and signoff ``arcs`` on its Liberty. The QNU latch's characterisation is step 4 for that cell and not built yet.
   * - 3
     - One clock pair writes the whole DICE
     - In the hold phase with D opposite, 100 fC on the pair's output opens all four transmission gates and the DICE takes D.
     - high
     - Two clock pairs in the clock gate and the mux, each serving an even and an odd node (replaced by second review case 4). exl_dicelat_1 keeps one pair and reports its clock-net critical charge.
     - Step 6, icg_single and gfcmux_single. Step 3, the study's DICE table. Not built yet.
   * - 4
     - Master-to-slave link on one net
     - A strike on master q_n shortly before CLK falls writes all five slave DICE cells.
     - high
     - One inverter per slave DICE from separate master nets, and an edge list from 500 ps before to 50 ps after each clock edge.
     - Step 6, qnudff_upset with the edge list. Not built yet.
   * - 5
     - Strike direction followed the stored value
     - A stack middle net holding 0 is driven up, while its n+ diffusion really pulls it below ground and flips the odd node above.
     - high
     - The collecting diffusion sets the direction (n+ down, p+ up). Nets with both are struck on each side, and reachable sets use every diffusion on the struck side of the well edge.
     - Step 3, hardening benches: injection unit tests (10 fF capacitor, floating stack). Not built yet.
   * - 6
     - Hold-phase stimulus not stated
     - With D equal to the stored value, a strike on a clock net tests nothing.
     - high
     - The data input (and in the mux S and the other side's enable) is held opposite to the stored value.
     - Step 3, every hold-phase list of the hardening benches, and step 6 for the clock gate and mux. Not built yet.
   * - 7
     - Cut-feedback fault not caught
     - A C-element with disagreeing inputs acts as a cut one, so singles and pairs cannot tell the cut latch from the intact one. Only triples around one odd node do.
     - high
     - Feedback list (80 sets, 160 cases) in CI at both corners. The intact and cut latches are simulated before the fault and its row are chosen, and a miss is listed.
     - Step 3, the cut feedback ``[[fault]]`` entry and qnul_upset. Not built yet.
   * - 8
     - Fault extraction lost the net names
     - Under a layout fault only top-cell labels survive, and the bench crashed when it found no n0 to n19 or a case that never recovered.
     - high
     - Every storage net is labelled on the text purpose in the top cell. A case that never recovers is a counted failure and the bench exits 0.
     - Step 3, hardening benches: unit tests for a non-recovering case and a missing net. Not built yet.
   * - 9
     - Storage strike in the clock gate reached GCLK
     - At 100 fC the DICE node feeding the NAND stays above VDD/2 long enough to pulse GCLK.
     - high
     - The NAND and the mux output gates take the enable from a C-element over two same-parity DICE nodes. Uncommanded output pulses count as failures, and the output stage is listed as unhardened.
     - Step 6, icg_single and gfcmux_single. Not built yet.
   * - 10
     - One input inverter wrote all ten even nodes
     - The single d_n net must write ten contested nodes at the slow corner, and its upset near the closing edge writes every DICE.
     - medium
     - Six input inverters from D, one per DICE and one for the output path, each sized to write at the slow corner.
     - ``tests/test_dicelat_write.py`` writes 0 and 1 into exl_dicelat_1 at mos_ss, 1.08 V, 125 C within a 2 ns transparent phase on the schematic netlist and on the netlist that ``signoff extract`` writes, and checks every storage net. The QNU latch's six inverters follow in step 2.
   * - 11
     - CI too slow for 2 cores
     - 47 minutes on 8 cores is about 140 on 2, and recounting the ngspice runs made it worse.
     - high
     - A budget of 102 CPU-minutes (about 55 minutes on 2 cores) printed per step. The storage list is a release gate with a pending row, and the thesis pulses run at the typical corner only.
     - Steps 3 and 4, ``.ci/run`` CPU-minute lines once the benches and characterisation run. Not built yet.
   * - 12
     - A failed case spoiled its batch
     - Cases 2 ns apart without a rewrite start from a wrong state after one failure and must be rerun alone.
     - high
     - Every case rewrites its state first and cases are 1.2 ns apart. The fault bench holds only the listed cases.
     - Step 3, hardening benches: unit test with a failing case mid-batch. Not built yet.
   * - 13
     - Template bands broke DRC and blocked wiring
     - The NMOS band sat 0.25 um from the tap pSD (pSD.j needs 0.30), Metal1 tracks sat 0.12 um from the rails (M1.e needs 0.22), and guard stripes across the middle blocked twelve crossings.
     - high
     - 7.56 um rows with an open middle channel. Guard bands are the rail taps and vertical stripes, with closed rings only around groups without crossings. Inner Metal2 stays away from pin columns.
     - ``signoff run`` drc and abutment on exl_tap_1, exl_fill_1, _2, _4, _8 and exl_dicelat_1, on the 7.56 um template with an open middle channel.
   * - 14
     - Height rule wrong
     - The plan asked for a common multiple of 0.42 and 0.48 um, though only the horizontal pitch matters.
     - low
     - Height is a multiple of 0.42 um, and 7.56 um leaves room for the middle channel.
     - No test needed.
   * - 15
     - ngspice threads and time step
     - Two threads doubled the user time, a 100 ps maximum step misjudged the state, and the print step capped the internal step.
     - medium
     - ``set num_threads=1``. The step is chosen by a convergence check against 1 ps on a reference set and recorded.
     - Step 3, hardening benches: unit test of the convergence check. Not built yet.

Second review cases
-------------------

Five more cases came in later as an issue. The reporter found them by reading the plan and simulated nothing. All five hold for the plan as written, case 1 by switch-level reasoning on the C-element table and the other four by reading. Each one sets a rule for the part it touches, and it stays in the pending list until that part is built.

.. list-table::
   :header-rows: 1
   :widths: 3 34 12 33 18

   * - No.
     - Case
     - Holds
     - Rule for the part
     - State
   * - 1
     - In the QNU core, a strike that raises n0, n4, n8 and n12 while the even nodes hold 0 makes CE1, CE5, CE10 and CE14 pull n1, n5, n9 and n13 low. Their DICE PMOS devices and the other C-elements cannot pull them back, so the struck nodes never discharge and both output clocked inverters drive q_n wrong.
     - Yes, by switch-level reasoning. The set appears only in the release-time storage list.
     - Before the exl_qnulat_1 layout (step 2), an exhaustive switch-level search over every set of up to four storage nodes finds no self-holding upset, and the storage list runs on the schematic at both corners. The C-element feedback is changed until both pass.
     - Not built yet, listed in ``signoff/pending`` as review2:1.
   * - 2
     - In the clock mux, S can return during a switch after CLK1's first stage has sampled a request but before CLK0 samples the change. Both sides then turn on and X merges CLK0 and CLK1 into one long high or a very short low.
     - Yes, by reading.
     - In exl_gfcmux_1 (step 6), S is synchronised into one held select that changes only when its own side is on and the other is fully off. gfcmux_glitch sweeps pairs of S edges at every spacing and also counts short lows and merged highs.
     - Not built yet, listed in ``signoff/pending`` as review2:2.
   * - 3
     - No row covers the multi-node strikes that the flip-flop's layout allows. One strike on the clock drivers of four slave DICE cells lets the master write four of the five.
     - Yes, by reading.
     - In exl_qnudff_1 (step 6), qnudff_upset includes every set reachable at 1 um in the cell's layout, in both clock phases, with both stored values and opposite data, at both corners.
     - Not built yet, listed in ``signoff/pending`` as review2:3.
   * - 4
     - A clock pair that serves one even and one odd DICE node (n0 and n1) writes both on one strike when the input is opposite. Both nodes are then left with both devices off, and they flip the other two.
     - Yes, by reading.
     - Every DICE node gets a local clock pair of its own in exl_icg_1 and in every DICE flip-flop of exl_gfcmux_1 (step 6). exl_dicelat_1 keeps its single pair by definition, and the study measures that weakness.
     - Not built yet, listed in ``signoff/pending`` as review2:4.
   * - 5
     - In the clock gate, a GATE fall just before CLK rises can pass the setup search (Q on time, storage right 1 ns later) and still put a runt pulse on GCLK.
     - Yes, by reading.
     - For exl_icg_1 (step 6), a setup or hold point passes only if GCLK gives a full pulse or stays below 10 % of VDD throughout. icg_glitch sweeps right up to the published Liberty limits.
     - Not built yet, listed in ``signoff/pending`` as review2:5.

Found after the first landing
-----------------------------

Two faults of the first landing were measured on the landed cell and are repaired. The figures below come from the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 3 16 30 26 25

   * - No.
     - Finding
     - Measured
     - Fix
     - Covered by
   * - L1
     - D pin load of exl_dicelat_1
     - D wired to the odd nodes through two transmission gates drew 30 fF from the D pin per rising edge, against 2.7 fF for sg13g2_dlhq_1.
     - The odd nodes are written from d_p, a second inverter on d_n, so D loads one inverter gate. Both data inverters are 0.74/1.12 um, because at 0.50/0.75 um d_p stalled against the odd-node keepers and D to Q took 733 ps falling.
     - ``tests/test_dicelat_load.py`` measures the charge from D per edge on the extracted netlist at the typical corner (at most 5 fF, 3.69 fF now) and compares the schematic's charge with Cox W L of the gates on D (within 25 %).
   * - L2
     - Pin metal written as OBS
     - The rest of each pin's own Metal1 stood in OBS where the second Via1 pad ends, so every pin of exl_dicelat_1 had one usable Metal2 track.
     - Every Metal1 shape of a pin's net is in its PORT. The net's Metal2 and all other nets stay in OBS.
     - ``tests/test_lef.py`` for the PORT contents, and the ``pin_access`` bench with ``tests/test_pinaccess.py`` for the spec row pin_access_lef (2 tracks on every pin of exl_dicelat_1).
