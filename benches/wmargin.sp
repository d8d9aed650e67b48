write margin, first boost codes that write the replica detector and every cell of an array column both ways
.include spice/replica_column.sp

.param bit0=0 bit1=0 bit2=0

* supplies, array header on
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* shared column controls, one access every 20 ns from 1 ns
Vpch pch_src 0 PULSE(0 {vdd} 1n 80p 80p 9.92n 20n)
Vwlen wlen_src 0 PULSE(0 {vdd} 1.7n 80p 80p 2.92n 20n)
Vnclamp nclamp_src 0 PULSE({vdd} 0 2.3n 80p 80p 2.62n 20n)
Vbst bst_src 0 PULSE(0 {vdd} 2.4n 80p 80p 2.82n 20n)
Vcode0 code0_src 0 {bit0*vdd}
Vcode1 code1_src 0 {bit1*vdd}
Vcode2 code2_src 0 {bit2*vdd}
Rpch pch_src pch_n 300
Rwlen wlen_src wlen 300
Rnclamp nclamp_src nclamp 300
Rbst bst_src bst 300
Rcode0 code0_src code0 300
Rcode1 code1_src code1 300
Rcode2 code2_src code2 300

* replica detector, write 0 from 1 ns and write 1 from 21 ns
Vrwe rwe_src 0 PWL(0 0 1.2n 0 1.28n {vdd} 5.6n {vdd} 5.68n 0 21.2n 0 21.28n {vdd} 25.6n {vdd} 25.68n 0)
Vrdata rdata_src 0 PWL(0 0 15n 0 15.08n {vdd})
Vrwl rwl_src 0 PWL(0 0 1.8n 0 1.88n {vdd} 4.8n {vdd} 4.88n 0 21.8n 0 21.88n {vdd} 24.8n {vdd} 24.88n 0)
Rrwe rwe_src rwe 300
Rrdata rdata_src rdata 300
Rrwl rwl_src rwl 300

XREP 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl rwe 0 rdata rhold_n clamp plate0 plate1 plate2 pch_n wlen rq vdd vdda 0 replica_column

* array column, every row written 0 from 41 ns and 1 from 361 ns
Vwe we_src 0 PULSE(0 {vdd} 41.2n 80p 80p 4.32n 20n)
Vdin din_src 0 PWL(0 0 356n 0 356.08n {vdd})
Rwe we_src we 300
Rdin din_src din 300
Vwl0 wl0_src 0 PULSE(0 {vdd} 41.8n 80p 80p 2.92n 320n)
Vwl1 wl1_src 0 PULSE(0 {vdd} 61.8n 80p 80p 2.92n 320n)
Vwl2 wl2_src 0 PULSE(0 {vdd} 81.8n 80p 80p 2.92n 320n)
Vwl3 wl3_src 0 PULSE(0 {vdd} 101.8n 80p 80p 2.92n 320n)
Vwl4 wl4_src 0 PULSE(0 {vdd} 121.8n 80p 80p 2.92n 320n)
Vwl5 wl5_src 0 PULSE(0 {vdd} 141.8n 80p 80p 2.92n 320n)
Vwl6 wl6_src 0 PULSE(0 {vdd} 161.8n 80p 80p 2.92n 320n)
Vwl7 wl7_src 0 PULSE(0 {vdd} 181.8n 80p 80p 2.92n 320n)
Vwl8 wl8_src 0 PULSE(0 {vdd} 201.8n 80p 80p 2.92n 320n)
Vwl9 wl9_src 0 PULSE(0 {vdd} 221.8n 80p 80p 2.92n 320n)
Vwl10 wl10_src 0 PULSE(0 {vdd} 241.8n 80p 80p 2.92n 320n)
Vwl11 wl11_src 0 PULSE(0 {vdd} 261.8n 80p 80p 2.92n 320n)
Vwl12 wl12_src 0 PULSE(0 {vdd} 281.8n 80p 80p 2.92n 320n)
Vwl13 wl13_src 0 PULSE(0 {vdd} 301.8n 80p 80p 2.92n 320n)
Vwl14 wl14_src 0 PULSE(0 {vdd} 321.8n 80p 80p 2.92n 320n)
Vwl15 wl15_src 0 PULSE(0 {vdd} 341.8n 80p 80p 2.92n 320n)
Rwl0 wl0_src wl0 300
Rwl1 wl1_src wl1 300
Rwl2 wl2_src wl2 300
Rwl3 wl3_src wl3 300
Rwl4 wl4_src wl4 300
Rwl5 wl5_src wl5 300
Rwl6 wl6_src wl6 300
Rwl7 wl7_src wl7 300
Rwl8 wl8_src wl8 300
Rwl9 wl9_src wl9 300
Rwl10 wl10_src wl10 300
Rwl11 wl11_src wl11 300
Rwl12 wl12_src wl12 300
Rwl13 wl13_src wl13 300
Rwl14 wl14_src wl14 300
Rwl15 wl15_src wl15 300

