* row decoder with wordline drivers
.subckt row_decoder A0 A1 A2 A3 CLR WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
XMPA0 A0_N A0 VDD VDD sg13_lv_pmos w=0.40u l=0.16u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMNA0 A0_N A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPA1 A1_N A1 VDD VDD sg13_lv_pmos w=0.40u l=0.16u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMNA1 A1_N A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPA2 A2_N A2 VDD VDD sg13_lv_pmos w=0.40u l=0.16u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMNA2 A2_N A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPA3 A3_N A3 VDD VDD sg13_lv_pmos w=0.40u l=0.16u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMNA3 A3_N A3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* clear selects every row
XMPCLR CLR_N CLR VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNCLR CLR_N CLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* 2-to-4 predecoders, NOR2 of true or complement lines, forced high by CLR
XMPLOW0A LOW0_M A1 VDD VDD sg13_lv_pmos w=0.60u l=0.16u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPLOW0B LOW0 A0 LOW0_M VDD sg13_lv_pmos w=0.60u l=0.16u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNLOW0A LOW0 A0 LOW0_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNLOW0B LOW0 A1 LOW0_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNLOW0C LOW0_S CLR_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPLOW0C LOW0 CLR_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPLOW1A LOW1_M A1 VDD VDD sg13_lv_pmos w=0.60u l=0.16u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPLOW1B LOW1 A0_N LOW1_M VDD sg13_lv_pmos w=0.60u l=0.16u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNLOW1A LOW1 A0_N LOW1_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNLOW1B LOW1 A1 LOW1_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNLOW1C LOW1_S CLR_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPLOW1C LOW1 CLR_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPLOW2A LOW2_M A1_N VDD VDD sg13_lv_pmos w=0.60u l=0.16u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPLOW2B LOW2 A0 LOW2_M VDD sg13_lv_pmos w=0.60u l=0.16u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNLOW2A LOW2 A0 LOW2_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNLOW2B LOW2 A1_N LOW2_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNLOW2C LOW2_S CLR_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPLOW2C LOW2 CLR_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPLOW3A LOW3_M A1_N VDD VDD sg13_lv_pmos w=0.60u l=0.16u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPLOW3B LOW3 A0_N LOW3_M VDD sg13_lv_pmos w=0.60u l=0.16u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNLOW3A LOW3 A0_N LOW3_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNLOW3B LOW3 A1_N LOW3_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNLOW3C LOW3_S CLR_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPLOW3C LOW3 CLR_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPHIGH0A HIGH0_M A3 VDD VDD sg13_lv_pmos w=0.60u l=0.16u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPHIGH0B HIGH0 A2 HIGH0_M VDD sg13_lv_pmos w=0.60u l=0.16u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNHIGH0A HIGH0 A2 HIGH0_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNHIGH0B HIGH0 A3 HIGH0_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNHIGH0C HIGH0_S CLR_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPHIGH0C HIGH0 CLR_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPHIGH1A HIGH1_M A3 VDD VDD sg13_lv_pmos w=0.60u l=0.16u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPHIGH1B HIGH1 A2_N HIGH1_M VDD sg13_lv_pmos w=0.60u l=0.16u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNHIGH1A HIGH1 A2_N HIGH1_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNHIGH1B HIGH1 A3 HIGH1_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNHIGH1C HIGH1_S CLR_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPHIGH1C HIGH1 CLR_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPHIGH2A HIGH2_M A3_N VDD VDD sg13_lv_pmos w=0.60u l=0.16u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPHIGH2B HIGH2 A2 HIGH2_M VDD sg13_lv_pmos w=0.60u l=0.16u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNHIGH2A HIGH2 A2 HIGH2_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNHIGH2B HIGH2 A3_N HIGH2_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNHIGH2C HIGH2_S CLR_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPHIGH2C HIGH2 CLR_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPHIGH3A HIGH3_M A3_N VDD VDD sg13_lv_pmos w=0.60u l=0.16u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPHIGH3B HIGH3 A2_N HIGH3_M VDD sg13_lv_pmos w=0.60u l=0.16u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNHIGH3A HIGH3 A2_N HIGH3_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNHIGH3B HIGH3 A3_N HIGH3_S VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNHIGH3C HIGH3_S CLR_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPHIGH3C HIGH3 CLR_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* row gates, WLEN at the top of the stack because it arrives last
XMPR0A WL0_N WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMPR0B WL0_N LOW0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR0C WL0_N HIGH0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR0A WL0_N WLEN R0_1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR0B R0_1 LOW0 R0_2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR0C R0_2 HIGH0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* wordline driver for 34 access gates and the wire
* The pull-up is 0.3 um long because it is off through standby and leaks 8 times less than at 0.13 um.
XMPD0 WL0 WL0_N VDD VDD sg13_lv_pmos w=1.50u l=0.30u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMND0 WL0 WL0_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* wire that no extraction holds: the replica column's 4.05 um stretch, 1.4 fF as extracted on a
* data column, and about 5 um from the driver to the array edge at 0.2 fF/um. The 16 data columns
* carry their own 22 fF of wordline in their extracted netlist.
Cw_WL0 WL0 VSS 2.4f

XMPR1A WL1_N WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMPR1B WL1_N LOW1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR1C WL1_N HIGH0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR1A WL1_N WLEN R1_1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR1B R1_1 LOW1 R1_2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR1C R1_2 HIGH0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD1 WL1 WL1_N VDD VDD sg13_lv_pmos w=1.50u l=0.30u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMND1 WL1 WL1_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_WL1 WL1 VSS 2.4f

