# stave

stave builds Boost Logic cells for IHP SG13G2. A Boost gate is a dual-rail pseudo-nMOS logic stage
followed by a cross-coupled boost stage whose supply is the sinusoidal power clock pair PHI and PHI_B
("Boost Logic: A High Speed Energy Recovery Circuit Family", Section 2.2). The cells are drawn as
pitch-matched slices on one template so that they tile into a carry-save array multiplier, and every
view is rebuilt from source and signed off after extraction.

The cells built so far are boost_buf, its drive variant boost_buf_2, boost_pp, the adder cells
boost_xor2 and boost_maj3, the entry latch boost_s2d, and the slices without logic slice_tap, slice_end
and slice_clkstrap. The rest of the request (boost_xor3, the capture cell boost_d2s, the array, the routed
block, the signature proof and the sweep) is not built yet and stands as rows of `signoff/pending`.

## Set-up

The project needs the tools of the chip machine: ngspice 45, Magic, Netgen, KLayout, Yosys, OpenSTA
(`sta`), the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and the sign-off command `signoff`.
`signoff` is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. A run
that ends `SIGNOFF OPEN` has failed items, every one of them listed with its reason in
`signoff/pending`.

Python 3.11 is required. PDKMaster and c4m-pdk-ihpsg13g2 install from PyPI into the project's own
virtual environment.

```
make library    # the main job: rails, every cell through layout, extraction and characterisation, signoff run
make test       # the tests: the main job with pytest and the static multiplier's fmax; CI runs this
```

Both build the virtual environment first (`make setup`) and use every core unless `JOBS=N` is given.
`make library` measures the rails, builds every cell from source, extracts it with `signoff extract`,
characterises the extracted netlist and ends with a whole `signoff run signoff/stave.toml`. `make
test` does the same with the tests and the static multiplier's fmax before the sign-off run, and it is
the command that CI runs (`.ci/run`). Either fails when the sign-off run fails.

PDKMaster 0.12.1 and c4m-pdk-ihpsg13g2 0.1.3 install from PyPI as named. Extraction is Magic's, through
`signoff extract`, because the characterisation must simulate the very netlist that sign-off simulates;
klayout-pex is not used.

## Commands

The command is `.venv/bin/stave`, or `python -m stave` with the virtual environment active.

| command | what it does |
|---|---|
| `stave rails --corners typ,slow` | measures Vth of sg13_lv_nmos in ngspice and writes `build/rails/corners.toml` with the rails |
| `stave cell CELL [--corner typ] [--search]` | writes the schematic from the PDKMaster circuit, the slice layout and the LEF, and runs `signoff extract`; `--search` first searches every arrangement for the narrowest slice and records it in `stave/drawings.toml`; `--corner` then runs the swing deck that holds the cell's rows (about a minute) and prints its levels, which needs every other Boost gate extracted and is refused before anything is built when one is not |
| `stave char CELL --corners typ,slow [--full-grid]` | characterises the extracted netlist, writes Liberty per corner and the Verilog model, and prints the CPU time of its ngspice runs by kind; `--full-grid` searches every setup and hold table at all 5 by 5 points with every side value and writes `build/lib/grid/CELL.toml`, from which later runs drop data-slew points where the interpolation test allows (`doc/liberty.rst`) |
| `stave compare [--corners typ,slow]` | sets every Boost gate of the library against its kit cells (area, delay, energy at the floor and transistor count) from the built views, the kit's Liberty and netlist and its own ngspice runs, and writes `build/compare/kit_compare.md`, or the committed report with `--out reports/kit_compare.md` |
| `stave tile`, `stave block`, `stave sweep` | not built yet; each names its row of `signoff/pending` and exits with 1 |
| `python -m stave.chain CELL [--input A [--side B=1]] [--offset] [--fclk F \| --fmax START STEP STOP]` | the chain bench on the extracted netlists, on every input and side value at the floor of each corner unless told otherwise, naming the worst case; `--fmax` searches upwards in fixed steps |
| `python -m stave.sta CHAIN` | times a chain of Boost gates in OpenSTA with PHI and PHI_B as two clocks at the floor, with the pulse width of every PHI pin and the load of every output, and fails on a path that borrows time (`doc/sta.rst`) |
| `python -m stave.agreement [--corners typ,slow] [--fclk F] [--liberty DIR]` | times a chain of seven boost_pp in OpenSTA with the built Liberty and simulates it on the extracted cells, and says whether OpenSTA passes a chain that the cells fail (`doc/sta.rst`) |

