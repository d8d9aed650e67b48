* boosted write driver with NEG clamp and 1-2-4 capacitor bank
.subckt write_driver BL BLB DIN WE CLR BST NCLAMP CODE0 CODE1 CODE2 VDD VSS

* data inversion
XMP1 DINB DIN VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1 DINB DIN VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BL side select, low when WE and (DINB or CLR)
XMP2 SELL_N WE VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3 SELL_N DINB PL VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4 PL CLR VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2 SELL_N WE NL VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN3 NL DINB VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4 NL CLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BLB side select, low when WE and (DIN or CLR)
XMP5 SELR_N WE VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP6 SELR_N DIN PR VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP7 PR CLR VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5 SELR_N WE NR VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN6 NR DIN VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN7 NR CLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pull-down gate drive
XMP8 GL SELL_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN8 GL SELL_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP9 GR SELR_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN9 GR SELR_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pull-downs, three times the access width so little of the boost is lost across them
XMN10 BL GL NEG VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN11 BLB GR NEG VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* The undriven bit-line is held at VDD. Left floating after precharge, it is
* read down by the cell within about 0.5 ns, and a cell that waits for the boost
* then sees both bit-lines low and cannot flip.
XMP10 HOLDL_N GR VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP11 HOLDL_N SELL_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN12 HOLDL_N GR NHL VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN13 NHL SELL_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP12 HOLDR_N GL VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP13 HOLDR_N SELR_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN14 HOLDR_N GL NHR VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN15 NHR SELR_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* high-side hold, wide enough to carry the cell's read current
XMP14 BL HOLDL_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP15 BLB HOLDR_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Clamp drive. Its low level is VSS, not NEG, because a clamp gate discharged into
* NEG lifts it by about 15 mV. The clamp then leaks about 0.2 uA at ff_hot in the
* boost, which costs under 2 mV of NEG in a pulse.
XMP16 NCLAMP_N NCLAMP VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN16 NCLAMP_N NCLAMP VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP17 GC NCLAMP_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN17 GC NCLAMP_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* clamp, settles a dumped 20 fF bit-line on C_NEG within about 0.5 ns
XMN18 NEG GC VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bank drivers, NAND of BST and the code bit, sized with their plates
XMP18 PLATE0 BST VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP19 PLATE0 CODE0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN19 PLATE0 BST N0 VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN20 N0 CODE0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP20 PLATE1 BST VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP21 PLATE1 CODE1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN21 PLATE1 BST N1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN22 N1 CODE1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP22 PLATE2 BST VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP23 PLATE2 CODE2 VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN23 PLATE2 BST N2 VSS sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN24 N2 CODE2 VSS VSS sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* bank, top plates on NEG
XC0 NEG PLATE0 cap_cmim w=2u l=2u
XC1 NEG PLATE1 cap_cmim w=2u l=2u
XC2 NEG PLATE1 cap_cmim w=2u l=2u
XC3 NEG PLATE2 cap_cmim w=2u l=2u
XC4 NEG PLATE2 cap_cmim w=2u l=2u
XC5 NEG PLATE2 cap_cmim w=2u l=2u
XC6 NEG PLATE2 cap_cmim w=2u l=2u

* fixed load, a 3 um strip that fits the column pitch
XCL NEG VSS cap_cmim w=3u l=38u
.ends write_driver
