# pulse centre

## Antenna-current centre against the counted frequency

The controller trims the oscillator to a target count, and the antenna current of a 2.5 ns pulse is centred on a frequency that differs from the counted one by an amount that depends on the corner. With the resistor-loaded core, 0.75 mA tails and the sliced driver (trim bench, schematic with the core extracted from its layout, gain code 7, the target count TARGET2 = 358 trimmed at tt):

| corner | band, code found | oscillator in a window (MHz) | antenna-current centre (MHz) | ratio | peak (mA) |
|---|---|---|---|---|---|
| tt | 4, 9 | 717.5 | 742 to 746 | 1.037 | 5.36 to 5.66 |
| ss_cold | 1, 10 | 717.1 | 816 to 819 | 1.140 | 3.59 to 3.79 |
| ss_hot | 1, 23 | 717.7 | 863 to 871 | 1.205 | 2.56 to 2.90 |
| ff_cold | 10, 14 | 717.5 | 675 to 678 | 0.943 | 8.13 to 8.58 |

A probe of one pulse at tt showed the oscillator's own drain crossings a few percent slower than in a window, and the antenna current's zero crossings faster than the drains, so the shift comes from the driver's response to a short burst rather than from the oscillator. Where the driver steers least (ss_hot, 68 % of its tail at 0.45 V of pair overdrive) the shift is largest. The first cut had the opposite sign at tt (4.9 % below) with the diode-loaded core.

A single target count cannot hold the centre within 720 to 780 MHz at every corner while this ratio moves by 26 %. The centre_freq and selfcal rows stay pending with these figures. A driver pair that switches fully at the oscillator's swing (design review E3) is the first thing to try; it needs an oscillator drain that tolerates more than 36 um of gate.