Built files go under `build/`. Characterisation, the benches and `signoff` read the committed corner
file `signoff/corners.toml`, not the one that `stave rails` writes. `make views` copies the built views
and the corner file over the committed ones in `spice/`, `lef/`, `lib/`, `verilog/` and `signoff/`, and
the sign-off run checks that the committed views equal the rebuilt ones. `make grid` runs `stave char
--full-grid` on every gate, after a change of a cell or of the slew index; `make views` then copies the
full tables to `lib/grid/`, which `stave char` reads.

Every command checks its tools, the kit and its inputs before it writes anything, and a missing kit is
reported with the PDK_ROOT that was searched. A built file is written beside the old one and renamed
into place when it is complete. `stave cell` puts back the cell's previous schematic, layout, LEF and
extracted netlist when any step fails, so a failed build leaves the last good one. `stave char` reads
every line of the netlist before it simulates and refuses a value it cannot read with the file and line.
It writes the Liberty files and the Verilog model only after every corner has succeeded, and the
Verilog delays always come from the typ corner. A failure names the cell, the corner, the arc and the
run folder under `build/char/`. Characterisation prints each finished run with its count, and the
benches' fmax search prints each step. Ctrl-C cancels the queued ngspice runs, kills the running ones,
leaves the built views as they were and ends the command with exit status 130 and the one line
`stave: interrupted`. `stave cell` and `stave char` hold a lock on the cell (`build/lock/CELL.lock`), and
a second command on the same cell prints which command it is waiting for and starts when that one ends.

`STAVE_JOBS` sets the number of ngspice runs at once (default: every core that the process may run on,
as `nproc` counts them under `taskset`). `make JOBS=N` sets it for one run and wins over `STAVE_JOBS` in
the environment, and a JOBS that is no whole number above zero is refused before anything runs. A
corner named twice in `--corners` is refused. A Vth in the corner file outside 0.2 to 0.8 V, or one that
is no number, is refused with the file and the corner named. `make views` copies nothing unless every
view of every cell is built, and lists the missing ones. A cell of the request that is not built yet is
refused with its row of `signoff/pending`.

## Corners and rails

| corner | process | Vphi | temperature |
|---|---|---|---|
| typ | tt | 1.20 V | 25 °C |
| slow | ss | 1.08 V | 125 °C |

Vdd' and Vss' follow equations (2) and (3) of the Boost Logic report from the Vth that `stave rails`
measures at each corner. Vth is the threshold of sg13_lv_nmos (W = 1 um, L = 0.13 um) at Vds = 50 mV
and Vsb = 0, extrapolated linearly from the point of maximum gm to zero drain current, less Vds/2. This
is the threshold of the first-order model in which the report writes its equations. A second
simulation checks it: the tangent through two operating points 5 mV either side of the gm peak must
meet zero current within 3 mV of the measured Vth, or the run fails. The threshold at a constant
current of 100 nA x W/L and Vth at Vsb = Vss', which the tree and footer devices see, are printed for
information.

| corner | Vth | tangent check | Vdd' | Vss' | Vth at 100 nA x W/L | Vth at Vsb = Vss' |
|---|---|---|---|---|---|---|
| typ | 0.5476 V | -0.02 mV | 0.8738 V | 0.3262 V | 0.4532 V | 0.5862 V |
| slow | 0.5359 V | -0.01 mV | 0.8080 V | 0.2721 V | 0.4475 V | 0.5703 V |

