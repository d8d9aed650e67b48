* shared write controls for the 17 write drivers: bank plates, clamp gate and bit-line hold enables
.subckt bank_driver WE RWE CLR BST NCLAMP CODE0 CODE1 CODE2 HOLD_N RHOLD_N CLAMP PLATE0 PLATE1 PLATE2 VDD VSS

* plate drivers, NAND of BST and the code bit
* Each plate line carries its unit share of 17 banks (17, 34 and 68 units of 6.3 fF) and about
* 45 um of Metal1 across the columns (12 fF), so each NAND is 17 times the per-column driver it
* replaces and the plates fall at the old rate.
* The BST PMOS only lifts a plate after the boost, when the clamp already holds NEG, so it is a
* quarter of the NMOS width and BST drives 26 um less gate in every write. The plates then rise
* 0.44 ns after the clamp closes at tt, not 0.27 ns.
XMP1 PLATE0 BST VDD VDD sg13_lv_pmos w=1.25u l=0.13u as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMP2 PLATE0 CODE0 VDD VDD sg13_lv_pmos w=5.0u l=0.13u as=1.70p ad=1.70p ps=10.68u pd=10.68u
XMN1 PLATE0 BST N0 VSS sg13_lv_nmos w=5.0u l=0.13u as=1.70p ad=1.70p ps=10.68u pd=10.68u
XMN2 N0 CODE0 VSS VSS sg13_lv_nmos w=5.0u l=0.13u as=1.70p ad=1.70p ps=10.68u pd=10.68u
XMP3 PLATE1 BST VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMP4 PLATE1 CODE1 VDD VDD sg13_lv_pmos w=10u l=0.13u as=3.40p ad=3.40p ps=20.68u pd=20.68u
XMN3 PLATE1 BST N1 VSS sg13_lv_nmos w=10u l=0.13u as=3.40p ad=3.40p ps=20.68u pd=20.68u
XMN4 N1 CODE1 VSS VSS sg13_lv_nmos w=10u l=0.13u as=3.40p ad=3.40p ps=20.68u pd=20.68u
XMP5 PLATE2 BST VDD VDD sg13_lv_pmos w=5.0u l=0.13u as=1.70p ad=1.70p ps=10.68u pd=10.68u
XMP6 PLATE2 CODE2 VDD VDD sg13_lv_pmos w=20u l=0.13u as=6.80p ad=6.80p ps=40.68u pd=40.68u
XMN5 PLATE2 BST N2 VSS sg13_lv_nmos w=20u l=0.13u as=6.80p ad=6.80p ps=40.68u pd=40.68u
XMN6 N2 CODE2 VSS VSS sg13_lv_nmos w=20u l=0.13u as=6.80p ad=6.80p ps=40.68u pd=40.68u

* clamp gate drive, 17 clamp gates of 2 um and 45 um of wire
* Its low level is VSS, not NEG, because a clamp gate discharged into NEG lifts it by about 15 mV.
* The clamps then leak about 0.2 uA each at ff_hot in the boost, under 2 mV of NEG in a pulse.
* CLAMP rises two stages after NCLAMP and the plates four, so the release kick lands on the clamp.
XMP7 NCLAMP_N NCLAMP VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN7 NCLAMP_N NCLAMP VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP8 CLAMP NCLAMP_N VDD VDD sg13_lv_pmos w=10u l=0.13u as=3.40p ad=3.40p ps=20.68u pd=20.68u
XMN8 CLAMP NCLAMP_N VSS VSS sg13_lv_nmos w=5.0u l=0.13u as=1.70p ad=1.70p ps=10.68u pd=10.68u

* bit-line hold enables, low while a write runs outside the clear
* CLR also holds WE up, and both bit-lines must then stay low.
XMP9 CLR_N CLR VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN9 CLR_N CLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 32 hold gates of 0.9 um and 45 um of wire
XMP10 HOLD_N WE VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP11 HOLD_N CLR_N VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN10 HOLD_N WE H1 VSS sg13_lv_nmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN11 H1 CLR_N VSS VSS sg13_lv_nmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* replica column's own enable
XMP12 RHOLD_N RWE VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP13 RHOLD_N CLR_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN12 RHOLD_N RWE H2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN13 H2 CLR_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends bank_driver
