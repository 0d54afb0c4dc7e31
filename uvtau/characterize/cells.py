# ==============================================================================
# cells.py  characterised cells, their grids and arcs
# ==============================================================================

SLEWS_NS = (0.005, 0.010, 0.020, 0.040, 0.080)
LOADS_PF = (0.002, 0.005, 0.010, 0.020, 0.050)

THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_low": 0.2, "slew_high": 0.8}

# The specify delays of the Verilog models come from this grid point, the one
# nearest a DLYE_X1 output driving one DLYE_X1 input through row wiring.
SPECIFY_POINT = (1, 2)

START_NS = 0.1
SETTLE_NS = 2.0

# Bias pin capacitance is read from an AC run at the operating point.
AC_HZ = 1e8

# Control inputs of bias cells switch with this edge and stay this long.
CONTROL_SLEW_NS = 0.1
CONTROL_HOLD_NS = 20.0

# ---- cells -------------------------------------------------------------------

CELLS = {
    "DLYE_X1": {
        "kind":     "pair",
        "about":    "ECL delay stage model with Liberty delays",
        "pairs":    [("A", "AN")],
        "arcs":     [("A", "Y"), ("AN", "YN")],
        "function": {"Y": "A", "YN": "AN"},
        "bias":     ["VBN", "VBP"],
    },
    "ITAIL_PD": {
        "kind":     "bias",
        "controls": ["PD"],
        "bias":     ["IREF", "VBP"],
        "outputs":  ["VBN"],
    },
}
