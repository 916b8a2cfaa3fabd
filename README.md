# ERDIV

ERDIV is a cell library of precharged (Domino and Delayed Output Evaluation) logic and true single-phase clock (TSPC) cells for the IHP SG13G2 process. A Python generator on gdstk draws every cell from its circuit definition with its own device primitives on the kit's rows and gate pitch, a row placer and a grid router over the whole cell, and writes the schematic, layout and LEF abstract. The project's own characteriser simulates the netlists that `signoff extract` writes in ngspice and gives the Liberty of each corner, from which the Verilog models take their path delays. The plan is the ERDIV architecture, and the project's Design Review gives the state of its review.

## Build and test

Two commands do all the set-up. Both create a Python environment in build/venv with the pinned packages of requirements.txt.

| Command | What it does |
|---|---|
| `make` | the main job: builds every cell's schematic, layout and LEF into build/ and prints each cell's width, area and area per um of gate width (build/reports/tracks.txt), extracts the cells with `signoff extract`, characterises them into the Liberty of each corner (build/lib), writes the Verilog models with their path delays, and places and routes the block erdiv_block |
| `make test` | builds everything that `make` builds, runs the pytest tests, then runs `signoff run signoff/erdiv.toml` whole |
| `make block` | places and routes erdiv_block (block/) with OpenROAD-flow-scripts in build/block-flow, on the cells just built and characterised, copies 6_final.odb and 6_final.gds to build/block, prints the core area, pin access, violations and wire length, and draws doc/erdiv_block.png |
| `make pin-access` | runs OpenROAD's pin access analysis (block/pin_access.tcl) on every cell in build/lef, placed at each of the seven offsets at which the platform's Metal2 tracks (0.42 um pitch) fall on a 0.48 um site, and prints build/reports/pin_access.txt, which gives for every signal pin and offset whether the pin has an access point and whether it lies on a track |
| `make bench` | the generator benchmark, which CI does not run. It draws every netlist in tests/cases/bench/ in one process on one core, writes build/reports/bench.txt, then runs `signoff run signoff/bench.toml` (the drawn checks of those cases) |
| `make sizing` | the sizing sweep of the Domino AND2, which CI does not run. It draws, extracts (`signoff extract`) and simulates every point of a grid of fixed device multiples beside the kit's sg13g2_and2_1, and writes doc/sizing.rst |
| `make leakage` | the standby leakage table, which CI does not run. It writes doc/study/leakage.rst: every drawn cell beside sg13g2_dfrbp_1 and sg13g2_and2_1, on their `signoff extract` netlists, with the clock parked low and high in every input and stored state, at tt (1.20 V, 25 C) and ff (1.32 V, 125 C), read after a park of 10 us, at the steady state and after a park of 5 ms, then every state at its steady state on the tt, ss, ff, sf and fs models from -40 to 125 C at 1.32 V, with the hash of each netlist it used; a test fails once a netlist no longer matches |
| `make density` | the density table, which CI does not run. It writes doc/study/density.rst: each cell's width, area, total gate width and area per um of gate width beside sg13g2_and2_1, sg13g2_nand2_1 and sg13g2_dfrbp_1 (their area from the kit's LEF, their gate width from its CDL), and the Domino AND2's CLK to X delay into 5 fF at tt beside sg13g2_and2_1's A to X, on the `signoff extract` netlists of both, with the hash of each netlist; a test fails once a netlist no longer matches |
| `make study` | `make leakage` and `make density`, then the lowest clock rate of the TSPC cells at 125 C on the tt, ss, ff, sf and fs models, which CI does not run. It writes doc/study/lowest_rate.rst with the hash of each schematic and netlist it used, and a test fails once a schematic no longer matches |

