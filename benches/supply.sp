* supply: average current with writes and reads alternating at 50 MHz
.include spice/column.sp
.include spice/replica_column.sp
.include spice/array.sp
.include spice/tupnbl_core.sp
.include benches/cells_ic.inc

Vdd vdd 0 {vdd}
* SoC side of the pins, kept off the measured supply
Vsoc soc 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 300n 100p 100p 9.9n 20n)
Rclk clk_src clk 200

* write on even cycles, read the same row on odd ones; the row address counts up every pair
* 17 pairs, the last read in the cycle from 960 ns; from 980 ns the clock runs with no command, as with CEN
* high at the macro's pins
Vwr wr_src 0 PULSE(0 {vdd} 290n 100p 100p 19.9n 40n 17)
Vrd rd_src 0 PULSE(0 {vdd} 310n 100p 100p 19.9n 40n 17)
Va0 a0_src 0 PULSE(0 {vdd} 330n 100p 100p 39.9n 80n)
Va1 a1_src 0 PULSE(0 {vdd} 370n 100p 100p 79.9n 160n)
Va2 a2_src 0 PULSE(0 {vdd} 450n 100p 100p 159.9n 320n)
Va3 a3_src 0 PULSE(0 {vdd} 610n 100p 100p 319.9n 640n)
* two data patterns that change at every write
Vpa pat_a 0 PULSE(0 {vdd} 290n 100p 100p 39.9n 80n)
Vpb pat_b 0 PULSE(0 {vdd} 330n 100p 100p 79.9n 160n)
Rwr wr_src wr 500
Rrd rd_src rd 500
Ra0 a0_src a0 500
Ra1 a1_src a1 500
Ra2 a2_src a2 500
Ra3 a3_src a3 500
Rd0 pat_a din0 500
Rd1 pat_b din1 500
Rd2 pat_a din2 500
Rd3 pat_b din3 500
Rd4 pat_a din4 500
Rd5 pat_b din5 500
Rd6 pat_a din6 500
Rd7 pat_b din7 500
Rd8 pat_a din8 500
Rd9 pat_b din9 500
Rd10 pat_a din10 500
Rd11 pat_b din11 500
Rd12 pat_a din12 500
Rd13 pat_b din13 500
Rd14 pat_a din14 500
Rd15 pat_b din15 500

* boost code 3, replica idle, header on, clamp off
Rc0 soc code0 500
Rc1 soc code1 500
Rc2 0 code2 500
Rclr 0 clr 500
Rrwr 0 rwr 500
Rrdata 0 rdata 500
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

.control
set num_threads=1
save i(vdd)
tran 1n 1180n

* 16 write and read pairs, whole cycles only
meas tran i_avg avg i(vdd) from=340n to=980n
let idd_ua = -i_avg * 1e6
print idd_ua

* idle: clock running, no command, from the cycle after the last read
meas tran i_idle avg i(vdd) from=1020n to=1180n
let idle_ua = -i_idle * 1e6
print idle_ua
.endc
