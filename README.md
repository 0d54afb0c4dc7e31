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
| Verilog | written by the characteriser from the tt Liberty file, into build/verilog (ITAIL_PD's holds its ports only) | verilog/, checked against the rebuilt one |
| simulation netlist | cells/CELL.cdl through `python -m uvtau.netlist`, the kit's devices as subcircuit instances, into build/spice | spice/, checked against the rebuilt one |
| datasheet | `make datasheets`, from lib/ and the last signoff run | doc/datasheet/ |

npn13G2 and every other device come from the kit's KLayout PCell library SG13_dev, converted to static cells, because the npn13G2 of ihp-gdsfactory 2.0.1 draws Metal1 and Metal2 off the manufacturing grid. Wiring, pins and assembly are drawn with gdsfactory on the kit's layer numbers. After a layout or characterisation change, `make views` copies the rebuilt LEF, Liberty, Verilog and simulation netlists into lef/, lib/, verilog/ and spice/ for commit. The Verilog models take VDD and VSS ports when USE_POWER_PINS is defined, as a placed block's netlist needs.

klayout-pex writes its netlist with its own port order and a substrate node sub! tied to VSS through the ptap1 devices. uvtau/pex.py puts the schematic's ports on the .SUBCKT line and keeps sub! as an internal node, and signoff/uvtau.toml names that netlist as each cell's extracted netlist.

Blocks (RING24) are assembled from the row cells as built. `python -m uvtau.build` runs a second time for them and reads the row cells back from build/gds, so the block's GDS holds the cells as instances, exactly as drawn. klayout-pex lumps the parasitics of a placed cell's inner nets into same-named nets of the top cell, so a block is extracted from a flat copy that keeps only the block's own labels. Its inner stage nets then carry numbered names, and the nets between stages keep the names of the schematic.

### 3.1 Characterisation

`make lib` runs one ngspice process, with one thread, for each cell and corner, in its own folder under build/char. The corners are read from signoff/uvtau.limits.toml, and the kit's model libraries for each corner are listed once, in uvtau/characterize/models.py. A netlist that uses a device whose library is not in that list is refused, with the library's name.

Each cell is biased as a library user biases it, by the fixture given for it in signoff/uvtau.toml, which signoff's logic and arcs checks also use. IREF is 0.40 V across 4 kohm of the kit's rppd at the corner, copied from VDD by an hv PMOS mirror, and feeds an extracted ITAIL_PD that drives VBN. The ECL input levels are the `levels` of the same file, VDD - 0.85 V and VDD - 1.25 V. A single offset from VDD serves both corners. A DLYE_X1 output sits 0.85 V below VDD when high and 1.26 V below when low at tt, and 0.77 and 1.16 V below at ss, 125 C (operating points of swing_dlye_x1 in the signoff run of commit dd061da).

Every ECL input of the library is driven by an emitter follower, so the timing tables are taken as the cells are used. The input pair of each ECL arc is driven by an extracted DLYE_X1 driver stage on the same fixture, whose own inputs are straight complementary ramps of 5 ps at the configured levels. A capacitor of 0, 6, 12, 18 or 24 fF on both driver outputs, added to the cell's own input, sets the input slew of each table row, and the cell is loaded with 2, 5, 10, 20 and 50 fF. A follower's output rises fast whatever its load and falls on its tail current, so the driver's load moves the falling input of the pair and hardly the rising one, and a stage switches as fast as its falling input lets it. Each arc is therefore timed from the falling edge of its related input: A to Y and AN to YN are positive-unate arcs that hold only the falling output, and AN to Y and A to YN negative-unate arcs that hold only the rising one (Section 5.3). Each table carries its own index_1, the mean of the falling slews measured at the cell's input across the row's loads, 5.9 to 11.6 ps at tt and 8.1 to 13.8 ps at ss. The run stops if a row's slews spread by more than 3 % of their mean or overlap those of the row before. Each net is judged on its own settled swing, with delays from the input's 50 % point to the output's and slews from 20 % to 80 %.

Input capacitance is the charge over swing of straight ramps of 5, 20 and 80 ps on the cell's own inputs at the smallest load, with the base current stepped out, as signoff's arcs check measures it. The driver and the ramps reach the inputs through resistors that are switched between 0.01 ohm and 1 Gohm from run to run, so that every point of a cell and corner runs in one process. The capacitance of the bias pins comes from an AC run at 100 MHz at the operating point. Leakage is the cell's own static power in each input state. The energy of each edge is the cell's own supply energy beyond static power in the 2 ns after the driver's input edge. It is small and negative for DLYE_X1, because the stage steers a constant current and its supply current settles over a few nanoseconds after each edge, as the thermal nodes of the switching pair do (about 5 ns in the kit's model). max_capacitance, 30 fF, is stated per cell in uvtau/characterize/cells.py, and both signoff's arcs check and the line row hold at it (Section 6); the driver's largest capacitor with the cell's input just passes it. It was set as the largest such load on the cell with Nx = 1 followers, where trial characterisations at 40 and 50 fF held the line row but missed the arcs check at ss, where a falling input slower than 13 ps no longer switches the pair as aligned ramps do (4.91 ps in the table against 7.07 ps in ngspice at 40 fF, 4.54 against 7.93 ps at 50 fF, each `signoff run --only arcs` at commit f134920). `make lib` took 171 s for commit dd061da on an 8-core machine, most of it the DLYE_X1 run of each corner, which run side by side.

