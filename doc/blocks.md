# Blocks and their ports

Every leaf is an xschem schematic in xschem/, netlisted by `make netlists` into build/xschem/NAME.spice as a subcircuit whose ports are in the order given here. hinpulse_tx.spice and hinpulse.spice in spice/ connect them.

Analog blocks use sg13_hv MOS on AVDD (2.25 to 2.75 V). The divider and the logic side of the limiter and level_up use sg13_lv MOS on DVDD (1.08 to 1.32 V). VSS is the one ground and substrate tie.

## Port order

| Block | Ports |
|---|---|
| bias | IBIAS OSC_EN DRV_EN VBN_OSC VBN_DRV VBN_DLY VBN_LIM AVDD VSS |
| level_up | A Y Y_N DVDD AVDD VSS |
| sequencer | DIN POL CAL TX_EN VBN_DLY OSC_EN HOLD EQ INJ_P INJ_N WELL_HOLD DRV_EN LOAD CNT_EN AVDD VSS |
| osc_core | OSC_EN HOLD EQ INJ_P INJ_N WELL_HOLD BAND3 BAND2 BAND1 BAND0 VTUNE VBN OUTP OUTN AVDD VSS |
| tune_dac | CODE4 CODE3 CODE2 CODE1 CODE0 CODE4_N CODE3_N CODE2_N CODE1_N CODE0_N VTUNE AVDD VSS |
| driver | INP INN DRV_EN LOAD G2 G1 G0 VBN ANTP ANTN AVDD VSS |
| limiter | INP INN EN CNT_EN VBN CLK AVDD DVDD VSS |
| divider | CLK RST Q3 Q2 Q1 Q0 DVDD VSS |
| cal_ctrl | REFCLK RST_N Q[3:0] BAND[3:0] CODE[4:0] CAL_RUN DIV_RST TX_EN CAL_DONE |

## Bias lines

IBIAS (5 uA) flows into a diode-connected sg13_hv_nmos of two 2 um x 4 um fingers (8 um2) in bias. A copy of the same size feeds a pMOS diode, and pMOS copies in its finger width feed one nMOS diode for each VBN line, drawn in the finger width and length of the devices that the line drives. Each line's diode is filtered by an rppd and a cap_cmim, so no line carries current. A block makes its current with sg13_hv_nmos of L = 0.5 um in the finger width of its line's diode, and switches it with a series device.

| Line | Diode | Diode current | Outputs |
|---|---|---|---|
| VBN_OSC | one 10 um finger | 20 uA | osc_core M5 and M6, 30 fingers each, 600 uA |
| VBN_DRV | one 2 um finger | 5 uA | driver tail units, 54 fingers each, 270 uA |
| VBN_DLY | one 2 um finger | 2.5 uA | sequencer sources, 2.5 uA a finger |
| VBN_LIM | one 2 um finger | 2.5 uA | limiter tail, 31 fingers, 77.5 uA |

VBN_OSC and VBN_DRV are held through each burst: a transmission gate between the filter and the port opens while OSC_EN (or DRV_EN) is high, and the decoupling capacitor (40 pF and 110 pF) sits on the port's side, so the charge that the tails release as they leave triode stays a kick of a few millivolts and a pulse runs the same tail current as a calibration window. A 1 Mohm rhigh across each switch defines the held line in an operating point. The held lines take up to 11 us to charge after AVDD comes up (ss_cold), so RST_N is released no earlier than 15 us after power-up.

## Strobes

The sequencer drives every strobe at AVDD level, from DIN, POL, CAL and TX_EN (level_up outputs).

| Strobe | Level and meaning | Rises | Falls |
|---|---|---|---|
| OSC_EN | high: oscillator tails on | bit rises + 1 ns | bit falls + 1 ns |
| EQ | low: equaliser shorts OUTP to OUTN; high: released | bit rises + 1 ns | bit falls + 1 ns |
| HOLD | low: pull-ups hold OUTP, OUTN and both source nodes at AVDD; high: released | bit rises | OSC_EN falls + 1 ns |
| WELL_HOLD | high: varactor well switch open | bit rises | OSC_EN falls + 1 ns |
| DRV_EN | high: driver input pair and tail on | bit rises (about 0.15 to 0.35 ns before OSC_EN) | OSC_EN falls + 1.4 to 1.6 ns |
| INJ_P | high: injection for a positive pulse (POL high) | bit rises | OSC_EN rises |
| INJ_N | high: injection for a negative pulse (POL low) | bit rises | OSC_EN rises |
| LOAD | high: driver outputs held off, input pair and tail as in a pulse | TX_EN falls | TX_EN rises |
| CNT_EN | high: limiter passes its clock to the divider | CAL rises + 3 ns | CAL falls + 3 ns, about 1 ns before OSC_EN falls |

The bit is (DIN and TX_EN) or CAL or CNT_EN. CNT_EN is one of its inputs so that, in a calibration window, OSC_EN falls about 1 ns after CNT_EN and the count never includes the release. OSC_EN is the bit delayed equally on both edges, so its width is that of DIN within 0.15 ns. HOLD, WELL_HOLD, DRV_EN and the injection start from an unstarved copy of the bit gate, so the injection lasts from the bit's rise to OSC_EN's rise (0.5 to 0.6 ns), and 6 um pull-downs end it as OSC_EN rises. HOLD is released before OSC_EN, so that the pre-drop brings the other source node to its running level before the tails start, and DRV_EN has a NOR gate of its own so that the driver is on when the oscillator starts. A positive pulse makes the first half-cycle of the antenna current flow from ANTP through the antenna into ANTN.

## Logic-level pins

| Pin | Meaning |
|---|---|
| GAIN[2:0] | driver tail units: one always-on unit plus 1, 2 and 4 switched units, so the tail is 1 + GAIN. cal_ctrl reads it too and aims the target count of that code, so GAIN is held while CAL_DONE is low, and a new code needs a new calibration (reset) |
| BAND[3:0] | band capacitance added to the timing capacitor, BAND binary units of about 2.7 %; frequency falls as BAND rises |
| CODE[4:0] | tune code; VTUNE and the frequency rise with CODE |
| CAL_RUN | high for one calibration window of four REFCLK cycles |
| DIV_RST | high: divider held at zero; released at the REFCLK edge that raises CAL_RUN |
| TX_EN | high once calibration is done; DIN is blocked while it is low |
| Q[3:0] | count of CLK rising edges since DIV_RST fell, modulo 16; Q3 falls once every 16 edges |