The table is the output of `stave rails` on the sources of this commit. The first cells used the
constant-current threshold, whose rails lie about 0.1 V closer together.

The library's figures hold at these two corners, with VDDP and VSSP computed from the Vth of the die at
its own process and temperature. The slow corner is not the slowest condition: on an ss die at 25 °C and
1.08 V boost_maj3 fails at 350 MHz and boost_xor2 misses its chain rows at 475 MHz, and with the slow
corner's rails held there boost_buf, boost_pp, boost_xor2 and boost_maj3 fail.

## Sign-off

`signoff/stave.toml` configures the library (kind cells, kit ihp-sg13g2) and includes the
specification's part, `signoff/stave.limits.toml`, and the generated corner file,
`signoff/corners.toml`. VDDP and VSSP are `bias` supplies computed from the corner's Vth. The
committed views in `spice/`, `lef/`, `lib/`, `verilog/` and the corner file are compared with the ones
just built.

Every unmet item, and every cell, row and fault of the request that is not built yet, is a row of
`signoff/pending`, which CI prints first. A row whose reason starts with `tool:` marks a place where the
sign-off command cannot judge the design, with the project's own check named beside it.

## Own benches

| bench | deck | what it prints | bound |
|---|---|---|---|
| swing | `benches/swing.sp`, `benches/swing_adder.sp` | boost-phase output levels of each gate with FO4 load, as shares of Vphi | high at least 0.9, low at most 0.1 |
| window | `benches/window.sp`, `benches/window_adder.sp` | evaluation time of each gate as a share of the footer window | at most 1.0 |
| levels | `benches/levels.sp` | output levels of every pull-down network while PHI is low, as shares of Vphi | low at most 0.41, high at least 0.59 |
| chain | `python -m stave.chain CELL --input PIN --side S --signoff` | least high and greatest low output of six stages on the gate's heaviest array net of extracted cells at every PHI peak, as shares of Vphi, on the worst input and side value at 750 MHz (typ) and 475 MHz (slow) | high at least 0.9, low at most 0.1 |
| chain with offsets | the same with `--offset` | the same with 4 sigma offsets against each decision | the same |
| supply straps | `python -m stave.straps end` | resistance of each slice_end strap and its join to the rail over one row, and the largest drop of each supply over the 13 rows of the fast array at the stated row currents | at most 1 % of the supply |
| timing view | `python -m stave.agreement --signoff` | whether OpenSTA with the built Liberty passes the chain of seven boost_pp (setup, hold and pulse width) while its extracted cells miss the chain rows' bounds, at 1.25 GHz (typ) and 800 MHz (slow) | 0 |
| clock straps | `python -m stave.straps clock` | capacitance of the phi and phi_b straps of slice_clkstrap alone in R0 and mirrored, and their resistance over one row | within 2 % of each other; at most 1.5 ohm |

The adder cells have their own swing and window decks, so that the decks of the earlier cells keep their
time limits. boost_maj3 serves the single-stage array, so its chain rows hold it at the frequency that it
reaches with offsets (600 MHz typ, 350 MHz slow) in the `held_chain_maj3_*` rows, and its rows at the
floor are stretch rows.