## 4 Cells

The cells drawn so far are listed below. The rest of the plan stands in signoff/pending until drawn.

| cell | function | datasheet |
|---|---|---|
| DLYE_X1 | ECL delay stage, rppd loads, emitter-follower outputs | doc/datasheet/DLYE_X1.md |
| ITAIL_PD | hv NMOS tail mirror reference with power-down | doc/datasheet/ITAIL_PD.md |
| DLYP4 | ECL delay stage with a 4-bit tail DAC and segmented hv PMOS loads | this section; Liberty and datasheet follow with its characterisation |
| RBIAS | replica bias that drives the PMOS load gate line VBP | this section |
| RING24 | 24-stage ring of DLYE_X1 biased by ITAIL_PD, a block for gate-delay measurement | this section |

DLYE_X1 is an npn13G2 switching pair on 412 ohm rppd loads (2 by 2.92 um) with an npn13G2 Nx = 2 follower on each output, three hv NMOS tails of 1 mA each mirrored from VBN, and a series rppd between each tail and what it feeds: 500 ohm (1.4 by 2.445 um) from each follower's emitter and 250 ohm (1.4 by 1.085 um) from the common emitter. The followers are Nx = 2 for the transient headroom rule of the uvtau architecture, Section 2. As the rising input takes over, the switch that turns on carries its first tenth of the tail while its collector still sits at VDD plus the overshoot that its rising base couples in, and the common emitter sits a follower Vbe and a switch Vbe below VDD less half the swing. At -40 C, where both Vbe are largest, an Nx = 1 follower puts that switch past Vce 2.0 V. At half the current density the follower's Vbe is 30 to 40 mV lower. The loads are 412 rather than 400 ohm because the lower follower Vbe lifts the output levels, and the extra swing keeps the low level at ss, 125 C below VDD - 1.15 V, the highest low level of Y and YN in signoff/uvtau.toml, which signoff's logic check holds the cell to. The resistors keep each tail's drain capacitance off its output and off the common emitter, so that a falling output no longer slews on its tail current alone and the common emitter no longer steals tail current as it moves. Each resistor is drawn by devices.series_rppd from its current, at least 1 mA / 1.2 mA/um wide with one square contact per 0.3 mA in each head (four at 1.4 um), and reaches Metal2 through six vias on each head pad. uvtau/cells/dlye_x1.py draws a follower with its resistor in one routine, scaled to its tail current, for DLYP4, HOLD2 and HOLD4 to share. The resistors lie along x between the tails and the npn row, where ThickGateOx is opened, because the kit's LVS deck finds no rppd under it. The cell is 41.76 um wide (1105.0 um2, 1188.5 um2 with the rails against the specification's 1200 um2). In the headroom_dlye_x1 bench the largest Vce of a switch taking the current over is 1.981 V (ss, 3.3 V, -40 C), and at the input crossing at 3.0 V and -40 C the least tail margin Vds - Vdsat is 0.384 V at tt and 0.386 V at ss against the 0.15 V of Section 2: Vds 0.76 V against Vdsat 0.38 V for the pair tail at tt, 0.76 against 0.37 V at ss (row headroom_dlye_x1, the signoff run of commit dd061da).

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

