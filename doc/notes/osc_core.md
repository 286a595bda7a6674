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
