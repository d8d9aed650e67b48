* column, extracted by Magic: rows 14 and 15 only, with wire capacitors
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE CLR HOLD_N CLAMP PLATE0 PLATE1 PLATE2 DIN Q VDD VDDA VSS
X0 xc15_qb xc15_q VDDA VDDA sg13_lv_pmos ad=0.1005p pd=1.34u as=0.108p ps=1.09u w=0.15u l=0.13u pre_layout=0
X1 blb WL15 xc15_qb VSS sg13_lv_nmos ad=0.104p pd=1.34u as=0.104p ps=1.34u w=0.2u l=0.13u pre_layout=0
X2 blb WL14 xc14_qb VSS sg13_lv_nmos ad=0.104p pd=1.34u as=0.104p ps=1.34u w=0.2u l=0.13u pre_layout=0
X3 VSS xc15_qb xc15_q VSS sg13_lv_nmos ad=0.1095p pd=1.03u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X4 xc14_q xc14_qb VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.1095p ps=1.03u w=0.3u l=0.13u pre_layout=0
X5 xc15_q WL15 bl VSS sg13_lv_nmos ad=0.104p pd=1.34u as=0.104p ps=1.34u w=0.2u l=0.13u pre_layout=0
X6 xc14_q WL14 bl VSS sg13_lv_nmos ad=0.104p pd=1.34u as=0.104p ps=1.34u w=0.2u l=0.13u pre_layout=0
X7 xc15_qb xc15_q VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.1095p ps=1.03u w=0.3u l=0.13u pre_layout=0
X8 VDDA xc15_qb xc15_q VDDA sg13_lv_pmos ad=0.108p pd=1.09u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X9 xc14_qb xc14_q VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.1095p ps=1.03u w=0.3u l=0.13u pre_layout=0
Cw0 VSS bl 5.51089e-15
Cw1 VSS xc15_q 3.1278e-16
.ends column
