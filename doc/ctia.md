# ctia: capacitive transimpedance integrator

`ctia` is the first block of the channel that the pixel current reaches. The amplifier `ota` holds the pixel node at `vref` (0.9 V) while the pixel current charges the feedback capacitor `Ci` for 250 ns. A transmission gate across `Ci` resets it for the 250 ns before. The cell must hold the specification's integrator nonlinearity row: the final outputs for input currents from −16 uA to +16 uA lie within 0.1 % of 1.0 V of their best straight line, at every corner.

The integrator inverts. A current into the pixel node drives `out` down, by about 30 mV per uA after 250 ns at tt.

## Ports

| port | direction | description |
|---|---|---|
| `in` | in | pixel node, the integrator's summing node |
| `vref` | in | reference level, 0.9 V |
| `out` | out | integrator output |
| `rst`, `rst_b` | in | reset, asserted high, and its complement |
| `ibias` | in | 10 uA into the pin, for `ota` |
| `vdd`, `vss` | supply | 1.8 V and ground (for a lower supply, see Reset gate and charge injection) |

## Circuit

| instance | device | between |
|---|---|---|
| `xamplifier` | `ota` | `inp` on `vref`, `inn` on `in`, `out` on `out` |
| `xcapacitor` | 32 units of cap_mim_m3_1, 10 × 10 um | top plates on `in`, bottom plates on `out` |
| `xreset_n` | nfet_01v8 16 / 0.15 um, gate `rst` | `in` and `out` |
| `xreset_p` | pfet_01v8 32 / 0.15 um, gate `rst_b` | `in` and `out` |

The top plates of `Ci` face the pixel node. The bottom plate's larger capacitance to the substrate then loads `out`, which the amplifier drives, and not the summing node.

The pixel node is not a perfect virtual ground while the output ramps. The amplifier needs an input error of about the output current over its gm, and the bolometer and the reference resistor (R/2 to a fixed level) take part of the pixel current through that error. Only the fraction k reaches `Ci` (about 0.88 at tt), and k follows the amplifier's gm over the swing, which is what bends the transfer (design review, DR-3). The amplifier is sized for this loop gain (see [ota](ota.md)).

## Sizing

`aardvark-sizer size ctia` writes `sizes/ctia.json` from the sized amplifier in `sizes/ota.json`:

```
aardvark-sizer size ota
aardvark-sizer size ctia
```

`Ci` is the whole number of 10 × 10 um units that gives a 1.0 V span for ±16 uA at tt with the amplifier's k there, counted as `size ota` counts them when it sizes the amplifier around `Ci`. The command stops with an error when the amplifier was sized around another count, so the two files cannot disagree. The unit capacitance is read from the kit (2 fF/um² over the drawn size plus 0.15 um), 0.206 pF nominal, so 32 units give 6.59 pF (7.49 pF at the high capacitance corner and 5.76 pF at the low one).

The file also holds the tool's predictions at every corner, with each corner's `Ci` and resistance. The bend is the tanh input pair's bound plus the amplifier's gain drop at the end of the swing (design review, DR-17), so it is an upper bound for the integration itself and leaves out the reset gate.

| corner | `Ci` (pF) | R (kΩ) | k | span (V) | bend (% of 1.0 V) |
|---|---|---|---|---|---|
| tt | 6.593 | 10.976 | 0.854 | 1.037 | 0.050 |
| ss_hot | 7.490 | 10.817 | 0.839 | 0.896 | 0.038 |
| ss_cold | 7.490 | 14.975 | 0.902 | 0.963 | 0.038 |
| ff_hot | 5.759 | 8.165 | 0.793 | 1.102 | 0.099 |
| ff_cold | 5.759 | 10.889 | 0.867 | 1.205 | 0.082 |
| sf | 6.593 | 10.976 | 0.854 | 1.036 | 0.050 |
| fs | 6.593 | 10.976 | 0.855 | 1.037 | 0.050 |

