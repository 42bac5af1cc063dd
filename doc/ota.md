# ota: folded-cascode amplifier

`ota` is the amplifier of the integrator. It holds the pixel node at `vref` (0.9 V) while the integrator output ramps over 0.4 V to 1.4 V, so its input pair must work with both gates at 0.9 V and its output must swing about 0.5 V either side of `vref`. In the integrator the pixel node also carries the bolometer and the reference resistor, so the amplifier is sized for its loop gain there, not only for its own gain and noise.

The input pair is NMOS (nfet_01v8) and folds into PMOS cascodes. A PMOS pair cannot be used, because a long pfet_01v8 needs about 1 V of source-gate voltage, which would put its source above the 1.8 V rail with the gates at 0.9 V. A low-voltage cascoded NMOS mirror turns the two branches into one output. Every device is nfet_01v8 or pfet_01v8.

## Ports

| port | direction | description |
|---|---|---|
| `inp` | in | non-inverting input, at `vref` in the integrator |
| `inn` | in | inverting input, the pixel node in the integrator |
| `out` | out | single-ended output |
| `ibias` | in | 10 uA into the pin, to an NMOS diode |
| `vdd`, `vss` | supply | 1.8 V and ground |

## Circuit

The bias current enters the NMOS diode `bias_diode`. Copies of that unit set the tail and two 10 uA branches. One branch feeds the PMOS diode `bias_source_p`, whose gate voltage `bias_p` drives the folding sources. The other feeds the PMOS diode `bias_cascode_p`, which sets the PMOS cascode gate. A PMOS copy of the source unit feeds the NMOS diode `bias_cascode_n`, which sets the NMOS cascode gate. The two cascode diodes are narrower than the devices they bias, so their gates sit far enough from the rails to keep the current sources below the cascodes in saturation.

| net | role |
|---|---|
| `tail` | common source of the input pair |
| `fold_left`, `fold_right` | folding nodes, drains of the input pair and the PMOS sources |
| `mirror` | gate of the NMOS mirror, drain of the left cascodes |
| `sink_left`, `sink_right` | drains of the mirror devices |
| `bias_p`, `cascode_p_gate`, `cascode_n_gate` | bias voltages |

The tail is 14 units (140 uA), so each input device carries 70 uA. Each folding source is 10 units (100 uA), of which 70 uA flows into the input device and 30 uA into the cascode branch. The output can therefore source or sink up to 60 uA, well over the 16 uA into `Ci` and the load's ramp. The amplifier draws 219 uA from `vdd` at tt (214 uA to 222 uA over the corners, `supply_ua` in `ota_ac`), against 230 uA by design: 200 uA in the folding sources and 30 uA in the three bias branches. The copies run a little below their ratio because their drain voltages differ from the diode's.

## Sizing

`aardvark-sizer size ota` sizes the amplifier from the gm/ID tables (see [gm/ID tables](gmid.md)) and writes `sizes/ota.json`. The file names the command that wrote it, its inputs and its predictions, and you should commit it. Build the tables first:

```
aardvark-sizer tables
aardvark-sizer size ota
```

The command takes the integrator from `aardvark-sizer budget` (see [channel budget](budget.md)): the resistance of the bolometer and the reference resistor at every corner, the least gm that keeps the pair's bend within its half of the nonlinearity row, and the 2 pF pixel node and 1 pF comparator load. It then sizes in these steps:

1. The unit devices of the NMOS mirrors and the PMOS sources are set at their inversion levels, at 10 uA each.
2. The tail grows in steps of two units until the amplifier's transconductance, taken from its own operating point in the tables, is 1.1 times the budget's least gm at every corner (see Loop margin). The transconductance is gm of the pair less the share of its current lost in the folding node's conductance.
3. `Ci` is sized for a 1.0 V swing at tt with the share k of the pixel current that reaches it, in whole units of cap_mim_m3_1 10 um square. Steps 2 and 3 repeat until the unit count settles.
4. Each folding source carries the pair's current and a 30 uA cascode branch, in whole units.
5. The cascodes and the mirror are set at their inversion levels, and each cascode bias diode is sized so that the headroom at its end of the swing (0.33 V at the bottom, 0.33 V below `vdd` at the top) is split evenly above the saturation voltages of the two devices it stacks, with the cascode's body effect counted.
6. The figures are predicted at every corner and checked against the targets: 70 dB of DC gain, 40 uV rms of noise, 1.1 times the least loop gain and every device saturated at both ends of the swing. A missed target stops the command without writing the file.

