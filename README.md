# hinpulse

hinpulse is a sub-GHz impulse-radio UWB transmitter macro for an implantable chip in IHP SG13G2. A MOS relaxation oscillator is switched on for each 2.5 ns bit, so its start and release shape a current pulse centred at 750 MHz. The polarity of each pulse (BPSK) is set before it starts, by injecting charge into one side of the oscillator. A differential transconductor with a switched tail and current mirrors drives the implant antenna with current. At start-up the macro trims its own centre frequency: it counts oscillator cycles against a 16 MHz reference, picks one of sixteen capacitor bands by a binary search and then searches a 5-bit varactor DAC by successive approximation. The calibration trims the centre for the supply and temperature at which it ran; after AVDD or the temperature moves, the macro must be reset (RST_N) to calibrate again.

The analog blocks use sg13_hv MOS on AVDD (2.25 to 2.75 V), the divider and the controller run on DVDD (1.08 to 1.32 V), from 0 to 70 C. The bench supplies IBIAS (5 uA) and REFCLK.

The oscillator's loads differ from the specification. It asks for diode-connected nMOS loads, and osc_core has rppd resistor loads with a common-mode rppd (design review D1 and F4). This is no waiver: it stands on the pending list as osc_core_loads until the loads are built as specified or shown out of reach.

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
        bias: IBIAS -> one diode a line, drains held at the outputs' level -> VBN_OSC, VBN_DRV (held in a burst), VBN_DLY, VBN_LIM
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| AVDD, DVDD | supply | 2.25 to 2.75 V, 1.08 to 1.32 V | analog and logic supplies |
| VSS | ground | 0 V | ground and substrate tie of both domains |
| IBIAS | input | AVDD | 5 uA reference current into the macro |
| REFCLK | input | DVDD | 16 MHz reference clock |
| RST_N | input | DVDD | asynchronous reset; calibration runs after its release, which must come at least 15 us after AVDD is up so that the held bias lines have charged |
| DIN | input | DVDD | bit strobe, high for 2.5 ns for each pulse; blocked until CAL_DONE |
| POL | input | DVDD | pulse polarity, stable from 1 ns before DIN rises until DIN falls |
| GAIN[2:0] | input | DVDD | driver gain code, held while CAL_DONE is low |
| CAL_DONE | output | DVDD | calibration finished, BAND and CODE valid |
| BAND[3:0], CODE[4:0] | output | DVDD | capacitor band and tune code found by the search |
| ANTP, ANTN | output | AVDD | antenna current |

## Results

The figures come from the clean-clone CI run of commit 431662d (`.ci/run`, `signoff run signoff/hinpulse.toml`), with osc_core extracted from its drawn layout and every other block from its schematic; tt is AVDD 2.5 V, DVDD 1.2 V, 27 C. That run ended SIGNOFF OPEN: every row that failed stands in signoff/pending with its reason, and a row marked "missed" below is one of them. The clean-clone CI run of 5bc161a, on the same circuit and benches, gave the same figures.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| centre error after the macro's own calibration, whole circuit | 4 % | 1.83 % (band 4, code 12) | 0.17 % (band 1, code 16) | 2.25 % (band 1, code 31) | 2.71 % (band 10, code 17) |
| spread of the six bits after calibration, whole circuit | 1 % | 0.32 % | 0.29 % | 0.41 % | 0.24 % |
| band and code found by the trim bench's search | | 4, 16 | 1, 20 | 0, 9 | 10, 17 |
| centre of the antenna current, four antennas | 720 to 780 MHz | 764 to 767 MHz | 746 to 750 MHz | 767 to 770 MHz | 732 to 734 MHz |
| step between neighbouring codes at the one found | 1.2 % | 0.12 % | 0.10 % | 0.14 % | 0.11 % |
| -10 dB bandwidth | 450 MHz | 685 to 687 MHz | 708 to 713 MHz | 759 to 761 MHz | 626 to 628 MHz |
| peak antenna current, top gain | 3 mA | 4.54 to 4.85 mA | 4.37 to 4.53 mA | 3.42 to 3.56 mA | 5.93 to 6.38 mA |
| current 5 ns after the bit, share of the peak | 5 % | 0.42 % | 1.56 % | 1.42 % | 0.11 % |
| gain span over 8 codes | 12 dB | 16.9 dB | 17.1 dB | 16.9 dB | 17.6 dB |
| smallest gain step | 0 dB | 0.96 dB | 0.99 dB | 0.88 dB | 1.05 dB |
| centre at gain code 0, after a search at code 0 | 720 to 780 MHz | 791 MHz, missed | 801 MHz, missed | 824 MHz, missed | 749 MHz |
| centre at gain code 1, after a search at code 1 (a copy of the trim bench at code 1, run outside CI; no row checks it) | 720 to 780 MHz | not run | not run | 791.7 to 794.3 MHz, fails | not run |
| correlation of the two polarities, 10 mismatch samples | -0.9 | -0.998 at worst | -0.995 at worst | -0.996 at worst | -0.998 at worst |
| average power, 1 MHz PRF, top gain | 300 uW | 282.4 uW | | | |
| oscillator tail margin over Vdsat, osc bench | 50 mV | 0.185 V | 0.098 V | 0.082 V | 0.322 V |
| oscillator drain swing, peak to peak, osc bench | 0.76 V | 0.59 V, missed | 0.66 V, missed | 0.62 V, missed | 0.54 V, missed |
| lowest well voltage, osc bench | -0.2 V | -0.05 V | 0.01 V | 0.04 V | -0.12 V |
| held VBN_OSC, pulse mean against window mean | 0.4 mV | 0.19 mV | 0.06 mV | 0.06 mV | 0.33 mV |
| held VBN_DRV, pulse mean against window mean | 0.4 mV | 0.17 mV | 0.03 mV | 0.01 mV | 0.36 mV |
| mirror outputs against design current at their running drains, bias bench | 5 % | 2.98 % | 3.49 % | 3.78 % | 2.82 % |
| driver idle current, MID divider included | 0.1 uA | 1.40 uA, missed | 1.04 uA, missed | 1.16 uA, missed | 1.89 uA, missed |
| fine span f(31)/f(0), smallest band, bands bench | 1.20 | 1.029, missed | 1.022, missed | 1.024, missed | 1.035, missed |

