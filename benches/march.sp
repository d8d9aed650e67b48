* march: start-up, power-up read, calibration, complement written to every row and read back, response written back
.include spice/replica_column.sp
.include spice/array.sp
.include spice/tupnbl_core.sp
.include benches/soc_link.inc
.include benches/cells_ic.inc

.param tcycle=20n

* supply and clock
Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 10n 100p 100p {tcycle/2-100p} {tcycle})
Vsoc soc 0 {vdd}
.include benches/soc_clock.inc
Vrst rst_src 0 PWL(0 0 30n 0 30.1n {vdd})
Rrst rst_src rst_n 500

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
.csparam t_loose={120*tcycle}

* A looser tolerance than the other benches, which the march needs to stay inside its iteration budget.
* The clear keeps the other benches' charge floor for the truncation check; the ramp and the accesses
* take their own settings from the control block below.
.option method=gear reltol=1e-3 chgtol=1e-15
* Steps of 0.3 to 0.5 ns through the first clear access fail Newton, and ngspice does not recover at
* any shorter step; a 0.2 ns maximum step runs the clear at every corner tried.
.tran 1n 5u 0 0.2n

.control
set num_threads=1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xcore.xarr.xcol{$c}.bl) v(xcore.xarr.xcol{$c}.blb)
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xcore.xarr.xcol{$c}.xc{$r}_q) v(xcore.xarr.xcol{$c}.xc{$r}_qb)
  end
end
save v(puf_valid) v(ready) v(done) v(xcore.vdda) v(ramp_en)
* The bridges would otherwise cut the analog truncation tolerance to 1.
set xtrtol=7
* The ramp runs no access, so it takes a looser tolerance and charge floor, which bring its steps close
* to the 0.2 ns cap. The accesses go back to reltol 1e-3 at a 1e-14 charge floor; after such a ramp, at
* 1e-15 they stopped at 3.95 us with a time step too small (tt, seed 1). The tolerance tightens 8 cycles before
* the ramp's end, because a switch at the main header's turn-on stopped one run there. ngspice reports
* the first stop as too many iterations without convergence; that is the pause, and the run goes on
* from its last point.
stop when v(ramp_en) > 0.5
run
delete all
option reltol=5e-3 chgtol=1e-13
let t_tight = time[length(time) - 1] + t_loose
stop when time > $&t_tight
resume
delete all
option reltol=1e-3 chgtol=1e-14

* The SoC driver raises DONE once it has printed its figures; 5 us covers a calibration of about 60 cycles.
stop when v(done) > 0.5
resume
rusage traniter tranpoints
let t_end = time[length(time) - 1]

* settled states just before the power-up read opens row 0
meas tran t_valid when v(puf_valid)=$&vhalf rise=1
let t_settled = t_valid - 25n
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let cell_diff = v(xcore.xarr.xcol{$c}.xc{$r}_q) - v(xcore.xarr.xcol{$c}.xc{$r}_qb)
    meas tran cell_{$r}_{$c} find cell_diff at=$&t_settled
  end
end

* every cell at the end, after the response was written back
let t_restored = t_end - 1n
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let cell_diff = v(xcore.xarr.xcol{$c}.xc{$r}_q) - v(xcore.xarr.xcol{$c}.xc{$r}_qb)
    meas tran end_{$r}_{$c} find cell_diff at=$&t_restored
  end
end

* bit-line low in memory mode, at the calibrated code
meas tran t_ready when v(ready)=$&vhalf rise=1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran blmin_{$c}_0 min v(xcore.xarr.xcol{$c}.bl) from=$&t_ready to=$&t_end
  meas tran blmin_{$c}_1 min v(xcore.xarr.xcol{$c}.blb) from=$&t_ready to=$&t_end
end
.endc
