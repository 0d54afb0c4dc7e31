* ==============================================================================
* RBIAS.cdl  replica bias that drives the PMOS load gate line VBP
* ==============================================================================

.SUBCKT RBIAS VBN VBP VDD VSS

* ---- replica: 4 load units and a conducting npn on a cascoded 4-unit tail ----
* The units are DLYP4's, with their switch on from the same low level XL, and
* the tail source sits behind a cascode on VBC as every pair tail source does.
MRS PA XL VDD VDD sg13_hv_pmos w=16u l=0.5u ng=4 m=1
MRT PB VBP PA VDD sg13_hv_pmos w=32u l=0.5u ng=4 m=1
RRP PA PB VSS rppd w=2u l=5.5u b=0 m=1
RRS PB CR VSS rppd w=2u l=3u b=0 m=1
QR CR RB ER VSS npn13G2 le=900e-9 we=70.0n Nx=1 m=1
MCR ER VBC NSR VSS sg13_hv_nmos w=32u l=0.6u ng=4 m=1
MTR NSR VBN VSS VSS sg13_hv_nmos w=12.8u l=0.8u ng=4 m=1

* ---- base level of the replica and reference npn: VDD - Vbe ------------------
QB VDD VDD RB VSS npn13G2 le=900e-9 we=70.0n Nx=1 m=1
MTB RB VBN VSS VSS sg13_hv_nmos w=12.8u l=0.8u ng=4 m=1

* ---- reference drop: 5 units through rppd, the mirror at the replica's Vds ---
RREF VDD RF VSS rppd w=2u l=7.36u b=0 m=1
QF RF RB EF VSS npn13G2 le=900e-9 we=70.0n Nx=1 m=1
MTF EF VBN VSS VSS sg13_hv_nmos w=16u l=0.8u ng=5 m=1

* ---- amplifier: NMOS pair, PMOS diodes, mirrored onto VBP --------------------
MI1 D1 CR S1 VSS sg13_hv_nmos w=20u l=1u ng=4 m=1
MI2 D2 RF S1 VSS sg13_hv_nmos w=20u l=1u ng=4 m=1
MIT S1 VBN VSS VSS sg13_hv_nmos w=3.2u l=0.8u ng=1 m=1
MP1 D1 D1 VDD VDD sg13_hv_pmos w=24u l=2u ng=2 m=1
MP2 D2 D2 VDD VDD sg13_hv_pmos w=24u l=2u ng=2 m=1
MPO VBP D1 VDD VDD sg13_hv_pmos w=96u l=2u ng=8 m=1
MPM D3 D2 VDD VDD sg13_hv_pmos w=96u l=2u ng=8 m=1
MN3 D3 D3 VSS VSS sg13_hv_nmos w=120u l=2u ng=15 m=1
MN4 VBP D3 VSS VSS sg13_hv_nmos w=120u l=2u ng=15 m=1

* ---- VBP decoupling, the loop's dominant pole ---------------------------------
CDEC VBP VSS cap_cmim w=20u l=20u m=1

* ---- cascode gate VBC and low level XL, drawn as in DLYP4 --------------------
MVS NV VBN VSS VSS sg13_hv_nmos w=3.2u l=0.8u ng=1 m=1
MVP NV NV VDD VDD sg13_hv_pmos w=8u l=1u ng=2 m=1
MVC VBC NV VDD VDD sg13_hv_pmos w=8u l=1u ng=2 m=1
MVD VBC VBC VSS VSS sg13_hv_nmos w=2.5u l=2u ng=1 m=1
MVK VSS VBC VSS VSS sg13_hv_nmos w=8u l=2u ng=2 m=1
MXP XL NV VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
QXL XL XL VSS VSS npn13G2 le=900e-9 we=70.0n Nx=1 m=1
MXK VSS XL VSS VSS sg13_hv_nmos w=8u l=2u ng=2 m=1

.ENDS RBIAS