XCOL wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n 0 we 0 hold_n clamp plate0 plate1 plate2 din q vdd vdda 0 column

* shared bank driver
XBANK we rwe 0 bst nclamp code0 code1 code2 hold_n rhold_n clamp plate0 plate1 plate2 vdd 0 bank_driver

* wordlines, 16 array cells (two 0.20 um access gates each) and 55 um of Metal1
Cw_rwl rwl 0 20f
Cw_wl0 wl0 0 20f
Cw_wl1 wl1 0 20f
Cw_wl2 wl2 0 20f
Cw_wl3 wl3 0 20f
Cw_wl4 wl4 0 20f
Cw_wl5 wl5 0 20f
Cw_wl6 wl6 0 20f
Cw_wl7 wl7 0 20f
Cw_wl8 wl8 0 20f
Cw_wl9 wl9 0 20f
Cw_wl10 wl10 0 20f
Cw_wl11 wl11 0 20f
Cw_wl12 wl12 0 20f
Cw_wl13 wl13 0 20f
Cw_wl14 wl14 0 20f
Cw_wl15 wl15 0 20f
* BST and NCLAMP, the wire to the bank driver
Cw_bst bst 0 2f
Cw_nclamp nclamp 0 2f
* plates, the other 15 banks (15, 30 and 60 units of 6.3 fF) and 45 um of wire
Cw_plate0 plate0 0 107f
Cw_plate1 plate1 0 201f
Cw_plate2 plate2 0 390f
* clamp gates and hold gates of the other 15 data columns, and 45 um of wire each
Cw_clamp clamp 0 55f
Cw_hold hold_n 0 40f
Cw_rhold rhold_n 0 9f
* PCH_N, precharge gates of the other 15 data columns and 60 um of wire
Cw_pch pch_n 0 33f
* WLEN, 16 row decoder NAND3 inputs and the wire to the timing block
Cw_wlen wlen 0 30f
* calibrator input, the column's output latch input, and their wires
Cw_rq rq 0 3f
Cw_q q 0 3f

.ic v(xrep.q15)={vdd} v(xrep.qb15)=0
+ v(xcol.xc0_q)={vdd} v(xcol.xc0_qb)=0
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

.option method=gear reltol=1e-4
.csparam top_v={vdd}
.control
set num_threads=1
set top_v = "$&top_v"
save v(vdd) v(rq) v(xrep.xwd.neg) v(xrep.bl) v(xrep.blb) v(xrep.q15) v(xrep.qb15)
save v(xcol.xc0_q) v(xcol.xc0_qb)
save v(xcol.xc1_q) v(xcol.xc1_qb)
save v(xcol.xc2_q) v(xcol.xc2_qb)
save v(xcol.xc3_q) v(xcol.xc3_qb)
save v(xcol.xc4_q) v(xcol.xc4_qb)
save v(xcol.xc5_q) v(xcol.xc5_qb)
save v(xcol.xc6_q) v(xcol.xc6_qb)
save v(xcol.xc7_q) v(xcol.xc7_qb)
save v(xcol.xc8_q) v(xcol.xc8_qb)
save v(xcol.xc9_q) v(xcol.xc9_qb)
save v(xcol.xc10_q) v(xcol.xc10_qb)
save v(xcol.xc11_q) v(xcol.xc11_qb)
save v(xcol.xc12_q) v(xcol.xc12_qb)
save v(xcol.xc13_q) v(xcol.xc13_qb)
save v(xcol.xc14_q) v(xcol.xc14_qb)
save v(xcol.xc15_q) v(xcol.xc15_qb)
set replica_code = 8
set array_code = 8
set neg_low_mv = 0
set neg_droop_mv = 0
set code7_low_mv = 0

