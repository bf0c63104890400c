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

Today the flow covers two cells of the regulator, the pass device `ldo_pass`
and the compensation capacitor `ldo_cmim`. Both are drawn by laygo2 on the
project's own SKY130 templates and grids and are clean in DRC, LVS and
extraction. The circuit, the sizing tool and the benches are not built yet, and
`signoff/pending` lists every item of the specification that is still open.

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
| `make netlist-commit` | Rewrites the committed netlists in `ldo/` after a change of the device table |
| `make clean` | Removes `build/` |

Set `PDK_ROOT` if the kit is not in `/opt/pdk`, and `PYTHON` to use another
Python 3.11 interpreter.

## Flow

1. `ldo/devices.toml` holds every size. Today its values are placeholders that
   the sizing tool will replace.
2. `emmer netlist` writes the cell netlists from the jinja2 templates in
   `src/emmer/templates`. The committed copies in `ldo/` must equal the ones
   just built, which `signoff` checks (`rebuilt`).
3. `emmer layout` draws the cells with laygo2 and writes `build/gds/CELL.gds`.
4. `signoff run signoff/ldo.toml` judges what was built.

## Repository

| Path | Contents |
|---|---|
| `src/emmer` | The package: device table, netlist templates, command line |
| `src/emmer/layout` | laygo2 technology for SKY130 (layers, rules, grids, templates), the cell generators and the strap sizing |
| `ldo` | Device table and committed cell netlists |
| `signoff` | `ldo.toml`, the locked limits `ldo.limits.toml` and the open items `pending` |
| `tests` | pytest tests, `cases` (own inputs), `fixtures` (files from elsewhere), `faults` (planted bugs), `misses` (failing cases kept in) |
| `doc` | `design.rst`, `design_review.rst`, `ci.rst` and the study decks in `doc/studies` |
| `.ci/run` | CI: installs what it uses, runs `make test`, builds, prints the open items and runs `signoff` |
