# slate-sampler

slate-sampler builds the serial-to-parallel sample-and-hold array that feeds a low-power analog soft-decision decoder. Channel samples arrive one after another on a single line at 1 MS/s, and the decoder core needs all eight samples of a codeword at once, held steady while it converges. Each of the eight channels samples the input and a common 1.65 V reference in a pair of stage-1 cells, so that charge injection cancels in the differential output. On the last select of a frame a stage-2 pair in every channel takes over the whole codeword and holds it for the next 8 us, while stage 1 collects the next one. Everything is drawn for IHP SG13G2 with the 3.3 V devices `sg13_hv_nmos` and `sg13_hv_pmos` and the MIM capacitor `cap_cmim`.

The tool `slate` is a Rust program that sizes the cells, writes their netlists and draws their layouts. The netlister and the layout generator read the same sizing on separate code paths, so LVS compares two independent descriptions. This release sizes the cells with `slate size`, the least-current sizer, and draws every leaf cell of the array at the chosen sizes through DRC, LVS and extraction: the stage-1 cell `sh_cell` and its reference variant `sh_cell_ref`, the stage-2 `hold_cell`, the select straps `sel_strap_0` to `sel_strap_7`, the end cell `strap_end` and the `bias_tap`. It tiles them by abutment into `sampler_array`, the whole eight-channel array inside its guard ring, which passes DRC, LVS and extraction too. It also measures the kit's device figures at every corner, evaluates the first-order equations of the S/H cells from them, and compares each equation with ngspice on one static cell. The stage-2 hold step is also compared where the real stage-1 follower drives the stage-2 switch, with and without the compensation dummy and at reference scales n of 1, 2 and 4, and so are the stage-2 noise of each side in track mode and the start-up of a scaled reference follower. The chosen sizes are simulated on two channels at schematic level at every corner. Signoff simulates six benches on the extracted array at every corner: acquisition, transfer (pedestal, INL, cross-talk between channels and the stage-2 settling), supply current, start-up, droop and the sampled output noise, described in `doc/benches.rst` and `benches/README.md`. The transient benches run at simulator settings chosen by a convergence study on the extracted array. The application bench follows in a later release.

## The stage-1 cell

`sh_cell` is a transmission gate onto the hold capacitor C1, buffered by a PMOS source follower whose n-well is tied to its source. The follower load is a PMOS mirror output biased from `vbp`. `doc/sizing.rst` gives the sizes that `slate size` chose.

| Port | Description |
| --- | --- |
| `vdd` | 3.3 V supply |
| `vss` | ground |
| `in` | the sampled input, `vin` in a signal cell and `vref` in a reference cell |
| `sel` | select, gate of the NMOS switch |
| `selb` | complement of `sel`, gate of the PMOS switch |
| `vbp` | gate bias of the follower load |
| `hold` | hold node, top plate of the capacitor |
| `out` | follower output |

## The column

The array is tiled by abutment, so every cell is drawn to one column floorplan, described in `doc/floorplan.rst`. From the bottom up a column holds the select strap, the stage-1 reference cell, the stage-1 signal cell and two hold cells, the top one mirrored. Each outline is the prBoundary rectangle. The global nets run on Metal3 rails across the whole width of every cell, the routes between rows on two Metal4 lanes, and the select pair on Metal2 tracks at least 0.3 um inside the side edges, so that neighbouring columns never join their selects. The Python tests check on the built layouts that every rail and track meets its neighbour's at every shared edge of the array, and that the strap cells join each select only where they should.

## The array

`sampler_array` places the columns side by side between the bias tap on the left and the end cell on the right, and draws no wire between cells. A p+ guard ring on Activ, pSD, Cont and Metal1, tied to `vss`, closes around them 0.5 um outside. The select bus, `vin`, `vref`, `ibias`, `vdd` and `vss` cross the ring on Metal3 to the left edge, and `outs[k]` and `outr[k]` cross it on Metal4 to the top edge. The top cell also labels the hold nodes `h1s[k]` and `h1r[k]` and the follower outputs `f1s[k]` and `f1r[k]` for the benches. LVS of the whole array against the netlister's array is the check of the select wiring, and the planted faults in `tests/faults/` must each fail the check that signoff names for them.

