# hinpulse

hinpulse is a sub-GHz impulse-radio UWB transmitter macro for an implantable chip in IHP SG13G2. A MOS relaxation oscillator is switched on for each 2.5 ns bit, so its start and release shape a current pulse centred at 750 MHz. The polarity of each pulse (BPSK) is set before it starts, by injecting charge into one side of the oscillator. A differential transconductor with a switched tail and current mirrors drives the implant antenna with current. At start-up the macro trims its own centre frequency: it counts oscillator cycles against a 16 MHz reference, picks one of sixteen capacitor bands by a binary search and then searches a 5-bit varactor DAC by successive approximation.

The analog blocks use sg13_hv MOS on AVDD (2.25 to 2.75 V), the divider and the controller run on DVDD (1.08 to 1.32 V), from 0 to 70 C. The bench supplies IBIAS (5 uA) and REFCLK.

```
 DIN POL GAIN[2:0]        REFCLK RST_N      CAL_DONE BAND[3:0] CODE[4:0]
   |   |    |                |     |                 ^      ^
   |   |    |             +--v-----v-----------------+------+--+
   |   |    |             |   cal_ctrl (SystemVerilog, DVDD)    |
   |   |    |             +--+-------+-------+------------^-----+
   |   |    |   BAND, CODE | CAL_RUN  DIV_RST  TX_EN    | Q[3:0]
 +-v---v----v----------------v-------v-------v---+     +--+------+
 |          level_up x16 (DVDD -> AVDD)          |     | divider |  TSPC /16, DVDD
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

Figures from the schematic (no layout is drawn yet), from one `signoff run signoff/hinpulse.toml` of this tree on 8 cores; tt is AVDD 2.5 V, DVDD 1.2 V, 27 C. Rows that are not met at every corner stand in signoff/pending with their reasons.

| Row (specification's limit) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| centre error after the macro's own calibration, whole circuit (4 %) | 1.34 % (band 2, code 11) | 50.9 % | 77.6 % | 5.76 % (band 3, code 0) |
| centre of the antenna current, four antennas (720 to 780 MHz) | 756 to 759 MHz | 367 to 374 MHz | 174 to 183 MHz | 796 to 798 MHz |
| step between the codes that bracket the target (1.2 %) | 0.28 % | no bracket | no bracket | no bracket |
| -10 dB bandwidth (450 MHz) | 616 to 617 MHz | 678 to 689 MHz | 304 to 310 MHz | 660 to 662 MHz |
| peak antenna current, top gain (3 mA) | 3.03 to 3.21 mA | 0.91 to 0.99 mA | 1.12 to 1.29 mA | 4.95 to 5.33 mA |
| current 5 ns after the bit, share of the peak (5 %) | 0.25 % | 5.9 % | 27 % | 0.09 % |
| gain span over 8 codes (12 dB) | 21.5 dB | 13.0 dB | 17.4 dB | 25.2 dB |
| smallest gain step (0 dB) | 0.80 dB | -1.40 dB | 0.10 dB | 0.96 dB |
| correlation of the two polarities, 10 mismatch samples (-0.9) | -0.94 at worst | -0.84 at worst | -0.76 at worst | -0.95 at worst |
| average power, 1 MHz PRF, top gain (300 uW) | 157 uW | | | |
| peak current spread over the antennas, stretch (1 dB) | 0.49 dB | | | |

The oscillator does not start at ss_cold or ss_hot (design review D1), so the search there clamps at code 31 and the pulses carry only the injection kick. At ff_cold the slowest band is still too fast, because the fine span of each band is only 1.055 to 1.08 (design review D2). The centre frequency, bandwidth and gain figures above come from the trim and gain benches, which search on short transistor runs of the oscillator in place of the model, and then run transistor pulses at the band and code found. Both searches follow the controller's rules and its target count.

The whole-circuit run (system bench) took 2642 s at tt, 897 s at ss_cold, 908 s at ss_hot and 2997 s at ff_cold of ngspice analysis time on one thread each, with the four corners running side by side among the other benches, from reset through eight calibration windows and four bits.

![pulse at tt](doc/img/pulse_tt.png)

The plot is drawn by `make run` (doc/plot_pulse.tcl) from the whole-circuit run at tt.


## Using it

The project needs the IHP SG13G2 kit under $PDK_ROOT, ngspice, xschem, Magic, KLayout, Icarus Verilog, Tcl with tcllib, gnuplot for the plots, and `signoff`, the project's sign-off tool. `make deps` (.ci/deps) installs Tcl, tcllib and gnuplot with apt where they are missing, and both `make run` and CI call it. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands on the pending list, signoff/pending.

| Command | What it does |
|---|---|
| `make run` | netlists every schematic, builds the controller, runs the whole circuit at tt from reset through its own calibration and four bits, prints the band, code and pulse figures, and draws doc/img/pulse_tt.png |
| `make test` | tests of the Tcl measurements (the last line reads 'N passed, N failed') |
| `make layout` | draws osc_core in Magic from layout/osc_core.tcl into build/layout/osc_core.gds; `make layout-plot` redraws doc/img/osc_core_layout.png |
| `make crossings` | each block bench once at the four crossings of the specification's ranges (outside CI), written to doc/crossings.md |
| `signoff run signoff/hinpulse.toml` | every bench at every corner, against the specification's rows |
| `.ci/run` | what CI runs: build from source, `make test`, then the sign-off of every configuration in signoff/ |

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | one schematic for each leaf block |
| layout/ | the Magic Tcl script that draws osc_core, and the KLayout steps that add resistor implants and plot it |
| crossings/ | the configuration and report script of `make crossings` |
| spice/ | hinpulse_tx.spice (every analog block), hinpulse.spice (with the controller), the antenna model |
| rtl/ | cal_ctrl.sv, the calibration controller |
| benches/ | ngspice decks and Tcl command benches, one for each row group |
| meas/ | pulse.tcl, the measurements (centre, bandwidth, frequency, correlation, peak, release) |
| tests/ | tests of the measurements, and the controller's own testbench |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | block contract, design review, notes on design failures, plots |
