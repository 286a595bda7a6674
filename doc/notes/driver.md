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
