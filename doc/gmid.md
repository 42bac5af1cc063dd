# gm/ID tables

The gm/ID tables hold the small-signal parameters, capacitances and noise of nfet_01v8 and pfet_01v8 over a grid of length, drain voltage and gate voltage at the tt, ss and ff corners and at -40, 27 and 85 C. You size a device from them by choosing its length and gm/ID, reading the current per um of width and dividing the current you need by it. `aardvark-sizer tables` simulates them in ngspice, one run per corner, and writes one CSV file per corner. `aardvark_sizer.tables` reads the files back and looks up a device.

## Contents

Every table is simulated on single devices 5 um wide with source and bulk at ground. The default grid is:

| axis | values |
|---|---|
| device | nfet_01v8, pfet_01v8 |
| temperature | -40, 27, 85 C |
| length | 0.15, 0.25, 0.5, 1, 2, 4 um |
| drain voltage | 0.1, 0.125, 0.15, 0.175, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 0.9, 1.2, 1.5 V |
| gate voltage | 0 to 1.8 V in 90 steps of 20 mV |

This makes 42588 rows per corner. The drain steps are dense from 0.1 V to 0.3 V, where the folding sources, mirror sinks and tail of `ota` sit and their output conductance falls by a decade, and the grid reaches 1.5 V, the drain voltage of the input pair. Each row holds these columns:

| column | unit | contents |
|---|---|---|
| `device` | | nfet_01v8 or pfet_01v8 |
| `temperature` | C | simulation temperature |
| `length` | um | drawn length |
| `vds`, `vgs` | V | drain and gate voltage |
| `id` | A | drain current |
| `gm`, `gds`, `gmb` | S | transconductance, output conductance and body transconductance |
| `vth`, `vdsat` | V | threshold and saturation voltage from the model |
| `cgg`, `cgs`, `cgd` | F | gate capacitances |
| `sid_thermal` | A²/Hz | thermal drain noise current density |
| `sid_flicker` | A²/Hz | flicker drain noise current density at 1 kHz |

The pfet_01v8 rows hold magnitudes, so `vgs` is VSG, `vds` is VSD and `id` is |ID|. Every quantity from the DC sweep is stored as its magnitude for both devices.

The first five lines of a file are comments: the full command that wrote it, the settings line (`corner`, `width_um`, `flicker_hz`, `gate_steps`), the units, the pfet note and the column line. `read_table` rebuilds the grid from the rows and rejects a file whose rows do not fill it exactly.

### Width and scaling

Currents, conductances, capacitances and noise densities are for the 5 um device. A look-up divides them by 5 to give values per um, which assumes that they scale with width. The kit's models are binned by width (the bin edges of both devices include 1, 3, 5 and 7 um), so a device of another width uses other model parameters and does not scale exactly. In a one-off ngspice `op` at tt and 27 C, L = 1 um, VDS = 0.9 V and the VGS that the table gives for the stated gm/ID, the current per um of single devices of other widths differed from the table by:

| width | nfet_01v8 at gm/ID 22 /V | pfet_01v8 at gm/ID 15 /V |
|---|---|---|
| 1 um | -2.1 % | +128 % |
| 2 um | -0.6 % | +41 % |
| 4 um | +0.2 % | +7.0 % |
| 6 um | +2.0 % | -7.2 % |
| 12.5 um | +4.7 % | -17 % |

The nfet_01v8 scales to within 5 %, but the pfet_01v8 does not. Size a pfet_01v8 with fingers close to 5 um wide, or check the final device in its own simulation. The tables also hold no body effect, so a device whose source sits above its bulk (the input pair of `ota`, whose common source is at 0.27 V) must be checked in its own circuit.

## How the tables are built

Each corner is one ngspice deck that loads the kit's models once (`.lib sky130.lib.spice CORNER`) and holds every device, length and drain voltage at once, 156 instances with the default grid. The nfet gates share one source swept from 0 to 1.8 V, and the pfet gates follow it inverted, with the pfet drains held below ground. The temperatures are stepped inside the run with `option temp=`, so the models are not loaded again.

