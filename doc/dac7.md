# dac7: 7-bit current DAC

`dac7` cancels the offset current of each pixel at the pixel node. It sources or sinks up to 63 steps of about 0.248 uA into `out`, which is tied to the pixel node at 0.9 V. The calibration state machine sets the code, and the integrator then sees only what is left. The cell has no layout yet, so signoff holds its schematic to the specification's DAC rows.

## Ports

| port | direction | description |
|---|---|---|
| `code6` | in | sign: 1 sources current into `out`, 0 sinks it |
| `code5` to `code0` | in | magnitude, 0 to 63, logic levels 0 and 1.8 V |
| `out` | out | current output, held near 0.9 V by the integrator (0.85 V to 0.95 V in use) |
| `iref` | in | 10 uA into the pin from a precision reference |
| `vdd`, `vss` | supply | 1.8 V and ground |

The full scale follows `iref`. The full-scale rows hold with exactly 10 uA, and the least full scales in Results leave the reference about 0.8 % at the corners and 0.2 % with mismatch, less than the tolerance of an ordinary 1 % reference.

The cell needs no other pin. Its bias voltages, the dump of the steered units and the cancel of its standing current are all inside.

## Sign convention

| code6 | magnitude m | current into `out` | level |
|---|---|---|---|
| 1 | m | +m LSB | +m |
| 0 | m | −m LSB | −m |
| 1 | 0 | near zero | +0 |
| 0 | 0 | near zero | −0 |

A current into the pixel node drives the integrator's output down, so a sourcing code moves `out` of `ctia` down.

## Circuit

**Units.** The core holds 63 equal pfet_01v8 units, each ten times the output LSB (2.484 uA). A unit is a stack of three pfets of 60/20 um, so the stack has W/L = 1 and 3600 um² of gate. The upper four magnitude bits switch 15 matrix cells of four units, and the lower two bits switch a cell of two units (`code1`) and a cell of one (`code0`). The units of a cell always switch together, so the netlist draws each cell as one stack with `m` and the kit's `mult` set to its unit count. The instance then draws the mismatch of the cell's summed area.

**Steering.** Every cell has two pfet switches of 4/0.5 um per unit, one to the sum node and one to the dump (`vss`), so no unit ever turns off. A switch that conducts has its gate at `switch_low`, a bias near 0.25 V, not at ground. It then works in saturation as the cell's cascode, and the unit's drain sits at the same voltage on either branch. Two low-swing inverters (pull-down to `switch_low`) drive each pair.

**Decoder.** The row is `code5` and `code4` (R, 0 to 3) and the column is `code3` and `code2` (C). Cell 4r + c steers to the sum node when r < R, or when r = R and c < C, which is one AND-OR-INVERT gate per cell fed by row lines (all, current) and column thermometer lines. Cell (3, 3) does not exist, since 15 cells cover the upper codes 0 to 15. The decoder is drawn of nfet_01v8 and pfet_01v8 gates of 1/0.15 um and 2/0.15 um.

**Unit reference.** `iref` flows into 51 nfet bias units (each a stack of three 4/20 um nfets) in a low-voltage cascode. A copy of 38 units pulls the current of three unit stacks through an always-on switch, whose gate is the gate of every core unit. The unit current is 10 uA × 38 / (51 × 3) = 2.484 uA by counts alone, so the mean LSB is 0.2484 uA, 0.978 of the nominal 16 uA / 63.

**Output mirror.** The sum node feeds ten equal nfet input units of 34/17 um against one equal output unit, never a ratioed W/L. The inputs sit in a low-voltage cascode (gates on the sum node). The output unit's cascode is one of two nfet sign switches in saturation, with their gates at `cascode_n` when on: to `out` when `code6` = 0, or to the source mirror's input when `code6` = 1.

**Source mirror.** Four equal pfet units a side (28/20 um) mirror the output unit's current into `out`, both sides cascoded. A source follower of 800/0.5 um (40 uA) drives the mirror's gates from its input node. The input node then sits near 1.1 V to 1.3 V, where the nfet switches that feed it stay in saturation, and the follower's current, not the mirror's, charges the 14 pF of gate. The loop through the follower has two poles. The tool sizes an nfet capacitor of 26.5/20 um (3.1 pF) on the input node as 2 × gates × gm of the mirror / gm of the follower. The loop stays underdamped and rings after every code change (see Settling).

