boost, NEG low at each of the eight bank codes with the shared bank driver on its 17 banks

Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* one write every 12 ns from 0, its data alternating so that row 0 flips each time
Vpch pch_src 0 PULSE(0 {vdd} 1n 80p 80p 4.92n 12n)
Vwe we_src 0 PULSE(0 {vdd} 1.2n 80p 80p 4.32n 12n)
Vwl wl_src 0 PULSE(0 {vdd} 1.8n 80p 80p 2.92n 12n)
Vnclamp nclamp_src 0 PULSE({vdd} 0 2.3n 80p 80p 2.62n 12n)
* BST follows NCLAMP by 0.28 ns at both edges, as in the core at tt
Vbst bst_src 0 PULSE(0 {vdd} 2.58n 80p 80p 2.61n 12n)
Vdin din_src 0 PULSE(0 {vdd} 12.5n 80p 80p 11.92n 24n)
Rpch pch_src pch_n 300
Rwe we_src we 300
Rwl wl_src wl0 300
Rnclamp nclamp_src nclamp 300
Rbst bst_src bst 300
Rdin din_src din 300

* code counts up by one each write, changed in the precharge
Vcode0 code0_src 0 PULSE(0 {vdd} 12.5n 80p 80p 11.92n 24n)
Vcode1 code1_src 0 PULSE(0 {vdd} 24.5n 80p 80p 23.92n 48n)
Vcode2 code2_src 0 PULSE(0 {vdd} 48.5n 80p 80p 47.92n 96n)
Rcode0 code0_src code0 300
Rcode1 code1_src code1 300
Rcode2 code2_src code2 300
* code pins, about 25 um of wire
Cw_code0 code0 0 5f
Cw_code1 code1 0 5f
Cw_code2 code2 0 5f

* measured column, row 0 written
XCOL wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pch_n 0 we 0 hold_n clamp plate0 plate1 plate2 din q vdd vdda 0 column
* wordline, 16 other cells on the row and 55 um of Metal1
Cw_wl0 wl0 0 20f
Cw_q q 0 3f

* shared bank driver and its lines, about 45 um each across the columns
XBANK we 0 0 bst nclamp code0 code1 code2 hold_n rhold_n clamp plate0 plate1 plate2 vdd 0 bank_driver
Cw_bst bst 0 2f
Cw_nclamp nclamp 0 2f
Cw_plate0 plate0 0 12f
Cw_plate1 plate1 0 12f
Cw_plate2 plate2 0 12f
Cw_clamp clamp 0 9f
Cw_hold hold_n 0 9f
Cw_rhold rhold_n 0 9f

* the other 15 data columns write the same data, each bit-line 12 fF of wire and about 8 fF of
* 16 access drains
XWD1 bl1 blb1 din we 0 hold_n clamp plate0 plate1 plate2 vdd 0 write_driver
XPRE1 bl1 blb1 pch_n vdd precharge
Cw_bl1 bl1 0 20f
Cw_blb1 blb1 0 20f
XWD2 bl2 blb2 din we 0 hold_n clamp plate0 plate1 plate2 vdd 0 write_driver
XPRE2 bl2 blb2 pch_n vdd precharge
Cw_bl2 bl2 0 20f
Cw_blb2 blb2 0 20f
XWD3 bl3 blb3 din we 0 hold_n clamp plate0 plate1 plate2 vdd 0 write_driver
XPRE3 bl3 blb3 pch_n vdd precharge
Cw_bl3 bl3 0 20f
Cw_blb3 blb3 0 20f
XWD4 bl4 blb4 din we 0 hold_n clamp plate0 plate1 plate2 vdd 0 write_driver
XPRE4 bl4 blb4 pch_n vdd precharge
Cw_bl4 bl4 0 20f
Cw_blb4 blb4 0 20f
XWD5 bl5 blb5 din we 0 hold_n clamp plate0 plate1 plate2 vdd 0 write_driver
XPRE5 bl5 blb5 pch_n vdd precharge
Cw_bl5 bl5 0 20f
Cw_blb5 blb5 0 20f
XWD6 bl6 blb6 din we 0 hold_n clamp plate0 plate1 plate2 vdd 0 write_driver
XPRE6 bl6 blb6 pch_n vdd precharge
Cw_bl6 bl6 0 20f
Cw_blb6 blb6 0 20f
XWD7 bl7 blb7 din we 0 hold_n clamp plate0 plate1 plate2 vdd 0 write_driver
XPRE7 bl7 blb7 pch_n vdd precharge
Cw_bl7 bl7 0 20f
Cw_blb7 blb7 0 20f
XWD8 bl8 blb8 din we 0 hold_n clamp plate0 plate1 plate2 vdd 0 write_driver
XPRE8 bl8 blb8 pch_n vdd precharge
Cw_bl8 bl8 0 20f
Cw_blb8 blb8 0 20f
XWD9 bl9 blb9 din we 0 hold_n clamp plate0 plate1 plate2 vdd 0 write_driver
XPRE9 bl9 blb9 pch_n vdd precharge
Cw_bl9 bl9 0 20f
Cw_blb9 blb9 0 20f
XWD10 bl10 blb10 din we 0 hold_n clamp plate0 plate1 plate2 vdd 0 write_driver
XPRE10 bl10 blb10 pch_n vdd precharge
Cw_bl10 bl10 0 20f
Cw_blb10 blb10 0 20f
XWD11 bl11 blb11 din we 0 hold_n clamp plate0 plate1 plate2 vdd 0 write_driver
XPRE11 bl11 blb11 pch_n vdd precharge
Cw_bl11 bl11 0 20f
Cw_blb11 blb11 0 20f
XWD12 bl12 blb12 din we 0 hold_n clamp plate0 plate1 plate2 vdd 0 write_driver
XPRE12 bl12 blb12 pch_n vdd precharge
Cw_bl12 bl12 0 20f
Cw_blb12 blb12 0 20f
XWD13 bl13 blb13 din we 0 hold_n clamp plate0 plate1 plate2 vdd 0 write_driver
XPRE13 bl13 blb13 pch_n vdd precharge
Cw_bl13 bl13 0 20f
Cw_blb13 blb13 0 20f
XWD14 bl14 blb14 din we 0 hold_n clamp plate0 plate1 plate2 vdd 0 write_driver
XPRE14 bl14 blb14 pch_n vdd precharge
Cw_bl14 bl14 0 20f
Cw_blb14 blb14 0 20f
XWD15 bl15 blb15 din we 0 hold_n clamp plate0 plate1 plate2 vdd 0 write_driver
XPRE15 bl15 blb15 pch_n vdd precharge
Cw_bl15 bl15 0 20f
Cw_blb15 blb15 0 20f
* replica column's driver, idle in a data write
XWDR blr blbr 0 0 0 rhold_n clamp plate0 plate1 plate2 vdd 0 write_driver
XPRER blr blbr pch_n vdd precharge
Cw_blr blr 0 20f
Cw_blbr blbr 0 20f

