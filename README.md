# hinpulse

hinpulse is a sub-GHz impulse-radio UWB transmitter macro for an implantable chip in IHP SG13G2. A MOS relaxation oscillator is switched on for each 2.5 ns bit, so its start and release shape a current pulse centred at 750 MHz. The polarity of each pulse (BPSK) is set before it starts, by injecting charge into one side of the oscillator. A differential transconductor with a switched tail and current mirrors drives the implant antenna with current. At start-up the macro trims its own centre frequency: it counts oscillator cycles against a 16 MHz reference, picks one of four capacitor bands and searches a 5-bit varactor DAC by successive approximation.

The analog blocks use sg13_hv MOS on AVDD (2.25 to 2.75 V), the divider and the controller run on DVDD (1.08 to 1.32 V), from 0 to 70 C. The bench supplies IBIAS (5 uA) and REFCLK.

```
 DIN POL GAIN[2:0]        REFCLK RST_N      CAL_DONE BAND[1:0] CODE[4:0]
   |   |    |                |     |                 ^      ^
   |   |    |             +--v-----v-----------------+------+--+
   |   |    |             |   cal_ctrl (SystemVerilog, DVDD)    |
   |   |    |             +--+-------+-------+------------^-----+
   |   |    |   BAND, CODE | CAL_RUN  DIV_RST  TX_EN    | Q[3:0]
 +-v---v----v----------------v-------v-------v---+     +--+------+
 |          level_up x14 (DVDD -> AVDD)          |     | divider |  TSPC /16, DVDD
 +--+---------+--------+-----+--------+------+---+     +--^------+
    | DIN,POL | GAIN   | BAND| CODE   | CAL  | TX_EN       |
 +--v---------v--+     |  +--v-----+  |      |          +--+------+
 |   sequencer   |     |  |tune_dac|  |      |    CNT_EN| limiter |  AVDD in, DVDD out
 +--+------------+     |  +--+-----+  |      |   +----->+--^------+
    | OSC_EN HOLD EQ INJ_P  CNT_EN | VTUNE   |   |         |
    | INJ_N WELL_HOLD DRV_EN LOAD  |         |   |         |
 +--v------------------------v--------v--+  OUTP/OUTN  +-----+----+   ANTP
 |      osc_core (with BAND caps)        |------------>|  driver  |--------> antenna
 +---------------------------------------+             +----------+   ANTN
        bias: IBIAS -> VBN_OSC, VBN_DRV, VBN_DLY, VBN_LIM (to every block)
```

## Results

RESULTS_TABLE

## Using it

The project needs the IHP SG13G2 kit under $PDK_ROOT, ngspice, xschem, Icarus Verilog, Tcl with tcllib, gnuplot for the plots, and `signoff`, the project's sign-off tool. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands on the pending list, signoff/pending.

| Command | What it does |
|---|---|
| `make run` | netlists every schematic, builds the controller, runs the whole circuit at tt from reset through its own calibration and four bits, prints the band, code and pulse figures, and draws doc/img/pulse_tt.png |
| `make test` | tests of the Tcl measurements (the last line reads 'N passed, N failed') |
| `signoff run signoff/hinpulse.toml` | every bench at every corner, against the specification's rows |
| `.ci/run` | what CI runs: build from source, `make test`, then the sign-off of every configuration in signoff/ |

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | one schematic for each leaf block |
| spice/ | hinpulse_tx.spice (every analog block), hinpulse.spice (with the controller), the antenna model |
| rtl/ | cal_ctrl.sv, the calibration controller |
| benches/ | ngspice decks and Tcl command benches, one for each row group |
| meas/ | pulse.tcl, the measurements (centre, bandwidth, frequency, correlation, peak, release) |
| tests/ | tests of the measurements, and the controller's own testbench |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | block contract, design review, notes on design failures, plots |
