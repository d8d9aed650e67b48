* access timing, started on the core clock's rise
.subckt timing CLK RD WR RWR CLR PCH_N WLEN SAE WE RWE BST NCLAMP BLH VDD VSS

* clock buffer
XMP1 CLK_N CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1 CLK_N CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 CLKD CLK_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2 CLKD CLK_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* access start, low while CLKD and any command are high
* The series PMOS only matter while the commands change in the low phase, so they stay small.
XMP3 START_N CLKD VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4 S1 RD VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP5 S2 WR S1 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP6 S3 RWR S2 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP7 START_N CLR S3 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN3 START_N CLKD SN VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4 SN RD VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN5 SN WR VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN6 SN RWR VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN7 SN CLR VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* access in progress
XMPS START START_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS START START_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Clear. CLR is a level here. Through the whole clear phase the precharge stays off and both sides
* of every write driver pull the bit-lines low, and the rows stay open from the first clear access
* to the end of the phase.

* bit-line hold, CLR with its fall delayed by a few ns
* The long pull-up charges the gate load slowly, so at the end of the clear the wordlines close
* well before the drivers let go and the precharge returns.
XMPD1 SLOW CLR VDD VDD sg13_lv_pmos w=0.15u l=2.0u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMND1 SLOW CLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCS VSS SLOW VSS VSS sg13_lv_nmos w=1.0u l=1.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD2 CLRH SLOW VDD VDD sg13_lv_pmos w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMND2 CLRH SLOW VSS VSS sg13_lv_nmos w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPD3 CLRH_N CLRH VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMND3 CLRH_N CLRH VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit-line hold to the 17 write drivers, about 30 fF of gates and wire
* The drivers hold both bit-lines low until CLRH falls, a few ns after the wordlines close. Released
* with CLR itself, they wrote DIN = 0 into every cell of the still-open rows at the end of the clear,
* and every cell then powered up to 0. Off in standby, so the PMOS is 0.16 um long.
XMPD4 BLH CLRH_N VDD VDD sg13_lv_pmos w=1.0u l=0.16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND4 BLH CLRH_N VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* row hold, set by the first clear access and cleared at once when CLR falls
* The rows wait for that access, so the drivers have the low phase to ground the bit-lines first.
XMPH1 HOLD_N CLR VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPH2 HOLD_N HOLD VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNH1 HOLD_N START HL VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNH3 HOLD_N HOLD HL VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNH2 HL CLR VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPH3 HOLD HOLD_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNH4 HOLD HOLD_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* precharge release, 51 precharge gates and the wire, NAND of START_N and CLRH_N
* Drivers that sit high-side off in standby use 0.16 um PMOS, which leak half as much for the same drive.
XMP8 PCH_N START_N VDD VDD sg13_lv_pmos w=2.5u l=0.16u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMP8C PCH_N CLRH_N VDD VDD sg13_lv_pmos w=2.5u l=0.16u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN8 PCH_N START_N N8 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN8C N8 CLRH_N VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* boost delay, a long-channel PMOS charging a MIM, reset hard in the low phase
* The kit's poly resistors (r3_cmc) stopped the whole-core transient as these nodes ramped, so the
* delays charge their MIMs through long PMOS instead. They move by about 1.9 to 1 from ss_cold to ff_hot.
XMP9 T1 START_N VDD VDD sg13_lv_pmos w=0.30u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC1 T1 VSS cap_cmim w=3u l=3u
XMN9 T1 START_N VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sense delay, same construction
* Sized for about 175 mV of bit-line split from a 3 sigma weak cell at sf_cold on the drawn column,
* where the fast PMOS runs this ramp early against a slow cell. The margin over the 150 mV need is
* for this PMOS's own threshold mismatch, about 12 mV sigma, which can fire the ramp early. Every
* other corner fires later against its cell and only spends read energy. The boost keeps its own
* ramp, so this one moves no write timing.
XMP43 T3 START_N VDD VDD sg13_lv_pmos w=0.30u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC3 T3 VSS cap_cmim w=3.05u l=3.05u
XMN43 T3 START_N VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* write pulse delay, same construction, about 3 ns at tt and 2.4 ns at ff_hot
XMP10 T2 START_N VDD VDD sg13_lv_pmos w=0.30u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC2 T2 VSS cap_cmim w=4u l=4u
XMN10 T2 START_N VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ramp detectors, long devices to limit the crowbar current on the slow input
XMP11 D1_N T1 VDD VDD sg13_lv_pmos w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN11 D1_N T1 VSS VSS sg13_lv_nmos w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP12 D1 D1_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN12 D1 D1_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP13 D2X T2 VDD VDD sg13_lv_pmos w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN13 D2X T2 VSS VSS sg13_lv_nmos w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP14 D2 D2X VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN14 D2 D2X VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP15 D2_N D2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN15 D2_N D2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP44 D3_N T3 VDD VDD sg13_lv_pmos w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN44 D3_N T3 VSS VSS sg13_lv_nmos w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP45 D3 D3_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN45 D3 D3_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sense enable on reads, from D3 until D2
XMP16 SAE_N RD VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP17 SAE_N D3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP18 SAE_N D2_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN16 SAE_N D3 E1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN17 E1 RD E2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN18 E2 D2_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* SAE driver, 16 sense amplifiers
XMP19 SAE SAE_N VDD VDD sg13_lv_pmos w=2.5u l=0.16u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN19 SAE SAE_N VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wordline enable, PCH_N and SAE_N and (D2_N and START, or HOLD)
* In an access it runs from precharge release until SAE or D2. Taking PCH_N from the driven line
* keeps the wordline off until the precharge has let go. Through the clear every row stays open
* on the grounded bit-lines, so the clamp takes VDDA down under open wordlines and no cell is
* left isolated, balanced and still powered when its wordline closes.
XMP20 WLEN_N PCH_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP21 WLEN_N SAE_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP22 K1 D2_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP20S K1 START VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP20C WLEN_N HOLD K1 VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN20 WLEN_N PCH_N F1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN21 F1 SAE_N F2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN22 F2 D2_N F3 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN20S F3 START VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN20C F2 HOLD VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* WLEN driver, 16 row gates and the replica latch
XMP23 WLEN WLEN_N VDD VDD sg13_lv_pmos w=2.5u l=0.16u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN23 WLEN WLEN_N VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost window, low while (WR or RWR), D1 and WLEN are high
* WLEN is taken from the driven line, so the clamp closes only after the wordline enable has fallen.
XMP24 BOOST_N D1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP25 BOOST_N WLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP26 B0 WR VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP27 BOOST_N RWR B0 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN24 BOOST_N WLEN G1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN25 G1 D1 G2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN26 G2 WR VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN27 G2 RWR VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* clamp control, the shared clamp buffer and the three stages below
XMP28 B1 BOOST_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN28 B1 BOOST_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP29 NCLAMP B1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN29 NCLAMP B1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* boost, three stages behind the driven NCLAMP so that it rises after the clamp opens and falls after it closes
XMP30 B2 NCLAMP VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN30 B2 NCLAMP VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP31 B3 B2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN31 B3 B2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* BST drives the three shared plate drivers, about 65 fF of gates
XMP32 BST B3 VDD VDD sg13_lv_pmos w=5.0u l=0.16u as=1.70p ad=1.70p ps=10.68u pd=10.68u
XMN32 BST B3 VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* write enables, on a write up after the precharge lets go and down on CLK fall, before it
* returns, and held up through the whole clear
XMP33 WE_N CLK H0 VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP34 WE_N PCH_N H0 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP35 WE_N WR H0 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP36 H0 CLRH VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN33 WE_N CLK H1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN34 H1 PCH_N H2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN35 H2 WR VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN36 WE_N CLRH VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* WE driver, 32 pull-down gates of 0.9 um in 16 write drivers and the hold enable
XMP37 WE WE_N VDD VDD sg13_lv_pmos w=2.5u l=0.16u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN37 WE WE_N VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica write enable, as WE for RWR, and held up through the clear like a data column
XMP38 RWE_N CLK J0 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP39 RWE_N PCH_N J0 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP40 RWE_N RWR J0 VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP42 J0 CLRH VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN38 RWE_N CLK J1 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN39 J1 PCH_N J2 VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN40 J2 RWR VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN42 RWE_N CLRH VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* RWE driver, the replica's write driver and its hold enable
XMP41 RWE RWE_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN41 RWE RWE_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends timing