The operating point is solved from the tables alone. Each copy of a diode runs at the diode's VGS and its own VDS, so the mirror ratios carry the drain's effect. The tables hold no body effect, so each source above its body raises VGS by gmb/gm times VSB, which is exact to first order. With these two terms the node voltages agree with ngspice to within 15 mV at tt.

| role | device | L (um) | gm/ID (/V) | reason |
|---|---|---|---|---|
| input pair | nfet_01v8 | 1 | 20 | moderate inversion, with area for flicker noise and offset |
| tail and bias unit | nfet_01v8 | 2 | 12 | low saturation voltage under the pair's source |
| folding source | pfet_01v8 | 1 | 14 | shares 0.33 V at the top of the swing with the cascode |
| PMOS cascode | pfet_01v8 | 1 | 15 | as above |
| NMOS cascode | nfet_01v8 | 1 | 18 | shares 0.33 V at the bottom of the swing with the sink |
| mirror sink | nfet_01v8 | 1 | 14 | short, so the mirror's pole stays above the loop's crossover |

The mirror sink was first 2 um long, which put the mirror node's pole near the loop crossover of about 60 MHz and left 57° of phase margin at ss_cold in the first `ota_loop`, which broke the loop with a voltage source alone and read about 10° high. At 1 um that bench gave 67° on the schematic.

The tool's sizes are:

| device | type | W/L per finger (um) | fingers | total W/L (um) | current |
|---|---|---|---|---|---|
| `input_plus`, `input_minus` | nfet_01v8 | 11.42 / 1 | 16 | 182.7 / 1 | 70 uA |
| `tail` | nfet_01v8 | 6.27 / 2 | 14 | 87.8 / 2 | 140 uA |
| `bias_diode`, `bias_sink_p`, `bias_sink_c` | nfet_01v8 | 6.27 / 2 | 1 | 6.27 / 2 | 10 uA |
| `source_left`, `source_right` | pfet_01v8 | 9.34 / 1 | 30 | 280.2 / 1 | 100 uA |
| `bias_source_p`, `bias_source_n` | pfet_01v8 | 9.34 / 1 | 3 | 28.0 / 1 | 10 uA |
| `cascode_p_left`, `cascode_p_right` | pfet_01v8 | 12.38 / 1 | 9 | 111.4 / 1 | 30 uA |
| `cascode_n_left`, `cascode_n_right` | nfet_01v8 | 6.75 / 1 | 6 | 40.5 / 1 | 30 uA |
| `sink_left`, `sink_right` | nfet_01v8 | 5.67 / 1 | 3 | 17.0 / 1 | 30 uA |
| `bias_cascode_p` | pfet_01v8 | 8.65 / 2 | 1 | 8.65 / 2 | 10 uA |
| `bias_cascode_n` | nfet_01v8 | 3.12 / 4 | 1 | 3.12 / 4 | 10 uA |

`Ci` is 32 units, 6.59 pF at the nominal capacitance. A group in the sizes file gives the width of one finger, the length and the number of fingers of one unit, and a device is a count of units. The schematic writes each device with `m` equal to its number of fingers, so the layout can draw any finger arrangement and LVS still compares like with like.

## Predictions and check

`aardvark-sizer size ota` prints its predictions at every corner, with `Ci` at each corner's capacitance and the resistors at each corner's resistance:

| corner | gm of the pair (uS) | DC gain (dB) | noise (uV rms) | loop gain T | least T | k | bend bound (%) |
|---|---|---|---|---|---|---|---|
| tt | 1337 | 78.5 | 17.0 | 5.87 | 4.82 | 0.854 | 0.050 |
| ss_hot | 1182 | 77.7 | 18.6 | 5.19 | 4.06 | 0.839 | 0.038 |
| ss_cold | 1516 | 78.5 | 15.6 | 9.17 | 7.88 | 0.902 | 0.038 |
| ff_hot | 1196 | 77.9 | 18.6 | 3.84 | 3.05 | 0.793 | 0.099 |
| ff_cold | 1534 | 78.7 | 15.6 | 6.54 | 5.94 | 0.867 | 0.082 |
| sf | 1328 | 78.4 | 17.1 | 5.84 | 4.82 | 0.854 | 0.050 |
| fs | 1345 | 78.5 | 17.0 | 5.89 | 4.82 | 0.855 | 0.050 |

The bend bound is the budget's tanh pair at the amplifier's transconductance plus the bend of a gain that falls to its predicted value at the end of the swing. It is an upper bound, and it comes closest to the row at ff_hot, where the low capacitance corner swings the output 0.56 V either side of `vref`. The integrator runs below give 1.3 to 2.0 times less.

