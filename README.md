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
| centre error after the macro's own calibration, whole circuit (4 %) | 2.00 % (band 4, code 12) | 1.86 % (band 1, code 16) | 7.90 % (band 0, code 7) | 4.69 % (band 10, code 15) |
| band and code found by the trim bench's search | 4, 9 | 1, 12 | 1, 25 | 10, 12 |
| centre of the antenna current, four antennas (720 to 780 MHz) | 769 to 772 MHz | 775 to 776 MHz | 737 to 753 MHz | 723 to 726 MHz |
| step between neighbouring codes at the one found (1.2 %) | 0.15 % | 0.12 % | 0.09 % | 0.14 % |
| -10 dB bandwidth (450 MHz) | 606 to 608 MHz | 577 to 578 MHz | 954 to 975 MHz | 589 to 591 MHz |
| peak antenna current, top gain (3 mA) | 5.25 to 5.49 mA | 4.00 to 4.19 mA | 2.85 to 3.14 mA | 7.79 to 8.23 mA |
| current 5 ns after the bit, share of the peak (5 %) | 0.43 % | 0.72 % | 0.96 % | 0.13 % |
| gain span over 8 codes (12 dB) | 18.4 dB | 19.1 dB | 18.3 dB | 19.2 dB |
| smallest gain step (0 dB) | 1.06 dB | 1.11 dB | 0.96 dB | 1.19 dB |
| centre at gain code 0, after a search at code 0 (720 to 780 MHz) | 767 MHz (band 3, code 12) | 681 MHz (0, 24) | 730 MHz (0, 31) | 742 MHz (8, 9) |
| correlation of the two polarities, 10 mismatch samples (-0.9) | -0.996 at worst | -0.960 at worst | -0.971 at worst | -0.996 at worst |
| average power, 1 MHz PRF, top gain (300 uW) | 184 uW | 154 uW | 138 uW | 248 uW |
| oscillator tail margin over Vdsat, osc bench (50 mV) | 0.26 V | 0.20 V | 0.09 V | 0.41 V |
| oscillator drain swing, peak to peak, osc bench | 0.70 V | 0.63 V | 0.71 V | 0.70 V |
| lowest well voltage in a pulse, osc bench (-0.2 V) | -0.03 V | 0.05 V | 0.06 V | -0.17 V |
| fine span f(31)/f(0), smallest band, bands bench (1.20) | 1.022 to 1.036 over the four corners (CI run of 09f2c47) | 1.022, the smallest (same run) | 1.024 | within 1.022 to 1.036 (same run) |

The oscillator starts and runs at every corner: its diode loads were replaced by resistors (design review D1). The antenna current of a 2.5 ns pulse is centred above the counted oscillator frequency, by an amount that depended on where in the oscillator's long injected first lobe the driver came on, and so on the corner. The sequencer now enables the driver ahead of the oscillator and cuts the injection as OSC_EN rises, and a stronger pre-drop in osc_core gives the first lobe about its running length, so the centre moves against the counted frequency by 1.07 between corners instead of 1.28, and one target count puts it inside 720 to 780 MHz at all four corners (design notes, pulse centre, eight attempts). cal_ctrl keeps a target count for each gain code (design review E4); codes 1 to 6 share code 7's, and code 0 aims 4 % higher. The first row comes from the whole-circuit bench (system), which runs the analog part on transistors with the controller's RTL in Icarus, calibrates from reset through ten windows (CAL_DONE at 14.16 us) and then sends four bits. At ss_hot it found band 0 and code 7, where the trim bench's search on short runs found band 1 and code 25, and its pulses centre at 776 to 809 MHz, so selfcal stays open there; at ff_cold the pulses centre at 715 to 719 MHz, 4.69 % low. The figures of that row come from the clean-clone CI run of commit 09f2c47 (the same ss_hot figure came from a signoff sim run before it); the system bench now puts 1 Gohm shunts on every node for its operating point. The bands bench at tt, ss_cold and ff_cold ran past its 30 minutes while twelve runs shared eight cores; its time-out is now 45 minutes.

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