RING24 holds 24 DLYE_X1 in two rows of 12 that share the VDD rail, the upper row turned by 180 degrees so that the signal folds back, and one ITAIL_PD at the start of the lower row. The last stage drives the ports Y and YN and closes the ring crossed into the first. Every link between stages runs on Metal4 from the output pin to the next input pin, 35 to 49 um long, with stacked vias onto the Metal2 pins. The true links alternate between two levels, because consecutive ones overlap by 7.2 um, and the complement links run 2.2 um lower inside the YN pins, so that no pair runs side by side. At the two turns the links change rows on Metal3. VBN and VBP reach the upper row by Metal4 jumpers over ITAIL_PD. The rails are tapped by Metal4 bars with via stacks every 4.8 um, and the two VSS bars are joined at both ends of the block. Its pins are listed below.

| pin | direction | layer | use |
|---|---|---|---|
| IREF, PD | input | Metal2 | as on ITAIL_PD |
| VBP | input | Metal4 | carried by every stage and unused; tie it to a rail |
| Y, YN | output | Metal4 | outputs of the last stage, for a probe |
| VDD, VSS | supply | Metal4 | bars over the rails |

The ring24 bench of the signoff run of commit dd061da gave the figures below, beside the Liberty delay at the ring's load and falling slew and the Y-parameter delay of the half circuit. With the stage as first drawn and straight-ramp tables, the ring ran at 3.143 GHz at tt (6.63 ps a stage) and missed its row by 11.9 % (commit 45730ed).

| corner | frequency | gate delay 1/(2Nf) | Liberty delay | error | Y-parameter delay | power |
|---|---|---|---|---|---|---|
| tt | 3.643 GHz | 5.72 ps | 6.18 ps | 7.5 % | 2.37 ps | 241.8 mW |
| ss | 2.761 GHz | 7.54 ps | 8.24 ps | 8.4 % | 3.07 ps | 191.8 mW |

RING24 measures 521.76 by 54.92 um (28,655 um2) and draws 73.3 mA at tt. Its supply bars are 2 um of Metal4, well short of that current over their length. The ring is a simulation and test structure, and a pad ring must feed it on the top metals.

## 5 Using the library

### 5.1 Rows

Every row cell stands on the uvtau_hv site of lef/uvtau_site.lef, 0.48 um wide and 26.46 um high. Rows abut at a pitch of 26.46 um from the core's origin, and every second row is flipped, so that neighbouring rows share their VDD or their VSS rail. A cell stands in R0 or MY in an upright row and in MX or R180 in a flipped one, as in RING24's second row. The Metal3 bias tracks (VBN centred 2.10 um and VBP 2.94 um from the row's VSS edge) and the Metal2 pins of every row then lie on the routing grid that the block lays from that origin. Every row cell meets the kit's wide-metal spacing rules against any other across a shared rail, at any site and in either flip (Section 8). The cells of a row abut with no gap, with ITAIL_PD first and the stages it biases after it. VBN, VBP and both rails run along a row only through the cells' own Metal3 tracks and Metal1 rails, so until the row filler (TAPDCAP) is drawn, any gap in a row cuts VBN, VBP, VDD and VSS at that point. A row cell may draw 2 mA from each rail per 10 um of its width, so the block straps both rails on Metal4 at a pitch of 10 um or less, as UVBLK does (Section 7).

### 5.2 Bias, VBP and PD

IREF is 100 uA that must track the rppd sheet, because every swing of the library is a tail current times an rppd resistance. It is made outside the library as 0.40 V across 4 kohm of the kit's rppd (2 um by 30.685 um) and copied from VDD by an hv PMOS mirror (4 um at 1 um) into the IREF pin of ITAIL_PD. The mirror must stay in saturation with IREF at 1.6 V, where ITAIL_PD's switch holds it. Every bench and the characteriser make IREF this way, from the DLYE_X1 fixture of signoff/uvtau.toml.

ITAIL_PD's diode sets VBN for every tail on its row, and each DLYE_X1 adds 0.50 pF of tail gates to VBN (Liberty pin VBN at tt). RING24's 24 stages are the most that one ITAIL_PD biases in the library's benches. With 24 stages, VBN reaches 99 % of its value 240 ns after PD falls within 179 ns at tt and 207 ns at ss, and is still settling then at ss (bench vbn_recovery, the project's stretch row vbn_recovery_settle, the signoff run of commit dd061da). A longer row loads VBN more and slows this recovery, and it has not been run.

