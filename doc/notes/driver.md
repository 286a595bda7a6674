# driver

## Tail current 42 % low

The first tail units had 10 um fingers against the 2 um bias diode, and narrow-width effects made them carry less than 2.5 uA/um. The units now use 2 um fingers.

## Floating mid-rail node

With DRV_EN low, the common-mode node MID had no DC path, so the operating point put it near 0 V and the first pulse ran with both outputs pulled down. A divider switched by DRV_EN now sets MID, and MID holds its charge between pulses. Whole-circuit benches add a 1 Tohm shunt on every node (rshunt) because the floating output network otherwise stops the operating point with NaN.

## Common-mode surge at ss_cold

At turn-on the sinking path, two mirror stages deep, lags the sources, which lifted the outputs to 1.65 V and left the pMOS sources 130 mV into triode. A wider pMOS LOAD switch, 500 ohm common-mode resistors, 3 pF on MID and a lower divider level brought the margin to 71 mV.

## Slow turn-off

After the tail switched off, the mirror gates floated and kept about 8 mA flowing for a nanosecond. Switches that pull the gates to the rails when DRV_EN falls stopped it and saved about 10 pJ a pulse.

## Mirror pole below 2 GHz

The hv pMOS fT at ss_hot is about 6 to 7 GHz at the overdrive that fits the headroom, and each pMOS diode node carries 1 + N + 2/3 gate areas plus junctions, so the pole sits at 1.34 GHz. A peaking resistor in the diode gate gave nothing and a gate-side LOAD switch lowered the pole to 0.6 GHz, so both were removed. At gain code 0 the mirrors run at an eighth of the current and the pole falls to 0.5 GHz. This is open.

## Slices with the tail units

The input pair and both mirrors are now cut into four slices (one, one, two and four tail units), each switched with its own tail units, so every diode node carries a load in proportion to its current. Before slicing, the driver bench at ss_hot gave 1.26 GHz at gain code 7 and 0.47 GHz at code 0. With the same sizes sliced (scratch netlist, not committed) it gave 1.26 GHz and 1.00 GHz. Code 0 stays about 10 % below code 7 because the output buses PA, PB, QA and QB and the LOAD switches are shared and keep the drains of every slice.

## Pair too narrow for the drain swing

The 36 um pair ran at an overdrive of 0.52 V at ss_hot, top gain, so it needed 0.88 V of drain swing (1.2 x sqrt(2) Vov) against 0.24 V in the fast band. At 60 um a unit (480 um a side at top gain) the overdrive is 0.137 V at ss_hot, which needs 0.23 V. The pair's drain junctions add about 13 % to each diode node, so the top-gain pole fell from 1.26 to 1.00 GHz at ss_hot. The wider gates also load the 1 kohm bench source, which now delivers 0.20 V peak to peak to the gates, and the pair steers 80 % of its tail at ss_hot (driver bench, ss_hot, xschem/driver.sch). The energy rose from 95 to 107 pJ at ss_hot and from 119 to 134 pJ at tt, mostly because the tail units now see more drain voltage and run nearer their nominal 335 uA.

## Mirror pole, three attempts

All at ss_hot on scratch netlists of the sliced driver, driver bench with the steered share added:

| Attempt | Change | pole_ghz | peak_ma | energy_pj |
|---|---|---|---|---|
| reference | 50 um pair a unit, N 2.25, copy 0.75 | 1.06 | 3.28 | 107.6 |
| 1 | pMOS mirrors at 1.33 times the current density | 1.19 | 2.80 | 107.0 |
| 2 | copy 0.5 with a sink ratio of 4.5 | 0.95 | 3.29 | 102.1 |
| 3 | N 1.67 with the tail 1.4 times wider and the pair widened to match | 1.34 | 2.49 | 131.2 |

