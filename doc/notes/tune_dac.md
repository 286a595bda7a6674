# tune_dac

## Operating point of the dac bench under a long-drawn string current

With the planted short tail resistor (tests/faults/tune_dac_tail_length.patch, R0 at a tenth of its length), the dac bench's operating point did not converge at ss_cold: gmin and source stepping failed on the bias block's resistor nodes, and the transient fallback stopped with 'timestep too small'. The fault check then saw errors instead of a failed dac_current row. The bench had no starting values, unlike the osc and system benches.

Fix: the bench sets .nodeset on the bias lines (0.8 V) and on the idle core's outputs (AVDD), as the osc bench does, and rshunt = 1e9. Under the fault it now converges at ss_cold and fails dac_current with 26.3 uA against 12 uA (signoff sim, ss_cold, schematic); unpatched it gives 7.8 uA at ss_cold, 7.7 uA at ss_hot and 9.5 uA at tt, every dac row met. The clean-clone CI run of the sign-off passed the fault item.

## String of binary-weighted segments

The string is now ten rppd segments of 1, 2, 4, 8 and 16 code steps, one set above the tap and its twin below it, between a top resistor and the tail R0. Each code bit closes one pMOS across its segment above the tap when it is 1 and across its twin below the tap when it is 0, so exactly one segment of each pair stays in the string and the string current does not depend on the code. This takes the 62 switches and 33 resistors of the tap selector down to 10 switches and 12 resistors.

A closed switch leaves its on-resistance across the segment, so the switches are sized with their fingers inverse to the segment's weight (6.25 um fingers, 16 on the one-step pair down to 1 on the sixteen-step pair), which keeps each switch near 5 % of its segment at tt. The segment lengths, the top resistor and the tail were then fitted by operating points at tt (scratch deck against the old string) to the old string's VTUNE at codes 0 and 31, its string current and its step at the major carries. They also absorb the 140 ohm contact heads of each rppd. VTUNE follows the old string within 1.4 mV at tt and within 4.9 mV at the other corners. Doubling the switch widths only took the worst step error from 4.3 % to 4.1 % at ss_hot, since the rest comes from the switches' on-resistance moving with their place in the string, so the smaller switches were kept.

dac bench on the schematic (`signoff sim`, each corner):

| corner | min step (mV) | max step (mV) | VTUNE at 0 and 31 (V) | string (uA) | settle (ns) |
|---|---|---|---|---|---|
| tt | 15.84 | 16.27 | 1.952, 2.450 | 9.51 | 221 |
| ss_cold | 14.05 | 14.65 | 1.758, 2.203 | 7.81 | 283 |
| ss_hot | 13.87 | 14.87 | 1.759, 2.201 | 7.71 | 252 |
| ff_cold | 16.96 | 18.14 | 2.145, 2.698 | 11.69 | 178 |

Every dac row is met. The steps of the old string were uniform within 0.1 %; the new ones stay within -3.3 % and +4.3 % of the mean step at ss_hot, and within 5 % at ff_cold, where the first step is the smallest.

The planted fault was redrawn against the new schematic (R0 at 39.945 um for 399.45 um). Applied to a copy of the tree, the dac bench at ss_cold fails dac_current with 25.5 uA against 12 uA, and also dac_monotonic (-138.7 mV), because the lowered string leaves the bottom switches too little gate drive.