`aardvark-sizer check ota` compares the predictions with ngspice on the schematic at tt, ss and ff at 27 °C. It reads gm of the pair from an operating point, the DC gain from `ota_ac`, the noise from `ota_noise`, and the loop gain and k at 1 MHz from a loop deck made from `ota_loop` with the sized `Ci` and the budget's resistors. It prints every figure that lies more than 25 % off (dB figures compared in V/V) as a miss. Misses do not fail the command, but a missing table or netlist, an ngspice error or an unreadable value does. CI prints its output. Its last run gave no miss:

| corner | figure | predicted | simulated | ratio |
|---|---|---|---|---|
| tt | gm of the pair (uS) | 1337 | 1381 | 0.968 |
| tt | DC gain (dB) | 78.48 | 79.70 | 0.869 |
| tt | noise (uV rms) | 17.01 | 17.41 | 0.977 |
| tt | loop gain (dB) | 15.37 | 15.62 | 0.971 |
| tt | k | 0.854 | 0.859 | 0.995 |
| ss | DC gain (dB) | 78.36 | 79.76 | 0.851 |
| ff | DC gain (dB) | 78.55 | 79.60 | 0.887 |

The other ss and ff figures agree as closely as those at tt. The DC gain comes out about 1.2 dB low. It came out 2 dB low while the tables had drain steps of 0.3 V and 0.6 V only and read gds up to 32 % high between them. What remains is the width scaling of the 5 um tables, a 10 mV error in the sink node and the gain formula itself ([gm/ID tables](gmid.md), The amplifier's DC gain).

The check's first version found the largest error of the sizer. The loop gain was predicted 2.5 dB high, because a quarter of the pair's signal current was lost in the folding source's output conductance, which the sizer then left out. The sizer now counts that share in the transconductance, and the tables gained drain voltages of 0.15 V and 0.2 V so that the conductance there is read well.

## Loop margin

The integrator's loop is measured inside `ctia` by `ctia_loop`, with a voltage and a current injected at the gate of the pair's inverting half ([ctia](ctia.md), Loop gain). Its row asks for 60° at every corner on the extracted cell. The first tool sizing, with the pair's gm at 1.3 times the budget's need and a tail of 18 units, gave only 53.8° at ss_cold on the extracted cell and 55.9° on the schematic. The loop crosses over near 55 to 62 MHz there, and the poles of the folding nodes and the mirror lie not far above it. `ota_loop` had read 62.6° for the same amplifier, because its voltage source alone counted the pair's own gate current as returned signal (design review, DR-26).

The sizer has no model of those poles, so the choice was made by simulation. `doc/review/loop_margin_study.py` sizes `ota` and `ctia` for each variant of the choices and runs `ctia_loop` on the schematic at tt and ss_cold. Its output was:

| variant | tail units | supply by design (uA) | `Ci` units | worst noise (uV rms) | worst bend bound (%) | tt (°) | ss_cold (°) |
|---|---|---|---|---|---|---|---|
| loop margin 1.3, the first tool sizing | 18 | 270 | 33 | 15.7 | 0.097 | 59.9 | 55.9 |
| loop margin 1.3, cascode branch 45 uA | 16 | 290 | 33 | 18.9 | 0.097 | 64.6 | 60.7 |
| loop margin 1.3, cascode branch 60 uA | 16 | 310 | 33 | 19.8 | 0.103 | 64.9 | 61.0 |
| loop margin 1.3, mirror sinks 0.5 um long | 18 | 270 | 33 | 19.6 | 0.098 | 63.8 | 60.1 |
| loop margin 1.3, 45 uA and 0.5 um sinks | 16 | 290 | 33 | 25.5 | 0.099 | 68.4 | 64.7 |
| loop margin 1.3, 1 pF more on `out` | 20 | 290 | 33 | 14.6 | 0.091 | 65.9 | 61.8 |
| loop margin 1.15 | 16 | 250 | 33 | 17.0 | 0.085 | 63.9 | 59.8 |
| loop margin 1.1, the chosen sizing | 14 | 230 | 32 | 18.6 | 0.099 | 68.6 | 64.3 |

A larger cascode branch and shorter mirror sinks raise the poles, and more load on `out` lowers the crossover, but each alone gives only 60° to 62° at ss_cold on the schematic, and the extraction costs another 2° to 3°. The shorter sinks also raise the noise and the mirror's share of the offset. The crossover follows the pair's gm, so the cheapest fix is to buy no more gm than the loop gain needs. With the pair's gm at 1.1 times the budget's need the tail is 14 units, the supply falls by 40 uA, and the margin at ss_cold is 64.3° on the schematic. The sizer still holds every target of the step list above. The bend bound at ff_hot rises to 0.099 % of 1.0 V, but the bound is 1.3 to 2.0 times the simulated bend (see Integrator runs), and `ctia_transfer` on the extracted `ctia` decides the row. Moving from 1.3 to 1.15 changes the tail by only two units, because the tail grows in steps of two.

## Hand calculation

`aardvark-sizer hand ota` runs one ngspice operating point of the schematic at tt in the `ota_ac` circuit, reads the small-signal parameters of the right-hand branch and the flicker density of each noise-carrying device, computes the gain and the noise by the formulas below and compares them with the AC and noise results of the same run. It fails when a figure lies more than 30 % off (2.3 dB for the gain), which catches a factor of 2. For the tool's sizing it gives 79.84 dB against 79.70 dB simulated, and 17.3 uV rms against 17.4 uV rms. `tests/test_hand.py` checks the recorded run of the hand sizing in `tests/cases/ota_hand_tt.txt`, and `tests/test_benches.py` compares the three benches on the schematic at tt with this second simulation.

The gain is gm of the input pair times the output resistance, which is the PMOS cascode stack in parallel with the NMOS cascode stack:

    R_up  = (gm + gmbs)_cascode_p / gds_cascode_p × 1 / (gds_source + gds_input)
    R_down = (gm + gmbs)_cascode_n / gds_cascode_n × 1 / gds_sink
    A = gm_input × (R_up ∥ R_down)

The input-referred white density counts the pair and the two current-source devices on each side, each referred to the input by its gm over the pair's gm. The cascodes add almost nothing, because their noise current circulates inside the cascode.

    S_white = 2 × 4kT γ / gm_input × (1 + gm_source / gm_input + gm_sink / gm_input)

The kit's thermal noise model (tnoimod = 1) gives γ near 1.5 at these inversion levels, not the long-channel 2/3. The flicker term of each device is taken from its density at 1 kHz and at 1 MHz in the noise analysis, and is integrated as a power law between them. The exponent is the kit's `ef` of the device's bin, 0.84 for the nfet devices and 1.0 for the pfet sources, which the sizer reads from the kit for its own prediction.

## One stage or two

In the integrator the loop gain of a single stage is flat between its dominant pole and the pole of the pixel node:

    T = Gm × R/2 × Ci / (Ci + C_load)

With R/2 at 5.5 kΩ, `Ci` near 7 pF and 1 pF of load, T of 7.4 at tt needs Gm near 1.6 mS, which the single stage buys with 270 uA. A Miller second stage with a capacitor Cc smaller than `Ci` gives T = gm1 × R/2 × `Ci` / Cc, so the first stage can run on far less current. The loop still crosses over at T times the pixel node's pole (R/2 with `Ci` and the pixel capacitance), about 24 MHz, whichever stage gives the gain, so the second stage's pole must sit above that with the comparator load, `Ci` in series with the pixel node and the first stage's output capacitance on it. `aardvark-sizer size ota` estimates the current for three values of Cc, with the second pole at 2.5 times the crossover:

| Cc (pF) | gm1 (uS) | gm2 (uS) | first stage (uA) | second stage (uA) | total (uA) | white noise against one stage |
|---|---|---|---|---|---|---|
| 3.40 | 674 | 1175 | 117 | 94 | 211 | 1.60 × |
| 1.70 | 337 | 1261 | 84 | 100 | 184 | 2.26 × |
| 0.85 | 168 | 1433 | 67 | 112 | 179 | 3.19 × |

A study circuit checks the estimate by simulation at tt (see [two-stage amplifier study](review/two_stage_study.md), deck `doc/review/two_stage_study.sp`). Its first stage is this folded cascode scaled down to a 40 uA tail, and its second stage is a pfet_01v8 common source at 90 uA, with an ideal Miller capacitor and nulling resistor:

| figure | `ota` | two stages, Cc 1.7 pF | two stages, Cc 1.4 pF |
|---|---|---|---|
| supply current (uA) | 256.9 | 177.7 | 177.7 |
| loop gain in the integrator at 1 MHz | 7.70 | 6.29 | 7.62 |
| k at 1 MHz | 0.886 | 0.869 | 0.889 |
| phase margin, integrating / reset (deg) | 70 / 63 | 85 / 70 | 79 / 65 |
| input noise, 1 kHz to 1 MHz (uV rms) | 14.7 | 45.8 | 45.8 |
| integrator bend (% of 1.0 V) | 0.023 | 0.022 | 0.020 |

The current estimate holds, and with Cc of 1.4 pF the two stages match the loop gain and k of `ota` for 79 uA less. The noise does not: the small pair and mirror sinks of the first stage bring flicker noise to 45.8 uV rms, over the sizer's target of 40 uV rms, and a pair and sinks large enough to meet it would take back part of the saving in area and input capacitance. The single stage was kept, because a saving of a third of the amplifier's current does not pay for what the second stage brings: a Miller capacitor and a nulling resistor in the cell, a second pole that must clear the crossover in the reset configuration as well, where the margin depends on the nulling resistor, and three times the input noise. The supply stretch row cannot hold in either case (design review, DR-16).

## Integrator runs

`doc/review/integrator_study.py` runs `tests/cases/integrator_bend.sp` on the schematic with ideal `Ci`, resistors and reset: each of 17 currents from −16 uA to +16 uA is integrated for 250 ns after a 250 ns reset. `Ci` is the sized 32 units at the corner's capacitance and both resistors are at the budget's value for the corner. Its last run gave:

| corner | R (kΩ) | `Ci` (pF) | bend (% of 1.0 V) | k | span for ±16 uA (V) |
|---|---|---|---|---|---|
| tt | 10.976 | 6.59 | 0.031 | 0.856 | 1.030 |
| ss_hot | 10.817 | 7.49 | 0.028 | 0.841 | 0.890 |
| ss_cold | 14.975 | 7.49 | 0.020 | 0.903 | 0.956 |
| ff_hot | 8.165 | 5.76 | 0.053 | 0.796 | 1.096 |
| ff_cold | 10.889 | 5.76 | 0.041 | 0.869 | 1.197 |

The bend is at most 0.053 % of 1.0 V, at ff_hot with the low capacitance corner, against the row of 0.1 % and the sizer's bound of 0.099 % there. At ff_cold the output spans 1.2 V, 0.30 V to 1.50 V, a little past the swing of 0.33 V to 1.47 V, and the gain there is still above 70 dB. The same deck with 8 pF and 10 kΩ, as in the runs of the hand sizing, gives 0.0218 % (`tests/test_budget.py`), against 0.0165 % for the first tool sizing.

## Tool sizing against the hand sizing

The hand sizing of the first release is kept as a test case in `tests/cases/ota_hand_sizes.json`. Both columns are from `signoff run` on the extracted netlist at tt unless named otherwise.

| | hand sizing | first tool sizing (tail of 18 units) |
|---|---|---|
| input pair | 100 / 1 at 20 uA | 234.8 / 1 at 90 uA |
| folding sources | 200 / 1 at 40 uA | 336.2 / 1 at 120 uA |
| cascode branch current | 20 uA | 30 uA |
| supply current | 106 uA | 257 uA |
| gate area | 1200 um² | 1830 um² |
| cell | 60.3 × 59.3 um (3574 um²) | 63.5 × 69.4 um (4405 um²) |
| DC gain | 75.9 dB | 80.9 dB |
| input noise | 27.3 uV rms | 14.6 uV rms |
| loop gain at 1 MHz in `ota_loop` (8 pF, 10 kΩ) | 5.0 dB | 17.1 dB |
| k at 1 MHz in `ota_loop` | 0.64 | 0.88 |
| integrator bend, 8 pF and 10 kΩ, schematic | 0.143 % | 0.0165 % |
| phase margin in `ota_loop` | 112° | 65° |
| offset σ over 40 samples | 1.09 mV | 0.68 mV |

## Layout

`layout/ota.tcl` draws the cell from `sizes/ota.json` with the kit's device generators, so a new sizing changes the layout and the schematic together. Run it with `make layout`, which writes `build/gds/ota.gds`. The cell is 58.6 um wide and 69.0 um high (4041 um²), with 694 fF of extracted wiring capacitance (`signoff run signoff/frontend.toml`). With the loads' halves mirrored about the centre line, as they were drawn before, the same sizing gave 53.2 × 69.0 um (3669 um²) and 641 fF.

The rows are, from the bottom: the tail, split in two halves either side of the bias diode and its copies; the input pair; the NMOS mirror row (cascode bias diode, NMOS cascodes, mirror sinks); and one n-well that holds the PMOS cascode row, with its bias diode at the right end, and the source row. The input pair is drawn as four segments in the order plus, minus, minus, plus, with a dummy at each end whose gate, drain, source and body are tied to `vss`, inside a closed p-tap guard ring.

### Matched loads

The loads are placed like the input pair, so that a linear gradient along a row cancels in them as it does in the pair. Each matched pair (`source_left` and `source_right`, `cascode_p_left` and `cascode_p_right`, `cascode_n_left` and `cascode_n_right`, `sink_left` and `sink_right`) is split into segments that alternate between its two devices, with a one-finger dummy of the same width and length at each end. With n fingers a side in a row, A the device on the outside and B the other, the segments are:

| n | segments | centroids of A and B |
|---|---|---|
| even, 2k | A(k) B(k) B(k) A(k) | both on the middle |
| odd, 2k + 1 | A(k) B(k) A(1) B(k + 1) A(k) | one finger pitch plus one segment gap, over n, apart |

An odd count cannot be split symmetrically in one row, so the single middle finger leaves the smallest offset that one row allows. The segments right of the middle are mirrored. Where the source row is split into sub-rows, each odd sub-row takes the opposite order to the odd one before it, so an even total cancels over the sub-rows. The generator prints how far apart the two centroids of every load lie. For the tool's sizing they are:

| load | fingers a side | apart, interdigitated (um) | apart, halves mirrored (um) |
|---|---|---|---|
| folding sources | 30, as 13 and 17 in two sub-rows | 0 | 25.2 |
| PMOS cascodes | 9 | 0.27 | 16.2 |
| NMOS cascodes | 6 | 0 | 13.8 |
| mirror sinks | 3 | 0.73 | 27.2 |

The last column is the layout before the loads were interdigitated, whose left and right halves mirrored each other about the centre line. The 40 mismatch samples of `ota_offset` carry no gradient, so they cannot show this difference.

The gate, drain and source of every dummy are tied to the rail beside it (`vss` in the mirror row, `vdd` in the n-well), so LVS drops them. A gate bar that runs past a dummy, to the next device or out to its bias lane, leaves metal1 0.2 um short of the dummy and crosses it on metal2.

Each pair's two or four nets run on metal2 tracks across the whole pair: two in every source sub-row, and four in the PMOS cascode row and in the mirror row, where the sinks' tracks run on into the NMOS cascodes. In the four-track rows the tracks of the folding nodes or of the sinks lie between `mirror` and `out`, which would couple side by side. The output side takes the outer segments of each cascode pair, so that its tracks are the long ones, and where a segment of even finger count has one strip more of one kind than of the other, that strip goes to a rail, to a folding or sink node or to `out`, never to `mirror`. `mirror` therefore carries the same wiring and drain area as in the mirrored layout. The folding nodes carry 8 fF to 9 fF more wiring and `out` 10 fF more, and `ctia_loop_phase_margin` moves by less than 0.1° at every corner (see Results). The metal3 columns of `fold_left` and `fold_right`, and those of `mirror` and `out`, stand 3 um apart where they can, since at the least pitch they couple several fF.

### Level above

The metal2 join of the two `inp` segments runs over the `inn` gate bar and jogs over the upper guard ring rail in the middle. There `inn` rises through a via stack to a metal3 pad, which is the only place where the level above can reach it. A cell that places the amplifier connects to `inn` with a via3 on that pad, to `out` with a via3 on the metal3 column over the `out` track's via2, and to `inp` through a via2 anywhere on the left half of the join. The metal3 columns keep clear of the `inn` pad and of the left half of the join, and the folding nodes' columns cross the right half.

### Sub-rows and taps

A wide tail or source row is split into sub-rows, and the generator picks the number of sub-rows that gives the least cell area. Each tail sub-row holds a left and a right half of the tail, and each source sub-row an interdigitated pair of folding sources. For the tool's sizing the source row is two sub-rows: the lower one holds 13 fingers a side and both bias sources, the upper one 17 fingers a side. Extra source sub-rows go above the first, each with its own n-tap strip, and extra tail sub-rows go below it with a p-tap strip between them. The vss rails reach at least as far as the guard ring, and the ring's sides stop at the rails, so the ring stays closed at any row width.

The n-well has four tap strips, because Magic's full rules require every p-diffusion within 15 um of an n-tap (LU.3), which the KLayout deck does not check. Its metal2 straps stand 0.7 um outside the rows, which leaves room for a gate bar's via between a strap and a row's outer dummy.

### Sizes the generator draws

The generator checks every count, finger count and width that it reads before it draws anything:

- every device that it draws has a group and a count, the count and the group's `fingers` are whole numbers of 1 or more, the group's model is the one of its row, and `w` and `l` are at least the kit generator's 0.42 um and 0.15 um;
- the tail has 2 fingers or more, one half on each side of the bias diode;
- `input_plus` and `input_minus` have the same group and count, with an even number of fingers;
- the right device of each matched load has the group and count of the left one;
- every finger is wide enough for the metal2 tracks across it.

| devices | tracks | least `w` (um) |
|---|---|---|
| `tail`, `bias_diode`, `bias_sink_p`, `bias_sink_c` | 1 | 1.0 |
| `input_plus`, `input_minus` | 3 | 2.0 |
| `source_left`, `source_right`, `bias_source_n` | 2 | 1.5 |
| `cascode_p_*`, `cascode_n_*`, `sink_*` | 4 | 2.5 |

Tracks are 0.4 um wide, and narrow to 0.3 um where they lie less than 0.6 um apart. A field that fails stops the generator with one line that names it and the reason, for example:

```
ota: error: sizes/ota.json devices.tail.count = 1: the tail is drawn in two halves either side of the bias diode, so it needs 2 fingers or more
```

Magic exits with status 0 when its script stops with an error, so the generator runs the rest of its script inside a catch and exits with status 1 itself. `make layout` then prints the line and fails, and no GDS is left. Any other error in the generator stops it the same way, with Tcl's message on the line. `tests/test_layout.py` checks these stops and draws one sizing at every width limit.

The generator also draws the hand sizing (67.5 × 59.3 um, 561 fF) and five variants of the first tool sizing (tail of 18 units), each clean in DRC, LVS and extraction: the pair at 16 and 28 fingers, 8 to 12 source units of 2 to 5 fingers with totals of 16 to 50 a side (33 among them), a tail of 3 to 19 units of 1 or 2 fingers in one or two sub-rows, PMOS cascodes of 1 and 10 fingers, NMOS cascodes of 3 and sinks of 1, and every finger at the least width of the table above. Each was run as `sizes/ota.json` in a copy of the project, with `make netlists layout` and `signoff run signoff/frontend.toml --only drc,lvs,pex`. A load of one finger a side leaves its centroids one finger pitch and one segment gap apart (2.2 um to 2.4 um), and 33 source fingers a side leave 0.07 um.

## Results

Both rows of the specification hold at every corner with margin on the extracted netlist, with wire resistance and capacitance (`parasitics = "rc"`). The figures below come from `signoff run signoff/frontend.toml` on the tool's sizes (`build/signoff/frontend/spec/values.csv` and each run's log).

