# level_up

## Skew and a slow latch at the slow corner

At ss the hv pull-downs, whose gates see only DVDD, barely overcame the cross-coupled pMOS, so Y_N rose slowly and about 100 uA flowed for several nanoseconds. The pull-downs are now asymmetric (6 um on the A side, 16 um on the A_N side) and the pMOS are 0.6 and 2 um, which balances rise against fall. The DIN path skew is 0.06 ns at ss_cold and 0.12 ns at ss_hot.

## Bench load

The bench first loaded Y with 20 fF. It now drives the sequencer's DIN input, biased by the bias block, with TX_EN high so that each edge of A starts or ends a bit, and with the strobes loaded as in the sequencer bench. `signoff sim` of the level_up bench on the schematic, before and after:

| Corner | Skew, 20 fF load (ns) | Rise (ns) | Fall (ns) | Skew, sequencer load (ns) |
|---|---|---|---|---|
| ss_cold | 0.060 | 0.741 | 0.701 | 0.040 |
| tt | | 0.490 | 0.360 | 0.130 |
| ss_hot | | 0.802 | 0.683 | 0.120 |
| ff_cold | | 0.347 | 0.223 | 0.124 |

The skew row applies at ss_cold only, where it is met. The current with A high now reads about 4 nA against 0.5 pA before, inside the 100 nA row; its source has not been traced.
