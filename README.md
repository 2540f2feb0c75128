# GIRSA and sram10t

GIRSA sizes SRAM cells for SKY130, writes their netlists and draws their layouts. sram10t is the memory it proves itself on: an 8-word by 8-bit static memory for the data buffer of a sensor node, built from a 10-transistor cell whose pull-downs sit on tail switches. This release holds the bit cell sram10t_cell, from its sizing to a layout that is clean in DRC and LVS and is simulated after extraction, and the array sram10t_array8x8 of 64 such cells, clean in DRC and LVS.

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

Both run `signoff` on as many cores as `nproc` gives, or on CORES when it is set (`make test CORES=2`). On a clean clone of commit 63b1d6b with 8 cores, `HOME= bash .ci/run`, which runs `make` and `make test`, took 22 minutes 47 seconds, of which the pytest suite took 38 seconds and the sign-off run about 21 minutes. Only a sign-off run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failure is on the list in signoff/pending, which CI prints.

## GIRSA commands

| command | reads | writes |
|---|---|---|
| `girsa netlist` | design/sram10t.toml | netlists/sram10t_cell.spice and netlists/sram10t_array8x8.spice, or the same names in the folder given by --out |
| `girsa layout` | design/sram10t.toml | build/gds/sram10t_cell.gds and build/gds/sram10t_array8x8.gds, or the same names in the folder given by --out |
| `girsa fit` | the PDK's models, through ngspice | build/fit/CORNER.json for every corner, or the folder given by --out |
| `girsa start` | build/fit/tt.json, or the corner given by --corner | build/start.toml, the first sizing from the cell-ratio and pull-up-ratio bounds |
| `girsa predict` | design/sram10t.toml or the netlist given by --netlist, and a fit table | predicted hold SNM, write trip, retention voltage and leakage on standard output |
| `girsa check-model NETLIST` | a cell netlist and the fit tables | predicted against simulated hold SNM and write trip at tt, ss and ff and -40, 27 and 125 C, and exit status 1 if one differs by more than 15 % |

The prediction and the fit are described in "GIRSA prediction". Each command stops with a one-line message and exit status 2 when its input cannot be read. `girsa netlist` and `girsa layout` stop the same way when the sizing holds a size that GIRSA does not accept, or when the output cannot be written. Neither file is written unless both can be. The committed netlists are rebuilt by every `make` into build/netlists, and sign-off holds each equal to its rebuild. After a change of the sizing, run `.venv/bin/girsa netlist` and commit both netlists.

## Layout of the repository

| path | contents |
|---|---|
| girsa/ | the Python package: sizing, netlist writer, figure measurements, retention search, device fit, first sizing and prediction |
| girsa/layout/ | the klayout.db generators of the bit cell and the array, and their rule values |
| design/ | the committed sizing |
| netlists/ | committed schematic netlists |
| benches/ | ngspice decks of the cell's figures |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| tests/ | pytest tests, with cases/ for inputs the project writes |
| doc/ | the block's manual, the manual of the prediction and the design review table |
