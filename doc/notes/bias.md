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

IBIAS runs into a 2 um x 4 um diode of two fingers (8 um2). One copy of the same size feeds a pMOS diode of four 2 um x 2 um fingers, and pMOS copies in the same finger feed one nMOS diode for each line, drawn in the finger width and length of the devices it drives. The long reference and pMOS devices keep the chain within about 3 % at every corner, although the copy's drain sits at the pMOS gate.

| Line | Line diode | Diode current | Design current of the outputs |
|---|---|---|---|
| VBN_OSC | one 10 um x 0.5 um finger, as M5 and M6 | 20 uA | 600 uA in each tail (30 fingers) |
| VBN_DRV | one 2 um x 0.5 um finger, as the tail units | 5 uA | 270 uA in each unit (54 fingers), 2.16 mA at top gain |
| VBN_DLY | one 2 um x 0.5 um finger | 2.5 uA | 2.5 uA a finger: MD3 100, MD10 70, MH3 25, MC3 and MC10 7.5 uA |
| VBN_LIM | one 2 um x 0.5 um finger | 2.5 uA | 77.5 uA in MT1 (31 fingers) |

By design the block draws 40 uA from AVDD, IBIAS included (5 uA reference, 5 uA into the pMOS diode and 30 uA into the four line diodes). The bias bench measures 40.5 uA at tt, about 101 uW against 12.5 uW before.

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

