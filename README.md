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

Figures from `signoff sim` runs of this tree, one bench at one corner each, with osc_core extracted from its drawn layout and every other block from its schematic; tt is AVDD 2.5 V, DVDD 1.2 V, 27 C. The centre, bandwidth and peak come from the trim bench, which searches on short transistor runs of the whole analog part in calibration mode, following the controller's rules and target count, and then runs transistor pulses at the band and code found. Rows that are not met at every corner stand in signoff/pending with their reasons.

| Row (specification's limit) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| centre error after the macro's own calibration, whole circuit (4 %) | 2.09 % (band 4, code 9) | 7.99 % (band 1, code 11) | 10.4 % (band 1, code 26) | 10.8 % (band 10, code 14) |
| band and code found by the trim bench's search | 4, 9 | 1, 10 | 1, 23 | 10, 14 |
| centre of the antenna current, four antennas (720 to 780 MHz) | 742 to 746 MHz | 816 to 819 MHz | 863 to 871 MHz | 675 to 678 MHz |
| step between neighbouring codes at the one found (1.2 %) | 0.15 % | 0.13 % | 0.10 % | 0.13 % |
| -10 dB bandwidth (450 MHz) | 714 to 718 MHz | 679 to 681 MHz | 933 to 940 MHz | 661 to 665 MHz |
| peak antenna current, top gain (3 mA) | 5.36 to 5.66 mA | 3.59 to 3.79 mA | 2.56 to 2.90 mA | 8.13 to 8.58 mA |
| current 5 ns after the bit, share of the peak (5 %) | 1.85 % | 0.54 % | 0.08 % | 1.69 % |
| gain span over 8 codes (12 dB) | 17.4 dB | 18.6 dB | 19.3 dB | 18.6 dB |
| smallest gain step (0 dB) | 1.10 dB | 0.98 dB | 0.96 dB | 1.21 dB |
| centre at gain code 0, after a search at code 0 (720 to 780 MHz) | 668 MHz (band 5, code 24) | 811 MHz (1, 9) | 842 MHz (1, 21) | 621 MHz (11, 14) |
| correlation of the two polarities, 10 mismatch samples (-0.9) | -0.985 at worst | -0.940 at worst | -0.991 at worst | -0.995 at worst |
| average power, 1 MHz PRF, top gain (300 uW) | 178 uW | 148 uW | 133 uW | 243 uW |
| oscillator tail margin over Vdsat, osc bench (50 mV) | 0.32 V | 0.26 V | 0.12 V | 0.50 V |
| oscillator drain swing, peak to peak, osc bench | 0.69 V | 0.62 V | 0.70 V | 0.69 V |
| lowest well voltage in a pulse, osc bench (-0.2 V) | 0.11 V | 0.16 V | 0.07 V | 0.01 V |
| fine span f(31)/f(0), smallest band, bands bench (1.20) | 1.030 | 1.023 | 1.024 | 1.037 |

The oscillator now starts and runs at every corner: its diode loads were replaced by resistors (design review D1). The centre frequency is met at tt only. The antenna current of a 2.5 ns pulse is centred above the counted oscillator frequency at the slow corners and below it at ff_cold, by up to 21 %, so one target count cannot serve every corner (design notes, pulse centre). cal_ctrl reads GAIN and keeps a target count for each gain code (design review E4); the centre at gain code 0 does not follow its count, so that code keeps the count of code 7. A pulse run with its strobes saved traces this to the driver, whose mirrors turn on 0.7 to 1.0 ns after the oscillator and so pass more or less of its long injected first lobe by corner; what-if runs with behavioural stand-ins in an experiment copy point to a driver that is on before the oscillator starts and a smaller injection, which is not built yet. The first row comes from the whole-circuit bench (system), which runs the analog part on transistors with the controller's RTL in Icarus, calibrates from reset through ten windows (CAL_DONE at 14.16 us) and then sends four bits; its figures at tt, ss_cold and ff_cold are from a CI run of commit 9300b72 and at ss_hot from one of commit 1cd0248, which differ from this tree only in the bench's starting values for the operating point. Those runs took 2980 s at tt, 2558 s at ss_cold, 2120 s at ss_hot and 3411 s at ff_cold of ngspice analysis time on one thread each, with the corners running side by side among the other benches.

![pulse at tt](doc/img/pulse_tt.png)

The plot is drawn by `make run` (doc/plot_pulse.tcl) from the whole-circuit run at tt.

## Layout

osc_core is drawn by layout/osc_core.tcl in Magic: the cross-coupled pair in common-centroid islands with dummies, the tails in one diffusion on a common source, loads, varactors and timing-capacitor halves mirrored about the centre line, and the sixteen-band units in a row below. It has no DRC errors in the kit's deck and matches its schematic in LVS (signoff/osc_core.toml), and every bench of signoff/hinpulse.toml runs its extraction.

![osc_core layout](doc/img/osc_core_layout.png)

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
