# Benches

The benches run ngspice on the kit's models, and they come in two packages. `benches/design/` holds the simulations behind the sizing, which `make` runs: the comparison of the equations of `slate equations` and `slate paper` with simulation (`compare`, `decks`, `stage2`), the case studies of the plan's second reading (`cases`), the sizing check (`sizing_check`), the plot of the noise study (`noise_study`), the coupling report (`coupling`) and the reader of `slate`'s JSON (`slate`). The comparison runs on one static stage-1 cell, a stage-2 switch drawn in the bench, stage-1 cells driving stage-2 switches as the array does, and the paper's own cell ("An Analog Decoder for (8,4) Hamming Code with Serial Input Interface", Section 4). `benches/array/` holds the benches that signoff runs on the extracted array, their shared `harness` and the convergence study of their simulator settings. Both packages run ngspice through `benches/spice.py` and take the array's slot and select timing from `benches/timing.py`.

## Runner

`benches/spice.py` runs a deck in its own folder, `build/benches/NAME/`, which is emptied first. The kit's `.spiceinit` is copied beside the deck, and ngspice runs as `ngspice -b` with `PDK=ihp-sg13g2`, `OMP_NUM_THREADS=1` and `set num_threads=1`. The array benches run their decks through the same function, `execute`, and judge the run by its raw file instead of its printed figures (Array benches below). Each deck loads `.lib cornerMOShv.lib mos_P` and `.lib cornerCAP.lib cap_M` for its corner of `signoff/sampler.limits.toml`, where M is the MIM corner the limits file names (`wcs` or `bcs`) and `typ` where it names none, sets `.temp` from the corner, and runs at `gmin=1e-15` (finding R4 of "Design review of the architecture", whose findings are cited below by number). At most three ngspice processes run at once, because the machine is shared.

A deck prints its figures as `name = number`, with `meas`, `print` or `echo`. The runner raises when ngspice exits with an error, prints nothing, prints a line with `error` or `failed`, or misses a figure, and when a `name = value` line does not hold a number. A failed run is never read as zero. The output of each run stays in its folder as `ngspice.out` and `ngspice.err`.

`meas` keeps only seven digits of what it prints, which is 1 uV on a node near 1.25 V. The decks therefore measure a node less its starting voltage.

## Design benches

```
make accuracy
```

This runs `python -m benches.design.compare`, prints predicted, simulated and their ratio for every point, and writes `data/accuracy.toml`. The same comparison runs inside `make test` as `tests/python/test_equations.py`, which also fails when `data/accuracy.toml` or `data/stage2_split.toml` no longer matches the run. `make accuracy` prints how long its ngspice runs took, about 45 s on three processes, most of it in the fourteen follower-driven stage-2 decks.

```
make split
```

This runs `python -m benches.design.stage2`, which measures the split fractions of the follower-driven stage-2 step at tt and writes `data/stage2_split.toml`, which `slate equations` reads. It runs again whenever the sizing changes, before `make accuracy`.

### Cases

```
make cases
```

This runs `python -m benches.design.cases`, the three cases of the plan's second reading (S1 to S3 of `doc/design_review.rst`), each on the smallest circuit that shows it. The cases run at the plan's starting sizes in `data/starting_sizing.toml`, not at the sizer's choice, so that their figures stay those that the design review quotes. `slate netlist` writes the starting cell beside the case runs. `tests/python/test_cases.py` runs them inside `make test`.

| Case | Circuit | Read as |
| --- | --- | --- |
| S1, full-span rise | the static cell with its switch on and a stage-2 switch from `out` onto C2, the 20 fF load and 10 fF of wiring. Stage 2 tracks the old level, holds it while `in` moves up, and is connected again at 2 us | what is left of the rise 400 ns after the stage-2 switch closes, against the node at 4 us. At every corner at the starting sizes, and at tt with the follower at 350 nA nominal on 160 fF for a 0.8 V and a 711 mV rise |
| S2, feedthrough into a held node | the stage-2 bench, switch open at 500 ns, then its input ramps up by 0.8 V, with 0, 0.09 or 0.2 fF between input and hold node | the largest excursion of the hold node from 600 ns to 4 us, held against the capacitive divider within 5 % |
| S3, bowed hold step | the stage-2 pedestal deck of the comparison at 2.0, 2.4 and 2.8 V, at tt and ff_cold | the middle step less the mean of the outer two |

### Sizing check

```
make sizing-check
```

This runs `python -m benches.design.sizing_check`, which simulates the sizes of `data/sizing.toml` on channels 0 and 7 at schematic level at every corner and compares them with `slate size --evaluate`. Each channel has a signal and a reference stage-1 cell driving its stage-2 switch and dummy onto C2 and 20 fF, all on one master mirror fed 200 nA, with the array's timing. The selects start high and open at 100 ns, so that the operating point has every node tracking. One deck of six frames per corner gives every figure.

`make sizing-check SIZING=FILE` checks another sizing, such as the noise study's `data/noise_sizing.toml`, the same way. The netlist of its `sh_cell` is written by `slate netlist` into `build/sizing_check/` under the sizing's name, the predictions come from `slate size --evaluate FILE`, and the points go into a file beside it named after it, `data/noise_sizing_check.toml` for that one. Only the points of `data/sizing_check.toml` are kept in step with `signoff/pending`, since only the chosen sizing is built.

| Frame | Signal input | Figure |
| --- | --- | --- |
| 1 | 0.9 V | none, the start from the operating point |
| 2 | 2.4 V | acquisition error of a rising step at the read instant, and the residue of channel 0's 1.5 V stage-2 rise at the instant `sel[7]` starts to fall |
| 3 | 0.9 V | acquisition error of a falling step at the read instant |
| 4 | 1.25 V | pedestal at -400 mV |
| 5 | 2.05 V | pedestal at +400 mV |
| 6 | 1.25 V | pedestal at -400 mV after a full-span fall, and the supply current of a channel over the frame |

The pedestal is the held `outs - outr` less `f1s - f1r` at the sample's read instant (review V1). It is compared as a difference in millivolts and must stay within the sizer's pedestal figure after its margins. The acquisition error, the rise residue and the supply current are compared as ratios, within the tolerances of `ron_c`, `follower_settle` and `follower_slew` in `data/accuracy.toml`. Where both the simulated and the predicted acquisition error or residue lie below 1 % of their limit, no ratio is formed and the point says so. A point outside its tolerance is written with `within = false` and is a `miss:` row of `signoff/pending`, which a test keeps in step with the file. The decks run at `reltol=1e-8`, because at ngspice's default the 10 ns maximum step did not resolve the pedestal against a 1 ns step.

### Noise study plot

`make sizing` ends with `python -m benches.design.noise_study`, which draws the curve that `slate size` writes to `data/noise_study.toml` into `doc/noise_study.svg`: the least supply current against the predicted noise, at tt and at the worst corner, with the noise and supply rows and the least current meeting the noise row. The file carries no date, and its ids are fixed, so the same curve gives the same file. A curve that is missing or garbled, or has a step without a positive figure, stops it without drawing.

### Coupling

```
make array
.venv/bin/python -m benches.design.coupling
```

This runs `signoff extract signoff/sampler.toml sh_cell hold_cell sampler_array` and writes `data/coupling.toml`, the coupling from the stage-1 signal follower output f1s to each held node in the same cell (case S2 of `doc/design_review.rst`). It is the sum of the extracted wiring capacitors `CwN` between the two nets, in either order. No ngspice run is made.

| Cell | f1s | Held node | Figures |
| --- | --- | --- | --- |
| `sh_cell` | `out` | `hold`, h1s on C1 | coupling only. h1s is the follower's own gate, which f1s bootstraps |
| `hold_cell` as the stage-2 signal cell | `in` | `hold`, outs on C2 | coupling, and the step of the held output for a 0.8 V move of f1s, 0.8 V × C / (C2 + load + C), with C2 and the load from `data/sizing.toml`, at the typical and the bcs MIM |

