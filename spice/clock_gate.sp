* core clock gate, CLK passed to CLKC only in cycles with a command
.subckt clock_gate CLK RD WR CLR RWR CLKC CLKC_N VDD VSS

* any command, NOR4
* The commands settle early in the low phase, so the series PMOS stay small for the pin load.
XMP1 E1 RD VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 E2 WR E1 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3 E3 CLR E2 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4 CMD_N RWR E3 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1 CMD_N RD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2 CMD_N WR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3 CMD_N CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN4 CMD_N RWR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* local clock complement
XMP5 CLK_B CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5 CLK_B CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* enable latch, transparent while CLK is low
XMP6 P6 CMD_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP7 ENABLE CLK P6 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN7 ENABLE CLK_B N6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN6 N6 CMD_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP8 ENABLE_N ENABLE VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN8 ENABLE_N ENABLE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* keeper, on while CLK is high
XMP9 P9 ENABLE_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP10 ENABLE CLK_B P9 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN10 ENABLE CLK N9 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN9 N9 ENABLE_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* gate, CLK next to the output because it arrives last
* Its output is also the latches' clock complement, about 20 fF of gates and spine, hence 1.2 um.
XMP11 CLKC_N CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP12 CLKC_N ENABLE VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN11 CLKC_N CLK N11 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN12 N11 ENABLE VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* driver, 25 latches, the timing block and 150 um of spine, about 45 fF
* The PMOS is 0.16 um long because it is off through standby.
XMP13 CLKC CLKC_N VDD VDD sg13_lv_pmos w=5.0u l=0.16u as=1.70p ad=1.70p ps=10.68u pd=10.68u
XMN13 CLKC CLKC_N VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends clock_gate
