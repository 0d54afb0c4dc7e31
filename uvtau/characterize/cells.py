# ==============================================================================
# cells.py  characterised cells, their grids and arcs
# ==============================================================================

LOADS_PF = (0.002, 0.005, 0.010, 0.020, 0.050)

THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_low": 0.2, "slew_high": 0.8}

# ---- driver stage ------------------------------------------------------------

# Every ECL input is driven by an emitter follower, so each input pair is
# driven by a DLYE_X1 whose own inputs are straight ramps. The capacitor on
# both driver outputs, added to the cell's own input, sets the input slew of
# each table row, and the row's index is the slew measured at the cell's input.
# A follower's output rises fast whatever its load and falls on its tail
# current, so the driver's load moves the falling input of the pair and
# hardly the rising one. Each arc is therefore timed from the input that
# falls, whose slew sets how fast the pair switches. The driver's ramps are
# fast, so the first row is faster than any line, and the last row's driver
# carries more than max_capacitance, so the rows span the slews of a line
# loaded anywhere up to it. A DLYE_X1 between the ramps and the driver gave
# a first row slower than a line with the next input as load, which timed
# that line 10 % slow from outside the table.
DRIVER = "DLYE_X1"
DRIVER_SLEW_NS = 0.005
DRIVER_LOADS_PF = (0.0, 0.006, 0.012, 0.018, 0.024)

# Largest spread of one row's input slews across the loads, as a share of
# the row's mean, which becomes the row's index.
SLEW_SPREAD = 0.03

# The specify delays of the Verilog models come from this grid point: the
# row whose falling input slew is nearest that of a DLYE_X1 in a line (7.2 ps
# at tt) and the load nearest one DLYE_X1 input with its row wiring.
SPECIFY_POINT = (1, 2)

# Pin capacitance is the charge over swing of straight ramps on the cell's
# own inputs, as signoff's arcs check measures it, at the smallest load.
RAMP_SLEWS_NS = (0.005, 0.020, 0.080)

START_NS = 0.1
SETTLE_NS = 2.0

# Bias pin capacitance is read from an AC run at the operating point.
AC_HZ = 1e8

# Control inputs of bias cells switch with this edge and stay this long.
CONTROL_SLEW_NS = 0.1
CONTROL_HOLD_NS = 20.0

# ---- cells -------------------------------------------------------------------

# max_capacitance_pf is the largest load at which both signoff's arcs check
# and the line row hold.
CELLS = {
    "DLYE_X1": {
        "kind":     "pair",
        "about":    "ECL delay stage model with Liberty delays",
        "pairs":    [("A", "AN")],
        "outputs":  {"Y": "A", "YN": "AN"},
        "function": {"Y": "A & !AN", "YN": "AN & !A"},
        # related input (falling), output, output edge
        "arcs":     [("A", "Y", "fall"), ("AN", "Y", "rise"),
                     ("AN", "YN", "fall"), ("A", "YN", "rise")],
        "bias":     ["VBN", "VBP"],
        "max_capacitance_pf": 0.030,
    },
    "ITAIL_PD": {
        "kind":     "bias",
        "controls": ["PD"],
        "bias":     ["IREF", "VBP"],
        "outputs":  {"VBN": None},
    },
}
