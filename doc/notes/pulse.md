# pulse centre

## Antenna-current centre against the counted frequency

The controller trims the oscillator to a target count, and the antenna current of a 2.5 ns pulse is centred on a frequency that differs from the counted one by an amount that depends on the corner. With the resistor-loaded core, 0.75 mA tails and the sliced driver (trim bench, schematic with the core extracted from its layout, gain code 7, the target count TARGET2 = 358 trimmed at tt):

| corner | band, code found | oscillator in a window (MHz) | antenna-current centre (MHz) | ratio | peak (mA) |
|---|---|---|---|---|---|
| tt | 4, 9 | 717.5 | 742 to 746 | 1.037 | 5.36 to 5.66 |
| ss_cold | 1, 10 | 717.1 | 816 to 819 | 1.140 | 3.59 to 3.79 |
| ss_hot | 1, 23 | 717.7 | 863 to 871 | 1.205 | 2.56 to 2.90 |
| ff_cold | 10, 14 | 717.5 | 675 to 678 | 0.943 | 8.13 to 8.58 |

A probe of one pulse at tt showed the oscillator's own drain crossings a few percent slower than in a window, and the antenna current's zero crossings faster than the drains, so the shift comes from the driver's response to a short burst rather than from the oscillator. Where the driver steers least (ss_hot, 68 % of its tail at 0.45 V of pair overdrive) the shift is largest. The first cut had the opposite sign at tt (4.9 % below) with the diode-loaded core.

A single target count cannot hold the centre within 720 to 780 MHz at every corner while this ratio moves by 26 %. The centre_freq and selfcal rows stay pending with these figures. A driver pair that switches fully at the oscillator's swing (design review E3) is the first thing to try; it needs an oscillator drain that tolerates more than 36 um of gate.

## Where the shift arises: one pulse at tt and at ss_hot

A copy of the trim bench's pulse deck (middle antenna, 4.5 pF and 6 nH, gain code 7, the band and code that the search found: 4 and 9 at tt, 1 and 23 at ss_hot, schematic with the core extracted from its layout) was run with the strobes, the drains and both antenna branches saved.

- The antenna's series branch and the driver's whole output current give the same centre (867 and 866 MHz at ss_hot), so the antenna network does not move it.
- The first drain lobe is long: INJ_P holds the drains from 0.4 ns before OSC_EN, and the lobe lasts 1.1 ns at tt and 1.0 ns at ss_hot, against half-periods of 0.70 ns after it.
- DRV_EN rises with OSC_EN, but the driver's mirrors start from AVDD and its output current comes 0.7 ns later at tt and 1.0 ns later at ss_hot. At tt the antenna carries most of the long first lobe; at ss_hot it carries almost none of it (14 uA), and the pulse is one and a half shorter lobes, whose spectrum sits higher. At ff_cold, where the driver is fastest, it carries all of it and the centre is lowest (0.94 of the counted frequency).

So the ratio follows the driver's turn-on delay against the oscillator's long first lobe, not the oscillator's running frequency.

## What-if runs on the sequence (not in the product)

The same deck, with behavioural stand-ins in an experiment copy of hinpulse_tx (not committed, since the product allows no ideal element between its blocks), at tt and ss_hot:

| Run | Change (experiment copy only) | Centre tt (MHz) | Centre ss_hot (MHz) | ss_hot / tt | Peak ss_hot (mA) |
|---|---|---|---|---|---|
| as built | none | 744 | 867 | 1.165 | 2.84 |
| 1 | driver enabled from the level-shifted bit, so its mirrors have settled by the first lobe | 531 | 643 | 1.21 | 3.77 |
| 2 | injection cut off as OSC_EN rises, so the first lobe is not held | 808 | 891 | 1.10 | 2.61 |
| 3 | both | 555 | 561 | 1.01 | 3.56 |