PD is a CMOS input at 0 V or VDD, active high, and is held low in operation. With PD high, ITAIL_PD opens the IREF path and clamps VBN to VSS, every tail on the row turns off, and the row draws below 10 uA (row pd_row_current). DLYE_X1 and ITAIL_PD only carry VBP along the row. On a row with no DLYP4, VBP is tied to VSS at one point; on a row with DLYP4, the RBIAS of that row drives it.

### 5.3 Timing

A follower's output rises fast whatever its load and falls on its tail current, and a stage switches as fast as its falling input lets it. The Liberty files therefore time every edge from the input that falls. A falling Y comes from A falling (a positive-unate arc A to Y with cell_fall only), and a rising Y from AN falling (a negative-unate arc AN to Y with cell_rise only), and YN the same way round. The function of Y is `A & !AN`, which is A for every legal input pair. Each table is indexed by the measured slew of its falling input, and its rows run from a lightly loaded driver to one at max_capacitance (30 fF). OpenSTA therefore carries a path down a line as a chain of falling edges on one rail, which turns onto the other output at the last stage for a rising end. The script below times six stages from A's falling edge. The input slew is the falling slew of a DLYE_X1 output that drives one input, and the load of the last output is one input.

```verilog
module line6 (a, an, iref, pd, vbp, y, yn);
  input a, an, iref, pd, vbp;
  output y, yn;
  wire vbn, s1, s1n, s2, s2n, s3, s3n, s4, s4n, s5, s5n;
  ITAIL_PD bias (.IREF(iref), .PD(pd), .VBN(vbn), .VBP(vbp));
  DLYE_X1 u1 (.A(a),  .AN(an),  .Y(s1), .YN(s1n), .VBN(vbn), .VBP(vbp));
  DLYE_X1 u2 (.A(s1), .AN(s1n), .Y(s2), .YN(s2n), .VBN(vbn), .VBP(vbp));
  DLYE_X1 u3 (.A(s2), .AN(s2n), .Y(s3), .YN(s3n), .VBN(vbn), .VBP(vbp));
  DLYE_X1 u4 (.A(s3), .AN(s3n), .Y(s4), .YN(s4n), .VBN(vbn), .VBP(vbp));
  DLYE_X1 u5 (.A(s4), .AN(s4n), .Y(s5), .YN(s5n), .VBN(vbn), .VBP(vbp));
  DLYE_X1 u6 (.A(s5), .AN(s5n), .Y(y),  .YN(yn),  .VBN(vbn), .VBP(vbp));
endmodule
```

```tcl
read_liberty lib/uvtau_tt_3p30V_27C.lib
read_verilog line6.v
link_design line6
set_input_transition -fall 0.0072 [get_ports {a an}]
set_load 0.0074 [get_ports {y yn}]
report_checks -unconstrained -fall_from [get_ports a] -fall_to [get_ports y] -digits 4
report_checks -unconstrained -fall_from [get_ports an] -rise_to [get_ports y] -digits 4
```

The first report reads 35.5 ps and the second 33.1 ps (tests/test_readme.py runs this script on the committed Liberty file). Wire on a net is given with set_load. max_capacitance is the largest load at which both signoff's arcs check and the line row hold (Section 6), so a longer wire takes a stronger follower, a drive variant not drawn yet.

