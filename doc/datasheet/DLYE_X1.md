<!-- DLYE_X1.md  datasheet of the ECL delay stage. Written by python -m uvtau.characterize.datasheet; do not edit. -->

# DLYE_X1 ECL delay stage

DLYE_X1 is a non-inverting ECL delay stage: an npn13G2 switching pair with rppd loads, an emitter follower on each output and three hv NMOS tails mirrored from VBN. Y follows A and YN follows AN. The inputs must be driven by an emitter follower, such as another DLYE_X1, and a ring closes with one crossed pair. The stage draws a constant current, so its power is the static figure below at any toggle rate.

## 1 Ports

The ports and their input capacitance at both corners are listed below.

| port | direction | level | C tt (fF) | C ss (fF) |
|---|---|---|---|---|
| A, AN | input | ECL, VDD - 0.85 V high, VDD - 1.25 V low | 7.35 | 8.16 |
| Y, YN | output | ECL, as the inputs |  |  |
| VBN | bias input | from ITAIL_PD, Metal3 track | 432.16 | 414.88 |
| VBP | pass-through | Metal3 track, not used | 3.74 | 3.74 |
| VDD, VSS | supply | Metal1 rails |  |  |

## 2 Levels, currents and power

The swing, tail current and load resistance come from the swing_dlye_x1 bench, the power from the Liberty files.

| figure | tt | ss |
|---|---|---|
| single-ended swing (V) | 0.401 | 0.383 |
| tail current (mA) | 1.015 | 0.883 |
| load resistance (ohm) | 400.1 | 441.5 |
| static power (mW) | 10.23 | 8.08 |
| supply current (mA) | 3.10 | 2.69 |

## 3 Delay and slew

Delay and output slew of A to Y are given at an input slew of 10 ps and a load of 10 fF, the table point nearest one DLYE_X1 driving another through row wiring. Delays are taken at 50 % of the input levels and of the output's own swing, slews from 20 % to 80 %. AN to YN agrees within 0.1 ps.

| corner | rise delay (ps) | fall delay (ps) | rise slew (ps) | fall slew (ps) |
|---|---|---|---|---|
| tt | 2.3 | 8.8 | 10.2 | 7.7 |
| ss | 4.1 | 10.7 | 11.1 | 8.8 |

## 4 Against the kit's delay gate

The kit's sg13g2_dlygate4sd1_1 is listed beside it at its own corners (1.20 V, 25 C and 1.08 V, 125 C), at its least table slew of 18.6 ps and the same 10 fF load. Power at 1 GHz is the static power plus the Liberty's rise and fall energy per cycle, and for the kit's gate also the load's C V2, since its output swings rail to rail.

| corner | cell | area (um2) | rise / fall delay (ps) | power at 1 GHz (mW) |
|---|---|---|---|---|
| tt | DLYE_X1 | 1016.1 | 2.3 / 8.8 | 10.19 |
| tt | sg13g2_dlygate4sd1_1 | 14.5 | 142.0 / 157.1 | 0.039 |
| ss | DLYE_X1 | 1016.1 | 4.1 / 10.7 | 8.06 |
| ss | sg13g2_dlygate4sd1_1 | 14.5 | 222.4 / 246.8 | 0.032 |

## 5 Headroom

The headroom_dlye_x1 bench judges the headroom rules of the plan at -40, 27 and 125 C and at 3.0 and 3.3 V at both corners. Its largest count of breaches over those 12 points is 0.

## 6 Area

The cell is 38.40 um wide and 26.46 um high (1016.1 um2) on the uvtau_hv site.

## Sources

Each figure on this page was made by the run named below.

| figure | run |
|---|---|
| Liberty uvtau_tt_3p30V_27C.lib | python -m uvtau.characterize, sha256 ffe977006a5b |
| Liberty uvtau_ss_3p00V_125C.lib | python -m uvtau.characterize, sha256 42136ed6d7eb |
| bench swing_dlye_x1 | signoff run uvtau at commit 98f3fe3454, verdict OPEN |
| bench headroom_dlye_x1 | signoff run uvtau at commit 98f3fe3454, verdict OPEN |
