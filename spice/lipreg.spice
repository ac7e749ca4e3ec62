* lipreg: regulator top with the calibration controller in d_cosim
.subckt lipreg VIN VSS VOUT VREF IBIAS CLK RST_N EN KEEP DONE PG
xcontrol CLK RST_N EN KEEP CMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_RAW BIAS_EN_RAW STROBE_EN_RAW DONE_RAW
+ lipreg_controller
xdrive VIN VSS CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_RAW BIAS_EN_RAW STROBE_EN_RAW DONE_RAW
+ T4 T3 T2 T1 T0 CAL BIAS_EN STROBE DONE lipreg_drivers
xanalog VIN VSS VOUT VREF IBIAS T4 T3 T2 T1 T0 CAL BIAS_EN STROBE CMP PGCMP lipreg_analog

* POWER GOOD
* DONE is low through calibration, in power-down and after reset, so PG is
* too, and it falls with PGCMP, with no clock edge.
xpg_gate PGCMP DONE VSS VSS VIN VIN PG sky130_fd_sc_hd__and2_1
.ends

* CONTROLLER
* The bridges are the simulator's interface to the Icarus model of the
* controller, not circuit elements. Their 2 ns edges stand for the hd cells
* that the controller becomes.
.subckt lipreg_controller CLK RST_N EN KEEP CMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL BIAS_EN STROBE_EN DONE
abridge_in [CLK RST_N EN KEEP CMP] [d_clk d_rst_n d_en d_keep d_cmp] lipreg_bridge_in
actrl [d_clk d_rst_n d_en d_keep d_cmp]
+ [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_bias_en d_strobe_en d_done] lipreg_ctrl_model
abridge_out [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_bias_en d_strobe_en d_done]
+ [TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL BIAS_EN STROBE_EN DONE] lipreg_bridge_out
.model lipreg_bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=2n fall_delay=2n)
.model lipreg_bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)
.model lipreg_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lipreg_ctrl.vvp"]
.ends

* BUFFERS TO THE ANALOG SWITCHES
.subckt lipreg_drivers VIN VSS CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_RAW BIAS_EN_RAW STROBE_EN_RAW DONE_RAW
+ T4 T3 T2 T1 T0 CAL BIAS_EN STROBE DONE
xbuf_t4 TRIM4 VSS VSS VIN VIN T4 sky130_fd_sc_hd__buf_2
xbuf_t3 TRIM3 VSS VSS VIN VIN T3 sky130_fd_sc_hd__buf_2
xbuf_t2 TRIM2 VSS VSS VIN VIN T2 sky130_fd_sc_hd__buf_2
xbuf_t1 TRIM1 VSS VSS VIN VIN T1 sky130_fd_sc_hd__buf_2
xbuf_t0 TRIM0 VSS VSS VIN VIN T0 sky130_fd_sc_hd__buf_2
xbuf_cal CAL_RAW VSS VSS VIN VIN CAL sky130_fd_sc_hd__buf_2
xbuf_bias BIAS_EN_RAW VSS VSS VIN VIN BIAS_EN sky130_fd_sc_hd__buf_2
xbuf_strobe STROBE_EN_RAW VSS VSS VIN VIN STROBE_EN sky130_fd_sc_hd__buf_2
xbuf_done DONE_RAW VSS VSS VIN VIN DONE sky130_fd_sc_hd__buf_2
xstrobe CLK STROBE_EN VSS VSS VIN VIN STROBE sky130_fd_sc_hd__and2b_1
.ends

* ANALOG
.subckt lipreg_analog VIN VSS VOUT VREF IBIAS T4 T3 T2 T1 T0 CAL BIAS_EN STROBE CMP PGCMP
xcore VIN VSS VREF FBDIV IBIAS BIAS_EN CAL T0 T1 T2 T3 T4 VOUT N2 NB lipreg_erramp
xpass VIN VSS VOUT N2 CAL BIAS_EN lipreg_pass
xdiv VOUT FBDIV PGTAP VSS lipreg_divider
xlatch VIN VSS N2 STROBE CAL CMP lipreg_latch
xpg VIN VSS VREF PGTAP NB BIAS_EN PGCMP lipreg_pg

* WIRE LOADS
* Control lines run about 100 um from the logic to the core (15 fF each).
cw_t4 T4 VSS 15f
cw_t3 T3 VSS 15f
cw_t2 T2 VSS 15f
cw_t1 T1 VSS 15f
cw_t0 T0 VSS 15f
cw_cal CAL VSS 20f
cw_bias BIAS_EN VSS 15f
cw_strobe STROBE VSS 10f
cw_cmp CMP VSS 10f
cw_fbdiv FBDIV VSS 10f
cw_n2 N2 VSS 10f
cw_pgtap PGTAP VSS 10f
cw_nb NB VSS 10f
cw_pgcmp PGCMP VSS 15f
.ends
