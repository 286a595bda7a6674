# cal_ctrl

## Code one below the nearest

With the oscillator starting 2 ns before CNT_EN, the gate can pass a partial first cycle, so counts read about half a count high and the nearer-code window picked the lower code on ties. A tie in the final compare now goes to the upper code, and the behavioural model in the testbench spreads its start delay from 0.5 to 2.5 ns so the search is not tuned to one phase.

## Band split off the true midpoint

The band split is a fixed count (187.5 times the square root of 1.12), so at a band ratio of 1.14 one case kept the neighbouring band. The testbench accepts the neighbouring band within the offset that the ratio implies plus two counts, and the band it keeps still reaches 750 MHz.

## Sixteen bands

With sixteen bands a fixed split no longer fits, because the ratio between neighbouring bands falls from the first to the last. Each band window now compares with its own split, the smallest count whose square exceeds TARGET2 squared times the ratio of band b + 1 to band b, computed from BAND_UNIT_PERMILLE by a constant function and selected by the band under trial. The band search takes four windows (start at band 7, then each bit from the top), the code search five and the neighbour compare one, ten in all. The unit is read from the bands bench (unit_permille) and was 20 per mille with 3.8 um units. With the present 4.4 um units the bands bench gives 25.9 at tt and 23.9 to 28.2 over the corners, and the controller uses 27. The testbench sweeps the band unit over 0.84 to 1.16 times its design value.
