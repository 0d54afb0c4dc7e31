* RING24: small klayout-pex style netlist for the RING24 tests
.SUBCKT RING24 Y YN VBN VDD VSS
Cext_1 S1 S1N 0.5f
Cext_2 S1 VSS 6.7f
Cext_3 S1 VDD 0.3f
Cext_4 S1N VSS 6.9f
Cext_5 S1N VDD 0.3f
Cext_6 S2 S2N 0.5f
Cext_7 S2 VSS 6.7f
Cext_8 S2 VDD 0.3f
Cext_9 S2N VSS 6.9f
Cext_10 S2N VDD 0.3f
Cext_11 S3 S3N 0.5f
Cext_12 S3 VSS 6.7f
Cext_13 S3 VDD 0.3f
Cext_14 S3N VSS 6.9f
Cext_15 S3N VDD 0.3f
Cext_16 S4 S4N 0.5f
Cext_17 S4 VSS 6.7f
Cext_18 S4 VDD 0.3f
Cext_19 S4N VSS 6.9f
Cext_20 S4N VDD 0.3f
Cext_21 S5 S5N 0.5f
Cext_22 S5 VSS 6.7f
Cext_23 S5 VDD 0.3f
Cext_24 S5N VSS 6.9f
Cext_25 S5N VDD 0.3f
Cext_26 S6 S6N 0.5f
Cext_27 S6 VSS 6.7f
Cext_28 S6 VDD 0.3f
Cext_29 S6N VSS 6.9f
Cext_30 S6N VDD 0.3f
Cext_31 S7 S7N 0.5f
Cext_32 S7 VSS 6.7f
Cext_33 S7 VDD 0.3f
Cext_34 S7N VSS 6.9f
Cext_35 S7N VDD 0.3f
Cext_36 S8 S8N 0.5f
Cext_37 S8 VSS 6.7f
Cext_38 S8 VDD 0.3f
Cext_39 S8N VSS 6.9f
Cext_40 S8N VDD 0.3f
Cext_41 S9 S9N 0.5f
Cext_42 S9 VSS 6.7f
Cext_43 S9 VDD 0.3f
Cext_44 S9N VSS 6.9f
Cext_45 S9N VDD 0.3f
Cext_46 S10 S10N 0.5f
Cext_47 S10 VSS 6.7f
Cext_48 S10 VDD 0.3f
Cext_49 S10N VSS 6.9f
Cext_50 S10N VDD 0.3f
Cext_51 S11 S11N 0.5f
Cext_52 S11 VSS 6.7f
Cext_53 S11 VDD 0.3f
Cext_54 S11N VSS 6.9f
Cext_55 S11N VDD 0.3f
Cext_56 S12 S12N 0.5f
Cext_57 S12 VSS 6.7f
Cext_58 S12 VDD 0.3f
Cext_59 S12N VSS 6.9f
Cext_60 S12N VDD 0.3f
Cext_61 S13 S13N 0.5f
Cext_62 S13 VSS 6.7f
Cext_63 S13 VDD 0.3f
Cext_64 S13N VSS 6.9f
Cext_65 S13N VDD 0.3f
Cext_66 S14 S14N 0.5f
Cext_67 S14 VSS 6.7f
Cext_68 S14 VDD 0.3f
Cext_69 S14N VSS 6.9f
Cext_70 S14N VDD 0.3f
Cext_71 S15 S15N 0.5f
Cext_72 S15 VSS 6.7f
Cext_73 S15 VDD 0.3f
Cext_74 S15N VSS 6.9f
Cext_75 S15N VDD 0.3f
Cext_76 S16 S16N 0.5f
Cext_77 S16 VSS 6.7f
Cext_78 S16 VDD 0.3f
Cext_79 S16N VSS 6.9f
Cext_80 S16N VDD 0.3f
Cext_81 S17 S17N 0.5f
Cext_82 S17 VSS 6.7f
Cext_83 S17 VDD 0.3f
Cext_84 S17N VSS 6.9f
Cext_85 S17N VDD 0.3f
Cext_86 S18 S18N 0.5f
Cext_87 S18 VSS 6.7f
Cext_88 S18 VDD 0.3f
Cext_89 S18N VSS 6.9f
Cext_90 S18N VDD 0.3f
Cext_91 S19 S19N 0.5f
Cext_92 S19 VSS 6.7f
Cext_93 S19 VDD 0.3f
Cext_94 S19N VSS 6.9f
Cext_95 S19N VDD 0.3f
Cext_96 S20 S20N 0.5f
Cext_97 S20 VSS 6.7f
Cext_98 S20 VDD 0.3f
Cext_99 S20N VSS 6.9f
Cext_100 S20N VDD 0.3f
Cext_101 S21 S21N 0.5f
Cext_102 S21 VSS 6.7f
Cext_103 S21 VDD 0.3f
Cext_104 S21N VSS 6.9f
Cext_105 S21N VDD 0.3f
Cext_106 S22 S22N 0.5f
Cext_107 S22 VSS 6.7f
Cext_108 S22 VDD 0.3f
Cext_109 S22N VSS 6.9f
Cext_110 S22N VDD 0.3f
Cext_111 S23 S23N 0.5f
Cext_112 S23 VSS 6.7f
Cext_113 S23 VDD 0.3f
Cext_114 S23N VSS 6.9f
Cext_115 S23N VDD 0.3f
Cext_116 Y YN 0.5f
Cext_117 Y VSS 11.5f
Cext_118 YN
+ VSS 10.5f
Cext_119 VBN VSS 180f
.ENDS RING24
