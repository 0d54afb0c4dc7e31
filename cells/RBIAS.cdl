* ==============================================================================
* RBIAS.cdl  replica bias that drives the PMOS load gate line VBP
* ==============================================================================

.SUBCKT RBIAS VBN VBP VDD VSS

* ---- replica: 4 load units and a conducting npn on a 4-unit tail -------------
MRT PA VBP VDD VDD sg13_hv_pmos w=32u l=0.5u ng=4 m=1
MRS PB VSS PA VDD sg13_hv_pmos w=20u l=0.5u ng=4 m=1
RRL PB CR VSS rppd w=2u l=3.5u b=0 m=1
QR CR RB ER VSS npn13G2 le=900e-9 we=70.0n Nx=1 m=1
MTR ER VBN VSS VSS sg13_hv_nmos w=12.8u l=0.8u ng=4 m=1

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

.ENDS RBIAS
