* input latch, transparent while CLK is low
.subckt input_latch D Q CLK VDD VSS

* local clock complement
XMP1 CLK_N CLK VDD VDD sg13_lv_pmos w=0.30u l=0.20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1 CLK_N CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* input clocked inverter, on while CLK is low
XMP2 P2 D VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3 X CLK P2 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN3 X CLK_N N2 VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2 N2 D VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output inverter
XMP4 Q X VDD VDD sg13_lv_pmos w=0.60u l=0.20u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN4 Q X VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* keeper, on while CLK is high
XMP5 P5 Q VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP6 X CLK_N P5 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN6 X CLK N5 VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5 N5 Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends input_latch
