* hinpulse: the analog part with the calibration controller
* the controller runs as RTL in Icarus through d_cosim; its outputs enter through
* bridges with 100 ps edges and 1 kohm standing for the output cells
.subckt hinpulse AVDD DVDD VSS IBIAS REFCLK RST_N DIN POL GAIN2 GAIN1 GAIN0 CAL_DONE
+ BAND3 BAND2 BAND1 BAND0 CODE4 CODE3 CODE2 CODE1 CODE0 ANTP ANTN

xtx AVDD DVDD VSS IBIAS DIN POL GAIN2 GAIN1 GAIN0 BAND3 BAND2 BAND1 BAND0 CODE4 CODE3 CODE2 CODE1 CODE0
+ CAL_RUN DIV_RST CAL_DONE Q3 Q2 Q1 Q0 ANTP ANTN hinpulse_tx

* controller inputs, in the order of cal_ctrl's ports (REFCLK, RST_N, Q, GAIN)
ain [REFCLK RST_N Q3 Q2 Q1 Q0 GAIN2 GAIN1 GAIN0] [refclk_d rst_n_d q3_d q2_d q1_d q0_d gain2_d gain1_d gain0_d] ctrl_in
.model ctrl_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p

* controller
actrl [refclk_d rst_n_d q3_d q2_d q1_d q0_d gain2_d gain1_d gain0_d]
+ [band3_d band2_d band1_d band0_d code4_d code3_d code2_d code1_d code0_d cal_run_d div_rst_d tx_en_d cal_done_d] cal_ctrl_rtl
.model cal_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/cal_ctrl.vvp"]

* controller outputs
aout [band3_d band2_d band1_d band0_d code4_d code3_d code2_d code1_d code0_d cal_run_d div_rst_d cal_done_d]
+ [band3_o band2_o band1_o band0_o code4_o code3_o code2_o code1_o code0_o cal_run_o div_rst_o cal_done_o] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p
rout_b3 band3_o BAND3 1k
rout_b2 band2_o BAND2 1k
rout_b1 band1_o BAND1 1k
rout_b0 band0_o BAND0 1k
rout_c4 code4_o CODE4 1k
rout_c3 code3_o CODE3 1k
rout_c2 code2_o CODE2 1k
rout_c1 code1_o CODE1 1k
rout_c0 code0_o CODE0 1k
rout_cal cal_run_o CAL_RUN 1k
rout_rst div_rst_o DIV_RST 1k
rout_done cal_done_o CAL_DONE 1k
.ends
