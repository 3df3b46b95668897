# Notes for Ribstrand developers

## 1 Known traps

The traps below were met on this machine. Each row says what goes wrong and what the
project does about it.

| Trap | What goes wrong | What the project does |
|---|---|---|
| Hdl21 units | `IhpMosParams(w=4)` is netlisted as w='4', which the kit reads as metres | ribstrand/schematic/devices.py gives every size with `µ`; the tests read the written netlist |
| Hdl21 fingers | `npar` of `h.Mos` is not written as ng | the kit device is called with ng in its own parameters |
| Deck parameter names | a top-level `.param` named ln or lp collides with the kit's subcircuit parameters | benches use whole words for their parameters |
| SG13_dev in the PyPI klayout module | `import sg13g2_pycell_lib` fails on `cni` | ribstrand/kit.py sets KLAYOUT_PATH to the kit's klayout folder, puts its python and pycell4klayout-api/source/python folders on sys.path and sets the layout's technology_name to sg13g2 |
| psutil | the PCell library prints a warning at every PCell without it | psutil is in the venv |
| A lone nMOS | the kit's deck flags LU.b with no substrate tie within 20 um | every nMOS group sits in its p+ ring |
| Gate contacts | the nmos and pmos PCells draw no gate contact, and a Cont on GatPoly over Activ breaks Cnt.j | ribstrand/layout/mos.py draws a poly bar, contacts and a Metal1 strap beyond the top end of the gates |
| Narrow fingers | the PCells draw a finger under 0.3 um that is no multiple of 10 nm without contacts | ribstrand/params.py refuses it |
| Port labels | labels must sit in the top cell on the metal they name | text on the metal's pin text layer (8/25, 10/25, 30/25) over its drawing |
| Device probes | `@n.xm1...[gm]` works in a schematic run only | extracted benches use replicas on labelled nets |
| Replicas typed by hand | under mirror_2x the op bench's MN2 replica kept four units, so it read gm_rs of 0.308 at tt 27 C where the cell's own figure is 0.616 | ribstrand/replicas.py writes the op bench's replicas from DESIGN in `make cells`, and [[rebuilt]] holds the committed deck to a built one |
| Hdl21 and pydantic | hdl21 7.0.0 pins pydantic 2.6.4 | only the project's venv holds them |
| SG13_dev loading in parallel | the library writes and deletes /tmp/NAME_pre.py while it loads, so two builds that start together break each other | ribstrand/kit.py gives each process its own temporary folder while the library loads |
| rppd segments side by side | their salicide blocks need 0.42 um (Sal.b), which the PCell's own outline does not keep | ribstrand/params.py refuses bodies closer than 0.82 um |
| Dummies between rows | a dummy's gate strap and its strips meet the next row's dummy, not the ring, so one of the two floats | the first strip of every dummy is joined to its gate strap |
| Transients after a release | with the trapezoidal rule the output currents of cgm_bias rang from one step to the next without decay | the startup and restart benches set method=gear |
| A pMOS output held above VDD | while VDD ramps from 0 V, outputs held at 0.6 V pull VBPC and VBPO up to about 0.35 V, and the ramp carries them above VDD | the start-up pulls VBPC down through S5 and S6, and the startup bench keeps its loads at 0.6 V from the start |
| The kit's .spiceinit | run by hand without PDK=ihp-sg13g2, it loads another kit's OSDI models and the deck fails | ribstrand/spice.py sets PDK for every run |
| Contacts snapped one at a time | rounding each contact of a row to the 5 nm grid on its own rounds halves to even, so neighbours came 0.175 um apart (Cnt.b) and vias 0.189 um wide (V1.a) once a finger width such as 4.565 um put the row's centre on a half step | ribstrand/layout/draw.py snaps the first contact of a row and every track centre once, and steps from there by whole pitches |
| A track over one strip | a Metal2 track 0.3 um wide over a single strip is under Metal2's least area (M2.d) | ribstrand/layout/cascode.py draws such a track at least 0.5 um long |
| Rerunning a signoff deck | a run folder under build/signoff holds run.sp and cells.spice but no .spiceinit, so ngspice run there finds no PSP model | copy build/signoff/ribstrand/spice/.spiceinit beside the deck first |
| Time step on the extracted cell | the startup bench at ss_wcs, -40 C and the 10 us ramp stopped on a time step too small at ND2 with a 200 ns largest step, and the 100 us ramp with a 1 us step at sf and at ss_bcs, -40 C, as the cell started | benches/startup.sp holds its step to 50 ns wherever the cell moves, and to a thousandth of the ramp, 1.2 mV of VDD, only in the body of the 100 us and 1 ms ramps |
| Shielding in a two-layer check | klayout's separation check of a metal against its own wide part, with its default shielding, finds nothing between two wide lines, as the wide line's own edge on the gap counts as a shield | ribstrand/checks/wide_space.py checks with shielding off |
| A command bench with no_corners | signoff still runs the command once for each of the seven corners, so the ring study's 42 points were made seven times | the specification runs the ring row at tt alone, and benches/ring.py makes its 42 points in its own folder, one after another |
| A .control block without quit | ngspice -b runs the circuit once more after the block and prints the .meas results a second time | benches/ring.sp ends its block with quit, and benches/ring.py takes a figure printed twice as garbled |
| A subcircuit symbol without a schematic | xschem looks for cgm_bias.sch, writes an empty .subckt cgm_bias that hides the cell's netlist, and a spice_sym_def that includes the netlist makes it reorder the pins by the .subckt's names, so that a wrong pin order passes unseen | cells/cgm_bias.sym sets spice_primitive=true, and the user includes cells/cgm_bias.spice |
| xschem in batch | it creates ~/.xschem at start and writes no netlist where HOME cannot hold it, and without --rcfile a user's ~/.xschem/xschemrc sets the library path | tests/test_symbol.py runs xschem with its own rcfile and a fresh HOME in the test's folder |
| Points given with --at | `signoff sim ... --at ramp_us=1 --at temp=125` names its run folder ff_wcs_ramp_us_1.0_temp_125.0 and its values.csv row ff_wcs ramp_us=1.0 temp=125.0, where a run of the whole row writes 1 and 125 | ribstrand/views/plots.py compares the numbers in a folder's name and a row's point, not the text |
| Six digits in $& | `echo "x = $&x"` and `tran $&step $&stop` write a control vector with six digits, so a release at 1001.002 us was echoed as 1001 and a stop time lost its last 2 ns | benches/wake.sp prints its times with print under numdgt=8 and runs its transient as a .tran line that the block starts with run |
| Wiring in Rs's loop | with wiring resistance extracted, about 170 ohm of NS wiring sat in series with Rs, and the current in Rs fell 3.4 % at tt and 27 C, so nominal_low failed at 9.464 uA | Rs is 8.65u a segment, and a change of the layout is judged on the rc-extracted op bench before it lands |
| KLU on a stalled cell | with KLU, the restart bench under startup_open stopped on a time step too small at 50 us (tt, 27 C), where nothing moves | benches/restart.sp runs at reltol 1e-4, as the startup bench does |
| Power-down operating point | an operating point with PD at VDD did not converge at the cold ss corners, with rshunt or a small gmin, since the held nets float and only femtoamps reach them; ngspice's fallbacks ended in states that drew microamps into PD's gates | benches/pd.sp enters power-down from the working point by a transient and reads the currents 50 us later |
| Working point with power-down switches | without a guess for the switched nets, the compliance sweep's first point at ss_bcs and -40 C and the restart .op landed in other states | every first-release bench sets .nodeset of PDB and the switched nets at their working values |
| A false operating point | at ss_bcs and -40 C one mismatch sample's operating point read ISNK3 9.197 uA from the benches' guess and 8.338 uA from VBNO at 0.25 or 0.40 V, and which one came out moved with the extraction's last digits | the op, supply, compliance and mc benches find a second operating point from another guess, VBNO and VBPO moved, after alterparam and reset, and print an error where the six bias nets of the two lie more than 0.2 mV apart, so that such a run fails |
| Currents of a transient op | where the operating point fell back on ngspice's transient op, at the cold ss corners with KLU, its nets lay within a few uV of the working point but the currents of the loads' sources up to 1 % off, with the charging currents of the last step | the operating-point proof compares the bias nets, not the currents |
| Drops of small stacks | the two tracks of a small switch stack lie 0.6 um apart, so their vias met on Metal3 and the drop placement found no room | a short pin takes its via at its middle or either end, and the switch groups keep 3 um between stacks |
| Wiring in a switched source | the sink bank's switched source SKS on one 0.3 um track raised the bank 3 mV and cost the sinks 9 % at 0.35 V at ss_wcs and -40 C | SKS runs on a 2 um track with drops every 6 um along its pins |
| A largest step that changes within a run | ngspice takes one largest step, tmax, for a whole transient | an idle PWL source whose corners lie on a grid holds the step fine where it must be, since ngspice lands on every corner and cuts its step to a tenth of the grid after each; the startup and wake benches use one, at about four steps a corner |
| Editable installs | a venv that imports ribstrand from this checkout would hide a fault's patched copy | the package is not installed into the venv; every command runs from the project's root |
| mm_ok=0 and the seed | with mm_ok=0 on some kit devices, the devices left on draw other values from the same seed than in the cell with every device on; at seed 1 and 2, tt and -40 C, the sinks bank alone plus the rest alone missed the whole cell's shift by up to 0.17 uA of 7.4 uA | benches/mismatch_split.py takes each part alone as a sample of its own and compares variances over 200 seeds, never sample by sample |

## 2 Working rules

A fault is a patch in tests/faults/ that signoff applies to a copy of the project. Its
first lines say that it is a deliberate test bug. The product has no switch for it.

A check that cannot judge its input fails. The own checks raise CheckError for a
missing, empty or garbled GDS, and their command lines exit 1.
