Design review
=============

The plan was reviewed before design work by readers who had no part in it and were given only the specification and the plan. The table keeps each fault they showed, with the run that now covers it. Faults R1 to R9 come from that review, C1 to C3 from a second reading of the plan, D1 to D5 were found by simulation while the first transistor cut was built, E1 to E5 come from a reading of the revised plan after that cut, F1 to F7 from a review of the design as built with osc_core drawn, G1 to G5 from a reading of the repairs that F1 to F7 called for, H1 from a divider run at fast MOS, 0 C and DVDD 1.08 V, and H2 from trim runs at the ends of the AVDD range. Every run named here is a bench of signoff/hinpulse.toml unless it says otherwise, with osc_core extracted from its layout and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - ss 70 C and ff 0 C put the untrimmed oscillator at about 590 and 910 MHz, a spread of 1.5 that 31 steps of 1.2 % cannot span.
     - serious
     - Corners tt, ss_cold, ss_hot and ff_cold; sixteen capacitor bands chosen by four windows before the 5-bit search; clamps at 0 and 31 (E2).
     - bench bands (f(0) and f(31) of each band, rows fine_span and band_overlap); trim (tune_step, centre_freq)
   * - R2
     - Mirrors of ratio 11 put their poles near 0.45 GHz, so the antenna centre falls below the counted frequency.
     - serious
     - Mirror ratio 3, every mirror at high overdrive, sliced with the tail units. The pole reaches only 1.0 GHz at ss_hot (D4).
     - trim prints osc_mhz beside fc_mhz; bench driver (pole_ghz, row driver_pole)
   * - R3
     - The driver pair was off and the limiter on in calibration, the reverse in a pulse, so the pulse ran 2 to 12 % below the count.
     - serious
     - LOAD keeps the pair and its tail on with the outputs off; the limiter input is biased whenever the oscillator runs. The antenna current of a 2.5 ns pulse is centred above the window frequency, by an amount that followed the driver's turn-on against the oscillator's long injected first lobe. The driver is now enabled ahead of the oscillator, the injection ends as OSC_EN rises and a stronger pre-drop gives the first lobe about its running length (design notes, pulse centre, eight attempts), and the controller's count (TARGETS2 in cal_ctrl) puts the centre at 723 to 776 MHz at all four corners (trim bench, extracted core). The oscillator in a pulse still runs 0.65 % above a window at tt, 5.5 % at ss_hot and 1.0 % below at ff_cold (make review), against 0.8 %. Open for that row.
     - make review (review_window, row window_against_pulse, open); trim (osc_mhz beside fc_mhz); bench limiter (row limiter_load); bench driver (row driver_load)
   * - R4
     - A 20 mV kick on VBN_OSC makes a 2.5 ns pulse run at a lower tail current than a 250 ns window.
     - serious
     - The tails switch through series devices, and VBN_OSC is held through each burst by a switch with the decoupling capacitor on the held side (F2, G2).
     - osc bench (row osc_bias_offset)
   * - R5
     - The search runs on the model, so model error adds to the centre error.
     - serious
     - The model will take its tuning curve from the transistor sweeps of the same corner. The model is not built, and trim and gain search on short transistor runs until it is; the whole circuit's own calibration is judged by the system bench.
     - model bench, not built; listed in signoff/pending
   * - R6
     - The whole circuit with 2 us of oscillation may take hours a corner.
     - serious
     - Only the antenna, the bias line and the controller's outputs are saved, the settling wait is eight REFCLK cycles, and the maximum step is 4 ns, which acts only while idle (F7).
     - CPU time of every bench, recorded in the README from the last CI run
   * - R7
     - With EQ and HOLD ending the window, the limiter rests at mid-rail and the divider state is lost before the read.
     - serious
     - CNT_EN gates the limiter; the divider clock is held low outside it; CNT_EN is part of the bit, so the oscillator outlasts it (D3).
     - bench divider (rows divider_hold and divider_reset); bench sequencer (row sequencer_window_margin)
   * - R8
     - The varactor stays in depletion, so the fine span is about 1.2 at ss, short of the old 1.30.
     - serious
     - Sixteen bands (E2); the varactors dominate the timing capacitance. The kit's model gives a much smaller span, about 1.02 to 1.04 with the resistor-loaded core (D2).
     - bench bands (row fine_span)
   * - R9
     - Bits sent before CAL_DONE fire full pulses at trial codes.
     - minor
     - TX_EN blocks DIN in the sequencer and holds the driver outputs off through LOAD.
     - system (row precal_blocked); bench sequencer (row sequencer_blocked)
   * - C1
     - A plain compare at code 16 can keep a band whose codes cannot reach 750 MHz.
     - serious
     - Each band window compares with a split midway between neighbouring bands (band_split2 in cal_ctrl, from TARGET2 and BAND_UNIT_PERMILLE).
     - bench ctrl, which sweeps the untrimmed frequency over 0.95 to 1.36 times the target in 100 steps at five band units from 0.84 to 1.16 times the design unit
   * - C2
     - At gain code 0 the mirror poles fall to about 0.7 GHz, where no row measures the pulse shape.
     - serious
     - The pair, mirrors and tail are sliced together (E5), so the code-0 pole follows the top-gain pole.
     - gain (fc0_mhz, bw0_mhz, tail0_pct); bench driver (pole0_ghz, row driver_pole_low)
   * - C3
     - A reset pulse before a 1 us settling wait leaves the TSPC state on dynamic nodes for 1 us.
     - serious
     - DIV_RST stays high through every settling wait and falls at the REFCLK edge that raises CAL_RUN; the divider reset is static.
     - bench ctrl; bench divider (row divider_reset)
   * - D1
     - Load, pair, switch and tail are four hv nMOS in series; at ss and 2.25 V the tails sit in triode and the fast bands stop oscillating at ss_hot.
     - serious
     - The diode loads are replaced by rppd resistors with a shared common-mode resistor, so the drain level no longer carries a threshold with body effect. Four earlier attempts with MOS loads are in the oscillator notes.
     - bench osc at every corner on the extracted core (rows osc_start, osc_tail_margin)
   * - D2
     - The kit's pMOS varactor loses its accumulation-side capacitance at 750 MHz with narrow fingers, and the well bias allows only that side, so the fine span is 1.06 to 1.08 at tt.
     - serious
     - 20 um fingers, and sixteen bands carry the coverage (E2). The span of 1.20 is not met.
     - bench bands (row fine_span, pending)
   * - D3
     - CNT_EN falls 3 ns after CAL, but OSC_EN 1 ns after the bit, so the count would include the release.
     - serious
     - CNT_EN is an input of the bit gate, so OSC_EN falls about 1 ns after CNT_EN.
     - bench sequencer (row sequencer_window_margin)
   * - D4
     - The hv pMOS mirrors cannot reach 2 GHz at ss_hot at the overdrive that fits.
     - serious
     - None yet. Slicing (C2, E5) moved the pole at gain code 0 up to that of code 7, but not the top-gain pole.
     - bench driver (row driver_pole, pending)
   * - D5
     - The 2 V drop of the source nodes at start stretched the first half-cycle, so the antenna spectrum was centred at 541 MHz with the oscillator near 800 MHz.
     - serious
     - The injection pulls both source nodes down before OSC_EN, harder on the chosen side.
     - trim (fc_mhz beside osc_mhz)
   * - E1
     - The floating well follows the source level in a pulse, less AVDD - VTUNE, and the first cut's pre-drop put it near -0.44 V at ss_cold.
     - serious
     - The resistor loads hold the source nodes well above ground, the chosen side is pre-dropped to VSS and the other only to a diode clamp, and the VTUNE window stays 0.5 V wide.
     - bench osc at every corner (row well_min)
   * - E2
     - With a fine span of 1.055, four bands cannot cover the spread of the untrimmed frequency over the corners.
     - serious
     - Sixteen bands (BAND[3:0]) in binary groups of MIM units of about 2.7 % each, four band windows against splits midway between bands, ten windows in all.
     - bench bands at every corner (f(0) and f(31) of every band, rows band_overlap, band_reach_high, band_reach_low); bench ctrl (sweep of the untrimmed frequency and the band unit)
   * - E3
     - Wider loads leave the drain swing near 0.2 V, while the driver pair needs about 0.46 V to switch fully, so the pair steers part of its tail and the peak falls.
     - serious
     - Resistor loads and 0.75 mA tails give 0.56 V or more of swing. The driver pair cannot be made wider than 36 um a side, because the R-loaded drain then stops oscillating, so it runs at about 0.45 V of overdrive and steers about two thirds of its tail at the slow corners. Open.
     - bench osc (row osc_swing, pending); bench driver (row driver_steer, pending)
   * - E4
     - The offset between a calibration window and a pulse may depend on the gain code.
     - serious
     - Built. cal_ctrl reads GAIN and keeps a target count for each code (TARGETS2). With the driver enabled ahead of the oscillator, codes 1 to 6 centre within 0.5 % of code 7 at tt and share its count, and code 0 aims a count 4 % higher (cal_ctrl notes). The gain bench's search at code 0 gives 766.6 MHz at tt, 730.0 at ss_hot and 741.7 at ff_cold, but 680.7 MHz at ss_cold, where its pulse carries a low lobe. make review gives the oscillator in a pulse against a window 0.23 and 0.65 % at tt, 4.4 and 5.5 % at ss_hot and -1.0 and -0.9 % at ff_cold for codes 0 and 7: it moves 1.2 % between codes at ss_hot. Open at ss_cold for code 0.
     - make review (review_window at tt, ss_hot and ff_cold, gain codes 0 and 7); gain (fc0_mhz after a search at code 0, every corner); trim (osc_mhz beside fc_mhz); ctrl (calibrations at every gain code)
   * - E5
     - Slicing only the mirrors leaves the pair's drain capacitance on the diode node, so the code-0 pole stays near 0.76 of the top-gain pole.
     - minor
     - The pair, the mirrors and the tail are sliced together in repeated instances (slices of 1, 1, 2 and 4 units).
     - bench driver at ss_hot (rows driver_pole and driver_pole_low, pending)
   * - F1
     - The pulses after calibration start from a state that no block bench set up: the clamp nodes CLP and CLN of the pre-drop had no discharge path, and the driver's MID floated while DRV_EN was low, so two bits 100 ns apart centred 6 % apart at ss_hot.
     - serious
     - CLP and CLN each have an rhigh of about 20 kohm to VSS (R5, R6, drawn in the injection row). MID has an idle rhigh divider at the ratio of the switched one, and a timer keeps the switched divider on for about 20 ns after DRV_EN falls. The whole-circuit bench dropped its 1 Gohm node shunts. The inner nodes of the injection gates also floated between bits and put the two polarities 1.6 % apart at ss_hot; the gates now take the polarity input at the supply, so the inner nodes rest at AVDD.
     - system (row selfcal_spread: four bits at 1 MHz PRF and a pair 100 ns apart, every corner); driver bench (mid_pair_mv, mid_window_mv); make review (review_after, bits after a window against idle bits, every corner)
   * - F2
     - The 300 um tails rest in triode and kick VBN_OSC by 23 mV when OSC_EN rises, so a pulse and a window run different tail currents.
     - serious
     - VBN_OSC is held through a burst by a transmission gate between its filter and the tail gates, opened while OSC_EN is high, with 40 pF on the held side (G2).
     - osc bench (row osc_bias_offset, every corner)
   * - F3
     - Mirrors of 10 um fingers or one wide finger on a 2 um diode carry 0.42 to 0.74 of their width ratio, moving about 10 % with corner.
     - serious
     - Each VBN line has its own diode in the finger width and length of its outputs, fed from an 8 um2 reference through a pMOS mirror. The diodes of VBN_OSC, VBN_DRV and VBN_DLY keep their drains at the outputs' running level through a cascode on taps of an rppd string from AVDD, with a source follower closing the loop to the diode's gate, and the sequencer and limiter sources are 2 um long. The bias bench gives 2.8 to 3.8 % over the four corners, and cal_ctrl's target count was retrimmed to 356 for the tails' new current (bias and cal_ctrl notes).
     - bias bench (row bias_ratio, every corner)
   * - F4
     - The specification asks for diode-connected nMOS loads, and osc_core has rppd loads.
     - serious
     - None yet. The loads stand on the pending list (osc_core_loads) until built as specified or shown out of reach. The attempt with isolated p-well loads after the mirror repair has not been made.
     - pending list (osc_core_loads)
   * - F5
     - osc_start rose when the oscillator decayed; the osc bench's operating point needed the transient fallback; the sequencer, limiter and driver benches used private bias, ideal loads or behavioural sources.
     - serious
     - osc_start has an upper bound and the osc bench a row on the amplitude at the end of a 250 ns window; its options stand on an .option line, which reset keeps, and its operating points converge by gmin stepping. The sequencer and limiter benches use the bias block, and the driver bench is driven by osc_core extracted from its layout.
     - osc bench (rows osc_start, osc_hold); sequencer, limiter and driver benches
   * - F6
     - One 1 um2 diode set every current, about 9 % at one sigma.
     - minor
     - An 8 um2 reference diode of 4 um length with a copy of the same size.
     - driver bench (row driver_peak_mismatch, five samples at ss_hot)
   * - F7
     - CI needed about 850 CPU-minutes, and the system bench's settings ran the oscillator 0.7 to 1.0 % slow.
     - serious
     - The system bench runs trapezoidal integration at reltol 1e-3, damped by xmu 0.49, with KLU and 1 Tohm shunts (0.08 % from reltol 1e-4 at 5 ps on a window at ss_hot), powers up from zero, waits eight REFCLK cycles before each window (sized from dac_settle) and steps at up to 4 ns while idle, 20.4 to 33.0 CPU-minutes a corner in the clean-clone CI run of 5bc161a, within its 35 on that host. Its CPU time and that of every bench are in the README. The whole still exceeds 240 CPU-minutes, mostly in the short-run searches of trim and gain, which the model replaces.
     - README, CPU table; pending list (ci_budget)
   * - G1
     - A 16 um2 diode at 5 uA would make every mirror 16 times larger.
     - serious
     - The 8 um2 reference drives only a copy and a pMOS diode; each line's diode is sized with its outputs, so the tails keep their size. The block draws about 42 uA with IBIAS.
     - power bench (row power); bias bench
   * - G2
     - With the capacitor on the filter side the held node is only the tail gates, and the kick is about 150 mV.
     - serious
     - The capacitor is on the held side, 40 pF on VBN_OSC (0.33 mV at ff_cold, where 30 pF gave 0.42 mV) and 110 pF on VBN_DRV.
     - osc bench (row osc_bias_offset)
   * - G3
     - Tails in 2 um fingers would double the extracted core's device count.
     - serious
     - The tails keep their 10 um fingers and the VBN_OSC diode follows them; the extracted core has 243 devices. tune_dac is a string of ten switches and twelve resistors, 73 devices fewer than the tapped string with its multiplexer.
     - CPU table in the README
   * - G4
     - A window in front of every trim and gain pulse would cost 10 to 75 CPU-minutes a corner.
     - serious
     - trim and gain pulse from idle; the system bench checks pulses after calibration at every corner, and make review compares bits after a window with idle bits at every corner (0.18 to 0.45 % at tt, ss_hot and ff_cold and 0.55 % at ss_cold against 0.5 %, on the tree of 7e346b8; pulse notes).
     - system (row selfcal_spread); make review (review_after)
   * - G5
     - The driver's tail units kick VBN_DRV by about 17 mV, so a bit soon after a window runs less tail current.
     - minor
     - VBN_DRV is held while DRV_EN is high, like VBN_OSC, on 110 pF, which leaves the pulse mean 0.17 mV (tt) and 0.36 mV (ff_cold) from the window mean. The held-drain loop's follower (8 um) and a 10 um filter charge the line within 11 us of power-up at ss_cold, and RST_N comes 15 us after AVDD (bias and driver notes).
     - driver bench (row driver_bias_offset, every corner)
   * - H1
     - ff, 0 C, DVDD 1.08 V: the sample keepers fought each evaluation, and a 755 MHz window counted 13.
     - serious
     - Keepers removed; stages 1 to 3 take a 0.26 um clocked input pMOS (divider notes).
     - divider_hot, corner ff_cold_low
   * - H2
     - tt, 2.25 V: pulses centre at 779 to 785 MHz after the search, since the injection follows AVDD and the window count cannot see it.
     - serious
     - None: six strobe-timing attempts left it (pulse notes).
     - avdd_range, centre_freq