OpenSTA's report_power takes each stage's static power, 3 mA from VDD, as its leakage, and that is the stage's power. The switching power that it adds on each net is C V^2 f at the full supply, which an ECL stage never draws, because it steers a constant tail current and its supply current does not follow the edges. VBN, which is constant, is an output of ITAIL_PD with no timing arc, so OpenSTA gives it a default activity and puts the charge of every tail gate on the row into ITAIL_PD's switching power (4.1 mW for a row of three stages with a 200 ps clock on the input, from report_power with the committed tt Liberty). The activity of VBN and VBP is set to zero before report_power:

```tcl
set_power_activity -pins [get_pins bias/VBN] -activity 0
set_power_activity -pins [get_pins bias/VBP] -activity 0
```

### 5.4 Simulation

spice/CELL.spice holds each cell's schematic with the kit's devices as subcircuit instances, and spice/RING24.spice also holds the cells that it places. The extracted netlists that signoff and the characteriser simulate are in build/pex. A deck loads the kit's model sections of its corner, listed below for the two corners of the library.

| library file | tt, 3.3 V, 27 C | ss, 3.0 V, 125 C |
|---|---|---|
| cornerMOShv.lib | mos_tt | mos_ss |
| cornerHBT.lib | hbt_typ | hbt_wcs |
| cornerRES.lib | res_typ | res_wcs |
| cornerCAP.lib | cap_typ | cap_wcs |

The files lie in libs.tech/ngspice/models of the kit. The kit's start-up file libs.tech/ngspice/.spiceinit is copied into the folder where ngspice runs, because it loads the compiled PSP and r3_cmc models (OSDI), and it needs PDK_ROOT and PDK=ihp-sg13g2 in the environment. `set num_threads=1` keeps one run on one core.

The messages below appear in the logs of good runs and are harmless.

| message | cause |
|---|---|
| `Note: No compatibility mode selected!` | the kit's start-up file sets no compatibility mode |
| `The temperature limiting function received NaN.` with `Please check your power dissipation and improve your heat sink Rth!` | printed once by the HBT model's thermal node while the first operating point iterates |
| `Note: Starting dynamic gmin stepping` and `Warning: Dynamic gmin stepping failed`, then `Note: Starting true gmin stepping` and `Note: True gmin stepping completed` | convergence aids of the operating point, which then converges |
| `OSDI(debug) ... WARNING: V(i1,c) voltage is greater than specified by vmax` | the r3_cmc model of rppd; it fills the logs of line_dlye_x1 and ring24, whose figures meet their rows |

A run is void when the log holds a line that starts with `Error` or a failed measure, such as `Transient op failed, timestep too small`.

## 6 Benches

The benches in benches/ are plain ngspice decks that signoff runs on the extracted netlists at both corners. Post scripts read the listing, operating points and transient that a deck writes, through uvtau/benchdata.py, and print the figures.

| bench | figure | row of the specification |
|---|---|---|
| swing_dlye_x1 | single-ended swing against the tail current from the operating point times the load resistance from the rppd geometry and the corner's sheet and head resistance | swing_dlye_x1 |
| headroom_dlye_x1 | breaches of the headroom rules on three chained stages, DC at both input states and with both inputs at their crossing, a power-up ramp, and the input edges as a second transient from the settled state in steps of at most 0.2 ps | headroom_dlye_x1 |
| headroom_itail_pd | the same for ITAIL_PD driving a DLYE_X1, with PD toggled and power-up with PD low and high | headroom_itail_pd |
| pd_leak | supply current of a row of ITAIL_PD and DLYE_X1 with PD high | pd_row_current |
| ring24 | gate delay 1/(2Nf) of the extracted RING24, against the Liberty delay at the ring's load and input slews, and the Y-parameter delay beside it | ring24_delay, ring24_yparam |
| swing_dlyp4 | DLYP4's swing at codes 0, 4 and 15 against RBIAS's reference drop, Ic of the reference npn times the resistance from RREF's geometry | swing_dlyp4 |
| rbias_start | the later of the settling times of the swing, to within 5 %, with VBP released from VDD and from VSS, 8 DLYP4 at code 15 | rbias_startup |
| dlyp4_step | 8 DLYP4 on one RBIAS stepped together from code 0 to 15 and back: the swing 5 ns after each step and the transient headroom rules through both | dlyp4_step_swing, dlyp4_step_headroom |
| headroom_dlyp4, headroom_rbias | breaches of the headroom rules on 8 chained DLYP4 on one RBIAS, and on RBIAS with its load, settled, through a power-up ramp and with VBP released from VDD and VSS | headroom_dlyp4, headroom_rbias |
| line_dlye_x1 | delay of stages 2 to 7 of a line of eight extracted DLYE_X1 on each of its four paths, against the OpenSTA path through the same six stages, with the next input as the only load and with max_capacitance on every output | line_dlye_x1_error |
| vbn_recovery | VBN of one ITAIL_PD biasing 24 DLYE_X1 after PD falls, and the time it takes to reach 99 % of its value 240 ns after PD falls | none; the figure of Section 5.2 |

