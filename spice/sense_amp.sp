* StrongARM sense amplifier with NAND set-reset latch
.subckt sense_amp BL BLB SAE Q VDD VSS

* input pair, 0.52 um2 each, drawn as two interdigitated 1 um fingers a device, hence the perimeters
XMN1 X1 BL TAIL VSS sg13_lv_nmos w=2.0u l=0.26u as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMN2 X2 BLB TAIL VSS sg13_lv_nmos w=2.0u l=0.26u as=0.68p ad=0.68p ps=5.36u pd=5.36u

* tail, narrow so the input pair runs at low overdrive
XMN0 TAIL SAE VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cross-coupled pair
* The NMOS pair sets most of the offset, so it is long. The kit's mismatch model also varies L by 2 nm, which hurts at 0.13 um.
XMN3 OUT1 OUT2 X1 VSS sg13_lv_nmos w=1.0u l=0.40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4 OUT2 OUT1 X2 VSS sg13_lv_nmos w=1.0u l=0.40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 OUT1 OUT2 VDD VDD sg13_lv_pmos w=0.60u l=0.20u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP4 OUT2 OUT1 VDD VDD sg13_lv_pmos w=0.60u l=0.20u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reset to VDD while SAE is low, each pair on one shared source diffusion
XMP5 OUT1 SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XMP6 OUT2 SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XMP7 X1 SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XMP8 X2 SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u

* set-reset latch, OUT1 low sets
* Each sense node drives the bottom NMOS of its stack, so it sees the same gate load in either latch state.
* PMOS at 0.2 um to cut standby leakage.
XMP9 S OUT1 VDD VDD sg13_lv_pmos w=0.30u l=0.20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP10 S R VDD VDD sg13_lv_pmos w=0.30u l=0.20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN9 S R S1 VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN10 S1 OUT1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP11 R OUT2 VDD VDD sg13_lv_pmos w=0.30u l=0.20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP12 R S VDD VDD sg13_lv_pmos w=0.30u l=0.20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN11 R S R1 VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN12 R1 OUT2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output inverter
XMP13 Q R VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN13 Q R VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends sense_amp
