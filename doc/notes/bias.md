# bias

## Ports

| Port | Direction | Function |
|---|---|---|
| IBIAS | input | reference current, 5 uA into the reference diode |
| OSC_EN | input | opens the VBN_OSC hold switch while high |
| DRV_EN | input | opens the VBN_DRV hold switch while high |
| VBN_OSC | output | gate line of the oscillator tails M5 and M6, held through a burst |
| VBN_DRV | output | gate line of the driver tail units, held through a burst |
| VBN_DLY | output | gate line of the sequencer's starved sources |
| VBN_LIM | output | gate line of the limiter tail |
| AVDD, VSS | supply | |

## Lines and currents

IBIAS runs into a 2 um x 4 um diode of two fingers (8 um2). One copy of the same size feeds a pMOS diode of four 2 um x 2 um fingers, and pMOS copies in the same finger (1.25 uA each) feed one nMOS diode for each line, drawn in the finger width and length of the devices it drives.

| Line | Line diode | Diode current | Design current of the outputs | Diode drain |
|---|---|---|---|---|
| VBN_OSC | one 10 um x 0.5 um finger, as M5 and M6 | 18.75 uA | 562.5 uA in each tail (30 fingers) | held at the tails' running level |
| VBN_DRV | one 2 um x 0.5 um finger, as the tail units | 5 uA | 270 uA in each unit (54 fingers), 2.16 mA at top gain | held at the units' running level |
| VBN_DLY | one 2 um x 2 um finger | 2.5 uA | 2.5 uA a finger: MD3 90, MD10 62.5, MH3 25, MC3 and MC10 7.5 uA | held amid the sources' running levels |
| VBN_LIM | one 2 um x 2 um finger | 2.5 uA | 77.5 uA in MT1 (31 fingers) | at its own gate |

On VBN_OSC, VBN_DRV and VBN_DLY the pMOS copy feeds its line diode through an nMOS cascode, and the diode's gate is driven by a source follower from the cascode's drain (8 um x 0.5 um on VBN_OSC and VBN_DRV, 1 um x 2 um on VBN_DLY), loaded by a 1 um x 8 um sink on IBIAS (about 0.6 uA). The loop sets the diode's gate so that the diode takes the copy's current with its drain one cascode Vgs below the cascode's gate. The cascode gates sit on taps of an rppd string from AVDD, 0.5 um wide, carrying 1.25 uA from a copy of the reference diode (2 um x 8 um):

| Resistor | From | To | Length |
|---|---|---|---|
| RS1 | AVDD | TAP_OSC | 1160 um |
| RS2 | TAP_OSC | TAP_DLY | 130 um |
| RS3 | TAP_DLY | TAP_DRV | 340 um |

The taps move with AVDD, and their drop moves with the rppd corner as the oscillator's rppd loads do, so each held drain follows its outputs' drains over the corners. The sequencer sources, the limiter tail and their diodes are 2 um long, which keeps their output conductance at about 5 % a volt against the 0.8 V that separates the sequencer sources' drains at one corner.

The block draws 42.2 uA from AVDD at tt, IBIAS included (bias bench), against 40.5 uA before the held drains.

## Tails narrower in current than in width

The single 2 um x 0.5 um diode at 5 uA fed mirrors of 10 um fingers (the oscillator tails) and of one wide finger (the sequencer sources MD3, MD10, MH3, MC3 and MC10, the limiter tail MT1). The narrow-width effect of the hv nMOS gave these outputs 0.60 to 0.74 and 0.42 to 0.57 of their width ratio, moving about 10 % with corner. An operating point of copies of the present devices on the present bias (schematic, drains at 0.4 V for the tails and 0.5 V for the rest) gave the following currents.

| Output | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| osc tail, each (uA) | 446 | 398 | 505 | 405 |
| driver tail unit (uA) | 252 | 246 | 251 | 255 |
| MD3 (uA) | 79.2 | 68.5 | 92.7 | 70.2 |
| MD10 (uA) | 60.7 | 52.8 | 70.5 | 53.9 |
| MH3 (uA) | 23.7 | 21.1 | 27.0 | 21.4 |
| MC3 (uA) | 7.42 | 6.85 | 7.95 | 7.02 |
| MC10 (uA) | 7.90 | 7.24 | 8.54 | 7.42 |
| MT1 (uA) | 73.1 | 63.3 | 85.4 | 64.8 |

Every mirror now has its diode in the outputs' finger width and length, and each line has its own diode. The VBN_OSC diode first ran at 16.25 uA, which kept the tails' steady tt current at equal drain voltage (section on the pulse centre below). The new tail current hardly moves with corner, while the old one had its largest share at ss_hot. The sequencer and limiter devices were redrawn in 2 um fingers at 2.5 uA a finger (sequencer notes for the timing).

