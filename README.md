# Ribstrand

Ribstrand is a Python library of layout primitives on the IHP SG13G2 1.2 V devices
(sg13_lv_nmos, sg13_lv_pmos and rppd), and the shared constant-gm bias cell `cgm_bias`
that is built only from them. Each primitive has two generators that take the same
parameters: an Hdl21 generator writes the schematic netlist, and a klayout.db generator
places the kit's SG13_dev PCells and routes them. The two views are written apart, so
that LVS compares two independent descriptions of each cell.

## 1 Set-up and use

Every command runs from the project's root. The following table gives them in the order
that a user needs them, from a fresh machine to a new release.

| Command | What it does |
|---|---|
| `make` | makes the project's venv and builds the default cells' netlists (build/cells), the op bench's replicas (build/benches) and layouts (build/gds) from source |
| `make test` | runs the unit tests, the own checks on the built layouts and `signoff run signoff/ribstrand.toml` |
| `.ci/run` | installs what CI needs, calls `make test` and prints the open items of signoff/pending |
| `make cells` | rewrites the committed netlists in cells/, the op bench's replicas in benches/replicas.sp and the xschem symbol cells/cgm_bias.sym from the generators |
| `make netlists` | writes the same netlists, replicas and symbol to build/ |
| `make layouts` | builds every layout into build/gds |
| `make checks` | runs the project's own placement, ring, LU.b and wide-metal spacing checks on every built layout |
| `make check-wide-space` | prints the least spacing beside a wide line of Metal1 to Metal5 and TopMetal2 for each rule |
| `make lef` | writes the LEF abstract of the built cgm_bias to build/lef/cgm_bias.lef |
| `make views` | draws the built cgm_bias into build/views/cgm_bias.png and writes its area by floorplan region to build/views/cgm_bias_area.txt |
| `make plot-runs` | makes the datasheet's runs on the extracted cell, of which the 300-sample mismatch run takes the longest |
| `make plots` | writes the datasheet's plots into doc/plots from those runs with `python -m ribstrand.views.plots` |
| `signoff sim signoff/ribstrand.toml op --schematic` | runs the op bench of cgm_bias on its schematic at every corner |
| `signoff sim signoff/ribstrand.toml ring` | runs the ring study of doc/characterisation.rst, section 10, which `signoff run` also makes |
| `benches/crossings.sh` | runs the op, restart, compliance and startup benches on the extracted cell at the crossings of doc/crossings.rst, outside CI |
| `python -m ribstrand.opcheck` | prints the op bench's replica figures beside the device probes, from the venv |
| `python -m ribstrand.sizing` | prints the first sizes of the bias cell, from the venv |
| `python -m ribstrand.fit --write` | refits the SG13G2 sizing record to the kit's models, from the venv |
| `python -m ribstrand.views.vafit` | refits the Verilog-A model models/cgm_bias.va to the extracted runs, from the venv |
| `signoff run signoff/ribstrand.toml --release` | the release check, in which nothing may be open |

The symbol's pins follow the netlist's port order, with PD on the left side and the outputs
on the right. The LEF abstract's pins are the whole Metal3 shapes under the port labels, the
two rails and the tracks of PD and the eight outputs that reach the right edge, and every
other piece of metal is an obstruction on its own layer. The committed doc/cgm_bias.png and
lef/cgm_bias.lef are copies of the built files, and the sign-off holds the LEF equal to the
built one and judges it against the layout. models/cgm_bias.va is a Verilog-A model of the
cell's outputs at tt, power-down and re-settling included, for OpenVAF and ngspice,
described in doc/model.rst. doc/datasheet.rst is the datasheet of cgm_bias, with its ports,
its rows on the extracted netlist, its known limits and the verdict of its sign-off run.

## 2 Tools

The project needs the following tools on the machine. The venv holds its Python packages.

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC, LVS by Magic and netgen, extraction, the specification's rows and the faults |
| IHP SG13G2 kit under `$PDK_ROOT` | models, PCells (SG13_dev) and rule decks |
| Python 3.11 | the venv with ihp-hdl21 7.0.0, the PyPI klayout module, psutil, pytest, pytest-xdist and matplotlib |
| ngspice, Magic, netgen, KLayout | called by `signoff` |
| OpenVAF | compiles the Verilog-A model of cgm_bias for the unit tests |
| xschem | netlists the symbol's testbench in the unit tests |

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every check that failed is listed in signoff/pending, which is the one list of unmet
figures and parts not built yet. Every package that the specification names is served
by PyPI, so no substitute is used.