The pulse centres after calibration now follow the trim bench's pulses from idle. Before the repairs of the design review of the drawn core (F1 to F7 and G1 to G5 in doc/design_review.rst), the clamp nodes of the pre-drop and the driver's MID carried charge from one pulse or window to the next, and at ss_hot the whole circuit's own calibration put its pulses at 776 to 809 MHz. The clamp nodes now reset through rhigh resistors, MID has an idle divider and a hold after each bit, and the VBN_OSC and VBN_DRV lines are held through each burst, so a pulse runs the same tail current as a calibration window. The injection gates' inner nodes and the driver's tail nodes also floated between bits, and at ss_hot that put the positive and negative bits 1.6 % apart. The injection gates now keep their inner nodes at AVDD between bits (sequencer notes, pulse notes), and `make review` compares bits after a calibration window with bits from idle at every corner.

The four project corners pair AVDD 2.25 V with slow MOS and 2.75 V with fast MOS only. signoff/avdd_range.toml runs the trim bench at the other ends of the range: tt at 2.25 V and 0, 27 and 70 C, ff at 2.25 V and 0 C, and ss at 2.75 V and 0 and 70 C. The pulse centre misses 780 MHz at tt and 2.25 V (779.0 to 784.9 MHz at 0 and 27 C, CI run of 431662d), because the injection gates drive the oscillator's pre-drop at AVDD level, so the pulse centre moves with AVDD while the counted window does not (pending item avdd_range:spec:centre_freq, pulse notes). It is met at the other four corners of that configuration (728.0 to 778.4 MHz).

