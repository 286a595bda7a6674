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

A maximum step of 200 ps and 1 ns gave the same window frequency at reltol 3e-4, since the oscillation sets the step inside a window. The bench runs at reltol 3e-4 with a 1 ns maximum step. trtol is left at the 1 that the bridges force (the control variable xtrtol can raise it, and costs 0.6 % at 7; it takes whole numbers only, so it cannot go below 1). On the repaired tree (with the VBN_OSC diode still at 16.25 uA) the same window at ss_hot gave 683.60 MHz at reltol 1e-4 and 5 ps, 682.28 MHz at 3e-4 (-0.19 %) and 680.55 MHz at 1e-3 (-0.45 %).

## Operating point with the controller's bridges

On the repaired tree the whole-circuit deck's operating point converged at reltol 1e-3 with 1 Tohm shunts, but failed at 3e-4 and 5e-4 through gmin and source stepping, also with more iterations, a larger gmin, a looser vntol, no starting values, or the controller's undefined outputs driven to 0 instead of DVDD/2 (op-only copies of the deck at tt). A second operating point at 3e-4, started from the converged one at 1e-3, failed the same way. The analog part alone, with one XSPICE bridge but without the controller, converged at 1e-4. The bench therefore no longer takes an operating point: it ramps AVDD and DVDD from zero in 100 ns and starts the transient with uic, as the macro powers up. The held bias lines charge through their filters from a 20 uA or 5 uA diode current, and VBN_OSC had reached only 0.48 V of its 0.73 V 3 us after power-up (tt), so RST_N is released 10 us after power-up and the bench prints how far VBN_OSC moves from the release to the end of calibration (vbn_osc_drift_mv).

## Run time at the four corners

The clean-clone CI run of 9fd22bf ran the bench at reltol 3e-4. Its runs took 64 minutes at ss_hot (186,584 time points), 72 minutes at ss_cold (215,040) and 87 minutes at tt (240,489), with eight runs sharing eight cores, and the run at ff_cold was stopped at its 90 minutes. Of the time points at ss_cold, 86 % lie in the ten 250 ns windows (about 74 a cycle), 6.5 % in the 10 us power-up and 5 % in the six bits. A maximum step and shorter waits act only on the rest, so the bench now runs at reltol 1e-3, which took 30 % less CPU on the window study above, at the cost of 0.45 % in the window frequency against the 0.2 % aimed at. Its time-out is 110 minutes.

The post script first failed at every corner: with steps of up to 1 ns while idle, the copy of a bit that it compares with the first began after the compared span. It now copies from 3.5 ns before each bit. Its figures on the records of that CI run:

| corner | band, code | centres of the six bits (MHz) | fc_err_pct | fc_spread_pct | blocked (uA) | VBN_OSC drift over calibration (mV) |
|---|---|---|---|---|---|---|
| tt | 4, 6 | 766.4 to 767.1 | 2.29 | 0.10 | 0.87 | 0.37 |
| ss_cold | 1, 8 | 763.6 to 765.6 | 2.08 | 0.26 | 0.91 | 2.00 |
| ss_hot | 1, 23 | 752.2 to 764.7 | 1.96 | 1.66 | 0.55 | 2.31 |

At ss_hot the positive bits centre at 752.2 to 753.1 MHz and the negative ones at 764.5 and 764.7 MHz, so the spread comes from the polarity rather than from what came before a bit; the second bit of the pair 100 ns apart centres 0.7 % above the first. VBN_OSC still moves by 2 mV at the slow corners between the release of RST_N and the end of calibration, so the 10 us wait does not fully charge the held line there.

## Trapezoidal integration and a 4 ns idle step

The bench runs with trapezoidal integration at reltol 1e-3, a maximum step of 4 ns, 1 Tohm shunts and the KLU solver (`option klu`, without which ngspice-45 uses its sparse solver, at 0.36 ms of factoring an iteration in the window copies against 0.19 to 0.26 ms with KLU). Gear at reltol 1e-3 with a 1 ns step was never run in full. The setting still misses the 35 CPU-minutes aimed at for each corner.