## Kick on the tail gate lines

While idle the tails sit in triode with their drains at 0 V, and when OSC_EN or DRV_EN rises they release their channel charge onto the gate line, which recovered through the filter over about 230 ns. Each of VBN_OSC and VBN_DRV now has a hold switch between its filter resistor and the port, opened while the strobe is high, with the line's capacitors on the held side (now 40 pF on VBN_OSC and 110 pF on VBN_DRV). The switch is a transmission gate: its nMOS takes the inverted strobe from an inverter in the block, and its pMOS takes the strobe itself, which keeps the held line defined in an operating point while the strobe is low (with an nMOS alone the osc bench's operating point failed at tt, extracted core). A 1 Mohm rhigh across each switch defines the held line in an operating point with the strobe high, as in the driver bench's AC run. By estimate it moves the held line by about 0.04 mV on average over a 250 ns window (a 7 mV kick across 1 Mohm into 30 pF).

With 20 pF the osc bench (tt, extracted core) gave VBN_OSC 0.7385 V over a 250 ns window and 0.7382 V over a pulse, an offset of 0.37 mV against the specification's 0.4 mV. A trace of the held line in the same run showed a kick of 7.3 mV, of which 1.9 mV arrives between 0.3 ns and 2 ns after OSC_EN while the tails leave triode, and the pulse mean holds that rise. The capacitors were raised to 30 pF (142 um square), and the same bench then gave 0.7363 V over the window, 0.7360 V over the pulse and an offset of 0.27 mV (tt, extracted core). The other corners have not been run.

## Mirror error at the running drain levels

The bias bench (benches/bias.sp) sets copies of every output device on its line and prints two figures. ratio_err_pct puts each drain at the level it runs at in its block bench at that corner, and match_err_pct puts each drain at its line diode's own drain level, so it holds only the finger and chain errors. The bench keeps the running levels as constants, read from scratch copies of the block benches on the schematics of this tree (osc_core extracted), so they need reading again when a block or its current changes:

| Output | Where it is read | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| osc tails (V) | osc bench, fastest band at code 31, mean of TP and TN from 10 to 20 ns | 0.84 | 0.54 | 0.52 | 1.15 |
| driver tail units (V) | driver bench, top gain, mean of T0 over the bit (1.3 to 3.5 ns) | 0.56 | 0.35 | 0.32 | 0.82 |
| MD3 (V) | sequencer bench, SOURCE1 as BIT_N falls through mid-rail | 0.53 | 0.32 | 0.26 | 0.84 |
| MD10 (V) | SOURCE2 as DELAY2 falls through mid-rail | 0.88 | 0.55 | 0.50 | 1.27 |
| MH3 (V) | SOURCE3 as DELAY3 falls through mid-rail | 0.67 | 0.35 | 0.29 | 0.99 |
| MC3 and MC10 (V) | SOURCE4 and SOURCE5 as DELAY4 and DELAY5 fall | 1.23 | 1.10 | 1.09 | 1.36 |
| MT1 (V) | limiter bench, mean of TAIL1 from 20 to 50 ns while counting | 0.51 | 0.44 | 0.43 | 0.59 |

The levels were read after the held drains, the 2 um sequencer and limiter devices and the 562.5 uA tails were drawn. MC3, MC10 and MT1 agree with the earlier constants within 0.02 V. MD3, MD10 and MH3 run up to 0.4 V lower than before, since their 2 um channels need more drain voltage as the starved node falls. The oscillator tails read 0.54 V at ss_cold against 0.66 V before, and the driver units 0.09 to 0.16 V lower than before at every corner. Over the 250 ns calibration window (LOAD high) the driver units sit at 0.66, 0.37 and 0.32 V at tt, ss_cold and ss_hot, so the bit mean is the lower of the two at tt.

Runs on the schematic, `signoff sim` of the bias bench at each corner. The first two rows are the block before this change with the bench as it was (constants of the earlier reading, 600 uA tails, 0.5 um sequencer and limiter devices):

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ratio_err_pct, diodes at their gate (%) | 20.8 | 13.2 | 11.4 | 31.7 |
| match_err_pct, diodes at their gate (%) | 1.56 | 0.82 | 0.85 | 2.33 |
| ratio_err_pct, held drains (%) | 2.98 | 3.49 | 3.78 | 2.82 |
| match_err_pct, held drains (%) | 1.51 | 0.71 | 0.80 | 2.28 |
| osc tail, error (%) | 0.90 | 0.25 | -0.22 | 1.46 |
| driver unit, error (%) | -0.35 | 3.06 | 2.55 | -2.15 |
| MD3, error (%) | -0.95 | -2.39 | -3.78 | 0.23 |
| MC3 and MC10, error (%) | 2.98 | 3.49 | 3.26 | 2.82 |
| MT1, error (%) | -0.59 | -2.44 | -1.98 | 0.93 |
| block supply current, held drains, IBIAS included (uA) | 42.2 | 41.8 | 41.9 | 42.4 |