Run 3 removes the corner spread, but the driver then passes the injected step before OSC_EN, a baseband lobe that puts the lower -10 dB point near 80 MHz and the centre at 0.77 of the oscillator frequency. These runs are analysis, not attempts on the product; the attempts follow.

## Attempts on the sequence: driver and injection timing

A pulse run at each corner with the strobes and the driver's slice-3 nodes saved (middle antenna, band and code as found by the trim bench's search, gain code 7, the extracted core, the other blocks as scratch netlists of their schematics with only the listed sizes changed) shows where the driver's delay arises. At ss_hot DRV_EN rose 0.06 ns after OSC_EN; the enable of slice 3 (E2, a NAND and an 8/4 um inverter driving 120 um of tail switches) followed 0.5 to 0.8 ns later; the pMOS diode node then needs about 0.25 ns and the sinking mirror another 0.3 ns. INJ_P fell slowly through a 1 um pull-down, holding the chosen source node for 0.4 ns after OSC_EN, and HOLD (three small stages after the fast bit) released the pull-ups only as OSC_EN rose, so the pre-drop had no time to bring the other source node to its running level.

The oscillator frequency in a window is 717.1 to 717.7 MHz at all four corners (TARGET2 = 358). The figure of merit is the spread of the centre against it, the largest ratio over the smallest; 720 to 780 MHz needs at most 1.083.

| Attempt | Change (cumulative from 2) | Centre tt | ss_cold | ss_hot | ff_cold | Spread |
|---|---|---|---|---|---|---|
| as built | none | 744 | 817 | 867 | 676 | 1.28 |
| 1 | gain-slice enables sized for their tail switches (NAND 2 to 6 um, inverter up to 32/12 um) | 736 | 807 | 836 | 669 | 1.25 |
| 2 | 1, and DRV_EN from a NOR of its own with a 24/10 um inverter, no longer on HOLD_N | 695 | 760 | 841 | 640 | 1.31 |
| 3 | 2, and 6 um pull-downs that end INJ_P and INJ_N as OSC_EN rises | 756 | 783 | 825 | 698 | 1.18 |
| 4 | 3, and the fast bit, the HOLD NOR and the HOLD inverter three and two times wider, so HOLD is released before OSC_EN | 761 | 781 | 783 | 702 | 1.12 |
| 5 | 4, with still larger enables and a 32/12 um DRV_EN inverter | 750 | 770 | 831 | 693 | 1.20 |
| 6 | 1 and the sizes of 3 and 4 on the shared HOLD_N NOR (no new gate) | 756 | 776 | 796 to 805 | 697 to 698 | 1.15 |
| 7 | 4, with the DELAY3 inputs of both NORs small again and the DELAY3 source 16 um (below) | 757 to 759 | 776 to 778 | 781 to 812 | 698 to 701 | 1.16 |
| 8 | 7, and the oscillator's pre-drop devices M24 and M25 40 um (from 8) with 80 um clamps (from 20), so that the other source node reaches its running level before OSC_EN (osc_core notes) | 769 to 772 | 775 to 776 | 737 to 753 | 723 to 726 | 1.07 |

Attempt 2 alone made the spread worse: the driver then passed the whole held first lobe at tt and ff_cold while still missing it at ss_hot. Cutting the injection at OSC_EN (3) and releasing HOLD earlier (4) shorten that lobe, so what the driver misses of it matters less. Attempt 5 shows how sensitive ss_hot is: 0.07 ns earlier driver current moved its centre by 48 MHz, because at ss_hot the driver comes on inside the first lobe. In attempt 4 the wider DELAY3 inputs of the two NORs loaded the starved DELAY3 node (25 uA), so DRV_EN fell 3.1 ns after OSC_EN instead of 1.4 ns and the power bench at tt gave 243 uW against 176 uW (44 pJ more a pulse, all after the bit). Attempt 7 keeps the DELAY3 inputs at 2 and 1 um and raises the DELAY3 source from 10 to 16 um, so DRV_EN falls 1.36 to 1.62 ns after OSC_EN again. With it the centre still spread by 1.16 (757 to 759 MHz at tt, 776 to 778 at ss_cold, 781 to 812 at ss_hot, 698 to 701 at ff_cold over the four antennas): at ss_hot the driver's current arrives 0.95 ns after OSC_EN, inside the first lobe, against 0.27 ns at ff_cold, and a few tens of picoseconds there moved the centre by tens of MHz.

