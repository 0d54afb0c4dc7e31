<!-- ITAIL_PD.md  datasheet of the tail mirror reference. Written by python -m uvtau.characterize.datasheet; do not edit. -->

# ITAIL_PD tail mirror reference with power-down

ITAIL_PD turns a reference current IREF of 100 uA into the gate voltage VBN of every hv NMOS tail on its row, each tail being a ratioed copy of its diode. IREF must track the rppd sheet resistance and come from a source that clamps at VDD, such as an hv PMOS mirror fed by 0.40 V across 4 kohm of rppd. PD high opens the IREF path, an hv PMOS switch, and pulls VBN to VSS, so every tail on the row turns off.

## 1 Ports

The ports are listed below, with their capacitance at both corners.

| port | direction | level | C tt (fF) | C ss (fF) |
|---|---|---|---|---|
| IREF | input | 100 uA into the PMOS switch, about 1.6 V | 35.92 | 46.88 |
| PD | input | 3.3 V CMOS, active high | 30.95 | 31.90 |
| VBN | output | tail gate voltage, Metal3 track |  |  |
| VBP | pass-through | Metal3 track, not used | 2.01 | 2.01 |
| VDD, VSS | supply | Metal1 rails |  |  |

## 2 Power-down

The supply current of a row of one ITAIL_PD and one DLYE_X1 with PD high comes from the pd_leak bench; the specification allows 10 uA.

| corner | row supply current with PD high (nA) |
|---|---|
| tt | 0.0219 |
| ss | 0.882 |

The cell's own supply power, from the Liberty files, is listed below. The reference current itself is drawn by the IREF source.

| corner | PD low (nW) | PD high (nW) |
|---|---|---|
| tt | 0.708 | 0.72 |
| ss | 1.01 | 0.937 |

## 3 Headroom

The headroom_itail_pd bench judges the headroom rules of the plan at -40, 27 and 125 C and at 3.0 and 3.3 V at both corners. Its largest count of breaches over those 12 points is 0.

## 4 Area

The cell is 20.64 um wide and 26.46 um high (546.1 um2).

## Sources

Each figure on this page was made by the run named below.

| figure | run |
|---|---|
| Liberty uvtau_tt_3p30V_27C.lib | python -m uvtau.characterize, sha256 3657dd22105b |
| Liberty uvtau_ss_3p00V_125C.lib | python -m uvtau.characterize, sha256 573e25ab5008 |
| bench pd_leak | signoff run uvtau at commit 222e94279c, verdict OPEN |
| bench headroom_itail_pd | signoff run uvtau at commit 222e94279c, verdict OPEN |
