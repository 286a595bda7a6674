# osc_core

## No sustained oscillation with a small timing capacitor

The first sizing (pair 40 um, loads 10 um, 0.5 mA tails, 0.1 pF differential) oscillated for a few cycles after the injection and then died away. The drain node carries the other side's pair gate, the loads, the driver and the limiter, about 200 fF, and the start condition needs 2C(gm0 - gL) above gm' Cd. The varactors now make up most of the timing capacitance, the pair sits near weak inversion (12 uA/um) and the loads in strong inversion (90 uA/um), so gm0 is about three times gL.

## Headroom of the hv stack at the slow corner

Load, pair, series switch and tail are four hv nMOS in series, and the load and pair carry body effect. At ss and 2.25 V the tail sources sit 50 to 100 mV from ground during the cycle, well inside triode, so the tail current falls and the fast bands stop oscillating at ss_hot. Wider loads relieve the headroom but lose the start margin. This is open, and the corner rows that depend on it are on the pending list.

## Varactor tuning lost at 750 MHz

The pMOS varactors were first drawn with 1 and 5 um fingers. An AC run of the kit's model shows that their accumulation-side capacitance, which is the only side the well bias allows, no longer follows the gate at 1 GHz with narrow fingers (C at Vgb 0 to 0.9 V went from 59 to 54 fF for 120 um of 1 um fingers). With 20 um fingers the same sweep gives 133 to 193 fF. The varactors now use 20 um fingers, but the fine span in each band is still only 1.06 to 1.08 at tt, short of the 1.20 in the plan. The band steps were cut to fit inside it.

## Antenna spectrum centred far below the oscillator

With a 1 um injection device the antenna current of a 2.5 ns bit had its -10 dB centre at 541 MHz and a bandwidth of 950 MHz while the oscillator ran near 800 MHz. The source nodes start at AVDD, and the 0.7 mA tails needed most of a nanosecond to pull them down by 2 V, so the first half-cycle was stretched and the pulse carried a large low-frequency lobe. The injection now pulls both source nodes down during the nanosecond before OSC_EN (10 um on the chosen side, 8 um on the other), so the common mode has dropped when the tails switch on and the first half-cycle has its normal length.
