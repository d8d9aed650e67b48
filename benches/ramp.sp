ramp, array header feeding one column of cells and the other cells' supply load, from a cleared array

Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Rclk clk_src clk 200
* CLK pin wire to the header's feeder
Cw_clk clk 0 4f

* header off throughout, clamp for the first three cycles, feeder on at the CLK fall after it
Vhdr hdr_src 0 {vdd}
Vcl vcl_src 0 PWL(0 {vdd} 59.9n {vdd} 60n 0)
Vramp ramp_src 0 PWL(0 0 79.9n 0 80n {vdd})
Rhdr hdr_src hdr_n 300
Rcl vcl_src vclamp 300
Rramp ramp_src ramp_en 300

XHDR clk ramp_en hdr_n vclamp vdda vdd 0 array_header

* one column of cells on precharged bit-lines, wordlines low
Rbl vdd bl 300
Rblb vdd blb 300
Cw_bl bl 0 20f
Cw_blb blb 0 20f
XC0 bl blb 0 vdda 0 bitcell
XC1 bl blb 0 vdda 0 bitcell
XC2 bl blb 0 vdda 0 bitcell
XC3 bl blb 0 vdda 0 bitcell
XC4 bl blb 0 vdda 0 bitcell
XC5 bl blb 0 vdda 0 bitcell
XC6 bl blb 0 vdda 0 bitcell
XC7 bl blb 0 vdda 0 bitcell
XC8 bl blb 0 vdda 0 bitcell
XC9 bl blb 0 vdda 0 bitcell
XC10 bl blb 0 vdda 0 bitcell
XC11 bl blb 0 vdda 0 bitcell
XC12 bl blb 0 vdda 0 bitcell
XC13 bl blb 0 vdda 0 bitcell
XC14 bl blb 0 vdda 0 bitcell
XC15 bl blb 0 vdda 0 bitcell

* the other 256 cells at 2.6 fF each, the middle of the header's 2.0 to 3.2 fF, and about 0.1 pF of grid
Cw_cells vdda 0 666f
Cw_grid vdda 0 100f

* array cleared, every storage node at 0 V
.ic v(vdda)=0

* the feeder's edges set the step, and with no self-timed stage trap at 1e-3 is enough
.option method=trap reltol=1e-3

.control
set num_threads=1
save v(vdda) v(clk)
tran 0.1n 1900n 0 2n
rusage all

* three equally spaced samples from the first transfer give the approach's time constant and level
meas tran v1 find v(vdda) at=690n
meas tran v2 find v(vdda) at=1290n
meas tran v3 find v(vdda) at=1890n
let vdda_1_v = v1
let vdda_2_v = v2
let vdda_3_v = v3
echo "vdda_1_v = $&vdda_1_v"
echo "vdda_2_v = $&vdda_2_v"
echo "vdda_3_v = $&vdda_3_v"
.endc
.end