Attempt 8 shortens the first lobe itself: the pre-drop devices of the oscillator bring the other source node to its running level before OSC_EN (osc_core notes, where a sweep of their widths is recorded). The wider devices add drain capacitance on SP and SN, so the search lands on other codes, and cal_ctrl's count was lowered from 358 to 353 (706 MHz in a window) to set the centres between the lowest corner and the highest. Figures of 8 in the table are from the trim bench with that count, over the four antennas, osc_core extracted from its drawn layout (signoff sim trim at each corner, band and code 4 and 9 at tt, 1 and 12 at ss_cold, 1 and 25 at ss_hot, 10 and 12 at ff_cold). The centre is now inside 720 to 780 MHz at all four corners, with 4.3 MHz of margin at ss_cold and 3.3 MHz at ff_cold. The peak at ss_hot is 2.85 to 3.14 mA, so peak_current stays open there; selfcal, the whole circuit calibrating itself, is judged by the system bench at each corner.

## Centre by gain code at tt

Same deck at tt, band 4 and code 9, middle antenna, with the sequence as first built:

| Gain code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| centre (MHz) | 672 | 727 | 734 | 741 | 738 | 741 | 741 | 744 |
| peak (mA) | 0.75 | 1.42 | 2.14 | 2.80 | 3.47 | 4.13 | 4.87 | 5.36 to 5.66 (trim bench) |

Codes 2 to 7 lie within 1.4 %; codes 0 and 1 fall 9.7 % and 2.3 % below code 7. The design review (E4) asks cal_ctrl to read GAIN and keep a target count for each code when the offset differs by more than 0.5 %; cal_ctrl then took a count for each code from this table (cal_ctrl notes). A table trimmed at tt alone would not hold the other corners, where the gain-0 centre was 812 MHz at ss_cold, 844 at ss_hot and 628 at ff_cold against 816 to 819, 863 to 871 and 675 to 678 at code 7.

With the sequence of attempt 4 (same deck and settings):

| Gain code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| centre (MHz) | 731 | 758 | 758 | 763 | 757 | 760 | 759 | 761 |
| peak (mA) | 0.71 | 1.37 | 2.12 | 2.78 | 3.58 | 4.22 | 4.99 | 5.64 |

Codes 1 to 6 now lie within 0.5 % of code 7, and code 0 3.9 % below it. At gain code 0, at the band and code that the gain bench's search had found (5 and 24 at tt, 1 and 9 at ss_cold, 1 and 21 at ss_hot, 11 and 14 at ff_cold), the centre moved from 668 to 727 MHz at tt, from 811 to 807 at ss_cold, from 842 to 837 at ss_hot and from 621 to 675 at ff_cold.

## Polarity at ss_cold after the bias repair

With the bias lines repaired (one diode a line, VBN_OSC held through a burst, tails at 600 uA), the polarity bench at band 4, code 9 gave a correlation of -0.885 in mismatch sample 3 at ss_cold, against the specification's -0.9, and -0.940 to -0.970 in the other nine samples there; tt, ss_hot and ff_cold stayed at -0.966 or below (clean-clone CI run of 9fd22bf, extracted core). Before the repair the worst sample at ss_cold gave -0.960. The whole-circuit bench at ss_hot shows a related asymmetry after calibration: its positive bits centre at 752.2 to 753.1 MHz and its negative bits at 764.5 to 764.7 MHz. Neither has been traced yet. The tails now carry more current in a pulse than before at the slow corners, so the injection's lead over the pair's mismatch offset is smaller, and that is the first thing to check.

