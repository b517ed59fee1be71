# adasize

adasize is a Tcl sizing tool for small-area compensated amplifiers on SKY130. It reads a specification as a Tcl dict, sizes a block from gm/ID and intrinsic-gain tables that it builds from ngspice DC sweeps, and writes the sized SPICE subcircuit, the Magic Tcl that draws the block and the LEF that Magic writes. The benches are plain ngspice decks, and every binding figure is measured on the extracted layout at nine corners by `signoff`.

The first block is the reference two-stage Miller OTA `miller_ota` (NMOS input pair, PMOS mirror, PMOS common-source output, C_c on cap_mim_m3_1 with a res_xhigh_po nulling resistor). Its datasheet, `doc/miller_ota_datasheet.rst`, compares every predicted figure with ngspice on the schematic at nine corners and gives the worst case after extraction. The central block `cmult_ota` is the same OTA compensated by a direct MiM capacitor C_m (26 um square, 1.37 pF) with its nulling resistor, in parallel with `cap_multiplier`, a cascoded Gm-based capacitance multiplier whose C_p is the least MiM square of 2 um (9 fF). With the multiplier's `out` in the node-X load of the kfactor bench (R_X in parallel with C_X, from the sizing's operating point), K is about 110 to 170 over the tuning range, and the sizing holds C_p (1 + K) of that K under 0.4 C_L. The bound is the sizing's rule on the loaded K. It does not limit the capacitance that the OTA's loop sees, which is larger, because the Miller loop holds node X at an impedance far below R_X. The output stage sinks I_2 = 9.5 uA in 19 units of M6, driven by 9 units of M5, a current that the sizing chooses for the phase margin and the closed-loop peak within the supply row, with the parasitics of the block's own drawing. A catch of node G holds the multiplier's diode on the rising edge, where C_p would otherwise cut its sense branch off. The block is drawn whole and measured after extraction at nine corners (loop, step, supply, kfactor, psrr and startup benches), at the greatest tuning current at ss -40 C and ff 125 C, and on mismatch samples (offset, kfactor and loop benches). Every bench of both OTAs holds `vinp` at 0.9 V, and the startup bench ramps it there with the supply. The loop, offset, psrr, supply and startup benches close unity feedback. The step bench, which measures the slew, settling and dip rows, holds the OTA in inverting unity gain with two 1 MOhm resistors, as the ramp integrator will hold it. The output steps from 0.4 V to 1.4 V and back, and `vinn` returns to 0.9 V as it settles. The step is not taken in a follower, because the input window of the NMOS pair cannot hold a 1 V step. The slew-model study, `doc/slew_study.rst`, compares the slew that the tool predicts for each edge with the step bench over a sweep of I_2 and C_c (C_m) in both blocks. The ramp integrator of a 10-bit single-slope ADC follows after it. What is not built yet, and every prediction that misses its measurement by more than 25 %, stands in `signoff/pending`.

## 1. Set-up

Two commands:

```
make          # size, benches, layout and datasheet of the default spec (specs/miller_ota.tcl), committed views updated
make test     # unit tests, rebuild of every netlist and layout from source, signoff run and datasheet check of each configuration
make study    # slew-model study over every point of both blocks, outside CI; writes doc/slew_study.rst
```

`make SPEC=specs/NAME.tcl` runs the flow on another spec. `make tables` rebuilds the device tables in `tests/cases/gmid/` (18 ngspice sweeps). The datasheet reads the sign-off report, so `make` runs `signoff run` on the installed views before it writes the datasheet.

A spec is a Tcl dict with the keys `supply`, `cload`, `iref`, `gain`, `pm`, `ugf`, `slew`, `idd` (the supply-current limit), `area`, `corners` and `vref`. The spec of `cmult_ota` adds `itune`, the tuning current sunk into its `itune` port (10 nA to 10 uA), and `itune_min` and `itune_max`, the range over which every row must hold (the reader refuses a spec unless `itune_min <= itune <= itune_max`). The central spec gives 0.45, 0.5 and 0.55 uA. The range is narrow because K under the node-X load of the kfactor bench follows the tuning current and must stay at least 100 at `itune_min` at 125 C, while the sizing's rule holds C_p (1 + K) of the same loaded K at `itune_max` and -40 C under 0.4 C_L with C_p already at the least MiM size. A spec that no sizing can meet stops `adasize size` with an error that names the row that cannot be met, and nothing is written.

