* tupnbl core: clock gate, latches, timing, decoder, array and header
.subckt tupnbl_core VDD VSS CLK A0 A1 A2 A3 RD WR CLR RWR RDATA CODE0 CODE1 CODE2 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RQ RAMP_EN HDR_N VCLAMP

* input pins, about 25 um of wire from the macro edge to each latch or gate
Cw_a0 A0 VSS 5f
Cw_a1 A1 VSS 5f
Cw_a2 A2 VSS 5f
Cw_a3 A3 VSS 5f
Cw_rd RD VSS 5f
Cw_wr WR VSS 5f
Cw_clr CLR VSS 5f
Cw_rwr RWR VSS 5f
Cw_rdata RDATA VSS 5f
Cw_code0 CODE0 VSS 5f
Cw_code1 CODE1 VSS 5f
Cw_code2 CODE2 VSS 5f
Cw_din0 DIN0 VSS 5f
Cw_din1 DIN1 VSS 5f
Cw_din2 DIN2 VSS 5f
Cw_din3 DIN3 VSS 5f
Cw_din4 DIN4 VSS 5f
Cw_din5 DIN5 VSS 5f
Cw_din6 DIN6 VSS 5f
Cw_din7 DIN7 VSS 5f
Cw_din8 DIN8 VSS 5f
Cw_din9 DIN9 VSS 5f
Cw_din10 DIN10 VSS 5f
Cw_din11 DIN11 VSS 5f
Cw_din12 DIN12 VSS 5f
Cw_din13 DIN13 VSS 5f
Cw_din14 DIN14 VSS 5f
Cw_din15 DIN15 VSS 5f
Cw_ramp_en RAMP_EN VSS 5f
Cw_hdr_n HDR_N VSS 5f
Cw_vclamp VCLAMP VSS 5f

* core clock, only in cycles with a command
XCG CLK RD WR CLR RWR CLKC CLKC_N VDD VSS clock_gate
* CLK pin, about 20 um of wire to the clock gate and the header's feeder
Cw_clk CLK VSS 4f

* input latches, closed from CLKC rise
XLA0 A0 AL0 CLKC CLKC_N VDD VSS input_latch
XLA1 A1 AL1 CLKC CLKC_N VDD VSS input_latch
XLA2 A2 AL2 CLKC CLKC_N VDD VSS input_latch
XLA3 A3 AL3 CLKC CLKC_N VDD VSS input_latch
XLD0 DIN0 DL0 CLKC CLKC_N VDD VSS input_latch
XLD1 DIN1 DL1 CLKC CLKC_N VDD VSS input_latch
XLD2 DIN2 DL2 CLKC CLKC_N VDD VSS input_latch
XLD3 DIN3 DL3 CLKC CLKC_N VDD VSS input_latch
XLD4 DIN4 DL4 CLKC CLKC_N VDD VSS input_latch
XLD5 DIN5 DL5 CLKC CLKC_N VDD VSS input_latch
XLD6 DIN6 DL6 CLKC CLKC_N VDD VSS input_latch
XLD7 DIN7 DL7 CLKC CLKC_N VDD VSS input_latch
XLD8 DIN8 DL8 CLKC CLKC_N VDD VSS input_latch
XLD9 DIN9 DL9 CLKC CLKC_N VDD VSS input_latch
XLD10 DIN10 DL10 CLKC CLKC_N VDD VSS input_latch
XLD11 DIN11 DL11 CLKC CLKC_N VDD VSS input_latch
XLD12 DIN12 DL12 CLKC CLKC_N VDD VSS input_latch
XLD13 DIN13 DL13 CLKC CLKC_N VDD VSS input_latch
XLD14 DIN14 DL14 CLKC CLKC_N VDD VSS input_latch
XLD15 DIN15 DL15 CLKC CLKC_N VDD VSS input_latch
XLRD RD RD_L CLKC CLKC_N VDD VSS input_latch
XLWR WR WR_L CLKC CLKC_N VDD VSS input_latch
XLCLR CLR CLR_L CLKC CLKC_N VDD VSS input_latch
XLRWR RWR RWR_L CLKC CLKC_N VDD VSS input_latch
XLRDATA RDATA RDATA_L CLKC CLKC_N VDD VSS input_latch

XTIM CLKC RD_L WR_L RWR_L CLR_L PCH_N WLEN SAE WE RWE BST NCLAMP BLH VDD VSS timing
XDEC AL0 AL1 AL2 AL3 CLR_L WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS row_decoder

* core clock spine past 25 latches and the timing block, about 150 um
Cw_clkc CLKC VSS 30f

* its complement along the 25 latches, about 100 um
Cw_clkc_n CLKC_N VSS 20f

* control lines run across 17 columns, about 45 um of Metal1 each
Cw_pch PCH_N VSS 9f
Cw_sae SAE VSS 9f
Cw_we WE VSS 9f
Cw_blh BLH VSS 9f
* BST and NCLAMP go only to the shared bank driver beside the timing block, about 10 um each
Cw_bst BST VSS 2f
Cw_ncl NCLAMP VSS 2f

XARR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SAE WE BLH RWE RDATA_L BST NCLAMP CODE0 CODE1 CODE2 WLEN DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RQ VDD VDDA VSS array
XHDR CLK RAMP_EN HDR_N VCLAMP VDDA VDD VSS array_header
.ends tupnbl_core
