# Hardening of exl_qnulat_1 on its schematic

exl_qnulat_1 holds its state in five DICE cells (n0 to n19) and a sixth output node q_n. Each odd node is driven by four C-elements whose inputs are even nodes of two other DICE, and each even-node DICE device has a clocked series device at its rail that is off while GATE is high. The README describes the cell and its C-element table. This note records the storage study on the schematic, the sizes it chose, and the thesis's topology run beside it.

## Method

Every case strikes a set of storage nets with 100 fC each, every net from the diffusion side that pushes it off its stored level. The latch holds 0 or 1 with D opposite, and the strike comes 0.3 ns after GATE falls. A case recovers when every storage net and Q are back within 10 % of VDD of their rails 1.0 ns after the strike, and its recovery time is the moment the last of them settles. The runner is described in the README. Every run carries the estimated wiring, 6 fF on each even node and 2 fF on each odd node.

The core maps onto itself when every node index moves by 4, but the output stage does not. The study therefore runs:

| list | sets | cases a corner |
|---|---|---|
| rotation-distinct sets of one to four of n0 to n19 | 1,239 | 2,478 |
| every set that holds q_n (q_n alone and with one to three of n0 to n19) | 1,351 | 2,702 |
| together, the study list of exl_qnulat_1 | 2,590 | 5,180 |
| the whole list (every set of one to four of n0 to n19 and q_n), the release's run | 7,546 | 15,092 |

`make storage-schematic` runs the study list of exl_qnulat_1 and the rotation-distinct list of the two-C-element core at both corners on all cores but one, then the charge bisections, and writes `build/storage/report.md`. `python -m exlatch.upset.report RUNFOLDER --trace CASE` prints every storage net of one case in 50 ps steps, which is how the mechanisms below were read.

## Sizing

We started from sizes D of the plan's probes of the bare core and changed only the DICE devices and their series devices. The C-element table, the wiring estimate and the judging were not changed. Sizing ran at the slow corner on screens of the slowest and failing cases (`doc/screens/`), each on a copy of the netlist resized with `python -m exlatch.resize`.

| sizes | even P, series P | even N, series N | odd P | screen | failed | n0,n2,n8,n12@0 | n0,n2,n4,n6@0 | slowest quadruple @1 |
|---|---|---|---|---|---|---|---|---|
| D | 1.50, 3.00 | 0.80/0.26, 1.20 | 0.42 | b (59) | 3 | 1.093 | 1.043 | 0.811 |
| 1 | 2.00, 2 x 1.50 | 0.80/0.26, 1.20 | 0.42 | a (20) | 0 | 0.996 | 0.987 | 0.792 |
| 2 | 2.00, 2 x 1.50 | 0.80/0.26, 1.20 | 0.30 | a (20) | 0 | 0.847 | 0.787 | 0.792 |
| 3 | 2.00, 2 x 2.00 | 0.80/0.26, 1.20 | 0.42 | a (20) | 0 | 0.966 | 0.961 | 0.790 |
| 5 | 1.50, 2.00 | 0.80/0.26, 1.20 | 0.30 | b (60) | 1 | 1.001 | 0.893 | 0.803 |
| 6 | 2.00, 2.00 | 0.80/0.26, 1.20 | 0.30 | b (60) | 0 | 0.895 | 0.841 | 0.792 |
| 7 | 2.00, 2.00 | 0.80/0.26, 1.20 | 0.20 | b (60) | 0 | 0.842 | 0.718 | 0.797 |
| 8 | 2.00, 2.00 | 0.80/0.26, 1.20 | 0.30/0.26 | b (60) | 0 | 0.837 | 0.668 | 0.815 |
| 9 | 2.00, 2.00 | 0.80/0.26, 1.20 | 0.15 | b (60) | 0 | 0.837 | 0.697 | 0.798 |
| 10 | 2.00, 2.00 | 1.00/0.26, 1.60 | 0.20 | b (60) | 0 | 0.837 | 0.711 | 0.696 |
| 11 | 2.00, 2.00 | 0.80/0.26, 2.00 | 0.20 | b (60) | 0 | 0.853 | 0.719 | 0.756 |
| chosen | 2.00, 2.00 | 1.00/0.26, 1.60 | 0.20 | c (70) | 0 | | | |