**Standing current.** 30 standing units steer to the sum node at every code, so the output mirror carries 74.5 uA at code 0 and its output unit 7.45 uA (design review, DR-10). A zero cancel of 38 bias units (10 uA × 38 / 51 = 7.45 uA, equal by counts) is steered opposite to the output unit. Sinking, the output unit takes code and standing current from `out` and the cancel feeds the source mirror, which returns 7.45 uA into `out`. Sourcing, the output unit feeds the source mirror and the cancel takes 7.45 uA from `out`. Both mirrors therefore carry at least 7.45 uA at every code, and the two zeros differ only by twice the mismatch of the standing current against its cancel. The cancel's switches are its cascodes, with their gates at `cascode_reference`, so its units sit at the drain voltage of the reference units.

**Sign drive.** All four sign switches are driven in one stage from `code6` and its complement, so the output unit and the zero cancel change routes within a fraction of a nanosecond of each other. Each driver is a pass nfet and a pull-down, with a pfet whose well is tied to its own rail. The high levels come from two rails of their own, `sign_high` and `zero_high`, copies of `cascode_n` and `cascode_reference` at eight times their current, so a sign change charges the switch gates in a few nanoseconds and leaves the mirrors' cascode gates alone.

**Bias.** `cascode_p` comes from a pfet diode pulled by an iref copy. `cascode_n`, `cascode_reference`, the sign rails and the follower's bias are fed by pfet copies of a quiet diode branch (`feed_gate`). That branch carries no switch gates, because the core's drivers dump charge into `switch_low` at every code step, and a 1 uA diode takes microseconds to remove it. `switch_low` itself runs at eight times the quiet branch's current. No bias loop can rest at zero, because every feed starts from iref. The unit gates charge slowly, so the levels settle only some hundreds of microseconds after power-up or after `iref` returns, and a calibration must start after that.

## Sizing

Run the sizer from the project folder:

```
aardvark-sizer size dac7
```

It takes about three minutes on 6 cores and writes `sizes/dac7.json`, or nothing when no candidate meets the budget or keeps every device in saturation.

**Mismatch.** The tool measures the kit's mismatch itself, in one ngspice run at tt with `tt_mm` and a fixed seed: 200 devices of each set, each sharing the gate of a diode of its own size. The unit is measured at 100 and 400 um² (single devices at W/L = 1) and 1600 um² (a stack of two), the output mirror unit and the source mirror unit at three areas each, and the bias unit stack at its own size. The relative current sigma is fitted against 1/√(WL), and the threshold constant follows from the single devices' gm/ID:

| set | current constant | threshold constant |
|---|---|---|
| unit, pfet | 4.33 % um | 6.05 mV um |
| output mirror unit, nfet | 2.38 % um | 3.15 mV um |
| source mirror unit, pfet | 3.79 % um | 5.76 mV um |
| bias unit, stack of three | 0.196 % at 240 um² | |

The kit's own constants are 5.86 mV um (pfet_01v8) and 3.36 mV um (nfet_01v8) of threshold per √(WL), which the fits meet within their 5 % error for 200 samples.

**The budget.** One sum sizes the DAC, in nominal LSB (16 uA / 63), from the calibration's residual budget (design review, DR-22):

mean step + each side's gain spread + 3.5 σ of the step error + 4 d ≤ 1.

- The mean step comes from the count ratios. The tool takes every set of counts whose mean step is 2 to 3 % below the nominal LSB and whose zero cancel equals the standing current exactly.
- Each side's gain spread is three sigma of the larger side's gain error (the iref chain, the output mirror's ratio at full scale and, for the source side, the source mirror's), plus 0.1 % for the full scale's drift over the corners, which the tool's own corner runs check.
- The step error at each code is the switched units' sigma (one, three, one or seven units in turn, seven at a carry) and each mirror's threshold sigma times gm/ID at that code's current (design review, DR-23). The sum takes 3.5 times the worst, which is the carry from code 3 to 4 on the source side.
- d is what is left, a quarter of it.

