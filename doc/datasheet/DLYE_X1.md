<!-- DLYE_X1.md  datasheet of the ECL delay stage. Written by python -m uvtau.characterize.datasheet; do not edit. -->

# DLYE_X1 ECL delay stage

DLYE_X1 is a non-inverting ECL delay stage: an npn13G2 switching pair with rppd loads, an npn13G2 Nx = 2 emitter follower on each output and three hv NMOS tails mirrored from VBN, each tail behind a series rppd (500 ohm at each follower, 250 ohm at the pair). Y follows A and YN follows AN. The inputs must be driven by an emitter follower, such as another DLYE_X1, and a ring closes with one crossed pair. The stage draws a constant current, so its power is the static figure below at any toggle rate.

## 1 Ports

The ports and their input capacitance at both corners are listed below.

| port | direction | level | C tt (fF) | C ss (fF) |
|---|---|---|---|---|
| A, AN | input | ECL, VDD - 0.85 V high, VDD - 1.25 V low | 7.36 | 8.17 |
| Y, YN | output | ECL, as the inputs |  |  |
| VBN | bias input | from ITAIL_PD, Metal3 track | 504.95 | 473.56 |
| VBP | pass-through | Metal3 track, not used | 4.04 | 4.04 |
| VDD, VSS | supply | Metal1 rails |  |  |

## 2 Levels, currents and power

The swing, tail current and load resistance come from the swing_dlye_x1 bench, the power from the Liberty files.

| figure | tt | ss |
|---|---|---|
| single-ended swing (V) | 0.410 | 0.391 |
| tail current (mA) | 1.003 | 0.870 |
| load resistance (ohm) | 412.3 | 455.3 |
| static power (mW) | 10.05 | 7.96 |
| supply current (mA) | 3.05 | 2.65 |

## 3 Delay and slew

The inputs are driven by a DLYE_X1 stage, as in a line. Each edge of Y is timed from the input that falls, AN for a rising Y and A for a falling one, because a follower's falling output sets how fast the pair switches. Delay and output slew of Y are given on table row 2, whose falling input slew is nearest that of a stage in a line, and at a load of 10 fF, the point nearest one DLYE_X1 driving another through row wiring. Each net is judged on its own settled swing, delays at 50 % and slews from 20 % to 80 %.

| corner | AN falling slew (ps) | A falling slew (ps) | rise delay (ps) | fall delay (ps) | rise slew (ps) | fall slew (ps) |
|---|---|---|---|---|---|---|
| tt | 6.7 | 6.7 | 3.7 | 6.3 | 8.5 | 6.9 |
| ss | 8.9 | 9.0 | 5.1 | 8.2 | 10.8 | 9.0 |

## 4 Against the kit's delay gate

The kit's sg13g2_dlygate4sd1_1 is listed beside it at its own corners (1.20 V, 25 C and 1.08 V, 125 C), at its least table slew of 18.6 ps and the same 10 fF load. Power at 1 GHz is the static power plus the Liberty's rise and fall energy per cycle, and for the kit's gate also the load's C V2, since its output swings rail to rail.

| corner | cell | area (um2) | rise / fall delay (ps) | power at 1 GHz (mW) |
|---|---|---|---|---|
| tt | DLYE_X1 | 1105.0 | 3.7 / 6.3 | 10.02 |
| tt | sg13g2_dlygate4sd1_1 | 14.5 | 142.0 / 157.1 | 0.039 |
| ss | DLYE_X1 | 1105.0 | 5.1 / 8.2 | 7.93 |
| ss | sg13g2_dlygate4sd1_1 | 14.5 | 222.4 / 246.8 | 0.032 |

## 5 Headroom

The headroom_dlye_x1 bench judges the headroom rules of the plan at -40, 27 and 125 C and at 3.0 and 3.3 V at both corners. Its largest count of breaches over those 12 points is 0. The largest Vce of a conducting npn in a transient is 1.9814 V (ss temp=-40 vdd=3.3), against the plan's 2.0 V.

## 6 Area

The cell is 41.76 um wide and 26.46 um high (1105.0 um2) on the uvtau_hv site.

## Sources

Each figure on this page was made by the run named below.

| figure | run |
|---|---|
| Liberty uvtau_tt_3p30V_27C.lib | python -m uvtau.characterize, sha256 3657dd22105b |
| Liberty uvtau_ss_3p00V_125C.lib | python -m uvtau.characterize, sha256 573e25ab5008 |
| bench swing_dlye_x1 | signoff run uvtau at commit 222e94279c, verdict OPEN |
| bench headroom_dlye_x1 | signoff run uvtau at commit 222e94279c, verdict OPEN |