The ring24 bench starts one stage unbalanced and runs 8 ns. uvtau/ring.py takes the frequency from the differential zero crossings of one stage output in the last half of the run, which must hold at least 8 periods that agree within 2 %. An edge goes round the ring as a chain of falling outputs, each driven by the falling input before it, so half a period is the sum of the stages' fall delays, and the Liberty delay is the mean of the A-to-Y and AN-to-YN fall delays at the ring's falling slew. Its load is the A pin capacitance plus the mean wire of the 48 links, which is each ring net's extracted capacitance less that of the cell's own output and input nets. A capacitor between the two nets of a pair counts twice, because they move in opposite senses. uvtau/yparam.py gives the Y-parameter figure of the reference dissertation (Section 4.4.2): the group delay of -Y21/Y22 of one npn13G2 of DLYE_X1 with its rppd load, biased at half the tail current and at the middle input level, read as the median of the flattest decade of an AC sweep from 10 MHz to 1 THz. The thermal node of that npn is held at its DC value, because the model's 5 ns thermal time constant would otherwise bend the group delay below a few GHz.

The line_dlye_x1 bench drives two lines of eight extracted DLYE_X1 from one more DLYE_X1, whose inputs are straight complementary ramps (10 ps from 20 to 80 %) at the levels of Section 3.1, and one extracted ITAIL_PD biases them, with IREF made as in characterisation. In the first line each output drives only the next input. In the second, every output also carries max_capacitance of pin Y (YN) less the capacitance of pin A (AN), both from the corner's Liberty file, so that each output sees max_capacitance in all. The stages connect pin to pin, so the only wire load of a net is the capacitor that the deck adds. The post script fails if a capacitor differs from the Liberty file, so a new max_capacitance takes the deck's values with it. Each edge runs as its own transient from the operating point of its input state, as the Liberty's points do, because an edge that follows another within a nanosecond meets tails and npn thermal nodes that have not settled. Each net is timed at 50 % of its own settled step, with its slew from 20 to 80 %. OpenSTA times the same six stages from the measured falling slew of stage 2's input, on the four paths that the Liberty's arcs make: a falling chain along Y or YN through stages 2 to 6 that ends on the same output of stage 7 or turns onto the other one. The figure is the worst |line - sta| / line over both loads and all four paths, and the row line_dlye_x1_error is the project's own, because the locked file has no line row.

The rows dlyp4_step_swing and dlyp4_step_headroom are the project's own, in signoff/uvtau.toml, because the locked file has none for a code step of 8 cells. The benches of the replica offset (dlyp4_replica) and of RBIAS's loop gain (rbias_loop) were not finished, and their rows stand in signoff/pending.

The headroom rules are those of the plan (Section 2), held in one table in uvtau/headroom.py and judged at a resolution of 1 uV. The base-current rule is read as a static ratio. The transient base current of every npn swings to -16 % to -160 % of its collector current on each edge, as the base charge is pulled out, which is no avalanche. Each bench therefore sweeps a lone npn13G2 at the run's corner and temperature, and each conducting npn is judged by that sweep's base-to-collector current ratio at its own collector-base voltage.

