# emmer-comp

emmer-comp sizes capacitor-free low-dropout regulators that are compensated by a
current amplifier and a standard Miller capacitor, after "A 50-mA 1-nF
Low-Voltage Low-Dropout Voltage Regulator for SoC Applications" (Giustolisi,
Palumbo and Spitale, ETRI Journal, 2010). It proves the method with a SKY130
regulator (1.2 V in, 1.0 V out, 10 mA) that is laid out, extracted and signed
off over corners and mismatch.

The project has two parts. The Python package `emmer` (in `src/emmer`) holds the
design tool and the layout generators. The regulator itself lives in `ldo/`: the
device table `ldo/devices.toml`, from which every netlist and layout is
generated, and the committed cell netlists.

Today the whole regulator exists as a schematic that `emmer size` sizes from
`ldo/targets.toml`, its compensation included, and the dc, loop, openloop and
caps benches check at every corner, temperature and input voltage, and the
loadstep, startup, psrr, offset and ea_drive benches measure the rest of the
specification. Six of its cells are drawn by laygo2 on the project's own
SKY130 templates and grids and are clean in DRC, LVS and extraction: the pass
device `ldo_pass`, the compensation capacitor `ldo_cmim`, and the error
amplifier, B2 mirrors, first current amplifier and bias (`ldo_ea`, `ldo_b2`,
`ldo_b1`, `ldo_bias`) with their matched devices in common centroid inside
guard rings. The tool has the small-signal model of the paper's Fig. 2 and
its design equations, and it works the paper's example of Section V. C_CA and
the top cell are not laid out yet, and `signoff/pending` lists every item of
the specification that is still open.

## What you need

| Tool | Use |
|---|---|
| Python 3.11 with `venv` | The package and its tests. laygo2 0.6.9 calls `importlib.find_loader`, which Python 3.12 removed, so the environment is made with `python3.11` |
| ngspice 45 | Simulation, batch mode |
| Magic and Netgen | Extraction and LVS, run by `signoff` |
| KLayout | DRC deck, run by `signoff`. The package draws GDS through the `klayout` Python module |
| `signoff` | The project's sign-off command. It runs DRC, LVS, extraction and the benches over corners and mismatch |
| sky130A in `$PDK_ROOT` | The process kit, `/opt/pdk` by default |

The `signoff` command is required. Its last line is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list, which is the state of the project today.

The Python packages come from PyPI: numpy, scipy, sympy, jinja2, spicelib,
laygo2 with the pyyaml and matplotlib that it imports, klayout and pytest.
sympy is pinned, because the committed `src/emmer/nodal.py` is its printout
and a test compares the two.

## Set-up and use

On a fresh machine two commands do all the set-up. The first one creates the
virtual environment in `.venv`, builds every netlist and layout of the default
regulator from source and runs the sign-off:

```
make
```

The second one runs the tests:

```
make test
```

Other targets:

| Target | What it does |
|---|---|
| `make build` | Netlists into `build/netlist`, layouts into `build/gds` |
| `make layout-rules` | Builds the layouts and runs the layout rule script `python -m emmer.layout.rules` on them, one PASS or FAIL line a rule and cell |
| `make tables` | Transistor tables of `nfet_01v8_lvt` and `pfet_01v8_lvt` for fingers of 1, 5 and 10 um, L from 0.35 to 8 um and four source-to-bulk voltages, at the corners tt, ss, ff, sf and fs and at -40, 27 and 125 C, from 30 ngspice runs, into `build/tables/sky130_lvt.npz` (68 MB). It takes about 3.5 minutes on 2 cores. `make build` and `make test` make them when they are missing or stale |
| `make size` | Runs `emmer size` on `ldo/targets.toml` into `build/sizing/devices.toml`, which must equal the committed `ldo/devices.toml` |
| `make size-commit` | Rewrites `ldo/devices.toml` after a change of the targets. Run `make netlist-commit` after it |
| `make mc` | Runs the offset bench over `SAMPLES` mismatch samples (300 by default) at tt with the fixed seed `MC_SEED` (1), outside CI, and writes the mean, sigma and abs(mean) + 3 sigma of the output error to `build/mc/report.txt`. 300 samples take about 11 s on 8 cores |
| `make crossings` | Runs `emmer crossings` outside CI: the loop, openloop and loadstep benches at every corner, -40, 27 and 125 C and VIN 1.2, 1.35 and 1.5 V, at loads of 0 to 10 mA (seven) and C_L of 100, 220, 470 and 1000 pF, on `CROSSINGS_WORKERS` ngspice processes (4 by default). Writes the least phase margin and K_1 and the largest undershoot and overshoot, each with its point, to `build/crossings/report.txt`, and every point to `points.csv` and `steps.csv` beside it. It takes about 7 minutes on 4 workers |
| `make agreement` | Runs `python -m emmer.agreement`: the loop and openloop benches through `signoff sim` at the least points of the k1 and phase_margin rows (sf, -40 C, 1.2 V; ss, 125 C, 1.2 V; fs and ff, -40 C, 1.5 V), no load, 100 pF and 1 nF, on the committed netlist and on the study point `tests/fixtures/point-t10.spice`, against the exact model with and without the regulator's terms. Writes `build/agreement/report.txt`. It takes about 20 s on 4 workers |
| `make op` | Runs `emmer op`: an operating point at every corner and temperature, compared with the sizing, written into `doc/design.rst` |
| `make netlist-commit` | Rewrites the committed netlists in `ldo/` after a change of the device table |
| `make paper` | Works the example of Section V of the paper (`emmer paper`) and prints the tool's values beside the printed ones |
| `make check-model` | Runs `emmer check-model` on every `tests/cases/model_*.toml`: the Fig. 2 circuit on controlled sources in ngspice against the tool's K_1, K_E and phase margin |
| `make model` | Derives the transfer function of Fig. 2 again with sympy and rewrites `src/emmer/nodal.py` |
| `make clean` | Removes `build/` |