.ic v(xcol.xc0_q)={vdd} v(xcol.xc0_qb)=0
+ v(xcol.xc1_q)={vdd} v(xcol.xc1_qb)=0
+ v(xcol.xc2_q)={vdd} v(xcol.xc2_qb)=0
+ v(xcol.xc3_q)={vdd} v(xcol.xc3_qb)=0
+ v(xcol.xc4_q)={vdd} v(xcol.xc4_qb)=0
+ v(xcol.xc5_q)={vdd} v(xcol.xc5_qb)=0
+ v(xcol.xc6_q)={vdd} v(xcol.xc6_qb)=0
+ v(xcol.xc7_q)={vdd} v(xcol.xc7_qb)=0
+ v(xcol.xc8_q)={vdd} v(xcol.xc8_qb)=0
+ v(xcol.xc9_q)={vdd} v(xcol.xc9_qb)=0
+ v(xcol.xc10_q)={vdd} v(xcol.xc10_qb)=0
+ v(xcol.xc11_q)={vdd} v(xcol.xc11_qb)=0
+ v(xcol.xc12_q)={vdd} v(xcol.xc12_qb)=0
+ v(xcol.xc13_q)={vdd} v(xcol.xc13_qb)=0
+ v(xcol.xc14_q)={vdd} v(xcol.xc14_qb)=0
+ v(xcol.xc15_q)={vdd} v(xcol.xc15_qb)=0

.control
set num_threads=1
save v(vdd) v(xcol.xwd_neg) v(xcol.bl) v(xcol.blb) v(xcol.xc0_q) v(xcol.xc0_qb) v(plate0) v(plate1) v(plate2) v(clamp)
tran 10p 96n
rusage all

let half = vecmax(v(vdd))/2

* lowest NEG of each write, from the clamp's release to its return
foreach code 0 1 2 3 4 5 6 7
  let from = $code*12e-9 + 2.3e-9
  let to = $code*12e-9 + 5.0e-9
  meas tran neg_$code MIN v(xcol.xwd_neg) from=$&from to=$&to
  let neg_mv_$code = 1000*neg_$code
  let neg_mv = neg_mv_$code
  echo "neg_mv_$code = $&neg_mv"
end

* order of events at code 7: the clamp lets go before the plates fall, and holds again before they rise
meas tran t_clamp_off WHEN v(clamp)=$&half FALL=1 TD=84n
meas tran t_plate_down WHEN v(plate2)=$&half FALL=1 TD=84n
meas tran t_clamp_on WHEN v(clamp)=$&half RISE=1 TD=84n
meas tran t_plate_up WHEN v(plate2)=$&half RISE=1 TD=84n
let boost_lead_ns = 1e9*(t_plate_down - t_clamp_off)
let release_lead_ns = 1e9*(t_plate_up - t_clamp_on)
echo "boost_lead_ns = $&boost_lead_ns"
echo "release_lead_ns = $&release_lead_ns"

* every write must flip the cell, row 0 at 0 after even codes and at 1 after odd ones
let flips = 0
foreach code 0 1 2 3 4 5 6 7
  let at = $code*12e-9 + 11e-9
  meas tran cell_$code FIND v(xcol.xc0_q) AT=$&at
  let wanted = 2*half*($code - 2*floor($code/2))
  let flips = flips + (abs(cell_$code - wanted) lt half)
end
echo "boost_writes = $&flips"

* steps between neighbouring codes, positive where the next code takes NEG deeper
let step_0 = neg_mv_0 - neg_mv_1
let step_1 = neg_mv_1 - neg_mv_2
let step_2 = neg_mv_2 - neg_mv_3
let step_3 = neg_mv_3 - neg_mv_4
let step_4 = neg_mv_4 - neg_mv_5
let step_5 = neg_mv_5 - neg_mv_6
let step_6 = neg_mv_6 - neg_mv_7
let step_min_mv = step_0
let step_max_mv = step_0
foreach code 1 2 3 4 5 6
  if step_$code lt step_min_mv
    let step_min_mv = step_$code
  end
  if step_$code gt step_max_mv
    let step_max_mv = step_$code
  end
end
let code7_mv = neg_mv_7
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "code7_mv = $&code7_mv"
.endc
.end
