Design review
=============

The plan was reviewed before design work by readers who had no part in it and were given only the specification and the plan. The table keeps each fault they showed, with the run that now covers it. Faults R1 to R9 come from that review, C1 to C3 from a second reading of the plan, and D1 to D5 were found by simulation while the first transistor cut was built. Every run named here is a bench of signoff/hinpulse.toml unless it says otherwise, and its figures are those of the schematic.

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
     - Corners tt, ss_cold, ss_hot and ff_cold; four capacitor bands chosen by two windows before the 5-bit search; clamps at 0 and 31. At tt the bands cover 687 to 853 MHz (f(0) and f(31) of bands 3 to 0: 687/733, 721/774, 761/821, 805/853 MHz); at ff_cold 782 to 988 MHz, so the search clamps at band 3, code 0 there. Open (D1, D2).
     - bench bands (f(0) and f(31) of each band, rows fine_span and band_overlap); trim (tune_step, centre_freq)
   * - R2
     - Mirrors of ratio 11 put their poles near 0.45 GHz, so the antenna centre falls below the counted frequency.
     - serious
     - Mirror ratio 2.27, every mirror at high overdrive. The pole reaches only 1.26 GHz at ss_hot (D4). At tt the antenna centre lies 2.9 % above the oscillator in a window (757.7 against 735.9 MHz at band 2, code 7).
     - trim prints osc_mhz beside fc_mhz; bench driver (pole_ghz, row driver_pole)
   * - R3
     - The driver pair was off and the limiter on in calibration, the reverse in a pulse, so the pulse ran 2 to 12 % below the count.
     - serious
     - LOAD keeps the pair and its tail on with the outputs off; the limiter input is biased whenever the oscillator runs. The loads now match, but a pulse still runs 4.9 % below the window at tt (gain 7, 3.9 % at gain 0), because the first cycles after the start are slow and a 2.5 ns pulse holds little else. The controller's target count is trimmed by that offset at tt (TARGET2 = 367), which puts the pulse centre within 1.4 % at tt.
     - make review (review_window, row window_against_pulse, open); bench limiter (row limiter_load); bench driver (row driver_load)
   * - R4
     - A 20 mV kick on VBN_OSC makes a 2.5 ns pulse run at a lower tail current than a 250 ns window.
     - serious
     - The tails switch through series devices; every VBN line has its own rppd and cap_cmim filter. VBN_OSC still rises by 10 mV when the tails start, because their drains rest at 0 V and jump through the gate-drain capacitance, so a pulse runs at 4.3 % more tail current than the average of a window at tt. Open.
     - make review (review_tail, row tail_in_pulse, open)
   * - R5
     - The search runs on the model, so model error adds to the centre error.
     - serious
     - The model will take its tuning curve from the transistor sweeps of the same corner. The model is not built; trim searches on short transistor runs until it is. At tt that search found band 2, code 7, while the whole circuit's own calibration found band 2, code 11, because a 250 ns window also counts the slow first cycles (R3); both put the pulse centre within 1.4 % of 750 MHz.
     - model bench, not built; listed in signoff/pending
   * - R6
     - The whole circuit with 2 us of oscillation may take hours a corner.
     - serious
     - No forced step, maximum step 200 ps, reltol 1e-3 in the system bench, only the antenna and controller nodes saved.
     - CPU time of the system bench, recorded in the README (2642 s at tt, 2997 s at ff_cold, one thread each)
   * - R7
     - With EQ and HOLD ending the window, the limiter rests at mid-rail and the divider state is lost before the read.
     - serious
     - CNT_EN gates the limiter; the divider clock is held low outside it; CNT_EN is part of the bit, so the oscillator outlasts it (D3).
     - bench divider (rows divider_hold and divider_reset); bench sequencer (row sequencer_window_margin)
   * - R8
     - The varactor stays in depletion, so the fine span is about 1.2 at ss, short of the old 1.30.
     - serious
     - Four bands; the varactors dominate the timing capacitance. The kit's model gives a much smaller span, 1.060 at tt and 1.080 at ff_cold (D2).
     - bench bands (row fine_span)
   * - R9
     - Bits sent before CAL_DONE fire full pulses at trial codes.
     - minor
     - TX_EN blocks DIN in the sequencer and holds the driver outputs off through LOAD.
     - system (row precal_blocked); bench sequencer (row sequencer_blocked)
   * - C1
     - A plain compare at code 16 can keep a band whose codes cannot reach 750 MHz.
     - serious
     - The band windows compare with a split midway between bands (BAND_SPLIT2 in cal_ctrl).
     - bench ctrl, which sweeps the untrimmed frequency in 100 steps from 600 to 1000 MHz at band ratios 1.10 to 1.14
   * - C2
     - At gain code 0 the mirror poles fall to about 0.7 GHz, where no row measures the pulse shape.
     - serious
     - None yet. The driver bench measures 0.5 GHz at code 0; the gain bench prints the centre, bandwidth and release at code 0.
     - gain (fc0_mhz, bw0_mhz, tail0_pct); bench driver (pole0_ghz); listed in signoff/pending
   * - C3
     - A reset pulse before a 1 us settling wait leaves the TSPC state on dynamic nodes for 1 us.
     - serious
     - DIV_RST stays high through every settling wait and falls at the REFCLK edge that raises CAL_RUN; the divider reset is static.
     - bench ctrl; bench divider (row divider_reset)
   * - D1
     - Load, pair, switch and tail are four hv nMOS in series; at ss and 2.25 V the tails sit in triode and the fast bands stop oscillating at ss_hot.
     - serious
     - None yet; the architecture needs more headroom for the core.
     - bench bands at ss_hot; listed in signoff/pending
   * - D2
     - The kit's pMOS varactor loses its accumulation-side capacitance at 750 MHz with narrow fingers, and the well bias allows only that side, so the fine span is 1.06 to 1.08 at tt.
     - serious
     - 20 um fingers and band steps that fit inside the span. The span of 1.20 is not met.
     - bench bands (row fine_span, pending)
   * - D3
     - CNT_EN falls 3 ns after CAL, but OSC_EN 1 ns after the bit, so the count would include the release.
     - serious
     - CNT_EN is an input of the bit gate, so OSC_EN falls about 1 ns after CNT_EN.
     - bench sequencer (row sequencer_window_margin)
   * - D4
     - The hv pMOS mirrors cannot reach 2 GHz at ss_hot at the overdrive that fits.
     - serious
     - None yet.
     - bench driver (row driver_pole, pending)
   * - D5
     - The 2 V drop of the source nodes at start stretched the first half-cycle, so the antenna spectrum was centred at 541 MHz with the oscillator near 800 MHz.
     - serious
     - The injection pulls both source nodes down before OSC_EN, harder on the chosen side.
     - trim (fc_mhz beside osc_mhz)
