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

## Where the shift arises: one pulse at tt and at ss_hot

A copy of the trim bench's pulse deck (middle antenna, 4.5 pF and 6 nH, gain code 7, the band and code that the search found: 4 and 9 at tt, 1 and 23 at ss_hot, schematic with the core extracted from its layout) was run with the strobes, the drains and both antenna branches saved.

- The antenna's series branch and the driver's whole output current give the same centre (867 and 866 MHz at ss_hot), so the antenna network does not move it.
- The first drain lobe is long: INJ_P holds the drains from 0.4 ns before OSC_EN, and the lobe lasts 1.1 ns at tt and 1.0 ns at ss_hot, against half-periods of 0.70 ns after it.
- DRV_EN rises with OSC_EN, but the driver's mirrors start from AVDD and its output current comes 0.7 ns later at tt and 1.0 ns later at ss_hot. At tt the antenna carries most of the long first lobe; at ss_hot it carries almost none of it (14 uA), and the pulse is one and a half shorter lobes, whose spectrum sits higher. At ff_cold, where the driver is fastest, it carries all of it and the centre is lowest (0.94 of the counted frequency).

So the ratio follows the driver's turn-on delay against the oscillator's long first lobe, not the oscillator's running frequency.

## What-if runs on the sequence (not in the product)

The same deck, with behavioural stand-ins in an experiment copy of hinpulse_tx (not committed, since the product allows no ideal element between its blocks), at tt and ss_hot:

| Run | Change (experiment copy only) | Centre tt (MHz) | Centre ss_hot (MHz) | ss_hot / tt | Peak ss_hot (mA) |
|---|---|---|---|---|---|
| as built | none | 744 | 867 | 1.165 | 2.84 |
| 1 | driver enabled from the level-shifted bit, so its mirrors have settled by the first lobe | 531 | 643 | 1.21 | 3.77 |
| 2 | injection cut off as OSC_EN rises, so the first lobe is not held | 808 | 891 | 1.10 | 2.61 |
| 3 | both | 555 | 561 | 1.01 | 3.56 |

Run 3 removes the corner spread, but the driver then passes the injected step before OSC_EN, a baseband lobe that puts the lower -10 dB point near 80 MHz and the centre at 0.77 of the oscillator frequency. The next step for the product is run 3 with a smaller injection, one that only seeds the polarity, so that the antenna carries the oscillator's own cycles from a driver that is already on; the polarity row (ten samples at every corner) then bounds how small the seed can be. None of this is built yet: centre_freq, selfcal and peak_current stay on the pending list, with these runs recorded as analysis rather than as attempts on the product.

## Centre by gain code at tt

Same deck at tt, band 4 and code 9, middle antenna:

| Gain code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| centre (MHz) | 672 | 727 | 734 | 741 | 738 | 741 | 741 | 744 |
| peak (mA) | 0.75 | 1.42 | 2.14 | 2.80 | 3.47 | 4.13 | 4.87 | 5.36 to 5.66 (trim bench) |

Codes 2 to 7 lie within 1.4 %; codes 0 and 1 fall 9.7 % and 2.3 % below code 7. The design review (E4) asks cal_ctrl to read GAIN and keep a target count for each code when the offset differs by more than 0.5 %; that is not built yet (pending row gain_target). A table trimmed at tt alone would not hold the other corners, where the gain-0 centre is 812 MHz at ss_cold, 844 at ss_hot and 628 at ff_cold against 816 to 819, 863 to 871 and 675 to 678 at code 7.
