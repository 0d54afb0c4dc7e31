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

## 5 Repository

| folder | contents |
|---|---|
| uvtau/ | generator: template, devices, drawing, cells, LEF, extraction |
| cells/ | hand-written CDL |
| lef/ | committed LEF abstracts and the site |
| signoff/ | signoff configuration, the locked specification and the pending list |
| tests/ | pytest |
| doc/ | design review table |
