# osc_core

## No sustained oscillation with a small timing capacitor

The first sizing (pair 40 um, loads 10 um, 0.5 mA tails, 0.1 pF differential) oscillated for a few cycles after the injection and then died away. The drain node carries the other side's pair gate, the loads, the driver and the limiter, about 200 fF, and the start condition needs 2C(gm0 - gL) above gm' Cd. The varactors now make up most of the timing capacitance, the pair sits near weak inversion (12 uA/um) and the loads in strong inversion (90 uA/um), so gm0 is about three times gL.

## Headroom of the hv stack at the slow corner

Load, pair, series switch and tail are four hv nMOS in series, and the load and pair carry body effect. At ss and 2.25 V the hv nMOS threshold is 0.75 to 0.8 V even at the shortest length (1 um adds about 0.15 V), and the load's body effect adds about 0.2 V, so the source nodes sit at AVDD less a load Vgs at twice the tail current less a pair threshold. With both sides on at ss_hot the drains sat at 0.92 V, the sources at 0.07 V and the tails at 0.26 of their current.

Regeneration needs the pair's negative conductance above the loss at the timing node, and the source-degenerated pair gives at most about the admittance of the timing capacitance, while the frequency is I/(4 C dV) with dV near the load overdrive. A small timing capacitance therefore lets the cycle decay into a small sine, and a large one lowers the frequency and pulls the tails into triode. Four attempts at ss_hot (osc bench, schematic) failed to give a sustained cycle with the tails 50 mV out of triode:

| attempt | change | result at ss_hot |
|---|---|---|
| 1 | tail current 0.2 to 0.5 mA with a smaller timing capacitor and varactor | decays, or the tails sit in triode |
| 2 | wider loads (30 um) and pair (100 to 160 um) | balanced, both sides on, no oscillation |
| 3 | loads in an isolated p-well with body on source (simulation only), tails 0.4 to 0.6 mA, loads 8 to 16 um, pair 100 to 160 um, timing capacitor 3 to 10 um | decays with the drains at 1.1 to 1.2 V, or the sources fall below 0.1 V |
| 4 | 60 uA drain bleed sinks with the isolated loads | decays at 705 MHz, tail margin 0.04 V; the bleed also stops the oscillation at tt |

The isolated p-well was tried in simulation only. No two-device test cell was drawn or extracted, and the design does not use one.

## Resistor loads

The fix was to give up the diode loads. The loads are now rppd resistors R2 and R3 (6 um by 14 um, about 630 ohm), fed from AVDD through a shared common-mode resistor R4 (12 um by 11.5 um, about 260 ohm). The drain level no longer depends on a threshold with body effect, so the source nodes sit near AVDD less R4's drop, less a pair Vgs. The frequency of a resistor-loaded source-coupled multivibrator is close to 1/(8 R C), so it follows the rppd and MIM corners rather than the hv threshold, and the sixteen bands cover that spread. The swing is close to 2 I R. With 0.55 mA tails the fastest band swung only 0.29 to 0.30 V with the driver attached, so the tails were raised to 0.75 mA (M5 and M6, 300 um), which raises the swing without moving the frequency; the osc bench then gives 0.62 to 0.87 V peak to peak single-ended at every corner.

R4 carries the constant sum of both tails, so it moves the common mode and not the cycle. It keeps the driver pair's gates low enough for that pair to stay in saturation. Without R4 the drains sat within 0.3 V of AVDD.

With the loads alone (osc bench on the drawn and extracted core, before R4 and with the driver as first sliced), every corner started and ran, with tail margins of 0.65 V (tt), 0.44 V (ss_hot), 0.54 V (ss_cold) and 0.82 V (ff_cold) and well minima of 0.18 V or more.

## Driver input load on the drain

The first sliced driver had a 480 um input pair a side (about 0.45 pF on each drain). With the R-loaded drain that pole stopped the cycle, and the oscillator settled balanced at every corner (osc bench, swing 4 mV at tt). With the earlier 36 um pair the same core ran at tt with drains between 1.61 and 2.24 V. The driver pair is sized against the drain load for that reason.

## Injection pre-drop to the running level

Pulling both source nodes to ground before OSC_EN left the well, which follows their common mode through the varactors, 0.3 V below ground after the strobe. The chosen side is now pulled to VSS and the other side to a diode clamp (M30 and M31, about 0.7 V), so the common mode stops near the running level. The start is stronger (0.7 V differential 0.7 ns after OSC_EN at tt) and the well minimum at tt rose to -0.16 V.

## Sixteen bands

Four bands and a fine span of 1.06 covered 687 to 853 MHz at tt. The capacitor bank is now four binary groups (1, 2, 4 and 8 units of 4.4 um by 4.4 um MIM, each with its own switch), about 2.7 % of the base capacitance a unit. With 3.8 um units (2.0 % a unit, bands bench at tt) the search at ff_cold clamped at band 15, so the units were enlarged and the loads lengthened by 8 % to move the whole range down. The search then lands at band 4 at tt, band 1 at ss_cold and ss_hot and band 10 at ff_cold (trim bench). At ss_hot the fine span shrinks to 1.024, below the band unit, so neighbouring bands leave gaps of up to 0.7 fine steps (row band_overlap).

