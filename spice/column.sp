* one data column: 16 cells, precharge, boosted write driver, sense amplifier
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 DIN Q VDD VDDA VSS

* cells, row 0 nearest the periphery
XC0 BL BLB WL0 VDDA VSS bitcell
XC1 BL BLB WL1 VDDA VSS bitcell
XC2 BL BLB WL2 VDDA VSS bitcell
XC3 BL BLB WL3 VDDA VSS bitcell
XC4 BL BLB WL4 VDDA VSS bitcell
XC5 BL BLB WL5 VDDA VSS bitcell
XC6 BL BLB WL6 VDDA VSS bitcell
XC7 BL BLB WL7 VDDA VSS bitcell
XC8 BL BLB WL8 VDDA VSS bitcell
XC9 BL BLB WL9 VDDA VSS bitcell
XC10 BL BLB WL10 VDDA VSS bitcell
XC11 BL BLB WL11 VDDA VSS bitcell
XC12 BL BLB WL12 VDDA VSS bitcell
XC13 BL BLB WL13 VDDA VSS bitcell
XC14 BL BLB WL14 VDDA VSS bitcell
XC15 BL BLB WL15 VDDA VSS bitcell

XPRE BL BLB PCH_N VDD precharge
XWD BL BLB DIN WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 VDD VSS write_driver
XSA BL BLB SAE Q VDD VSS sense_amp
.ends column