It searches counts, unit stacks of one to three parts, output mirror lengths and source mirror lengths, and keeps the candidates whose lowest full scale (three sigma of gain and offset together, less the corner drift) stays at or above 15.52 uA, whose output mirror settles with a time constant of at most 45 ns at code 0, whose source loop's first-order estimate (2 × gates / gm of the follower, as if the input node were the loop's only pole) is at most 45 ns too, and whose precision devices take at most 0.4 mm². That bound is on the estimate, not on the loop's settling (see Settling). It takes the largest d, renders the netlist, and checks every unit, conducting switch, cascode and mirror device in saturation at ss_cold and ff_hot with `out` at 0.85, 0.9 and 0.95 V, at codes 0, 64, ±1 and ±63. The first two candidates failed that check (the source mirror's input cascode at ff_hot), and the third is the sizing. Last, it runs an operating point of the chosen cell at each of the seven corners of the specification, at −0 and at +63 with `out` at 0.9 V and `iref` from a source of its own, and writes the current into `vdd` and the full scale to the `supply` section of `sizes/dac7.json`, which `aardvark-sizer budget` reads (see [budget](budget.md), Supply current).

| term | nominal LSB |
|---|---|
| mean step | 0.97794 |
| gain spread, either side | 0.00511 |
| 3.5 σ of the step error | 0.00968 |
| 4 d | 0.00727 |
| d | 0.00182 (0.46 nA) |
| largest step bound, 1 − 4 d | 0.99273 |

The row `dac_largest_step` and its 40-sample row hold each side's largest step to 0.992, the bound rounded down. A test checks the rows against the sizes file.

The allowance d is far below the plan's 1.3 nA. The unit stack alone takes 3.5 × √7 × 0.072 % = 0.67 % of the sum at the carry, and both mirrors add their threshold sigma times gm/ID at code 4, where the currents are lowest. A stack of two parts gives d = 0.0006 LSB, and one part leaves no d at all. The full-scale rows set the mean step: a lower mean step would leave more d but put the lowest full scale under 15.52 uA. Design review DR-32 records what this does to the comparator's decisions.

## Testbenches

`dac_static` sets all 128 codes in one ngspice run by `alter` of the seven code sources and `op`, with `out` held at 0.9 V by a voltage source, and then codes 0, 63, 64 and 127 with `out` at 0.85 V and at 0.95 V. It writes each current to `dac_levels.txt` in its run folder, and the operating points of the devices that the sizer checks in saturation, at the four end codes, to `dac_saturation.txt`. Its post script `benches/dac_levels.py` prints the figures.

| figure | meaning |
|---|---|
| `dnl_lsb` | largest absolute DNL over the 127 signed levels, in average LSB; level 0 is the mean of +0 and −0 |
| `inl_lsb` | largest absolute end-point INL over the 127 signed levels, in average LSB |
| `full_scale_source_ua`, `full_scale_sink_ua` | current at +63 and at −63 (the sink as a positive number) |
| `largest_step_source_lsb`, `largest_step_sink_lsb` | each side's largest step from its own zero (+0 is code 64, −0 is code 0), in nominal LSB |
| `largest_step_lsb` | the larger of the two, which the rows `dac_largest_step` and `dac_largest_step_mismatch` judge |
| `level_zero_na`, `zero_split_lsb` | level 0, and +0 − (−0) in nominal LSB (design review, DR-31) |
| `source_change_085_pct` and the like | change of each full scale, and of level 0 in nA, for `out` at 0.85 V and 0.95 V against 0.9 V |
| `saturation_margin_v` | least \|VDS\| − \|vdsat\| over the checked devices that conduct, at codes ±0 and ±63 and all three `out` voltages (Saturation margin) |

`dac_settling` steps the code at time 0, each step from the operating point at its first code. It drives the sign and the magnitude from sources of their own, so −0 (`code6` = 0) and +0 (`code6` = 1) are two codes. The steps are those of the calibration's search:

| step | why |
|---|---|
| −0 → +1, −0 → −1 | the first code after the measure step, which leaves every code bit low |
| −0 → +0 | the sign alone, with both mirrors at the standing current |
| +1 → −1 | a sign change at one LSB |
| +3 → +4, −3 → −4 | a carry into the matrix on each side |
| −0 → +63, −0 → −63 | the largest load after the measure step |
| +63 → −63 | the largest sign change |

The bench integrates the output current from 250 ns to 500 ns after the step, as the integrator will after a code change at the start of reset, and compares that charge with the final current (an operating point at the second code) times 250 ns. Each step's figure is printed in nominal LSB × 250 ns, named by its codes with the zero's sign spelt out (`settling_minus0_to_plus63_lsb`), and `settling_error_lsb` is the worst of the nine. The row `dac_settling_error` holds it to 0.005 at every corner (design review, DR-5 and DR-10).

