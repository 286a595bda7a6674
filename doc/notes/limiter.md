# limiter

## Stuck output at 0.75 and 1.2 GHz

At high frequency the mirror output had no defined centre, and the hv pMOS down-shift on DVDD was too weak to follow. An AVDD slicer centred by a 20 kohm rhigh feedback resistor, switched by EN, now follows the mirror, and the output goes through an hv nMOS and lv pMOS latch with CNT_EN in series on one side.

## Idle current after EN falls

The diode loads drifted up over microseconds after EN fell, and about 2 uA still flowed 5 ns later. Small pMOS now park both loads and the mirror output at AVDD while EN is low.

## Tail redrawn in the diode's finger

MT1 was one 60 um finger on a 2 um diode and carried about half its width ratio. It is now 31 fingers of 2 um at 0.5 um on VBN_LIM, whose diode runs 2.5 uA in one such finger, so it carries about 75 uA at tt as before, and the bench takes VBN_LIM from the bias block instead of its own diode. Every limiter row is met at the four corners on the schematic: no missed or extra edges, CLK at most 0.7 mV while CNT_EN is low, idle current 111, 92, 110 and 123 nA at tt, ss_cold, ss_hot and ff_cold, and an input load change of at most 0.0007 fF.

## Tail lengthened to 2 um

MT1 and its diode on VBN_LIM are now 2 um long (31 fingers of 2 um), so that the tail's current moves less with its drain level (bias notes). The limiter bench on the schematic with the bias block (run before the bias block's tap string got its final lengths, which do not touch VBN_LIM) met every row at the four corners: no missed or extra edges, CLK at most 0.75 mV while CNT_EN is low, idle current 111, 92, 110 and 123 nA at tt, ss_cold, ss_hot and ff_cold, and an input load change of at most 0.0008 fF.
