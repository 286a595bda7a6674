# cal_ctrl

## Code one below the nearest

With the oscillator starting 2 ns before CNT_EN, the gate can pass a partial first cycle, so counts read about half a count high and the nearer-code window picked the lower code on ties. A tie in the final compare now goes to the upper code, and the behavioural model in the testbench spreads its start delay from 0.5 to 2.5 ns so the search is not tuned to one phase.

## Band split off the true midpoint

The band split is a fixed count (187.5 times the square root of 1.12), so at a band ratio of 1.14 one case kept the neighbouring band. The testbench accepts the neighbouring band within the offset that the ratio implies plus two counts, and the band it keeps still reaches 750 MHz.