The extract step also extracts the kit's sg13g2_dfrbp_1, which the divider bench runs beside the TSPC divide-by-2, and sg13g2_and2_1, which the leakage table puts beside the ERDIV cells. `make views` copies the built schematics, LEF, Liberty and Verilog over the committed ones in cells/, lef/, lib/ and verilog/, after a change to a circuit, the generator or the characteriser. Sign-off compares the committed views with the ones just built. The steps `make cells`, `make extract`, `make lib` and `make verilog` run the flow up to each view, and each prints its wall time; `make lib` also prints its count of decks and delay points. `CORES=N` sets the number of ngspice workers (default: all cores).

## Tools the project needs

The kit ihp-sg13g2 under `$PDK_ROOT` (default /opt/pdk), OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) with OpenROAD, Yosys and the OpenSTA command `sta`, Python 3 with venv, GNU make, Tcl (tclsh), Icarus Verilog and Yosys for the model tests, ngspice for the characterisation and the hold bench, Magic for the keeper fault, and `signoff`, the sign-off command of this machine, which also extracts the cells. The Liberty files are written and read with the Python package liberty-parser, pinned in requirements.txt. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. Every item that is not met yet stands in signoff/pending with its reason, and the run then ends with SIGNOFF OPEN.

## Cells

The table lists the cells drawn so far.

| Cell | Function | Ports |
|---|---|---|
| erdiv_domino_and2_p5k1_1 | footed Domino AND2 with keeper, precharge 5 and keeper 1 times the minimum device, pull-down 10 (three parallel chains of 0.50 um) and output inverter 12 and 2 from the sizing sweep | A B CLK X VDD VSS |
| erdiv_doe_nand2_p5k1_1 | Delayed Output Evaluation NAND2 (Y = CLKD & !(A & B)) on the same dynamic stage, with a feedback inverter driving the keeper, a static NAND2 of the node and CLKD, and an output inverter | A B CLK CLKD Y VDD VSS |
| erdiv_tspc_dff_1 | rising-edge true single-phase clock D flip-flop with a static output inverter | D CLK Q VDD VSS |
| erdiv_tspc_div2_1 | TSPC divide-by-2, the same flip-flop with the inverse of Q fed to its data input; no reset, it starts with Q low | CLK Q VDD VSS |

## Layout

| Folder | Contents |
|---|---|
| erdiv/ | generator: kit frame, rows and layer map, rules, devices, placer with its column layout and stages, grid router, cell assembly, LEF writer, benchmark, circuits; erdiv/magic holds the Magic extraction script of the keeper fault |
| erdiv/characterise/ | the characteriser (plan.py: what each cell is simulated for; decks.py: timelines and ngspice decks; sequential.py: setup, hold and pulse widths by bisection; library.py: runs, tables and the command; liberty.py: the Liberty writer; steady.py: the steady state of a parked cell, by a DC operating point started from the end of its park), Verilog model writers, the model chain runner, ngspice runs and measurements, the sizing sweep, the hold bench, the keeper fault's command and the divider bench (divider.py) |
| erdiv/study/ | the reported studies: the lowest clock rate of the TSPC cells, the standby leakage table, the density table, and their shared report tables |
| block/ | erdiv_block: the structural netlist of both chains and the divider chain, the flow's configuration, constraints and step scripts, the pin access script of the cells on the platform's tracks, and the KLayout script that draws its picture |
| benches/ | testbenches: the ten-stage chains of the Domino and DOE Verilog models on three phases, and the SPICE bench of the DOE NAND2 beside sg13g2_nand2_1 |
| cells/, lef/, lib/, verilog/ | committed schematics, LEF abstracts, Liberty files (one for each corner) and Verilog models, each generated |
| signoff/ | erdiv.toml, the locked erdiv.limits.toml and the pending list |
| tests/ | pytest tests, tests/cases (inputs the project writes), tests/fixtures (files from elsewhere) |
| doc/ | design review, datasheet with the picture of the routed block, the sizing sweep's report, and doc/study with the lowest clock rate and standby leakage tables |
