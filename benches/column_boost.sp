column boost, NEG low of one write at code 7 through the drawn column
.include spice/bank_driver.sp

Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* one write of 0 into row 0, timed as each write of the boost bench
Vpch pch_src 0 PWL(0 0 1n 0 1.08n {vdd})
Vwe we_src 0 PWL(0 0 1.2n 0 1.28n {vdd} 5.52n {vdd} 5.6n 0)
Vwl wl_src 0 PWL(0 0 1.8n 0 1.88n {vdd} 4.8n {vdd} 4.88n 0)
Vnclamp nclamp_src 0 PWL(0 {vdd} 2.3n {vdd} 2.38n 0 5.0n 0 5.08n {vdd})
* BST follows NCLAMP by 0.28 ns at both edges, as in the core at tt
Vbst bst_src 0 PWL(0 0 2.58n 0 2.66n {vdd} 5.27n {vdd} 5.35n 0)
Rpch pch_src pch_n 300
Rwe we_src we 300
Rwl wl_src wl0 300
Rnclamp nclamp_src nclamp 300
Rbst bst_src bst 300
Rdin 0 din 300

* code 7, about 25 um of wire on each code pin
Rcode0 vdd code0 300
Rcode1 vdd code1 300
Rcode2 vdd code2 300
Cw_code0 code0 0 5f
Cw_code1 code1 0 5f
Cw_code2 code2 0 5f

* drawn column, row 0 written; its bit-line wire is in the extraction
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

.ic v(xcol.xc0.q)={vdd} v(xcol.xc0.qb)=0
+ v(xcol.xc1.q)={vdd} v(xcol.xc1.qb)=0
+ v(xcol.xc2.q)={vdd} v(xcol.xc2.qb)=0
+ v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0
+ v(xcol.xc4.q)={vdd} v(xcol.xc4.qb)=0
+ v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0
+ v(xcol.xc6.q)={vdd} v(xcol.xc6.qb)=0
+ v(xcol.xc7.q)={vdd} v(xcol.xc7.qb)=0
+ v(xcol.xc8.q)={vdd} v(xcol.xc8.qb)=0
+ v(xcol.xc9.q)={vdd} v(xcol.xc9.qb)=0
+ v(xcol.xc10.q)={vdd} v(xcol.xc10.qb)=0
+ v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0
+ v(xcol.xc12.q)={vdd} v(xcol.xc12.qb)=0
+ v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0
+ v(xcol.xc14.q)={vdd} v(xcol.xc14.qb)=0
+ v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0

.control
set num_threads=1
save v(xcol.xwd.neg) v(xcol.xc0.q) v(vdd)
tran 10p 8n
rusage all

* lowest NEG from the clamp's release to its return, and the cell flipped
meas tran neg_low MIN v(xcol.xwd.neg) from=2.3n to=5.0n
meas tran cell_q FIND v(xcol.xc0.q) AT=7.5n
let code7_mv = 1000*neg_low
let column_writes = cell_q lt 0.5*vecmax(v(vdd))
echo "code7_mv = $&code7_mv"
echo "column_writes = $&column_writes"
.endc
.end
