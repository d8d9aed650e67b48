* replica column with write-completion detector
.subckt replica_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWE CLR RDATA HOLD_N CLAMP PLATE0 PLATE1 PLATE2 PCH_N WLEN RQ VDD VDDA VSS

* replica cells, row 15 at the far end is the detector
XR0 BL BLB WL0 VDDA VSS Q0 QB0 bitcell_replica
XR1 BL BLB WL1 VDDA VSS Q1 QB1 bitcell_replica
XR2 BL BLB WL2 VDDA VSS Q2 QB2 bitcell_replica
XR3 BL BLB WL3 VDDA VSS Q3 QB3 bitcell_replica
XR4 BL BLB WL4 VDDA VSS Q4 QB4 bitcell_replica
XR5 BL BLB WL5 VDDA VSS Q5 QB5 bitcell_replica
XR6 BL BLB WL6 VDDA VSS Q6 QB6 bitcell_replica
XR7 BL BLB WL7 VDDA VSS Q7 QB7 bitcell_replica
XR8 BL BLB WL8 VDDA VSS Q8 QB8 bitcell_replica
XR9 BL BLB WL9 VDDA VSS Q9 QB9 bitcell_replica
XR10 BL BLB WL10 VDDA VSS Q10 QB10 bitcell_replica
XR11 BL BLB WL11 VDDA VSS Q11 QB11 bitcell_replica
XR12 BL BLB WL12 VDDA VSS Q12 QB12 bitcell_replica
XR13 BL BLB WL13 VDDA VSS Q13 QB13 bitcell_replica
XR14 BL BLB WL14 VDDA VSS Q14 QB14 bitcell_replica
XR15 BL BLB WL15 VDDA VSS Q15 QB15 bitcell_replica

* bit-line wire, about 60 um of Metal2 over 16 cells and the periphery at 0.2 fF/um
Cw_bl BL VSS 12f
Cw_blb BLB VSS 12f

XPRE BL BLB PCH_N VDD precharge
XWD BL BLB RDATA RWE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 VDD VSS write_driver

* A sense amplifier's input pair alone, for the bit-line load. Its drains sit at VDD as in a
* data column's idle amplifier.
XMS1 VDD BL VDD VSS sg13_lv_nmos w=2.0u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2 VDD BLB VDD VSS sg13_lv_nmos w=2.0u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* matched minimum inverters on both storage nodes
XMP1 NQ Q15 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN1 NQ Q15 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2 NQB QB15 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2 NQB QB15 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* dummy pass gate on NQ matches the latch input on NQB
XMN3 NQ VSS NQ VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3 NQ VDD NQ VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* latch enable
XMP4 WLEN_N WLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4 WLEN_N WLEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* latch, transparent while WLEN is high
XMN5 LATCH WLEN NQB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP5 LATCH WLEN_N NQB VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP6 LATCH_N LATCH VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN6 LATCH_N LATCH VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* clocked keeper, on while WLEN is low
XMP7 KP LATCH_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP8 LATCH WLEN KP VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN7 LATCH WLEN_N KN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN8 KN LATCH_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output to the calibrator
XMP9 RQ LATCH_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN9 RQ LATCH_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends replica_column