## 2. Tools

| Tool | Use |
|---|---|
| tclsh 8.6, tcltest, tcllib | the tool and its unit tests (tcllib's json reads the sign-off report) |
| ngspice 45 | device tables and benches |
| Magic 8.3 | layout, GDS and LEF |
| netgen, KLayout | LVS and DRC, run by signoff |
| KLayout Python at `$PYTHON_EXE` | the project's guard-ring check |
| signoff | the project's sign-off, configured in `signoff/NAME.toml` |
| gnuplot | the plots of the slew-model study (`.ci/run` installs `gnuplot-nox`) |
| sky130A in `$PDK_ROOT` | models, Magic technology and device generators |

`signoff` is a tool that the project needs, and it is the project's sign-off. Only a last line of `SIGNOFF PASS` from `signoff run signoff/NAME.toml` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list. `.ci/run` fails with a message naming any of these tools that is missing.

## 3. Flow

Each step writes only its own folder. Generated files are committed beside their generator, and `signoff` compares each committed view with the one that CI has just built (`[[rebuilt]]`).

| Step | Command | Reads | Writes |
|---|---|---|---|
| Device tables | `adasize tables` | kit models | `tests/cases/gmid/DEVICE_CORNER.tsv` |
| Sizing | `adasize size SPEC -out build` | spec, tables, `blocks/*.spice`, for `cmult_ota` the parasitics reports `layout/CELL.parasitics` | `build/size/BLOCK.dict`, `build/netlists/CELL.spice` for each cell of the block |
| Layout | `adasize layout SPEC -out build` | sizes, `blocks/*.spice`, `layout/lib/*.tcl`, the floorplan of `layout/CELL.parasitics` | `build/layout/CELL.tcl`, `build/gds/CELL.gds`, `build/lef/CELL.lef`, `build/layout/CELL.areas` and `build/layout/CELL.parasitics` for each drawn cell |
| Parasitic loop | `make converge SPEC=specs/cmult_ota.tcl`, outside CI (`START=drawing` begins from the committed reports) | as the sizing and the layout | the sizing and layout outputs of the last round, each round's in `build/converge/round_N/`, and the committed views |
| Settling search | `make search`, outside CI | sizes, `layout/CELL.parasitics` | `specs/cmult_ota.point`, which the sizing reads, and `doc/settling_search.rst` |
| Step plot | `make plot`, outside CI, after `signoff run signoff/cmult_ota.toml` | `benches/cmult_ota/step.sp`, the extracted netlist in `build/signoff/cmult_ota/netlists/` | `doc/settling/step_ss_m40.svg` (`PLOT_CORNER`, `PLOT_ITUNE`) |
| Drawing alone | `adasize draw CELL ... -out build` | `layout/CELL.tcl` | as the layout step, from the committed script |
| Guard rings | `make rings` | `build/gds/*.gds` | a line for each ring and a verdict for each cell |
| Areas | `adasize areas -out build` | `build/layout/*.areas` | the compensation areas of both blocks, side by side |
| Benches | `adasize benches SPEC -out build` | spec, `lib/adasize/benches/*.sp` | `build/benches/BLOCK/*.sp` |
| Views | `make install` | `build/` | `netlists/`, `benches/`, `layout/`, `lef/` |
| Side by side | `adasize compare SPEC -out build` | sizes, `build/signoff/BLOCK/report.json` | a table of each sign-off row's worst figure beside the sizing's at the same corner |
| Sign-off | `signoff run signoff/BLOCK.toml` | views, `benches/BLOCK/*.sp` | `build/signoff/BLOCK/` |
| Datasheet | `adasize datasheet SPEC -out build -doc doc` | sizes, `build/benches/`, `build/signoff/BLOCK/report.json` | `doc/BLOCK_datasheet.rst`, run folders in `build/datasheet/BLOCK/` |
| Slew study | `adasize study slew SPEC -points full -out build` | sizes, the step bench template | `build/study/slew/BLOCK.csv`, run folders in `build/study/slew/BLOCK/POINT/` |
| Study report | `adasize study report -data doc/slew_study -doc doc` | `doc/slew_study/*.csv`, `signoff/pending` | `doc/slew_study.rst`, `doc/slew_study/rise.svg` and `fall.svg` |

The sizing of `cmult_ota` starts from the point that the settling search chose, `specs/cmult_ota.point`: the units of the tuning diode MKT1 (MKB1 has four times as many, so fewer units raise the sense and the tuning current together and K holds), the tail units of M7, the side of C_m, the sense units, and the sink units as the least count of its search for I_2. MKT2 and MKT5 copy a quarter of the tuning current into the cascode bias. The sizing checks itself in ngspice at every corner of the spec. It runs the operating point in unity feedback at the least, nominal and greatest tuning current (with twice the tuning current too), the tail current on each slewing edge with `vinp` at 0.9 V and node X held (`vinn` at 0.4 V for the rising edge and 1.4 V for the falling), and the multiplier's AC under the node-X load at the least, nominal, twice the nominal and greatest tuning current, with C_p and C_m measured with the corner's passives. The supply current is taken from those operating points, and a supply over the spec's `idd` at any corner and tuning current stops the sizing, because the bias branches copy the tuning current and a sum of nominal currents falls short. The sizing grows the sense units until K reaches 105 at `itune_min`, and stops when C_p (1 + K) at `itune_max` exceeds 0.4 C_L or the multiplier's bandwidth falls under 200 kHz. One slew rule for each edge must give at least 0.6 V/us at every corner: I_1/(C_m + C_p) on the rising edge and (I_1 - I_tune)/C_m on the falling edge, where the multiplier's pair sinks its tail I_tune from node X. It then runs the loop bench at `itune_min`, `itune` and `itune_max` with C_m held, searches the least number of sink units of M6 (I_2 = units x I_ref) whose least phase margin reaches the spec's 55 degrees plus an allowance, and adds sink units one at a time until the closed-loop peak is at most 0.8 dB at every corner and tuning current. C_m grows in 0.5 um steps only at the most sink units (28), because a larger C_m slows the rising edge. The allowance is 1.5 degrees on the parasitics reports, for what they leave out (0.44 degrees at ff 125 C on the block drawn with 18 units), and 18 degrees on the schematic, for what extraction takes. M5 keeps 9 units whatever I_2 is, because its gates are most of the node-X capacitance, which raises K at 100 kHz against the capacitive-feedback bound. It checks the UGF and runs the step bench at `itune_max`, which prints the settling time of each edge and the level of node G where the output passes 90 % of each edge. A slew under 1.1 times the spec row stops it. A settling time over 5 us stops it unless `signoff/pending` lists the miss as `adasize:sizing:cmult_ota:settling`, and it then prints a note. The least saturation margins, the supply current, the slew rules, the sink units tried with their margins, the peak, the settling time and the feedback bound are written to `build/size/cmult_ota.dict`.

`make search` runs the settling search outside CI, because one point costs up to about 640 core-seconds. Over a grid of 36 points (the units of MKT1 at 4, 3 and 2, the tail units at 3 and 4, the sink units at 17 and 19 and C_m at 23, 24.5 and 26 um) it sizes a copy of the last sizing with each point, raises its sense units until K reaches its target, and runs the sizing's checks on the committed parasitics reports. A point stops at its first failing check. Of the points that meet every row, the one that settles fastest is chosen, and with none, the fastest of those that miss only settling. The chosen point goes to `specs/cmult_ota.point` and the figures of every point, refused ones included, to `doc/settling_search.rst`. After a new point, `make converge SPEC=specs/cmult_ota.tcl START=drawing` draws and sizes the block again.

The layout writer draws a cell from its block description in `lib/adasize/layout.tcl`: the bus order of its nets, the order of the metal 3 trunks in the channel, and its device groups, each with its tap type, its place (the column left of the channel, or across the top of the cell) and its unit sequences (common centroid, interleaved, nested with a device kept in the middle, or listed). A packed group shares rows between short sequences, with a dummy between them, and a group aligned right stands against the channel so that the buses of its last units are short. `cmult_ota` is drawn flat, with the devices of `cap_multiplier` in groups of their own (the sense branch beside its replica, the copy of G, the multiplier's mirrors and bias), and `cap_multiplier` is drawn again on its own, because the kfactor and offset benches instantiate it alone. Both are drawn by the same procedures as `miller_ota`. `make rings` runs the project's guard-ring check, `lib/adasize/guard_rings.py` under the KLayout Python at `$PYTHON_EXE`, on every drawn cell: each transistor must lie inside a hole of a closed tap ring of its type, and each n+ ring inside its well.

The layout build also writes a parasitics report for each drawn cell, `CELL.parasitics`, which is committed beside the script and compared with the rebuilt one by its own `[[rebuilt]]` entry. While Magic draws the cell, the layout library records every conductor that it draws on a net (buses, trunks, stubs, the source and drain strips, ring metal and the plates of the MiM capacitors) and the drain and source areas and perimeters of one unit of each device, taken from the generated cell. `lib/adasize/wiring.tcl` turns the record into capacitance with the extraction values of the kit's Magic technology file (style ngspice): the area and fringe capacitance of each layer to the substrate, the sidewall coupling side/(gap + offset) of each edge to the nearest conductor in front of it within the 8 um halo, the fringe that such a neighbour leaves, (2/pi) atan(gap/H) with H the layer's height, and the overlap and edge capacitance where two layers cross. The report also holds the floorplan that the script was written with (the column width and the place of each group). `adasize layout` keeps that floorplan when the committed report exists, so that a change of size cannot re-wrap the groups; `-floorplan free` chooses it anew.

The sizing of `cmult_ota` runs every ngspice check on the sized netlists with the committed reports: each transistor line carries its unit's `ad`, `as`, `pd` and `ps`, and each net its wiring capacitance to ground and to its neighbours (a coupling between a net of the multiplier and one that `cap_multiplier` has no port for goes to ground on both sides). The block's own checks use the report of `cmult_ota`, which is drawn flat, and the multiplier's AC uses that of `cap_multiplier`, as the kfactor bench places it. `make converge SPEC=specs/cmult_ota.tcl` sizes the schematic, draws it, and sizes and draws again on the last drawing's reports until neither the devices nor the reports change, keeping the floorplan of the first round, and then installs the views. At its round limit it stops with an error that names the devices and nets that still change between the last two layouts, which stay in `build/converge/round_N/`. CI sizes once from the committed reports, and the `[[rebuilt]]` entries of the reports show that the committed point is the loop's fixed point.

The predictions come from the gm/ID tables and the equations of `lib/adasize/equations.tcl`, each cited there by document title and equation. The datasheet step runs the loop, step and supply benches and a C_c run on the schematic at every corner of the spec, one ngspice run for each bench and corner, as many at once as there are cores. A prediction more than 25 % from its measurement at any corner is a miss. The step writes the datasheet and then fails if a miss is not listed as `adasize:prediction:BLOCK:ROW` in `signoff/pending`, or if a listed miss is now met.

The slew study sizes a copy of the block at each point, with I_2 of 1 to 16 uA set by the sink units and C_c (C_m in the central block) of 0.1 to 4 pF, and for `cmult_ota` also at 0.25 to 2 times its tuning current. Each point has three ngspice runs at tt 27 C in its own folders: the operating point in unity feedback, the tail current on each edge with node X held, and the step bench. The prediction takes I_1 on each edge from that operating point. The reference's falling edge follows I_1/C_c where I_2 > (1 + C_L/C_c) I_1 and equation (24) of the slewing-model paper otherwise, and the central block is compared with both the multiplier paper's coded rule and the starved rule (I_1 - I_tune)/C_m. A gap over 25 % is a miss, and the command writes its data file and then fails on a miss that is not listed as `adasize:prediction:slew:BLOCK:POINT:EDGE` (with `:MODEL` for the central block) in `signoff/pending`, on a listed miss that is met, and on any point whose run failed. `make study` runs every point of both blocks, copies the data files to `doc/slew_study/` and writes the report from them.

## 4. Tests

`make test` runs the tcltest suites in `tests/` (`tclsh tests/all.tcl`), rebuilds every netlist, bench and layout into `build/`, runs the guard-ring check on every drawn cell, prints the compensation areas, runs six points of the slew study on the reference and rebuilds its report from the committed data into `build/doc/` (`make slew`), runs `signoff run` whole on each signed-off configuration, prints the sizing's figures of `cmult_ota` beside the signed-off ones (`make compare`), and rebuilds each datasheet into `build/doc/`. The datasheet and slew checks fail on an unlisted or a met miss, and when the rebuilt document differs from the committed one. The fault `slew_model` of `signoff/miller_ota.toml` runs the same six points on a copy whose negative edge keeps I_1/C_c where equation (24) applies. `.ci/run` installs what is missing, calls `make test`, prints `signoff/pending` and ends with a line `N passed, N failed`.

The run times below were taken on 2026-12-25 (2026-12-26 for commits 8435089, 9722e21, b132dd9, 1a94bc9 and 955b974) on a clean clone, with an empty HOME, each command held to two cores of an 8-core machine by `taskset -c 0,1`. The first two rows were timed before the central block was added, the next three in one `.ci/run` of commit c3064b5, the next three in one `.ci/run` of commit 56d4b38, which added the offset, psrr and startup benches and the mismatch rows of `cmult_ota`, and the next four in one `.ci/run` of commit 607aef7, whose sizing of `cmult_ota` runs the loop bench at both ends of the tuning range and the step bench at `itune_max` at every corner. During that run the other six cores carried a second `.ci/run` of the same commit. The next three rows come from one `.ci/run` of commit 8435089, the first to sign off `cmult_ota` after extraction, with seven fault entries. Some helper simulations ran on the other cores at the time. The last three rows come from one `.ci/run` of commit 9722e21, which added the six points of the slew study (`make slew`) and the fault `slew_model` of `signoff/miller_ota.toml`. A 22 s run of `make slew` on all eight cores overlapped its unit tests. The last four rows come from one `.ci/run` of commit b132dd9, which sizes the output stage of `cmult_ota` for the phase margin. It is the first run whose own ngspice jobs use both cores: before it `nproc` answered the `OMP_NUM_THREADS=1` that `.ci/run` exports, so the sizing, the slew study and the datasheet ran one job at a time. The row after them is the whole `.ci/run` of commit 1a94bc9, whose sizing of `cmult_ota` runs every check on the parasitics reports and runs the loop bench at the nominal tuning current as well. Its steps were not timed one by one. The last three rows come from one `.ci/run` of commit 955b974, the block at the settling search's point with the per-edge rows, while two other `.ci/run`s, of the same commit and then of commit c03fc3f, ran on the other six cores one after the other.

| Command | Commit | Time |
|---|---|---|
| `signoff run signoff/miller_ota.toml` alone | before the central block | 3 min 20 s |
| `.ci/run` | before the central block | 9 min 42 s |
| spec check of `signoff/miller_ota.toml` within `.ci/run` | c3064b5 | 3 min 11 s |
| spec and fault checks of `signoff/cmult_ota.toml` within `.ci/run` | c3064b5 | 4 min 50 s |
| `.ci/run` | c3064b5 | 22 min 18 s |
| spec check of `signoff/miller_ota.toml` within `.ci/run` | 56d4b38 | 2 min 44 s |
| spec and fault checks of `signoff/cmult_ota.toml` within `.ci/run` | 56d4b38 | 6 min 6 s |
| `.ci/run` | 56d4b38 | 22 min 14 s |
| sizing of `cmult_ota` within `make build` | 607aef7 | 9 min 27 s |
| spec check of `signoff/miller_ota.toml` within `.ci/run` | 607aef7 | 2 min 0 s |
| spec and fault checks of `signoff/cmult_ota.toml` within `.ci/run` | 607aef7 | 6 min 19 s |
| `.ci/run` | 607aef7 | 26 min 16 s |
| spec check of `signoff/miller_ota.toml` within `.ci/run` | 8435089 | 1 min 52 s |
| spec and fault checks of `signoff/cmult_ota.toml` within `.ci/run` | 8435089 | 9 min 18 s |
| `.ci/run` | 8435089 | 29 min 16 s |
| spec and fault checks of `signoff/miller_ota.toml` within `.ci/run` | 9722e21 | 4 min 41 s |
| spec and fault checks of `signoff/cmult_ota.toml` within `.ci/run` | 9722e21 | 10 min 5 s |
| `.ci/run` | 9722e21 | 34 min 45 s |
| sizing of `cmult_ota` within `make build` | b132dd9 | 7 min 0 s |
| spec and fault checks of `signoff/miller_ota.toml` within `.ci/run` | b132dd9 | 3 min 50 s |
| spec and fault checks of `signoff/cmult_ota.toml` within `.ci/run` | b132dd9 | 11 min 9 s |
| `.ci/run` | b132dd9 | 29 min 5 s |
| `.ci/run` | 1a94bc9 | 33 min 17 s |
| spec and fault checks of `signoff/miller_ota.toml` within `.ci/run` | 955b974 | 3 min 28 s |
| spec and fault checks of `signoff/cmult_ota.toml` within `.ci/run` | 955b974 | 9 min 36 s |
| `.ci/run` | 955b974 | 25 min 8 s |

`cmult_ota` ends with `SIGNOFF OPEN`. Its layout is clean in DRC and LVS and every row is measured after extraction. The phase margin (59.9 degrees at ff 125 C), the closed-loop peak (0.65 dB, 0.69 dB at `itune_max`) and the supply current (14.87 uA at `itune_max` at ff 125 C) are met, but settling (12.07 us, 12.26 us at `itune_max`, both at ss -40 C) and area (14,568 um2) are missed and stand in `signoff/pending` with their reasons. The rising edge sets the settling time at every corner (8.8 to 12.1 us, against 4.3 to 7.0 us on the falling edge), and the plot `doc/settling/step_ss_m40.svg` shows the step with node G. Settling is out of reach within the supply row after the settling search and three attempts after extraction, which the row lists as its `out_of_reach` records in `doc/settling/` (design review, findings Y2, P1 and P2). The block is sized at the search's point, with the tuning diode at 3 units (4/3 of the sense and tuning current), 4 tail units, 19 sink units and C_m of 26 um, and on the parasitics reports of its own drawing, which `make converge START=drawing` reached in 2 rounds. `make compare` prints the sizing's figures beside the signed-off ones at each row's worst corner. The stretch row `offset_systematic` of both blocks prints the offset without mismatch, with no limit. Its faults are run on copies whose patch changes the committed layout script, and are drawn again with `adasize draw`.

The compensation areas below were printed by `make areas` within the `.ci/run` of the commit that sized the output stage for the phase margin (18 sink units), and again unchanged within the `.ci/run` of commit 1a94bc9 (17 sink units and 23 sense units). Where a group holds devices of the multiplier and of the OTA (MK14 beside the input pair, MK13 beside the load), the multiplier takes the share of that group's ring that the outline area of its units gives it.

| Area (um2) | `miller_ota` | `cmult_ota` |
|---|---|---|
| C_c or C_m, MiM plate | 742.0 | 600.2 |
| C_c or C_m, drawn cell | 804.3 | 656.4 |
| R_z, drawn cell | 3.0 | 2.9 |
| C_p, drawn cell | | 9.3 |
| Multiplier devices, dummies and rings | | 7,275.7 |
| Compensation network | 807.4 | 7,944.2 |
| Block (Magic's bounding box) | 3,851.4 | 14,114.4 |

A test case that fails for a known reason carries the tcltest constraint `knownBug`, is counted as skipped, and stands as an `adasize:miss:` row in `signoff/pending`.
