# artrim

artrim sizes offset-trimmed read buffers for crossbar memory rows. It is proved on one SKY130 block, `trimbuf`, a
PMOS-input two-stage buffer whose input offset is trimmed through the n-well body of one input device by a
three-stage resistor ladder. The tool writes the block's schematics from Jinja2 templates, netlists them with
xschem, draws the layouts with klayout.db from its own primitives and hands both to sign-off.

This release builds the gm/ID tables of nfet_01v8 and pfet_01v8 at every corner, sizes the amplifier `bufcore` from
them and checks its predictions against ngspice, sizes the three-stage trim ladder `trimladder`, draws `bufcore`,
`trimladder`, the whole block `trimbuf`, the input pair `trimpair` and a test row of nfet_01v8 fingers `nfetrow` as
schematics, runs the ladder testbench and the trim, loop and supply testbenches of `trimbuf` in sign-off, lays out
`trimpair` and `nfetrow`, and reads the specification. The user guide is in `doc/`,
starting from `doc/index.rst`.

## Set-up

On a fresh machine with the tools below, run from the repository root:

```
make signoff
make test
```

The first builds the netlists and the layouts and runs sign-off on them. The second installs the package with its
test requirements, sweeps the device tables and passes the tests. Both install the package on first use.

## Tools the project needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows |
| xschem | netlists the schematics, with the PDK's xschemrc |
| Magic, Netgen, KLayout | run by `signoff` for DRC, LVS and extraction |
| ngspice 45 | simulation, and the sweep of the device tables |
| Python 3.11 with pip | the tool itself, with Jinja2, klayout, NumPy, SciPy, pygmid and Matplotlib from PyPI, and pytest with pytest-xdist for the tests |
| sky130A under `PDK_ROOT` | models, layer map, xschem symbols |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/trimbuf.toml` is signed off. `SIGNOFF OPEN` means
that everything that failed stands on the list of open items in `signoff/pending`, which CI prints at its end.

The device tables are written in pygmid's format and read through pygmid's lookup. pygmid extrapolates without
warning outside its grid, so artrim checks every lookup against the table's axes and against the gm/ID or ID/W
that the device reaches, and refuses one outside. The sizing step minimises the quiescent current with SciPy's
SLSQP optimiser under the specification rows at every corner.

## Commands

| Command | What it does |
|---|---|
| `make size` | sizes the amplifier and the trim ladder into `design/sizes.toml` and `design/predictions.toml` (committed) |
| `make check-predictions` | compares the predictions with ngspice at tt on the schematic netlist |
| `make ladder-figure` | runs the ladder testbench at tt and sf, both at 1.98 V, and draws `doc/figures/ladder_taps.png` |
| `python -m artrim ladder-bench --corner sf --vdd 1.98` | the ladder testbench outside sign-off, into `build/ladder/` |
| `make trim-figure` | runs the trim testbench at tt and 1.8 V and draws `doc/figures/trim_offsets.png` |
| `python -m artrim trim-bench --corner ff --vdd 1.62` | the trim testbench of `trimbuf` outside sign-off, into `build/trim/` |
| `make netlist` | renders `templates/*.sch.j2` to `build/xschem/` and netlists them to `build/netlist/` |
| `make benches` | writes the loop and supply testbenches of `trimbuf` to `build/benches/` |
| `make gds` | draws `build/gds/trimpair.gds` and `build/gds/nfetrow.gds` |
| `make tables` | sweeps nfet_01v8 and pfet_01v8 at every corner into `build/tables/` and checks the tables |
| `make figures` | draws `doc/figures/pfet_01v8_tables.png` from the tables |
| `make spec` | reads `spec.toml` and compares it with the locked limits |
| `make signoff` | netlists, layouts and testbenches, then `signoff run signoff/trimbuf.toml` |
| `make test` | the tests, side by side on every core that make may use, after `make tables`, `make size` and `make netlist` |
| `python -m artrim layout --pair 40/1/4` | the input pair at another W/L/fingers, in um |

## Run times

The times below come from runs on this machine, which has 8 cores. Each names the commit it ran at, newest first.
Each `.ci/run` ran on a clean clone with an empty HOME, from commit 411e0d1 on with a copy of the shared folder beside
it.

| Run | Commit | Time |
|---|---|---|
| `.ci/run` with one writer of the code inputs and the guide of `trimbuf`, wall time | 0e7d2d0 | 1,065 s |
| the tests within that run, eight side by side, with the sizing runs of `tests/test_sizing_run.py` last | 0e7d2d0 | 334 s |
| `.ci/run` held to 2 cores with `taskset -c 0,1`, wall time | 0e7d2d0 | 1,794 s |
| the ten runs of the trim testbench within that run, two side by side, summed | 0e7d2d0 | 303 s |
| `.ci/run` with `trimbuf` and its trim, loop and supply testbenches, wall time | 88aa441 | 949 s |
| the tests within that run, eight side by side | 88aa441 | 197 s |
| the ten runs of the trim testbench within that run, each from its start to its end, summed | 88aa441 | 384 s |
| the ten runs of the loop testbench and the five of the supply testbench within that run, summed | 88aa441 | 137 s and 38 s |
| the ten runs of the ladder testbench within that run, summed | 88aa441 | 1,156 s |
| `.ci/run` with one ngspice runner and a module for each part of the sizing, wall time | 019dda2 | 846 s |
| the tests within that run, eight side by side | 019dda2 | 209 s |
| the ten runs of the ladder testbench within that run, each from its start to its end, summed | 019dda2 | 1,105 s |
| `.ci/run` held to 2 cores with `taskset -c 0,1`, wall time | 019dda2 | 1,561 s |
| `python -m artrim ladder-bench` at sf and 1.98 V on one core, beside the same testbench of commit bb22b81 on another core, which took 258.9 s, wall time | 0564c12 | 258.6 s |
| `python -m artrim ladder-bench` at tt and 1.98 V on one core, beside the run below on another core, wall time | 0675056 | 72 s |
| `python -m artrim ladder-bench` at sf and 1.98 V on one core, wall time | 0675056 | 190 s |
| `.ci/run` with the ladder testbench of 512 operating points a run and the tests side by side, wall time | bb22b81 | 966 s |
| the ten runs of the ladder testbench within that run, eight side by side, 77 s to 204 s each with sf at 1.98 V the longest, summed | bb22b81 | 1,031 s |
| `.ci/run` held to 2 cores with `taskset -c 0,1`, wall time | afb8709 | 1,619 s |
| `.ci/run` with the ladder testbench of 512 operating points, the light model cards and the tests side by side, wall time | eef394d | 729 s |
| the tests within that run, eight side by side, wall time | eef394d | 159 s |
| the 80 ngspice runs of `make tables` within the same run, on 8 cores, as the command counts them | eef394d | 65 s |
| the ten runs of the ladder testbench within the same run, each from its start to its end, summed | eef394d | 1,088 s |
| the ladder testbench at tt and 1.62 V, one core, CPU time, against 906 s for the testbench of 1,472 operating points of commit 411e0d1 | working tree that became 551addd | 101 s |
| the same at fs and 1.62 V, against 1,090 s | working tree that became 551addd | 105 s |
| `.ci/run` with the ladder testbench of 1,472 operating points a run (its lock check fails on the later lock), wall time | 411e0d1 | 2,049 s |
| `.ci/run` held to 2 cores with `taskset -c 0,1`, wall time | 411e0d1 | 3,359 s |
| `.ci/run` with the sizing, the prediction check and the loop and supply testbenches, wall time | 06d7e6e | 686 s |
| `.ci/run` held to 2 cores with `taskset -c 0,1`, wall time | 06d7e6e | 1,076 s |
| `make size` within the first of those two runs, on 8 cores, wall time | 06d7e6e | 103 s |
| `make size` within the second, on 2 cores, wall time | 06d7e6e | 112 s |
| `.ci/run` with package install and table sweep, wall time | 38d295f | 260 s |
| `.ci/run` held to 2 cores with `taskset -c 0,1`, wall time | 38d295f | 729 s |
| `make tables` within the first of those two runs, 80 ngspice runs on 8 cores, wall time | 38d295f | 189 s |
| `make tables` within the second, on 2 cores, wall time | 38d295f | 655 s |
| `signoff run signoff/trimbuf.toml` on built files, wall time | 552fdb6 | 8.6 s |

The section CI time of Design review findings gives the time of every step of the runs of `.ci/run` from commit
411e0d1 to commit bb22b81. Read buffer trimbuf and its testbenches gives the run times of the testbenches of the whole
block. Trim ladder trimladder and its sizing gives the ladder testbench's own run times in its sections Results
and Tap figure, and its comparison with the testbench of 1,472 operating points in the section Against the testbench
of 1,472 operating points.
