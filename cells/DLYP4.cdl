* ==============================================================================
* DLYP4.cdl  ECL delay stage with a steered, cascoded tail DAC and segmented loads
* ==============================================================================

.SUBCKT DLYP4 A AN Y YN D0 D1 D2 D3 VBN VBP VDD VSS

* ---- switching pair and emitter followers (Nx = 2 for the code-15 current) ----
QSW1 CN A EP VSS npn13G2 le=900e-9 we=70.0n Nx=2 m=1
QSW2 CP AN EP VSS npn13G2 le=900e-9 we=70.0n Nx=2 m=1
QF1 VDD CP Y VSS npn13G2 le=900e-9 we=70.0n Nx=2 m=1
QF2 VDD CN YN VSS npn13G2 le=900e-9 we=70.0n Nx=2 m=1

* ---- follower tails: 19 units each, behind a series rppd sized for 1.52 mA ----
* 0.5 V at 1.52 mA, 2 um wide for 1.2 mA/um and 6 square contacts at each end.
RF1 Y TY VSS rppd w=2u l=2.275u b=0 m=1
RF2 YN TYN VSS rppd w=2u l=2.275u b=0 m=1
MTF1 TY VBN VSS VSS sg13_hv_nmos w=60.8u l=0.8u ng=19 m=1
MTF2 TYN VBN VSS VSS sg13_hv_nmos w=60.8u l=0.8u ng=19 m=1

* ---- loads -------------------------------------------------------------------
* Each side is a base of 4 units and groups of 1, 2, 4 and 8 units, a group
* drawn as one device of its units' total width. A unit is an hv PMOS switch
* from VDD (PA), an hv PMOS trim on VBP with an rppd in parallel (PA to PB) and
* a series rppd to the collector. With the trim off, one unit current drops
* about 0.55 V. A switch that is on takes its gate from XL, never from VSS; the
* base group's switches are held on.
MPS1B PA1B XL VDD VDD sg13_hv_pmos w=16u l=0.5u ng=4 m=1
MPT1B PB1B VBP PA1B VDD sg13_hv_pmos w=32u l=0.5u ng=4 m=1
RP1B PA1B PB1B VSS rppd w=2u l=5.5u b=0 m=1
RS1B PB1B CN VSS rppd w=2u l=3u b=0 m=1
MPS10 PA10 XB0 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
MPT10 PB10 VBP PA10 VDD sg13_hv_pmos w=8u l=0.5u ng=1 m=1
RP10 PA10 PB10 VSS rppd w=0.5u l=5.5u b=0 m=1
RS10 PB10 CN VSS rppd w=0.5u l=3u b=0 m=1
MPS11 PA11 XB1 VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2 m=1
MPT11 PB11 VBP PA11 VDD sg13_hv_pmos w=16u l=0.5u ng=2 m=1
RP11 PA11 PB11 VSS rppd w=1u l=5.5u b=0 m=1
RS11 PB11 CN VSS rppd w=1u l=3u b=0 m=1
MPS12 PA12 XB2 VDD VDD sg13_hv_pmos w=16u l=0.5u ng=4 m=1
MPT12 PB12 VBP PA12 VDD sg13_hv_pmos w=32u l=0.5u ng=4 m=1
RP12 PA12 PB12 VSS rppd w=2u l=5.5u b=0 m=1
RS12 PB12 CN VSS rppd w=2u l=3u b=0 m=1
MPS13 PA13 XB3 VDD VDD sg13_hv_pmos w=32u l=0.5u ng=8 m=1
MPT13 PB13 VBP PA13 VDD sg13_hv_pmos w=64u l=0.5u ng=8 m=1
RP13 PA13 PB13 VSS rppd w=4u l=5.5u b=0 m=1
RS13 PB13 CN VSS rppd w=4u l=3u b=0 m=1
MPS2B PA2B XL VDD VDD sg13_hv_pmos w=16u l=0.5u ng=4 m=1
MPT2B PB2B VBP PA2B VDD sg13_hv_pmos w=32u l=0.5u ng=4 m=1
RP2B PA2B PB2B VSS rppd w=2u l=5.5u b=0 m=1
RS2B PB2B CP VSS rppd w=2u l=3u b=0 m=1
MPS20 PA20 XB0 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
MPT20 PB20 VBP PA20 VDD sg13_hv_pmos w=8u l=0.5u ng=1 m=1
RP20 PA20 PB20 VSS rppd w=0.5u l=5.5u b=0 m=1
RS20 PB20 CP VSS rppd w=0.5u l=3u b=0 m=1
MPS21 PA21 XB1 VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2 m=1
MPT21 PB21 VBP PA21 VDD sg13_hv_pmos w=16u l=0.5u ng=2 m=1
RP21 PA21 PB21 VSS rppd w=1u l=5.5u b=0 m=1
RS21 PB21 CP VSS rppd w=1u l=3u b=0 m=1
MPS22 PA22 XB2 VDD VDD sg13_hv_pmos w=16u l=0.5u ng=4 m=1
MPT22 PB22 VBP PA22 VDD sg13_hv_pmos w=32u l=0.5u ng=4 m=1
RP22 PA22 PB22 VSS rppd w=2u l=5.5u b=0 m=1
RS22 PB22 CP VSS rppd w=2u l=3u b=0 m=1
MPS23 PA23 XB3 VDD VDD sg13_hv_pmos w=32u l=0.5u ng=8 m=1
MPT23 PB23 VBP PA23 VDD sg13_hv_pmos w=64u l=0.5u ng=8 m=1
RP23 PA23 PB23 VSS rppd w=4u l=5.5u b=0 m=1
RS23 PB23 CP VSS rppd w=4u l=3u b=0 m=1