`ota_loop` breaks the integrator's loop at the inverting input, with `Ci` of 8 pF, 2 pF on the pixel node, both 10 kΩ resistors and 1 pF of load, and injects a voltage and then a current at the break. An inductor from `out` to the pixel node holds the output at the pixel level for the operating point. It prints the crossover, the phase margin and the fraction k of the pixel current that reaches `Ci` at 1 MHz, and the margin that the voltage half alone would give. The project's stretch row `integrator_loop_phase_margin` (at least 60°) makes `signoff run` run it at every corner.

| corner | DC gain (dB) | input noise (uV rms) | gain at 0.33 / 0.4 / 1.4 / 1.47 V out (dB) | unity gain, 1 pF (MHz) | loop crossover (MHz) | phase margin (deg) | loop gain at 1 MHz (dB) | k at 1 MHz | supply (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 79.8 | 17.3 | 69 / 76 / 72 / 64 | 129 | 45.1 | 64 | 15.0 | 0.85 | 219 |
| ss_hot | 79.0 | 18.9 | 60 / 73 / 68 / 56 | 116 | 39.9 | 67 | 13.9 | 0.83 | 221 |
| ss_cold | 80.2 | 15.8 | 75 / 78 / 74 / 70 | 144 | 50.6 | 61 | 16.0 | 0.86 | 214 |
| ff_hot | 78.8 | 18.9 | 61 / 73 / 68 / 56 | 119 | 40.7 | 67 | 14.0 | 0.84 | 222 |
| ff_cold | 80.0 | 15.8 | 75 / 78 / 75 / 70 | 147 | 51.6 | 61 | 16.2 | 0.87 | 215 |
| sf | 79.9 | 17.1 | 70 / 77 / 72 / 64 | 128 | 45.2 | 63 | 15.0 | 0.85 | 218 |
| fs | 79.6 | 17.5 | 69 / 76 / 72 / 63 | 130 | 44.9 | 65 | 14.9 | 0.85 | 219 |

The specification rows are 60 dB and 60 uV rms, and the sizer's targets were 70 dB and 40 uV rms. The least phase margin in `ota_loop` is 61.3° at ss_cold. The binding row on the integrator's loop is `ctia_loop_phase_margin` ([ctia](ctia.md), Loop gain), which came to 62.58° at ss_cold in the same run, against 62.64° with the loads' halves mirrored.

The first `ota_loop` held the output's DC level only through a 1 GΩ resistor against the 5 kΩ of the pixel node, so the output rested wherever the amplifier's systematic offset times its gain put it, and the crossover and the margin followed that level. In one signoff run it read 61.4° to 67.2° with the loads' halves mirrored and 63.9° to 70.0° with them interdigitated, while `ota_ac`, which holds the output at `vref`, moved by at most 0.05 dB of DC gain and 2.1 MHz of unity gain, and `ctia_loop`, whose inductor holds `out` at the pixel level, by less than 0.1°. The inductor now holds the output at the pixel level in `ota_loop` too, and the table above is read there.

`ota_offset` connects the amplifier as a unity-gain follower and prints its input offset. The project's stretch row `amplifier_offset_mismatch` runs it on 40 fixed-seed mismatch samples at tt and bounds three sigma at 6 mV. On the extracted amplifier the samples give a mean of −0.04 mV and a sigma of 0.73 mV, from −1.96 mV to +1.21 mV, so the row reads 2.15 mV. The integrator's headroom sum takes the row's bound times 2/R as a current.

The kit scales a transistor's threshold mismatch by 1/√(l·w·mult), and ngspice's `m` does not set `mult`. The netlist therefore writes `mult` equal to `m` on every device of `ota` and `ctia`, so that the 16 fingers of an input device draw the mismatch of their summed area and not that of one finger (design review, DR-36). The extracted netlist holds every finger as a device of its own, so the row's figure did not move. Only a schematic run read high before the change. You can repeat both runs with `signoff sim signoff/frontend.toml ota_offset --samples 40`, which takes the extracted netlist and the 40 fixed seeds of the row, and add `--schematic` for the schematic:

| netlist | three sigma at bd490f0, before | three sigma at 30ab7ec, after |
|---|---|---|
| extracted | 2.145 mV (σ 0.729 mV) | 2.145 mV (σ 0.729 mV) |
| schematic | 8.07 mV (σ 2.68 mV) | 1.88 mV (σ 0.61 mV) |

On the schematic the sigma fell 4.4 times, between the √16 = 4 of the input pair and the √30 = 5.5 of the folding sources, which dominate it. A hand sum gives the same split. Each matched pair adds √2 times its devices' threshold sigma, scaled by their gm over the pair's gm, with the kit's constants of 3.36 mV·um for nfet_01v8 and 5.86 mV·um for pfet_01v8 and the gm of one operating point of `ota_offset` on the schematic at tt. The folding sources give 2.6 mV before and 0.48 mV after, the input pair 1.4 mV and 0.35 mV, and the mirror sinks (m = 3) 0.58 mV and 0.34 mV, for 3.0 mV and 0.68 mV in all, against the 2.68 mV and 0.61 mV simulated. The cascodes are left out, because a cascode's threshold error moves its source and hardly its current.

## Crossings

`aardvark-sizer crossings BENCH --netlist NETLIST` runs a bench at every process (tt, ss, ff, sf, fs) at −40, 27 and 85 °C, at 1.8 V, which takes in the specification's seven corners and the eight crossings that are not corners. `ota` holds no passive device, so the process and the temperature are the only ranges to cross. It was run once on the extracted netlist of the signoff run above, with `ota_ac` and with `ota_loop`:

| figure | worst over the 15 crossings | where | worst over the corners |
|---|---|---|---|
| DC gain | 78.7 dB | fs_hot | 78.8 dB (ff_hot) |
| gain at 0.33 V out | 60.2 dB | ss_hot | 60.2 dB (ss_hot) |
| gain at 1.47 V out | 56.1 dB | fs_hot | 56.2 dB (ss_hot) |
| phase margin in `ota_loop` | 60.4° | sf_cold | 61.3° (ss_cold) |

No crossing misses a row, and none is worse than the corners by more than 0.9° or 0.2 dB.

## Known limits

The gain falls at the ends of the swing, to 56 dB at 1.47 V and 60 dB at 0.33 V at the hot corners, because the folding source and the PMOS cascode share 0.33 V there. The integrator runs above include this drop.

The amplifier draws 2.1 times the current of the hand sizing, which widens the miss of the supply stretch row (design review, DR-16).

The sizer has no model of the poles of the folding nodes and the mirror, which lie not far above the loop's crossover of 40 MHz to 50 MHz. The phase margin is therefore chosen by the study of Loop margin and held by the row on the extracted `ctia`, not predicted.