## 3 Cells

The bias cell `cgm_bias` is laid out whole from instances of the primitives' cells, each in
its own ring, and routed on Metal3 channels and Metal4 drops. `signoff run` checks it in DRC
and LVS, extracts it, and judges the specification's rows on the extracted netlist with its
op, supply, compliance, mc, startup, restart, pd and wake benches at every corner, temperature,
ramp and hold. doc/characterisation.rst records its floorplan, area and extracted figures, and
its section 12 the power-down.

The other cells are the primitives' test cells, signed off in DRC, LVS and extraction.

| Cell | Contents |
|---|---|
| ccpair | a 1:4 nMOS common-centroid pair of the kind of MN1:MN2 of the core, of 16u x 7.5u units in two fingers, one dummy at each row end, inside its p+ ring |
| pring | the p+ substrate ring around one 1u x 0.5u nMOS |
| cascode | a stack of the kind of one sink output, a 36.5u x 12u nMOS bottom device under a 36.5u x 1u cascode in one diffusion, two fingers, inside its p+ ring |
| rarray | a resistor of the kind of Rs of the core, eight 2.5u x 12u rppd segments in series with a dummy at each end, inside a p+ ring |
| nring | a 2:2 pMOS common-centroid pair of the kind of MP3:MP4 of the core, of 18u x 5u units, inside its n+ ring in one n-well |
| ccpair_two_rows | a 2:2 nMOS pair of 4u x 1u units in two rows, which holds the row joiners and the dummies between rows to the rules |
| cascode_narrow | a stack at the least finger that the generator accepts, 1.4u x 0.13u |
| cascode_apart | a stack with unequal levels, a 6u x 2u nMOS in two fingers under a 2u x 0.5u cascode, side by side, with the middle node out as port X, inside its p+ ring |
| bank | a pMOS output bank of 3u fingers ordered D 1 1 2 2 R R 2 2 1 1 D, two outputs split about their reference, inside its n+ ring |
| switch | a power-down switch, two 8u x 0.13u nMOS in two fingers each in series in one diffusion with their gates tied, inside its p+ ring |

The cascode, rarray and nring cells take their sizes from the first sizes of
ribstrand/sizing.py. The common-centroid test cell keeps the plan's 120 um2 unit.

## 4 Layout

The repository is laid out as follows.

| Path | Contents |
|---|---|
| ribstrand/params.py | parameter records shared by both generators, and their refusals |
| ribstrand/sizing.py, ribstrand/fit.py | hand sizing, and the fit of its SG13G2 record |
| ribstrand/design.py | sizes of cgm_bias, as records of the primitives |
| ribstrand/opcheck.py | the op bench on the schematic with device probes |
| ribstrand/replicas.py | the op bench's replica devices, written from the design's sizes |
| ribstrand/schematic/ | Hdl21 generators |
| ribstrand/layout/ | klayout.db generators |
| ribstrand/checks/ | own checks on built GDS (placement, ring continuity, LU.b, wide-metal spacing) |
| ribstrand/views/ | the picture of a built GDS, the area of cgm_bias by region, its LEF abstract, its xschem symbol, the fit of its Verilog-A model and the datasheet's plots |
| models/ | the Verilog-A model of cgm_bias, its generated fitted values and points, and the knee deck |
| cells/ | generated netlists and the xschem symbol of cgm_bias, committed |
| lef/ | the generated LEF abstract of cgm_bias, committed |
| signoff/ | sign-off configuration, the locked specification and the pending list |
| tests/ | unit tests, cases/ (own inputs), faults/ (deliberate test bugs) |
| benches/ | ngspice decks and their post scripts, fit/ for the sizing record |
| doc/ | datasheet, the picture of cgm_bias, the folder of the datasheet's plots, design review table, hand sizing, the characterisation runs, the crossing runs and the model |

DEVELOPERS.md holds the traps seen on this machine.
