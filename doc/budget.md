# Channel budget

`aardvark-sizer budget` computes the values that every cell of the channel is sized against. It reproduces the front-end arithmetic of A CMOS Readout Circuit for Uncooled Micro-Bolometer Arrays (Section II.1, equation (1), and Section III.2, equation (2)), derives the channel's own values from the specification, chooses the bolometer bias current from a headroom sum at every corner, states the loop gain that the integrator's amplifier must reach, and adds up the supply current branch by branch. Run it from the project folder:

```
aardvark-sizer budget
```

It reads the corners and rows from `signoff/frontend.toml` and the limits file that it includes, and the res_xhigh_po model from the kit under `$PDK_ROOT`. A missing or garbled kit file, a row in an unexpected unit, or a headroom sum that no bias can meet stops it with one line on stderr and exit status 1. The figures below are the output of `aardvark-sizer budget` at the commit that last changed this document, and CI prints the same output in its budget step.

## Front-end arithmetic

The equations are written once with sympy in `aardvark_sizer/arithmetic.py`, so a test can also solve them for another unknown (the current from `Ci`, or the frame rate from the pixel rate). Every input must be a positive number, and a zero, negative or missing one stops the calculation with an error.

| quantity | paper | channel | how it follows |
|---|---|---|---|
| pixel rate | 1.966 MHz | 1.966 MHz | 256 × 256 pixels at 30 Hz |
| clock rate | 2 MHz | 2 MHz | the pixel rate rounded up to a whole MHz |
| integration time | 250 ns | 250 ns | half a clock period |
| self-heating current in the window | 0.116 uA | 0.116 uA | 0.463 uA per us over the integration time |
| integrating capacitor | 10.4 pF | 8.0 pF | Q = `Ci` × ΔV = I × Δt, with 41.6 uA over 1 V, and 16 uA over half of the 1.0 V swing |
| residual after calibration | 0.325 uA | 0.127 uA | half an LSB |

The paper counts 2^7 steps over twice its span, so its half LSB is 41.6 uA / 2^7. The channel's full scale is the current at magnitude code 63, the midpoint of the full-scale rows (15.52 uA to 16.48 uA), so its LSB is 16 uA / 63 = 0.254 uA and half an LSB is 0.127 uA.

## Bias headroom

The DAC must cancel the largest pixel offset at every corner, so the bias current is limited by a headroom sum at each corner of the specification, at that corner's temperature:

    largest planted offset + amplifier offset × 2/R + 3σ of the resistor pair + half an LSB ≤ 15.52 uA

| term | value used |
|---|---|
| largest planted offset | a bolometer 10 % low carries 1/0.9 of the bias, so 11.1 % of the bias at that corner |
| amplifier offset | 6 mV, the bound of the project's row `amplifier_offset_mismatch` (three sigma) |
| 3σ of the resistor pair | 3 × √2 × the kit's matching constant / √(W·L), times the bias at that corner |
| half an LSB | 0.127 uA |
| limit | 15.52 uA, the lowest full scale that the DAC rows allow |

The resistance at each corner comes from the kit's own model of sky130_fd_pr__res_xhigh_po: the sheet resistance and head factor of the nominal, low and high corners, the body and head equations, tc1, tc2 and tnom of the body and the heads, the line-width bias of each process corner and the matching constant. `aardvark_sizer/kit.py` reads each of these from the files under `$PDK_ROOT/sky130A/libs.tech/combined` and evaluates the kit's expressions with sympy, so no kit value is written in the project. The voltage and substrate terms of the model are left out, because they change the resistance by less than 0.05 % at 0.9 V.

The bias is set at tt and 27 °C, where the resistor is 0.9 V over the bias current. The tool tries each of the kit's fixed widths, finds the largest bias on a 1 uA grid that holds the sum at every corner, and keeps the widest resistor, because its matching term is the smallest.