* Codes above the first that writes are skipped, except 7 for the replica, whose bit-line low
* is the deepest the calibrator can ever ask for.
foreach code 0 1 2 3 4 5 6 7
  if ($replica_code eq 8) or ($array_code eq 8) or ($code eq 7)
    let bit2 = $code ge 4
    let bit1 = ($code - 4*bit2) ge 2
    let bit0 = $code - 4*bit2 - 2*bit1
    alterparam bit0 = $&bit0
    alterparam bit1 = $&bit1
    alterparam bit2 = $&bit2
    reset
  end

  * A 50 ps step cap moves the flips by under 10 ps against 10 ps, at 40% of the iterations
  if ($replica_code eq 8) or ($code eq 7)
    tran 10p 40n 0 50p

    * detector latched low after the first write and high after the second
    let half = vecmax(v(vdd))/2
    let rq_first = vecmax(v(rq)*(time ge 8n)*(time le 10n))
    let rq_second = vecmin(v(rq) + 10*(time lt 28n) + 10*(time gt 30n))
    let wrote = (rq_first lt half) and (rq_second gt half)

    * lowest NEG or bit-line while the driver is on
    let neg = v(xrep.xwd.neg)
    let outside = 10 - 10*((time ge 1.2n)*(time le 5.7n) + (time ge 21.2n)*(time le 25.7n))
    let low = vecmin(neg + outside)
    let low = (low + vecmin(v(xrep.bl) + outside) - abs(low - vecmin(v(xrep.bl) + outside)))/2
    let low = (low + vecmin(v(xrep.blb) + outside) - abs(low - vecmin(v(xrep.blb) + outside)))/2

    * NEG rise from its lowest point after the clamp opens to the first sample past the flip
    let split = v(xrep.q15) - v(xrep.qb15)
    let flip1 = vecmin(time + 1 - (time ge 1.8n)*(time le 5n)*(split lt 0))
    let flip2 = vecmin(time + 1 - (time ge 21.8n)*(time le 25n)*(split gt 0))
    let at1 = vecmax(neg - 10*(time lt flip1 - 1p) - 10*(time gt flip1 + 1p))
    let at2 = vecmax(neg - 10*(time lt flip2 - 1p) - 10*(time gt flip2 + 1p))
    let rise1 = at1 - vecmin(neg + 10*(time lt 2.3n) + 10*(time gt flip1))
    let rise2 = at2 - vecmin(neg + 10*(time lt 22.3n) + 10*(time gt flip2))
    let rise1 = (rise1 + abs(rise1))/2
    let rise2 = (rise2 + abs(rise2))/2
    let droop = (rise1 + rise2 + abs(rise1 - rise2))/2

    * keep the first code that writes
    let low_mv = 1000*low
    let droop_mv = 1000*droop
    echo "code $code replica wrote $&wrote, flips at $&flip1 and $&flip2 s, low $&low_mv mV, droop $&droop_mv mV"
    if (wrote) and ($replica_code eq 8)
      set replica_code = $code
      set neg_low_mv = "$&low_mv"
      set neg_droop_mv = "$&droop_mv"
    end
    if $code eq 7
      set code7_low_mv = "$&low_mv"
      if $replica_code eq 8
        set neg_low_mv = "$&low_mv"
        set neg_droop_mv = "$&droop_mv"
      end
    end
    destroy all
  end

  * A cell counts as written when it holds the new state at the end of its pass, 0 at
  * 348 to 355 ns and 1 at 672 to 680 ns.
  if $array_code eq 8
    tran 20p 681n 0 0.5n
    let outside0 = 10 - 10*(time ge 348n)*(time le 355n)
    let outside1 = 10 - 10*(time ge 672n)*(time le 680n)
    let misses = 0
    let cell = v(xcol.xc0_q) - v(xcol.xc0_qb)
    let misses = misses + (vecmax(cell - outside0) gt 0) + (vecmin(cell + outside1) lt 0)
    let cell = v(xcol.xc1_q) - v(xcol.xc1_qb)
    let misses = misses + (vecmax(cell - outside0) gt 0) + (vecmin(cell + outside1) lt 0)
    let cell = v(xcol.xc2_q) - v(xcol.xc2_qb)
    let misses = misses + (vecmax(cell - outside0) gt 0) + (vecmin(cell + outside1) lt 0)
    let cell = v(xcol.xc3_q) - v(xcol.xc3_qb)
    let misses = misses + (vecmax(cell - outside0) gt 0) + (vecmin(cell + outside1) lt 0)
    let cell = v(xcol.xc4_q) - v(xcol.xc4_qb)
    let misses = misses + (vecmax(cell - outside0) gt 0) + (vecmin(cell + outside1) lt 0)
    let cell = v(xcol.xc5_q) - v(xcol.xc5_qb)
    let misses = misses + (vecmax(cell - outside0) gt 0) + (vecmin(cell + outside1) lt 0)
    let cell = v(xcol.xc6_q) - v(xcol.xc6_qb)
    let misses = misses + (vecmax(cell - outside0) gt 0) + (vecmin(cell + outside1) lt 0)
    let cell = v(xcol.xc7_q) - v(xcol.xc7_qb)
    let misses = misses + (vecmax(cell - outside0) gt 0) + (vecmin(cell + outside1) lt 0)
    let cell = v(xcol.xc8_q) - v(xcol.xc8_qb)
    let misses = misses + (vecmax(cell - outside0) gt 0) + (vecmin(cell + outside1) lt 0)
    let cell = v(xcol.xc9_q) - v(xcol.xc9_qb)
    let misses = misses + (vecmax(cell - outside0) gt 0) + (vecmin(cell + outside1) lt 0)
    let cell = v(xcol.xc10_q) - v(xcol.xc10_qb)
    let misses = misses + (vecmax(cell - outside0) gt 0) + (vecmin(cell + outside1) lt 0)
    let cell = v(xcol.xc11_q) - v(xcol.xc11_qb)
    let misses = misses + (vecmax(cell - outside0) gt 0) + (vecmin(cell + outside1) lt 0)
    let cell = v(xcol.xc12_q) - v(xcol.xc12_qb)
    let misses = misses + (vecmax(cell - outside0) gt 0) + (vecmin(cell + outside1) lt 0)
    let cell = v(xcol.xc13_q) - v(xcol.xc13_qb)
    let misses = misses + (vecmax(cell - outside0) gt 0) + (vecmin(cell + outside1) lt 0)
    let cell = v(xcol.xc14_q) - v(xcol.xc14_qb)
    let misses = misses + (vecmax(cell - outside0) gt 0) + (vecmin(cell + outside1) lt 0)
    let cell = v(xcol.xc15_q) - v(xcol.xc15_qb)
    let misses = misses + (vecmax(cell - outside0) gt 0) + (vecmin(cell + outside1) lt 0)
    echo "code $code array column missed $&misses of 32 writes"
    if misses eq 0
      set array_code = $code
    end
    destroy all
  end