While idle the tails sit in triode with their drains at 0 V, and when OSC_EN or DRV_EN rises they release their channel charge onto the gate line, which recovered through the filter over about 230 ns. Each of VBN_OSC and VBN_DRV now has a hold switch between its filter resistor and the port, opened while the strobe is high, with 30 pF on the held side. The switch is a transmission gate: its nMOS takes the inverted strobe from an inverter in the block, and its pMOS takes the strobe itself, which keeps the held line defined in an operating point while the strobe is low (with an nMOS alone the osc bench's operating point failed at tt, extracted core). A 1 Mohm rhigh across each switch defines the held line in an operating point with the strobe high, as in the driver bench's AC run. By estimate it moves the held line by about 0.04 mV on average over a 250 ns window (a 7 mV kick across 1 Mohm into 30 pF).

With 20 pF the osc bench (tt, extracted core) gave VBN_OSC 0.7385 V over a 250 ns window and 0.7382 V over a pulse, an offset of 0.37 mV against the specification's 0.4 mV. A trace of the held line in the same run showed a kick of 7.3 mV, of which 1.9 mV arrives between 0.3 ns and 2 ns after OSC_EN while the tails leave triode, and the pulse mean holds that rise. The capacitors were raised to 30 pF (142 um square), and the same bench then gave 0.7363 V over the window, 0.7360 V over the pulse and an offset of 0.27 mV (tt, extracted core). The other corners have not been run.

## Mirror error at the running drain levels

The bias bench (benches/bias.sp) sets copies of every output device on its line and prints two figures. ratio_err_pct puts each drain at the level it runs at in its block bench at that corner (tails at their mean over a cycle, driver units at their mean over a burst at top gain, sequencer sources as their starved node crosses mid-rail, the limiter tail while it counts). The levels were read from copies of the osc, driver, sequencer and limiter benches on the schematics of this tree at each corner, and the bench keeps them as constants, so they need reading again when a block changes. match_err_pct puts each drain at its line diode's own level, so it holds only the finger and chain errors. Runs on the schematic, `signoff sim` of the bench at each corner:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| match_err_pct (drains at the diode level) | 1.56 | 0.82 | 0.96 | 2.74 |
| ratio_err_pct (drains at the running level) | 20.8 | 13.2 | 11.4 | 31.7 |
| osc tail at its running level, error (%) | 5.4 | -3.5 | -5.0 | 17.4 |
| driver unit, error (%) | 0.9 | -8.1 | -8.9 | 12.1 |
| MD3, error (%) | 3.1 | -6.8 | -7.0 | 14.8 |
| MC3 and MC10, error (%) | 20.8 | 13.2 | 11.4 | 31.7 |
| MT1, error (%) | -4.2 | -10.1 | -7.6 | 0.7 |
| block supply current, IBIAS included (uA) | 41.8 | 41.5 | 41.5 | 42.1 |

The finger error that the repair aimed at is gone (under 3 % at every corner). What remains at the running levels is the output conductance of the 0.5 um hv nMOS, about 35 % a volt, against drains that sit from 0.4 V below to 0.7 V above their diode: the oscillator tails run at 0.54 V at ss_hot and 1.17 V at ff_cold (AVDD less about 1.6 V), and the sequencer's CNT_EN sources at 1.1 to 1.4 V. The project's 5 % at the running levels needs a diode whose drain follows its outputs, or a longer channel, and stays open.

## Tail current for the pulse centre

With the VBN_OSC diode at 16.25 uA (487.5 uA a tail), the trim bench centred the antenna current at 803.6 to 806.0 MHz at ss_hot, against 737 to 753 MHz before the repair, and the peak fell to 2.59 mA (signoff sim trim, extracted core). The old tails had run more current in a pulse than their steady value, since the kick lifted VBN_OSC by 23 mV for most of a 2.5 ns bit, and at ss_hot the narrow-width effect had given them their largest share (505 uA steady). With the gate line held, a pulse runs the steady current, so the first lobe and the driver's share of it changed. Two further sizings were run, with the VBN_DRV diode cut to one finger at 5 uA to keep the block's current:

| VBN_OSC diode | tail (design) | centre at ss_hot (MHz) | peak at ss_hot (mA) | tail margin at ss_hot (V) |
|---|---|---|---|---|
| 16.25 uA | 487.5 uA | 803.6 to 806.0 | 2.59 to 2.68 | 0.172 |
| 21.25 uA | 637.5 uA | 734.0 to 745.6 | 3.39 to 3.53 | 0.0496 |
| 20 uA | 600 uA | see the trim figures in the README | | 0.080 |

At 21.25 uA the tail margin fell below the 50 mV row at ss_hot, so the diode runs at 20 uA (16 pMOS fingers). The osc bench then gives tail margins of 0.080 V at ss_hot and 0.105 V at ss_cold (signoff sim osc, extracted core), and the power bench 288.5 uW at tt.

## Held diode drains, drawn and taken out

A bias block whose line diodes keep their drains at the outputs' running level was drawn and measured (commit 40843c7, taken out in the commit after it). On VBN_OSC, VBN_DRV and VBN_DLY each pMOS copy feeds its nMOS diode through a cascode, and a 1 um x 2 um source follower takes the cascode's drain back to the nMOS gate. The cascode gates sit on taps of an rppd string from AVDD (790 um in all, 2.5 uA from a copy of the reference diode), so that the diode drains move with AVDD and process as the outputs' drains do (0.84, 0.51, 0.52 and 1.17 V for the tails at tt, ss_cold, ss_hot and ff_cold). The sequencer sources and their diode were drawn at 1 um, the limiter tail and its diode at 1.5 um with C4 at 100 um square, and the VBN_OSC diode at 18.75 uA (tails at 562.5 uA), since an accurate 600 uA took the tail margin at ss_hot to 0.048 V. The follower loops settled a 5 % step of IBIAS in about 60 ns without overshoot.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ratio_err_pct, as built before (%) | 20.8 | 14.0 | 13.3 | 31.7 |
| ratio_err_pct, held drains (%) | 3.08 | 4.67 | 4.41 | 2.36 |
| osc tail margin (V) | 0.185 | 0.095 | 0.081 | 0.320 |
| osc drain swing (V) | 0.59 | 0.67 | 0.62 | 0.54 |
| held VBN_DRV offset (mV) | 0.577 | 0.084 | 0.040 | 1.198 |
| driver share steered (%) | 97.7 | 98.3 | 92.4 | 99.4 |
| trim centre (MHz) | not run | not run | 723.4 to 737.3 | 720.4 to 722.6 |
| block supply current (uA) | 42.5 | 42.0 | 42.2 | 43.0 |

The runs were signoff sim of each bench on that tree, with the injection gates as they were before (osc_core extracted). Every row met that had been met, the power bench gave 295.1 uW at tt, and the bias row was met at every corner. The trim centre fell by about 20 MHz at ss_hot and 13 MHz at ff_cold, to 0.4 MHz above the 720 MHz limit at ff_cold, and the redrawn injection gates lower the ff_cold centre by about another 0.7 % (pulse notes). The block was therefore not combined with them: together they need cal_ctrl's target count retrimmed and the trim, gain and system benches run at every corner, which has not been done. The osc swing at tt and ff_cold and the VBN_DRV offset, already unmet, also got worse with the lower tail current there.
