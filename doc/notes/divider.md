# divider

## Count lost at ff 70 C with the clock stopped

A run at ff, 70 C and DVDD 1.08 V (outside the sign-off corners) lost the count: three Q bits changed within 300 ns after the clock stopped. A floating low EVAL node leaks high through the off precharge pMOS while its stage's clock sits high. Weak keepers on EVAL and STATE (L of 2 um, then 0.8 um) kept the state but broke counting at 1.2 GHz through their load and fighting, so they were removed. A keeper enabled only while the clock is high is the likely fix. It was closed by the sample keeper below, whose transient shows that the first node to fail is a floating low SAMPLE rather than EVAL.

## Count lost at the ff 70 C crossing, and the sample keeper

The divider bench at the crossing ff_hot_low of crossings/crossings.toml (ff, 70 C, AVDD 2.25 V, DVDD 1.08 V) gave count_err 12, hold_err 3 and rst_err 0 on the schematic before this change. The Q bits read at the end of both counting windows were right, and the errors came from the Q bits held after the clock had stopped. Every run in this section is the divider bench (benches/divider.sp) on the netlist of xschem/divider.sch, at the corner named in the table.

A transient of the same deck with the inner nodes saved showed the cause in the first hold phase, the only one examined. With the clock held low after a count of 12, stage 2 sits with its own clock (STATE1) high and its state low. Its SAMPLE node is then low and floats, since MP22 is off through its gate and MN21 through STATE2. It leaked up through MP22 from -0.10 V to 0.11 V in 170 ns and began to turn MN22 on, which pulled EVAL2 from 0.85 V to 0.60 V, so STATE2 had risen to 0.27 V by the end of the 300 ns window. The other dynamic nodes moved far less in the same run: a low EVAL under a high clock (EVAL1) rose from 0.05 V to 0.23 V, and a state under a low clock held within 0.04 V.

The fix then was a weak nMOS keeper in every stage (MN08, MN18, MN28, MN38, W 0.15 um, L 0.5 um) from SAMPLE to FOOT, gated by EVAL. It conducted only while the stage's clock was high (FOOT is grounded through the clocked foot device, MN03 in stage 0, only then) and EVAL was high, which is exactly the case that failed, and it was meant to turn itself off as EVAL falls in a normal evaluation. The keepers fought that evaluation at ff 0 C and were removed (last section). Wire estimates of 0.5 fF on SAMPLE and EVAL and 1 fF on STATE were added at the same time, since the schematic had none.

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

## Count lost at ff 0 C and DVDD 1.08 V, and the keepers removed

At ff, 0 C and DVDD 1.08 V the divider stopped counting: the fourth stage stopped toggling, Q3 stayed high and the divider bench gave count_err 24 (corner ff_cold_low of signoff/divider_hot.toml, schematic). A bench of the same clock path with a 100 MHz clock for 24 edges read 8, and 188 edges at 755 MHz read 12. With the same netlist the divider bench met every row at ff 0 C with DVDD 1.2 and 1.32 V, at ff 70 C with 1.08 V, and at tt and ss at 0 C with 1.08 V. The sign-off corners pair fast MOS at 0 C with 1.32 V, and ff_hot_low is at 70 C, so none of them showed it.

The sample keepers caused it. A keeper conducts while its stage's clock is high and EVAL is high, and EVAL is still precharged high when the clock rises, so at every evaluation the keeper discharges SAMPLE, the gate of the evaluating nMOS, while EVAL is being pulled down. The rising STATE then pulls SAMPLE down through the input nMOS as well. At 0 C and 1.08 V SAMPLE fell before EVAL had passed the threshold of the STATE stage, so EVAL2 stopped at 0.51 V and STATE2 at 0.76 V, and the next stage saw no clock edge. The keeper is not weak. With gate and drain at 1.08 V, its 0.15/0.5 um nMOS carries 38 uA at ff 0 C, against 179 uA for one 0.5/0.13 um evaluating nMOS.

The keepers countered the leak of the clocked input pMOS (MP12, MP22 and MP32) onto a low SAMPLE while the stage's clock is held high. That pMOS now has twice the minimum length (0.26 um) in stages 1 to 3, and the keepers are gone. At ff 70 C and 1.08 V its off current falls from 2.1 nA to 0.34 nA. Stage 0 keeps 0.13 um, since its clock is held low between windows and its SAMPLE never floats. Over the eight 300 ns holds of the divider bench at ff 70 C and DVDD 1.32 V, a floating low SAMPLE now stays between -0.10 and 0.07 V, and a low EVAL under a high clock, which leaks up through its precharge pMOS as before, rises to 0.36 V at most (0.22 V at 1.08 V).

Every run below is the divider bench (benches/divider.sp) on the netlist of the schematic, as a plain ngspice deck with the kit's MOS corner, or the 100 MHz clock path described above where marked.

| Attempt | ff, 0 C, 1.08 V | ff, 70 C, 1.08 V | Kept |
|---|---|---|---|
| before | count_err 24; 100 MHz reads 8 of 24 | every row met | |
| keepers removed | every row met; 100 MHz reads 24 | count_err 8, hold_err 1 | no |
| input nMOS of the first stage in series with an nMOS gated by EVAL, so SAMPLE cannot fall while EVAL falls; keepers kept | 100 MHz reads 4, and stage 1 fails as well | not run | no |
| keepers removed, clocked input pMOS of stages 1 to 3 at 0.26 um | every row met | every row met | yes |

The last row also met count_err, hold_err and rst_err of 0 at tt, ss and ff, at 0 and 70 C, with DVDD at 1.08, 1.2 and 1.32 V (eighteen runs), and at tt, 27 C and 1.2 V. `signoff sim signoff/divider_hot.toml divider` met every row at ff_cold_low and ff_hot_low. At ss, 0 C and 1.08 V the 100 MHz path deck counted 60 edges exactly at 1.5, 1.8 and 2.1 GHz both before and after the change.

The whole count path was run once at ff_cold_low (ff, 0 C, AVDD 2.75 V, DVDD 1.08 V, bcs passives) in a scratch deck outside the project's benches: hinpulse_tx with osc_core extracted and every other block from its schematic, supplies ramped from zero in 100 ns, IBIAS 5 uA drawn from AVDD with 1 pF, every logic input through an sg13g2_buf_2 on DVDD, GAIN 7, TX_EN low, band 7 and code 16 (the first window of the search), DIV_RST released and CAL_RUN raised for 250 ns 15 us after power-up, the nominal antenna, and 2 fF on each Q. It ran Gear integration at reltol 1e-3 with trtol 1 and KLU, because trapezoidal integration stopped at about 350 ns of the power-up (timestep too small at IBIAS) in some runs of this deck. The count is read as cal_ctrl reads it, 2 x (16 x Q3 falls + Q) at the end of READ.

| Divider | Limiter edges | Q3 falls | Q at the read | count2 | Drains |
|---|---|---|---|---|---|
| before, with the keepers | 189 | 0 | 13 | 26 | 755.0 MHz |
| as now | 189 | 11 | 13 | 378 | 755.1 MHz |

With 378 above the band-7 split of 361, the controller's first window now keeps BAND[3] set, where 26 cleared it and sent the search towards band 0.
