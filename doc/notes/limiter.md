# limiter

## Stuck output at 0.75 and 1.2 GHz

At high frequency the mirror output had no defined centre, and the hv pMOS down-shift on DVDD was too weak to follow. An AVDD slicer centred by a 20 kohm rhigh feedback resistor, switched by EN, now follows the mirror, and the output goes through an hv nMOS and lv pMOS latch with CNT_EN in series on one side.

## Idle current after EN falls

The diode loads drifted up over microseconds after EN fell, and about 2 uA still flowed 5 ns later. Small pMOS now park both loads and the mirror output at AVDD while EN is low.
