* hold: inputs that change at the stated hold after CLK rise must not reach the core's latches
.include spice/replica_column.sp
.include spice/array.sp
.include spice/tupnbl_core.sp
.include benches/cells_ic.inc

* hold stated at the pins, from CLK rise (50%) to the input's change (50%)
.param hold=0.1n

Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 40n 100p 100p 9.9n 20n)
Rclk clk_src clk 200

* one write cycle at the first CLK rise; every latched input turns to its complement at the hold
.param tc={40.05n + hold - 50p}
Vold old 0 PWL(0 {vdd} {tc} {vdd} {tc + 100p} 0)
Vnew new 0 PWL(0 0 {tc} 0 {tc + 100p} {vdd})

* old values: write row 5 (0101) with AAAA, no other command
Rwr old wr 500
Rrd new rd 500
Rclr new clr 500
Rrwr new rwr 500
Rrdata new rdata 500
Ra0 old a0 500
Ra1 new a1 500
Ra2 old a2 500
Ra3 new a3 500
Rd0 new din0 500
Rd1 old din1 500
Rd2 new din2 500
Rd3 old din3 500
Rd4 new din4 500
Rd5 old din5 500
Rd6 new din6 500
Rd7 old din7 500
Rd8 new din8 500
Rd9 old din9 500
Rd10 new din10 500
Rd11 old din11 500
Rd12 new din12 500
Rd13 old din13 500
Rd14 new din14 500
Rd15 old din15 500

* boost code 3, header on, clamp off
Rc0 vdd code0 500
Rc1 vdd code1 500
Rc2 0 code2 500
Rramp 0 ramp_en 500
Rhdr 0 hdr_n 500
Rvcl 0 vclamp 500

XCORE vdd 0 clk a0 a1 a2 a3 rd wr clr rwr rdata code0 code1 code2
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 rq ramp_en hdr_n vclamp tupnbl_core

* SoC input pins on Q
Cq0 q0 0 3f
Cq1 q1 0 3f
Cq2 q2 0 3f
Cq3 q3 0 3f
Cq4 q4 0 3f
Cq5 q5 0 3f
Cq6 q6 0 3f
Cq7 q7 0 3f
Cq8 q8 0 3f
Cq9 q9 0 3f
Cq10 q10 0 3f
Cq11 q11 0 3f
Cq12 q12 0 3f
Cq13 q13 0 3f
Cq14 q14 0 3f
Cq15 q15 0 3f

.csparam vhalf={vdd/2}

.control
set num_threads=1
save v(clk) v(xcore.clkc) v(wr) v(din0)
save v(xcore.wr_l) v(xcore.rd_l) v(xcore.clr_l) v(xcore.rwr_l) v(xcore.rdata_l)
save v(xcore.al0) v(xcore.al1) v(xcore.al2) v(xcore.al3)
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xcore.dl$i)
end
tran 0.1n 46n
rusage all

* pin to pin timing of this run
meas tran t_clk when v(clk)=$&vhalf rise=1
meas tran t_clkc when v(xcore.clkc)=$&vhalf rise=1
meas tran t_wr when v(wr)=$&vhalf fall=1
meas tran t_din when v(din0)=$&vhalf rise=1
let clkc_ps = (t_clkc - t_clk) * 1e12
let hold_ps = (t_wr - t_clk) * 1e12
let hold_din_ps = (t_din - t_clk) * 1e12
if hold_din_ps < hold_ps
  let hold_ps = hold_din_ps
end
print clkc_ps hold_ps

* latched values in the high phase, each against its old value
let t_check = t_clk + 4n
let hold_taken = 0
foreach n wr_l al0 al2 dl1 dl3 dl5 dl7 dl9 dl11 dl13 dl15
  meas tran v_$n find v(xcore.$n) at=$&t_check
  if v_$n < vhalf
    let hold_taken = hold_taken + 1
  end
end
foreach n rd_l clr_l rwr_l rdata_l al1 al3 dl0 dl2 dl4 dl6 dl8 dl10 dl12 dl14
  meas tran v_$n find v(xcore.$n) at=$&t_check
  if v_$n > vhalf
    let hold_taken = hold_taken + 1
  end
end
print hold_taken
.endc