The bench integrates with Gear's rule at `reltol=2e-5` and a maximum step of 0.5 ns, because the trapezoidal rule leaves the current in `vout` alternating from one time step to the next (see Settling).

One `dac_static` run takes about 80 s on one core (design review, DR-37), and one `dac_settling` run of the nine steps takes 29 s at tt when it runs alone (`signoff sim signoff/frontend.toml dac_settling --corner tt --schematic --samples 0 -j 1` on 62484d3), 32 to 47 s at the seven corners with three runs at a time.

## Results

The figures below are from `signoff run signoff/frontend.toml` on 242a8bc, on the schematic, since the cell has no layout yet (its `[[cell]]` entry has `layout = ""`). Signoff holds the schematic to every DAC row and reports each static row as met on the schematic (the settling row is not, see Settling), while the rows themselves stay open in `signoff/pending` until the layout exists.

| corner | DNL (LSB) | INL (LSB) | full scale, source (uA) | full scale, sink (uA) | largest step (LSB) |
|---|---|---|---|---|---|
| tt | 0.0020 | 0.0050 | 15.6474 | 15.6445 | 0.9781 |
| ss_hot | 0.0012 | 0.0044 | 15.6480 | 15.6446 | 0.9781 |
| ss_cold | 0.0046 | 0.0077 | 15.6452 | 15.6423 | 0.9781 |
| ff_hot | 0.0005 | 0.0043 | 15.6492 | 15.6457 | 0.9785 |
| ff_cold | 0.0035 | 0.0066 | 15.6468 | 15.6438 | 0.9781 |
| sf | 0.0026 | 0.0029 | 15.6453 | 15.6445 | 0.9781 |
| fs | 0.0017 | 0.0078 | 15.6492 | 15.6442 | 0.9785 |
| limit | 0.5 | 0.5 | 15.52 to 16.48 | 15.52 to 16.48 | 0.992 |

Over the 40 mismatch samples at tt:

| row | least | greatest | limit |
|---|---|---|---|
| `dac_dnl_mismatch` | 0.0037 | 0.1617 (sample 21) | 0.5 |
| `dac_inl_mismatch` | 0.0045 | 0.1854 (sample 21) | 0.5 |
| `dac_full_scale_source_mismatch` | 15.557 (sample 17) | 15.739 | 15.52 to 16.48 |
| `dac_full_scale_sink_mismatch` | 15.553 (sample 31) | 15.718 | 15.52 to 16.48 |
| `dac_largest_step_mismatch` | 0.9772 | 0.9843 (sample 4) | 0.992 |

Every static row is met at every corner and in every sample. The worst DNL and INL come from the split between the two zeros, −0.27 to +0.32 LSB over the samples (sigma 0.13 LSB), of which level 0, the mean of the two, takes half on each side (design review, DR-31). The plot shows it for the worst sample.

Every kit device of the cell carries `mult` equal to its `m`, so a cascode, switch or feed drawn as one instance of several units draws the mismatch of all of them (design review, DR-36). Before 242a8bc only the units, the mirrors and the bias stacks did, and the sign-off run of 2116ae8 read a little wider over the same 40 samples: the worst INL 0.1894 LSB, the lowest full scales 15.556 and 15.552 uA and the largest step 0.9848 LSB.

![DNL and INL against the signed level](dac7_levels.png)

The plot is drawn by `doc/dac7_levels_plot.py` from the `dac_levels.txt` of the tt run and of sample 21 of the sign-off run of 242a8bc, and the command that drew it is printed at its foot.

The supply current at tt is 391.9 uA at −0, from the tool's own operating point with `iref` drawn from `vdd`, and the sizer's branch sum gives 394.5 uA. It is the same at every sinking code, because the core's units are steered. When the DAC sources, the source mirror's two sides carry the sourced current, so the current into `vdd` rises by 1.978 times it, from 381.85 uA at −0 to 412.80 uA at +63 without `iref` (the `supply` section of `sizes/dac7.json`, written by `aardvark-sizer size dac7` on 6968e34). Over the seven corners the cell draws 381.2 to 382.7 uA at −0 and 412.1 to 414.9 uA at +63.

## Predictions against the sign-off

`aardvark-sizer check dac7` reads the `dac_static` runs of the last sign-off and compares them with `sizes/dac7.json`. It prints every figure that is more than 25 % off, and each side's largest-step sigma that is more than 30 % off. On the run above:

| figure | predicted | sign-off | ratio |
|---|---|---|---|
| full scale, source and sink, every corner | 15.6471 uA | 15.6423 to 15.6492 uA | 1.00 |
| largest step, source, mean over 40 samples | 0.98063 | 0.98060 | 1.00 |
| largest step, source, sigma | 0.00157 | 0.00180 | 0.87 |
| largest step, sink, mean | 0.98061 | 0.98054 | 1.00 |
| largest step, sink, sigma | 0.00144 | 0.00166 | 0.87 |
| level-0 INL, sigma | 0.0199 | 0.0224 | 0.89 |

No prediction misses by more than 25 %. The sigmas read 11 to 13 % low (18 to 20 % on 2116ae8, before the cascodes and switches drew the mismatch of all their units), because the draws of the sizer model the units and both mirrors, not the sign switches' own rails, whose mismatch shifts the output unit's drain against the inputs'. CI runs the command after the sign-off.

## Saturation margin

`dac_static` also records how far each current-carrying device sits above saturation. At codes −0, +0, −63 and +63, with `out` at each of its three voltages, the deck writes the current, VDS and vdsat of the 28 devices that `aardvark-sizer size dac7` checks: the drain-side part of every bias and unit stack, the switches of the first and last matrix cells and of the standing and reference cells, both mirrors with their cascodes, the sign switches and the source follower. The post script prints the least |VDS| − |vdsat| over the devices that carry 1 nA or more as `saturation_margin_v`, and names that device, its code and the `out` voltage on a line of its own. A switch that is off is left out, as in the sizer.

The deck names the devices as rendered at the sizing's `unit_series` and `bias_series` of 3. A test compares its two lists, and the post script's own list, with the sizer's at the series of the sizes file, so when a new sizing changes either series you must change the deck and the post script with it. A device missing from the file, an unparsed value or no conducting device stops the post script with one line, which voids the run.

The probes name the schematic's devices, and signoff renumbers the devices of an extracted netlist. Once `dac7` is laid out, the bench must read its margins another way, or every static DAC row fails on the extracted netlist (design review, DR-50).

The row `dac_saturation_margin` holds the figure to at least 30 mV at every corner, the margin that the sizer demands at ss_cold and ff_hot. The figures below are from `signoff sim signoff/frontend.toml dac_static --corner CORNER --schematic --samples 0` on 776637c, and the sign-off run of 242a8bc gives the same at every corner:

| corner | margin (mV) | device | code |
|---|---|---|---|
| tt | 52.4 | `xsource_input` | +63 |
| ss_hot | 48.7 | `xsource_input_cascode` | +0 |
| ss_cold | 42.4 | `xsource_input` | +63 |
| ff_hot | 58.2 | `xsource_input` | +63 |
| ff_cold | 40.8 | `xsource_input` | +63 |
| sf | 49.2 | `xunit_pull_cascode` | −0 |
| fs | 55.1 | `xsource_input` | +63 |

Where the least margin does not depend on `out` or on the code, the post script names the first of the equal points. The source mirror's input side does not see `out`, and the unit pull's cascode sees neither, so every corner's least is named at 0.9 V and the one at sf at −0. At ss_cold the sizer's own saturation deck (`dac.saturation_deck`) gives every device's margin within 4 uV of the testbench's, and the same least, 42.37 mV at `xsource_input` at +63. A test in tests/test_dac.py repeats that comparison.

The planted fault `tests/faults/source_cascode_halved.patch` draws each cascode of the source mirror as two pfets of 24/1 um in place of four. Its cascodes then run at twice the current density, their |VGS| grows, and the mirror's units lose drain voltage. A test applies the patch to a copy and runs `dac_static` at ss_cold on the patched schematic and on the cell, two at a time. The margin falls from 42.4 mV to 8.5 mV (`xsource_input` at +63), under the row, while the patched cell meets every other static row (DNL 0.0047 LSB, full scale 15.646 and 15.642 uA, largest step 0.9781 LSB).

### Edits that meet every row

A random draw of four edits of the sizes file (seed 20261223), judged by `dac_static` at tt and ff_hot and `dac_settling` at tt, left three that make the DAC worse and meet every static row. The first is the planted fault above, which `dac_saturation_margin` now catches. The other two were run again with `signoff sim signoff/frontend.toml dac_static --corner tt,ff_hot --schematic --samples 0` on a copy of 776637c with the one count changed. The first two rows are the cell's own runs above.

