# sequencer

## CNT_EN outlasted OSC_EN

CNT_EN is CAL delayed by 3 ns on both edges, but OSC_EN falls 1 ns after the bit falls, so the counted window would have ended 2 ns after the oscillator stopped, with the limiter and divider seeing the release. CNT_EN is now one of the inputs of the bit gate, so OSC_EN falls about 1 ns after CNT_EN (0.76 to 1.39 ns over the corners).

## Set-up delay of 2.2 ns

hv gates cost 0.15 to 0.3 ns each, and a large, slowly ramped starved node made its judging inverter slow as well. The bit gate itself is now the first starved stage, the judging inverters are small and both current sources are large (200 and 180 uA from VBN_DLY), so the delay is mostly gate delay.

## Uneven edges across corners

The three pMOS in series in the bit gate slowed with process while the starved edge did not, so the OSC_EN width moved with the corner. The pMOS were widened to 3.5 um and the two sources sized to balance the edges.

## Operating point at ss 0 C

ngspice stopped with 'Transient op failed, timestep too small' at ss_cold. The block bench sets .nodeset on VBN and the idle outputs.

## Injection too short and too weak

In the whole circuit INJ_P lasted 0.4 ns and reached only 1.2 V. It was taken from the starved bit, so it started almost together with OSC_EN, and a minimum NOR gate drove the 50 fF of the injection devices. A fast copy of the bit gate, not starved, now starts HOLD, WELL_HOLD, DRV_EN and the injection, the NOR gates are wider, and OSC_EN, EQ, HOLD and DRV_EN have larger output inverters. INJ now lasts about 1 ns at tt.

## OSC_EN width and set-up at the slow corners

Once the OSC_EN driver had grown to 10/20 um for the 200 fF of oscillator tail switches, the sequencer testbench gave a width error of 0.18 ns at ss_cold and ss_hot and a set-up delay of 1.65 ns at ss_hot (schematic). A run at each node showed why. The 1/2 um inverter after the starved stage drove 38 um of gates and took 0.46 to 0.68 ns at ss_hot, while the two starved stages took only 0.07 to 0.15 ns each, so the delay was gate delay and moved by a factor of 1.8 between ff_cold and ss_hot. The set-up delay ran from 0.95 ns at ff_cold to 1.65 ns at ss_hot, wider than the 0.7 ns that the limits allow.

The fix makes the starved ramps carry the delay, because a node discharged by a mirrored current is slower at ff (higher AVDD) and so offsets the gates. The two inverters between the bit gate and the second starved stage are removed, and that stage takes BIT_N directly, which keeps the polarity. The stage that drives OSC_EN, EQ and the HOLD delay is 4/12 um. Attempts, in order:

| Attempt | Change | Result | Run |
|---|---|---|---|
| 1 | inverters removed, MD8/MD9 4 um, MD11/MD12 4/8 um, sources unchanged (80 and 72 um) | set-up 0.69 ns at ff_cold, below 0.8 ns; width error 0.21 ns at ss_hot | shortened copy of the testbench (first enabled bit only), ss_hot and ff_cold |
| 2 | as 1, bit gate pMOS 6 um, MD12 12 um, sources 40 and 36 um | set-up 1.58 to 1.75 ns, width error -0.35 to -0.37 ns | same, ss_hot and ff_cold |
| 3 | sources swept from 50 to 74 um (MD3) and 36 to 46 um (MD10), 3 fF wire load on BIT_N, then 78 and 46 um | set-up and width met at the four corners, but the CAL start took 0.84 ns at ff_cold and the window error rose to 0.22 ns at ff_cold | shortened copy, then the full testbench on the schematic at ss_hot and ff_cold |
| 4 | MA8 back to 3.5 um, sources 66 and 48 um | width error 0.01 to 0.04 ns, but the window error was 0.20 ns at ff_cold, 0.14 ns at tt and ss_cold | full testbench, four corners |
| 5 | MC10 4.4 um, MA3 0.6 um | every sequencer row met at the four corners (table below) | full testbench, four corners |

A 6 um pMOS on CNT_EN (attempt 3) slowed its fall more than its rise. Even at 3.5 um the window end came late, since CNT_EN fell 3.24 ns after CAL but rose 3.03 ns after it at ff_cold, and BIT_N rises together with the CNT_EN fall. MC10 is now a little wider than MC3 to even the two window edges. MA3 is narrow so that a CAL start is no faster than a bit, because it had set the lowest set-up delay (0.83 ns at ff_cold).

