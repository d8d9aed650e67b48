* input latch, transparent while CLK is low
.subckt input_latch D Q CLK CLK_N VDD VSS

* input clocked inverter, on while CLK is low
* The shared CLK_N falls one stage ahead of CLK, so the pull-down closes first. The 0.20 um
* pull-down and the fight with the keeper delay a new input by about the gate's own delay, which
* puts the hold at the pins at 0.1 ns or less at every corner.
XMP1 P1 D VDD VDD sg13_lv_pmos w=0.35u l=0.13u as=0.119p ad=0.119p ps=1.38u pd=1.38u
XMP2 X CLK P1 VDD sg13_lv_pmos w=0.35u l=0.13u as=0.119p ad=0.119p ps=1.38u pd=1.38u
XMN2 X CLK_N N1 VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1 N1 D VSS VSS sg13_lv_nmos w=0.15u l=0.20u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output inverter
XMP3 Q X VDD VDD sg13_lv_pmos w=0.60u l=0.20u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN3 Q X VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* keeper, always on
* Long and weak so that the input stage overrides it at every corner. It only has to beat
* leakage through the high phase.
XMP4 X Q VDD VDD sg13_lv_pmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN4 X Q VSS VSS sg13_lv_nmos w=0.15u l=3.0u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends input_latch