| edit | corner | zero split (LSB) | DNL (LSB) | full scale, source (uA) | largest step (LSB) | margin (mV) |
|---|---|---|---|---|---|---|
| none | tt | −0.0039 | 0.0020 | 15.6474 | 0.9781 | 52.4 |
| none | ff_hot | −0.0006 | 0.0005 | 15.6492 | 0.9785 | 58.2 |
| `standing_switch` 30 → 15 | tt | −0.0567 | 0.0286 | 15.6406 | 0.9781 | 52.5 |
| `standing_switch` 30 → 15 | ff_hot | −0.0555 | 0.0280 | 15.6420 | 0.9785 | 58.3 |
| `reference_switch` 3 → 2 | tt | +0.0232 | 0.0117 | 15.6581 | 0.9785 | 52.3 |
| `reference_switch` 3 → 2 | ff_hot | +0.0276 | 0.0138 | 15.6600 | 0.9789 | 58.1 |

Both edits break one rule of the design. Every unit stack (the core cells, the standing cell and the unit reference) has one 4/0.5 um switch per unit, so all their drains sit at the same voltage. With 15 standing switches, the standing units' |VDS| falls from 0.323 V to 0.281 V at tt. The standing current then falls by about 0.09 % against its cancel, which is equal by counts, and the two zeros move apart by twice that. With 2 reference switches, the reference units' |VDS| falls from 0.325 V to 0.302 V, and the unit gate moves so that they still carry the pulled current at that lower drain voltage. Every other unit then carries about 0.05 % more, the full scale grows by 0.07 % because the cancel does not follow, and the split changes sign.

Neither edit should fail a row of the specification:

- The calibration walks −1, −0, +0 and +1 as adjacent levels (design review, DR-31), and it accepts a level whose residual lies within the midpoints to its neighbours, widened by the decision error e (design review, DR-45). The residual at either zero is then at most half the larger of its two steps, plus e, and one of those steps is the split. A negative split is a short step back, and the treads stay in order while it is shorter than the steps to ±1. The split enters the residual only when |split| exceeds s, the largest-step bound of 0.992 LSB, which is 17 times the −0.057 LSB of the halved standing switch. The DNL of 0.029 LSB is the same split, shared between the two sides by level 0.
- The full scale of the halved reference switch stays well inside 15.52 to 16.48 uA, and the largest step moves by 0.0004 LSB, a small part of the 0.013 LSB left under its bound. The reference switch itself is 0.79 V above saturation, so `saturation_margin_v` cannot see it.

The draw judged the testbenches alone, and the test suite does catch the edits themselves. `test_sizes_file_is_written_by_the_tool` compares the sizes file with what the sizer writes for its chosen candidate, and it fails on each of the three. A check in the circuit that catches both would compare the drain voltages of the unit stacks in `dac_static` (the reference, a core cell and the standing cell): about 2 mV apart as sized, 44 mV and 21 mV apart under the two edits. It is not written, because no row of the specification needs it.

## Settling

`dac_settling_error` is not met on the schematic. The figures below, in LSB × 250 ns, are from `signoff sim signoff/frontend.toml dac_settling --corner CORNER --schematic --samples 0 -j 1` at each corner on 62484d3, and the sign-off run of 242a8bc gives the same:

| step | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| −0 → +1 | 0.047 | 0.030 | 0.042 | 0.025 | 0.037 | 0.050 | 0.044 |
| −0 → −1 | 0.0017 | 0.0022 | 0.0023 | 0.0001 | 0.0006 | 0.0040 | 0.0004 |
| +1 → −1 | 0.016 | 0.060 | 0.080 | 0.061 | 0.047 | 0.023 | 0.010 |
| +3 → +4 | 0.015 | 0.074 | 0.035 | 0.104 | 0.032 | 0.0030 | 0.021 |
| −3 → −4 | 0.0094 | 0.013 | 0.013 | 0.0009 | 0.0019 | 0.026 | 0.0013 |
| −0 → +0 | 0.044 | 0.090 | 0.0026 | 0.086 | 0.0078 | 0.044 | 0.044 |
| −0 → +63 | 7.74 | 11.12 | 2.81 | 14.01 | 4.85 | 6.14 | 7.87 |
| −0 → −63 | 0.077 | 0.069 | 0.070 | 0.141 | 0.086 | 0.011 | 0.085 |
| +63 → −63 | 3.18 | 2.15 | 2.94 | 2.27 | 3.00 | 3.41 | 2.60 |
| worst | 7.74 | 11.12 | 2.94 | 14.01 | 4.85 | 6.14 | 7.87 |