The accuracy of each setting was judged on a copy of the bench cut to one free-running window. The copy holds hinpulse_tx and the antenna, with band and code from DVDD sources through 1 kohm. DIV_RST is released at 30 ns and CAL_RUN is high from 31.25 ns to 281.25 ns, after an operating point. REFCLK passes through the controller's input and output bridges into a 10 fF load, so that ngspice forces trtol to 1 and breaks at every REFCLK edge as it does in the bench. The frequency is taken over 140 periods of OUTP less OUTN from 60 ns. Every copy ran under `signoff sim` on a scratch configuration with osc_core extracted and the other blocks from their schematics. The two runs marked at tt used a restructured tune_dac of ten switches, which was not kept (below). At band 4, code 6 it moved the reference window by 0.007 %.

| corner | band, code | method, reltol, maximum step | window (MHz) | against reference | time points | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 4, 6 | gear, 1e-4, 5 ps | 704.27 | reference | 60,278 | 714 |
| tt | 4, 6 | gear, 1e-3, 1 ns | 703.65 | -0.088 % | 13,464 | 253 |
| tt | 4, 6 | trap, 2e-3, 4 ns | 703.78 | -0.070 % | 6,872 | 161 |
| tt, ten switches | 4, 6 | gear, 1e-4, 5 ps | 704.22 | reference | 60,282 | 552 |
| tt, ten switches | 4, 6 | trap, 1e-3, 4 ns | 704.06 | -0.023 % | 9,238 | 163 |
| ss_hot | 1, 23 | gear, 1e-4, 5 ps | 705.17 | reference | 60,159 | 700 |
| ss_hot | 1, 23 | gear, 1e-3, 1 ns | 702.83 | -0.332 % | 9,672 | 215 |
| ss_hot | 1, 23 | trap, 1e-3, 4 ns | 703.83 | -0.190 % | 6,712 | 146 |
| ss_hot | 1, 23 | trap, 2e-3, 4 ns | 702.39 | -0.394 % | 4,849 | 137 |

The error grows at ss_hot, where the step control takes fewer points a cycle. There, gear at reltol 1e-3 misses 0.2 %, trapezoidal at 2e-3 misses it too, and trapezoidal at 1e-3 meets it with little margin.

Whole-circuit runs (`signoff sim signoff/hinpulse.toml system --corner C --samples 0`, ff_cold from a copy of the configuration, osc_core extracted), with other simulations sharing the eight cores at a load of about six. CPU is the total analysis time that `rusage` prints.

