* precharge and equaliser for one bit-line pair
.subckt precharge BL BLB PCH_N VDD
* 0.30 um pulls 25 fF back to VDD well inside the 10 ns low phase. The two share their source diffusion.
XMP1 BL PCH_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XMP2 BLB PCH_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
* equaliser evens out the last tens of mV left by the two pull-ups
XMP3 BL PCH_N BLB VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends precharge