At each temperature the deck runs one DC sweep for the parameters and then, at each of the 91 gate voltages, a one-point noise analysis at 1 kHz. Every drain is held by a voltage source, and the drain currents are summed into one output through 1 Ω current-controlled voltage sources, so each device's `onoise` contribution is its short-circuit drain noise current. The thermal part (`id`) and the flicker part (`1overf`) are squared into A²/Hz. The plots are destroyed after each write, because they pile up and slow every later noise run. The DC plot is saved with `save all` and written whole, because a `write` that names every parameter of 156 instances passes ngspice's limit on the arguments of one command (`write: too many args`).

ngspice writes binary rawfiles with `appendwrite`, `dc.raw` with one plot per temperature and `noise.raw` with one plot per temperature and gate voltage. The tool reads them with spicelib, checks that every plot and vector is present, has the swept number of points and is finite, and checks the order of the gate voltages and temperatures. It also fails when two temperatures give the same currents, which would mean that `option temp` took no effect.

Every corner runs in its own folder (`build/gmid/run_CORNER/`) with one ngspice thread, set in the folder's `.spiceinit`. The folder keeps the deck `gmid.sp`, the rawfiles and the log `gmid.log`.

## Running

Build the three default tables:

```
aardvark-sizer tables
```

The three corners run at once, one ngspice each, and each reports its progress. The tables are written to `build/gmid/gmid_tt.csv`, `gmid_ss.csv` and `gmid_ff.csv`. Every table is written beside its final name and renamed, so an interrupted run leaves no partial table.

| option | default | limits |
|---|---|---|
| `--corners` | `tt ss ff` | kit section names, each once |
| `--lengths` | `0.15 0.25 0.5 1 2 4` | 1 to 12 values, 0.15 to 100 um |
| `--vds` | `0.1 0.125 0.15 0.175 0.2 0.25 0.3 0.4 0.5 0.7 0.9 1.2 1.5` | 1 to 16 values, 1 mV to 1.8 V |
| `--temperatures` | `-40 27 85` | 1 to 6 values, -55 to 150 C |
| `--gate-steps` | `90` | 2 to 180 |
| `--output` | `build/gmid` | |
| `--runs` | the output folder | |

The whole run must finish within 900 s. The time of the default build was measured on two cores of an 8-core machine that had other jobs running, in the project's checkout after `make netlists`:

```
time taskset -c 0,1 .venv/bin/aardvark-sizer tables
```

With the thirteen drain voltages of the default grid it took 114 s of wall time (197 s of user time), and the tool's own count was 112.8 s. The earlier grid of seven drain voltages took 29.0 s on three cores (68 s of user time), so the finer grid costs about three times the simulation.

The small table `tests/cases/gmid_small/gmid_tt.csv`, which the tests read, was made by the command on its first line (tt, L = 0.5 and 1 um, VDS = 0.6 and 0.9 V, 27 and 85 C, 18 gate steps).

## Look-up

Load the table of one corner and look up a device by temperature, length, drain voltage and gm/ID:

```python
from aardvark_sizer import tables

table = tables.load("build/gmid", "tt")
pair = table.look_up("nfet_01v8", 27, 1, 0.9, 22)
width = 20e-6 / pair["id"]
```

Here the table gives VGS = 0.557 V and 0.145 uA/um, so 20 uA needs a width of about 138 um. `look_up` returns a dict with `vgs`, `gm_id` and every column from `id` to `sid_flicker`. The currents, conductances, capacitances and noise densities are per um of width, and `gm` is the target gm/ID times `id`.

The temperature must be one of the table's. Length and drain voltage may lie anywhere inside the grid and are interpolated, and every quantity that is positive throughout is interpolated as its logarithm. The length is interpolated linearly on a log scale, and the drain voltage by a monotone cubic (PCHIP) through the drain steps of each length. Along the gate sweep the look-up uses a monotone cubic (PCHIP) through the points. The gm/ID target must lie between the peak of gm/ID and the least gm/ID above the peak. The pfet_01v8 has a hump in gm/ID in moderate inversion at some lengths and temperatures, so a target can be met more than once, and the look-up then takes the crossing at the highest VGS.