| corner | reltol | time points | CPU (min) | band, code | centres of the six bits (MHz) | fc_err_pct | fc_spread_pct | blocked (uA) | VBN_OSC drift (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1e-3 | 107,770 | 36.3 | 4, 6 | 766.17 to 766.90 | 2.253 | 0.094 | 0.886 | 0.37 |
| ff_cold | 1e-3 | 133,114 | 43.4 | 10, 9 | 730.06 to 730.68 | 2.658 | 0.085 | 1.206 | 0.04 |
| tt | 2e-3 | 83,033 | 28.3 | 4, 7 | 766.35 to 767.41 | 2.321 | 0.138 | 0.913 | 0.37 |
| ff_cold | 2e-3 | 102,292 | 33.8 | 10, 9 | 729.74 to 730.43 | 2.702 | 0.096 | 1.220 | 0.04 |

Every run met the selfcal, precal_blocked, selfcal_spread and symbols rows with no symbol error, and calibration ended at 18.85 us. The runs at reltol 2e-3 are listed only to show the run time that a looser tolerance buys. At tt with reltol 1e-3, 89 % of the time points lie between the release of RST_N and CAL_DONE (95,990 of 107,770), 6 % in the 10 us power-up and 4 % in the bits. The 4 ns idle step has therefore done what it can. Neither the antenna current nor VTUNE rings under trapezoidal integration. No run shows more than two successive steps of alternating sign above 1 uA in the antenna current or 10 uV on VTUNE and VBN_OSC, and the antenna current 20 to 40 ns after each bit stays below 3 nA. VTUNE and VBN_OSC were written out for this check by a copy of the bench.

With idle steps of up to 4 ns, the post script copies each bit from 9 ns before its start to 47.5 ns after it, which is 8.5 ns either side of the compared span.

tune_dac is now drawn as a string of ten switches and twelve resistors (tune_dac notes), which takes 73 devices, 52 of them hv pMOS, off the bench. Its dac bench meets every row at the four corners. The controller's eight-cycle settling wait was left as it is. The settling stretches are idle time, about 2 % of the points at tt, and the dac_settle row is stated against that wait.

A whole-circuit run at ff_cold with this tune_dac (`signoff sim signoff/hinpulse.toml system --corner ff_cold --samples 0`, osc_core extracted) was started at 13:54 and had not finished when these notes were written, so its figures and CPU time are not recorded here. Other savings (blocks that are static through the run) were not tried.

## Power-up stopped at IBIAS, and a damped trapezoidal rule

The clean-clone CI run of bcba7ad, the first with the divider's keepers removed, stopped the bench at ss_cold 558 ns into the power-up with a timestep too small at node ibias, so the selfcal, precal_blocked, selfcal_spread and symbols rows had no value there. The bench's own deck cut at 0.8 us (ss_cold, the CI run's netlist) showed nothing physical at that time: IBIAS sat at 0.982 V and moved by 0.1 mV in the last 20 ns, and Newton's method failed at every step from 4 ns down to 5e-21 s. itl4 of 20, 50 and 100, gmin 1e-11, abstol 1e-11 and cshunt 1e-18 failed at the same time, and the sparse solver in place of KLU failed as well. The cut deck passed with the divider of the netlist before, with rshunt at 1e11 or 1e13, without rshunt, and with xmu 0.49. With rshunt at 1e13 the whole bench then stopped at tt, 399 ns into the power-up, at the same node. A scratch deck of the count path with trapezoidal integration stopped the same way at ff, 0 C and DVDD 1.08 V in three of five runs (divider notes). The failure follows small changes of the netlist or of the options, so the run sits on the edge of convergence during the power-up, with no circuit event behind it.

xmu below 0.5 blends a little backward Euler into the trapezoidal rule, which damps the errors of nodes whose time constants are far below the 4 ns idle step. The bench now runs with xmu 0.49. On the window copy described above (band and code from the CI run at each corner, `signoff sim` on scratch configurations, osc_core extracted) it stays closer to the reference than the undamped rule:

| corner | band, code | method, reltol, maximum step | window (MHz) | against reference | time points |
|---|---|---|---|---|---|
| tt | 4, 13 | gear, 1e-4, 5 ps | 711.13 | reference | 57,295 |
| tt | 4, 13 | trap, 1e-3, 4 ns | 710.79 | -0.048 % | 8,559 |
| tt | 4, 13 | trap, 1e-3, 4 ns, xmu 0.49 | 711.38 | +0.035 % | 8,584 |
| ss_hot | 0, 8 | gear, 1e-4, 5 ps | 713.12 | reference | 57,181 |
| ss_hot | 0, 8 | trap, 1e-3, 4 ns | 711.62 | -0.210 % | 6,527 |
| ss_hot | 0, 8 | trap, 1e-3, 4 ns, xmu 0.49 | 712.54 | -0.081 % | 6,505 |

The undamped rule had drifted past the 0.2 % aimed at, at ss_hot, on this tree. Whole-circuit runs with xmu 0.49 (the CI run's decks with only the option changed, ngspice run directly, osc_core extracted, about ten simulations sharing eight cores) met every row at the four corners:

| corner | band, code | fc_err_pct | fc_spread_pct | blocked (uA) | time points | CPU (min) |
|---|---|---|---|---|---|---|
| tt | 4, 12 | 1.834 | 0.317 | 0.657 | 105,093 | 56.9 |
| ss_cold | 1, 16 | 0.172 | 0.287 | 0.803 | 97,241 | 51.0 |
| ss_hot | 1, 31 | 2.254 | 0.410 | 0.473 | 77,938 | 39.2 |
| ff_cold | 10, 17 | 2.711 | 0.244 | 0.774 | 123,574 | 65.2 |

The undamped runs of the same CI run gave band 4 code 13 at tt, band 0 code 8 at ss_hot and band 10 code 18 at ff_cold. The damped window runs about 0.1 % faster, so the search ends one code lower at tt and ff_cold, and at ss_hot it lands on the top of band 1 in place of band 0, the gap of the bands there (band_overlap). The CPU times are those of a machine loaded well beyond CI's, and the time points match the CI run's within 1 %.
