* 16 x 16 array with the replica column at the far end of the wordlines
.subckt array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR RWE RDATA BST NCLAMP CODE0 CODE1 CODE2 WLEN DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RQ VDD VDDA VSS

XCOL0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 DIN0 Q0 VDD VDDA VSS column
XCOL1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 DIN1 Q1 VDD VDDA VSS column
XCOL2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 DIN2 Q2 VDD VDDA VSS column
XCOL3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 DIN3 Q3 VDD VDDA VSS column
XCOL4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 DIN4 Q4 VDD VDDA VSS column
XCOL5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 DIN5 Q5 VDD VDDA VSS column
XCOL6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 DIN6 Q6 VDD VDDA VSS column
XCOL7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 DIN7 Q7 VDD VDDA VSS column
XCOL8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 DIN8 Q8 VDD VDDA VSS column
XCOL9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 DIN9 Q9 VDD VDDA VSS column
XCOL10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 DIN10 Q10 VDD VDDA VSS column
XCOL11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 DIN11 Q11 VDD VDDA VSS column
XCOL12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 DIN12 Q12 VDD VDDA VSS column
XCOL13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 DIN13 Q13 VDD VDDA VSS column
XCOL14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 DIN14 Q14 VDD VDDA VSS column
XCOL15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 DIN15 Q15 VDD VDDA VSS column

XREP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWE CLR RDATA RHOLD_N CLAMP PLATE0 PLATE1 PLATE2 PCH_N WLEN RQ VDD VDDA VSS replica_column

* shared write controls beside the timing block
XBANK WE RWE CLR BST NCLAMP CODE0 CODE1 CODE2 HOLD_N RHOLD_N CLAMP PLATE0 PLATE1 PLATE2 VDD VSS bank_driver

* shared lines across 17 columns, about 45 um of Metal1 each, the plates on a wider track
Cw_plate0 PLATE0 VSS 12f
Cw_plate1 PLATE1 VSS 12f
Cw_plate2 PLATE2 VSS 12f
Cw_clamp CLAMP VSS 9f
Cw_hold HOLD_N VSS 9f
Cw_rhold RHOLD_N VSS 9f
.ends array