`table.at_current(device, temperature, length, vds, id_per_um)` finds the VGS where the current per um of width meets a target and returns the same dict, and `table.at_gate(device, temperature, length, vds, vgs)` returns it at a given VGS. The sizer uses them for mirror copies, which run at the diode's VGS and their own VDS, and for devices whose current is fixed. The drain voltages of 0.15 V and 0.2 V were added for the folding sources and mirror sinks of `ota`, which sit there at the ends of the swing. With only 0.1 V and 0.3 V in the grid, the output conductance at 0.17 V came out 2.4 times too high.

### Between drain steps

The output conductance falls steeply just above saturation, so it is the quantity that suffers most between drain steps. With the earlier seven steps (0.1, 0.15, 0.2, 0.3, 0.6, 0.9 and 1.2 V) and a straight line in log gds between them, gds read 5 to 32 % high in the 0.3 V to 0.6 V gap, while gm and gm/ID stayed within 1.6 %. The drain steps and the cubic were chosen from one DC sweep of the drain from 0.1 V to 1.5 V in 5 mV steps, on 32 devices (both types, L = 0.5, 1, 2 and 4 um, gm/ID of 8 to 20 /V, 5 um wide, at ss), compared with each candidate look-up at 0.12 V to 0.32 V, 0.6 V to 0.8 V and 1.25 V to 1.5 V:

| drain steps | straight line in log gds | cubic in log gds | straight line in ID / gds |
|---|---|---|---|
| the earlier seven | 24 % | 30 % | 40 % |
| the thirteen of the default grid | 6.4 % | 1.7 % | 16 % |

The figures are the worst error of gds over the 32 devices. The cubic through the thirteen steps is used. `test_look_up_between_drain_steps_matches_an_operating_point` in `tests/test_tables.py` looks up both devices at gm/ID = 12 /V at VDS = 0.1625, 0.45 and 0.8 V in the built tables at tt, ss and ff, and compares gds within 5 % and gm within 2 % with a direct ngspice `op` of the same device. In its last run gds agreed within 0.3 % at all 18 points, and gm within 0.03 %.

### The amplifier's DC gain

`aardvark-sizer check ota` reads the DC gain of the sized `ota` from the tables and compares it with `ota_ac` on the schematic. Predicted over simulated gain, in V/V, the ratio was 0.799 at tt, 0.783 at ss and 0.817 at ff with the earlier drain steps, and was 0.870, 0.852 and 0.888 with the default grid on the same sizing (`make check`, after `make tables` with the thirteen steps), which moved by at most 0.04 um of finger width with no device count changed. On the present sizing, with a tail of 14 units for the integrator's phase margin ([ota](ota.md), Loop margin), `make check` gives 0.869, 0.851 and 0.887.

The remaining 1.2 dB is not a look-up error. An `op` of the earlier sizing (tail of 18 units) at tt with the output held at 0.9 V puts the sink node 10 mV higher than the sizer does, and the folding sources (9.34 um fingers) and cascodes read the 5 um table with the width scaling error above. Their gds differ from the table's by −20 % to +16 %, which nearly cancels in the output resistance (6.13 MΩ predicted against 6.29 MΩ). The sizer's formula with the simulated gm, gmb and gds of every device gives 80.2 dB against the simulated 80.8 dB, so about 0.6 dB comes from the formula itself, which leaves out the signal that the mirror side returns through the cascodes.

`table.point(device, temperature, length, vds, vgs)` returns the stored values of one grid point at the 5 um width, and `table.curves(device, temperature, length, vds)` returns every quantity along the gate sweep.

## Failures

Every failure raises `tables.TableError` with a one-line message. On the command line it is printed as `aardvark-sizer: MESSAGE` and the exit status is 1.