The bound at ff_hot comes within 0.001 % of the row, while the extracted cell gives 0.055 % at that corner (see Results). `tests/test_integrator.py` compares the model with `ctia_transfer` on the schematic at tt: k is predicted as 0.854 against 0.858 simulated, and the bend as 0.050 % against 0.057 % (0.032 % since the release). The test fails when either bend is off by a factor of 2, or k by 3 %.

## Reset gate and charge injection

The gate closes across `Ci` while `rst` is high. It carries the pixel current during the reset, so `out` settles at `vref` plus the amplifier's input error less the gate's drop. The gate sits near 0.9 V, where each device has only about 0.9 V of gate drive less its threshold with body effect. At ss_cold both devices are close to off there, and the gate's own resistance, which changes with the current through it, bends the reset level and with it every final output.

`doc/review/reset_gate_study.py` runs `ctia_transfer` on the schematic with five gate widths (nfet / pfet, L = 0.15 um). Its last run gave:

| gate (um) | tt bend (%) | ss_cold bend (%) | ff_cold bend (%) | reset step at tt (mV) |
|---|---|---|---|---|
| 4 / 8 | 0.071 | 4.260 | 0.063 | 0.05 |
| 8 / 16 | 0.045 | 1.020 | 0.061 | 0.14 |
| 12 / 24 | 0.046 | 0.118 | 0.059 | 0.24 |
| 16 / 32 | 0.043 | 0.021 | 0.056 | 0.33 |
| 32 / 64 | 0.036 | 0.057 | 0.046 | 0.72 |

The bend since the release stays between 0.015 % and 0.043 % in every case, so the misses are the reset level alone. The gate is 16 / 32 um, the narrowest with margin at ss_cold (`ResetChoices` in `aardvark_sizer/integrator.py`).

The figures hold at 1.8 V. At ss_cold the integrator fails its nonlinearity row at 1.75 V, because the reset gate loses drive. With `vref` at half the supply and ±16 uA, the extracted cell gives a nonlinearity of 0.058 % at 1.8 V, 0.119 % at 1.75 V and 1.23 % at 1.71 V, with the reset level spread over 15, 34 and 72 mV, while the change since the release bends by at most 0.026 % (scratch copies of the `signoff sim` deck of `ctia_transfer` at ss_cold on 04fefc0, with the supply and `vref` changed).

When `rst` falls, the channel charge of both devices and their overlap capacitance feed into `in` and `out`. The nfet and the pfet inject charges of opposite sign and partly cancel. The charge that reaches `in` is integrated on `Ci` and appears as a step of `out` at the release. `ctia_transfer` prints it as `reset_step_mv`, the change of `out` from 1 ns before the release to 10 ns after it with no input current. It is −0.1 mV to 0.6 mV over the corners on the extracted cell. The comparator judges the change of `out` since the release, so the step cancels there. The kT/C noise sampled on `Ci` at the release (25 uV rms at 27 °C) does not appear in a transient run.

## Capacitor array

`layout/ctia.tcl` draws `Ci` as a near-square block of active units with one ring of dummy units around it. For 32 units the block is 6 × 6 places, whose last row holds two active units in the middle and four dummies, inside a ring of 28 dummies, 8 × 8 units in all. Units come from the kit's generator at its array pitch of 13.06 × 11.6 um.

| net | route |
|---|---|
| `out` | the bottom plates, joined into one metal3 sheet by filling the gaps between units, with a metal3 border at the side of the reset gate |
| `in` | the active top plates on metal4, bridged up each column and joined by one metal4 bus in a row gap, which leaves the array past the reset gate to the amplifier's `inn` |
| dummies | top plate shorted to its own bottom plate, so every dummy sits on `out`, and LVS drops it |

The unit count comes from `sizes/ctia.json`, so halving `Ci` removes whole units from both the netlist and the array. 16 units give a 4 × 4 block in a 6 × 6 array. A MIM unit has no fingers, so the capacitor group's `fingers` must be 1. The netlist renderer and the generator both stop on any other value, since the renderer would multiply it into `m` while the array draws one unit for each count.