Set `PDK_ROOT` if the kit is not in `/opt/pdk`, and `PYTHON` to use another
Python 3.11 interpreter.

## Flow

1. `emmer size` reads `ldo/targets.toml` (limits, margins, bias currents, the
   search grid of B1, B2, I_CA and the minimum load, and the chosen devices).
   For every candidate of the grid it sizes the rest from the transistor
   tables, checks named constraints (saturation and range of the input stack,
   the lowest gate at the dropout, the drive of Mp, the minimum load and the
   no-load balance) at every corner, temperature and input voltage, holds
   the output error on a table estimate, and scores the compensation on
   another. It then confirms C_CA and C_SM of the best candidates on the exact
   model of the paper's Fig. 2 with the regulator's own small-signal
   parameters from 30 ngspice runs each (cached in `build/smallsignal`), with
   the pole at N16 and the feedforward of the minimum load M32 that the
   regulator adds, and with K_1 and K_E read from the model as the openloop
   bench's fit reads them. For
   the first that holds, it predicts the undershoot and overshoot of the load
   step at every point with the excursion model (`src/emmer/excursion.py`,
   one ngspice surface run a point) and writes `ldo/devices.toml`. A search without a feasible
   candidate stops with the best one and its failed constraint, and nothing is
   written. Constraints shown out of reach are listed in the targets with
   their reason and printed as UNMET, and the last line then says UNMET.
2. `emmer netlist` writes the regulator `ldo/ldo.spice` and the cell
   netlists from the jinja2 templates in `src/emmer/templates`. The committed
   copies in `ldo/`, and the device table, must equal the ones just built,
   which `signoff` checks (`rebuilt`).
3. `emmer layout` draws the cells with laygo2 and writes `build/gds/CELL.gds`.
   `make layout-rules` then checks what DRC and LVS do not: common centroid,
   dummies, guard rings and the current density of the pass-device straps.
4. `signoff run signoff/ldo.toml` judges what was built. The benches in
   `ldo/benches` run on the schematic until the regulator is laid out.

The design equations do not depend on the kit. `emmer paper CASE` reads a TOML
case (inputs with units such as `"140 uA/V"` or `"40 pF"`), sizes C_CA, C_FB
and C_SM by equations (12) and (16), and checks the result on the exact model.
A missing, negative or garbled input, or a target without a solution (K_IT of 4
or more, a C_gd above C_FB), stops it with a message and no output file.
`tests/cases/paper_example.toml` shows the format.

`emmer check-model CASE...` writes the Fig. 2 circuit from controlled sources
for each point of a Gm2 sweep, runs ngspice's pole-zero analysis on the open
loop and a Tian probe on the closed loop, and compares K_1, K_E and the phase
margin with the tool. It runs one ngspice process a core, each in its own
folder under `build/check-model`, and exits non-zero when a K differs from the
exact model by more than 5 % or a phase margin by more than 1 deg.

## Repository

| Path | Contents |
|---|---|
| `src/emmer` | The package: small-signal model (`model.py`, with `nodal.py` generated by `derive.py`), design equations (`compensation.py`), the worked example (`paper.py`), device table, netlist templates, command line |
| `src/emmer/layout` | laygo2 technology for SKY130 (layers, rules, grids, templates), the cell generators, the strap sizing and the layout rule script |
| `ldo` | Targets, device table, the regulator and cell netlists, and the benches |
| `signoff` | `ldo.toml`, the locked limits `ldo.limits.toml` and the open items `pending` |
| `tests` | pytest tests, `cases` (own inputs), `fixtures` (files from elsewhere), `faults` (planted bugs), `misses` (failing cases kept in) |
| `doc` | `design.rst`, `design_review.rst`, `ci.rst` and the study decks in `doc/studies` |
| `.ci/run` | CI: installs what it uses, runs `make test`, builds, prints the open items and runs `signoff` |