A copy of 1.0 with a sink ratio of 2.33 left the pole at 1.00 GHz and added 8 % energy. Attempt 1 loses the pMOS headroom and the peak. Attempt 3 needs a wider pair, which takes more swing from the source, so steering falls to 55 %. Neither reaches 2 GHz. The hv pMOS reaches about 6 GHz of fT at ss_hot, and each diode node carries 1 + N + copy gate loads plus the pair's drain, so the pole stays near fT/5. The committed design keeps N at 2.33 and the copy at 0.67, gives 1.00 GHz at code 7 and 0.89 GHz at code 0 at ss_hot, and driver_pole stays open.

## Pair too wide for the resistor-loaded oscillator

With rppd loads the oscillator drains are R-loaded, and the 480 um pair stopped the oscillation (osc bench, tt, swing 0.004 V). On scratch netlists at tt, fastest band, the oscillator ran with 24 um a side at top gain (0.52 V swing) and 36 um (0.44 V), but decayed with 48 um (0.30 V at 10 ns and falling) and 60 um (0.10 V). The pair is now 4.5 um a unit, 36 um a side at top gain.

At 36 um and the old tail (335 uA a unit) the pair steered only 58 % of its tail at ss_hot from the 0.45 V swing, and the peak fell to 2.33 mA (driver bench, ss_hot). A lower tail current raises the share (61, 70, 82 and 91 % at 1, 0.8, 0.6 and 0.45 times the current, scratch pair at ss_hot), but a larger mirror ratio must then restore the output current, and the pole falls with 1 + N + copy. Scratch driver benches at ss_hot:

| Tail a unit | N | Copy | steer_pct | pole_ghz | peak_ma | energy_pj |
|---|---|---|---|---|---|---|
| 1.0 | 2.33 | 0.67 | 58 | 1.26 | 2.33 | 104.8 |
| 0.6 | 4 | 0.5 | 79 | 0.75 | 2.52 | 80.0 |
| 0.8 | 4 | 0.33 | 69 | 0.71 | 2.61 | 100.1 |
| 0.6 | 5 | 0.33 | 81 | 0.56 | 2.28 | 81.5 |
| 0.8 | 3 | 0.67 | 68 | 1.00 | 2.66 | 96.8 |

The last row is the committed design (tail units of 108 um, mirrors in 3 um fingers). None reaches 3 mA at ss_hot, because the pair's overdrive at a gate load the oscillator tolerates needs more swing than the oscillator gives.

The gates now sit at the oscillator's drain level (AVDD - 0.5 to 0.6 V), and the pair's drains at AVDD less the pMOS diode's Vsg, so the conducting side leaves saturation near each peak. The least Vds - Vdsat of slice 3 over the burst is printed as pair_sat_v. Only a lower pMOS current density raises the drains, which lowers the pole.

With the committed mirrors the osc bench still meets its rows at every corner, but its fastest band runs smaller than with the earlier mirrors and the same pair (0.29 to 0.30 V against 0.41 to 0.45 V). At tt it sags from 0.34 V (6 to 8 ns) to 0.28 V (28 to 30 ns), so whether it holds through a 250 ns window is open. The driver bench input still follows the 0.41 to 0.45 V swing, which overstates the steering in that band.

## Slice enables slower than the bit

The enables of slices 1 to 3 (a NAND of DRV_EN and the gain bit, then an 8/4 um inverter) drove 30, 60 and 120 um of tail switches, and at ss_hot the enable of slice 3 rose 0.5 to 0.8 ns after DRV_EN, so the driver's current came about 1.2 ns after OSC_EN. Each NAND and inverter is now sized for its load (inverters 12/4, 16/6 and 32/12 um), and slice 3 is on about 0.4 ns after DRV_EN at ss_hot (pulse notes, attempts on the sequence). The driver bench's rows are unchanged by this (ss_hot and ff_cold, schematic): peak 2.65 and 4.53 mA, pole 1.00 and 1.41 GHz, pole at code 0 0.89 and 1.19 GHz, steered share 67.5 and 64.5 %.

## Mid-rail node carried charge from one pulse to the next