* ---- pair tail: a base of 4 units and a steered branch per bit ---------------
* (4 + code) units of 80 uA reach EP. Every source conducts at every code
* behind its cascode on VBC; a bit's switches steer its current into EP (XT
* high) or into VDD (XB high). The base has its own cascode, so that every
* source of the pair tail runs at the drain voltage of RBIAS's replica tail.
MSB NSB VBN VSS VSS sg13_hv_nmos w=12.8u l=0.8u ng=4 m=1
MCB EP VBC NSB VSS sg13_hv_nmos w=32u l=0.6u ng=4 m=1
MS0 NS0 VBN VSS VSS sg13_hv_nmos w=3.2u l=0.8u ng=1 m=1
MC0 NC0 VBC NS0 VSS sg13_hv_nmos w=8u l=0.6u ng=1 m=1
MON0 EP XT0 NC0 VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1
MOFF0 VDD XB0 NC0 VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1
MS1 NS1 VBN VSS VSS sg13_hv_nmos w=6.4u l=0.8u ng=2 m=1
MC1 NC1 VBC NS1 VSS sg13_hv_nmos w=16u l=0.6u ng=2 m=1
MON1 EP XT1 NC1 VSS sg13_hv_nmos w=8u l=0.6u ng=2 m=1
MOFF1 VDD XB1 NC1 VSS sg13_hv_nmos w=8u l=0.6u ng=2 m=1
MS2 NS2 VBN VSS VSS sg13_hv_nmos w=12.8u l=0.8u ng=4 m=1
MC2 NC2 VBC NS2 VSS sg13_hv_nmos w=32u l=0.6u ng=4 m=1
MON2 EP XT2 NC2 VSS sg13_hv_nmos w=16u l=0.6u ng=4 m=1
MOFF2 VDD XB2 NC2 VSS sg13_hv_nmos w=16u l=0.6u ng=4 m=1
MS3 NS3 VBN VSS VSS sg13_hv_nmos w=25.6u l=0.8u ng=8 m=1
MC3 NC3 VBC NS3 VSS sg13_hv_nmos w=64u l=0.6u ng=8 m=1
MON3 EP XT3 NC3 VSS sg13_hv_nmos w=32u l=0.6u ng=8 m=1
MOFF3 VDD XB3 NC3 VSS sg13_hv_nmos w=32u l=0.6u ng=8 m=1