XMPR2A WL2_N WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMPR2B WL2_N LOW2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR2C WL2_N HIGH0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR2A WL2_N WLEN R2_1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR2B R2_1 LOW2 R2_2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR2C R2_2 HIGH0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD2 WL2 WL2_N VDD VDD sg13_lv_pmos w=1.50u l=0.30u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMND2 WL2 WL2_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_WL2 WL2 VSS 2.4f

XMPR3A WL3_N WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMPR3B WL3_N LOW3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR3C WL3_N HIGH0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR3A WL3_N WLEN R3_1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR3B R3_1 LOW3 R3_2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR3C R3_2 HIGH0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD3 WL3 WL3_N VDD VDD sg13_lv_pmos w=1.50u l=0.30u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMND3 WL3 WL3_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_WL3 WL3 VSS 2.4f

XMPR4A WL4_N WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMPR4B WL4_N LOW0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR4C WL4_N HIGH1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR4A WL4_N WLEN R4_1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR4B R4_1 LOW0 R4_2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR4C R4_2 HIGH1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD4 WL4 WL4_N VDD VDD sg13_lv_pmos w=1.50u l=0.30u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMND4 WL4 WL4_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_WL4 WL4 VSS 2.4f

XMPR5A WL5_N WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMPR5B WL5_N LOW1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR5C WL5_N HIGH1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR5A WL5_N WLEN R5_1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR5B R5_1 LOW1 R5_2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR5C R5_2 HIGH1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD5 WL5 WL5_N VDD VDD sg13_lv_pmos w=1.50u l=0.30u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMND5 WL5 WL5_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_WL5 WL5 VSS 2.4f

XMPR6A WL6_N WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMPR6B WL6_N LOW2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR6C WL6_N HIGH1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR6A WL6_N WLEN R6_1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR6B R6_1 LOW2 R6_2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR6C R6_2 HIGH1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD6 WL6 WL6_N VDD VDD sg13_lv_pmos w=1.50u l=0.30u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMND6 WL6 WL6_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_WL6 WL6 VSS 2.4f

XMPR7A WL7_N WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMPR7B WL7_N LOW3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR7C WL7_N HIGH1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR7A WL7_N WLEN R7_1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR7B R7_1 LOW3 R7_2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR7C R7_2 HIGH1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD7 WL7 WL7_N VDD VDD sg13_lv_pmos w=1.50u l=0.30u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMND7 WL7 WL7_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_WL7 WL7 VSS 2.4f

XMPR8A WL8_N WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMPR8B WL8_N LOW0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR8C WL8_N HIGH2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR8A WL8_N WLEN R8_1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR8B R8_1 LOW0 R8_2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR8C R8_2 HIGH2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD8 WL8 WL8_N VDD VDD sg13_lv_pmos w=1.50u l=0.30u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMND8 WL8 WL8_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_WL8 WL8 VSS 2.4f

XMPR9A WL9_N WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMPR9B WL9_N LOW1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR9C WL9_N HIGH2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR9A WL9_N WLEN R9_1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR9B R9_1 LOW1 R9_2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR9C R9_2 HIGH2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD9 WL9 WL9_N VDD VDD sg13_lv_pmos w=1.50u l=0.30u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMND9 WL9 WL9_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_WL9 WL9 VSS 2.4f

XMPR10A WL10_N WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMPR10B WL10_N LOW2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR10C WL10_N HIGH2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR10A WL10_N WLEN R10_1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR10B R10_1 LOW2 R10_2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR10C R10_2 HIGH2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD10 WL10 WL10_N VDD VDD sg13_lv_pmos w=1.50u l=0.30u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMND10 WL10 WL10_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_WL10 WL10 VSS 2.4f

XMPR11A WL11_N WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMPR11B WL11_N LOW3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR11C WL11_N HIGH2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR11A WL11_N WLEN R11_1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR11B R11_1 LOW3 R11_2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR11C R11_2 HIGH2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD11 WL11 WL11_N VDD VDD sg13_lv_pmos w=1.50u l=0.30u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMND11 WL11 WL11_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_WL11 WL11 VSS 2.4f

XMPR12A WL12_N WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMPR12B WL12_N LOW0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR12C WL12_N HIGH3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR12A WL12_N WLEN R12_1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR12B R12_1 LOW0 R12_2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR12C R12_2 HIGH3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD12 WL12 WL12_N VDD VDD sg13_lv_pmos w=1.50u l=0.30u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMND12 WL12 WL12_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_WL12 WL12 VSS 2.4f

XMPR13A WL13_N WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMPR13B WL13_N LOW1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR13C WL13_N HIGH3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR13A WL13_N WLEN R13_1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR13B R13_1 LOW1 R13_2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR13C R13_2 HIGH3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD13 WL13 WL13_N VDD VDD sg13_lv_pmos w=1.50u l=0.30u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMND13 WL13 WL13_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_WL13 WL13 VSS 2.4f

XMPR14A WL14_N WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMPR14B WL14_N LOW2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR14C WL14_N HIGH3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR14A WL14_N WLEN R14_1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR14B R14_1 LOW2 R14_2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR14C R14_2 HIGH3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD14 WL14 WL14_N VDD VDD sg13_lv_pmos w=1.50u l=0.30u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMND14 WL14 WL14_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_WL14 WL14 VSS 2.4f

XMPR15A WL15_N WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMPR15B WL15_N LOW3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR15C WL15_N HIGH3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR15A WL15_N WLEN R15_1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR15B R15_1 LOW3 R15_2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR15C R15_2 HIGH3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD15 WL15 WL15_N VDD VDD sg13_lv_pmos w=1.50u l=0.30u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMND15 WL15 WL15_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_WL15 WL15 VSS 2.4f

.ends row_decoder