MID had a DC path only through the switched divider, so with DRV_EN low it kept whatever the last pulse or window had left on it. Each bit lifts it, because the sourcing mirrors come on before the two-stage sinking path and the sinks stop first at turn-off. At tt MID rose from 0.89 V to about 1.19 V by the end of the bit and to about 1.44 V just after DRV_EN fell. In a scratch copy of the driver bench at tt (band 4, code 9, osc_core extracted, 100 ps maximum step, bits at 0, 100 ns and 1.1 us) the committed driver started its first bit with MID at 2.48 V from the operating point, the second at 1.83 V and the third at 1.75 V, and the two bits of the pair (one of each polarity) centred 0.9 % apart.

MID now has two DC paths. An idle divider of two rhigh resistors (RST and RSB, about 1.5 uA) holds it at the ratio of the switched divider while DRV_EN is low. A timer keeps the switched divider on for about 20 ns after DRV_EN falls, so that MID is back at its level before the next bit. Its 0.3 pF capacitor is charged while DRV_EN is high and discharged through 90 kohm of rhigh, and five inverters turn the slow ramp into the two switch gates. Earlier cuts drove the divider switches through two or three inverters, and the slow edge opened one switch well before the other, which pulled MID 17 to 45 mV towards a rail at the end of the hold (ss_cold). The switched divider is on whenever DRV_EN is high, so a 250 ns window with LOAD high holds MID at the same level.

The driver bench prints how far MID has moved for the second bit of a pair 100 ns apart (mid_pair_mv), how far the switched and idle levels differ (mid_window_mv) and the energy of the hold after a bit (mid_hold_pj). With the committed bias block and the first timer cut (two inverters, about 40 ns) MID started a pair within 2 mV at tt, and in the scratch run above the two bits of a pair then centred 0.02 % apart. The hold costs power, so the final timer is shorter. The power bench at tt (the bias block with its hold switches, the sequencer as it stood, osc_core extracted) gave 267 uW with the committed driver, 302 uW with a 30 ns hold and a 2 uA idle divider, and 291 uW with the final 20 ns hold and 1.5 uA, against the specification's 300 uW. With the final timer MID starts the second bit of a pair 25 to 97 mV above a bit from idle over the four corners (66 mV at ss_hot), where the 30 ns hold kept it within 5 to 47 mV. The design review (finding F1) gives centres of 755.3 and 757.2 MHz at ss_hot for MID at 0.8 and 1.2 V, so 66 mV moves a pulse centre by about 0.04 %.

The idle divider costs about 1.5 uA (4 uW at tt) and the hold 14 to 18 pJ a bit, about 17 uW at 1 MHz PRF at tt. The driver's idle current therefore rises from about 0.05 nA to 1.0 to 1.9 uA, which the project's row on the driver's idle current (at most 0.1 uA) does not allow.

## Driver bench driven by osc_core

The driver bench took its inputs from behavioural sources at the levels of an older oscillator, 0.41 to 0.45 V of differential swing at the pair gates. It now runs osc_core, extracted from its layout, with the bias block, tune_dac, the limiter as the oscillator's other load and the strobes of one bit, at the band and code that the trim bench's search found at each corner (4 and 9 at tt, 1 and 12 at ss_cold, 1 and 25 at ss_hot, 10 and 12 at ff_cold). A 250 ns window at these codes counts 710 to 714 MHz. The mirror pole is measured as before, from a 650 ohm source at the gates' running common mode, with the oscillator disconnected by resistors that the AC runs switch from 1 mohm to 1 Tohm.

