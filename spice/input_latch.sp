* input latch, transparent while CLK is low
.subckt input_latch D Q CLK CLK_N VDD VSS

* input clocked inverter, on while CLK is low
* CLK_N is the clock gate's NAND output, shared by every latch, and falls one stage ahead of CLK,
* so the pull-down closes first. The pull-up closes only with CLK, so its 0.25 um input device and
* the fight with the keeper delay a falling input by about the gate's own delay. That keeps the
* hold at the pins at 0.1 ns or less.
XMP1 P1 D VDD VDD sg13_lv_pmos w=0.30u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 X CLK P1 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2 X CLK_N N1 VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1 N1 D VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output inverter
XMP3 Q X VDD VDD sg13_lv_pmos w=0.60u l=0.20u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN3 Q X VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* keeper, always on
* Weak, so that the input stage overrides it at every corner. Its pull-down is a thick-oxide
* device because a long thin-oxide NMOS of the same strength leaks about 4 nA at ff_hot.
XMP4 X Q VDD VDD sg13_lv_pmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN4 X Q VSS VSS sg13_hv_nmos w=0.30u l=1.0u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends input_latch
