# uvtau

uvtau is a library of SiGe delay cells for the IHP SG13G2 process: emitter-coupled and current-mode stages built from npn13G2 transistors, hv NMOS tail sources, hv PMOS variable loads and rppd resistors. It serves the clock path of a 3.3 V SiGe receiver for a space radar, with fixed and tunable delays, and a study of how the cells react to single-event charge. Every cell runs from one 3.3 V supply on a thick-oxide row of 26.46 um, so the cells abut into delay lines and rings and can be placed by OpenROAD.

## 1 Getting started

On a fresh machine two commands are needed. The first installs the Python environment and builds every view of the library on the default corner set, and the second runs the tests and the sign-off.

```
make
make test
```

`make test` runs pytest and then `signoff run signoff/uvtau.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason, and that list is printed by CI on every run.

## 2 Tools

The following tools are needed, and are taken from the machine as they are.

| tool | used for |
|---|---|
| signoff | the project's sign-off: DRC, abutment, LVS, extraction, LEF, Liberty and specification checks |
| IHP SG13G2 kit under PDK_ROOT | PCells, DRC and LVS decks, ngspice models |
| KLayout, Magic, Netgen, ngspice | used by signoff and klayout-pex |
| OpenROAD | places and routes UVBLK |
| Python 3.12.1 (pyenv) | the generator's virtual environment, made by `make` with uv |

The virtual environment holds gdsfactory 9.51, ihp-gdsfactory 2.0.1 (installed with --no-deps, with the packages its import needs), klayout-pex and pytest, as listed in requirements.txt.

## 3 Flow

The views of each cell are made as follows.

| view | made by | kept |
|---|---|---|
| schematic | cells/CELL.cdl, written by hand | committed |
| layout | uvtau/cells/CELL.py through `python -m uvtau.build`, into build/gds | rebuilt |
| LEF | uvtau/lef.py from the layout, into build/lef | lef/, checked against the rebuilt one |
| extracted netlist | klayout-pex 2.5D through `python -m uvtau.pex`, into build/pex | rebuilt |
| Liberty | `python -m uvtau.characterize` on the extracted netlists, into build/lib | lib/, checked against the rebuilt one |
| Verilog | written by the characteriser from the tt Liberty file, into build/verilog | verilog/, checked against the rebuilt one |
| datasheet | `make datasheets`, from lib/ and the last signoff run | doc/datasheet/ |

npn13G2 and every other device come from the kit's KLayout PCell library SG13_dev, converted to static cells, because the npn13G2 of ihp-gdsfactory 2.0.1 draws Metal1 and Metal2 off the manufacturing grid. Wiring, pins and assembly are drawn with gdsfactory on the kit's layer numbers. After a layout or characterisation change, `make views` copies the rebuilt LEF, Liberty and Verilog files into lef/, lib/ and verilog/ for commit.

klayout-pex writes its netlist with its own port order and a substrate node sub! tied to VSS through the ptap1 devices. uvtau/pex.py puts the schematic's ports on the .SUBCKT line and keeps sub! as an internal node, and signoff/uvtau.toml names that netlist as each cell's extracted netlist.

Blocks (RING24) are assembled from the row cells as built. `python -m uvtau.build` runs a second time for them and reads the row cells back from build/gds, so the block's GDS holds the cells as instances, exactly as drawn. klayout-pex lumps the parasitics of a placed cell's inner nets into same-named nets of the top cell, so a block is extracted from a flat copy that keeps only the block's own labels. Its inner stage nets then carry numbered names, and the nets between stages keep the names of the schematic.

### 3.1 Characterisation

`make lib` runs one ngspice process, with one thread, for each cell and corner, in its own folder under build/char. The corners are read from signoff/uvtau.limits.toml, and the kit's model libraries for each corner are listed once, in uvtau/characterize/models.py. A netlist that uses a device whose library is not in that list is refused, with the library's name.

Each cell is biased as a library user biases it, by the fixture given for it in signoff/uvtau.toml, which signoff's logic and arcs checks also use. IREF is 0.40 V across 4 kohm of the kit's rppd at the corner, copied from VDD by an hv PMOS mirror, and feeds an extracted ITAIL_PD that drives VBN. The ECL input levels are the `levels` of the same file, VDD - 0.85 V and VDD - 1.25 V. A single offset from VDD serves both corners, and 0.85 V lies between the follower's Vbe of 0.88 V at tt and 0.81 V at ss, 125 C (operating points of swing_dlye_x1 in the signoff run of this release). The inputs are straight ramps, the waveform that both the Liberty files and signoff assume.

Each arc is characterised on 5 input slews (5 to 80 ps) by 5 loads (2 to 50 fF). One DLYE_X1 input with its row wiring, about 10 fF driven with a 10 ps edge, lies inside that grid. Delays are taken at 50 % of the input levels and of the output's own swing, and slews from 20 % to 80 %. Input capacitance is the charge over swing of the input source, with the base current stepped out. The capacitance of the bias pins comes from an AC run at 100 MHz at the operating point. Leakage is the cell's own static power in each input state. The energy of each edge is the supply energy beyond static power in the 2 ns after the input edge. It is small and negative for DLYE_X1, because the stage steers a constant current and its supply current settles over a few nanoseconds after each edge, as the thermal nodes of the switching pair do (about 5 ns in the kit's model).

## 4 Cells

The cells drawn so far are listed below. The rest of the plan stands in signoff/pending until drawn.

| cell | function | datasheet |
|---|---|---|
| DLYE_X1 | ECL delay stage, rppd loads, emitter-follower outputs | doc/datasheet/DLYE_X1.md |
| ITAIL_PD | hv NMOS tail mirror reference with power-down | doc/datasheet/ITAIL_PD.md |
| DLYP4 | ECL delay stage with a 4-bit tail DAC and segmented hv PMOS loads | this section; Liberty and datasheet follow with its characterisation |
| RBIAS | replica bias that drives the PMOS load gate line VBP | this section |
| RING24 | 24-stage ring of DLYE_X1 biased by ITAIL_PD, a block for gate-delay measurement | this section |

The inputs of DLYE_X1 must be driven by an emitter-follower output, such as another DLYE_X1. A CML output high at VDD puts the conducting switch at the 0.4 V limit of its collector-base voltage at tt and past it at ss (Design review of the plan, Second review, case 3).

ITAIL_PD opens its IREF path with an hv PMOS switch on PD and pulls VBN to VSS with an hv NMOS clamp. IREF must come from a source that clamps at VDD, such as a PMOS mirror, and that source must stay in saturation with IREF at 1.6 V, where the switch holds it (1.62 V at tt and 1.58 V at ss in the swing_dlye_x1 operating points of the same run). A first version switched IREF with an NMOS on the inverted PD. With PD high its gate sat at VSS against IREF at VDD, and the headroom bench found 3.38 to 3.43 V across that gate for 50 ps after each falling PD edge, so the switch became a PMOS on PD itself.

DLYP4 is the DLYE_X1 stage with a 4-bit tail DAC and segmented hv PMOS loads, so that its delay is tuned by tail current at a constant swing. The pair tail and each follower tail carry (4 + code) x 80 uA, a base of 4 units from VBN and a binary branch of 1, 2, 4 and 8 units for each bit, where a branch is an hv NMOS source (3.2 um per unit at 0.8 um) in series with an hv NMOS switch. Each load is split the same way. A load unit is an hv PMOS trim (8 um at 0.5 um) with its gate on VBP, a series hv PMOS switch (5 um at 0.5 um) on the bit's slowed inverted edge XBk and an rppd resistor (0.5 by 3.5 um), which carries about 40 % of the 0.40 V drop. A group of k units is drawn as one device of k times the unit's width. The switching pair and the followers are npn13G2 with Nx = 2, because at code 15 an Nx = 1 switch would heat past the 20 K junction rise. Each bit Dk drives an inverter, an rppd resistor and the gate load of XBk, which gives an edge of at least 1 ns, and XBk drives the tail switches through a second inverter (XTk). A bit that turns on therefore enables its load group before its tail branch, and a bit that turns off disables its tail branch first, so the collector is never pulled below its settled level by an unloaded branch.

| pin | direction | level |
|---|---|---|
| A, AN | input | ECL, as DLYE_X1 |
| Y, YN | output | ECL, as DLYE_X1 |
| D0 to D3 | input | CMOS, 0 V or VDD, D3 the most significant bit |
| VBN | bias input | Metal3 track |
| VBP | bias input | Metal3 track, driven by RBIAS |
| VDD, VSS | supply | Metal1 rails |

RBIAS holds the swing of every DLYP4 on its row at 5 x 80 uA through a 1 kohm-class rppd. It holds a replica of 4 load units on a conducting npn13G2 with a 4-unit tail, and a reference rppd (2 by 7.36 um) fed by a 5-unit tail through an npn whose base is the replica's base, so that both tails see the same drain voltage. An NMOS-input amplifier with PMOS diodes, mirrored 1 to 4 onto VBP, drives VBP until the replica's drop equals the reference drop. The 20 by 20 um cap_cmim on VBP is the loop's dominant pole and VBP's decoupling. One RBIAS biases at most 8 DLYP4. Its pins are VBN, VBP (output onto the Metal3 track), VDD and VSS. The reference resistor is 7.36 um long rather than the 7.45 um of 1 kohm, because the tails run about 3 % above 80 uA per unit from the bench's IREF mirror, and the shorter resistor centres the drop between the corners.

DLYP4 measures 95.52 by 26.46 um (2527.5 um2) and RBIAS 98.88 by 26.46 um (2616.4 um2), as drawn. DLYP4's load groups sit on its two flanks in NWell grown down from the template's band, 1 um clear of both cell edges, with the switching pair, the followers and their links drawn by DLYE_X1's own routines. RBIAS's cap_cmim lies over its amplifier, with Metal5 (VSS) as the bottom plate, so its LEF obstructs Metal5 and TopMetal1. The kit's KLayout LVS deck, which klayout-pex runs, finds no rppd under ThickGateOx, so the thick oxide is cut over every rppd body.

The benches of the clean-clone signoff run of commit 9269895 gave the figures below for DLYP4 on RBIAS.

| figure | tt | ss |
|---|---|---|
| swing at code 0 / 4 / 15 | 0.4046 / 0.4020 / 0.4001 V | 0.3918 / 0.3878 / 0.3848 V |
| RBIAS reference drop, Ic of the reference npn times RREF | 0.4085 V | 0.3915 V |
| worst swing error against that drop (row swing_dlyp4) | 2.05 % | 1.73 % |
| VBP | 1.717 V | 0.580 V |
| settling from VBP at VDD / at VSS (row rbias_startup) | 32.0 / 128.4 ns | 76.8 / 0 ns |
| 8 cells stepped between codes 0 and 15, worst swing error 5 ns after a step | 67.5 % | 49.5 % |
| worst Vbc of a conducting npn during a step | 0.087 V | 0.064 V |
| fastest XB edge, 10 to 90 % | 1.11 ns | 1.40 ns |

At ss the swing with VBP held at VSS is already within 5 %, so that start settles at once. The code-step rows miss, because each step kicks the shared VBN (signoff/pending gives the figures and the cause).

RING24 holds 24 DLYE_X1 in two rows of 12 that share the VDD rail, the upper row turned by 180 degrees so that the signal folds back, and one ITAIL_PD at the start of the lower row. The last stage drives the ports Y and YN and closes the ring crossed into the first. Every link between stages runs on Metal4 from the output pin to the next input pin, 32 to 45 um long, with stacked vias onto the Metal2 pins. The true links alternate between two levels, because consecutive ones overlap by 6 um, and the complement links run 2.2 um lower inside the YN pins, so that no pair runs side by side. At the two turns the links change rows on Metal3. VBN and VBP reach the upper row by Metal4 jumpers over ITAIL_PD. The rails are tapped by Metal4 bars with via stacks every 4.8 um, and the two VSS bars are joined at both ends of the block. Its pins are listed below.

| pin | direction | layer | use |
|---|---|---|---|
| IREF, PD | input | Metal2 | as on ITAIL_PD |
| VBP | input | Metal4 | carried by every stage and unused; tie it to a rail |
| Y, YN | output | Metal4 | outputs of the last stage, for a probe |
| VDD, VSS | supply | Metal4 | bars over the rails |

The ring24 bench of the clean-clone signoff run of commit 45730ed gave the figures below, beside the Liberty delay at the ring's load and input slews and the Y-parameter delay of the half circuit.

| corner | frequency | gate delay 1/(2Nf) | Liberty delay | error | Y-parameter delay | power |
|---|---|---|---|---|---|---|
| tt | 3.143 GHz | 6.63 ps | 5.92 ps | 11.9 % | 2.32 ps | 246.2 mW |
| ss | 2.439 GHz | 8.54 ps | 7.64 ps | 11.8 % | 3.01 ps | 195.0 mW |

RING24 measures 481.44 by 54.92 um (26,441 um2) and draws 74.6 mA at tt. Its supply bars are 2 um of Metal4, well short of that current over their length. The ring is a simulation and test structure, and a pad ring must feed it on the top metals.

## 5 Benches

The benches in benches/ are plain ngspice decks that signoff runs on the extracted netlists at both corners. Post scripts read the listing, operating points and transient that a deck writes, through uvtau/benchdata.py, and print the figures.

| bench | figure | row of the specification |
|---|---|---|
| swing_dlye_x1 | single-ended swing against the tail current from the operating point times the load resistance from the rppd geometry and the corner's sheet and head resistance | swing_dlye_x1 |
| headroom_dlye_x1 | breaches of the headroom rules on three chained stages, DC at both input states, edges and a power-up ramp | headroom_dlye_x1 |
| headroom_itail_pd | the same for ITAIL_PD driving a DLYE_X1, with PD toggled and power-up with PD low and high | headroom_itail_pd |
| pd_leak | supply current of a row of ITAIL_PD and DLYE_X1 with PD high | pd_row_current |
| ring24 | gate delay 1/(2Nf) of the extracted RING24, against the Liberty delay at the ring's load and input slews, and the Y-parameter delay beside it | ring24_delay, ring24_yparam |
| swing_dlyp4 | DLYP4's swing at codes 0, 4 and 15 against RBIAS's reference drop, Ic of the reference npn times the resistance from RREF's geometry | swing_dlyp4 |
| rbias_start | the later of the settling times of the swing, to within 5 %, with VBP released from VDD and from VSS, 8 DLYP4 at code 15 | rbias_startup |
| dlyp4_step | 8 DLYP4 on one RBIAS stepped together from code 0 to 15 and back: the swing 5 ns after each step and the transient headroom rules through both | dlyp4_step_swing, dlyp4_step_headroom |
| headroom_dlyp4, headroom_rbias | breaches of the headroom rules on 8 chained DLYP4 on one RBIAS, and on RBIAS with its load, settled, through a power-up ramp and with VBP released from VDD and VSS | headroom_dlyp4, headroom_rbias |

The ring24 bench starts one stage unbalanced and runs 8 ns. uvtau/ring.py takes the frequency from the differential zero crossings of one stage output in the last half of the run, which must hold at least 8 periods that agree within 2 %. The Liberty delay is the mean of the A-to-Y rise delay at the ring's rising slew and the fall delay at its falling slew. Its load is the A pin capacitance plus the mean wire of the 48 links, which is each ring net's extracted capacitance less that of the cell's own output and input nets. A capacitor between the two nets of a pair counts twice, because they move in opposite senses. uvtau/yparam.py gives the Y-parameter figure of the reference dissertation (Section 4.4.2): the group delay of -Y21/Y22 of one npn13G2 of DLYE_X1 with its rppd load, biased at half the tail current and at the middle input level, read as the median of the flattest decade of an AC sweep from 10 MHz to 1 THz. The thermal node of that npn is held at its DC value, because the model's 5 ns thermal time constant would otherwise bend the group delay below a few GHz.

The rows dlyp4_step_swing and dlyp4_step_headroom are the project's own, in signoff/uvtau.toml, because the locked file has none for a code step of 8 cells. The benches of the replica offset (dlyp4_replica) and of RBIAS's loop gain (rbias_loop) were not finished, and their rows stand in signoff/pending.

The headroom rules are those of the plan (Section 2), held in one table in uvtau/headroom.py and judged at a resolution of 1 uV. The base-current rule is read as a static ratio. The transient base current of every npn swings to -16 % to -160 % of its collector current on each edge, as the base charge is pulled out, which is no avalanche. Each bench therefore sweeps a lone npn13G2 at the run's corner and temperature, and each conducting npn is judged by that sweep's base-to-collector current ratio at its own collector-base voltage.

## 6 Routed block

UVBLK is the first block placed and routed by OpenROAD from the library: one ITAIL_PD feeding one DLYE_X1, which is every row cell drawn so far. `make block` runs block/uvblk.tcl in build/block, which reads the kit's technology LEF with the project's site and cell LEFs, makes one row of uvtau_hv sites, places the two cells abutted so that the Metal3 bias tracks run on, lays the Metal1 rails and Metal4 straps (1.44 um wide, VDD and VSS alternating every 4.8 um), puts the signal pins on Metal3 at the die edges and routes them. VBN and VBP are joined by abutment alone and are kept from the router as special nets. block/uvblk_gds.py then writes build/block/uvblk.gds from the routed DEF with the drawn cells in place of their abstracts, and signoff's routed check runs DRC and LVS on it. Nothing in the flow is random: the placement is fixed and the detailed router keeps its default net order. The die is 60.00 by 28.46 um, and `make block` took 10 s in the same clean-clone run.

## 7 Sign-off and faults

signoff/uvtau.toml includes the locked specification signoff/uvtau.limits.toml and names each cell's layout, schematic, LEF, klayout-pex netlist, Liberty files and Verilog model. The faults of the specification are [[fault]] entries, each a patch in tests/faults/ that signoff applies to a copy of the project. One removes the only contact of a follower base in DLYE_X1, which LVS of the cell must catch. Another, dac_msb_cut, leaves the source and switch of bit 3 of DLYP4's pair tail out of the generator and the CDL alike, so LVS still matches and swing_dlyp4 must catch it at code 15. The other drops cornerHBT.lib from the characteriser's model list, after which characterisation must stop with an error that names the file. The other faults stand in signoff/pending until the part they test exists. `make review` reruns the decks of the second design review.

RING24's delay misses the 10 % row at both corners, and the row stands in signoff/pending with its figures. The Liberty file gives single-ended delays from straight complementary ramps on A and AN. In the ring each stage switches at the crossing of a follower output that rises fast and its complement that falls slowly, so the ring's single-ended delays come out nearly equal, where the tables split them into a short rise and a long fall. A DLYE_X1 in place of a capacitor as the load leaves the table's split as it is (1.8 and 9.1 ps against 2.0 and 9.3 ps into 10.6 fF, at tt), so the receiver's nonlinear input is not the cause.

## 8 Repository

| folder | contents |
|---|---|
| uvtau/ | generator: template, devices, drawing, cells, LEF, extraction, characterisation, bench readers and headroom rules |
| cells/ | hand-written CDL of the row cells and blocks |
| lef/, lib/, verilog/ | committed LEF abstracts and site, Liberty files and Verilog models |
| signoff/ | signoff configuration, the locked specification and the pending list |
| tests/ | pytest, tests/cases/ for own inputs, and tests/faults/ for the planted faults |
| benches/ | ngspice benches and their post scripts |
| block/ | UVBLK netlist, OpenROAD scripts and the GDS merge |
| doc/ | design review table and datasheets |
