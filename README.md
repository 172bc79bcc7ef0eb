# cevtqa

cevtqa re-simulates the IHP sg13g2_stdcell library on its transistor netlists with ngspice and writes
Liberty corners from its own runs. Kit maintainers use it to see, arc by arc, where the shipped Liberty
corners are off and by how much, and to write corners that the kit lacks. Every number that cevtqa
writes comes from its own ngspice sessions; the shipped libraries are read for their headers, their
arc sets and their index grids only.

This release characterises sg13g2_inv_8, sg13g2_nand3_1, sg13g2_xnor2_1, sg13g2_a221oi_1,
sg13g2_mux4_1 and sg13g2_ebufn_4 at the six corners that the kit ships (typ_1p20V_25C, typ_1p50V_25C,
slow_1p08V_125C, slow_1p35V_125C, fast_1p32V_m40C and fast_1p65V_m40C), with every timing group of the
shipped corner, `when` groups and the three-state enable and disable groups included. The three-state output is indexed
by total net capacitance, as OpenSTA looks it up (doc/method.rst, Three-state outputs).
The other cells, corners and analyses are listed in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make qa` | builds cevtqa, characterises the sample cells at the corner, merges the corner's library, runs sign-off's reference check and writes the comparison report under `build/report` |
| `make test` | builds, runs the unit and integration tests, characterises the sample, rebuilds the sweep sample with its fits, runs the leakage sample and the fresh check of the committed fits, runs sign-off, writes the comparison report and prints `signoff/pending` |
| `make report` | writes the comparison report and copies it to `reports/` (run it after `make test`) |
| `make committed` | characterises sg13g2_a221oi_1 and sg13g2_mux4_1 and copies their cell files to `liberty/CORNER/cells` |
| `make full` | characterises the six cells at the five other shipped corners, commits each library under `liberty/CORNER`, runs sign-off and writes `reports/CORNER.md` |
| `make remake CORNER=C CELLS=...` | characterises some cells again and puts them in place of their groups in `liberty/C/cevtqa_C.lib` |
| `make sweep` | sweeps every arc of the six cells over supply and temperature at the three models sections, fits the delays and the leakage, runs the k-factor study and the fresh check, and writes `reports/supply_temperature.md`, `reports/delay_fits.csv` and `reports/leakage_fits.csv` |
| `make sweep-sample` | the sweep sample that `make test` rebuilds (inv_8 and nand3_1 A to Y at mos_tt, five temperatures, 1.20 V down to the floors) and its fits at -40, 25, 55 and 125 C |
| `make leakage-sample` | leakage of inv_8 and nand3_1 at mos_tt over temperature at 1.20 V and 0.90 V, fitted and judged |
| `make heldout` | points drawn from `reports/delay_fits.csv` with a fixed seed, simulated afresh and judged against the fits |

Both commands start with `tools/setup.sh qa` or `tools/setup.sh test`, which installs the missing Debian
packages with apt-get (as root) and stops when ngspice, signoff, sta, yosys or `$PDK_ROOT/ihp-sg13g2` is
missing. `make qa` builds without the tests and needs no GoogleTest, and `make test` adds the tests in
the same build folder.

The library is written to `build/lib/CORNER/cevtqa_CORNER.lib`. `make lib` characterises the sample
cells (inv_8, nand3_1, xnor2_1 and ebufn_4, which cover every arc kind) and merges them with the
committed cell files of `liberty/CORNER/cells`, which `make committed` writes and which begin with the
command that made them. The two larger cells take most of the corner's ngspice time, so CI judges them
from their committed files. You can pick the corner, the cells, the worker count and the transient cap
with make variables, for example `make qa CORNER=typ_1p20V_25C CELLS=sg13g2_inv_8 JOBS=4
MOST_TRANSIENTS=5200`.

## Comparison report

`make qa` ends with the report under `build/report` and leaves the checkout as it was. You get
`build/report/findings.md` and, for every shipped corner, `build/report/CORNER.md` with the error of
each shipped arc against cevtqa's tables (entries, median, 5th and 95th percentile and the worst entry),
the three-state output in two readings and the pin capacitance beside its spread over the measured
states. `build/report/CORNER/histograms.csv` and `histograms.png` hold the histograms in 5% bins. The
corner that `make qa` characterises comes from `build/lib`, and the other five from `liberty/`. The
report reads the pairs of sign-off's reference check, so it stops when a corner has none. The committed
`reports/` come from `make report` after a whole sign-off, and doc/method.rst (Comparison report) gives
the definitions.

## Other corners

`make full` runs the corners of `FULL_CORNERS` (typ_1p50V_25C, slow_1p08V_125C, slow_1p35V_125C,
fast_1p32V_m40C and fast_1p65V_m40C) one after the other with all workers, each into
`build/full/lib/CORNER`. It then writes `liberty/CORNER/cevtqa_CORNER.lib`, whose first line names the
command that made it, and copies the corner's `summary.txt`, `residuals.csv`, `pin_capacitance.csv`,
`arc_findings.csv` and `left_out.txt` to `liberty/CORNER/run`. `make sample` does the same for the
built sample of typ_1p20V_25C. Sign-off judges these committed libraries in CI, and `make test` rebuilds only
typ_1p20V_25C.

Every session is stored in the result cache `build/cache.sqlite` (doc/method.rst, Result cache). A run
that was stopped, or a second `make full`, replays the stored sessions and simulates only the rest. Each
round prints its sessions done of those planned, with the cached ones counted apart.

## Supply and temperature sweep

`make sweep` runs `cevtqa sweep` on every combinational arc of the six cells and on ebufn_4's `TE_B`
enable arc, at mos_tt, mos_ss and mos_ff and at -40, -25, -15, 0, 25, 40, 55, 85, 105 and 125 C, from
1.65 V down to each cell's floors in 25 mV steps. It prints its progress level by level, as the corner
flow does, uses all workers and the result cache, and resumes where a stopped run left off. It writes
`build/sweep/points.csv` with every point and copies the report `supply_temperature.md` and its short
summary `supply_temperature.csv` to `reports/`. The report gives, for each cell and arc:

| section | content |
|---|---|
| functional floors | lowest supply at which every vector meets the truth table, per models section and temperature |
| swing floors | lowest supply at which the output still swings within 2% of both rails |
| slowest corner | supply ranges where (mos_ss, 125 C) is not the slowest pair, with the slowest pair and its largest margin |
| temperature-insensitive supply | where the -40 C and 125 C delays cross, the band within 2% and the direct confirmation run |

A point below a floor is reported with what was measured and is never used as a delay. doc/method.rst
(Supply and temperature sweep) gives the rules. `cevtqa sweep` exits with status 3 when a point or a
pick failed, after writing every file, and `make test` fails on any failed point of the sample.

`make sweep` then fits the delays and the leakage and measures the k-factors. The report goes on with
these sections, and the fit tables go to `reports/`:

| section | content |
|---|---|
| delay fits | fit quality per cell (worst leave-one-out and held-out error, knees), slope factors and their spread over temperature, the temperature-insensitive supply from the fits beside the measured one, and every miss |
| fresh check of the committed fits | points drawn from `reports/delay_fits.csv`, simulated afresh |
| leakage fits | segment counts and worst held-out error per cell, models section and supply |
| k-factors | k per arc and edge from the sweep and from the shipped tables, what they predict at every supply, and a path timed in OpenSTA with `set_operating_conditions` against ngspice |

A delay fit is held to 5% or 2 ps and a leakage fit to 5% or 10 pW, whichever is larger, on points that
it was not fitted on. A fit or state that misses is left out of its table and listed on
`signoff/pending` by name with its measured error. doc/method.rst (Delay fits, Leakage fits,
k-factors) gives the rules.

The program itself can be called directly:

    build/cmake/cevtqa characterise --corner typ_1p20V_25C --cells sg13g2_inv_8,sg13g2_nand3_1 -j 8
    build/cmake/cevtqa header --corner typ_1p20V_25C
    build/cmake/cevtqa sweep --cells sg13g2_nand3_1 --arcs sg13g2_nand3_1:A --models mos_tt \
      --temperatures -40,25,125 --top 1.20 --out build/sweep_nand3
    build/cmake/cevtqa-fit --points build/sweep_nand3/points.csv --fit-temperatures -40,125 --out build/sweep_nand3
    build/cmake/cevtqa leakage --cells sg13g2_nand3_1 --models mos_tt --supplies 1.20 --out build/leakage_nand3
    build/cmake/cevtqa compare --corner typ_1p50V_25C --library liberty/typ_1p50V_25C/cevtqa_typ_1p50V_25C.lib \
      --reference build/signoff/cevtqa/models/reference.typ_1p50V_25C.csv \
      --pin-capacitance liberty/typ_1p50V_25C/run/pin_capacitance.csv --out build/report/typ_1p50V_25C

`characterise` removes `build/lib/CORNER` first, writes `header.lib`, `cells/CELL.lib` and
`arc_findings.csv`, and lists in `left_out.txt` every cell or timing group that it could not write,
with the measured error or the failed point. It exits with status 3 when it left something out, 2 on a
wrong command line and 1 on any other error, a garbled `function` or `when` and a passed
`--most-transients` cap included. `header` reads the shipped header of a corner and stops with an error
when its operating conditions disagree with the corner's name.

## Required tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, one thread per session |
| signoff | the project's sign-off; `make test` runs `signoff run signoff/cevtqa.toml` |
| OpenSTA (`sta`) and Yosys | read the written libraries inside sign-off, Yosys with its own Liberty reader; ABC, which Yosys maps with, cannot read them yet (`todo:yosys-mapping`); `sta` also times ebufn_4 in `ThreeStateLoad.OpenStaAgainstNgspice` |
| cmake, g++, flex, bison, Eigen 3, SQLite 3, OpenSSL (SHA-256), GoogleTest | build and unit tests |
| gnuplot, jq | the histogram plots and the corner reports |

The kit is read through `PDK_ROOT` (default `/opt/pdk`) and the kit name ihp-sg13g2. No kit file is
copied into the repository.

## Sign-off

`signoff` is a required tool. Only a last line of `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that everything that fails is on `signoff/pending`, which `make test` prints at
the end. An accuracy gate (sign-off's arcs and reference checks, the project's held-out and
timed-path gates) never stands on that list, and a unit test fails when one does. The one exception is
a single arcs item that sign-off cannot judge for this design, on a row whose reason starts with
`tool:`: sign-off simulates a three-state output's load index as the capacitor, while cevtqa indexes
ebufn_4's Z by total net capacitance. After sign-off, `make test` runs
`ThreeStateConvention.SignoffItemsAtTheConsistentLoad`, which re-simulates every such item at the
consistent capacitor with sign-off's bound and fails on a `tool:` row that it does not cover. It judges
every corner that the report holds ebufn_4 items for, each against that corner's written library, and
fails when a corner's library is missing.

The `tool:` rows are generated, so you never edit them by hand. After `make test`, replace them with
the output of

    tools/tool_rows.py build/signoff/cevtqa/report.json build/cmake/Testing/Temporary/LastTest.log

which prints one row for every failing ebufn_4 A-Z or TE_B-Z~neg delay or slew item of the report. It
exits with status 1 on a missing or garbled input, and on an item that the test did not re-simulate or
that misses at the consistent capacitor as well, since such an item needs a fix and not a `tool:` row.

## Benchmarks

Three scripts measure the method and are not part of `make test`. `tests/bench/transient.sh` times
bare ngspice on one transient against cevtqa's seconds per transient from the last run's summary.
`tests/bench/fine_step.sh` characterises the sample on a copy of the project with an 8 times finer
step and prints the largest difference of every table. `tests/bench/fine_step_points.sh RUN` reruns the
last session of every worker of a run folder (for example `build/run`) with an 8 times finer step and
prints the largest difference of any delay or slew, which is cheap enough for the larger cells.

## Documents

| document | content |
|---|---|
| doc/method.rst | decks, time windows, measurements and refinement |
| doc/design_review.rst | findings of the design reviews and the tests that cover them |