## Varactor tuning lost at 750 MHz

The pMOS varactors were first drawn with 1 and 5 um fingers. An AC run of the kit's model shows that their accumulation-side capacitance, which is the only side the well bias allows, no longer follows the gate at 1 GHz with narrow fingers (C at Vgb 0 to 0.9 V went from 59 to 54 fF for 120 um of 1 um fingers). With 20 um fingers the same sweep gives 133 to 193 fF. The varactors now use 20 um fingers, but the fine span in each band is still only 1.06 to 1.08 at tt, short of the 1.20 in the plan. The band steps were cut to fit inside it.

## Antenna spectrum centred far below the oscillator

With a 1 um injection device the antenna current of a 2.5 ns bit had its -10 dB centre at 541 MHz and a bandwidth of 950 MHz while the oscillator ran near 800 MHz. The source nodes start at AVDD, and the 0.7 mA tails needed most of a nanosecond to pull them down by 2 V, so the first half-cycle was stretched and the pulse carried a large low-frequency lobe. The injection now pulls both source nodes down during the nanosecond before OSC_EN (10 um on the chosen side, 8 um on the other), so the common mode has dropped when the tails switch on and the first half-cycle has its normal length.

## Pre-drop too weak for the time it has

Once the sequencer released HOLD before OSC_EN (sequencer notes), the pre-drop had 0.25 to 0.45 ns between HOLD and OSC_EN, and the 8 um devices M24 and M25 with the 20 um clamps M30 and M31 left the other source node at 1.57 V when the tails started at ss_hot, against a running level near 0.75 V. The first lobe then lasted 0.85 to 0.95 ns against half-periods of 0.69 ns, and the driver, on at different points of that lobe by corner, moved the pulse centre against the counted frequency (pulse notes). Pulse runs on the extracted core with only these widths changed in a scratch copy (middle antenna, four corners) gave:

| Pre-drop (um) | Clamp (um) | Centre tt | ss_cold | ss_hot | ff_cold | Spread |
|---|---|---|---|---|---|---|
| 8 | 20 | 758 | 777 | 799 | 699 | 1.143 |
| 10 | 40 | 764 | 779 | 773 | 710 | 1.098 |
| 10 | 80 | 768 | 780 | 762 | 716 | 1.091 |
| 24 | 40 | 768 | 778 | 758 | 719 | 1.083 |
| 40 | 40 | 768 | 776 | 750 | 722 | 1.076 |
| 40 | 80 | 773 | 778 | 746 | 729 | 1.068 |
| 40 | 120 | 775 | 779 | 743 | 732 | 1.066 |
| 60 | 80 | 769 | 775 | 746 | 729 | 1.065 |
| 20 (and M15, M16 at 20) | 40 | 727 | 772 | 805 | 662 | 1.216 |

Widening the devices that pull the chosen side to VSS (last row) makes it worse, since they deepen the first lobe. M24 and M25 are now 40 um in four 10 um fingers, as tall as M15 and M16 so that they share the injection row, and the clamps 80 um in eight fingers. In these pulse runs the well stayed above 0.2 V. The osc bench, which starts from idle with VTUNE at both ends of its window, gives a lower well with the wider clamps: -0.166 V at ff_cold (against 0.01 V before), -0.031 V at tt, 0.051 V at ss_cold and 0.057 V at ss_hot, all above the -0.2 V limit (signoff sim osc at each corner, extracted core).

At the crossing of ff MOS, 2.75 V, 0 C and wcs passives (make crossings, schematic of osc_core) the osc bench gives a well minimum of -0.235 V with the 80 um clamps, below the -0.2 V limit; before the change it was met there. A clamp of 40 um (spread 1.076 in the table above) would raise the common mode; it was not tried at that crossing. The case stands in the crossings row of the pending list.

## Clamp nodes charged from one pulse to the next

The clamp nodes CLP and CLN of the pre-drop had no discharge path. Each injection and each calibration window left them charged, and they decayed over microseconds, so a pulse after a window or after another pulse started from a different pre-drop than a pulse from idle (design review, F1). No strobe is high while the core is idle, so a reset switch would have needed an inverter of its own. Each node now has an rhigh resistor to VSS instead, R5 and R6 (0.5 um by 7 um, about 20 kohm). During the injection the clamp node peaks at 0.95 V at ss_hot, so a resistor carries under 50 uA for a few hundred picoseconds.

Two + pulses 100 ns apart, from idle, with the pulse strobes of the sequencer and LOAD low, were run at ss_hot on the extracted core (band 0, code 31), once as drawn and once with R5 and R6 taken out of the extracted netlist:

| | CLP before pulse 1 | CLP before pulse 2 | first drain crossing after OSC_EN, pulse 1 and 2 | fourth crossing, pulse 1 and 2 |
|---|---|---|---|---|
| without R5 and R6 | 18.5 mV | 346 mV | 742.2 and 755.7 ps | 2718.8 and 2726.5 ps |
| with R5 and R6 | 0.2 uV | 0.2 uV | 736.0 and 735.8 ps | 2715.8 and 2716.0 ps |

With the resistors CLP is back under 10 mV 11 ns after the injection ends, and the two pulses are alike to 0.2 ps.

R5 and R6 are drawn mirrored in the middle of the injection row, between the two clamps, each with its clamp head to the clamp rail on second metal and its other head to its own and the row's ties. DRC is clean and LVS matches (signoff/osc_core.toml). The extraction has 243 devices against 241 before: 205 MOS fingers, 32 MIM capacitors and 6 resistors.

## Options lost at reset in the osc bench

The osc bench set its integration method, reltol and rshunt with `option` in the control block and then ran each case after `reset`, which drops options set that way. Every case therefore solved its operating point without them. With the held bias line the operating point after `reset` at tt then failed through gmin stepping, source stepping and ngspice's transient fallback, while the same `op` before `reset` converged. The options now stand on a `.option` line of the deck. In the final runs at ss_cold and ss_hot all six operating points of the bench converged by dynamic gmin stepping, with no transient fallback. rshunt is 1e12 rather than 1e9, which had pulled the rhigh-fed well low.

## Running swing once the bias line is held

With the first bias block, the tails' release kicked VBN_OSC up by about 19 mV when OSC_EN rose, and the kick lasted through the 20 ns cases of the osc bench, so their running swing was taken at a raised tail current. With the bias block's hold switch in, VBN_OSC averaged over 10 to 20 ns fell from 0.749 to 0.736 V at tt, and the fastest band's swing fell from 0.687 to 0.570 V (old bench deck, extracted core, only the bias block exchanged). The 20 fF wire loads on the drains, which the bench now carries as the whole circuit does, take another 0.03 V. The swing row (0.76 V) is further away than before, and start_pct rises accordingly, because its denominator is the running amplitude.

## Osc bench

The bench now follows the sequencer's strobes instead of a 1 ns pre-drop: HOLD, WELL_HOLD, DRV_EN and the injection start 0.23 to 0.35 ns before OSC_EN, the injection ends 0.1 ns after it and CNT_EN rises 2.05 ns after it (sequencer schematic at tt, calibration window). The limiter is enabled by OSC_EN as in the whole circuit. Case 0 is a whole 250 ns calibration window from idle at the fastest band and code 31, where the swing is smallest, followed by a 2.5 ns pulse from idle with the pulse strobes and LOAD low at the same band and code. Cases 1 to 3 are 20 ns windows at the other polarity and the slowest band.

| Figure | Meaning |
|---|---|
| hold_pct | differential amplitude over the last 10 ns of the window, against the largest over 10 to 20 ns |
| bias_offset_mv | mean of VBN_OSC from 0.3 ns after OSC_EN to the end of the 2.5 ns bit, against its mean over the window from the same point, magnitude |

The window and the 20 ns cases run at a 10 ps maximum step, the pulse at 5 ps. Against 5 ps the 10 ps step moved the start amplitude by 0.14 % at tt and by 0.57 % at ff_cold (fastest band), and the tail and well minima by at most 1.4 mV at ff_cold (20 ns runs of cases 0 and 2, extracted core), while it halves the bench's CPU time.

Figures of the bench with R5 and R6 in the drawn core (signoff sim osc at each corner, osc_core extracted, the bias block's schematic with its hold switches, IBIAS 5 uA); where a figure comes from several cases, its range is given:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| amp_v (V) | 1.026 to 1.036 | 0.875 to 0.880 | 0.802 to 0.811 | 1.175 to 1.195 |
| start_pct (%) | 163.6 to 197.4 | 141.1 to 165.4 | 127.8 to 169.8 | 185.6 to 218.3 |
| hold_pct (%) | 99.98 | 99.99 | 99.97 | 99.97 |
| swing_v (V) | 0.526 to 0.683 | 0.540 to 0.681 | 0.481 to 0.670 | 0.546 to 0.695 |
| tail_margin_v (V) | 0.226 to 0.544 | 0.201 to 0.326 | 0.172 to 0.286 | 0.320 to 0.786 |
| well_min_v, lowest (V) | -0.045 | 0.030 | 0.059 | -0.120 |
| tail_vdsat_v (V) | 0.147 | 0.138 | 0.163 | 0.137 |
| bias_offset_mv (mV) | 0.27 | 0.12 | 0.11 | 0.42 |
| CPU time (min) | 4.9 | 5.6 | 5.2 | 5.6 |

The oscillator starts and holds its amplitude through the window at every corner, and the well stays above -0.2 V. The running swing misses 0.76 V at every corner, by most at the fastest band.