| Port | Edge | Description |
| --- | --- | --- |
| `vdd`, `vss` | left | 3.3 V supply and ground |
| `vin` | left | the serial input, from a low-impedance source (every bench drives it from an ideal one) |
| `vref` | left | the common 1.65 V reference |
| `ibias` | left | the 200 nA reference current, drawn out of the master mirror's diode |
| `sel[0:7]`, `selb[0:7]` | left | the selects of the channels and their complements; `sel[7]` and `selb[7]` also transfer the frame to stage 2 |
| `outs[0:7]`, `outr[0:7]` | top | the held signal and reference outputs of each channel, each loaded with at most 20 fF |

## Set-up

A fresh machine needs two commands, run from the repository's root.

```
make array
make test
```

`make array` builds `slate` and writes the netlists of every cell and of the array into `build/spice/`, and the layout of every cell into `build/gds/`. `make test` builds the cells too, runs the Rust tests, and runs the Python tests in `.venv`, which it creates from `requirements.txt` the first time. The Python tests include the comparison of the equations with ngspice, whose simulations `make accuracy` reports at about 45 s on three processes.

## Commands

| Command | Reads | Writes |
| --- | --- | --- |
| `slate netlist` | `data/sizing.toml` | `build/spice/*.spice`: `sh_cell`, `sh_cell_ref`, `hold_cell`, `bias_tap`, one `sel_strap_k` for each channel, `strap_end`, and `sampler_array` with the subcircuits of its cells (`--channels N`, 8 by default) |
| `slate layout` | `data/sizing.toml` | `build/gds/*.gds`, every cell of the column floorplan and `sampler_array.gds`, the array with every leaf cell it places (`--channels N`), and with `--report FILE` the floorplan's figures |
| `slate devices` | `data/sizing.toml`, the grid and the noise study of `data/sizer.toml`, the corners of the limits file, ngspice runs | `data/devices.toml`, the device figures at every corner and size |
| `slate equations --corner C` | `data/sizing.toml`, `data/devices.toml`, `data/stage2_split.toml`, the noise factor of `data/sizer.toml` | Ron·C, acquisition, pedestal, droop, kT/C, stage-2 noise, follower, follower-driven stage-2 and start-up figures, as a table or with `--json` |
| `slate paper --corner C` | `data/devices.toml` | the paper's 20 Ron·C clock rule for its own cell, recomputed on this kit |
| `slate size` | `data/sizer.toml`, `data/devices.toml`, `data/accuracy.toml`, `data/stage2_split.toml`, the limits file | `data/sizing.toml`, and with `--report` its report with the noise study of the settings' `[study]`; `--study-curve FILE` and `--study-sizing FILE` write the study's curve and its least-current sizing meeting the noise row; `--evaluate FILE` judges one sizing at every corner instead, on the study's grid when it lies off the grid |

`data/devices.toml`, `data/stage2_split.toml`, `data/accuracy.toml`, `data/sizing.toml`, `data/sizing_check.toml`, `data/coupling.toml` and `data/convergence.toml` are generated files, committed with their generators. `make devices` writes the first. `make split` writes the second, the split fractions of the follower-driven stage-2 step measured at tt. `make accuracy` runs the comparison of the equations with ngspice and writes the third, which holds the ratio of simulated to predicted for every figure and the differential stage-2 steps in millivolts. `make sizing` runs `slate size` and writes the sizing with its report `doc/sizing.rst`, and `make sizing-check` simulates the chosen sizes on channels 0 and 7 and writes `data/sizing_check.toml`. `make sizing` also writes the noise study ("Sizer rules", Noise study): its curve `data/noise_study.toml`, drawn into `doc/noise_study.svg` by `python -m benches.design.noise_study`, and its least-current sizing meeting the noise row `data/noise_sizing.toml`, which `make sizing-check SIZING=data/noise_sizing.toml` checks into `data/noise_sizing_check.toml`. The sizer's grid, margins and held-back shares are set, each with its reason, in `data/sizer.toml`.

