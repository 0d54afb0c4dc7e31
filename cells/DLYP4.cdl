* ==============================================================================
* DLYP4.cdl  ECL delay stage with a 4-bit tail DAC and segmented PMOS loads
* ==============================================================================

.SUBCKT DLYP4 A AN Y YN D0 D1 D2 D3 VBN VBP VDD VSS

* ---- switching pair and emitter followers (Nx = 2 for the code-15 current) ----
QSW1 CN A EP VSS npn13G2 le=900e-9 we=70.0n Nx=2 m=1
QSW2 CP AN EP VSS npn13G2 le=900e-9 we=70.0n Nx=2 m=1
QF1 VDD CP Y VSS npn13G2 le=900e-9 we=70.0n Nx=2 m=1
QF2 VDD CN YN VSS npn13G2 le=900e-9 we=70.0n Nx=2 m=1

* ---- loads ---------------------------------------------------------------------
* Each side is a base of 4 units and groups of 1, 2, 4 and 8 units, a group
* drawn as one device of its units' total width. A unit is an hv PMOS trim on
* VBP from VDD, a small hv PMOS switch on the inverted bit and an rppd resistor
* to the collector. The base group's switches are held on.
MPT1B PA1B VBP VDD VDD sg13_hv_pmos w=32u l=0.5u ng=4 m=1
MPS1B PB1B VSS PA1B VDD sg13_hv_pmos w=20u l=0.5u ng=4 m=1
RL1B PB1B CN VSS rppd w=2u l=3.5u b=0 m=1
MPT10 PA10 VBP VDD VDD sg13_hv_pmos w=8u l=0.5u ng=1 m=1
MPS10 PB10 XB0 PA10 VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=1
RL10 PB10 CN VSS rppd w=0.5u l=3.5u b=0 m=1
MPT11 PA11 VBP VDD VDD sg13_hv_pmos w=16u l=0.5u ng=2 m=1
MPS11 PB11 XB1 PA11 VDD sg13_hv_pmos w=10u l=0.5u ng=2 m=1
RL11 PB11 CN VSS rppd w=1u l=3.5u b=0 m=1
MPT12 PA12 VBP VDD VDD sg13_hv_pmos w=32u l=0.5u ng=4 m=1
MPS12 PB12 XB2 PA12 VDD sg13_hv_pmos w=20u l=0.5u ng=4 m=1
RL12 PB12 CN VSS rppd w=2u l=3.5u b=0 m=1
MPT13 PA13 VBP VDD VDD sg13_hv_pmos w=64u l=0.5u ng=8 m=1
MPS13 PB13 XB3 PA13 VDD sg13_hv_pmos w=40u l=0.5u ng=8 m=1
RL13 PB13 CN VSS rppd w=4u l=3.5u b=0 m=1
MPT2B PA2B VBP VDD VDD sg13_hv_pmos w=32u l=0.5u ng=4 m=1
MPS2B PB2B VSS PA2B VDD sg13_hv_pmos w=20u l=0.5u ng=4 m=1
RL2B PB2B CP VSS rppd w=2u l=3.5u b=0 m=1
MPT20 PA20 VBP VDD VDD sg13_hv_pmos w=8u l=0.5u ng=1 m=1
MPS20 PB20 XB0 PA20 VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=1
RL20 PB20 CP VSS rppd w=0.5u l=3.5u b=0 m=1
MPT21 PA21 VBP VDD VDD sg13_hv_pmos w=16u l=0.5u ng=2 m=1
MPS21 PB21 XB1 PA21 VDD sg13_hv_pmos w=10u l=0.5u ng=2 m=1
RL21 PB21 CP VSS rppd w=1u l=3.5u b=0 m=1
MPT22 PA22 VBP VDD VDD sg13_hv_pmos w=32u l=0.5u ng=4 m=1
MPS22 PB22 XB2 PA22 VDD sg13_hv_pmos w=20u l=0.5u ng=4 m=1
RL22 PB22 CP VSS rppd w=2u l=3.5u b=0 m=1
MPT23 PA23 VBP VDD VDD sg13_hv_pmos w=64u l=0.5u ng=8 m=1
MPS23 PB23 XB3 PA23 VDD sg13_hv_pmos w=40u l=0.5u ng=8 m=1
RL23 PB23 CP VSS rppd w=4u l=3.5u b=0 m=1