A trim is not kept valid by a later change of supply or temperature. Pulse runs at tt with the band and code held (the trim bench's pulse deck, middle antenna, positive bits, gain code 7, osc_core extracted) give:

| Trim found at | Band, code | Run at | Centre |
|---|---|---|---|
| 2.75 V, 70 C | 4, 26 | 2.25 V, 0 C | 791.5 MHz, missed |
| 2.5 V, 27 C | 4, 16 | 2.25 V, 27 C | 781.7 MHz, missed |
| 2.5 V, 27 C | 4, 16 | 2.5 V, 0 C | 766.0 MHz |
| 2.5 V, 27 C | 4, 16 | 2.5 V, 70 C | 756.8 MHz |

The band and code of the first row are those that the trim search found at tt, 2.75 V and 70 C (a run of the trim bench at that corner outside CI), and those of the others come from the CI run at tt. Temperature alone moves the centre by 1.2 % between 0 and 70 C, and a fall of AVDD to 2.25 V moves it past 780 MHz.

![pulse at tt](doc/img/pulse_tt.png)

The plot is drawn by `make pulse-plot` (doc/plot_pulse.tcl) from the system bench's record of a whole sign-off run; the one shown comes from the CI run of 431662d at tt.

## Layout

osc_core is drawn by layout/osc_core.tcl in Magic: the cross-coupled pair in common-centroid islands with dummies, the tails in one diffusion on a common source, loads, varactors and timing-capacitor halves mirrored about the centre line, and the sixteen-band units in a row below. It has no DRC errors in the kit's deck and matches its schematic in LVS (signoff/osc_core.toml), and every bench of signoff/hinpulse.toml runs its extraction.

![osc_core layout](doc/img/osc_core_layout.png)

## Using it

The project needs the IHP SG13G2 kit under $PDK_ROOT, ngspice, xschem, Magic, KLayout, Icarus Verilog, Tcl with tcllib, gnuplot for the plots, and `signoff`, the project's sign-off tool. `make deps` (.ci/deps) installs Tcl, tcllib and gnuplot with apt where they are missing, and both `make run` and CI call it. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands on the pending list, signoff/pending.

| Command | What it does |
|---|---|
| `make run` | netlists every schematic, builds the controller and the layout, runs the whole circuit at tt from power-up through its own calibration and six bits, prints the band, code and pulse figures, and draws build/img/pulse_tt.png; the whole-circuit run took 28 to 67 minutes of one core on the hosts used here (ngspice analysis time of the system bench at tt in CI) |
| `make test` | tests of the Tcl measurements (the last line reads 'N passed, N failed') |
| `signoff sim signoff/hinpulse.toml BENCH --corner CORNER` | one bench at one corner (for example `osc`, `tt`), while designing |
| `make layout` | draws osc_core in Magic from layout/osc_core.tcl into build/layout/osc_core.gds; `make layout-plot` redraws doc/img/osc_core_layout.png |
| `make pulse-plot` | redraws doc/img/pulse_tt.png from a sign-off run's system record (RECORD=path) |
| `make review` | runs too long for CI: the oscillator in a pulse against a window and the tail current in a pulse at tt, and bits after a calibration window against bits from idle at the four corners (review_after, logs in build/review/) |
| `make crossings` | each block bench once at the four crossings of the specification's ranges (outside CI), written to doc/crossings.md |
| `signoff run signoff/hinpulse.toml` | every bench at every corner, against the specification's rows |
| `.ci/run` | what CI runs: build from source, `make test`, then the sign-off of every configuration in signoff/ |

## CPU time

Minutes of one core for each bench and corner in the clean-clone CI run of 5bc161a, taken from the first and last files of each run folder (every ngspice run is single-threaded, with up to about twelve runs sharing eight cores); for the system bench, ngspice's own analysis time is given, and its folder, which also holds the extraction and the post script, took 39.4, 37.1, 31.6 and 44.2 minutes. Sample counts are included in their corner. The circuit and benches of that run are those of the run of 431662d, and it gave the same figures and time points; its host was about 2.3 times as fast per core (trim 6.7 against 15.2 minutes at tt, osc 3.9 against 9.2), so CPU times differ between hosts by that much.

| Bench | tt | ss_cold | ss_hot | ff_cold | Total |
|---|---|---|---|---|---|
| system | 28.2 | 25.9 | 20.4 | 33.0 | 107.5 |
| bands | 13.5 | 13.1 | 12.9 | 13.2 | 52.7 |
| gain | 13.0 | 13.2 | 12.4 | 14.1 | 52.7 |
| polarity (ten samples) | 9.3 | 9.1 | 8.8 | 9.4 | 36.6 |
| driver (five samples at ss_hot) | 3.3 | 3.4 | 19.5 | 3.3 | 29.5 |
| trim | 6.7 | 6.5 | 6.5 | 7.3 | 27.0 |
| osc | 3.9 | 3.8 | 3.7 | 4.5 | 15.9 |
| divider | 1.5 | 1.5 | 1.5 | 1.5 | 6.0 |
| sequencer | 1.1 | 1.0 | 1.1 | 1.0 | 4.2 |
| dac | 0.7 | 0.4 | 0.4 | 0.3 | 1.8 |
| power, limiter, level_up, bias, ctrl | 1.2 | 0.6 | 0.6 | 0.6 | 3.0 |
| avdd_range: trim at six corners | | | | | 42.4 |
| avdd_range: divider at six corners | | | | | 9.8 |
| divider_hot: divider at two corners | | | | | 3.0 |
| osc_core: osc at tt, ss_hot and ff_cold | | | | | 11.4 |
| all | | | | | about 404 |

The whole CI run took 60.4 minutes of wall time and 408 minutes of user CPU time, against the 240 CPU-minutes that CI is budgeted at (pending item ci_budget). The system bench took 105,094, 97,242, 77,939 and 123,575 time points at tt, ss_cold, ss_hot and ff_cold, with 42,255, 37,231, 29,560 and 52,877 more rejected by the damped trapezoidal rule.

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
