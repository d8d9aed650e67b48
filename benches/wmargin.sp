replica write margin, first boost code that writes the detector both ways
.include spice/replica_column.sp

.param bit0=0 bit1=0 bit2=0

* supplies, array header on
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* write 0 from 1 ns, write 1 from 21 ns
Vpch pch_src 0 PWL(0 0 1n 0 1.08n {vdd} 11n {vdd} 11.08n 0 21n 0 21.08n {vdd} 31n {vdd} 31.08n 0)
Vrwe rwe_src 0 PWL(0 0 1.2n 0 1.28n {vdd} 5.6n {vdd} 5.68n 0 21.2n 0 21.28n {vdd} 25.6n {vdd} 25.68n 0)
Vrdata rdata_src 0 PWL(0 0 15n 0 15.08n {vdd})
Vwlen wlen_src 0 PWL(0 0 1.7n 0 1.78n {vdd} 4.7n {vdd} 4.78n 0 21.7n 0 21.78n {vdd} 24.7n {vdd} 24.78n 0)
Vwl wl_src 0 PWL(0 0 1.8n 0 1.88n {vdd} 4.8n {vdd} 4.88n 0 21.8n 0 21.88n {vdd} 24.8n {vdd} 24.88n 0)
Vnclamp nclamp_src 0 PWL(0 {vdd} 2.3n {vdd} 2.38n 0 5.0n 0 5.08n {vdd} 22.3n {vdd} 22.38n 0 25.0n 0 25.08n {vdd})
Vbst bst_src 0 PWL(0 0 2.4n 0 2.48n {vdd} 5.3n {vdd} 5.38n 0 22.4n 0 22.48n {vdd} 25.3n {vdd} 25.38n 0)
Vcode0 code0_src 0 {bit0*vdd}
Vcode1 code1_src 0 {bit1*vdd}
Vcode2 code2_src 0 {bit2*vdd}
Rpch pch_src pch_n 300
Rrwe rwe_src rwe 300
Rrdata rdata_src rdata 300
Rwlen wlen_src wlen 300
Rwl wl_src wl15 300
Rnclamp nclamp_src nclamp 300
Rbst bst_src bst 300
Rcode0 code0_src code0 300
Rcode1 code1_src code1 300
Rcode2 code2_src code2 300

XREP 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 rwe 0 rdata bst nclamp code0 code1 code2 pch_n wlen rq vdd vdda 0 replica_column

* wordline, 16 array cells (two 0.20 um access gates each) and 55 um of Metal1
Cw_wl wl15 0 20f
* BST, bank driver gates of the 16 data columns (about 7 fF each) and 60 um of wire
Cw_bst bst 0 120f
* NCLAMP, clamp buffer inputs of the 16 data columns and 60 um of wire
Cw_nclamp nclamp 0 30f
* PCH_N, precharge gates of the 16 data columns and 60 um of wire
Cw_pch pch_n 0 35f
* WLEN, 16 row decoder NAND3 inputs and the wire to the timing block
Cw_wlen wlen 0 30f
* calibrator input and its wire
Cw_rq rq 0 3f

.ic v(xrep.q15)={vdd} v(xrep.qb15)=0

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(rq) v(xrep.xwd.neg) v(xrep.bl) v(xrep.blb) v(xrep.q15) v(xrep.qb15)
set replica_code = 8
set neg_low_mv = 0
set neg_droop_mv = 0
set code7_low_mv = 0

* Codes above the first that writes are skipped, except 7, whose bit-line low
* is the deepest the calibrator can ever ask for.
foreach code 0 1 2 3 4 5 6 7
  if ($replica_code eq 8) or ($code eq 7)
    let bit2 = $code ge 4
    let bit1 = ($code - 4*bit2) ge 2
    let bit0 = $code - 4*bit2 - 2*bit1
    alterparam bit0 = $&bit0
    alterparam bit1 = $&bit1
    alterparam bit2 = $&bit2
    reset
    tran 10p 40n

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
    echo "code $code wrote $&wrote, flips at $&flip1 and $&flip2 s, low $&low_mv mV, droop $&droop_mv mV"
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
end
echo "replica_code = $replica_code"
echo "neg_low_mv = $neg_low_mv"
echo "neg_droop_mv = $neg_droop_mv"
echo "neg_low_code7_mv = $code7_low_mv"
.endc
.end