end

* Write Vmin of the replica at codes 0 and 7, the lowest supply on a 20 mV grid from the corner's
* own down to 0.50 V at which it writes both ways. Bisection takes the write as monotonic in
* the supply, and the corner's supply is tried first.
foreach code 0 7
  let bit2 = $code ge 4
  let bit1 = ($code - 4*bit2) ge 2
  let bit0 = $code - 4*bit2 - 2*bit1
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  let high_bad = floor(($top_v - 0.5)/0.02 + 0.5) + 1
  set low_ok = -1
  set high_bad = $&high_bad
  set step = 0
  while $step lt $high_bad
    let volts = $top_v - 0.02*$step
    alterparam vdd = $&volts
    reset
    tran 10p 40n 0 50p
    let half = vecmax(v(vdd))/2
    let rq_first = vecmax(v(rq)*(time ge 8n)*(time le 10n))
    let rq_second = vecmin(v(rq) + 10*(time lt 28n) + 10*(time gt 30n))
    let wrote = (rq_first lt half) and (rq_second gt half)
    echo "code $code at $&volts V replica wrote $&wrote"
    if wrote
      set low_ok = $step
    else
      set high_bad = $step
    end
    destroy all
    if $low_ok lt 0
      break
    end
    let next = floor(($low_ok + $high_bad)/2)
    set step = $&next
    if $step eq $low_ok
      break
    end
  end
  if $low_ok ge 0
    let vmin = $top_v - 0.02*$low_ok
    if $code eq 0
      echo "vmin_code0_v = $&vmin"
    else
      echo "vmin_code7_v = $&vmin"
    end
  else
    echo "code $code replica does not write at the corner's supply"
  end
end

* codes by which the array column needs more than the replica, 0 when it needs no more
let excess = $array_code - $replica_code
let excess = (excess + abs(excess))/2
echo "replica_code = $replica_code"
echo "array_code = $array_code"
echo "array_excess = $&excess"
echo "neg_low_mv = $neg_low_mv"
echo "neg_droop_mv = $neg_droop_mv"
echo "neg_low_code7_mv = $code7_low_mv"
.endc
.end