| Figure | old bench, tt / ss_cold / ss_hot / ff_cold | new bench, tt / ss_cold / ss_hot / ff_cold |
|---|---|---|
| gate_pp_v | 0.44 / 0.41 / 0.45 / 0.43 | 0.68 / 0.59 / 0.60 / 0.75 |
| steer_pct | 67.2 / 66.6 / 67.5 / 64.5 | 96.0 / 95.8 / 88.4 / 98.9 |
| peak_ma | 3.60 / 2.94 / 2.66 / 4.53 | 6.33 / 5.09 / 4.23 / 8.55 |
| pole_ghz | 1.19 / 1.12 / 1.00 / 1.41 | 1.19 / 1.12 / 1.00 / 1.41 |
| energy_pj | 138.8 / 106.8 / 101.3 / 190.3 | 143.7 / 112.2 / 111.5 / 185.9 |
| source_sat_v | | 0.158 / 0.068 / 0.047 / 0.257 |
| bias_offset_mv | | 0.69 / 0.30 / 0.26 / 1.19 |

The old bench ran the committed driver and bias block. The new bench ran the driver with the mid-rail hold, the bias block with its hold switches on VBN_OSC and VBN_DRV, and the committed osc_core extracted from its layout (signoff sim, one run a corner). The gate swing and the steered share follow the oscillator's tail current, which the bias block sets.

With the oscillator's larger swing the sourcing mirror of slice 3 keeps less Vsd over its Vsdsat than the 71 mV that the old bench gave at ss_cold. Both dividers were set about 27 mV lower (RDB 10.5 um), which moved that margin at ss_cold from 45 to 50 mV and the sinking mirror's from 112 to 104 mV (driver bench, ss_cold, an earlier timer cut, committed bias block). The final driver keeps 48 mV at ss_cold and 36 mV at ss_hot with the committed bias block, and 68 and 47 mV with the reworked one, whose oscillator swings less (driver bench, schematic driver, osc_core extracted). The sinking mirror keeps 33 mV at ff_cold with the committed bias block.

## Held tail line moved by the tail drains

The tail units' gates sit on VBN_DRV, which the bias block holds on 30 pF while DRV_EN is high. In a bit the drains T0 to T3 follow the pair's common source through the closed unit switches, and each move of a drain reaches the held line through the units' gate-drain capacitance. A scratch copy of the driver bench (the top-gain bit, and a 60 ns window whose steady level stands in for the 250 ns mean) showed VBN_DRV following the slice 3 drain at about 7 mV per volt at tt, which is about 0.22 pF of gate-drain capacitance for the 864 um of tail width against 32 pF on the line. The copy estimated bias_offset_mv at 0.46 mV at tt and 0.98 mV at ff_cold, against 0.445 and 0.957 mV from the bench itself.

The triode exit is over about 0.4 ns after DRV_EN, and the first 0.2 ns of the averaged span adds only 0.014 mV at tt. The offset comes from the drain level instead. While the injection holds one oscillator drain down, the higher pair gate sits at about 1.74 V, against peaks of 2.1 V in steady oscillation. At tt the slice 3 drain therefore runs at about 0.45 V for the first nanosecond against a mean of 0.62 V over the window, and from OSC_EN to the end of the bit it stays 40 to 75 mV low on average while the swing builds. Each part of the bit adds the following to the bit mean, relative to the window's steady level (scratch copy, committed driver and bias block, osc_core extracted):

| Part of the bit, ns after DRV_EN | VBN_DRV at tt (mV) | slice 3 drain at tt (V) | VBN_DRV at ff_cold (mV) | slice 3 drain at ff_cold (V) |
|---|---|---|---|---|
| 0.3 to 0.5 | -0.014 | -0.010 | -0.022 | -0.008 |
| 0.5 to 1.1 | -0.235 | -0.032 | -0.568 | -0.071 |
| 1.1 to 1.6 | -0.114 | -0.017 | -0.204 | -0.027 |
| 1.6 to 2.5 | -0.098 | -0.015 | -0.185 | -0.025 |
| whole bit | -0.463 | -0.074 | -0.987 | -0.132 |

