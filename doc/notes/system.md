# system bench

## Settings that moved the oscillator

The whole-circuit bench first ran at reltol 1e-3, a maximum step of 200 ps and 1 Gohm shunts on every node. A free-running calibration window at ss_hot (band 1, code 25, schematic of every block but osc_core, which was extracted) ran 0.78 % slower than at reltol 1e-4 and 5 ps, and at band 0, code 16 the count fell exactly on its band split, which decided the band. The shunts load the internal nodes of the varactor model, which sit at the well's potential behind the rhigh feed, and pulled the well low. The bench now runs with 1 Tohm shunts, since every node has a DC path of its own (the clamp nodes of osc_core and the driver's MID).

Runs of one 250 ns window from the operating point at ss_hot, each deck with an XSPICE bridge so that ngspice forces trtol to 1 as in the whole-circuit bench (signoff sim of a scratch deck on the tree before the clamp-node and MID repairs):

| reltol | maximum step | trtol | shunts | window (MHz) | against reference | CPU (s) |
|---|---|---|---|---|---|---|
| 1e-4 | 5 ps | 1 | 1 Tohm | 686.32 | reference | 700 |
| 3e-4 | 1 ns | 1 | 1 Tohm | 685.28 | -0.15 % | 338 |
| 5e-4 | 1 ns | 1 | 1 Tohm | 684.82 | -0.22 % | 320 |
| 3e-4 | 1 ns | 2 | 1 Tohm | 684.63 | -0.25 % | 284 |
| 3e-4 | 1 ns | 7 | 1 Tohm | 682.12 | -0.61 % | 183 |
| 1e-3 | 1 ns | 1 | 1 Gohm | 680.95 | -0.78 % | 239 |

A maximum step of 200 ps and 1 ns gave the same window frequency at reltol 3e-4, since the oscillation sets the step inside a window. The bench runs at reltol 3e-4 with a 1 ns maximum step. trtol is left at the 1 that the bridges force (the control variable xtrtol can raise it, and costs 0.6 % at 7). At reltol 1e-3 with 1 Tohm shunts the operating point of the tree before the repairs ended in NaN.