All figures below come from the schematic.

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| width error (ns) | 0.037 | 0.012 | 0.030 | 0.007 | at most 0.15 |
| set-up delay, three starts (ns) | 1.079 to 1.112 | 1.266 to 1.273 | 1.314 to 1.345 | 0.922 to 1.004 | 0.8 to 1.5 |
| injection width (ns) | 0.82 | 0.87 | 0.94 | 0.81 | at least 0.3 |
| window error (ns) | 0.048 | 0.045 | 0.099 | 0.016 | at most 0.15 |
| OSC_EN fall after CNT_EN fall (ns) | 0.97 | 1.14 | 1.16 | 0.90 | at least 0.3 |
| strobes moved while blocked | 0 | 0 | 0 | 0 | 0 |
| static current (nA) | 14.8 | 15.1 | 18.4 | 12.7 | at most 100 |

The OSC_EN load in the testbench stays at 200 fF. A gate-charge run of the two 40 um tail switches at ss 70 C gave 144 fF with drain and source grounded and 122 fF with the drain at AVDD, so the rest covers the Miller charge and the wire. The bit gate's DIN, TX_EN and CAL pMOS are now 6 um, so each of these inputs carries 2.5 um more pMOS gate than before.

## Driver enabled late, injection and hold too slow for the pulse centre

The antenna-current centre moved against the counted frequency by corner, because the driver came on inside the oscillator's first lobe (pulse notes). DRV_EN shared HOLD_N with HOLD and WELL_HOLD, its 8/4 um inverter drove 150 fF, and it rose with OSC_EN; INJ_P and INJ_N fell through 1 um pull-downs, so the injection held the chosen source node 0.4 ns into the oscillation; and HOLD, three small stages after the fast bit, released the pull-ups only as OSC_EN rose, so the pre-drop had no time. DRV_EN now has a NOR of its own and a 24/10 um inverter, the injection pull-downs on OSC_EN are 6 um, and the fast-bit inverter, the HOLD NOR and the HOLD inverter are wider (6/3, 6/3 and 16/8 um). Seven attempts are in the pulse notes. The first built version also widened the DELAY3 inputs of the NORs, and the starved DELAY3 node then held DRV_EN on for 3.1 ns after OSC_EN (power at tt 243 against 176 uW), so those inputs are back at 2 and 1 um and the DELAY3 source went from 10 to 16 um.

Sequencer bench after the change (signoff sim sequencer, schematic), ss_hot and ff_cold: every row met; set-up 1.33 to 1.36 ns at ss_hot and 0.93 to 1.01 ns at ff_cold, injection width 0.52 ns at ss_hot and 0.54 ns at ff_cold (at least 0.3), window error 0.10 and 0.010 ns (at most 0.15). The power bench at tt gives 184 uW (176 uW before the change).

## Sources redrawn in the diode's finger

The delay sources were single wide fingers on a 2 um diode and carried 0.42 to 0.57 of their width ratio, so every delay moved with the narrow-width effect as well as with the corner (bias notes). They are now 2 um fingers at 0.5 um on VBN_DLY, whose diode runs 2.5 uA in one such finger, and the bench takes VBN_DLY from the bias block instead of its own 1 pF diode. The first cut kept each source's tt current (MD3 33 fingers, MD10 26, MH3 10, MC3 and MC10 3) and gave, on the schematic, a set-up delay of 1.18 to 1.30 ns at tt and 1.45 to 1.53 ns at ss_hot (over the 1.5 ns limit), a width error of 0.09 ns at tt and a window error of 0.10 ns at tt and 0.13 ns at ff_cold. The narrow-width effect had made the old sources stronger at ss_hot than at tt, and that help is gone. MC10 had been 10 % wider than MC3 to even the window edges, and equal fingers lost that.

| Attempt | Change | Result | Run |
|---|---|---|---|
| 1 | fingers as above | set-up 1.53 ns at ss_hot, window error 0.13 ns at ff_cold | full bench, four corners |
| 2 | MD3 40 fingers, CC2 2.3 um square instead of 2.4 um | set-up 1.38 to 1.39 ns at ss_hot, window error 0.003 to 0.031 ns, but OSC_EN 0.05 to 0.09 ns longer than DIN | full bench, four corners |
| 3 | as 2, MD10 28 fingers | every row met (table below) | full bench, four corners |

