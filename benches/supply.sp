* supply: average current with writes and reads alternating at 50 MHz
.include spice/replica_column.sp
.include spice/array.sp
.include spice/tupnbl_core.sp
.include benches/cells_ic.inc

Vdd vdd 0 {vdd}
* SoC side of the pins, kept off the measured supply
Vsoc soc 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 20n 100p 100p 9.9n 20n)
.include benches/soc_clock.inc

* write on even cycles, read the same row on odd ones; the row address counts up every pair
* 9 pairs, the last read in the cycle from 360 ns; from 380 ns the clock runs with no command, as with CEN
* high at the macro's pins
Vwr wr_src 0 PULSE(0 {vdd} 10n 100p 100p 19.9n 40n 9)
Vrd rd_src 0 PULSE(0 {vdd} 30n 100p 100p 19.9n 40n 9)
* The address and data stop with the last command, so the idle window sees no bus traffic. A0 and
* D on pattern b still step at 370 ns, as they would before a tenth pair, and then hold.
Va0 a0_src 0 PWL(0 0 50n 0 50.1n {vdd} 90n {vdd} 90.1n 0 130n 0 130.1n {vdd} 170n {vdd} 170.1n 0
+ 210n 0 210.1n {vdd} 250n {vdd} 250.1n 0 290n 0 290.1n {vdd} 330n {vdd} 330.1n 0 370n 0 370.1n {vdd})
Va1 a1_src 0 PULSE(0 {vdd} 90n 100p 100p 79.9n 160n 2)
Va2 a2_src 0 PULSE(0 {vdd} 170n 100p 100p 159.9n 320n 1)
Va3 a3_src 0 PWL(0 0 330n 0 330.1n {vdd})
* two data patterns that change at every write
Vpa pat_a 0 PULSE(0 {vdd} 10n 100p 100p 39.9n 80n 5)
Vpb pat_b 0 PWL(0 0 50n 0 50.1n {vdd} 130n {vdd} 130.1n 0 210n 0 210.1n {vdd} 290n {vdd} 290.1n 0
+ 370n 0 370.1n {vdd})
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
tran 1n 580n
rusage all

* 8 write and read pairs after the first, whole cycles only
meas tran i_avg avg i(vdd) from=60n to=380n
let idd_ua = -i_avg * 1e6
print idd_ua

* idle: clock running, no command and a quiet bus, from the second cycle after the last read
meas tran i_idle avg i(vdd) from=420n to=580n
let idle_ua = -i_idle * 1e6
print idle_ua
.endc