* ---- cascode gate VBC: one unit off VBN into an hv NMOS diode ----------------
* The diode runs where its voltage rises with temperature (1.64 V at -40 C to
* 1.88 V at 125 C in schematic runs), and MVK decouples VBC.
MVS NV VBN VSS VSS sg13_hv_nmos w=3.2u l=0.8u ng=1 m=1
MVP NV NV VDD VDD sg13_hv_pmos w=8u l=1u ng=2 m=1
MVC VBC NV VDD VDD sg13_hv_pmos w=8u l=1u ng=2 m=1
MVD VBC VBC VSS VSS sg13_hv_nmos w=2.5u l=2u ng=1 m=1
MVK VSS VBC VSS VSS sg13_hv_nmos w=8u l=2u ng=2 m=1

* ---- low level XL: a quarter unit into a diode-connected npn ----------------
* XL sits near 0.6 V and sinks the drivers' edge currents; MXK decouples it.
MXP XL NV VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
QXL XL XL VSS VSS npn13G2 le=900e-9 we=70.0n Nx=1 m=1
MXK VSS XL VSS VSS sg13_hv_nmos w=8u l=2u ng=2 m=1

* ---- bit drivers -------------------------------------------------------------
* D enters through RD. The first inverter gives DF (not D) and the second DT,
* both pulling down to XL. RB slows DF into XB (load switches, steering switch
* into VDD) and RT slows DT into XT (steering switch into EP), so that both
* edges take at least 1 ns from 10 to 90 %. The resistors are rhigh to keep
* them short. A load switch turns on early in XB's fall, so the load group
* leads its tail branch on and trails it off.
RD0 D0 DI0 VSS rhigh w=0.5u l=3u b=0 m=1
MIN0 DF0 DI0 XL VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
MIP0 DF0 DI0 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
MJN0 DT0 DF0 XL VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
MJP0 DT0 DF0 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
RB0 DF0 XB0 VSS rhigh w=0.5u l=7.3u b=0 m=1
RT0 DT0 XT0 VSS rhigh w=0.5u l=22.9u b=0 m=1
RD1 D1 DI1 VSS rhigh w=0.5u l=3u b=0 m=1
MIN1 DF1 DI1 XL VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
MIP1 DF1 DI1 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=2 m=1
MJN1 DT1 DF1 XL VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
MJP1 DT1 DF1 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=2 m=1
RB1 DF1 XB1 VSS rhigh w=0.5u l=3.65u b=0 m=1
RT1 DT1 XT1 VSS rhigh w=0.5u l=11.3u b=0 m=1
RD2 D2 DI2 VSS rhigh w=0.5u l=3u b=0 m=1
MIN2 DF2 DI2 XL VSS sg13_hv_nmos w=4u l=0.6u ng=2 m=1
MIP2 DF2 DI2 VDD VDD sg13_hv_pmos w=8u l=0.5u ng=4 m=1
MJN2 DT2 DF2 XL VSS sg13_hv_nmos w=4u l=0.6u ng=2 m=1
MJP2 DT2 DF2 VDD VDD sg13_hv_pmos w=8u l=0.5u ng=4 m=1
RB2 DF2 XB2 VSS rhigh w=0.5u l=1.8u b=0 m=1
RT2 DT2 XT2 VSS rhigh w=0.5u l=7.1u b=0 m=1
RD3 D3 DI3 VSS rhigh w=0.5u l=3u b=0 m=1
MIN3 DF3 DI3 XL VSS sg13_hv_nmos w=8u l=0.6u ng=4 m=1
MIP3 DF3 DI3 VDD VDD sg13_hv_pmos w=16u l=0.5u ng=8 m=1
MJN3 DT3 DF3 XL VSS sg13_hv_nmos w=8u l=0.6u ng=4 m=1
MJP3 DT3 DF3 VDD VDD sg13_hv_pmos w=16u l=0.5u ng=8 m=1
RB3 DF3 XB3 VSS rhigh w=0.5u l=0.9u b=0 m=1
RT3 DT3 XT3 VSS rhigh w=0.5u l=4.5u b=0 m=1

.ENDS DLYP4