The netlist writes the unit count as both `m` and `mult`. The kit's cap_mim_m3_1 in the library that ngspice loads scales its capacitance mismatch by 1/√(area · mult), so `Ci` draws the mismatch of all 32 units (design review, DR-36). That model has no `mf`, and ngspice takes `mf` on it without a warning and leaves the mismatch of one unit, so the netlist does not write it.

## Layout

`make layout` builds `build/gds/ota.gds` and then `build/gds/ctia.gds`. The generator reads the amplifier's GDS unchanged and places it mirrored, with its `out` column facing the array. It finds every point where it joins the amplifier from the amplifier's labels and paint, so a new amplifier sizing needs no change here. The reset gate stands in a column between the array and the amplifier, nfet below the `in` bus and pfet above it in its own n-well, with its own taps. `rst` and `rst_b` run straight to the bottom and top edges on metal2.

The generator checks the fields of `sizes/ctia.json` that it reads before it draws, as the amplifier's does ([ota](ota.md), Sizes the generator draws): the capacitor is cap_mim_m3_1 of 2 um to 30 um a side with `fingers` 1, each reset device is one finger of its model, and the dummy ring is a whole number of 1 or more. A field that fails stops it with one line, such as `ctia: error: sizes/ctia.json groups.capacitor.fingers = 2: ...`, and `make layout` fails without a GDS.

Both generators source `layout/draw.tcl`, which holds the drawing helpers that are not about one cell: units and grid, painting, vias, tracks, tap strips, the kit's device generator and the placement and measuring of its devices, rows and the generic routing within devices.

The cell is 169.1 × 92.6 um (15,662 um²). Every port is labelled in the top cell: `in`, `vref` and `out` on metal4, `rst`, `rst_b`, `ibias` and `vdd` on metal2, `vss` on metal1. `signoff run` finds it clean in DRC and in LVS, with all 21 devices and 8 ports matched and the amplifier's 18 devices compared inside it.

In the extracted netlist of the signoff run below, the `in` node holds 11 fF of wiring capacitance to `vss`, about 18 fF to all fixed nets together, and 377 fF to `out` besides `Ci`. Of the 377 fF, 304 fF is Magic's count between the plates of the 32 units, most of which capm shields in silicon (see Known limits).

## Testbench

`benches/ctia_transfer.sp` drives 17 fixed currents from −16 uA to +16 uA in steps of 2 uA into the pixel node, one per 500 ns cycle, in one transient run. Each cycle resets `Ci` for 250 ns and integrates for 250 ns. The current steps at the start of each reset, so the reset also carries the pixel current, as it does in the channel. The pixel node holds the blind reference resistor from `vdd` and the bolometer to `vss`, both res_xhigh_po 5.73 × 31.2 um as in the channel budget, 2 pF for the bolometer line and the DAC output, and `out` carries 1 pF of comparator input.

