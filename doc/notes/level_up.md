# level_up

## Skew and a slow latch at the slow corner

At ss the hv pull-downs, whose gates see only DVDD, barely overcame the cross-coupled pMOS, so Y_N rose slowly and about 100 uA flowed for several nanoseconds. The pull-downs are now asymmetric (6 um on the A side, 16 um on the A_N side) and the pMOS are 0.6 and 2 um, which balances rise against fall. The DIN path skew is 0.06 ns at ss_cold and 0.12 ns at ss_hot.
