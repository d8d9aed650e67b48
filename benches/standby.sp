* standby: idle current after a write, clock stopped, bit-lines precharged, wordlines low
.include spice/replica_column.sp
.include spice/array.sp
.include spice/tupnbl_core.sp
.include benches/cells_ic.inc

Vdd vdd 0 {vdd}
Vsoc soc 0 {vdd}

* one write of row 5 at 300 ns, then the clock stays low
Vclk clk_src 0 PWL(0 0 300n 0 300.1n {vdd} 310n {vdd} 310.1n 0)
Vwr wr_src 0 PWL(0 0 285n 0 285.1n {vdd} 315n {vdd} 315.1n 0)

.include benches/soc_clock.inc

Rwr wr_src wr 500
Ra0 wr_src a0 500
Ra1 0 a1 500
Ra2 wr_src a2 500
Ra3 0 a3 500
Rd0 wr_src din0 500
Rd1 0 din1 500
Rd2 wr_src din2 500
Rd3 0 din3 500
Rd4 wr_src din4 500
Rd5 0 din5 500
Rd6 wr_src din6 500
Rd7 0 din7 500
Rd8 wr_src din8 500
Rd9 0 din9 500
Rd10 wr_src din10 500
Rd11 0 din11 500
Rd12 wr_src din12 500
Rd13 0 din13 500
Rd14 wr_src din14 500
Rd15 0 din15 500
Rrd 0 rd 500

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

* one cell alone on its own supply, bit-lines high and wordline low, for leakage per cell
Vcell vcell 0 {vdd}
XLEAK vcell vcell 0 vcell 0 bitcell

.control
set num_threads=1
save i(vdd) i(vcell) v(xcore.wl5)
tran 2n 1.6u
rusage all

meas tran i_idle avg i(vdd) from=1.2u to=1.6u
meas tran i_cell avg i(vcell) from=1.2u to=1.6u
let idd_ua = -i_idle * 1e6
let cell_leak_na = -i_cell * 1e9
print idd_ua cell_leak_na
.endc