The chain bench is a `command` of the sign-off run: `stave/chain.py` reads the header, the extracted
netlists of the gate and of the cells that load it (the bench's `cell` list) and the frequency that
`signoff` gives it, writes its own deck and prints the two figures. It reads every netlist line as
`stave char` does, refuses a frequency outside 10 MHz to 10 GHz, and prints the cause of an ngspice
failure from the log. Its loads, cases and offsets are described in `doc/cells.rst`. The chain of
boost_s2d starts at the kit flip-flop sg13g2_dfrbpq_1, which drives its static input, and goes on in
five stages of boost_pp (Entry chain in `doc/cells.rst`).

Each bench run has a time limit, `minutes` in `signoff/stave.toml`, set from a `signoff run --only
spec` on two cores (`taskset -c 0,1`) beside a clean-clone CI run of commit 94a4d07 on the same two
cores, with each run's time read by polling `ps`. One swing run took 171 to 180 s and one window run
209 to 216 s, so both limits are 8 minutes. A chain run took 22 s (boost_buf) to 83 s (boost_buf_2),
and a run with offsets, which is two ngspice runs, 47 to 142 s. A levels run takes a few seconds and
keeps its 1-minute limit. Every row passed in that run. The decks of the adder cells were timed on two
cores (`taskset -c 6,7`) beside a clean-clone CI run on the other six: one swing or window run of the
adder decks took 121 s, so their limits are 8 minutes. The chains on extracted loads (commit 0855f23)
were timed on two cores (`taskset -c 0,1`) shared with two more chains and with other runs on every
core: one run of boost_buf_2 took 252 s (93 s of CPU), its offset pair 456 s, and the offset pair of
boost_maj3, the largest netlist, 595 s (273 s of CPU), so the chain limits are 10 minutes and 15
minutes with offsets. The strap benches took 0.5 s (`end`) and 1.7 s (`clock`, two Magic extractions) on
two cores (`taskset -c 0,1`) beside a pytest run, so their limit is 1 minute. One run of the timing view
(OpenSTA and one ngspice run) took 13.5 s at typ and 12.5 s at slow on two cores (`taskset -c 0,1`,
`signoff sim`) beside other work, so its limit is 3 minutes.

The decks of the swing and window benches solve with KLU and save only the nets that they sample, where
this kept every figure within 0.2 % of Vphi (levels) or of the footer window (evaluation times) of the
former runs at a largest step of a two-hundredth of the period. Each deck was run both ways at typ and
slow on the extracted cells of the characterisation-budget change (`python -m stave.benches BENCH
--extracted build/extracted` on a copy of the deck):

| deck | largest step | largest move | CPU time of one run, former and now |
|---|---|---|---|
| swing | a fiftieth | 0.00095 of Vphi | 73 s and 22 s (typ) |
| window | a hundredth (a fiftieth moved 0.0031 of the window) | 0.0006 of the window | 77 s and 42 s (typ) |
| window_adder | a two-hundredth (a hundredth moved 0.0026 of the window at slow) | none | 109 s and 102 s (typ) |
| swing_adder | a two-hundredth, default solver | | unchanged; KLU alone moved the levels of boost_maj3 at slow by 0.011 of Vphi, where its swing row is marginal |

The time limits of these decks stay at 8 minutes, set from the slower former runs.

The stated fclk of the swing and window benches is 350 MHz at typ and at slow. `python -m stave.benches BENCH --fmax
START STEP STOP` searches upwards in fixed steps for the highest fclk at which a bench holds.

## Status

The whole `signoff run signoff/stave.toml` ends `SIGNOFF OPEN` in the clean-clone CI of commit 60d4e7f
(the strap slices), as it did at 404b972 (the characterisation-budget change). drc, abutment, lvs, pex,
lef, original, logic, liberty, rebuilt and faults pass for every cell, and 58 of the 72 spec items pass. The spec rows of boost_buf,
boost_pp and boost_xor2 pass at typ and slow, the chain rows at the floor included, except one window
row. The open items, each a row of `signoff/pending`, are:

| check | item | reason |
|---|---|---|
| routed | the routed block | the 4-bit array is not built yet |
| spec | the chain rows of boost_buf_2 | on the four boost_pp B inputs of the b operand it gives 0.819 of Vphi at slow, and with offsets 0.444 (typ) and 0.004 (slow); on two it holds, so the b operand is to be split (DR-32) |
| spec | the swing rows of boost_maj3 at slow | with FO4 load on its heaviest input it reaches 0.841 of Vphi |
| spec | the window rows of boost_xor2 and boost_maj3 at slow | 1.55 and 1.73 footer windows at 350 MHz with FO4 load |
| spec | the stretch rows of boost_maj3 at the floor | they print, and gate nothing; it holds 600 MHz (typ) and 350 MHz (slow), where its held rows pass (`open/chain:maj3_floor`, DR-27) |
| spec | the drop rows of slice_end | the bench must read the extracted netlist, which holds no resistance, so `tests/test_straps.py` runs it on the built GDS as the own check (a `tool:` row) |
| own | the drop along a row's rails | about 1.4 % of VSSP in the middle of a 250 um row at typ, an estimate for the place step (`open/array4:rail_drop`) |
| arcs | energy items | the check counts the fixed supplies only, not the power clocks, so its energy items cannot judge a Boost gate whether they pass or fail (a `tool:` row) |
| own | the characterisation budget | 76 to 87 core-minutes for the six cells against 45, and a two-core CI of 90 minutes against 60 (`open/ci:char_budget`, below) |
| own | the rule of the setup and hold searches | at the slowest PHI edge the trapezoidal rule puts one hold of boost_buf 99 ps before the gear rule (`open/char:constraint_rule`) |

Each gate's Liberty bounds its frequency with a `min_pulse_width` of PHI, taken with its inputs boosted
on the crossing that opens its window, and the timing view is held against the extracted cells by the
row `timing_view_pp` (`doc/liberty.rst`, Frequency limit, and `doc/sta.rst`). The sign-off `arcs`
check does not compare the pulse width, whose stimulus differs from its own (`[models] differs`), and
`tests/test_pulse.py` holds one point against a plain transient instead.

The arcs delay and slew items pass, but with `levels` on the outputs they accept a range of ngspice
values too wide to catch a factor of 2, which is the `tool:` row `open/tool:arcs_levels`. One data point
and one PHI point stand in for both (`tests/test_char.py`, `tests/test_clock_point.py`). The highest
frequency of each gate in the chain on its array net is in `doc/cells.rst`, and on the FO4 swing and
window benches in `reports/bench_fmax.md`. The six-stage chain of `tests/cases/sta_chain.toml` is timed
in OpenSTA at the floor with every latch-to-latch path passing (`reports/sta_chain.md`). The cells are
set against their kit equivalents in `reports/kit_compare.md`.

The fault of the request that this release can hold, the cut cross-coupled gate of boost_maj3, is a
`[[fault]]` of the sign-off run: `tests/faults/maj3_cut_gate.patch` cuts the gate of the boost pMOS at
Y from Y_N in `stave/circuits.py`. On A with B = 1 and C = 0 at 600 MHz (typ) the held chain row then
falls from 0.983 to 0.009 of Vphi, by a chain run on the patched cell in a copy of the project.

## CI budget

CI must end within 60 minutes on a machine with as few as two cores, where a run uses about 1.9 cores,
so the whole run is planned at 108 core-minutes; a run over 200 core-minutes does not land at all
(DR-29). Core-minutes are user plus system time from the `time` lines of `.ci/run`; set-up and the
static multiplier have no `time` line and are the rest of the run. Both runs below are clean clones
with an empty HOME, one after the other on the same eight-core machine. The eight-core run had the
machine to itself; the two-core run (`taskset -c 0,1`, so `JOBS=2`) shared it for about a minute with
`stave compare` and a few short tests on the other six cores. Earlier eight-core runs took 177
core-minutes (303d92b, the adder cells) and about 207 (377c931, the chain on extracted loads).

| step | plan, every cell and both arrays | two-core CI of 8d0979c, wall | two-core, core-minutes | eight-core CI of 404b972, wall | eight-core, core-minutes |
|---|---|---|---|---|---|
| set-up and static multiplier | 5, with the next row | 65 s | 1.0 | 47 s | 0.7 |
| rails, cells and extraction | | 77 s | 1.3 | 67 s | 1.3 |
| characterisation, six cells at typ and slow | 60 | 2,328 s | 75.9 | 768 s | 86.5 |
| pytest | 3 | 177 s | 2.9 | 197 s | 3.3 |
| sign-off run | 81 (40, benches 12, signatures 17, faults 12) | 2,730 s | 86.2 | 913 s | 87.8 |
| tile | 5 | not built | | not built | |
| whole run | 154 | 5,377 s | 167.3 | 1,991 s | 179.6 |

The clean-clone CI of 60d4e7f (slice_end and slice_clkstrap) ran on six cores (`taskset -c 2-7`)
beside chain runs on the other two. It took 2,280 s and 164.9 core-minutes: characterisation 76.2,
pytest 3.7 and the sign-off run 83.0. The two strap slices add a second of characterisation and a few
seconds of benches, and abutment, which now pairs eight row cells, took 150 s. boost_s2d adds 6.9 core-minutes of characterisation at
typ and slow (a run of `stave char` on four cores) and two chain commands, whose runs took about 130 s
each (one core beside a CI run), so about 13 more core-minutes in the sign-off run.

In the eight-core run the sign-off run's chain benches took about 58 core-minutes (ten commands at two
corners, 144 to 564 s each), its swing, window and levels decks about 15, and the checks themselves
(logic, arcs, abutment, faults and the rest) the other 15, read from the file times of the run folders.
In the two-core run the chain benches took about 60 core-minutes and the other decks about 16. The
two-core run took 90 minutes against the 60 planned, and 167 core-minutes: under the 200 at which it
would not land, over the 108 planned. 8d0979c differs from 404b972 only in the name of one variable.