It also gives the coupling of `sh_cell`'s input rail to its hold node h1s, with the step that a 0.8 V move of the rail leaves on C1, 0.8 V × C / (C1 + C), at both MIM corners. The rail moves over the span while the other channels are sampled, and `vref` in the reference cell stays put, so nothing cancels it.

The mirrored `hold_cell` carries f1r on `in` and `sh_cell_ref` carries no f1s, so neither is read as a cell. Coupling through a net without a label is not counted.

#### Array

The cells alone cannot see coupling across cell edges or between the two cells of a pair (finding F6 of `doc/design_review.rst`). The bench therefore also reads the extracted `sampler_array`, whose internal nets carry the top cell's labels, and pairs every held node of every channel, `h1s[k]`, `h1r[k]`, `outs[k]` and `outr[k]`, with each net that ends its hold at another level than it started.

| Net | Moves when | Paired with |
| --- | --- | --- |
| `f1s[j]` | channel j samples | stage-1 nodes of the other channels, stage-2 nodes of every channel |
| `h1s[j]` | channel j samples | the same |
| `outs[j]` | the last channel's select is high | stage-1 nodes of every channel but the last |
| `vin` | throughout | every held node |
| `f1r[j]` | never, while `vref` stays put | stage-2 nodes of every channel, read and not budgeted |

A stage-1 node holds from one sample of its own channel to the next, so its own channel's `f1s` and `h1s` stay put while it holds. That also leaves out `f1s[k]` against `h1s[k]`, the follower's own gate, which the cell figures give without a step. The transfer moves every `outs[j]` while the stage-1 nodes of channels 0 to 6 hold, and while those of channel 7 track. A stage-2 node holds through the samples of every channel, its own included. `f1r[j]` is read against the stage-2 nodes because the mirrored hold cell draws `f1r` to `outr` as the other draws `f1s` to `outs`, and a change of layout that moved coupling from one pair to the other should be seen. A moving net's channel is the held node's own, a neighbour (the column beside it) or far.

Each pair gets its coupling and the step of the held node for a 0.8 V move, 0.8 V × C / (Chold + C), with C1 as Chold for `h1s` and `h1r` and C2 plus the load for `outs` and `outr`, at the typical MIM (`step_mv`) and at the bcs MIM (`bcs_step_mv`). A pair with no wiring capacitor counts as zero. Each `[[array.kind]]` of `data/coupling.toml` is one kind of pair, for example `f1s` to `outs` of its own channel or `h1s` to `h1s` of a neighbouring one, with its largest coupling and steps and `found`, every `[moving, held]` pair at that largest. Of equal couplings the larger step wins. `found` is empty where no pair of the kind has a wiring capacitor. `[array.largest_f1s]` is the largest coupling from any `f1s` to any held node. `[array.stage1_node]` and `[array.stage2_node]` are the nodes of each stage whose moving nets add up to the largest bcs step, each net taken as a full move in the same direction, and `f1r` left out. Of equal sums the first node wins. The bench prints the same. The array's extraction takes a few seconds.

#### Budgets

`feedthrough_mv` of `[droop]` in `data/sizer.toml` holds back 0.3 mV of the droop row for the coupling onto a held node. Each stage shares that reserve out between the kinds of net that move while its nodes hold. The net drawn in the node's own cell takes the largest share. The other nets of the node's own column stand behind the shields of finding F1 and take a tenth each. The neighbouring columns, behind the shield of F3, take a quarter together, and the columns further away 0.15, each split equally between their kinds.

| Kind of moving net | Share for `h1s`, `h1r` | Share for `outs`, `outr` |
| --- | --- | --- |
| `vin` | 0.5, its rail runs through every stage-1 cell | 0.1 |
| `f1s` of the node's own channel | not paired | 0.4, the hold cell's input |
| `h1s` of the node's own channel | not paired | 0.1 |
| `outs` of the node's own channel | 0.1 | not paired |
| `f1s`, `h1s` and `outs` of a neighbouring channel | a third of 0.25 each | `f1s` and `h1s`, half of 0.25 each |
| the same of a channel further away | a third of 0.15 each | half of 0.15 each |

A kind's share is split equally between its pairs at the node that has the most of them, two neighbours or six channels further away in the eight-channel array, into the budget of each pair. The budgets of one node therefore add up to no more than the reserve when every net that moves while it holds makes its full move in the same direction. The budget is taken at the bcs MIM, where the kit's ngspice models (`cornerCAP.lib`, section `cap_bcs` against `cap_typ`) give `cap_cmim` 0.9 of its typical capacitance per area, which the bench reads from the kit. C1 and C2 are scaled as area capacitance, the load is not, and the fringe term of the model, which the corner does not scale, is left out, so the bcs step comes out a little large. Each budget is given in mV and as the coupling that leaves it, in fF.

| Pair, eight channels | Budget, mV | Budget, fF |
| --- | --- | --- |
| `vin` to `h1s` or `h1r` | 0.15 | 0.101 |
| `outs[k]` to `h1s[k]` or `h1r[k]` | 0.03 | 0.0203 |
| a neighbour's `f1s`, `h1s` or `outs` to `h1s` or `h1r` | 0.0125 | 0.0084 |
| a further channel's `f1s`, `h1s` or `outs` to `h1s` or `h1r` | 0.0025 | 0.0017 |
| `f1s[k]` to `outs[k]` or `outr[k]` | 0.12 | 0.0165 |
| `h1s[k]` or `vin` to `outs[k]` or `outr[k]` | 0.03 | 0.00413 |
| a neighbour's `f1s` or `h1s` to `outs` or `outr` | 0.01875 | 0.00258 |
| a further channel's `f1s` or `h1s` to `outs` or `outr` | 0.00375 | 0.00052 |

The hold cell's step is judged against the budget of `f1s` to `outs` of its own channel (`hold_cell_feedthrough`), the input rail's against that of `vin` to `h1s` (`sh_cell_input`), the largest of each moving kind in the array against its own (`array_vin_h1s`, `array_f1s_outs_own` and so on), and the worst node of each stage against the whole reserve (`array_stage1_node`, `array_stage2_node`). A step at the budget is within it. Each judged entry of `data/coupling.toml` carries its `key` and `within_budget`, and a step over the budget is the row `miss:coupling:KEY` of `signoff/pending`, which a test keeps in step with the file. The run still writes the file and ends with status 0 when a step is over, and prints each verdict with its budget.

#### Selects

A select of another channel pulses and returns while a node holds, so it leaves no lasting step and is not paired. What the selects leave is set at the edge that ends a node's own tracking, where `sel` falls and `selb` rises by 3.3 V: `sel[k]` and `selb[k]` for `h1s[k]` and `h1r[k]`, and `sel[7]` and `selb[7]`, which the end cell ties to the `xfer` and `xferb` rails, for `outs[k]` and `outr[k]`. The signal and the reference node of a channel see that edge alike except for the difference of their couplings. Each `[[array.select.pair]]` gives the coupling of both nodes to the falling and the rising select and the differential step, signal minus reference, by the capacitive divider 3.3 V × (Crise − Cfall) / (Chold + Cfall + Crise) at the typical and the bcs MIM. `[array.select_stage1]` and `[array.select_stage2]` are the channels of each stage with the largest bcs differential step of either sign, judged against the 0.05 mV that finding F5 allows for the differential hold step of each stage (`array_select_stage1`, `array_select_stage2`). The divider figure is an upper bound of what the edge leaves once the switch has opened, because the switch still conducts during part of the edge. The transfer bench on the extracted array measures the real step.

#### Attempts and pieces