## 7 Routed block

UVBLK is the first block placed and routed by OpenROAD from the library: one ITAIL_PD feeding one DLYE_X1, which is every row cell drawn so far. `make block` runs block/uvblk.tcl in build/block, which reads the kit's technology LEF with the project's site and cell LEFs, makes one row of uvtau_hv sites, places the two cells abutted so that the Metal3 bias tracks run on, lays the Metal1 rails and Metal4 straps (1.44 um wide, VDD and VSS alternating every 4.8 um), puts the signal pins on Metal3 at the die edges and routes them. VBN and VBP are joined by abutment alone and are kept from the router as special nets. block/uvblk_gds.py then writes build/block/uvblk.gds from the routed DEF with the drawn cells in place of their abstracts, and signoff's routed check runs DRC and LVS on it. Nothing in the flow is random: the placement is fixed and the detailed router keeps its default net order. The die is 63.36 by 28.46 um, and `make block` took 8 s for commit dd061da on an 8-core machine.

## 8 Sign-off and faults

signoff/uvtau.toml includes the locked specification signoff/uvtau.limits.toml and names each cell's layout, schematic, LEF, klayout-pex netlist, Liberty files and Verilog model. The faults of the specification are [[fault]] entries, each a patch in tests/faults/ that signoff applies to a copy of the project. One removes the only contact of a follower base in DLYE_X1, which LVS of the cell must catch. Another, dac_msb_cut, leaves the source and switch of bit 3 of DLYP4's pair tail out of the generator and the CDL alike, so LVS still matches and swing_dlyp4 must catch it at code 15. The other drops cornerHBT.lib from the characteriser's model list, after which characterisation must stop with an error that names the file. The other faults stand in signoff/pending until the part they test exists. `make review` reruns the decks of the second design review.

RING24 meets its 10 % row at both corners since its stages got their series rppd and the Liberty files were taken from a driver stage. Before, the tables came from straight complementary ramps on a single stage, which split the delay into a short rise and a long fall that no stage in a line or ring shows, and the row missed by 11.9 % at tt and 11.8 % at ss (commit 45730ed).

The fault follower_base_contact is regenerated for the redrawn DLYE_X1 and still opens the base of QF1, which LVS must catch. signoff's arcs check compares every delay and slew table of DLYE_X1 and its pin capacitance and leakage, but notes that no legal input sequence shows the energy of an arc that holds one output edge only, so it does not compare the energy tables. tests/test_characterize.py compares one energy entry with a second simulation in its place.

signoff's drc and abutment checks run the kit's KLayout deck, which measures the wide-metal spacing rules (M1.e, Mn.e, M1.f and Mn.f) as a shielded separation between the metal and its own wide part. Two Metal2 boxes of 1.40 by 0.80 um, 0.22 um apart, pass the kit's run_drc.py, though the same separation without shielding flags them. tests/test_rows.py stands in for these rules until signoff judges them, and signoff/pending keeps them open as tool:wide_metal_space. The test runs uvtau/rows.py, which reads the rules' values from the kit's rule file and measures them with no shielding, inside each row cell, RING24 and UVBLK, and at every junction of two row cells. Side by side, the cells meet in either orientation at their common height. Across a shared rail, each pair of facing edges is judged at its largest overlap over every site, with the other cell in MX and in R180.

## 9 Repository

| folder | contents |
|---|---|
| uvtau/ | generator: template, devices, drawing, cells, LEF, extraction, characterisation, bench readers, headroom rules and the wide-metal spacing of abutted cells |
| cells/ | hand-written CDL of the row cells and blocks |
| lef/, lib/, verilog/, spice/ | committed LEF abstracts and site, Liberty files, Verilog models and simulation netlists |
| signoff/ | signoff configuration, the locked specification and the pending list |
| tests/ | pytest, tests/cases/ for own inputs, and tests/faults/ for the planted faults |
| benches/ | ngspice benches and their post scripts |
| block/ | UVBLK netlist, OpenROAD scripts and the GDS merge |
| doc/ | design review table and datasheets |
