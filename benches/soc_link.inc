* SoC-side logic of the march bench: controller, calibrator and SoC driver in Icarus

* Bridge and d_cosim delays default to 1 ns, so every one is set here.

* inputs, sensed at half the supply
asoc_in [clk rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 rq]
+ [soc_clk soc_rst_n soc_q0 soc_q1 soc_q2 soc_q3 soc_q4 soc_q5 soc_q6 soc_q7 soc_q8 soc_q9
+ soc_q10 soc_q11 soc_q12 soc_q13 soc_q14 soc_q15 soc_rq] soc_sense
.model soc_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* logic, built by make logic
asoc [soc_clk soc_rst_n soc_q0 soc_q1 soc_q2 soc_q3 soc_q4 soc_q5 soc_q6 soc_q7 soc_q8 soc_q9
+ soc_q10 soc_q11 soc_q12 soc_q13 soc_q14 soc_q15 soc_rq]
+ [soc_a0 soc_a1 soc_a2 soc_a3 soc_rd soc_wr soc_clr soc_rwr soc_rdata soc_code0 soc_code1
+ soc_code2 soc_din0 soc_din1 soc_din2 soc_din3 soc_din4 soc_din5 soc_din6 soc_din7 soc_din8
+ soc_din9 soc_din10 soc_din11 soc_din12 soc_din13 soc_din14 soc_din15 soc_ramp_en soc_hdr_n
+ soc_vclamp soc_ready soc_puf_valid soc_cal_fail soc_cal_code0 soc_cal_code1 soc_cal_code2 soc_done] soc_logic
.model soc_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/march.vvp"] delay=100p

* outputs with 100 ps edges
asoc_out [soc_a0 soc_a1 soc_a2 soc_a3 soc_rd soc_wr soc_clr soc_rwr soc_rdata soc_code0
+ soc_code1 soc_code2 soc_din0 soc_din1 soc_din2 soc_din3 soc_din4 soc_din5 soc_din6 soc_din7
+ soc_din8 soc_din9 soc_din10 soc_din11 soc_din12 soc_din13 soc_din14 soc_din15 soc_ramp_en
+ soc_hdr_n soc_vclamp]
+ [soc_drv_a0 soc_drv_a1 soc_drv_a2 soc_drv_a3 soc_drv_rd soc_drv_wr soc_drv_clr soc_drv_rwr
+ soc_drv_rdata soc_drv_code0 soc_drv_code1 soc_drv_code2 soc_drv_din0 soc_drv_din1
+ soc_drv_din2 soc_drv_din3 soc_drv_din4 soc_drv_din5 soc_drv_din6 soc_drv_din7 soc_drv_din8
+ soc_drv_din9 soc_drv_din10 soc_drv_din11 soc_drv_din12 soc_drv_din13 soc_drv_din14
+ soc_drv_din15 soc_drv_ramp_en soc_drv_hdr_n soc_drv_vclamp] soc_drive
asoc_status [soc_ready soc_puf_valid soc_cal_fail soc_cal_code0 soc_cal_code1 soc_cal_code2 soc_done]
+ [ready puf_valid cal_fail cal_code0 cal_code1 cal_code2 done] soc_drive
.model soc_drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p

* source impedance into the core's pins
Rsoc_a0 soc_drv_a0 a0 500
Rsoc_a1 soc_drv_a1 a1 500
Rsoc_a2 soc_drv_a2 a2 500
Rsoc_a3 soc_drv_a3 a3 500
Rsoc_rd soc_drv_rd rd 500
Rsoc_wr soc_drv_wr wr 500
Rsoc_clr soc_drv_clr clr 500
Rsoc_rwr soc_drv_rwr rwr 500
Rsoc_rdata soc_drv_rdata rdata 500
Rsoc_code0 soc_drv_code0 code0 500
Rsoc_code1 soc_drv_code1 code1 500
Rsoc_code2 soc_drv_code2 code2 500
Rsoc_din0 soc_drv_din0 din0 500
Rsoc_din1 soc_drv_din1 din1 500
Rsoc_din2 soc_drv_din2 din2 500
Rsoc_din3 soc_drv_din3 din3 500
Rsoc_din4 soc_drv_din4 din4 500
Rsoc_din5 soc_drv_din5 din5 500
Rsoc_din6 soc_drv_din6 din6 500
Rsoc_din7 soc_drv_din7 din7 500
Rsoc_din8 soc_drv_din8 din8 500
Rsoc_din9 soc_drv_din9 din9 500
Rsoc_din10 soc_drv_din10 din10 500
Rsoc_din11 soc_drv_din11 din11 500
Rsoc_din12 soc_drv_din12 din12 500
Rsoc_din13 soc_drv_din13 din13 500
Rsoc_din14 soc_drv_din14 din14 500
Rsoc_din15 soc_drv_din15 din15 500
Rsoc_ramp_en soc_drv_ramp_en ramp_en 500
Rsoc_hdr_n soc_drv_hdr_n hdr_n 500
Rsoc_vclamp soc_drv_vclamp vclamp 500
