# aardvark-sizer

aardvark-sizer sizes, draws and signs off one readout channel for an uncooled microbolometer array on SKY130. The channel holds the pixel node at 0.9 V, cancels the bolometer bias with a blind reference resistor, cancels the pixel offset with a 7-bit current DAC and integrates the rest on a capacitor for 250 ns. A window comparator and a calibration state machine find the DAC code of each pixel. The project holds both the Python tool, which renders cell netlists from templates and sizes files, and the cells themselves, with their Magic layout generators and ngspice testbenches.

The first cell is `ota`, a folded-cascode amplifier with an NMOS input pair, which the integrator uses. The tool sizes it from the gm/ID tables for the integrator's loop gain and checks its predictions against ngspice. Its design, sizing, hand calculation, study of a two-stage alternative and results are in [doc/ota.md](doc/ota.md). The second cell is `ctia`, the integrator: `ota`, a feedback capacitor of 32 MIM units in a ring of dummies and a reset gate, which holds the nonlinearity row and a phase margin of 60° in its own loop at every corner on its extracted layout. Its design, sizing, testbench, results and crossings are in [doc/ctia.md](doc/ctia.md). The third cell is `dac7`, the 7-bit current DAC that cancels each pixel's offset: 63 equal pfet units in a matrix with a row and column decoder, a 10:1 output mirror of equal units and a pfet mirror for the sourcing sign, with a standing current through both mirrors at every code. The tool sizes it from the calibration's residual budget and its own ngspice mismatch runs. Its design, sizing, results and open rows are in [doc/dac7.md](doc/dac7.md); it has no layout yet. The channel budget, which chooses the bias current and states what the integrator's amplifier must reach, is in [doc/budget.md](doc/budget.md). The findings of the design review, with the test or run that covers each, are in [doc/design_review.rst](doc/design_review.rst).

The gm/ID tables of nfet_01v8 and pfet_01v8, how they are built and checked and how you look up a device in them, are described in [doc/gmid.md](doc/gmid.md).

## Set-up

You need a machine with the SKY130 kit under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` counts as signed off. `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`.

Run the main job (print the budget, build the gm/ID tables, check the amplifier's predictions, render the netlists, lay out the cells, sign off, and compare the DAC sizing's predictions with the sign-off):

```
make
```

Run the tests:

```
make test
```

Both commands create the Python environment in `.venv` on first use. `.ci/run` also installs the Debian packages and is what CI runs.

## Tool

| command | what it does |
|---|---|
| `aardvark-sizer netlists` | renders `build/cells/*.spice` from `aardvark_sizer/templates/` and `sizes/*.json` |
| `aardvark-sizer budget` | prints the front-end arithmetic, the bias headroom sum at every corner with the chosen bias, the integrator's loop gain and end-of-swing gain needs, and the supply current branch by branch at every corner, with the DAC's from `sizes/dac7.json` |
| `aardvark-sizer hand ota` | compares the amplifier's hand calculation with ngspice at tt and lists every miss over 30 % |
| `aardvark-sizer size ota` | sizes the amplifier from the gm/ID tables for the integrator and writes `sizes/ota.json`, or writes nothing when a target is missed |
| `aardvark-sizer size ctia` | sizes the integrator around the sized amplifier (Ci units, reset gate) and writes `sizes/ctia.json` with its predictions of k, span and bend at every corner |
| `aardvark-sizer size dac7` | sizes the DAC from the residual budget, with mismatch from its own ngspice runs, checks every unit, switch, cascode and mirror device in saturation at ss_cold and ff_hot, and writes `sizes/dac7.json` with its predictions and its supply current at −0 and +63 at every corner, or writes nothing |
| `aardvark-sizer check ota` | simulates the sized amplifier at tt, ss and ff and prints every prediction more than 25 % off |
| `aardvark-sizer check dac7` | compares the DAC sizing's predictions with the `dac_static` runs of the last sign-off and prints every one more than 25 % off |
| `aardvark-sizer crossings BENCH --netlist N` | runs a bench at every process at -40, 27 and 85 C; `--passives` also crosses R and C, both low and both high; give `--netlist` once for each netlist the bench needs; `--script COMMAND` runs a command bench such as `ctia_loop` with the header and cells that signoff gives it; `--post COMMAND` runs a bench's post script, such as `dac_static`'s, in each crossing's folder |
| `aardvark-sizer tables` | simulates the gm/ID tables of nfet_01v8 and pfet_01v8 at tt, ss and ff and -40, 27 and 85 C into `build/gmid/gmid_CORNER.csv`, which `aardvark_sizer.tables.load` reads for look-ups |

A missing or garbled sizes file stops `netlists` with a one-line error and writes nothing. The layout generators check every field that they read in the same way, and `make layout` prints the generator's one line, writes no GDS and fails.

## Make targets

| target | what it does |
|---|---|
| `make budget` | prints the channel budget |
| `make tables` | builds the gm/ID tables in `build/gmid/` |
| `make size` | sizes the amplifier, the integrator and the DAC again |
| `make check` | compares the sizing's predictions with ngspice |
| `make check-dac` | compares the DAC sizing's predictions with the last sign-off run |
| `make netlists` | renders the cell netlists |
| `make layout` | runs the Magic generators in `layout/` and writes `build/gds/*.gds` |
| `make signoff` | runs `signoff run signoff/frontend.toml` |
| `make ctia-rc` | runs `ctia_transfer` at every corner on `ctia` extracted with capacitance only and with wire resistance, `JOBS` runs at a time (default 2), and writes `doc/ctia_rc.md`. A run with wire resistance takes about 15 minutes, so CI never runs the target. `CORNERS=tt,ss_cold` runs only those corners |
| `make test` | runs the pytest tests |

## Repository

| path | contents |
|---|---|
| `aardvark_sizer/` | the tool and its templates |
| `sizes/` | sizes files of the cells |
| `layout/` | Magic Tcl layout generators, with the drawing helpers that both share in `draw.tcl` |
| `benches/` | sign-off testbenches, `loop_gain.py`, which breaks the integrator's loop inside `ctia` for the `ctia_loop` bench, and `dac_levels.py`, which turns the levels and saturation files of `dac_static` into the DAC's DNL, INL, full-scale and zero figures and its least margin above saturation |
| `signoff/` | `frontend.toml`, the locked specification `frontend.limits.toml` and `pending` |
| `tests/` | pytest tests, with `cases/` for inputs the project writes and `faults/` for the planted faults that `signoff run` applies to a copy |
| `doc/` | design notes, the design review table and its check decks in `doc/review/`, and `dac7_levels_plot.py`, which draws DNL and INL from one or two levels files of `dac_static` (`.venv/bin/python doc/dac7_levels_plot.py OUT.png [LABEL=]FILE [[LABEL=]FILE]`) |
