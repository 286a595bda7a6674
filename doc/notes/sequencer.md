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
