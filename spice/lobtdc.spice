* lobtdc whole circuit

* The deck that includes this top defines the d_cosim model lobtdc_logic_model
* and the bridge models to_digital and to_analog, because their file paths and
* levels belong to the run.
.subckt lobtdc VDD VDDA VSS SENSE NTC REF CLK EN TIMER INTERVAL3 INTERVAL2 INTERVAL1 INTERVAL0
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VALID

* front end on VDDA
xfe VDDA VSS SENSE NTC REF PRE_B PD_NTC PD_REF TRIG lobtdc_frontend

* switched supply of the conversion logic and the ring oscillator
xswitch VDD VDDS SLEEP VSS lobtdc_switch
xring VDDS VSS RING_ENABLE RCLK lobtdc_ringosc

* always-on wake-up oscillator
xwake VDD VSS WAKE_ENABLE WCLK lobtdc_wakeosc

* TRIG into the conversion logic's edge buffer on VDDS
xtrig_buffer TRIG VSS VSS VDDS VDDS TRIG_BUFFERED sky130_fd_sc_hd__buf_1
ctrig_route TRIG VSS 1f ; route from the front end's TRIG pin to the logic's edge buffer, 10 um of metal 2

* both macros in Verilator through d_cosim
abridge_in [CLK EN TRIG_BUFFERED TIMER INTERVAL3 INTERVAL2 INTERVAL1 INTERVAL0 WCLK RCLK]
+ [clk_d en_d trig_d timer_d interval3_d interval2_d interval1_d interval0_d wclk_d rclk_d] to_digital
alogic [clk_d en_d trig_d timer_d interval3_d interval2_d interval1_d interval0_d wclk_d rclk_d]
+ [pre_b_d pd_ntc_d pd_ref_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d valid_d
+ sleep_d ring_enable_d wake_enable_d] lobtdc_logic_model
abridge_out [pre_b_d pd_ntc_d pd_ref_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d valid_d
+ sleep_d ring_enable_d wake_enable_d]
+ [PRE_B_L PD_NTC_L PD_REF_L CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VALID SLEEP_L RING_ENABLE_L WAKE_ENABLE_L]
+ to_analog

* always-on drivers of the front end's switches, the header and both oscillators
xpre_buffer PRE_B_L VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__buf_4
xpd_ntc_buffer PD_NTC_L VSS VSS VDD VDD PD_NTC sky130_fd_sc_hd__buf_16
xpd_ref_buffer PD_REF_L VSS VSS VDD VDD PD_REF sky130_fd_sc_hd__buf_16
xsleep_buffer SLEEP_L VSS VSS VDD VDD SLEEP sky130_fd_sc_hd__buf_1
xwake_buffer WAKE_ENABLE_L VSS VSS VDD VDD WAKE_ENABLE sky130_fd_sc_hd__buf_1
xring_buffer RING_ENABLE_L VSS VSS VDD VDD RING_ENABLE sky130_fd_sc_hd__buf_1

.ends lobtdc