`data/coupling.toml` keeps a record of the layouts tried, one `[[attempt]]` each. An attempt of `hold_cell` works on `in` to `hold`, which is `f1s` to `outs` in the array, and an attempt of `sh_cell` on `in` to `hold`, which is `vin` to `h1s`. Each record names the cell, the pair in the cell and in the array, and the stage, with the coupling of the pair in the cell, the largest of its kind in the array and the array's node total for the stage at the typical MIM, as they were extracted, with the verdict of that run. A run with `--attempt CHANGE` adds the layout just built with what was changed, for `hold_cell` unless `--cell sh_cell` is given, and every other run carries the record over unchanged, so `make coupling` never loses it. A record that cannot be read, names a cell whose attempts the report does not extract, or gives another pair or stage than its cell's fails the run before anything is written, and so does a plan of `--pieces` that parts another cell or other nets than the attempt's.

```
.venv/bin/python -m benches.design.coupling --attempt "what was changed" --pieces benches/design/splits/hold_cell.toml
.venv/bin/python -m benches.design.coupling --attempt "what was changed" --cell sh_cell
make pieces
```

`--pieces PLAN` also splits the attempt's coupling piece by piece, into `[[attempt.piece]]`, and `make pieces` prints the split of the hold cell and of `sh_cell`. `benches.design.pieces` copies the cell, cuts the vias that join the pieces of `in` and of `hold`, labels every piece, and runs `signoff extract` on the copy against the plan's own schematic, whose ports are the labels. Every pair of pieces then has its own wiring capacitor. A plan is drawn for one layout: `benches/design/splits/hold_cell.toml` for the hold cell with its shields and `sh_cell.toml` for the stage-1 signal cell with and without its walls, both as drawn at the sizes of 28528e5 (C1 600 fF, C2 100 fF), and `hold_cell_f2.toml` and `hold_cell_f2_contact.toml` for the layout of finding F2, which the second also parts at the switch's contact by clearing 0.18 um of the input's Metal1. A cut or label that finds no shape, a label to remove that the layout lacks, an unknown layer, a plan without a cut and an extraction that does not match each fail. Cutting a via takes a little coupling away, about 0.4 aF of the 49 aF of the F2 layout. In `make pieces` on the layout of the stage-2 acquisition issue it takes 0.5 aF of the 1.5 aF of the hold cell and 0.75 aF of the 7.3 aF of `sh_cell` with its walls. The F2 plans refuse the hold cell built now at their first cut, the input's Via1.

#### Tests

The old netlists are removed before the extraction, so that a run that writes nothing fails instead of reading a stale file. A missing `signoff`, a failed run, a run over 300 s, an unwritten netlist, a missing port, a pair of a cell with no wiring capacitor between them, a held node, moving net or select missing from the extracted array, and an unreadable line or value each fail the bench, and so do a missing or unreadable `cornerCAP.lib`, one without either section or its `cap_carea`, and a `cap_carea` that is not a positive product of numbers. `tests/python/test_coupling.py` tests the parser on `tests/cases/extracted_hold_cell.spice`, two wiring capacitors between the same nets in both orders, and the steps against the hand calculations 0.8 V × 0.09 fF / 140.09 fF = 0.514 mV (0.562 mV on 128.09 fF at the bcs MIM) and 0.8 V × 0.16 fF / 300.16 fF = 0.426 mV. Each of those failures is tested as well, with stand-ins for the command. The kit's bcs MIM is read as 0.9 of the typical.

The budgets are tested for their shares and for fitting in the reserve at every node of the eight-channel array, and shares over the whole reserve or a kind without a share fail. Each budget is tested just either side: the input rail at 0.0506 and 0.0507 fF against 0.15 mV, the hold cell at 0.0138 and 0.0139 fF against 0.12 mV, a far pair of the three-channel case at 0.00506 and 0.00507 fF against 0.015 mV, a stage-1 select at 0.00409 and 0.0041 fF against 0.05 mV, and steps of 0.2999, 0.3 and 0.3001 mV against 0.3 mV. A step that is no number and an unreadable reserve each fail.

The array is tested on `tests/cases/extracted_array_two_channels.spice`, two channels with chosen couplings, and on `tests/cases/extracted_array_three_channels.spice`, whose middle channel has a neighbour on either side. The largest of each kind and the worst node of each stage are checked as written and with the channels swapped or reversed, so that the larger comes first in one run and last in the other, and both are also tested on unequal values in both orders, as is the worst select step, of either sign. The steps are checked against 0.8 V × 0.05 fF / 100.05 fF = 0.3998 mV on `outs`, 0.8 V × 0.08 fF / 300.08 fF = 0.2133 mV on `h1r` and 0.8 V × 0.007 fF / 100.007 fF = 0.0560 mV from `f1r` on `outr`, each also at the bcs MIM, and the node totals against the sums of such steps, 0.9595 mV on `outs[0]` and 0.8264 mV on `h1s[0]`. The select steps are checked against the divider written out, 3.3 V × (0.19 − 0.018) fF / 270.208 fF − 3.3 V × (0.183 − 0.018) fF / 270.201 fF = 0.0854 mV in stage 1 and 0.1804 mV in stage 2. A held node, moving net or select renamed to an extractor's name, every `f1s` label missing at once, the hold cell without its `in`, and a channel count beyond the netlist each fail. Records of both cells are written and read back, and a record without its change, with a verdict that is not true or false, with a figure that is no number, with another pair or stage than its cell's, of a cell the report does not extract or with a piece without its nets fails, as do `--cell` without `--attempt`, a cell the report does not extract on the command line, and a plan of `--pieces` for another cell.

`tests/python/test_pieces.py` parts a two-wire layout drawn in the test and checks the cut and the labels, reads every committed plan, and fails on each garbled plan and on each plan for another layout, the plans of the F2 layout among them against the hold cell built now. Pieces of one pair are summed in either order and listed largest first. The plans of the hold cell and of `sh_cell` run on the built cells, and their pieces add up to each cell's whole coupling within 1 aF and 2 aF.

### Bench circuits

The static cell is `build/spice/sh_cell.spice` as `slate netlist` writes it (`make array`), with these bench sources.

| Node | Bench source |
| --- | --- |
| `vdd`, `vss` | 3.3 V and 0 |
| `in` | a voltage source, DC, step or PWL as the deck needs |
| `sel`, `selb` | complementary sources, on, off, or opening with 5 ns edges from 100 ns |
| `vbp` | a diode-connected `sg13_hv_pmos` master, the load's W over the sizing's mirror ratio at the load's L (1.2/4 um), fed by an ideal 200 nA sink |

The stage-2 benches draw the hold cell's circuit from `data/sizing.toml` themselves, not from `build/spice/hold_cell.spice`. It is a lone `sg13_hv_pmos` switch at the stage-2 size with its n-well on `vdd` and its gate on `selb`, onto a `cap_cmim` of C2 drawn as the netlister draws C1, plus an ideal 20 fF for the decoder's load. The paper's cell is a transmission gate of two 1.8/0.6 um switches onto a 200 fF `cap_cmim`, switched on.

#### Stage 2 as the array drives it

In the follower-driven bench a stage-1 cell drives each stage-2 switch, as in the array, instead of an ideal source. Five such half-channels share one master mirror fed 200 nA through `vbp`: signal cells at 1.25, 1.65 and 2.05 V, and reference cells at 1.65 V scaled by n = 2 and 4. At n = 1 the reference cell is the signal cell at mid-span. A reference cell at n is `sh_cell` with its follower and load drawn at 1/n of their widths and the same lengths. `slate netlist` writes `sh_cell_ref` at the chosen n alone, so the bench divides the two widths of the `sh_cell` that `slate netlist` wrote, for each n it runs.

| Node | Bench element |
| --- | --- |
| stage-2 switch | `sg13_hv_pmos` at the stage-2 size, source on the follower output, gate on `xferb`, n-well on `vdd` |
| dummy | `sg13_hv_pmos` of the switch's size, drain and source on the hold node, gate on `xfer`, n-well on `vdd` |
| C2 and load | a `cap_cmim` of C2 as the hold cell will draw it, and 20 fF for the decoder's gate |
| `sel`, `selb` | stage 1 opens at 100 ns and holds, as channels 0 to 6 do during a transfer |
| `xfer`, `xferb` | stage 2 opens at 500 ns, 400 ns after stage 1 |