| figure | meaning |
|---|---|
| `nonlinearity_pct` | largest deviation of the 17 final outputs from their least-squares line, in % of 1.0 V (the row's figure) |
| `release_nonlinearity_pct` | the same for the change of `out` since the release, which the comparator and the ADC see |
| `gain_mv_per_ua` | slope of that line, negative because the integrator inverts |
| `k` | fraction of the input charge that reaches `Ci`, from the pixel node's charge balance at +16 uA and −16 uA: the input charge less the charge into both resistors and into the 2 pF |
| `span_v` | largest less smallest final output |
| `reset_step_mv` | change of `out` across the release with no input current |

`tests/test_integrator.py` checks the bench's arithmetic on `tests/cases/ctia_ideal.spice`, an integrator of ideal elements whose output bends by a known square and cube of the voltage on `Ci`. The bench reads the bend within 3 % of the value from numpy, with the larger deviation at +16 uA for one sign of the cube and at −16 uA for the other, and a bend just past 0.1 % reads past it. A known feedthrough capacitor from `rst` gives the reset step's sign and size, and the straight ideal integrator gives k = 1, the slope of 250 ns / 6.8 pF and its span. On the schematic, k from the charge balance agrees with k from the slope and the nominal `Ci` within 1 %.

## Results

The row holds at every corner on the extracted `ctia`, worst 0.069 % of 1.0 V at ff_cold. The figures below come from `signoff run signoff/frontend.toml` (each run's log under `build/signoff/frontend/spec/ctia_transfer/`), with `ctia` extracted with capacitance only, as `signoff/frontend.toml` sets it. Each corner takes its own process, temperature, and R and C levels.

| corner | bend (% of 1.0 V) | since release (%) | gain (mV/uA) | k | span (V) | reset step (mV) |
|---|---|---|---|---|---|---|
| tt | 0.057 | 0.031 | −30.22 | 0.855 | 0.967 | 0.30 |
| ss_hot | 0.050 | 0.028 | −26.79 | 0.859 | 0.857 | 0.15 |
| ss_cold | 0.058 | 0.022 | −28.52 | 0.886 | 0.912 | 0.46 |
| ff_hot | 0.055 | 0.048 | −32.50 | 0.815 | 1.039 | −0.10 |
| ff_cold | 0.069 | 0.039 | −34.16 | 0.849 | 1.093 | 0.48 |
| sf | 0.052 | 0.031 | −30.17 | 0.856 | 0.965 | 0.49 |
| fs | 0.052 | 0.032 | −30.24 | 0.854 | 0.967 | 0.09 |

The tool's bound (see Sizing) covers the bend since the release at every corner. The final outputs also carry the reset level's bend, which the model leaves out, and they lie over the bound at tt, ss_hot, ss_cold, sf and fs by up to 0.020 % of 1.0 V (ss_cold). At ff_hot the bound is 1.8 times the bend. The span is about 6 % under the schematic's, because the extraction adds capacitance between the plates of each unit, most of which the MIM's own model holds already (see Known limits).

Wire resistance changes little. `make ctia-rc` runs `ctia_transfer` at every corner on `ctia` extracted twice, with capacitance only and with wire resistance (12,849 wiring resistors), the second through `-D ctia_parasitics=rc` on the signed-off configuration. It writes its figures, with the command, commit and date of its run, to [ctia: wire resistance cross-check](ctia_rc.md). Its last run, `make ctia-rc JOBS=4` on commit 503adc1 from Tue Dec 22 02:50:10 UTC 2026, on this layout and sizing, gave bends with wire resistance of 0.057 %, 0.053 %, 0.051 %, 0.061 %, 0.066 %, 0.052 % and 0.058 % in the order of the table above. That is at most 0.007 % of 1.0 V from its own bends with capacitance only (ss_cold), which equal the table above. Each corner's run with wire resistance took 14.0 to 15.6 minutes, four at a time, against 20 seconds with capacitance only. The sign-off therefore extracts `ctia` with capacitance only, and CI never runs `make ctia-rc`, so you must run it again after a change to the layout of `ctia` or `ota`. `ota` keeps its wire resistance for its own benches.

The two res_xhigh_po devices in the testbench are the bolometer and the blind reference resistor, which belongs to `channel`. `signoff run` notes that they lie in no layout yet.

## Planted fault

`tests/faults/ci_halved.patch` builds `Ci` from 16 of its 32 units in `sizes/ctia.json`, and its `[[fault]]` entry remakes the netlists and layouts in the fault's copy with `make netlists layout`. The same currents then ask for twice the output swing, the output runs into the rails, and `integrator_nonlinearity` fails at all seven corners, from 2.7 % (ss_hot) to 10.6 % (ff_cold) in the run above. The design is unchanged by it.

## Crossings

`aardvark-sizer crossings benches/ctia_transfer.sp --passives` runs the bench at every process at −40, 27 and 85 °C, each with R and C nominal, both low and both high, 45 runs that take in the seven corners. Slow transistors cold with low R and C (ss_cold_rc_low) and fast transistors hot with high R and C (ff_hot_rc_high) are the crossings of passives against transistors that the corners leave out. It was run once on the extracted netlist of the signoff run above (interdigitated loads, tail of 14 units), whose worst corner is 0.069 % at ff_cold, and once on the schematic:

```
aardvark-sizer crossings benches/ctia_transfer.sp --passives --netlist build/signoff/frontend/netlists/ctia.spice
aardvark-sizer crossings benches/ctia_transfer.sp --passives --netlist build/cells/ctia.spice --netlist build/cells/ota.spice
```

| figure | extracted, worst of 45 | where | schematic, worst of 45 | where |
|---|---|---|---|---|
| bend (% of 1.0 V) | 0.090 | tt_cold_rc_low | 0.097 | tt_cold_rc_low |
| bend since release (%) | 0.052 | ss_hot_rc_low | 0.062 | ss_hot_rc_low |
| k, least | 0.812 | ss_hot_rc_low | 0.816 | ss_hot_rc_low |
| span (V), largest | 1.114 | ss_cold_rc_low | 1.191 | ss_cold_rc_low |
| reset step (mV) | −0.20 to 0.61 | fs_hot_rc_low, sf_cold_rc_low | −0.13 to 0.58 | fs_hot_rc_low, sf_cold_rc_low |

| crossing | extracted bend (%) | span (V) | schematic bend (%) | span (V) |
|---|---|---|---|---|
| ss_cold_rc_low | 0.075 | 1.114 | 0.083 | 1.191 |
| ff_hot_rc_high | 0.033 | 0.853 | 0.034 | 0.900 |

No crossing misses the row and none stops the integrator, but the margin at the crossings is thin. The worst is tt at −40 °C with low R and C, 0.090 % extracted and 0.097 % on the schematic, against 0.069 % at the worst corner, and ss at 27 °C with low R and C follows at 0.087 % and 0.097 %. The first tool sizing, with a tail of 18 units, gave 0.064 % and 0.075 % at its worst crossing. The lower loop gain that buys the phase margin ([ota](ota.md), Loop margin) costs this. Low R and C together give the widest span, because the same current meets the smallest `Ci`, and the lowest k, because R/2 is smallest. At ss_cold_rc_low the schematic's output reaches about 0.31 V to 1.50 V, a little past the swing of 0.33 V to 1.47 V.

## Loop gain

The integrator's loop runs from `out` through `Ci` to the pixel node and back through the amplifier's inverting input, all inside `ctia`, so no port of the cell can break it. `benches/loop_gain.py` breaks it in a copy of the netlist instead. It moves the gate of every MOS device on `in` to a new node and places a probe between `in` and that node, a voltage source in series and a current source into `in`. One AC run with each source gives the voltage ratio Tv and the current ratio Ti, and the loop gain is T = (Tv Ti − 1) / (Tv + Ti + 2), Middlebrook's double injection in Tian's form. It is exact whatever the two sides of the break load each other with, so all the capacitance of the `in` net stays in the loop, including its coupling to the amplifier's nodes. The script descends into subcircuits, so it breaks the extracted cell, which is flat, and the schematic, where the gates lie inside `ota`. It stops with one line when it finds no gate on the net, a garbled netlist or a failed simulation.

`benches/ctia_loop.sp` gives the surroundings of `ctia_transfer`: both res_xhigh_po resistors on the pixel node, 2 pF there, 1 pF on `out`, `vref` at 0.9 V and the reset open. An ideal 1 MH inductor from `out` to the pixel node holds the operating point that the reset leaves (`out` at the pixel level) and is open from the sweep's start at 1 kHz. The `ctia_loop` bench runs the script once for each corner (about 3 s on the extracted cell and 1 s on the schematic), and the row `ctia_loop_phase_margin` asks for 60° at every corner on the extracted cell.

| figure | meaning |
|---|---|
| `phase_margin_deg` | 180° plus the phase of T at its last fall through 0 dB (the row's figure) |
| `crossover_hz` | frequency of that fall |
| `loop_gain_at_1meg_db` | \|T\| at 1 MHz |
| `voltage_phase_margin_deg`, `voltage_crossover_hz` | the same for Tv alone, which a voltage source at the gate would give |

The current half matters here. At 1 MHz and tt the gate of the pair's inverting half holds 0.68 pF, while the pixel node seen from the break holds only 3.16 pF, because `out` is free and `Ci` then reaches ground through the 1 pF load (`.venv/bin/python doc/review/loop_coupling_study.py` on the extracted cell). A voltage source alone draws the gate's own current from the pixel node and counts it as returned signal, which lifts the margin by 8° to 10°. The first `ota_loop` broke the amplifier's loop in that way and read its stretch row about 10° high (design review, DR-26). It now injects a current at the same break as well, and an inductor holds its output at the pixel level. On its own circuit at tt on the schematic the probe gives the bench's 68.5° and its voltage half the bench's 77.4°, each within 0.01° (`tests/test_loop_gain.py::test_probe_matches_ota_loop`).

`tests/test_loop_gain.py` runs the script on `tests/cases/loop_two_pole.spice`, a two-stage gm-C cell of ideal elements with a square-law nfet whose 1 pF of gate capacitance is a third of its node. The script gives 61.61° at 86.13 MHz against the return ratio by hand within 0.05° and 0.2 %, and its voltage half gives the hand figure for a voltage source alone (73.5°). The same cell with its first stage in a subcircuit gives the same figures. A break between two passive admittances gives T = 0, and a netlist with no gate on the net, a garbled netlist, a failed simulation and a loop that never crosses 0 dB each stop the script.

The figures below come from `signoff run signoff/frontend.toml` on the extracted `ctia` (logs under `build/signoff/frontend/spec/ctia_loop/`), and from `signoff sim signoff/frontend.toml ctia_loop --schematic --corner CORNER` on the schematic. The row holds at every corner, worst 62.6° at ss_cold.

| corner | margin, extracted (°) | crossover (MHz) | gain at 1 MHz (dB) | Tv alone (°) | margin, schematic (°) |
|---|---|---|---|---|---|
| tt | 66.7 | 41.9 | 15.5 | 75.0 | 68.6 |
| ss_hot | 67.2 | 37.7 | 15.7 | 75.3 | 69.4 |
| ss_cold | 62.6 | 47.7 | 17.9 | 70.8 | 64.3 |
| ff_hot | 72.4 | 37.1 | 12.9 | 80.9 | 74.2 |
| ff_cold | 66.7 | 47.2 | 15.1 | 75.4 | 68.2 |
| sf | 66.0 | 42.1 | 15.5 | 74.2 | 67.9 |
| fs | 67.6 | 41.7 | 15.4 | 76.0 | 69.5 |

The first tool sizing, with a tail of 18 units, gave 53.8° at ss_cold on the extracted cell and failed the row at every corner but ff_hot. The amplifier was sized again for this row, with less gm and so a lower crossover ([ota](ota.md), Loop margin). The stretch row `integrator_loop_phase_margin`, from `ota_loop` with its lumped 8 pF, read 61.3° to 67.0° in the same run.

The extraction costs 1.4° to 2.2°, and little of it is the `in` net. `doc/review/loop_coupling_study.py` edits the extracted netlist of the signoff run above and runs the loop bench on each copy at tt and ss_cold.

| extracted `ctia` | tt (°) | ss_cold (°) |
|---|---|---|
| as extracted | 66.73 | 62.58 |
| `in` coupled to the amplifier's nodes as in `ota` alone | 66.73 | 62.58 |
| `in` to `fold_right` and the tail removed | 66.61 | 62.47 |
| every wiring capacitor removed | 67.22 | 62.95 |
| and the devices' drain and source areas removed too | 68.61 | 64.32 |

The last copy gives the schematic's figures, so about 0.4° of the cost lies in the wiring and the rest in the drain and source junctions of the extracted devices, which the schematic leaves out. The `in` net's 11.69 fF to `fold_right` and 11.43 fF to the tail belong to the pair itself, because `ota` extracted alone holds 11.53 fF and 11.37 fF from `inn` to those nodes. The metal4 bus over the amplifier therefore adds less than 0.2 fF to each, and it does not move the margin. Taking the two capacitors out lowers the margin by about 0.1°, since their load on `in` lowers the crossover, so the bus was not moved. The extracted `ctia` carries capacitance only, so the coupling moves no DC offset either.

The row also catches two mutations of `sizes/ota.json` that the design review found to keep every binding row, doubled `bias_cascode_n` and doubled `source_p` fingers, which only the stretch row flagged before. Each was built in a scratch copy of the present sizing with `make netlists layout` and run with `signoff sim signoff/frontend.toml ctia_loop --corner CORNER` (extracted) and the same for `ota_loop`.

| corner | `bias_cascode_n` × 2, `ctia_loop` (°) | `source_p` fingers × 2, `ctia_loop` (°) |
|---|---|---|
| tt | 64.2 | 63.2 |
| ss_hot | 64.7 | 63.6 |
| ss_cold | 60.2 | 58.9 |
| ff_hot | 69.9 | 69.0 |
| ff_cold | 64.4 | 63.3 |
| sf | 63.5 | 62.3 |
| fs | 65.0 | 64.2 |

On the present sizing the doubled `source_p` fingers fail the row at ss_cold, but the doubled `bias_cascode_n` keeps 60.2° there and passes. At ss_cold they cost 2.4° and 3.7° against the design's 62.6°, and only the second costs more than the row's margin of 2.6°. On the first tool sizing, whose margin was under the row, both fell 2.6° to 4.2° further and failed at every corner. A designer would still reject the first mutation, so it is a miss of the row that the design review lists (DR-26).

## Known limits

The tool's bend leaves out the reset gate, so it is not a bound on the row's figure, which includes the reset level (see Results). The test against the simulation allows a factor of 2.

The extracted `Ci` is 5.72 % over the schematic's 6.5934 pF, and about 4 % of it is not in silicon. Magic's tech file has no capacitance rule for capm and orders capm's plane outside metal3 and metal4, so Magic never treats capm as a shield between a unit's metal4 pad and the metal3 bottom plate. It counts 9.487 fF between the plates of each unit besides the MIM:

| term | Magic (fF) | by hand from the tech file (fF) | in silicon |
|---|---|---|---|
| metal4 pad over metal3, 9.61 × 9.61 um at 84.03 aF/um² | 7.760 | 7.760 | under capm, held by the MIM's area term |
| fringe of the pad's edges onto metal3 at 70.52 aF/um | 1.258 | 1.258 | 0.711 fF of it lands past capm's edge, which the MIM's edge term may hold |
| metal4 sidewall from the pad to the strap, 1.355 um at 94.0 aF/um | 0.469 | 0.469 | real |

With capm erased or never drawn the unit gives the same 9.487 fF. Over 32 units that is 303.6 fF, of which 15.0 fF (the sidewall) to 37.8 fF (with the fringe past capm's edge) is real. With the 73.8 fF of wiring beyond the units, the real `Ci` is then 1.35 % to 1.69 % over the schematic's, so the extracted `Ci` reads 4.0 % to 4.3 % high, the extracted span reads about 4 % small and the extracted bend may read low (design review, DR-21). The terms come from

```
signoff extract signoff/frontend.toml ctia
.venv/bin/python doc/review/mim_unit_terms.py --netlist build/extracted/ctia.spice
```

which extracts the unit in Magic as drawn, with capm erased, as bare metal, as its two metal4 bars alone and as its pad over metal3 of the pad's own footprint (`doc/review/mim_unit_extraction.tcl`, about 1 s), and reads the 377.4 fF between `in` and `out` from the extracted `ctia`. The extraction is the sign-off command's and the project cannot change it, so the schematic runs of `ctia_transfer` at every corner and crossing, which lack the doubled terms, stay the project's own check of the row. They stay under it.

`k` in `ctia_transfer` counts only the testbench's own elements on the pixel node. The cell's own capacitance from `in` to fixed nets (about 20 fF) moves by the pixel node's 20 mV or so and is left out, an error of about 0.01 %.