With the diodes at their own gate the error at the running levels came from the output conductance of the 0.5 um hv nMOS, about 35 % a volt, against drains 0.4 V below to 0.7 V above their diode. What remains with the held drains is the chain error at ff_cold (about 2.3 %, from the copies' drain voltages), the spread of the sequencer sources' drains (MD3 at 0.26 V against MC3 at 1.09 V at ss_hot) and the rppd corner in the tap drops, which puts the VBN_DRV diode's drain 0.05 to 0.07 V below the units' level at ss and 0.14 V above it at ff_cold.

## Tail current for the pulse centre

With the VBN_OSC diode at 16.25 uA (487.5 uA a tail), the trim bench centred the antenna current at 803.6 to 806.0 MHz at ss_hot, against 737 to 753 MHz before the repair, and the peak fell to 2.59 mA (signoff sim trim, extracted core). The old tails had run more current in a pulse than their steady value, since the kick lifted VBN_OSC by 23 mV for most of a 2.5 ns bit, and at ss_hot the narrow-width effect had given them their largest share (505 uA steady). With the gate line held, a pulse runs the steady current, so the first lobe and the driver's share of it changed. Two further sizings were run, with the VBN_DRV diode cut to one finger at 5 uA to keep the block's current:

| VBN_OSC diode | tail (design) | centre at ss_hot (MHz) | peak at ss_hot (mA) | tail margin at ss_hot (V) |
|---|---|---|---|---|
| 16.25 uA | 487.5 uA | 803.6 to 806.0 | 2.59 to 2.68 | 0.172 |
| 21.25 uA | 637.5 uA | 734.0 to 745.6 | 3.39 to 3.53 | 0.0496 |
| 20 uA | 600 uA | see the trim figures in the README | | 0.080 |

At 21.25 uA the tail margin fell below the 50 mV row at ss_hot, so the diode ran at 20 uA (16 pMOS fingers), with tail margins of 0.080 V at ss_hot and 0.105 V at ss_cold (signoff sim osc, extracted core) and 288.5 uW in the power bench at tt. The tails then ran 569 uA at ss_hot and 696 uA at ff_cold at their running drain levels. With the held drains they run their design current at every corner, and 600 uA would leave about 0.05 V of tail margin at ss_hot, so the diode now runs at 18.75 uA (15 fingers, 562.5 uA a tail).

## Held diode drains

A first version of the held drains met the bias row (2.4 to 4.7 %) but was taken out before the injection gates were redrawn, and its schematic was not kept. The block was drawn again along the same lines, with the sequencer sources and the limiter tail at 2 um instead of 1 um and 1.5 um, and VBN_LIM on a plain diode. Attempts, each on a scratch copy of the bias bench with the bias block written as SPICE unless stated:

| Attempt | Change | Result |
|---|---|---|
| 1 | OSC and DRV held, string of 440 um at 1.25 uA, DLY and LIM plain diodes at 2 um | taps too high: tails -7 to -12.5 %, units -12 to -16 %; MC3 at 5.3 % at ff_cold, so VBN_DLY needs a held drain too |
| 2 | DLY held as well, string lengthened so that the OSC drain sits near the tails' level | 2.5 % at worst (earlier running levels); drawn as xschem/bias.sch, `signoff sim` of the bias bench gave 1.41 to 2.38 % |
| 3 | sequencer and limiter benches on the drawn block | every row met, but the set-up delay at ff_cold fell from 0.92 to 0.801 ns against 0.8 ns, so MD3 and MD10 went from 40 and 28 to 36 and 25 fingers (sequencer notes) |
| 4 | running levels read again (table above) | the drawn taps gave 4.6 to 6.1 %: MD3 -5.7 % at ss_hot, the driver unit -6.1 % at ff_cold |
| 5 | taps at 1160, 1290 and 1630 um from AVDD, TAP_DLY below TAP_OSC | 2.98 to 3.78 % (table above), drawn |

No compensation capacitor is needed. With the final taps a 5 % step of IBIAS moves LINE_OSC, LINE_DRV and LINE_DLY to within 7 % of their new value in 100 ns with no overshoot on LINE_OSC or LINE_DRV and at most 25 uV on LINE_DLY, and from an AVDD ramp of 1 us every line is within 0.6 mV of its final value at 10 us (scratch transient at tt, ss_cold and ff_cold). A 37 fF capacitor on each cascode drain, tried first at tt and ff_cold, changed neither.

Block benches on the final schematic (osc_core extracted, every other block from its schematic), `signoff sim` at each corner. The figures before are the README's clean-clone CI run for the osc rows and the sequencer notes' last table for the sequencer rows.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| osc tail margin, before (V) | 0.05 | 0.143 | 0.105 | 0.080 | 0.246 |
| osc tail margin (V) | | 0.186 | 0.100 | 0.083 | 0.320 |
| osc drain swing, before (V) | 0.76 | 0.65 | 0.66 | 0.63 | 0.66 |
| osc drain swing (V) | | 0.588 | 0.662 | 0.618 | 0.536 |
| held VBN_OSC offset, before (mV) | 0.4 | 0.18 | 0.07 | 0.06 | 0.31 |
| held VBN_OSC offset (mV) | | 0.194 | 0.065 | 0.060 | 0.331 |
| osc start (%) | 90 to 250 | 152.9 to 179.0 | 122.4 to 139.4 | 112.7 to 136.1 | 188.5 to 222.3 |
| osc lowest well voltage (V) | -0.2 | -0.054 | 0.011 | 0.043 | -0.120 |
| sequencer set-up, before (ns) | 0.8 to 1.5 | 1.100 to 1.161 | 1.252 to 1.273 | 1.388 to 1.407 | 0.922 to 1.008 |
| sequencer set-up (ns) | | 0.997 to 1.024 | 1.099 to 1.168 | 1.237 to 1.336 | 0.833 to 0.950 |
| sequencer width error (ns) | 0.15 | 0.052 | 0.079 | 0.037 | 0.082 |
| power at 1 MHz PRF, top gain (uW) | 300 | 287.5 | | | |

Every row that was met before is still met, and the bias row is met at every corner. The osc swing, already below its 0.76 V, fell at tt and ff_cold because the tails now run 562.5 uA there instead of 629 and 696 uA. The trim, gain, system and bands benches have not been run with this block, and cal_ctrl's target count needs a retrim for the new tail current before they are. The held VBN_DRV offset (driver bench) has not been run either.

## VBN_DRV on 110 pF and the held lines at power-up

In a bit the driver's tail drains follow the pair's common source, which runs low while the oscillator's swing builds, and reach the held VBN_DRV through the units' gate-drain capacitance (driver notes). With 30 pF the driver bench gave 0.445 mV at tt and 0.957 mV at ff_cold against 0.4 mV. C2 is now three cap_cmim of 156 um (C2, C2B and C2C, about 110 pF), which takes the offset to a third.

From the old 1 um x 2 um followers and 40 um filters, a line of that size charged slowly after power-up. A scratch power-up deck (this block, osc_core, tune_dac, the limiter and the driver as in the driver bench, every strobe low, supplies and IBIAS ramped from zero in 100 ns, `uic`, 40 us) gave the following times for each line to come within 0.1 mV of its final level:

| Followers MFO and MFD | R1 and R2 | Line | tt (us) | ss_cold (us) | ff_cold (us) |
|---|---|---|---|---|---|
| 1 um x 2 um | 40 um | VBN_DRV | 23.2 | 30.6 | 17.9 |
| 1 um x 2 um | 40 um | VBN_OSC | 8.7 | 11.6 | 6.8 |
| 4 um x 1 um | 20 um | VBN_DRV | 12.9 | 16.7 | 9.8 |
| 8 um x 0.5 um | 10 um | VBN_DRV | | 10.6 | 5.8 |
| 8 um x 0.5 um | 10 um | VBN_OSC | | 4.0 | 2.2 |

The last row is drawn. The final approach is set by the follower loop's bandwidth and the filter into the held capacitance, and a 5 % step of IBIAS at 30 us in the same deck settled on both lines with no overshoot (90 % in 2.8 us on VBN_DRV and 1.1 us on VBN_OSC at ss_cold). RST_N must now come 15 us after AVDD (README, pins), and the system bench releases it there.

A precharge path was drawn first, on the block before the held drains: sixteen copies of the VBN_DRV diode and its pMOS (80 uA) drove the held line through a 4 um switch until a timer on a 50 um cap_cmim ended, 4.8 to 7.1 us after power-up, with the line within 0.1 mV in 1.7 to 3.1 us and no static current added. It was not kept. The precharge lands on the copies' diode voltage rather than on the line diode's, and with the kit's mismatch models (fixed seeds 1 and 2, tt) the line was still 0.8 to 2.5 mV away at 10 us and reached 0.1 mV only at 19 to 24 us. The follower of the held-drain loop charges the line from the line diode's own loop instead.