Characterisation prints its CPU time by cell and kind; the measured levers and their figures are in
`doc/liberty.rst` (Cost). Characterisation of the six cells took 76 (two cores) and 87 (eight cores)
core-minutes in these runs, against the 45 that the characterisation-budget change was to reach: no setup or hold table can drop a data slew, because
every full table fails the interpolation test, and a side value drops out of 13 of the 40 tables of
boost_xor2 and boost_maj3, because the worst side value changes across the table. The PHI tables and
the transient tables cost about half of what they did, and the sign-off decks of swing and window less
(Own benches). This stays the row `open/ci:char_budget`.

Projection for the parts not built yet, at the rates measured here where a similar part exists and
from the plan's figures where none does:

| part | basis | core-minutes |
|---|---|---|
| boost_xor3 characterisation | three inputs with four side values each: about 720 setup and hold points a corner (boost_maj3: 560) on a larger netlist, PHI tables as boost_maj3 | about 68 |
| boost_ao21 characterisation | A with three side values, B and C with one: about 380 points a corner | about 33 |
| boost_d2s characterisation | one data input, as boost_s2d (6.9 measured) | about 7 |
| chain rows of the new gates and of the boost_ao21 nets | eight more chain commands at the measured 3 to 9 core-minutes each | about 40 |
| array4: tile, balance, array Liberty | the plan | 5 |
| signatures, two regions at two corners | the plan | 17 |
| faults: three more | the plan | 11 |
| whole run with every part | 165 to 180 measured here, about 20 for boost_s2d, and the rows above | about 365 to 380 |

The pulse-width tables of the timing view (DR-37) add 15.9 core-minutes of characterisation for the six
gates, and the bench `agreement_pp` about 0.5 core-minutes to the sign-off run (`doc/liberty.rst`, Cost).
No clean-clone CI with them has been timed on two cores.

The projection is about 3.4 to 3.5 times the planned 108 core-minutes and nearly twice the 200 at which a
two-core run does not land, so the plan's budget needs a design review before the next cells land;
`open/ci:char_budget` holds these figures.
