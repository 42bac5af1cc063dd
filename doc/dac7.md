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

**Source mirror.** Four equal pfet units a side (28/20 um) mirror the output unit's current into `out`, both sides cascoded. A source follower of 800/0.5 um (40 uA) drives the mirror's gates from its input node. The input node then sits near 1.1 V to 1.3 V, where the nfet switches that feed it stay in saturation, and the follower's current, not the mirror's, charges the 14 pF of gate. The loop through the follower has two poles. An nfet capacitor of 26.5/20 um (3.1 pF) on the input node damps it, sized by the tool as damping × gates × gm of the mirror / gm of the follower with a damping factor of 2.

**Standing current.** 30 standing units steer to the sum node at every code, so the output mirror carries 74.5 uA at code 0 and its output unit 7.45 uA (design review, DR-10). A zero cancel of 38 bias units (10 uA × 38 / 51 = 7.45 uA, equal by counts) is steered opposite to the output unit. Sinking, the output unit takes code and standing current from `out` and the cancel feeds the source mirror, which returns 7.45 uA into `out`. Sourcing, the output unit feeds the source mirror and the cancel takes 7.45 uA from `out`. Both mirrors therefore carry at least 7.45 uA at every code, and the two zeros differ only by twice the mismatch of the standing current against its cancel. The cancel's switches are its cascodes, with their gates at `cascode_reference`, so its units sit at the drain voltage of the reference units.

**Sign drive.** All four sign switches are driven in one stage from `code6` and its complement, so the output unit and the zero cancel change routes within a fraction of a nanosecond of each other. Each driver is a pass nfet and a pull-down, with a pfet whose well is tied to its own rail. The high levels come from two rails of their own, `sign_high` and `zero_high`, copies of `cascode_n` and `cascode_reference` at eight times their current, so a sign change charges the switch gates in a few nanoseconds and leaves the mirrors' cascode gates alone.

**Bias.** `cascode_p` comes from a pfet diode pulled by an iref copy. `cascode_n`, `cascode_reference`, the sign rails and the follower's bias are fed by pfet copies of a quiet diode branch (`feed_gate`). That branch carries no switch gates, because the core's drivers dump charge into `switch_low` at every code step, and a 1 uA diode takes microseconds to remove it. `switch_low` itself runs at eight times the quiet branch's current. No bias loop can rest at zero, because every feed starts from iref.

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

It searches counts, unit stacks of one to three parts, output mirror lengths and source mirror lengths, and keeps the candidates whose lowest full scale (three sigma of gain and offset together, less the corner drift) stays at or above 15.52 uA, whose output mirror settles with a time constant of at most 45 ns at code 0, whose source loop does the same, and whose precision devices take at most 0.4 mm². It takes the largest d, renders the netlist, and checks every unit, conducting switch, cascode and mirror device in saturation at ss_cold and ff_hot with `out` at 0.85, 0.9 and 0.95 V, at codes 0, 64, ±1 and ±63. The first two candidates failed that check (the source mirror's input cascode at ff_hot), and the third is the sizing.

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
