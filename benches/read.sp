* read: access time of the slowest row after two writes, core driven directly
.include spice/replica_column.sp
.include spice/array.sp
.include spice/tupnbl_core.sp
.include benches/cells_ic.inc

Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 300n 100p 100p 9.9n 20n)
Rclk clk_src clk 200

* cycles from 300 ns: write row 14 with AAAA, write row 15 with 5555, read row 14, read row 15
Vpat_a pat_a 0 PWL(0 0 309.9n 0 310n {vdd} 329.9n {vdd} 330n 0 349.9n 0 350n {vdd})
Vwr wr_src 0 PWL(0 {vdd} 329.9n {vdd} 330n 0)
Vrd rd_src 0 PWL(0 0 329.9n 0 330n {vdd})
Rwr wr_src wr 500
Rrd rd_src rd 500
Ra0 pat_a a0 500
Ra1 vdd a1 500
Ra2 vdd a2 500
Ra3 vdd a3 500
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
Vpat_b pat_b 0 PWL(0 {vdd} 309.9n {vdd} 310n 0)

* boost code 3, replica idle, header on, clamp off
Rc0 vdd code0 500
Rc1 vdd code1 500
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

.csparam vhalf={vdd/2}

.control
set num_threads=1

* 3 sigma weak cell at row 15 of column 15, a stand-in
* Its access and pull-down thresholds are raised by 2.5 of their own mismatch sigma, which at ss_cold
* gives the 3 sigma low read current of the kit's mismatch model (23.3 uA against 29.2 uA over 500
* fixed-seed draws). The names are the schematic's. The bench's script points them at the devices of
* the extracted column that connect alike, so keep them as they are.
alter @n.xcore.xarr.xcol15.xc15.xmn1.nsg13_lv_nmos[delvto] = 0.0494
alter @n.xcore.xarr.xcol15.xc15.xmn2.nsg13_lv_nmos[delvto] = 0.0494
alter @n.xcore.xarr.xcol15.xc15.xmn3.nsg13_lv_nmos[delvto] = 0.0605
alter @n.xcore.xarr.xcol15.xc15.xmn4.nsg13_lv_nmos[delvto] = 0.0605

save v(xcore.sae) v(xcore.xarr.xcol15.bl) v(xcore.xarr.xcol15.blb) v(xcore.wl14) v(xcore.wl15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 0.5n 385n
rusage all

* every bit must reach row 15's value (5555) from row 14's (AAAA); a bit that never does counts as the
* whole 10 ns high phase, which is what a wrong read costs the SoC
meas tran t_wl when v(xcore.wl15)=$&vhalf rise=1 td=355n
let worst = 0
foreach i 0 2 4 6 8 10 12 14
  let tq_$i = t_wl + 10e-9
  meas tran tq_$i when v(q$i)=$&vhalf rise=1 td=355n
  let delay = tq_$i - t_wl
  if delay > worst
    let worst = delay
  end
end
foreach i 1 3 5 7 9 11 13 15
  let tq_$i = t_wl + 10e-9
  meas tran tq_$i when v(q$i)=$&vhalf fall=1 td=355n
  let delay = tq_$i - t_wl
  if delay > worst
    let worst = delay
  end
end
let access_ns = worst * 1e9
print access_ns

* bit-line split of the weak cell's column at SAE
meas tran t_sae when v(xcore.sae)=$&vhalf rise=1 td=355n
meas tran bl_sae find v(xcore.xarr.xcol15.bl) at=$&t_sae
meas tran blb_sae find v(xcore.xarr.xcol15.blb) at=$&t_sae
let split_mv = abs(bl_sae - blb_sae) * 1000
print split_mv
.endc