| corner | temp (°C) | R (kΩ) | bias (uA) | planted (uA) | amplifier (uA) | 3σ pair (uA) | half LSB (uA) | sum (uA) | margin (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 10.976 | 82.00 | 9.111 | 1.093 | 1.207 | 0.127 | 11.539 | 3.981 |
| ss_hot | 85 | 10.817 | 83.20 | 9.245 | 1.109 | 1.225 | 0.127 | 11.706 | 3.814 |
| ss_cold | −40 | 14.975 | 60.10 | 6.678 | 0.801 | 0.885 | 0.127 | 8.491 | 7.029 |
| ff_hot | 85 | 8.165 | 110.22 | 12.247 | 1.470 | 1.623 | 0.127 | 15.467 | 0.053 |
| ff_cold | −40 | 10.889 | 82.65 | 9.184 | 1.102 | 1.217 | 0.127 | 11.630 | 3.890 |
| sf | 27 | 10.976 | 82.00 | 9.111 | 1.093 | 1.207 | 0.127 | 11.539 | 3.981 |
| fs | 27 | 10.976 | 82.00 | 9.111 | 1.093 | 1.207 | 0.127 | 11.539 | 3.981 |

ff_hot limits, because the low sheet-resistance corner and the body's tc1 of −2.32e-3 per K put the resistor at 0.744 of its tt value. The chosen bias is 82 uA at tt, with the bolometer and the reference resistor each 10.98 kΩ, drawn as res_xhigh_po 5.73 um wide and 31.2 um long. Narrower resistors match worse and allow less bias:

| width (um) | length (um) | largest bias (uA) |
|---|---|---|
| 0.35 | 3.34 | 37 |
| 0.69 | 5.62 | 51 |
| 1.41 | 9.53 | 64 |
| 2.85 | 17.01 | 74 |
| 5.73 | 31.20 | 82 |

Note that ngspice does not apply the body's tc1 and tc2 of res_xhigh_po, because the body's value in the kit is an expression of node voltages (the kit's issue "ngspice does not apply tc1, tc2 to resistors with equation for r" describes the same). In simulation the resistor at ff_hot is therefore 0.853 of its tt value, not 0.744, and only the heads change with temperature. The headroom sum keeps the kit's temperature terms, because they describe the silicon. The test `tests/test_budget.py::test_resistor_at_ff_hot_against_ngspice` runs an operating point of one resistor at ff_hot and 85 °C, matches the model without the body's temperature term to 0.2 %, and checks that the two differ by exactly that term. A swapped resistance corner is 35 % off and fails it. Design review finding DR-14 records what this means for the calibration testbench.

## Loop gain of the integrator

The pixel node carries both resistors, so it is held at `vref` through R/2 and the amplifier must drive the output ramp with a small input error. With a single stage, the flat loop gain in the integration band is

    T = gm × R/2 × Ci / (Ci + C_load)

and only about k = T / (1 + T) of the pixel current reaches `Ci`. Two effects bend the transfer, and the tool gives each half of the nonlinearity row (0.05 % of 1.0 V).

The first is the input pair. The input error moves the pair away from balance, so gm falls as the current rises. The tool bounds this bend by a pair in weak inversion, whose output current is I_tail × tanh(v / 2nU_T). For a given gm this is the most compressive pair, so a real pair in moderate inversion bends less. For each input current of the transfer (−16 uA to +16 uA in 2 uA steps) it solves the pixel node's balance, integrates the current left for `Ci` over 250 ns less the charge on the 2 pF pixel node, adds the pixel node's own excursion to the output, and takes the largest deviation from the least-squares line. It then finds the least gm that keeps this bend within its half of the row. `Ci` is sized at tt so that ±16 uA spans 1.0 V with the current that reaches it, which gives 6.37 pF in place of the 8 pF that the arithmetic gives for the whole current.

The second is the amplifier's gain drop at the ends of the swing. An input error of out / A(out) leaks charge through R/2 for the whole integration, so a gain that falls towards the ends of the swing bends the transfer as well. The tool takes a gain that falls with the square of the output excursion, to A_end at the end of the swing, and gives the least A_end that keeps this bend within the other half of the row.

| corner | R/2 (kΩ) | gm (uS) | loop gain T | k | output at 16 uA (V) | gain at the swing ends (dB) |
|---|---|---|---|---|---|---|
| tt | 5.488 | 1029.5 | 4.88 | 0.830 | 0.500 | 60.2 |
| ss_hot | 5.408 | 880.2 | 4.11 | 0.804 | 0.481 | 59.9 |
| ss_cold | 7.488 | 1230.5 | 7.96 | 0.888 | 0.539 | 59.3 |
| ff_hot | 4.083 | 876.6 | 3.09 | 0.756 | 0.452 | 60.8 |
| ff_cold | 5.444 | 1277.4 | 6.01 | 0.857 | 0.520 | 60.5 |
| sf | 5.488 | 1029.5 | 4.88 | 0.830 | 0.500 | 60.2 |
| fs | 5.488 | 1029.5 | 4.88 | 0.830 | 0.500 | 60.2 |

The cold corners need the most gm, because U_T is smallest there, and ss_cold also has the highest R/2 (the high resistance corner and the negative tc1). A lower bias raises R/2 and with it T, but the pair's input error I × R/2 / (1 + T) grows with R/2 as well. The table is the target of the amplifier's sizing. The budget keeps the nominal `Ci` at every corner, so the capacitor's own corners (about −12 % and +13 %) are not in these figures, and the ff corners swing about 12 % further than the table shows. `aardvark-sizer size ota` predicts the sized amplifier at each corner's capacitance (see [ota](ota.md)).

Four runs check the model, each in `tests/test_budget.py`:

| test | what it runs | result |
|---|---|---|
| `test_tanh_integrator_against_ngspice` | the tanh integrator of the model in ngspice, gm 500 uS, R/2 5 kΩ, 8 pF | outputs within 1 %, bend 0.203 % by the model against 0.194 % simulated |
| `test_gain_drop_against_ngspice` | the same with gm 3 mS and an output conductance for 60 dB at the swing ends | bend 0.065 % by the model against 0.059 % simulated |
| `test_landed_amplifier_inside_the_pair_bound` | the hand sizing of the first release (`tests/cases/ota_hand_sizes.json`) as an integrator at tt with ideal `Ci` (8 pF), resistors and reset (`tests/cases/integrator_bend.sp`) | bend 0.143 % simulated against a bound of 0.229 %, k 0.634 simulated against 0.654 from T |
| `test_sized_amplifier_inside_the_whole_bound` | the tool-sized `ota` in the same deck, against the pair's bound plus the gain drop with the gain that `ota_ac` holds at 0.4 V and 1.4 V | bend 0.0218 % simulated against a bound of 0.0289 % |

One run of the same deck outside the tests, with 30 uA into `ibias`, gave gm 1083 uS, k 0.820 and a bend of 0.036 %, while the pair bound alone gives 0.035 %. At that loop gain the pair bound no longer covers the simulated bend by itself, and the rest comes from the gain drop at the ends of the swing, which is why the row is split between the two. The tool-sized `ota` shows the same: the pair bound alone gives 0.0192 % against 0.0218 % simulated, and `tests/test_budget.py::test_sized_amplifier_inside_the_pair_bound` stays in as a listed miss (design review, DR-17). The slope factor n = 1.4 is at or below the 1.41 that the nfet_01v8 tables give in weak inversion, and `tests/test_tables.py` checks that the budget's n stays at or below the tables' value.

## Supply current

The stretch row `supply_current` (at most 150 uA) is the average current that `channel` draws from `vdd`. The budget counts the amplifier, the reference resistor (the bias flows from `vdd` through it into the pixel node), the DAC and the comparator. It does not count the currents into `ibias` and `iref`, which come from outside the channel, or the bolometer's own current, which is the reference resistor's current on its way to `vss`.

The DAC's figures come from the `supply` section of `sizes/dac7.json`. `aardvark-sizer size dac7` writes it from operating points of the chosen cell at each of the seven corners of the specification, at that corner's process and temperature, with `out` at 0.9 V and the 10 uA of `iref` drawn from a source of its own. It records the current into `vdd` at −0 and at +63, and the full-scale current at +63. The core's units are steered and never turned off, so the DAC draws the same at −0 and at every sinking code. When the DAC sources, the source mirror's input and output both carry the sourced current, so the supply rises by about twice that current (1.978 times at tt). The budget takes the DAC at −0 and adds this rise, scaled linearly from +63, for the pixel that sources the most. That is the −10 % pixel, which sources a ninth of the bias. A missing or garbled field of the `supply` section, or a corner that was run at another process or temperature than the specification gives, stops `aardvark-sizer budget` with one line that names the field. `size ota` and `size ctia` take the bias and the loop gain from the budget without its supply, so they do not need a sized DAC.

The figures below are the output of `aardvark-sizer budget` on 6968e34, with the sizes that `size dac7` wrote on that commit:

| branch (uA) | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| amplifier (`ota_ac` at tt) | 219.0 | 219.0 | 219.0 | 219.0 | 219.0 | 219.0 | 219.0 |
| reference resistor | 82.0 | 83.2 | 60.1 | 110.2 | 82.7 | 82.0 | 82.0 |
| DAC at −0 | 381.8 | 381.8 | 381.3 | 382.7 | 381.8 | 381.2 | 382.1 |
| DAC sourcing for the −10 % pixel | 18.0 | 18.3 | 13.2 | 25.2 | 18.2 | 18.0 | 18.1 |
| comparator (allowance) | 10.0 | 10.0 | 10.0 | 10.0 | 10.0 | 10.0 | 10.0 |
| total | 710.9 | 712.3 | 683.6 | 747.1 | 711.6 | 710.2 | 711.2 |

The comparator is an allowance until `comparator` is sized. The total is over the stretch row at every corner, by 597 uA at ff_hot, and the DAC alone draws two and a half times the row. The DAC's current follows from the matching that the residual budget asks for (see [dac7](dac7.md), Sizing), and the amplifier's 219 uA is what the integrator's loop gain costs (see [ota](ota.md), One stage or two). Design review findings DR-16 and DR-35 record them. The row stays a printed stretch figure until the channel supply testbench measures it, and `brief:stretch:supply_current` stays in `signoff/pending`.

`tests/test_budget.py::test_dac_supply_against_ngspice` checks the DAC's figures against one ngspice run of the schematic `dac7` at tt, with `out` at 0.9 V and 10 uA into `iref` (run on 6968e34). It compares the current into `vdd` at each code with the budget's DAC at that code's output current, within 5 %:

| code | output current (uA) | simulated (uA) | budget (uA) |
|---|---|---|---|
| +0 | 0.00 | 381.85 | 381.85 |
| +63 | +15.65 | 412.80 | 412.80 |
| −63 | −15.64 | 381.85 | 381.85 |
| +37 | +9.19 | 400.02 | 400.03 |

The sourcing rise is taken from the +63 point, so +0, −63 and +37 are the independent checks, and code +37 sources about what the −10 % pixel needs. The DAC at −0 alone misses +63 by 8.1 %, which `test_dac_zero_figure_at_every_code` keeps as a listed miss. `tests/test_dac.py` checks that the supply runs agree with the sizer's own saturation runs at tt, ss_cold and ff_hot, which draw `iref` from `vdd` and so read 10 uA higher, and that adding the supply left every count, group and device of the sizing as it was.

## Tests

`tests/test_arithmetic.py` recomputes every row of the arithmetic with the paper's and the channel's numbers, solves two equations for another unknown and checks that bad inputs fail. `tests/test_budget.py` checks the headroom sum at ff_hot by hand from the kit's values, a sum just past 15.52 uA and a bias one grid step above the chosen one (both fail), the limiting corner and the largest offset with unequal values in both orders, a missing or garbled kit file and a row in another unit (all fail), the resistor against ngspice, the three integrator runs above, an end gain 1 % either side of the need, the DAC's supply against ngspice, the largest supply with unequal totals in both orders, a total just past the stretch row, a missing or garbled `supply` field and a corner run at 84.9 °C in place of 85 °C (all fail), and the command itself, with and without a kit and with a garbled DAC supply.

## CI cost of the calibration

CI must end within 120 minutes on a machine of 2 cores and is planned at 60. The calibration's share is its 47 runs (seven corners and 40 samples) times the time of one run, and one run is a model load (about 7 s) plus its decisions. A decision is one reset and one integration of N × 250 ns (see [comparator](comparator.md), Decision scheme). A nine-pixel search takes two decisions a pixel when the loaded code is inside, and one more for each step and one for the final check of both edges, so about 27 decisions when the loaded code is about one step off and 54 when it is three steps off.

The time of one decision was measured with doc/review/decision_time.sp, which runs two decisions of the schematic `ctia`, `dac7` at +0 and both resistors at tt with a trnoise current on the pixel node, one thread, saving only `out`. The comparator is not in that deck, and its 150 or so devices will add to the time.

| N | simulated time of a decision | wall time of a decision, one core | calibration run, 27 to 54 decisions | 47 runs |
|---|---|---|---|---|
| 64 | 16.25 us | 2.8 s | 83 s to 158 s | 65 to 124 core-minutes |
| 256 | 64.25 us | 14.2 s | 6.5 to 13 minutes | 5 to 10 core-hours |
| 1024 | 256.25 us | 40 s | 18 to 36 minutes | 14 to 28 core-hours |

The runs were made on 2026-12-22 on one core each of this machine, while other work used other cores: count 64 alone (5.6 s for two decisions), count 256 alone (28.4 s) and count 1024 beside two other runs (80.0 s). The rest of CI took 1147 s on 8 cores at the landing of the DAC, of which 649 s was the sign-off.

The noise allowance asks for more than any count gives (design review, DR-39), so the count of the decision scheme is not settled by noise. At N = 1024 the calibration alone takes 7 to 14 hours on 2 cores, far past the limit. At N = 64 it takes 33 to 62 minutes on 2 cores, which fits the limit only beside the present 20 or so minutes of the rest of CI. What shortens the simulated time, without fewer samples, offsets or noise and without a longer trnoise step:

- a measure that loads the right code, so a pixel takes two or three decisions, not six;
- short decisions first: one integration of a few 250 ns steps decides every residual more than three of its sigmas from the edge, and the long integration runs only for the few codes near an edge (DR-32);
- a lower noise floor, so that a shorter N meets the allowance (DR-39);
- saving only the nets that the testbench measures, as the timing deck does.
