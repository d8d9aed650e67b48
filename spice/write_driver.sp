* boosted write driver with NEG clamp and 1-2-4 capacitor bank, controls shared in bank_driver
.subckt write_driver BL BLB DIN WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 VDD VSS

* data inversion
XMP1 DINB DIN VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1 DINB DIN VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pull-down stacks, WE at the bit-line, data or CLR at NEG
* Each stack has the resistance of one 0.6 um device, three times the access width, so little of
* the boost is lost across it. The device at the bit-line is the narrower one and is folded in two
* fingers around a shared drain, because every fF on the bit-line costs sense split in a read.
* The two CLR devices share their NEG diffusion.
XMN2 BL WE NL VSS sg13_lv_nmos w=0.9u l=0.13u ng=2 as=0.306p ad=0.171p ps=3.16u pd=1.66u
XMN3 NL DINB NEG VSS sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMN4 NL CLR NEG VSS sg13_lv_nmos w=0.60u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u
XMN5 BLB WE NR VSS sg13_lv_nmos w=0.9u l=0.13u ng=2 as=0.306p ad=0.171p ps=3.16u pd=1.66u
XMN6 NR DIN NEG VSS sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMN7 NR CLR NEG VSS sg13_lv_nmos w=0.60u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u

* The undriven bit-line is held at VDD. Left floating after precharge, it is
* read down by the cell within about 0.5 ns, and a cell that waits for the boost
* then sees both bit-lines low and cannot flip. Each stack carries the cell's read current.
* The enable sits at the bit-line, so a read sees no hold node. Sized as the pull-down stacks.
XMP2 HL DINB VDD VDD sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMP3 BL HOLD_N HL VDD sg13_lv_pmos w=0.9u l=0.13u ng=2 as=0.306p ad=0.171p ps=3.16u pd=1.66u
XMP4 HR DIN VDD VDD sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMP5 BLB HOLD_N HR VDD sg13_lv_pmos w=0.9u l=0.13u ng=2 as=0.306p ad=0.171p ps=3.16u pd=1.66u

* clamp, settles a dumped 20 fF bit-line on C_NEG within about 0.5 ns
XMN8 NEG CLAMP VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