| case | message |
|---|---|
| no table for the corner | `no table for corner ss in build/gmid, run aardvark-sizer tables` |
| truncated or garbled rawfile | `run_tt/dc.raw: unreadable rawfile (...)` |
| rawfile with too few plots, points or vectors | `... plots where the sweep makes ...`, `... points where the sweep makes ...`, `no vector ...` |
| ngspice error | `ngspice failed at CORNER (first error line), see run_CORNER/gmid.log` |
| ngspice too slow | `ngspice did not finish CORNER within 900 s` |
| NaN or infinity in a rawfile | `... is not finite` |
| NaN or infinity in a table | `value is not finite in row N` |
| garbled table row, number or missing field | `garbled row N` |
| table with a header line gone or a column missing | `not a table written by aardvark-sizer tables`, `garbled settings line`, `the column line is not ...` |
| width in the settings line that is not a positive number | `width ... um is not a positive number` |
| table file whose settings line names another corner | `holds corner tt, not ss` |
| table with missing, extra or repeated rows | `... rows where the grid makes ...`, `a grid point is given twice`, `grid points are missing` |
| grid past an option limit | `... values of length, a table takes 1 to 12` and similar |
| look-up outside the table | `gm/ID 40 /V is outside the table's 1.229 to 27.43 /V ...`, `L = 5 um is outside ...`, `temperature 30 C is not in the table ...` |
| gm/ID that still rises at 1.8 V | `gm/ID does not fall with VGS ...` |

At the start of a build the old tables of the requested corners are removed. When one corner fails, the others that are still running are stopped and their logs written, and the tables of corners that had already finished stay.

## Checks

The tests in `tests/test_tables.py` build a tt table in ngspice (nfet_01v8 and pfet_01v8, L = 1 and 4 um, VDS = 0.9 V, -40, 27 and 85 C, 90 gate steps) and check it against the rawfiles, a second simulation and the weak-inversion slope. The figures below are from one run of these tests.

`test_table_point_matches_a_second_simulation` compares the table's nfet_01v8 point at L = 1 um, VGS = 0.7 V, VDS = 0.9 V and 27 C with a separate deck that loads the models by itself, sets `.temp 27`, runs `op` and then noise through a 1 Ω drain resistor. It passes within 2 %, and the two agreed to every printed digit:

| quantity | table | `op` |
|---|---|---|
| gm | 137.39 uS | 137.39 uS |
| gds | 0.78918 uS | 0.78918 uS |
| id | 9.9574 uA | 9.9574 uA |
| thermal noise | 4.6389e-24 A²/Hz | 4.6389e-24 A²/Hz |
| flicker noise at 1 kHz | 3.2169e-21 A²/Hz | 3.2169e-21 A²/Hz |

This covers one nfet_01v8 point at tt and 27 C. The pfet_01v8, the other temperatures and the ss and ff corners were not compared with a second simulation.

`test_weak_inversion_gm_id_is_one_over_n_ut` takes the peak of the nfet_01v8's gm/ID at L = 1 um and VDS = 0.9 V at each temperature. It computes the slope factor implied by the peak, n = 1 / (UT × gm/ID), and the slope factor from the body effect, 1 + gmb/gm. It requires both to lie between 1.2 and 1.5 and the peak to lie within 10 % of 1 / (n UT) with the body-effect n:

| temperature | peak gm/ID | n implied | 1 + gmb/gm |
|---|---|---|---|
| -40 C | 35.32 /V | 1.409 | 1.341 |
| 27 C | 27.43 /V | 1.409 | 1.334 |
| 85 C | 22.96 /V | 1.411 | 1.329 |

`test_weak_inversion_n_holds_across_temperature` requires the implied n at 27 and 85 C to agree within 3 %, because a temperature that was swapped or not applied would move it by the ratio of the two values of UT (19 %).

Note that the peak of the nfet_01v8's gm/ID lies at the first gate point, VGS = 0, at every length, drain voltage, temperature and corner of the default tables. The implied n is therefore taken at VGS = 0, and the true peak may lie below it.

`test_budget_slope_factor_is_at_most_the_n_of_the_tables` ties the channel budget to the tables. The budget bounds the integrator's bend with a tanh input pair whose slope factor is `Channel().slope_factor` in `aardvark_sizer/budget.py`, and a lower n is the conservative side. The test takes the greatest gm/ID of the nfet_01v8 at each length and temperature of the small table, computes n = 1 / (UT × gm/ID) and requires the budget's value to be no larger than the least n, which is 1.4094 (27 C, L = 1 um). In the three default tables of the timed run the least n is 1.4090 at tt, 1.4095 at ss and 1.4086 at ff, each at -40 C and L = 1 um. Those figures were computed once from the built tables and are not a test.

The other tests check the table file, the grid limits and the look-up on the small table and on shaped gm/ID curves, and the failures listed above.
