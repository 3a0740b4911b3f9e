# nahwake-sizer

nahwake-sizer is a sizing tool for the supply side of a duty-cycled sensor node on IHP SG13G2. It turns the equations of *Biasing, References and Regulators, part 1* into device sizes from gm/ID tables of the project's own ngspice sweeps, writes xschem schematics and klayout.db layouts, and hands the result to `signoff`. Its proof block is `ldo`, a capless PMOS-pass regulator with its own constant-gm bias, which wakes the rail of a small 8T SRAM. The regulator (`error_amp`, `pass_device`, `divider`, `ccomp`, `cload`, `gate_boost` and the bias `cgm_bias`) is sized, drawn as hierarchical schematics and laid out, each cell from its own sizes file. Every cell and the whole `ldo` pass DRC, LVS and extraction, and the specification rows are measured on the extracted `ldo`.

## 1. Commands

Two commands do all set-up on a fresh machine, from the root of a clone.

| command | what it does |
|---|---|
| `make` | installs the Python packages, builds the gm/ID tables, sizes the cells, writes schematics, layouts and testbench netlists, and runs `signoff run signoff/ldo.toml` |
| `make test` | installs the Python packages and runs the tests (`python3 -m pytest -q tests`) |

The build steps can also be run one at a time, in the order `make tables`, `make sram-rail`, `make sizes`, `make schematics`, `make transient`, `make layouts`, `make rules` and `make benches`. `make sizes` needs the SRAM rail report, because the idle array joins the loop cases, and `make transient` runs the tool's time-domain model of the load step, the release and the wake at every corner into `build/sizes/ldo_transient.txt`. `make benches` writes the bias testbench from the sizes of `cgm_bias` and the regulator's dc, stb, stb_retention, stb_array, stb_retention_array, psrr, load_step, enable and mode_change testbenches from the ports of `ldo`, and netlists the committed ones into `build/benches`. `make sram-array` netlists the 16x16 array of `bitcell8t` into `build/sram/xschem`, and `make sram-rail` writes the SRAM rail model of every corner into `build/sram` (about 2 minutes on 3 cores), with the standby bench model that the stb_array, stb_retention_array and mode_change decks read at every corner and the wake bench model that the enable deck reads. `make layouts` draws every cell from its sizes file into `build/gds`, the regulator's cells and then `ldo` itself, with the primitive samples. `make rules` measures LU.b and the wide-metal spaces on the GDS of every cell that `signoff/ldo.toml` lists, with the project's own klayout.db checks, and fails on a violation. `make sram-array` and `make sram-rail` run as parts of `make`; `make sram-cost`, `make tables-accuracy` and `make schematic-rows` do not. `make accuracy` runs the prediction study of architecture section 3.2: it sizes, netlists and simulates every variant of `designs/accuracy.toml`, writes `doc/accuracy.rst` and lists each figure that misses by more than 20% in `signoff/pending`. CI runs it after the benches. `make accuracy-one` runs the main variant alone and writes neither file. `make schematic-rows` runs every bench of the regulator on the schematic of `ldo` with `signoff sim --schematic`, at every corner and sample, into `build/schematic_rows`, beside the rows that `signoff run` measures on the extracted netlist.

CI runs `bash .ci/run`, which builds the same parts one by one (`make rules` and `make accuracy` among them), runs `make test` and `signoff run signoff/ldo.toml`, and prints `signoff/pending`.

## 2. Tools

The project needs the tools below on PATH, with `PDK_ROOT` naming the folder that holds the `ihp-sg13g2` kit.

| tool | use |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction and the specification's benches |
| ngspice | gm/ID sweeps and direct operating points |
| xschem | netlists the generated schematics with the kit's xschemrc |
| KLayout (klayout.db from PyPI) | draws the layouts |
| Magic, netgen | run by `signoff` for LVS and extraction |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, with its reason.

The Python packages are numpy, scipy, sympy, klayout and pytest, all from PyPI (`requirements.txt`).

## 3. Layout of the repository

| path | contents |
|---|---|
| `nahwake/` | the package: kit facts, ngspice runner, tables, design file, bias and regulator sizing, loop model, xschem writer |
| `nahwake/layout/` | klayout.db primitives and cells, one cell per file |
| `nahwake/rules/` | the LU.b and wide-metal checks of a cell in a GDS |
| `designs/ldo.toml` | the design inputs |
| `designs/accuracy.toml` | the variants of the prediction study |
| `xschem/` | generated schematics and symbols, copied from `build/xschem` by `make xschem` |
| `benches/` | testbench schematics with their writers, copied from `build/benches` by `make xschem` |
| `signoff/` | `ldo.toml`, the locked limits and `pending` |
| `tests/` | pytest, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | design review table, gm/ID tables, sizes files, SRAM rail model, layout rule checks and CI time |

Everything is built into `build/`, which is never committed.
