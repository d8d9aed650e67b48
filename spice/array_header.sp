* array supply header, switched-capacitor ramp feeder and clamp
.subckt array_header CLK RAMP_EN HDR_N VCLAMP VDDA VDD VSS

* main header
* 160 um keeps VDDA within 20 mV while a row of 17 cells fights the write drivers (0.7 mA at
* 1.08 V). L=0.20 cuts the off-current that leaks into VDDA during the ramp to a quarter.
XMHDR VDDA HDR_N VDD VDD sg13_lv_pmos w=160u l=0.20u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u

* VDDA decoupling
* C_VDDA is about 0.8 pF without it: 272 cells at 2.0 to 3.2 fF each (pull-up
* diffusions, n-well and the storage node charged through the pull-up, from ramp
* runs of the first-cut cell at every corner) plus about 0.1 pF of grid wire. The 1.18 pF
* MIM makes the total about 2.0 pF and mostly MIM, so the ramp follows the
* MIM-to-MIM ratio and not the cells' junctions.
XCDEC VDDA VSS cap_cmim w=28u l=28u

* ramp bucket
* 47 fF with the switch junctions is about C_VDDA over 45, so VDDA closes about 1/46 of its gap
* each cycle and rises 10 to 90% in about 99 cycles (2.0 us at 1.2 V, 27 C). C_VDDA is about
* 2.1 pF on the extracted column, where a 5.5 um bucket ramped in 2.02 us.
XCBKT BUCKET VSS cap_cmim w=5.55u l=5.55u

* bucket held at VDD while the feeder is off, so that a restart's first transfer matches a cold start's
XMBH BUCKET RAMP_EN VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* feeder switches, S1 filling the bucket while CLK is high and S2 emptying it while CLK is low
* 1 um settles the bucket in under 1 ns at ss_cold
XMS1 BUCKET GATE1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1 um also keeps S2 conducting while VDDA is still below a threshold voltage
XMS2 VDDA GATE2 BUCKET VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clamp
* thick oxide for pA off-current, and 4 um takes VDDA to 10 mV in about 35 ns at ss_cold
XMCLMP VDDA VCLAMP VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* clock gate
* all logic at near-minimum size, for leakage. RAMP_EN sits next to the output
* in the NAND stack, so a clock on the lower device moves no charge in standby.
XMGAP1 CLKG CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGAP2 CLKG RAMP_EN VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGAN1 CLKG RAMP_EN GSTK VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGAN2 GSTK CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGBP CLKE CLKG VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGBN CLKE CLKG VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMENP ENB RAMP_EN VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMENN ENB RAMP_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* phase 1, NOR2 of CLKG and the phase 2 feedback
XM1P1 P1S CLKG VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1P2 PHASE1 FB2 P1S VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1N1 PHASE1 CLKG VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM1N2 PHASE1 FB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM1GP GATE1 PHASE1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1GN GATE1 PHASE1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM1FP FB1 GATE1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1FN FB1 GATE1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* phase 2, NOR3 of CLKE, ENB and the phase 1 feedback
XM2P1 P2S1 CLKE VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2P2 P2S2 ENB P2S1 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2P3 PHASE2 FB1 P2S2 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2N1 PHASE2 CLKE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM2N2 PHASE2 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM2N3 PHASE2 FB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM2GP GATE2 PHASE2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2GN GATE2 PHASE2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM2FP FB2 GATE2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2FN FB2 GATE2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends array_header