Only −0 → −1 meets the row at every corner. The other small steps miss it by up to 21 times (+3 → +4 at ff_hot), −0 → −63 by up to 28 times, and the two full-scale steps through the source mirror by 430 to 2800 times, because the source mirror's loop through its follower rings. The loop runs from the mirror's input node (`source_input`) through the follower to the mirror's gates (`source_gate`, about 14 pF) and back through the input units. Broken at the gates on `source_input` (the follower's and the damping capacitor's) by `benches/loop_gain.py` on a scratch copy of the cell with `source_input` brought out as a port, at tt on 4d8de6d, the loop crosses 0 dB at 2.3 MHz with 27° of margin at −63, −0, +0 and +1, where the mirror carries about the standing 7.45 uA. At +63 the mirror carries 23.1 uA, and the loop crosses at 3.7 MHz with only 8°, because the higher current raises the mirror's gm and moves the crossover up toward the pole that the follower makes with the mirror's gates. These margins and the decay times below are at tt. At +63 the margin is lower at the cold corners than at tt, so a load near full scale rings longer there.

In a scratch transient at tt on 4d8de6d (Gear integration, 0.25 ns steps), +63 → −63 rings at 3.2 MHz with a decay time of about 200 ns. The output first reaches −21.4 uA at 159 ns against a final −15.64 uA, the overshoot falls by about half every 155 ns, and the output stays within 0.1 LSB of its final value only after 1.26 us. The follower's gate and the mirror's gate ring with it (`source_input` peaks at 1.27 V against 1.18 V, `source_gate` at 0.64 V against 0.56 V), while the output mirror's gate and cascodes stay still. −0 → +63 ends at +63 with 8° of margin, so it rings at 3.7 MHz with a decay time of about 700 ns, and is still 6.8 uA off at 1.44 us. The pfet cascode bias `cascode_p` is kicked by up to 75 mV through the cascodes' gates, but holding it with 1 nF in a scratch copy moves +63 → −63 only from 3.18 to 3.14 and −0 → +63 from 7.71 to 6.39 (both with Gear integration), so it is not the main cause, although it adds about a sixth to −0 → +63. A small step excites the same loop, but it moves the mirror's current by one LSB and its gate by a few millivolts. +63 → −63 moves the current by 15.6 uA and the gate by 0.16 V, so the same ring carries about sixty times the charge, and −0 → +63 also ends at the point of 8°, which decays three to four times slower. The scratch decks are not committed.

Before 62484d3 the bench integrated with the trapezoidal rule at the default `reltol`. On this schematic that rule leaves the current in `vout` alternating from one time step to the next after each edge (by about ±0.85 uA through the whole window of +1 → −1 at tt), and the window's integral does not fully cancel it, so +1 → −1 read 0.0056 at tt against 0.015 to 0.016 with `reltol=1e-4` or tighter, with either rule. With Gear's rule at `reltol=2e-5` and 0.5 ns steps, every figure lies within 2.5 % of runs at `reltol=1e-5` with 0.125 ns steps, with Gear's rule and with the trapezoidal one, at tt and at ff_hot (scratch runs of the bench's deck on the schematic of 62484d3). Every figure in the table is therefore resolved. Against the trapezoidal rule's table on 4d8de6d, the small steps moved by up to 0.010 either way, −0 → −63 by up to 0.012 and −0 → +63 by up to 8 % (ss_cold). A 1 ns step would move +1 → −1 by 4.9 % at tt.

The first schematic was far worse (up to 56 LSB × 250 ns at ss_cold on the five small steps, and its source loop oscillated with no code change). Four fixes brought it here: a quiet feed branch for every pfet feed, `switch_low` at eight times its current, rails of their own for the sign drive, and sign drivers of one stage with their pfets' wells tied to their rails.

A settling study on the same schematic, at tt, ss_cold and ff_hot only and on the five small steps, found the trade. Twice the damping capacitor (53/20 um) gives a worst 0.055 LSB × 250 ns, and source units of 11.2/8 um with a 6/20 um capacitor give 0.0114, close to the row. Those units, however, match about seven times worse in area, so their gain and offset put the lowest full scale under 15.52 uA at three sigma, and the sizer refuses them. The study's decks were scratch runs and are not committed. They ran before the bench moved to Gear's rule and have not been rerun with it. The row stays open in `signoff/pending` with these figures, and design review DR-34 records it.

