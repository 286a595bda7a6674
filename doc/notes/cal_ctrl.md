# cal_ctrl

## Code one below the nearest

With the oscillator starting 2 ns before CNT_EN, the gate can pass a partial first cycle, so counts read about half a count high and the nearer-code window picked the lower code on ties. A tie in the final compare now goes to the upper code, and the behavioural model in the testbench spreads its start delay from 0.5 to 2.5 ns so the search is not tuned to one phase.

## Band split off the true midpoint

The band split is a fixed count (187.5 times the square root of 1.12), so at a band ratio of 1.14 one case kept the neighbouring band. The testbench accepts the neighbouring band within the offset that the ratio implies plus two counts, and the band it keeps still reaches 750 MHz.

## Sixteen bands

With sixteen bands a fixed split no longer fits, because the ratio between neighbouring bands falls from the first to the last. Each band window now compares with its own split, the smallest count whose square exceeds TARGET2 squared times the ratio of band b + 1 to band b, computed from BAND_UNIT_PERMILLE by a constant function and selected by the band under trial. The band search takes four windows (start at band 7, then each bit from the top), the code search five and the neighbour compare one, ten in all. The unit is read from the bands bench (unit_permille) and was 20 per mille with 3.8 um units. With the present 4.4 um units the bands bench gives 25.9 at tt and 23.9 to 28.2 over the corners, and the controller uses 27. The testbench sweeps the band unit over 0.84 to 1.16 times its design value.

## One target count for every gain code

At tt the pulse centre at gain codes 0 and 1 lies 9.7 % and 2.3 % below code 7 for the same oscillator (pulse notes, centre by gain code), over the 0.5 % that the design review (E4) allows one count. cal_ctrl now reads GAIN and keeps a target for each code (TARGETS2, in half counts), with the band splits of the selected target in a table built at elaboration. The ctrl bench adds twenty calibrations at each of codes 0 to 6 against their own targets (670 in all, no failure).

| Attempt | Targets, codes 0 to 7 | Result | Run |
|---|---|---|---|
| 1 | 396, 366, 363, 359, 361, 359, 359, 358: each 358 times the centre at code 7 over the centre at that code | the search at code 0 found band 1 and code 18, and the centre fell from 672 to 586 MHz (bandwidth 1032 MHz): at code 0 the centre does not follow the count | gain bench, tt, schematic with the extracted core |
| 2 | 358, 366, 363, 359, 361, 359, 359, 358: code 0 back to code 7's count | codes 1 to 6 aim their ratio; the search at code 0 found band 5 and code 24, and its centre is 668 MHz at tt | ctrl bench; gain bench at tt, schematic with the extracted core |
| 3 | 373, then 358 for codes 1 to 7, after the driver was enabled ahead of the oscillator (pulse notes, attempt 4): codes 1 to 6 then centre within 0.5 % of code 7 and code 0 3.9 % below it | the search at code 0 found band 3 and code 11, centre 757 MHz at tt: with the driver on from the first lobe, code 0 follows its count | gain bench at tt |
| 4 | 368, then 353 for codes 1 to 7, with the stronger pre-drop of the oscillator (pulse notes, attempt 8) | centre at code 0 766.6 MHz at tt, 680.7 at ss_cold, 730.0 at ss_hot and 741.7 at ff_cold; ss_cold, where the search ends at band 0 and the pulse carries a low lobe (bandwidth 920 MHz), still misses | gain bench at each corner; ctrl bench (0 failures) |

With the first sequence, at code 0 the single always-on unit passed a pulse whose -10 dB band ran from about 70 MHz up, so its midpoint moved with the low edge rather than with the oscillator; once the driver was enabled ahead of the oscillator, the code-0 centre followed its count at tt, ss_hot and ff_cold. The rows measure codes 7 (centre_freq) and 0 (low_gain_centre) only, so the targets of codes 1 to 6 rest on the centre-by-code table at tt and are not checked by a row after the trim. The table of centres by code was taken at tt alone.

## Target count after the held-drain bias

With the held diode drains the oscillator tails run 562.5 uA at every corner, and the trim bench at the old target (353, 706 MHz in a window) centred the antenna current at 757.6 to 760.7 MHz at tt, 742.0 to 745.9 at ss_cold, 761.7 to 765.4 at ss_hot and 723.4 to 726.3 at ff_cold (signoff sim trim at each corner, osc_core extracted). The lowest and highest centres lie about 0.75 % below 750 MHz on average, so the target of codes 1 to 7 is now 356 (712 MHz), which puts them at about 729.6 and 771.9 MHz. Code 0 keeps 368. The clean-clone CI run gives the trim, gain and system figures at the new count (README).