Widths are in um at L 0.13 um where no length is given. The odd NMOS (0.30/0.50) and the C-elements (PMOS 0.60/0.13, NMOS 0.30/0.13) kept sizes D throughout. Times are recoveries in ns at the slow corner, and the last column is the slowest of the screen's quadruples with the even nodes at 0. Sizes D ran in the first full run, and screen b holds 59 of its cases there because n0, n2, n4, q_n lies outside the rotation-distinct sets that the run reached. Screen a is the first 20 cases of screen b, the slowest of the CI subset at sizes D. Screen b adds the 30 slowest of the first full run at that point and ten singles, pairs and odd-node sets. Screen c holds the 70 slowest cases of the first full run, among them all 33 that failed. The chosen sizes are those of row 10 with the input inverters' PMOS at 1.60 um, and screen c took 0.895 ns at most (n1, n2, n5, n7 at 0).

Each row after D was run on a copy of the netlist of d2c39ef (sizes D) resized with `python -m exlatch.resize`, and then with `python -m exlatch.upset.study NETLIST --corner slow_1p08V_125C --screen doc/screens/X.txt --out DIR --jobs 1`. The chosen sizes ran on the netlist of 99c6f72 with `--jobs 7`. Rows 1 and 3 split the series PMOS into two parallel devices, each within the 2.0 um that one row of the template holds.

The first full run at sizes D (study list, slow corner, stopped after the 2,478 rotation-distinct cases) failed 33 cases, all late and none stuck, all with the even nodes at 1, and 31 of them within two DICE. We read the traces of three of them (n0, n2, n8, n12, n1, n3, n5, n7 and n0, n3, n13, n14), and they show one mechanism. A DICE is flipped whole: both even nodes low and both odd nodes high. Where both even nodes are struck, the odd-node PMOS devices of that DICE, gated by the struck even nodes, lift both odd nodes to about 0.7 V. Where odd nodes are struck, they turn on the even-node NMOS devices and pull the even nodes low. Either way the odd nodes hold the even-node NMOS devices on, and the even nodes stay low until the C-elements pull the odd nodes back down, about 0.8 ns after the strike. A scratch script found such a DICE (both even nodes below 0.3 V, both odd nodes above 0.5 V, 0.3 ns after the strike) in all 33 cases. The odd-node PMOS was the lever. With the even-node PMOS at 2.00 um, n0, n2, n4, n6 went from 0.99 to 0.79 ns when the odd-node PMOS went from 0.42 to 0.30 um (rows 1 and 2), and from 0.84 to 0.72 ns when it went from 0.30 to 0.20 um (rows 6 and 7). Widening the even-node PMOS and its series device helped less (rows D, 1 and 3), and the series device is held to 2.0 um so that it fits one row of the template. A wider even-node NMOS and series NMOS brought the slowest quadruple with the even nodes at 0 from 0.80 to 0.70 ns (rows 7 and 10).

At the chosen sizes the write test of `tests/test_qnulat_schematic.py` (slow corner, D from sg13g2_inv_1) prints 0.81 ns from GATE rising to the last storage net within 10 % of its rail. The same deck, run from a scratch script on the netlists of sizes D and of row 10, gave 0.84 and 0.91 ns, so the input inverters' PMOS went from 1.20 to 1.60 um to keep the write well inside the 1 ns transparent phase of the test.

## Results

