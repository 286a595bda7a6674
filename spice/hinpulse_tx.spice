* hinpulse_tx: every analog block of hinpulse, with the wire loads between them
.subckt hinpulse_tx AVDD DVDD VSS IBIAS DIN POL GAIN2 GAIN1 GAIN0 BAND3 BAND2 BAND1 BAND0
+ CODE4 CODE3 CODE2 CODE1 CODE0 CAL_RUN DIV_RST TX_EN Q3 Q2 Q1 Q0 ANTP ANTN

* bias
xbias IBIAS OSC_EN DRV_EN VBN_OSC VBN_DRV VBN_DLY VBN_LIM AVDD VSS bias

* logic inputs up to AVDD
xup_din DIN din_h din_hn DVDD AVDD VSS level_up
xup_pol POL pol_h pol_hn DVDD AVDD VSS level_up
xup_cal CAL_RUN cal_h cal_hn DVDD AVDD VSS level_up
xup_txen TX_EN txen_h txen_hn DVDD AVDD VSS level_up
xup_g2 GAIN2 g2_h g2_hn DVDD AVDD VSS level_up
xup_g1 GAIN1 g1_h g1_hn DVDD AVDD VSS level_up
xup_g0 GAIN0 g0_h g0_hn DVDD AVDD VSS level_up
xup_b3 BAND3 b3_h b3_hn DVDD AVDD VSS level_up
xup_b2 BAND2 b2_h b2_hn DVDD AVDD VSS level_up
xup_b1 BAND1 b1_h b1_hn DVDD AVDD VSS level_up
xup_b0 BAND0 b0_h b0_hn DVDD AVDD VSS level_up
xup_c4 CODE4 c4_h c4_hn DVDD AVDD VSS level_up
xup_c3 CODE3 c3_h c3_hn DVDD AVDD VSS level_up
xup_c2 CODE2 c2_h c2_hn DVDD AVDD VSS level_up
xup_c1 CODE1 c1_h c1_hn DVDD AVDD VSS level_up
xup_c0 CODE0 c0_h c0_hn DVDD AVDD VSS level_up

* strobes
xseq din_h pol_h cal_h txen_h VBN_DLY OSC_EN HOLD EQ INJ_P INJ_N WELL_HOLD DRV_EN LOAD CNT_EN
+ AVDD VSS sequencer

* tune voltage
xdac c4_h c3_h c2_h c1_h c0_h c4_hn c3_hn c2_hn c1_hn c0_hn VTUNE AVDD VSS tune_dac

* oscillator
xosc OSC_EN HOLD EQ INJ_P INJ_N WELL_HOLD b3_h b2_h b1_h b0_h VTUNE VBN_OSC OUTP OUTN AVDD VSS osc_core

* antenna driver
xdrv OUTP OUTN DRV_EN LOAD g2_h g1_h g0_h VBN_DRV ANTP ANTN AVDD VSS driver

* counting path
xlim OUTP OUTN OSC_EN CNT_EN VBN_LIM CLK AVDD DVDD VSS limiter
xdiv CLK DIV_RST Q3 Q2 Q1 Q0 DVDD VSS divider

* wire loads between blocks
xw_outp OUTP VSS cparasitic c=20f
xw_outn OUTN VSS cparasitic c=20f
xw_antp ANTP VSS cparasitic c=40f
xw_antn ANTN VSS cparasitic c=40f
xw_vtune VTUNE VSS cparasitic c=10f
xw_clk CLK VSS cparasitic c=5f
xw_osc_en OSC_EN VSS cparasitic c=15f
xw_hold HOLD VSS cparasitic c=15f
xw_eq EQ VSS cparasitic c=10f
xw_drv_en DRV_EN VSS cparasitic c=15f
xw_load LOAD VSS cparasitic c=15f
xw_cnt_en CNT_EN VSS cparasitic c=10f
xw_well_hold WELL_HOLD VSS cparasitic c=10f
xw_inj_p INJ_P VSS cparasitic c=10f
xw_inj_n INJ_N VSS cparasitic c=10f
.ends