A cascode between each unit switch and its tail unit (30 um, gate held at 1.1 or 1.3 V by a stand-in source in the scratch netlist) kept the drains still and left 0.02 to 0.08 mV. It also put the tail drains at 0.25 to 0.41 V at ff_cold and 0.18 V at ss_hot, where they had run at 0.90 and 0.33 V, and the peak fell by 15 to 24 % at ff_cold and by 11 % at ss_hot. The trim bench's peak at ss_hot has about 9 % of margin, so the cascode was dropped.

A second attempt put two cap_cmim of 142 um (30 pF each, the size of the bias block's hold capacitor) on VBN inside the driver, so that the held line had about 92 pF and the drain kick shrank by about 2.9. In the scratch copy at ff_cold, 40 pF added gave 0.44 mV and 60 pF gave 0.35 mV. The driver bench before and after (signoff sim, one run a corner, bias block as committed, osc_core extracted):

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| bias_offset_mv | 0.445 / 0.157 | 0.082 / 0.030 | 0.012 / 0.005 | 0.957 / 0.343 |
| peak_ma | 6.48 / 6.26 | 5.23 / 5.09 | 4.41 / 4.31 | 8.62 / 8.16 |
| peak0_ma | 0.836 / 0.832 | 0.696 / 0.693 | 0.610 / 0.608 | 1.055 / 1.047 |
| span_db | 17.79 / 17.52 | 17.53 / 17.32 | 17.17 / 17.02 | 18.24 / 17.84 |
| min_step_db | 1.058 / 1.017 | 0.983 / 0.951 | 0.903 / 0.876 | 1.065 / 1.011 |
| pole_ghz | 1.19 / 1.19 | 1.06 / 1.06 | 1.00 / 1.00 | 1.34 / 1.34 |
| pole0_ghz | 1.00 / 1.00 | 0.945 / 0.945 | 0.893 / 0.893 | 1.19 / 1.19 |
| steer_pct | 99.26 / 99.51 | 99.42 / 99.57 | 95.60 / 96.07 | 99.89 / 99.95 |
| idle_ua | 1.4034 / 1.4043 | 1.0432 / 1.0434 | 1.1668 / 1.1684 | 1.8849 / 1.8875 |
| energy_pj | 142.3 / 136.5 | 110.9 / 107.5 | 110.1 / 107.5 | 184.3 / 173.0 |
| source_sat_v | 0.165 / 0.184 | 0.074 / 0.084 | 0.052 / 0.061 | 0.265 / 0.298 |
| sink_sat_v | 0.113 / 0.133 | 0.142 / 0.156 | 0.117 / 0.128 | 0.098 / 0.130 |
| mid_pair_mv | 67.1 / 64.9 | 25.1 / 24.5 | 66.1 / 65.0 | 97.2 / 92.5 |
| load_leak_pct | 0.111 / 0.112 | 0.131 / 0.132 | 0.120 / 0.121 | 0.098 / 0.099 |

Before the change the held line rose by 3.4 mV (ss_hot) to 7.6 mV (ff_cold) from idle into every bit and window, which ran the tails above their mirror current. With the larger capacitance that rise is about a third as large, so the peak falls by 2.1 % at ss_hot and 5.2 % at ff_cold, and the energy by 2.4 to 6.1 %. idle_ua rises by 0.2 to 2.6 nA because the smaller bit leaves MID 0.6 to 4.7 mV lower at the end of the run, so the idle divider draws slightly more there. The idle paths themselves are unchanged.

## Start-up of the held line

The bias block charges VBN_DRV from the 5 uA of its line, and the line then settles through the filter resistor and the diode with a time constant of about 1.2 us on 32 pF and 3.6 us on 92 pF. The added capacitance therefore lengthens the start-up about three times. A scratch power-up deck (bias block and idle driver, supplies ramped in 100 ns) gave the following, committed driver against the driver with 60 pF added:

| Figure | tt | ss_cold | ff_cold |
|---|---|---|---|
| VBN_DRV within 1 mV of its final level (us) | 10.2 / 29.1 | 12.0 / about 34 | 8.2 / 23.4 |
| VBN_DRV short of its final level at 10 us (mV) | 1.2 / 200 | 4.2 / 313 | 0.16 / 108 |
| VBN_DRV short of its final level at 20 us (mV) | 0.0004 / 13.7 | 0.004 / 35 | 0.0001 / 3.3 |

The ss_cold run had not settled by its end at 40 us, so its 34 us is extrapolated with the 3.9 us time constant of its last 6 us. The system bench releases RST_N at 10 us, and the calibration windows that follow run with the pair's tail on, so with this driver they would see a tail well below its running current. Either the wait before calibration (about 40 us at ss_cold) or the line's start-up current must change before this driver runs in the whole circuit, and the two capacitors add about 40,000 um2 of MIM. The driver is therefore kept without them, and driver.bias_offset_mv stays unmet at tt and ff_cold.

## Trim, osc and power benches with the larger hold capacitance

The smaller rise of the held line lowers the tail current in every pulse, so the trim bench was run at ss_hot before and after (signoff sim trim, osc_core extracted). The search found the same band and code (1 and 25) and the same oscillator frequency (706.2 MHz).

| Figure | before | after |
|---|---|---|
| fc_mhz | 745.6 to 757.2 | 739.1 to 752.0 |
| peak_ma | 3.257 to 3.386 | 3.219 to 3.346 |
| bw_mhz | 750.9 to 770.8 | 766.7 to 789.2 |
| tail_pct | 0.92 to 1.16 | 0.91 to 1.15 |
| peak_spread_db | 0.340 | 0.336 |

The antenna-current centre moves down by 5.3 to 6.5 MHz (about 0.8 %) against an unchanged oscillator. The cause has not been traced, since the driver bench's AC poles start from the same operating point in both cases and do not move. Every trim row is still met at ss_hot, but the offset between the counted oscillator and the pulse centre, which the target count of cal_ctrl absorbs, has changed by that much and would need reading again at every corner.

The osc bench, which loads the oscillator with this driver at top gain, hardly moved at ss_hot (signoff sim osc, osc_core extracted). Its least tail margin stayed at 0.080 V, the least swing_v went from 0.630 to 0.631 V, the least start_pct from 113.6 to 113.7 % and bias_offset_mv from 0.057 to 0.056 mV.

The power bench at tt gave 288.5 uW before and 283.2 uW after (signoff sim power, osc_core extracted). It starts from an operating point, so the longer start-up of the held line does not show there.

## VBN_DRV held on 110 pF

The bias block now holds VBN_DRV on about 110 pF, and its held-drain loop charges the line after power-up within 11 us at ss_cold (bias notes). The driver bench on this tree (signoff sim driver, osc_core extracted, every other block from its schematic), against the clean-clone CI figures with 30 pF and the old bias block:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| bias_offset_mv | 0.445 / 0.170 | 0.082 / 0.028 | 0.012 / 0.014 | 0.957 / 0.355 |
| peak_ma | 6.48 / 6.35 | 5.23 / 5.84 | 4.41 / 4.83 | 8.62 / 7.52 |
| pole_ghz | 1.19 / 1.19 | 1.06 / 1.19 | 1.00 / 1.06 | 1.34 / 1.34 |
| steer_pct | 99.26 / 98.22 | 99.42 / 98.37 | 95.60 / 92.36 | 99.89 / 99.71 |
| source_sat_v | 0.165 / 0.166 | 0.074 / 0.019 | 0.052 / 0.005 | 0.265 / 0.334 |

driver_bias_offset is met at every corner. The tail units now run their design current at every corner (about 270 uA, against 247 uA at the slow corners and 302 uA at ff_cold before), so the peak rose at the slow corners and fell at ff_cold. The sourcing mirror of slice 3 then keeps only 19 mV (ss_cold) and 5 mV (ss_hot) of Vsd over its Vsdsat. No row holds that margin, and the peak and gain rows are met, but the mirror is at the edge of saturation at the slow corners.