All figures below come from the schematic with the bias block.

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| width error (ns) | 0.004 | 0.037 | 0.006 | 0.026 | at most 0.15 |
| set-up delay, three starts (ns) | 1.092 to 1.149 | 1.243 to 1.258 | 1.378 to 1.390 | 0.916 to 1.000 | 0.8 to 1.5 |
| injection width (ns) | 0.52 | 0.48 | 0.59 | 0.54 | at least 0.3 |
| window error (ns) | 0.003 | 0.014 | 0.029 | 0.031 | at most 0.15 |
| OSC_EN fall after CNT_EN fall (ns) | 1.06 | 1.19 | 1.28 | 0.95 | at least 0.3 |
| strobes moved while blocked | 0 | 0 | 0 | 0 | 0 |
| static current (nA) | 15.0 | 15.1 | 18.9 | 12.6 | at most 100 |

## Injection gates

The pMOS stacks of the two injection gates now take the polarity input at the supply and BITF_N next to the output, at 16 um in two fingers, so that their inner nodes rest at AVDD between bits instead of at a level that leakage and the data history set (pulse notes). With the stronger pull-up the injection pulse is wider, since the 6 um pull-downs on OSC_EN now end it against more current. Sequencer bench on the schematic with the bias block, after the change:

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| width error (ns) | 0.002 | 0.030 | 0.003 | 0.024 | at most 0.15 |
| set-up delay, three starts (ns) | 1.100 to 1.161 | 1.252 to 1.273 | 1.388 to 1.407 | 0.922 to 1.008 | 0.8 to 1.5 |
| injection width (ns) | 0.79 | 0.84 | 0.89 | 0.72 | at least 0.3 |
| window error (ns) | 0.003 | 0.014 | 0.029 | 0.031 | at most 0.15 |
| OSC_EN fall after CNT_EN fall (ns) | 1.07 | 1.20 | 1.29 | 0.96 | at least 0.3 |
| static current (nA) | 1.5 | 3.7 | 7.1 | 1.6 | at most 100 |

## Sources lengthened to 2 um

The delay sources MD3, MD10, MH3, MC3 and MC10 and their diode on VBN_DLY are now 2 um long, and the bias block holds the diode's drain amid the sources' running levels (bias notes). With the old finger counts the sequencer bench met every row, but the set-up delay fell by about 0.1 ns at every corner, to 0.801 to 0.871 ns at ff_cold against the 0.8 ns limit. MD3 and MD10 were cut to 36 and 25 fingers (90 and 62.5 uA) to give it back some margin. The width error rose to about 0.08 ns at ss_cold and ff_cold, within its 0.15 ns. All figures below come from `signoff sim` of the sequencer bench on the schematic with the final bias block.

| Attempt | Change | Result |
|---|---|---|
| 1 | sources and diode at 2 um, fingers as before, bias block with its first taps | every row met; set-up 0.963 to 0.980 ns at tt, 0.801 to 0.871 ns at ff_cold, 1.204 to 1.327 ns at ss_hot |
| 2 | MD3 36 fingers, MD10 25 | every row met (table below) |

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| width error (ns) | 0.052 | 0.079 | 0.037 | 0.082 | at most 0.15 |
| set-up delay, three starts (ns) | 0.997 to 1.024 | 1.099 to 1.168 | 1.237 to 1.336 | 0.833 to 0.950 | 0.8 to 1.5 |
| injection width (ns) | 0.65 | 0.65 | 0.71 | 0.66 | at least 0.3 |
| window error (ns) | 0.011 | 0.022 | 0.029 | 0.014 | at most 0.15 |
| OSC_EN fall after CNT_EN fall (ns) | 0.98 | 1.07 | 1.16 | 0.96 | at least 0.3 |
| strobes moved while blocked | 0 | 0 | 0 | 0 | 0 |
| static current (nA) | 2.1 | 4.1 | 7.9 | 1.6 | at most 100 |

The set-up delay at ff_cold keeps 33 ps above its limit, against 122 ps before the change.