## Crossings

`aardvark-sizer crossings benches/dac_static.sp --netlist build/cells/dac7.spice --post "python3 benches/dac_levels.py"` ran `dac_static` on the schematic at every process at −40, 27 and 85 °C (15 crossings; the cell has no resistors or capacitors whose corners could cross its transistors'). No crossing misses a row:

| crossing | corner | DNL (LSB) | INL (LSB) | full scale, source (uA) | full scale, sink (uA) | largest step (LSB) | zero split (LSB) | source change at 0.85 V (%) | sink change at 0.95 V (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt_cold | - | 0.004 | 0.0071 | 15.646 | 15.643 | 0.9781 | -0.0079 | 0.0051 | 0.0051 |
| tt | tt | 0.002 | 0.005 | 15.647 | 15.645 | 0.9781 | -0.0039 | 0.0045 | 0.0045 |
| tt_hot | - | 0.0008 | 0.0042 | 15.649 | 15.645 | 0.9781 | -0.0013 | 0.0045 | 0.0038 |
| ss_cold | - | 0.0046 | 0.0077 | 15.645 | 15.642 | 0.9781 | -0.0092 | 0.0051 | 0.0051 |
| ss | - | 0.0025 | 0.0053 | 15.647 | 15.644 | 0.9781 | -0.0048 | 0.0045 | 0.0038 |
| ss_hot | - | 0.0012 | 0.0044 | 15.648 | 15.645 | 0.9781 | -0.0021 | 0.0038 | 0.0038 |
| ff_cold | - | 0.0035 | 0.0066 | 15.647 | 15.644 | 0.9781 | -0.0067 | 0.0051 | 0.0058 |
| ff | - | 0.0015 | 0.0046 | 15.648 | 15.645 | 0.9782 | -0.003 | 0.0051 | 0.0045 |
| ff_hot | - | 0.0005 | 0.0043 | 15.649 | 15.646 | 0.9785 | -0.0006 | 0.0045 | 0.0045 |
| sf_cold | - | 0.005 | 0.0061 | 15.643 | 15.643 | 0.9781 | -0.0099 | 0.0058 | 0.0058 |
| sf | sf | 0.0026 | 0.0029 | 15.645 | 15.645 | 0.9781 | -0.0051 | 0.0045 | 0.0045 |
| sf_hot | - | 0.001 | 0.0013 | 15.647 | 15.646 | 0.9781 | -0.002 | 0.0045 | 0.0038 |
| fs_cold | - | 0.0035 | 0.0105 | 15.648 | 15.643 | 0.9785 | -0.0068 | 0.0045 | 0.0051 |
| fs | fs | 0.0017 | 0.0078 | 15.649 | 15.644 | 0.9785 | -0.0032 | 0.0045 | 0.0038 |
| fs_hot | - | 0.0015 | 0.0091 | 15.65 | 15.643 | 0.9785 | -0.0009 | 0.0045 | 0.0038 |

The worst crossing is fs_cold for INL (0.0105 LSB) and sf_cold for DNL (0.0050 LSB). The full scale stays within 15.643 to 15.650 uA, and it moves by at most 0.006 % for `out` at 0.85 V or 0.95 V. The run took about 6 minutes, four crossings at a time, on 2f70b14. `dac_settling`, whose row is open, was not run at the crossings.

## Open rows

| pending row | why |
|---|---|
| `frontend:spec:dac_dnl*`, `dac_inl*`, `dac_full_scale_source*`, `dac_full_scale_sink*`, `dac_largest_step*` | met on the schematic; the layout is missing |
| `frontend:spec:dac_saturation_margin*` | met on the schematic at every corner (Saturation margin); the layout is missing, and the bench's probes must then be read another way (design review, DR-50) |
| `frontend:spec:dac_settling_error*` | the layout is missing, and the schematic misses the row (Settling) |
| `brief:fault:mirror_unit_deleted` | the fault's `[[fault]]` entry comes with the layout, because until then the row it must fail is open without it; tests/test_dac.py applies the patch to a copy and shows `full_scale_sink_ua` at 18.2 uA on the schematic, out of its row |
| `brief:layout:dac7`, `brief:layout:common_centroid` | no layout yet. The layout must tie the inner nodes of each cell's unit stacks together (the netlist draws a cell as one stack), and the sign drive's rail pfets need two n-wells of their own |

