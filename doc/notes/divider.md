# divider

## Count lost at ff 70 C with the clock stopped

A run at ff, 70 C and DVDD 1.08 V (outside the sign-off corners) lost the count: three Q bits changed within 300 ns after the clock stopped. A floating low EVAL node leaks high through the off precharge pMOS while its stage's clock sits high. Weak keepers on EVAL and STATE (L of 2 um, then 0.8 um) kept the state but broke counting at 1.2 GHz through their load and fighting, so they were removed. A keeper enabled only while the clock is high is the likely fix. It was closed by the sample keeper below, whose transient shows that the first node to fail is a floating low SAMPLE rather than EVAL.

## Count lost at the ff 70 C crossing, and the sample keeper

The divider bench at the crossing ff_hot_low of crossings/crossings.toml (ff, 70 C, AVDD 2.25 V, DVDD 1.08 V) gave count_err 12, hold_err 3 and rst_err 0 on the schematic before this change. The Q bits read at the end of both counting windows were right, and the errors came from the Q bits held after the clock had stopped. Every run in this section is the divider bench (benches/divider.sp) on the netlist of xschem/divider.sch, at the corner named in the table.

A transient of the same deck with the inner nodes saved showed the cause in the first hold phase, the only one examined. With the clock held low after a count of 12, stage 2 sits with its own clock (STATE1) high and its state low. Its SAMPLE node is then low and floats, since MP22 is off through its gate and MN21 through STATE2. It leaked up through MP22 from -0.10 V to 0.11 V in 170 ns and began to turn MN22 on, which pulled EVAL2 from 0.85 V to 0.60 V, so STATE2 had risen to 0.27 V by the end of the 300 ns window. The other dynamic nodes moved far less in the same run: a low EVAL under a high clock (EVAL1) rose from 0.05 V to 0.23 V, and a state under a low clock held within 0.04 V.

The fix is a weak nMOS keeper in every stage (MN08, MN18, MN28, MN38, W 0.15 um, L 0.5 um) from SAMPLE to FOOT, gated by EVAL. It conducts only while the stage's clock is high (FOOT is grounded through the clocked foot device, MN03 in stage 0, only then) and EVAL is high, which is exactly the case that failed, and it turns itself off as EVAL falls in a normal evaluation. Wire estimates of 0.5 fF on SAMPLE and EVAL and 1 fF on STATE were added at the same time, since the schematic had none.

Two fuller keeper sets were tried first on the same corner and failed to count. A pMOS from GUARD to EVAL and an nMOS from EVAL to FOOT, both gated by STATE (with the sample keeper, all 0.15/0.5 um), gave count_err 37 at ff_hot_low and at ss_cold, because the EVAL keeper pulls EVAL down at the clock edge before the old high STATE has fallen, so the stage latches. The pMOS alone with the sample keeper still gave count_err 34 and hold_err 1 at ff_hot_low.

| Run | count_err | hold_err | rst_err |
|---|---|---|---|
| ff_hot_low, before | 12 | 3 | 0 |
| ff_hot_low, all three keepers | 37 | 0 | 0 |
| ss_cold, all three keepers | 37 | 0 | 0 |
| ff_hot_low, EVAL pMOS and sample keeper | 34 | 1 | 0 |
| ff_hot_low, sample keeper alone | 0 | 0 | 0 |
| ff_hot_low, sample keeper and wire loads | 0 | 0 | 0 |
| ss_hot_bcs and ff_cold_wcs, sample keeper and wire loads | 0 | 0 | 0 |
| tt, ss_cold, ss_hot, ff_cold of signoff/hinpulse.toml, sample keeper and wire loads | 0 | 0 | 0 |
