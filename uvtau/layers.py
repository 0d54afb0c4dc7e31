# ==============================================================================
# layers.py  kit layer numbers used by the generators
# ==============================================================================

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
TEXT = (63, 0)
PR_BOUNDARY = (189, 0)

METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4}
PINS = {1: METAL1_PIN, 2: METAL2_PIN, 3: METAL3_PIN, 4: METAL4_PIN}
TEXTS = {1: METAL1_TEXT, 2: METAL2_TEXT, 3: METAL3_TEXT, 4: METAL4_TEXT}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3}

# ---- via and contact rules (um) ----------------------------------------------
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_METAL_ENCLOSURE = 0.05
CONT_POLY_ENCLOSURE = 0.07
VIA_SIZE = 0.19
VIA_SPACE = 0.22
VIA_ENCLOSURE = 0.05
METAL_MIN_WIDTH = {1: 0.16, 2: 0.20, 3: 0.20, 4: 0.20}
METAL_SPACE = {1: 0.18, 2: 0.21, 3: 0.21, 4: 0.21}

# ---- upper metals and MIM ----------------------------------------------------
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
MIM = (36, 0)

# ---- upper via and MIM rules (um) --------------------------------------------
VIA_ARRAY_SPACE = 0.29                  # Vn.b1, arrays above 3 x 3
TOPVIA1_SIZE = 0.42
TOPVIA1_SPACE = 0.42
TOPVIA1_METAL5_ENCLOSURE = 0.10
TOPVIA1_TOPMETAL1_ENCLOSURE = 0.42
TOPMETAL1_MIN_WIDTH = 1.64
TOPMETAL1_SPACE = 1.64
MIM_METAL5_ENCLOSURE = 0.60
