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

npn13G2 and every other device come from the kit's KLayout PCell library SG13_dev, converted to static cells, because the npn13G2 of ihp-gdsfactory 2.0.1 draws Metal1 and Metal2 off the manufacturing grid. Wiring, pins and assembly are drawn with gdsfactory on the kit's layer numbers. After a layout change, `make views` copies the rebuilt LEF files into lef/ for commit.

klayout-pex writes its netlist with its own port order and a substrate node sub! tied to VSS through the ptap1 devices. uvtau/pex.py puts the schematic's ports on the .SUBCKT line and keeps sub! as an internal node, and signoff/uvtau.toml names that netlist as each cell's extracted netlist.

## 4 Cells

The cells of the first release are listed below. The rest of the plan stands in signoff/pending until drawn.

| cell | function |
|---|---|
| DLYE_X1 | ECL delay stage, rppd loads, emitter-follower outputs |
| ITAIL_PD | hv NMOS tail mirror reference with power-down |

The inputs of DLYE_X1 must be driven by an emitter-follower output, such as another DLYE_X1. A CML output high at VDD puts the conducting switch at the 0.4 V limit of its collector-base voltage at tt and past it at ss (Design review of the plan, Second review, case 3). IREF of ITAIL_PD must come from a source that clamps at VDD, such as a PMOS mirror, because with PD high the IREF path is open.

## 5 Sign-off and faults

signoff/uvtau.toml includes the locked specification signoff/uvtau.limits.toml and names each cell's layout, schematic, LEF and klayout-pex netlist. The faults of the specification are [[fault]] entries, each a patch in tests/faults/ that signoff applies to a copy of the project. The fault built so far removes the only contact of a follower base in DLYE_X1, which LVS of the cell must catch. The other faults stand in signoff/pending until the part they test exists. `make review` reruns the decks of the second design review.

## 6 Repository

| folder | contents |
|---|---|
| uvtau/ | generator: template, devices, drawing, cells, LEF, extraction |
| cells/ | hand-written CDL |
| lef/ | committed LEF abstracts and the site |
| signoff/ | signoff configuration, the locked specification and the pending list |
| tests/ | pytest, and tests/faults/ for the planted faults |
| benches/ | ngspice decks |
| doc/ | design review table |
