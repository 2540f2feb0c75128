# GIRSA and sram10t

GIRSA sizes SRAM cells for SKY130, writes their netlists and draws their layouts. sram10t is the memory it proves itself on: an 8-word by 8-bit static memory for the data buffer of a sensor node, built from a 10-transistor cell whose pull-downs sit on tail switches. This release holds the bit cell sram10t_cell, from its refined sizing to a layout that is clean in DRC and LVS and is simulated after extraction, the array sram10t_array8x8 of 64 such cells, clean in DRC and LVS, the read side of one column (the precharge cell sram10t_precharge, the latch sense amplifier sram10t_sense_amp and the 16-row column sram10t_col16, all clean in DRC and LVS and simulated after extraction), the schematic of the reference generator sram10t_reference, and the sizing and netlist of the 6T reference cell sram6t_cell.

## Fresh machine

The project needs the following on the machine:

| prerequisite | used for |
|---|---|
| Python 3.11 with the venv module | GIRSA and its tests, in the virtual environment .venv |
| GNU make | the build |
| ngspice | every simulation |
| Magic, Netgen and KLayout | DRC, LVS and extraction inside `signoff` |
| `signoff` | the project's sign-off command |
| the SKY130 PDK under PDK_ROOT | models and rules |

Two commands build and check everything:

| command | what it does |
|---|---|
| `make` | creates the virtual environment .venv from requirements.txt, fits the device tables into build/fit, writes the netlists and the layouts from design/sram10t.toml into build/, and prints the cell's simulated figures at the typical corner |
| `make test` | runs the pytest suite, `girsa check-model` on the committed cell netlist and then `signoff run signoff/sram10t.toml`, the whole sign-off that CI runs |

Both run `signoff` on as many cores as `nproc` gives, or on CORES when it is set (`make test CORES=2`). On a clean clone of commit 6626116 with 8 cores, `HOME= bash .ci/run`, which runs `make` and `make test`, took 41 minutes 30 seconds, of which the pytest suite took 96 seconds and the sign-off run about 39 minutes, 24 of them in the planted faults. Only a sign-off run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failure is on the list in signoff/pending, which CI prints.

## GIRSA commands

| command | reads | writes |
|---|---|---|
| `girsa netlist` | design/sram10t.toml, or the sizing given by --sizing, and design/column.toml, or the periphery sizing given by --column | netlists/sram10t_cell.spice, netlists/sram10t_array8x8.spice and the netlists of the column periphery and of the 16-row column, or netlists/sram6t_cell.spice alone for a sizing of sram6t_cell, or the same names in the folder given by --out |
| `girsa layout` | design/sram10t.toml, or the sizing given by --sizing, and design/column.toml, or the periphery sizing given by --column | build/gds/sram10t_cell.gds, sram10t_array8x8.gds, sram10t_precharge.gds, sram10t_sense_amp.gds and sram10t_col16.gds, or the same names in the folder given by --out |
| `girsa fit` | the PDK's models, through ngspice | build/fit/CORNER.json for every corner, or the folder given by --out |
| `girsa start` | build/fit/tt.json, or the corner given by --corner | build/start.toml, the first sizing from the cell-ratio and pull-up-ratio bounds, of sram10t_cell or of the cell given by --cell |
| `girsa refine` | build/start.toml, or the sizing given by --start, and the specification | design/sram10t.toml, or design/sram6t.toml for a start of sram6t_cell, or the file given by --out: the smallest sizing found that meets every cell row with margin |
| `girsa predict` | design/sram10t.toml or the netlist given by --netlist, and a fit table | predicted hold SNM, write trip, retention voltage and leakage on standard output |
| `girsa check-model NETLIST` | a cell netlist and the fit tables | predicted against simulated hold SNM and write trip at tt, ss and ff and -40, 27 and 125 C, and exit status 1 if one differs by more than 15 % |

The prediction and the fit are described in "GIRSA prediction", and the search of `girsa refine` in "GIRSA refinement". Each command stops with a one-line message and exit status 2 when its input cannot be read. `girsa netlist` and `girsa layout` stop the same way when the sizing holds a size that GIRSA does not accept, or when the output cannot be written. No file is written unless all can be. The committed netlists are rebuilt by every `make` into build/netlists, and sign-off holds each equal to its rebuild. After a change of the sizing, run `.venv/bin/girsa netlist` and commit the netlists it writes. `make refine` runs `girsa start` and `girsa refine` for both cells and writes design/sram10t.toml and design/sram6t.toml. It is not part of `make`, as the two searches take about half an hour on 8 cores.

## Refinement from the first sizing and from a random one

`girsa refine --compare` runs the same search from the first sizing and from a random sizing, with the same seed and budget. Its run on 8 cores, with `-j 6` and the default budget, on the code that became commit 68773f8, gave the figures below. The search and the run are described in "GIRSA refinement".

| start | trials | ngspice runs | runs to the first trial that meets every row | runs to the best trial | best area |
|---|---|---|---|---|---|
| first sizing of `girsa start` | 233 | 5011 | 246 | 4457 | 11.45 um2 |
| random sizing of seed 1, 33.01 um2 | 169 | 3940 | none | none | none |

## Layout of the repository

| path | contents |
|---|---|
| girsa/ | the Python package: sizing, netlist writer, figure measurements, retention search, device fit, first sizing, prediction, refinement, the open-tail study, the offset search of the sense amplifier and the sense window of the reference study |
| girsa/layout/ | the klayout.db generators of the bit cell and the array, and their rule values |
| design/ | the committed sizings of sram10t_cell and sram6t_cell, written by `girsa refine`, and the hand-chosen sizing of the column periphery |
| netlists/ | committed schematic netlists |
| benches/ | ngspice decks of the cell's and the column's figures and of the studies, and in benches/sram6t_cell those of the 6T cell |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| tests/ | pytest tests, with cases/ for inputs the project writes |
| doc/ | the manuals of the bit cell and of the column, the manuals of the prediction and of the refinement, and the design review table |
