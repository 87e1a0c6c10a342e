# artrim

artrim sizes offset-trimmed read buffers for crossbar memory rows. It is proved on one SKY130 block, `trimbuf`, a
PMOS-input two-stage buffer whose input offset is trimmed through the n-well body of one input device by a
three-stage resistor ladder. The tool writes the block's schematics from Jinja2 templates, netlists them with
xschem, draws the layouts with klayout.db from its own primitives and hands both to sign-off.

This release builds the input pair `trimpair` and a test row of nfet_01v8 fingers `nfetrow`, and reads the
specification. The user guide is in `doc/`.

## Set-up

On a fresh machine with the tools below, run from the repository root:

```
make signoff
make test
```

The first builds the netlists and the layouts and runs sign-off on them. The second installs the package with its
test requirements and passes the tests. Both install the package on first use.

## Tools the project needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows |
| xschem | netlists the schematics, with the kit's xschemrc |
| Magic, Netgen, KLayout | run by `signoff` for DRC, LVS and extraction |
| ngspice 45 | simulation |
| Python 3.11 with pip | the tool itself, with Jinja2 and klayout from PyPI |
| sky130A under `PDK_ROOT` | models, layer map, xschem symbols |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/trimbuf.toml` is signed off. `SIGNOFF OPEN` means
that everything that failed stands on the list of open items in `signoff/pending`, which CI prints at its end.

The plan also names pygmid and scipy. The project does not import them yet. They come in with the gm/ID tables and
the sizing step, and nothing stands in for them now.

## Commands

| Command | What it does |
|---|---|
| `make netlist` | renders `templates/*.sch.j2` to `build/xschem/` and netlists them to `build/netlist/` |
| `make gds` | draws `build/gds/trimpair.gds` and `build/gds/nfetrow.gds` |
| `make spec` | reads `spec.toml` and compares it with the locked limits |
| `make signoff` | both builds, then `signoff run signoff/trimbuf.toml` |
| `make test` | the tests |
| `python -m artrim layout --pair 40/1/4` | the input pair at another W/L/fingers, in um |

## Run times

The times below come from runs at commit 552fdb6 on this machine, which has 8 cores.

| Run | Wall time |
|---|---|
| `.ci/run` on a clean clone with an empty HOME, package install included | 25 s |
| `.ci/run` on another clean clone, held to 2 cores with `taskset -c 0,1` | 26 s |
| `signoff run signoff/trimbuf.toml` on built files | 8.6 s |