Each corner runs twice, once without the dummy and once with it. The step without the dummy is the switch's injection, and the change the dummy makes is its absorption (finding D2 of "Design review of the architecture").

The stage-2 noise deck has one side of a channel in track mode. A stage-1 cell at scale n holds 1.65 V with its switch off, and the held node is tied to 1.65 V through a noiseless 1 GΩ, so that it has a DC level and adds no noise. Its follower drives the stage-2 switch, on, onto C2, the dummy (off) and 20 fF. `vbp` also carries the gates of the array's fifteen other loads with their drains on `vss`. In a bench with one load the master's noise would pass to the follower at full bandwidth, while in the array the whole `vbp` line filters it.

The start-up deck has channels 0 and 7, each with a signal cell and a reference cell at n = 4, all at 1.65 V, with every hold node discharged by `.ic`. It runs ten frames of 8 us with the array's timing. Channel 0 samples on `sel[0]` and channel 7 on `sel[7]`, which is also `xfer`.

### Decks

| Figure | Points | Deck | Read as |
| --- | --- | --- | --- |
| Ron·C | tt, 1.25, 1.65 and 2.05 V | switch on, a 10 mV step on `in` at 20 ns | time from 1 − e⁻¹ to 1 − e⁻² of the step, one time constant of a single pole whatever the delay |
| Stage-1 pedestal | tt, 1.25 and 1.65 V | `in` at DC, `sel` starts to fall at 100 ns | V(hold) 20 ns after `sel` has fallen minus V(hold) at 100 ns (finding R3) |
| Stage-2 pedestal | ff_cold, 2.0, 2.4 and 2.8 V | the stage-2 bench, `selb` starts to rise at 100 ns | as for stage 1 (finding R7) |
| Leakage | ff_hot, hold 1.25 V with `in` at 2.05 V, and the reverse | `.op`, switch off, the hold node held by a voltage source | current out of the hold node |
| Droop | ff_hot, the same two pairs | switch opens at 100 ns with `in` at the hold voltage, then `in` moves to the far one at 150 ns | fall of the hold node from 10 us to 210 us, scaled to a 16 us hold (finding R8) |
| kT/C | tt, stage 1 at 1.65 V, stage 2 at 2.4 V | `.noise` at the hold node, switch on | output noise integrated from 1 Hz to 10 GHz |
| Stage-2 noise | tt and ff_hot, signal side and reference side at n = 2 and 4, stage 1 holding 1.65 V | the stage-2 noise deck | follower current from the `.op`, then the output noise at the stage-2 hold node integrated from 1 Hz to 10 GHz |
| Follower | tt, ss_cold and ss_hot | `.op` with the switch on at 1.65 V, then `in` steps from 1.25 to 2.05 V at 100 ns with C2 plus the load (120 fF, ideal) on `out` | Vsg = V(out) − V(hold), with gm and current from the follower's PSP instance. Slew between 0.2 and 0.6 V of the rise. Time constant from the tail, as the time from 2 mV to 0.2 mV of error over ln 10. Settling from the step to the last time the error is above 0.2 mV, against the output at 1.1 us. |
| Paper's Ron·C | tt, at the worst input `slate paper` names | as Ron·C on the paper's cell | as Ron·C |
| Paper's settling | tt | `in` steps from 0.9 to 2.4 V and back on the paper's cell | the part of each step still to go 10 Ron·C after it (half the paper's 20 Ron·C period), with Ron·C from `slate paper`, printed beside e⁻¹⁰ |
| Stage-2 injection and absorption | every corner, signal at 1.25, 1.65 and 2.05 V, reference at n = 2 and 4 | the follower-driven bench without and with the dummy | the step as for the stage-2 pedestal, on each hold node at once. Each node is read less its value at the operating point |
| Differential stage-2 step | every corner, n = 1, 2 and 4, without and with the dummy | the same runs | signal step at -400 mV and +400 mV minus the reference step at n, kept in mV |
| Start-up | tt, n = 4 | the start-up deck | every output 20 ns after `sel[7]` has fallen in each frame. The frames are counted until every output stays within 1 mV of its value in the last frame, and the run fails when any output still moves by more than 0.1 mV in its last frame. The rise of the reference output of channel 0 from the second frame to the third is compared with the equations' rise per transfer |

After the runs the equations are evaluated with `slate equations --json --corner C`. At tt, ss_cold and ss_hot they get `--follower-current-na` with the follower current of the bench's `.op` and `--load-ff 140`, and the comparison refuses an answer that does not carry both back.

The stage-2 terms are predicted by `slate equations` at the follower current that the driven bench's `.op` gives at that corner. The stage-2 noise of a side at n is predicted with `--follower-current-na` at n times the current of its own deck's `.op`, so that the side at n carries the bench's current, and the comparison refuses an answer that does not carry it back. The split fractions of `data/stage2_split.toml` are measured at tt at 1.65 V for each n, so those six points are the fitting points. They are printed with a ratio of 1 and not compared. A test checks that the fractions of this run match the committed file.

The stage-1 pedestal at 2.05 V is also run and printed, but not compared, because the equation crosses zero near the top of the span (finding R5). The acquisition time of `slate equations` and its Ron·C at 0.9 and 2.4 V are not compared here.

The noise integral stops at 10 GHz, about a hundred times above the switch's pole. Above about 100 GHz the kit's models give the hold node a noise density that no longer falls, so an integral without a top would not converge.

The droop of the reverse pair is a few microvolts over 16 us. When the deck was written, runs of it with maximum steps from 10 ns to 1 us read values up to 15 % apart. That is well inside the factor of 2 it is held to, and the `.op` leakage is compared as well.

### Tolerances

A ratio is simulated over predicted, and it passes when it is positive and within the tolerance either way. Ron·C, pedestal, leakage and droop must land within a factor of 2, as the plan requires ("slate-sampler architecture", Equations). For the other figures we chose a tolerance from what the equation leaves out, each tight enough to catch a factor of 2 or a swapped sign.

| Figure | Tolerance | Reason |
| --- | --- | --- |
| kT/C | 1.1 | The equation takes C1 and the switch junctions. The simulation adds the follower's gate and the MIM's edge, and the follower's channel noise through its gate, a few per cent in all. A factor of 2 in C moves the noise by 1.41. |
| stage-2 noise | 1.15 | The equation leaves out the capacitance of the follower output and the master's noise on `vbp`, and takes γ·n of strong inversion for both the follower and the load. A factor of 2 in their part of the noise moves the result by about 1.37. |
| follower Vsg | 1.2 | EKV interpolation on the tabulated threshold |
| follower gm | 1.5 | EKV in moderate inversion, where it is least exact |
| follower slew | 1.25 | The equation leaves out the output node's own capacitance, the follower's n-well and the load's drain. |
| follower time constant | 1.5 | gm and that capacitance together |
| follower settling | 1.25 | mostly slewing |
| stage-2 injection and absorption | 1.5, either way | The split fractions are measured at tt at mid-span. Elsewhere the follower's gm, the edge and the threshold move them, and gm alone moves by about 20 % over the corners. |
| start-up rise per transfer | 1.5 | The equation leaves out the follower output's own capacitance and the load's output conductance, which raises its current when the output is low. |
| start-up frames | one frame | At six frames a factor of 2 is three frames away. |

For each figure `data/accuracy.toml` gives the worst ratio, the one at which the equation is most optimistic, and the least margin the sizer must keep for it. A higher ratio is worse for most figures. For gm, slew and the start-up rise the simulated value falling short of the prediction is what hurts. For the stage-2 injection and absorption either direction can hurt, because their difference is what remains, so the ratio farthest from 1 either way is the worst.

With the dummy, the net stage-2 step is a small difference of two large charges, and a ratio on it means nothing. The differential step at -400 mV and +400 mV is therefore kept as a simulated figure in millivolts at every corner and n in `[[stage2_differential]]`, with the equations' value beside it, and `[[stage2_budget]]` gives the largest over every corner at each n. The sizer budgets that figure.

A point outside its tolerance stays a test. It is marked as a known miss in `tests/python/test_equations.py` (a strict xfail, which fails once the point is met), with a reason that is its row `miss:equations:KEY` in `signoff/pending`. A test checks that each known miss has its row and each such row its known miss.

### Own checks

`tests/python/test_compare_checks.py` runs every measurement unchanged on a circuit of ideal elements whose answer a hand calculation gives, and reads the follower's bias a second way on the real cell.

| Measurement | Check circuit | Expected |
| --- | --- | --- |
| time constant | 20 kΩ and 200 fF | 4.00 ns within 1 % |
| hold step | 200 fF coupled by 2 fF to `sel` and 1 fF to `selb` | −3.3 V × 1 fF / 203 fF = −16.26 mV within 1 %, which fails on a swapped edge, an inverted sense or a read at the 50 % point |
| leakage | a 100 fA sink on a held node | +100 fA within 1 % |
| droop | an ideal switch onto 200 fF with a 100 fA sink | +0.008 mV within 2 % |
| kT/C | 10 kΩ and 200 fF at 27 C | 143.9 uV within 1 % |
| stage-2 noise | a source of 100 kΩ with 10 fF on its output and a 25 kΩ switch onto 100 fF, once with the source noisy and once noiseless | kT/C of 100 fF, 203.6 uV, and with the noiseless source the switch's share a / (1 + a) of it, a = 25/100 + 10/100, 103.7 uV, each within 1 % |
| follower | a follower of ideal elements that cuts off beyond I/gm of error, 560 nA, 8 uS, 140 fF | Vsg 0.7 V, 4 V/us, 17.5 ns and 285.0 ns within 2 % |
| follower bias | the cell with `out` held near its bias point | current within 0.5 % of the `vss` supply current, gm within 2 % of a ±1 mV finite difference |
| settling | 1 kΩ and 1 pF, 1.5 V steps up and down | e⁻¹⁰ within 3 % |
| stage-2 steps | 200 fF coupled by 1 fF to `xferb`, and another with 2 fF more to `xfer` | +3.3 V × 1/201 and 3.3 V × (1 − 2)/203 within 1 %, which fails on a swapped edge or sense |
| start-up frames | an ideal switch closing onto 2.4 V through 100 kΩ and 4 pF for each 400 ns select | 8 frames to 1 mV, as ceil(ln(2.4 V / 1 mV)), and a rise of 2.4 V (e⁻² − e⁻³) from the second frame to the third within 2 % |

The same file tests the ratio limits just past and just inside a factor of 2, and the stage-2 noise's factor of 1.15, in both directions, the worst ratio with its values in both orders, and a missing, garbled, failed or empty ngspice output, each of which must raise. For the stage-2 noise it also reads a run whose noise analysis aborted, a run without its figure and a garbled figure, and equations without the side asked for, with it twice or with a noise that is not a number, each of which must raise. `tests/python/test_stage2_checks.py` does the same for the stage-2 terms at a factor of 1.5 and for a negative ratio. It also covers the frame count just either side of 1 mV and over outputs in both orders, the budget's largest step in both orders, the split fractions against a hand calculation and outside 0 to 1, and a missing or garbled measurement of the driven bench and a garbled split file, each of which must raise.

`tests/python/test_sizing_check.py` runs the sizing check's measurements unchanged on circuits of ideal switches, resistors, capacitors and followers against hand calculations, and tests its tolerances just past and just inside, the floor just either side of 1 %, the worst over channels and directions in both orders, and a missing or garbled figure, JSON or accuracy file, each of which must raise. It also checks that another sizing is netlisted from its own file and checked into a file named after it, and that a sizing `slate` cannot read stops the check.

`tests/python/test_noise_study.py` reads a curve of three steps, keeps the least noise at one current in either order, drops a higher current that is no quieter, refuses a missing, garbled or incomplete curve and a supply that is not a positive number, draws the same file twice, and fails when `doc/noise_study.svg` is not what the committed curve draws.

## Array benches

Every array bench is a Python command in `benches/array/` that signoff runs once for each corner on the extracted `sampler_array`, with the corner's models in `$SIGNOFF_HEADER` and the netlist in `$SIGNOFF_NETLIST`. `benches/array/harness.py` holds what they share: the stimulus, the deck, the run in its own folder under `$SIGNOFF_DIR` and the spicelib reader. A run fails when ngspice exits with an error, prints "Timestep too small" or "no simulations run", falls back on source stepping, or writes no raw file. Every bench states its initial state in its decks' titles and checks at t = 0 that each preset took.

### Simulator settings

Every deck of an array bench runs at the settings of `SIMULATION` in `benches/array/harness.py`: reltol 1e-5, vntol 1 uV, gear integration and a maximum step of 1.9 ns. The convergence study below chose them. `tests/python/test_array_bench.py` runs every bench of `signoff/sampler.toml` on its ideal array and fails when a deck it writes lacks the settings, and also when they differ from those that `data/convergence.toml` records as converged.

The step lies off the stimulus's 5 ns grid. At 2 ns the time points fell on that grid, a run of whole steps ended about 2e-19 s short of a select's rise, and ngspice stopped with "Timestep too small" at ss_hot, ff_cold, ff_hot and fs_hot. Each bench takes `--reltol`, `--vntol`, `--method` and `--max-step-ns` for the study. signoff passes no argument, so a run at other settings is the module run from the command line with the `SIGNOFF_*` variables of a signoff run.

### Transfer bench

```
signoff sim signoff/sampler.toml transfer --corner tt --samples 0
```

signoff runs `python -m benches.array.transfer` at each corner on the extracted `sampler_array` (`doc/benches.rst`, Transfer bench). Without `--samples 0` it also runs the 40 mismatch samples of the `pedestal_mismatch` and `inl_mismatch` rows, eight at a time. The bench makes two ngspice runs in `$SIGNOFF_DIR`.

| Run | Deck | Gives |
| --- | --- | --- |
| `transfer_preset` | every select high, `vin` at 1.25 V, 10 ns | the operating point of `h1s`, `h1r`, `f1s` and `f1r` of every channel |
| `transfer` | five frames, from that operating point: `h1s[k]` and `h1r[k]` held by `.ic` at their own values, `outs[k]` and `outr[k]` at `f1s[k]` and `f1r[k]` | the figures |

The stage-1 hold nodes are preset as well as stage 2 because, with every select low and only stage 2 held, ngspice found no operating point for the extracted array at tt. It fell back to ramping the sources, which drops every `.ic`, and stage 2 started near 0.1 V. The bench therefore checks that every preset node starts within 1 mV of its `.ic`, and fails otherwise.

The frames carry, in mV from 1.65 V, +400 on every channel, -400 on every channel, +400 on channels 0 to 6 with -400 on channel 7, -400 on channels 0 to 6 with +400 on channel 7, and the interior levels -350, -250, -150, -50, +150, +250 and +350 on channels 0 to 6 with +50 on channel 7. Every figure is the largest magnitude over its samples, as the limits read it.

| Figure | Read as |
| --- | --- |
| `pedestal_mv` | held `outs - outr`, 20 ns after `sel[7]` has fallen, less `f1s - f1r` where `sel[k]` starts to fall, over all 40 samples |
| `inl_mv` | each channel's held interior `outs - outr` less the line through its own held values at -400 mV and +400 mV |
| `crosstalk_mv` | held `outs - outr` of channels 0 to 6 in the third frame less the first, and in the fourth less the second, over the 14 differences |
| `transfer_settle_mv` | `outs` where `sel[7]` starts to fall less `f1s` 290 ns after `sel[7]` has fallen, 5 ns before `vin` leaves the frame's last level, over the 35 samples of channels 0 to 6 |
| `offset_spread_mv` | the largest less the smallest of each channel's line at mid-span |

`inl_mv` and `offset_spread_mv` read the first, second and last frames. `doc/benches.rst` says why the mixed frames are ordered as they are and why `f1s` is read before `vin` moves.


`tests/python/test_transfer.py` runs both decks on `tests/cases/transfer_ideal_array.spice`, ideal switches, capacitors and voltage-controlled sources whose header gives each figure as a hand calculation. A stage-2 step of +10 mV on every `outs` and a stage-1 step of +5 mV on every `h1r` arrive only after their switches have opened, so channels 0 to 6 read a pedestal of 5 mV and channel 7, whose stage 2 opens before its stage-1 step, 10 mV. Channel 2's stage 2 tracks 1.5 mV short of `f1s`, channel 3's follower bows by -3.15 mV at its interior level, and channel 5's follower is 3 mV low. The signed figure of every sample is checked within 5 uV, and the printed figures are 10, 3.15, 0, 1.5 and 8 mV. The same array with 2 fF from `vin` onto `h1s[4]` gives channel 4 a cross-talk of 0.8 V x 2 fF / 1002 fF = 1.597 mV, up at the low end and down at the high end, and the other channels none. The file also tests each figure just past and just inside its limit in `signoff/sampler.limits.toml` or in the project's own rows of `signoff/sampler.toml`, the worst sample first and last, the worst cross-talk at either end, a bow of -2.75 mV set in the samples, frames that do not differ in channel 7 alone, the instant at which each node is read, and a preset that did not take. A missing trace (`tests/cases/transfer_missing_trace.raw`), a garbled value (`transfer_garbled.raw`), a run that stops short and a netlist without `f1r[5]` each fail.

#### Offsets by stage

```
python -m benches.array.offset parts build/signoff/sampler.sim.transfer/spec/transfer/tt
python -m benches.array.offset run build/signoff/sampler.sim.transfer/spec/transfer/tt --to build/offset/end_cell \
    --tie 'f1s[7]:sel[7],selb[7]:1:0' --tie 'outs[7],outr[7]:sel[7],selb[7]:1:0'
```

`parts` reads the two runs that the transfer bench left in a folder and prints each channel's offset at mid-span with its two parts. The stage-1 part is the line through `f1s - f1r` at the channel's own read instants, less the input. The stage-2 part is the rest, held `outs - outr` less that, so for channels 0 to 6 it also carries the stage-1 hold step, which reaches stage 2 whole, while channel 7's stage 2 opens on the same edge as its stage 1.

`run` takes the models and the extracted netlist that `signoff sim` left in a corner's folder, writes a copy of the netlist into `--to`, runs the transfer bench's decks on it there and prints the same table. Each `--tie KEPT:CUT[:SHARE[:CHANNEL]]` moves the capacitors between the nets of the two groups to `vss` at the end of the first group, so that those nets keep their load and lose the coupling. SHARE moves only that fraction, and CHANNEL moves only what each capacitor has above the one from the like-named net of that channel to the same net. `--reltol` and `--max-step-ns` set those two settings.

`tests/python/test_offset.py` splits samples with a stage-1 offset and a stage-2 step given per channel, and runs both commands on `tests/cases/transfer_ideal_array.spice`, where channel 7's stage-2 part is the 10 mV of the outputs' step and the other channels' 5 mV, the stage-1 step of `h1r` taken off. Tying channel 0's step source to `vss` leaves its stage-2 part at -5 mV, and half of it at 0 mV. It also tests the share and channel just inside and past their limits, the excess over a smaller and over a larger capacitor, and a missing net, a tie that meets no capacitor, two ties on one capacitor, a garbled tie or capacitor line, a folder without runs and a garbled raw file, each of which fails.

### Supply bench

```
signoff sim signoff/sampler.toml supply --corner tt --samples 0
```

`python -m benches.array.supply` takes the transfer bench's preset, then runs the first frame of the transfer stimulus from the same initial state. `current_ua` is minus the mean of `i(vdd)` over the frame, 0 to 8 us, by the trapezoidal rule over the run's own points, since ngspice gives the current into the source's positive terminal. The run ends 20 ns after the frame so that the window lies inside it. The current includes the 200 nA that the bias tap passes to `ibias`.

`tests/python/test_supply.py` runs the bench on `tests/cases/supply_ideal_array.spice`, which draws 3.3 uA through 1 MΩ, the bench's 200 nA through the bias resistor, and 100 uA × v(`sel[7]`) / v(`vdd`), a mean of 5 uA over the frame: 8.5 uA in all, checked within 0.5 %, which fails on a swapped sign, an instant read in place of the mean or a missing term. It also tests the mean of a ramp and of a 400 ns pulse, the current just past and just inside 12 uA, a window outside the run, a current that is not a number, a missing current (`tests/cases/supply_missing_current.raw`), a garbled value (`supply_garbled.raw`) and a preset that did not take.

### Start-up bench

```
signoff sim signoff/sampler.toml startup --corner tt,ss_cold
```

`benches/array/startup.py` is the `startup` bench of `signoff/sampler.toml`, the array bench of finding D4. The deck gives every hold node, `h1s[k]`, `h1r[k]`, `outs[k]` and `outr[k]`, an `.ic` of 0 V as its initial state, and holds `vin` at 1.65 V, the level of `vref`, for ten frames. Each output is read 20 ns after `sel[7]` has fallen in every frame. `frames` is the frame, counted from 1, from which every output stays within 1 mV of its value in the tenth frame, and `last_move_mv` is the largest move of an output from the ninth frame to the tenth. Ten frames are two past the limit of 8 of the project's row `startup_frames`.

The bench fails and prints no figure when an output still moves by more than 0.05 mV in the last frame, when a hold node does not start within 1 mV of 0 V, and on any failure of the runner. ngspice only warns of an `.ic` on a net that the netlist lacks and starts that net from the operating point, so the start is read from the waveforms rather than trusted to the deck.

Review D4 asks for the start-up at tt and ss_cold only. At the other corners the bench prints no figure, says so on its standard error and exits 0. `signoff sim` reports such a corner as a failed run, because the command never read `$SIGNOFF_NETLIST`.

When the bench was written, at ngspice's default tolerances, the outputs settled in 3 frames at tt and at ss_cold, against 3 and 4 from the equations (`doc/sizing.rst`). The slowest was `outr[7]`, 0.04 mV from its settled value in the third frame at tt and 0.59 mV at ss_cold, and no output moved by more than 2 nV in the last frame. At tt the maximum steps of 1.9 ns (`signoff sim`, 100 s), 1 ns and 0.5 ns all gave 3 frames, with the held outputs at 1 ns and 0.5 ns within 0.04 mV of each other from the third frame on.

`tests/python/test_startup.py` counts frames on held values just past and just inside 1 mV, on unequal outputs with the slowest first and last, and on an output that leaves the band and returns. Outputs still moving just over 0.05 mV in the last frame, held values that are not finite or too few, a hold node that starts charged, a missing trace, a garbled or cut-short raw file and a ramp that never settles each fail. The bench's deck runs once on `tests/cases/startup_ideal_array.spice`, in which ideal switches charge 120 fF for a signal and 280 fF for a reference to 1.65 V in the channel's select, and share that charge with 40 fF on the output, the bench's 20 fF included, while `sel[7]` is high. A signal output keeps 1/4 of its error in each frame and a reference output 1/8, so against the tenth frame the signal outputs are 1.65 V (4⁻⁵ − 4⁻¹⁰) = 1.610 mV away in frame 5 and 0.401 mV in frame 6, which gives 6 frames.

### Acquisition bench

```
signoff sim signoff/sampler.toml acquisition --corner tt
```

signoff runs `python -m benches.array.acquisition` at each corner on the extracted `sampler_array`. `h1s[k]` starts at 2.4 V on even channels and 0.9 V on odd ones. In the first frame `vin` takes the other end of the span in slot k, and in the second frame the first end again, so every channel makes one rising and one falling 1.5 V step within its own select, and each transfer on `sel[7]` moves every `outs[k]` by 1.5 V the same way. `vin` also steps at the start of every slot but the first of the second frame, so a hold node that tracks outside its select still meets a step in it. The same two frames then run again with every `h1s[k]` starting at 0.9 V, so that every channel steps the same way at once and all sixteen stage-2 nodes move together on each transfer. That pattern, `together`, runs in folders named `acquisition_together` and so on. Every node is read where its select starts to fall. A stage-1 node is read against `vin`. A stage-2 node, `outs[k]` or `outr[k]`, is read against its settled value, which is its value at the end of an otherwise equal run in which that `sel[7]` stays high for 4 us.

| Figure | Worst magnitude over |
| --- | --- |
| `error_mv` | both stages, every channel, both directions and both stage-2 nodes |
| `stage1_error_mv`, `stage2_error_mv` | the same within one stage |
| `stage1_error_mv_chK`, `stage2_error_mv_chK` | channel K of that stage |
| `stage2_unsettled` | a count, not a worst: the stage-2 nodes whose settled value still moved, below |

| Run | Deck | Gives |
| --- | --- | --- |
| `acquisition_preset` | `h1s[k]` at its preset and `h1r[k]` at `vref` by `.ic`, `outs` and `outr` at 1.65 V, 10 ns | `f1s[k]` and `f1r[k]` at the operating point |
| `acquisition_first_frame` | the same stage-1 presets, `outs[k]` and `outr[k]` at those outputs, the first frame alone with its `sel[7]` high for 4 us | stage 2 in the first transfer, and its settled value |
| `acquisition` | the same presets, both frames, the second `sel[7]` high for 4 us | every stage-1 sample, stage 2 in the second transfer, and its settled value |

Up to the instant where a select starts to fall, a run whose select stays high is the run with the 400 ns select, because nothing after the read instant enters the value. The long select keeps a point of its wave at that instant, so ngspice takes the same steps up to it. At ss_cold, a run with every select at 400 ns gave the same stage-2 values at both read instants within 1e-11 mV (scratch run on 74e79c7). A settled value that moved by more than 0.01 mV over the last 100 ns of its long select is counted in `stage2_unsettled` and named on the bench's error output, and the project's row `acquisition_settled` holds that count at zero. 0.01 mV is 1 % of the row, and three times what a held value at the droop row's limit moves in 100 ns. The bench reports such a node rather than refusing the run, so that a layout fault which leaves a channel floating, such as `strap_open`, still fails the acquisition row with a figure.

Stage 2 starts where a transfer of the presets would have left it, because channel 7 samples while stage 2 transfers, and its follower has to carry stage 2 across the span as in use.

Every stage-2 node of a transfer, `outr` included and rising or falling, reads within about 0.03 mV of the same error, so it is common to all sixteen followers and cancels in `outs - outr`. When `sel[7]` closes, each follower output jumps towards its held stage-2 value. The likely path onto the shared bias line `vbp` is each load's gate-drain capacitance, though no run has separated it from others. In a scratch run at tt with the alternating pattern, the bias line, read on `ibias`, stood 1.5 mV above its resting level at the read instant of the first transfer and came back over a few microseconds, and each follower's output moves with its load's current. With neighbours at opposite ends half of those jumps cancel, so the `together` pattern is the worse. In `signoff sim` of the bench of d72340c at every corner, the row read 0.705 mV at ff_cold to 0.893 mV at ss_cold, from the `together` pattern, against 0.447 to 0.549 mV from the alternating one alone in the signoff run of the stage-2 acquisition issue. Stage 1 read at most 0.0005 mV. The 1.5 V rises themselves settle well inside the select at 1 uA. With every channel together the bias line had not come back within 2 us at ss_hot, which is why the reference select is 4 us long. In scratch runs at ss_cold and ss_hot, 4 us and 8 us gave the same error within 0.003 mV.

Stage 2 is preset because, floating, it kept ngspice from finding an operating point, and the transient op it falls back on drops every `.ic`. The bench fails when a hold node starts more than 1 mV from its preset. The spice options of `signoff/sampler.toml` add `rshunt=1e15` to every run, as little as gmin gives a junction, because the select nets of a column whose strap is open have no DC path and leave the matrix singular. With `tests/faults/strap_open.patch` built into a copy of the project, `h1s[3]` read 367 mV at tt and 491 mV at ss_cold, `outs[3]` was counted as unsettled, and the other channels' stage-1 nodes read at most 0.0002 mV (`signoff sim` of the copy at those corners).


`tests/python/test_acquisition.py` runs the bench as signoff does on `tests/cases/acquisition_ideal_array.spice`. There an ideal 250 kΩ switch onto 200 fF + k × 20 fF tracks for 400 ns, so that channel k reads 1.5 V × exp(−400 ns / (50 + 5k) ns) after its first step, 0.503 mV on channel 0 and 13.56 mV on channel 7. The second step starts from what the first left. Stage 2 is an ideal switch on `sel[7]` and 100 kΩ from each follower onto 720 fF − k × 30 fF with the bench's load, 72 ns − k × 3 ns. Channels 0 to 6 follow a held follower output as one exponential, 5.797 mV on channel 0's first transfer. Channel 7's follower settles with its stage 1 meanwhile, which gives 1.5 V × (85 exp(−400/85) − 51 exp(−400/51)) / 34 = 33.02 mV on its first transfer. Every stage-1 and stage-2 sample is checked within 0.5 % with the sign of its step, every `outr` within 1 nV of its settled value, and the stage-2 presets against the ideal followers' shifts of 0.8 V and 0.9 V. The same netlist with 10 pF on `outs[3]` is counted as a transfer that has not settled. The `together` runs of the same netlist are checked against the same hand calculation with the sign of each channel's own step. The file also tests an error of each stage just past and just inside the limit of `signoff/sampler.limits.toml`, the worst stage, channel, direction and stage-2 node first and last, a settled value moving just over and just under 0.01 mV, the long select's wave, and the stimulus. A missing trace of either stage (`tests/cases/acquisition_missing_trace.raw`, `acquisition_missing_stage2_trace.raw`), a garbled or truncated raw file, a run that stops short, a preset that did not take and samples that do not pair each fail.

### Droop bench

```
signoff sim signoff/sampler.toml droop --corner tt
```

signoff runs `python -m benches.array.droop` at each corner on the extracted `sampler_array` (`doc/benches.rst`, Droop bench). The bench makes four ngspice runs in `$SIGNOFF_DIR`.

| Run | Deck | Gives |
| --- | --- | --- |
| `droop_low_preset`, `droop_high_preset` | every select high, `vin` at -400 mV or +400 mV, 10 ns | every hold node and follower output at the operating point, at each end of the span |
| `droop_leakage` | even channels load +400 mV and odd ones -400 mV, `sel[7]` transfers the frame, then every select stays low with `vin` at -400 mV | the excursion of every `h1s`, `h1r`, `outs` and `outr` |
| `droop_feedthrough` | every channel loads -400 mV and `sel[7]` transfers it, then `sel[0]` to `sel[6]` load +400 mV with `sel[7]` low and `vin` left there | the excursion of every `outs` and `outr` |

Each channel's hold nodes start at its own level of the first frame, taken from the preset run at that end: the stage-1 nodes at their own values and the stage-2 nodes at the follower outputs. Every node is seen at t = 0 to start within 1 mV of its preset. A node's window starts 100 ns after its switch opens, at the end of the falling edge of its select, or of `sel[7]` for stage 2, and lasts 16 us. Its excursion is the largest `abs(V(t) - V(start))` over the window, with both ends interpolated, so a disturbance that returns before the window ends still counts.

| Figure | Read as |
| --- | --- |
| `droop_mv` | the larger of `leakage_mv` and `feedthrough_mv` |
| `leakage_mv`, `leakage_channel` | the largest excursion of the first run, and its channel |
| `feedthrough_mv`, `feedthrough_channel` | the largest excursion of the second run, and its channel |

`droop_mv` is held to the 0.5 mV of the specification's droop row, and `feedthrough_mv` to the same limit by the project's row `droop_feedthrough`, which judges the `feedthrough_wire` fault while the droop row fails without it. The node of each worst goes to the standard error, for example `droop: leakage worst on h1s[6], 0.0452 mV; feedthrough worst on outs[6], 0.0134 mV` at tt in the signoff run of the stage-2 acquisition issue.

`tests/python/test_droop.py` runs the bench on `tests/cases/droop_ideal_array.spice`, ideal switches and followers whose header gives three figures as hand calculations. 50 pA leaves `h1s[2]`, which falls 50 pA × 16 us / 1 pF = 0.800 mV over its window. 10 pA leaves `outr[6]`, which falls 1.600 mV over 100 fF. A 0.5 fF capacitor joins `f1s[5]` to `outs[5]`, which steps by 0.8 V × 0.5 / 100.5 = 3.980 mV when `f1s[5]` rises in the second run. Each is checked within 0.5 %, and the bench prints 3.980 mV on channel 5 as `droop_mv`, 1.600 mV on channel 6 as `leakage_mv` and names both nodes. A window of the wrong length or the runs swapped would miss them, and a read of the end point alone fails the pulse below. The file also tests a ramp over the window, a pulse that returns before the window ends, a move before the window starts, a move within the last step, an excursion just either side of the 0.5 mV row, the worst node and the worse run in both orders, windows outside the run, and a node that is not held. A missing trace (`tests/cases/droop_missing_trace.raw`), a garbled value (`droop_garbled.raw`), a run too short for its windows and a netlist without the label `h1s[2]` each fail, and so does the ideal array's second run read with the preset of `outs[0]` 10 mV away from where the node started, with the preset message.

### Noise bench

```
signoff sim signoff/sampler.toml noise --samples 0
```

signoff runs `python -m benches.array.noise` at each corner on the extracted `sampler_array` (`doc/benches.rst`, Noise bench). The bench takes no transient. It writes two copies of the extracted netlist into `$SIGNOFF_DIR`, each with the inner nets that its run ties added to the ports of `sampler_array`, and makes two ngspice runs at each of 1.25, 1.65 and 2.05 V on `vin`, six in all.

| Run | Selects | Ties | Gives |
| --- | --- | --- | --- |
| `noise_stage1_L` | `sel[0]` high | `h1s` and `h1r` of channels 1 to 7 to `vin` and `vref`, every `outs` and `outr` to its `f1s` and `f1r` | the DC gain of `f1s[0]` and `f1r[0]` from `tf`, and the noise of `h1s[0]` and `h1r[0]` |
| `noise_stage2_L` | `sel[7]` high | `h1s` and `h1r` of channels 0 to 6 to `vin` and `vref` | the noise of `outs[0]` and `outr[0]` |

Each tie is a 1 GOhm resistor with `noisy=0`, which sets the operating point of a held node without adding noise. Every noise is printed twice, over 10 kHz to 10 GHz and over 1 kHz to 100 GHz, at 20 points a decade. A run fails when a figure is missing or garbled, when ngspice prints an error or a failed step of its operating point, when a noise is not above zero or falls as the span widens, which a negative density in a device model would give, and when a gain lies outside 0.5 to 1.5.

| Figure | Read as |
| --- | --- |
| `output_uvrms` | the root of the summed variances of the four parts below, worst over the three levels |
| `stage1_signal_uvrms`, `stage1_reference_uvrms` | the noise of `h1s[0]` and `h1r[0]` times the gain of its follower |
| `stage2_signal_uvrms`, `stage2_reference_uvrms` | the noise of `outs[0]` and `outr[0]` |
| `span_low_khz`, `span_high_ghz` | the span, 10 kHz to 10 GHz |
| `widened_percent` | the growth of `output_uvrms` over the wider span, worst over the levels |

The parts are those of the worst level, and each level's figures go to the standard error. `--channel K` runs channel K of 0 to 6, and `--points-per-decade` and `--vntol` serve the convergence check of `doc/benches.rst`. The project's row `noise_span` holds `widened_percent` below 1 %.

`tests/python/test_noise.py` runs the bench on `tests/cases/noise_ideal_array.spice`, switches that are noiseless conductances in series with 100 kOhm resistors, ideal followers with gains of 0.95 and 0.9, and capacitors of 200 and 250 fF at stage 1 and 80 and 60 fF at stage 2. Every part is kT/C, as the file's header works out, and each is checked within 0.2 %, which a part taken at the wrong node, through the wrong gain or with stage 1 still tracking in the stage-2 run would miss. The file also tests the output just past and just inside the 300 uVrms stretch row, `widened_percent` either side of the 1 % row, the worst level and the largest widening in both orders, the copy of the netlist and the ties of each run. A garbled or missing integral, a missing gain, an error line, a wider span with less noise, zero noise, a gain that is no follower's and a netlist without `f1r[5]` each fail.

#### Noise check

```
make noise-check
```

This runs the noise bench at tt through `signoff sim`, and then `python -m benches.array.noise_check` on the folder it leaves, which runs the bench again on the same header and extraction and writes `data/noise_check.toml`. At 1.65 V it sets the noise of `h1s[0]` against kT/C1 at 27 C, with C1 the sum of every `cap_cmim` on the node, at the kit's `cap_carea` of the typical corner and the `CJSW` of `cmim_core`, and every capacitor of the extraction that touches the node. It must lie within 10 %. The stage-2 parts are set against `noise_parts` of `slate size --evaluate data/sizing.toml --json` at tt, and must lie between 1/tolerance of `noise_stage2` in `data/accuracy.toml` and `margin.noise` of `data/sizer.toml` times the prediction. A point outside is written with `within = false` and is a `miss:noise_check:` row of `signoff/pending`, which `tests/python/test_noise_check.py` keeps in step with the record. The same file tests the capacitance of a known node (`tests/cases/noise_check_hold.spice`), kT/C at 300 fF, each bound just past and just inside, both stage-2 sides in both orders, and a garbled card, model file, prediction or bound, and a folder without the extraction, each of which fails.

### Convergence study

```
make convergence
```

This runs `signoff sim` of the supply bench at tt, ff_hot and ss_cold for the models and the extracted netlist of each corner, then `python -m benches.array.convergence`. Every array bench runs at the settings of `SIMULATION` and again with one of them tightened (reltol and vntol divided by ten, the other integration method, half the step), at tt and ff_hot, and the start-up bench at tt and ss_cold. A sixth run at ngspice's defaults with the old 1.9 ns step gives the timing and what the old settings read. Each run is in its own folder, `build/convergence/POINT/CORNER/BENCH/`, which keeps its figures in `figures.json`, and `--reuse` reads those instead of simulating again. `--workers` sets how many ngspice runs go at once, one thread each.

A figure holds when the tightened run moves it by at most 0.02 mV, 2 % of a current or 0.1 frame. A channel number is not judged. The study writes every figure, its timing and the largest move to `data/convergence.toml`, and the table of `doc/benches.rst` to `doc/convergence_table.rst`. It exits 1 when a figure moved by more than that. A failed run or an unknown figure stops it before it writes either file, and the figures kept so far stay for `--reuse`.

`tests/python/test_convergence.py` tests each tolerance just past and just inside, the largest share of its tolerance in both orders, the points, the record read back, kept figures at other settings, and a missing run, a missing figure, a figure that is not a number, a missing header, garbled kept figures and a table without a run, each of which must fail.