The figures below come from `make storage-schematic STUDY_JOBS=7` on 99c6f72 (the charge bisection of the two-C-element core on 5da43ad, which changed only the bisection's bookkeeping). The per-case results are in `build/storage/`, and `build/storage/report.md` holds the summary tables.

### exl_qnulat_1

Every case of the study list recovers at both corners, so no set of up to four storage nets (rotation-distinct, and every set with q_n) fails at 100 fC.

| corner | cases | failed | slowest single | slowest pair | slowest triple | slowest quadruple | slowest within two DICE | slowest over three DICE |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 5,180 | 0 | 0.400 ns (q_n) | 0.464 ns (n1, n2) | 0.508 ns (n1, n2, n18) | 0.606 ns (n1, n3, n5, n7) | 0.606 ns (n1, n3, n5, n7) | 0.577 ns (n1, n2, n6, n18) |
| slow_1p08V_125C | 5,180 | 0 | 0.539 ns (q_n) | 0.666 ns (n1, n2) | 0.733 ns (n0, n5, n6) | 0.895 ns (n1, n2, n5, n7) | 0.895 ns (n1, n2, n5, n7) | 0.865 ns (n0, n4, n13, n14) |

Every slowest case holds the value 0 (even nodes at 1). The slowest single of the core is n0 (0.384 ns at the typical corner, 0.529 ns at the slow one). Sets with q_n are faster than those without at both corners (slowest 0.513 and 0.754 ns, n9, n11, n13, q_n). Against the plan's probes of the bare core with the same wiring at sizes D (0.43, 0.56 and 0.61 ns for the slowest single, pair and triple at the slow corner, 0.92 ns for the slowest two-DICE quadruple, no failure), the full cell at the chosen sizes is 0.1 ns slower for singles and pairs and 0.12 ns for triples, and 25 ps faster for the slowest two-DICE quadruple.

The CI subset strikes the same pairs in every DICE, and at the slow corner their recovery times differ by up to 18 ps between DICE (n1, n3 at 0 takes 0.629 ns and n17, n19 0.611 ns), because n1, n5, n9 and n13 also drive the output stage. The rotation-distinct sets stand in for their rotations only to that extent, and the whole list of 15,092 cases is not run.

### Failures at sizes D

The first full run at sizes D (netlist of d2c39ef, slow corner, stopped after the 2,478 rotation-distinct cases) failed 33 cases. All are late, recovering between 1.014 and 1.093 ns, all hold the value 0, and 31 reach only two DICE (n0, n2, n4, n6 and n1, n3, n9, n11 among them). The other two are n0, n2, n6, n18 and n0, n2, n8, n12. `python -m exlatch.upset.report --classes` puts all 33 in the late class, and their mechanism is the flipped DICE described under Sizing.

### Two-C-element core

`cells/exl_qnulat_1/twocore.py` writes `build/study/exl_qnul2c.spice` from the cell's own schematic generator with the plan's earlier table (n1 from (n4, n10) and (n12, n18), n3 from (n6, n8) and (n14, n16), every other DICE by adding 4 to each index) and the best sizes the plan's probes found for it (even PMOS 0.45/0.13, even NMOS 0.30/0.26, odd PMOS 0.30/0.26, odd NMOS 0.30/1.00, C-element PMOS 1.20/0.13 and NMOS 0.50/0.13). The input, clock, series and output devices are those of exl_qnulat_1, so the core has 212 devices. It ran the rotation-distinct list only.

| corner | cases | failed | late | still moving | held between the rails | overwritten | within one or two DICE | slowest single |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 2,478 | 252 | 230 | 4 | 5 | 13 | 8 | 0.738 ns (n2) |
| slow_1p08V_125C | 2,478 | 2,153 | 1,912 | 228 | 9 | 4 | 463 | 1.052 ns (n2), 4 of 8 singles fail |

`python -m exlatch.upset.report --classes` sorts the failing cases by their waves. A case is late when it settles between 1.0 and 1.5 ns. A case still out at 1.5 ns is overwritten when Q holds the other value, held between the rails when a storage net sits between 25 and 75 % of VDD and moved less than 5 % of VDD over the last 0.3 ns, and still moving otherwise. We read the traces of one case of each class, and the mechanisms are these:

- **Late** (n0, n1, n10, n12 at 1, typical corner, 1.066 ns). Both C-elements of n1 lose an input to the strike, so nothing restores n1 until n10 and n12 are back, and n0 waits for n1 in turn. Restoration runs in series through the DICE. At the slow corner the even-node PMOS of 0.45 um is also too weak for the 6 fF of wiring, and even a single strike on n2 takes 1.052 ns.
- **Still moving** (n0, n1, n10, n12 at 1, slow corner). The same chain as the late class, which has not ended when the window closes (n0 still at 0.33 V).
- **Held between the rails** (n0, n6, n10, n18 at 0, typical corner). DICE 3 and 5 end almost flipped (n8 to n10 and n16 to n18 hold the other value). n7 reads n18 and n0 through one C-element, which pulls it up against its weak NMOS keeper, and it sits at 0.51 V. n0, n3, n11, n15 and n19 also stay between 0.35 and 0.9 V from 1.0 ns to the end of the window.
- **Overwritten** (n0, n2, n4, n6 at 0, typical corner). Both struck DICE flip whole, and their even nodes drive the C-elements of the other three DICE, whose odd nodes rise within 0.15 ns. The whole cell and Q take the other value by 0.6 ns.

The failing sets of the two-C-element core that reach only two DICE are these at the typical corner:

| set | stored | result |
|---|---|---|
| n0, n2, n4, n6 | 0 and 1 | overwritten |
| n0, n2, n16, n19 | 0 | late, 1.338 ns |
| n0, n2, n17, n18 | 0 | late, 1.259 ns |
| n0, n2, n4, n7 | 0 | late, 1.025 ns |
| n0, n2, n5, n6 | 0 | late, 1.028 ns |
| n0, n3, n17, n18 | 0 | late, 1.024 ns |
| n0, n3, n5, n6 | 0 | late, 1.027 ns |

At the slow corner 443 failing cases reach two DICE and 20 reach one, among them the singles n0 and n2 at both values.

## Quadruple charge

`python -m exlatch.upset.charge` bisects the charge per net between 10 and 100 fC, to 2 fC, over the cases that failed at 100 fC. Each step runs only the cases that failed at the least charge that failed so far, because a case that recovers at one charge is taken to recover at every smaller one. That assumption was not tested, and the cases that recovered at 100 fC were not run again at lower charges.

| core | corner | failing at 100 fC | every case recovers at | some fail at | failing there |
|---|---|---|---|---|---|
| exl_qnulat_1 | typ_1p20V_25C | 0 | 100 fC, the top of the range | | |
| exl_qnulat_1 | slow_1p08V_125C | 0 | 100 fC, the top of the range | | |
| two-C-element | typ_1p20V_25C | 252 | 31.1 fC | 32.5 fC | 2, late (n1, n2, n10, n13 and n1, n2, n10, n19 at 0, up to 1.012 ns) |
| two-C-element | slow_1p08V_125C | 2,153 | 17.0 fC | 18.4 fC | 10, late (up to 1.059 ns, n0, n9, n10, n18 at 0) |

The cases that fail just above the threshold of the two-C-element core are late rather than held, and all of them reach three DICE. `build/storage/charge_exl_qnul2c.txt` holds every step.

## Cost

The runs shared the eight cores with a pinned run of the CI subset for part of the time, so the figures are an upper bound.

| run | cases | CPU-min | wall time on 7 workers | cases a CPU-s |
|---|---|---|---|---|
| exl_qnulat_1, typ_1p20V_25C | 5,180 | 243.8 | 2,099 s | 0.354 |
| exl_qnulat_1, slow_1p08V_125C | 5,180 | 292.4 | 2,544 s | 0.295 |
| two-C-element core, typ_1p20V_25C | 2,478 | 95.4 | 828 s | 0.433 |
| two-C-element core, slow_1p08V_125C | 2,478 | 92.3 | 802 s | 0.448 |
| charge bisection, two-C-element core, typ_1p20V_25C | 626 | 22.1 | 222 s | 0.47 |
| charge bisection, two-C-element core, slow_1p08V_125C | 7,131 | 249.9 | 2,221 s | 0.48 |

The whole `make storage-schematic` took about 17 CPU-hours and 2 hours 25 minutes of wall time. At the rates above, the whole list of 15,092 cases would take about 12 CPU-hours at the typical corner and 14 at the slow one.

## The drawn cell

The layout of exl_qnulat_1 (README, "QNU latch layout") puts every even node on a Metal3 bus across the whole 146.88 um cell, and its extracted netlist carries 48 to 70 fF of wiring on each even node, most of it coupling to the neighbouring even nodes. The study above carried 6 fF. The local clock pairs had to be widened to 1.00/2.00 and 1.50/2.00 um for the same wiring, because at the study's sizes the write gates closed 0.34 ns after GATE at the slow corner. The study was run with the former clock pairs and has not been run again, and the clock pairs take no part in the recovery of a storage net.

On the extracted netlist the CI subset (166 cases a corner, the test on the tree of fe55ef0) recovers as follows.

| corner | recovered | singles missed | pairs missed | triples missed | quadruples missed |
|---|---|---|---|---|---|
| typ_1p20V_25C | 163 of 166 | 0 of 84 | 0 of 26 | 0 of 24 | 3 of 32 |
| slow_1p08V_125C | 103 of 166 | 9 of 84 | 15 of 26 | 13 of 24 | 26 of 32 |

The nine singles are the even nodes struck from their n+ side with the even nodes at 1, late by up to 86 ps. Six quadruples with the even nodes at 1 are not back 1.5 ns after the strike: n0, n4, n8, n12, n2, n6, n10, n14, n0, n2, n8, n12 and the three two-DICE sets n1, n2, n5, n7, n0, n2, n16, n19 and n0, n2, n5, n6. We ran the subset once more on a copy of the extracted netlist in which every even-node DICE device and its series device were twice as wide, without the diffusion capacitance that wider devices would add, and the slow corner then missed 8 cases: the odd-node pairs of DICE 1 to 3, the triple n0, n1, n2 and the four two-DICE sets of the failure classes, all with the even nodes at 1. The core is to be sized again with the extracted wiring in the study, and the misses stand in `signoff/pending` until then.