The data depend on one another. After a change of the grid, `make devices` comes first. `make split` and `make accuracy` measure at the sizes of `data/sizing.toml`, and `make sizing` reads what they measured, so after a new sizing the three run again until `slate size` keeps its choice. Then `make sizing-check` runs on that choice. `make cases` runs the three short case studies of `doc/design_review.rst`. `make check-ring` checks the guard ring of the built array, which the kit's DRC and LVS do not require. `make floorplan` writes the column's heights, rails and lanes to `doc/floorplan_figures.rst`, and `make coupling` extracts `sh_cell`, `hold_cell` and the array with `signoff extract` and writes the coupling onto the held nodes to `data/coupling.toml`, each kind of pair judged at the bcs MIM against its budget from the share of the droop row that `data/sizer.toml` holds back for coupling, and the differential step that each stage's own selects leave against 0.05 mV. The file also keeps the record of the layouts tried for `sh_cell` and `hold_cell`, and `make pieces` splits the coupling of each cell's input to its hold node, `f1s` to `outs` in the hold cell and `vin` to `h1s` in `sh_cell`, between the pieces of the two nets. `make convergence` runs every array bench on the extracted array at the chosen simulator settings and with each of them tightened, and writes `data/convergence.toml` and the table `doc/convergence_table.rst`. It runs three ngspice processes at once, or `STUDY_WORKERS`, and took about fifteen minutes with `STUDY_WORKERS=7`. `benches/README.md` describes the decks.

## Tools

| Tool | Used for |
| --- | --- |
| Rust (stable) with cargo | building `slate` |
| ngspice 45 | the simulations that signoff runs |
| Magic | layout extraction for LVS and parasitics |
| Netgen | LVS |
| KLayout | the kit's DRC deck, and the Python tests through `klayout.db` |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | models, rules and technology files |
| `signoff` | sign-off of DRC, LVS, extraction and the specification |
| Python 3 with `venv` | the Python tests and the array benches, with numpy and spicelib from `requirements.txt` |

## Sign-off

```
make signoff
```

This runs `signoff run signoff/sampler.toml` on the built cells. The last line of its output is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, one row each with its reason. CI accepts PASS or OPEN, and prints the pending list at the end. The reports and tool logs of a run are in `build/signoff/sampler/`.

The specification is `signoff/sampler.limits.toml`, a byte-equal copy of the locked limits file. The lock check of `signoff` compares the two, so the copy is never edited here.

## Repository

| Path | Contents |
| --- | --- |
| `src/` | the Rust tool `slate` |
| `data/` | the sizer's settings, the sizing and its check, the noise study's curve, sizing and check, the device figures, the stage-2 split fractions, the accuracy of the equations, the extracted coupling onto the held nodes with its budgets and the convergence study of the bench settings |
| `benches/` | the ngspice runner, and two packages: `design/`, with the equations comparison, the case studies, the sizing check, the noise study's plot, the coupling report and its split of the hold cell, and `array/`, with the benches that signoff runs and the convergence study of their settings |
| `signoff/` | the sign-off configuration, the copied limits file and the pending list |
| `tests/` | the Rust tests of `slate` |
| `tests/python/` | the Python tests: the column floorplan, the connectivity of the strap cells, the guard ring check, the array benches on ideal arrays, the equations against ngspice, the checks of the measurements and the case studies |
| `tests/cases/` | test inputs written by the project |
| `tests/faults/` | the planted faults, patches that signoff applies to a copy of the project |
| `doc/` | the design review findings, the column floorplan, the bench definitions, the sizer rules and the sizing report with the noise study's plot |
| `.ci/run` | the CI script |
| `Makefile` | `array`, `floorplan`, `check-ring`, `test`, `devices`, `split`, `accuracy`, `sizing`, `sizing-check`, `cases`, `coupling`, `pieces`, `convergence`, `signoff` and `clean` |