## Centre by bit order and polarity at ss_hot

A copy of the polarity deck at band 1, code 23 (the system bench's band and code at ss_hot), with a bit at 5 ns and one of the other polarity at 35 ns, was run in both orders (signoff sim at ss_hot and tt, tree of 1fc5862, extracted core, reltol 1e-4 and 10 ps):

| Corner | Order | First bit (MHz) | Second bit (MHz) |
|---|---|---|---|
| ss_hot | positive, then negative | 751.3 | 771.7 |
| ss_hot | negative, then positive | 754.5 | 763.9 |
| tt | positive, then negative | 836.9 | 831.0 |
| tt | negative, then positive | 835.7 | 831.7 |

At ss_hot the bit that follows another by 30 ns centres 1.3 to 2.7 % higher than the first, in either order, and the negative bit sits 0.4 to 1.0 % above the positive one at the same place in the order. At tt the same runs agree within 0.7 %.

## State left in the injection gates and the driver tails

The review bench review_after (make review) sends a 250 ns calibration window and then four bits at 1 MHz, positive and negative in turn, each with POL set 500 ns ahead, and compares each bit with a bit from idle of the same polarity at the same band and code. On the tree of 1fc5862 (signoff sim review_after, osc_core extracted, band and code from the bench's own search) it gave:

| Corner | Band, code | Idle bits +, - (MHz) | Bits after the window (MHz) | Worst against idle |
|---|---|---|---|---|
| tt | 4, 8 | 773.2, 771.9 | 768.2, 768.0, 768.4, 767.9 | 0.65 % |
| ss_hot | 1, 25 | 750.7, 754.2 | 753.8, 764.4, 752.2, 764.1 | 1.36 % |

The ss_hot negative bits after the window reproduce the whole-circuit bench's 764.5 MHz. Every node voltage of that run just before its second bit was compared with the operating point of the idle negative bit. Apart from the limiter's idle nodes, the nodes that differ are the inner nodes of the two injection gates (INJ_P1 and INJ_P2 at 1.05 V against 1.50 V, INJ_N1 and INJ_N2 at 0.86 V against 0.70 V), the driver's tail nodes TAIL0 to TAIL3 (1.62 V against 1.77 V) and MID (0.846 V against 0.802 V). Each injection gate is a three-input NOR whose pMOS stack had BITF_N at the supply and the polarity input next to the output, so while idle its inner nodes hang between the stack and the output's pull-downs at a level that only leakage sets and that depends on the data and on when POL last changed. The tail nodes float in the same way behind the open unit switches. Setting the idle bit's operating point to the after-window levels (.ic, ss_hot) moved it as follows:

| Nodes set to the after-window levels | Idle negative bit (MHz) |
|---|---|
| none | 754.2 |
| INJ_N1, INJ_N2 | 758.4 |
| TAIL0 to TAIL3 | 758.9 |
| MID | 755.6 |
| all of them | 764.4 |

So the spread after calibration at ss_hot is state carried from one pulse to the next, as in the clamp nodes before, and not a property of the polarity itself.

## Injection gates with defined inner nodes

The pMOS stacks were reordered with the polarity input at the supply, OSC_EN in the middle and BITF_N next to the output. The logic is unchanged, and while the gate's polarity is selected its inner nodes now rest at AVDD between bits, so every pulse starts from the same state. The injection then carries the inner nodes' charge as well, which moves the pulse centre. Idle bits at the trim bench's band and code, in MHz (positive, negative; copies of the review decks, osc_core extracted, schematic sequencer netlists substituted, every stack device in one finger):

| Stack | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| BITF_N at the supply, 8 um (before) | 773.2, 771.9 | | 750.7, 754.2 | |
| polarity at the supply, 8 um | 759.7, 758.7 | 765.6, 765.4 | 787.2, 788.6 | 729.2, 728.0 |
| polarity at the supply, 4 um | 761.1, 759.4 | | 682.6, 793.6 | |
| polarity at the supply, 2 um | 810.0, 901.4 | | 650.2, 653.8 | |
| polarity at the supply, 12 um | 757.0, 756.1 | | 774.3, 775.9 | |
| polarity at the supply, 16 um | 756.6, 755.7 | 761.7, 762.5 | 766.2, 767.9 | 729.2, 727.2 |
| polarity at the supply, 24 um | 756.5, 756.1 | 760.2, 761.1 | 765.0, 766.4 | 731.8, 729.9 |
| inner nodes at 0 V (.ic, 8 um, before) | 774.0, 772.6 | | 713.9, 733.0 | |

A weaker injection lets the pair's own start decide the first lobe, and the two polarities part (2.6 % with the inner nodes at 0 V at ss_hot, 15 % with a 4 um stack). From 12 um up the centre settles, and at 16 um the corners span 727 to 768 MHz against 734 to 773 MHz before, with the two polarities within 0.3 % at every corner. The stack is drawn at 16 um in two fingers, which doubles the stack's load on OSC_EN, BITF_N and the polarity lines; the sequencer bench meets every row at the four corners with it.

With the reordered 8 um stack the bits after a window agreed with the idle bits within 0.13 % at ss_hot, 0.38 % at ff_cold, 0.52 % at tt and 0.58 % at ss_cold (review_after at the trim bench's band and code). The first bit after the window is the lowest at every corner, which points at MID and the driver tails, whose levels a window still moves. A pMOS on each tail node to AVDD while its slice is off (1 um) lowered both idle bits at ss_hot by about 1 % and left them 0.36 % apart; it is not drawn yet, and its effect on the bits after a window has not been run.

With the 16 um stacks as drawn (two fingers), runs on this tree with osc_core extracted (signoff sim, one corner each):

| Bench | Corner | Result |
|---|---|---|
| review_after, band 4, code 8 | tt | idle 756.3 and 755.5 MHz, bits after the window 753.0 to 755.1 MHz, worst 0.43 % |
| review_after, band 1, code 25 | ss_hot | idle 765.2 and 766.9 MHz, bits after the window 765.8 to 767.2 MHz, worst 0.21 % |
| trim | ss_hot | band 1, code 25, centre 763.9 to 767.3 MHz, peak 3.26 to 3.41 mA (before: 745.6 to 757.2 MHz, 3.26 to 3.39 mA) |
| trim | ff_cold | band 10, code 11, centre 728.1 to 730.7 MHz, peak 7.02 to 7.51 mA (before: 733 to 736 MHz) |
| polarity, ten mismatch samples | ss_cold | correlation -0.999 to -0.995 (before: -0.885 at worst) |
| polarity, ten mismatch samples | ss_hot | correlation -0.999 to -0.995 (before: -0.966 at worst) |
| review_after, band 1, code 11 | ss_cold | idle 761.0 and 761.8 MHz, bits after the window 759.5 to 761.6 MHz, worst 0.21 % |
| review_after, band 10, code 11 | ff_cold | idle 729.2 and 727.3 MHz, bits after the window 725.6 to 727.4 MHz, worst 0.49 % |
| gain, search at code 0 | ss_cold | band 0, code 24, centre 790.1 MHz (before: 792.2 MHz) |
| gain, search at code 0 | ss_hot | band 0, code 31, centre 811.9 MHz (before: 799.1 MHz) |

The stronger injection also settles the polarity: the sample that gave -0.885 at ss_cold now gives -0.995. The first bit after a window is still the lowest at every corner, by 0.2 to 0.5 %, which MID and the driver's tail nodes leave. At gain code 0 the centre moved up by 1.6 % at ss_hot, further from its row.

The whole circuit with the redrawn injection gates (system bench, clean-clone CI run of a commit with the design of fda88c7, osc_core extracted) calibrated to 0.44 % at tt, 1.38 % at ss_cold, 2.41 % at ss_hot and 3.55 % at ff_cold, with the six bits after calibration within 0.23 to 0.32 % of each other at every corner (1.66 % at ss_hot before). The ff_cold error, with its pulses near 723 MHz, leaves the least margin against the 4 % row, since the gates lowered the pulse centre there by about 0.7 %.

The review_after runs above were made before the held-drain bias block, the 110 pF VBN_DRV and the target count of 356. On the tree of 7e346b8 review_after gave the following (signoff sim of review/review.toml at each corner, osc_core extracted, search at gain code 7); review_window and review_tail were not run:

| Corner | Band, code | Idle bits (MHz) | Bits after the window (MHz) | Worst (limit 0.5 %) |
|---|---|---|---|---|
| tt | 4, 16 | 765.1 and 766.4 | 763.7 to 766.1 | 0.18 % |
| ss_cold | 1, 20 | 747.4 and 750.2 | 749.5 to 751.5 | 0.55 %, missed |
| ss_hot | 0, 9 | 768.3 and 769.1 | 764.8 to 767.8 | 0.45 % |
| ff_cold | 10, 17 | 732.7 and 731.3 | 729.7 to 731.1 | 0.40 % |

At ss_cold the first bit after the window centres 0.55 % above the positive idle bit, while at the other corners it is the lowest bit. The cause has not been traced.

## Centre against AVDD

The calibration window hardly moves with AVDD, and the pulse centre does. The trim bench of configuration avdd_range (clean-clone CI run of 431662d, extracted core) gives:

| Corner | Band, code | Window (MHz) | Centre, four antennas (MHz) |
|---|---|---|---|
| tt, 0 C, 2.25 V | 4, 9 | 713.3 | 781.6 to 784.9 |
| tt, 27 C, 2.25 V | 4, 14 | 714.0 | 779.0 to 782.8 |
| tt, 70 C, 2.25 V | 4, 24 | 713.8 | 773.8 to 778.4 |
| ff, 0 C, 2.25 V | 10, 12 | 713.6 | 773.0 to 776.5 |
| ss, 0 C, 2.75 V | 1, 22 | 713.3 | 733.9 to 735.8 |
| ss, 70 C, 2.75 V | 0, 12 | 712.9 | 728.0 to 730.8 |

The lowest centre of the project corners is 732 to 734 MHz at ff_cold (README), so the centres span 728 to 785 MHz, a ratio of 1.078 against the 1.083 that 720 to 780 MHz allows. A target count of 353 instead of 356 would scale them to about 722 to 778 MHz, with under 2 MHz to spare at either end; it would not remove the dependence on AVDD, and it was not made.

Pulse runs at tt, band 4, code 14, the middle antenna and a positive bit (copies of the trim bench's pulse deck, extracted core) give 780.5, 763.7 and 742.6 MHz at AVDD 2.25, 2.5 and 2.75 V, 5.1 % over the range, while the window moves from 714.1 to 711.9 MHz between 2.25 and 2.5 V. The same deck with the sequencer and the level shifters of DIN, POL, CAL_RUN and TX_EN on a supply of their own (an experiment copy of hinpulse_tx, not committed) gave, in MHz:

| Core AVDD | sequencer at 2.25 V | at 2.5 V | at 2.75 V |
|---|---|---|---|
| 2.25 V | 780.5 | 769.0 | 758.9 |
| 2.5 V | 787.2 | 763.7 | 749.4 |
| 2.75 V | 821.9 | 763.8 | 742.6 |

With the sequencer held at 2.5 V the core and the driver move the centre by 0.7 % over the range, so the shift comes from the strobes. Two things in the sequencer move with AVDD. HOLD and DRV_EN come from the unstarved copy of the bit gate through four plain gate delays, while OSC_EN comes through the starved chain, so HOLD led OSC_EN by 0.144, 0.200 and 0.262 ns and DRV_EN by 0.048, 0.112 and 0.180 ns at 2.25, 2.5 and 2.75 V. And INJ_P and INJ_N swing to AVDD, so the pre-drop devices of osc_core pull harder and their gate edge comes earlier at a higher AVDD.

Attempts, each judged by the same pulse runs at tt (band 4, code 14) and at ss and 70 C (band 0, code 9; code 12 at 2.75 V from attempt 4 on, the code that the search finds there), with scratch netlists of the sequencer:

| Attempt | Change | tt at 2.25, 2.5, 2.75 V (MHz) | ss, 70 C at 2.25, 2.75 V (MHz) | Result |
|---|---|---|---|---|
| as built | none | 780.5, 763.7, 742.6 | 768.3, 725.6 (window 709.6 MHz at 2.75 V) | |
| 1 | HOLD and DRV_EN gates driven from DELAY2, after the second starved stage | 729.0, 719.8, 716.3 | | leads of 0.10 to 0.11 ns (HOLD) and 0 ns (DRV_EN) at every AVDD, but the load on DELAY2 made OSC_EN 0.34 to 0.67 ns wider than DIN and the set-up delay 1.54 ns at ss_hot (sequencer bench, limits 0.15 and 1.5 ns); the 3 ns pulses hid the shift |
| 2 | 1, with MD8 at 10 um | 742.7, 724.8, 708.3 | | OSC_EN still too wide |
| 3 | 1, with the injection gates on DELAY2_N | | | the injection no longer reached half of AVDD before OSC_EN |
| 4 | 1, the inverter after the fast bit gate removed, MH6 and MG1 at 2 um, MD10 at 35 fingers | 768.7, 747.4, 731.2 | 773.7, 720.1 | every sequencer row met at the four corners and the leads flat, but the centre still moves by 5.1 % at tt and by 7.4 % at ss |
| 5 | 4, with HOLD from BIT_N through an inverter, about 0.4 ns ahead of OSC_EN | 740.2, 711.0 at 2.25 and 2.75 V | 772.2, 735.1 | 4.1 % at tt and 5.0 % at ss |
| 6 | 4, with HOLD from the fast bit gate as built | 768.9, 732.6 at 2.25 and 2.75 V | 779.1, 728.8 | 4.9 % and 6.9 % |

Attempt 4 with the trim bench (configuration avdd_range) gave 765.9 to 775.8 MHz at tt and 2.25 V, 746.9 to 752.5 MHz at ff, 0 C and 2.25 V, and 718.8 to 722.0 MHz at ss, 70 C and 2.75 V, so it moved the miss from tt at 2.25 V to ss at 2.75 V rather than removing it. At ss, 0 C and 2.75 V its search ended at band 2, code 31 (700.1 MHz, centre 705.4 to 706.3 MHz), because bands 2 and 3 gave the same window at code 16 (687.9 and 687.1 MHz) and band 1 gave 729.6 MHz, so the BAND0 unit did not engage there; why was not traced. None of the attempts is kept, and the sequencer is as before.

The leads were not the main cause. With only the two injection gates on their own 2.5 V supply (experiment copy), the design as built gave 770.2, 763.7 and 748.5 MHz at tt (2.9 % against 5.1 %) and 765.1 and 735.9 MHz at ss and 70 C (4.0 % against 5.9 %), and attempt 4 gave 754.5, 747.4 and 736.9 MHz at tt (2.4 %). An injection drive that does not follow AVDD needs a supply-independent level in the sequencer, which the macro does not have, and it would change the injection strength that sets the polarity (injection gate sizes above). It has not been built, and the row centre_freq of avdd_range stays on the pending list with the figures of the design as built.