* ---- tail DAC of the pair and of each follower -------------------------------
* (4 + code) units of 80 uA: a base of 4 units from VBN and, for each bit, an
* hv NMOS source of its units in series with an hv NMOS switch on XT.
MTEB EP VBN VSS VSS sg13_hv_nmos w=12.8u l=0.8u ng=4 m=1
MTE0 NE0 VBN VSS VSS sg13_hv_nmos w=3.2u l=0.8u ng=1 m=1
MWE0 EP XT0 NE0 VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
MTE1 NE1 VBN VSS VSS sg13_hv_nmos w=6.4u l=0.8u ng=2 m=1
MWE1 EP XT1 NE1 VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1
MTE2 NE2 VBN VSS VSS sg13_hv_nmos w=12.8u l=0.8u ng=4 m=1
MWE2 EP XT2 NE2 VSS sg13_hv_nmos w=8u l=0.6u ng=2 m=1
MTE3 NE3 VBN VSS VSS sg13_hv_nmos w=25.6u l=0.8u ng=8 m=1
MWE3 EP XT3 NE3 VSS sg13_hv_nmos w=16u l=0.6u ng=4 m=1
MTF1B Y VBN VSS VSS sg13_hv_nmos w=12.8u l=0.8u ng=4 m=1
MTF10 NF10 VBN VSS VSS sg13_hv_nmos w=3.2u l=0.8u ng=1 m=1
MWF10 Y XT0 NF10 VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
MTF11 NF11 VBN VSS VSS sg13_hv_nmos w=6.4u l=0.8u ng=2 m=1
MWF11 Y XT1 NF11 VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1
MTF12 NF12 VBN VSS VSS sg13_hv_nmos w=12.8u l=0.8u ng=4 m=1
MWF12 Y XT2 NF12 VSS sg13_hv_nmos w=8u l=0.6u ng=2 m=1
MTF13 NF13 VBN VSS VSS sg13_hv_nmos w=25.6u l=0.8u ng=8 m=1
MWF13 Y XT3 NF13 VSS sg13_hv_nmos w=16u l=0.6u ng=4 m=1
MTF2B YN VBN VSS VSS sg13_hv_nmos w=12.8u l=0.8u ng=4 m=1
MTF20 NF20 VBN VSS VSS sg13_hv_nmos w=3.2u l=0.8u ng=1 m=1
MWF20 YN XT0 NF20 VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
MTF21 NF21 VBN VSS VSS sg13_hv_nmos w=6.4u l=0.8u ng=2 m=1
MWF21 YN XT1 NF21 VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1
MTF22 NF22 VBN VSS VSS sg13_hv_nmos w=12.8u l=0.8u ng=4 m=1
MWF22 YN XT2 NF22 VSS sg13_hv_nmos w=8u l=0.6u ng=2 m=1
MTF23 NF23 VBN VSS VSS sg13_hv_nmos w=25.6u l=0.8u ng=8 m=1
MWF23 YN XT3 NF23 VSS sg13_hv_nmos w=16u l=0.6u ng=4 m=1

* ---- bit drivers -------------------------------------------------------------
* An inverter drives each bit's rppd into XB, and the resistor with the gate
* load on XB slows the edge for the load switches without leaving the rails.
* A second inverter drives the tail switches from XB, so that a load group turns
* on before its tail branch and off after it.
MD1N0 DF0 D0 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
MD1P0 DF0 D0 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
RD0 DF0 XB0 VSS rppd w=0.5u l=22u b=0 m=1
MD2N0 XT0 XB0 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
MD2P0 XT0 XB0 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
MD1N1 DF1 D1 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
MD1P1 DF1 D1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
RD1 DF1 XB1 VSS rppd w=0.5u l=11u b=0 m=1
MD2N1 XT1 XB1 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
MD2P1 XT1 XB1 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=2 m=1
MD1N2 DF2 D2 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
MD1P2 DF2 D2 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=2 m=1
RD2 DF2 XB2 VSS rppd w=0.5u l=5u b=0 m=1
MD2N2 XT2 XB2 VSS VSS sg13_hv_nmos w=4u l=0.6u ng=2 m=1
MD2P2 XT2 XB2 VDD VDD sg13_hv_pmos w=8u l=0.5u ng=4 m=1
MD1N3 DF3 D3 VSS VSS sg13_hv_nmos w=4u l=0.6u ng=4 m=1
MD1P3 DF3 D3 VDD VDD sg13_hv_pmos w=8u l=0.5u ng=4 m=1
RD3 DF3 XB3 VSS rppd w=0.5u l=2.5u b=0 m=1
MD2N3 XT3 XB3 VSS VSS sg13_hv_nmos w=8u l=0.6u ng=4 m=1
MD2P3 XT3 XB3 VDD VDD sg13_hv_pmos w=16u l=0.5u ng=8 m=1

.ENDS DLYP4
