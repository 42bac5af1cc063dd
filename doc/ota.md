# ota: folded-cascode amplifier

`ota` is the amplifier of the integrator. It holds the pixel node at `vref` (0.9 V) while the integrator output ramps over 0.4 V to 1.4 V, so its input pair must work with both gates at 0.9 V and its output must swing about 0.5 V either side of `vref`.

The input pair is NMOS (nfet_01v8) and folds into PMOS cascodes. A PMOS pair cannot be used, because a long pfet_01v8 needs about 1 V of source-gate voltage, which would put its source above the 1.8 V rail with the gates at 0.9 V. The NMOS pair's common source sits at 0.27 V at tt and 0.22 V at ss_cold (`tail_v` in `ota_ac`), which leaves room for the tail device. A low-voltage cascoded NMOS mirror turns the two branches into one output. Every device is nfet_01v8 or pfet_01v8.

## Ports

| port | direction | description |
|---|---|---|
| `inp` | in | non-inverting input, at `vref` in the integrator |
| `inn` | in | inverting input, the pixel node in the integrator |
| `out` | out | single-ended output |
| `ibias` | in | 10 uA into the pin, to an NMOS diode |
| `vdd`, `vss` | supply | 1.8 V and ground |

## Circuit

The bias current enters the NMOS diode `bias_diode`. Copies of that unit set the tail (four units, 40 uA) and two 10 uA branches. One branch feeds the PMOS diode `bias_source_p`, whose gate voltage `bias_p` drives the folding sources. The other feeds the PMOS diode `bias_cascode_p`, which sets the PMOS cascode gate. A PMOS copy of the source unit feeds the NMOS diode `bias_cascode_n`, which sets the NMOS cascode gate. The two cascode diodes are narrower than the devices they bias, so their gates sit far enough from the rails to keep the current sources below the cascodes in saturation.

| net | role |
|---|---|
| `tail` | common source of the input pair |
| `fold_left`, `fold_right` | folding nodes, drains of the input pair and the PMOS sources |
| `mirror` | gate of the NMOS mirror, drain of the left cascodes |
| `sink_left`, `sink_right` | drains of the mirror devices |
| `bias_p`, `cascode_p_gate`, `cascode_n_gate` | bias voltages |

Each PMOS source carries 40 uA, of which 20 uA flows into the input device and 20 uA into the cascode branch, so the output can source or sink well over the 16 uA that the integrator needs at full scale. The amplifier draws 106 uA from `vdd` at tt (103 uA to 107 uA over the corners, `supply_ua` in `ota_ac`), against 110 uA by design: 80 uA in the folding sources and 30 uA in the three bias branches. The copies run a little below their ratio because their drain voltages differ from the diode's.

## Sizes

The sizes are in `sizes/ota.json`. A group gives the width of one finger, the length and the number of fingers of one unit, and a device is a count of units. The schematic writes each device with `m` equal to its number of fingers, so the layout can draw any finger arrangement and LVS still compares like with like.

| device | type | W/L per finger (um) | fingers | total W/L (um) | current |
|---|---|---|---|---|---|
| `input_plus`, `input_minus` | nfet_01v8 | 12.5 / 1 | 8 | 100 / 1 | 20 uA |
| `tail` | nfet_01v8 | 4 / 2 | 8 | 32 / 2 | 40 uA |
| `bias_diode`, `bias_sink_p`, `bias_sink_c` | nfet_01v8 | 4 / 2 | 2 | 8 / 2 | 10 uA |
| `source_left`, `source_right` | pfet_01v8 | 12.5 / 1 | 16 | 200 / 1 | 40 uA |
| `bias_source_p`, `bias_source_n` | pfet_01v8 | 12.5 / 1 | 4 | 50 / 1 | 10 uA |
| `cascode_p_left`, `cascode_p_right` | pfet_01v8 | 10 / 1 | 8 | 80 / 1 | 20 uA |
| `cascode_n_left`, `cascode_n_right` | nfet_01v8 | 4 / 1 | 8 | 32 / 1 | 20 uA |
| `sink_left`, `sink_right` | nfet_01v8 | 8 / 2 | 4 | 32 / 2 | 20 uA |
| `bias_cascode_p` | pfet_01v8 | 11 / 2 | 1 | 11 / 2 | 10 uA |
| `bias_cascode_n` | nfet_01v8 | 3.5 / 4 | 1 | 3.5 / 4 | 10 uA |

The input pair is 100/1 because its area sets both the flicker noise and the offset. At 20 uA it runs in moderate inversion with gm/ID near 22 /V. The pfet_01v8 threshold is near 1 V, so the folding sources are wide (200/1) to keep their saturation voltage low. The folding nodes then sit at 1.63 V to 1.67 V, and the PMOS cascodes keep the gain above 58 dB up to 1.47 V at every corner. The NMOS cascodes are wide and their gate is set low for the same reason at the bottom of the swing, where the mirror drains sit at 0.15 V to 0.21 V. Both were widened from a first sizing (80/1 sources, 16/1 NMOS cascodes) that gave only 44 dB at 1.47 V at the hot corners. `ota_ac` prints both node voltages (`fold_right_v`, `sink_right_v`) at every corner.

The gm/ID sizer of the next release replaces these hand sizes. Until then `brief:sizing:ota` stays in `signoff/pending`.

## Hand calculation

`aardvark-sizer hand ota` runs one ngspice operating point of the schematic at tt in the `ota_ac` circuit, reads the small-signal parameters of the right-hand branch and the flicker density of each noise-carrying device, computes the gain and the noise by the formulas below and compares them with the AC and noise results of the same run. It fails when a figure lies more than 30 % off (2.3 dB for the gain), which catches a factor of 2. Its last recorded output is `tests/cases/ota_hand_tt.txt`, and the test `tests/test_hand.py` runs it again. `tests/test_benches.py` runs the three benches on the schematic at tt in ngspice and compares their figures with this second simulation, with the hand value of the loop gain below, and with the output levels that `ota_ac` claims to hold.

### DC gain

The gain is gm of the input pair times the output resistance, which is the PMOS cascode stack in parallel with the NMOS cascode stack:

    R_up  = (gm + gmbs)_cascode_p / gds_cascode_p × 1 / (gds_source + gds_input)
    R_down = (gm + gmbs)_cascode_n / gds_cascode_n × 1 / gds_sink
    A = gm_input × (R_up ∥ R_down)

| quantity | value at tt |
|---|---|
| gm of `input_minus` | 425 uS |
| resistance at the folding node, 1 / (gds_source + gds_input) | 61.9 kΩ |
| intrinsic gain of the PMOS cascode, (gm + gmbs) / gds | 458 |
| R_up | 28.3 MΩ |
| intrinsic gain of the NMOS cascode | 190 |
| 1 / gds of the mirror device | 155 kΩ |
| R_down | 29.5 MΩ |
| R_up ∥ R_down | 14.5 MΩ |
| A | 6140, 75.8 dB |

The AC analysis gives 75.7 dB in the same run, and `ota_ac` gives 75.9 dB on the extracted netlist at tt. The two stacks are about equal, so more gain needs longer devices on both sides.

### Input noise

The input-referred white density counts the pair and the two current-source devices on each side, each referred to the input by its gm over the pair's gm. The cascodes add almost nothing, because their noise current circulates inside the cascode.

    S_white = 2 × 4kT γ / gm_input × (1 + gm_source / gm_input + gm_sink / gm_input)

The kit's thermal noise model (tnoimod = 1) gives γ near 1.5 at these inversion levels, not the long-channel 2/3. The flicker term of each device is taken from its density at 1 kHz and at 1 MHz in the noise analysis, and is integrated as a power law between them. The exponent comes out at 0.84 for the nfet devices and 1.0 for the pfet sources.

| term | value at tt |
|---|---|
| load factor, 1 + gm_source / gm_input + gm_sink / gm_input | 3.14 |
| S_white | 3.67e-16 V²/Hz (19.2 nV/√Hz) |
| white power, 1 kHz to 1 MHz | 3.67e-10 V² |
| flicker density at 1 kHz of the pair, the sources and the mirror devices (both sides) | 1.71e-14, 0.29e-14, 1.22e-14 V²/Hz |
| flicker power of the pair, the sources and the mirror devices | 2.15e-10, 0.20e-10, 1.54e-10 V² |
| total | 27.5 uV rms |

The noise analysis gives 27.3 uV rms in the same run, and `ota_noise` gives 27.3 uV rms on the extracted netlist at tt. Flicker noise and white noise contribute about equally. The mirror devices carry 40 % of the flicker noise, so they are the place to add area if the noise must come down.

## Layout

`layout/ota.tcl` draws the cell from `sizes/ota.json` with the kit's device generators, so a new sizing changes the layout and the schematic together. Run it with `make layout`, which writes `build/gds/ota.gds`. The cell is 60.3 um wide and 59.3 um high (3574 um²), with 517 fF of extracted wiring capacitance.

The rows are, from the bottom: the tail, split in two halves either side of the bias diode and its copies; the input pair; the NMOS mirror row (sink, cascode, cascode bias diode, cascode, sink); and one n-well that holds the PMOS cascode row and the PMOS source row. The input pair is drawn as four segments in the order plus, minus, minus, plus, with a dummy at each end whose gate, drain, source and body are tied to `vss`, inside a closed p-tap guard ring. The left and right halves of every row mirror each other about the centre line, and so do the metal3 columns that carry `fold_left`, `fold_right`, `mirror`, `out` and `tail`.

The n-well has three tap strips, because Magic's full rules require every p-diffusion within 15 um of an n-tap (LU.3), which the KLayout deck does not check. Magic exits with status 0 even when the script stops with an error, so the generator deletes `build/gds/ota.gds` first, and `make layout` fails when no new file is written.

The generator was also run on the first sizing of this document and on two other sizings (short fingers with odd counts, and 15 to 20 um fingers), and each was clean in DRC and LVS. It stops with an error where a finger is too narrow for its routing tracks (about 1.8 um, 2.4 um for the input pair).

## Results

Both rows of the specification hold at every corner with margin on the extracted netlist, with wire resistance and capacitance (`parasitics = "rc"`). The figures below come from `signoff run signoff/frontend.toml` on the sizes in this document (`build/signoff/frontend/spec/values.csv` and each run's log). The schematic gives the same DC gain and noise within 0.3 dB and 0.1 uV.

`ota_loop` breaks the integrator's loop at the inverting input, with `Ci` of 8 pF, 2 pF on the pixel node, both 10 kΩ resistors and 1 pF of load. It prints the crossover, the phase margin and the fraction k of the pixel current that reaches `Ci` at 1 MHz. The project's stretch row `integrator_loop_phase_margin` (at least 60°) makes `signoff run` run it at every corner.

| corner | DC gain (dB) | input noise (uV rms) | gain at 0.33 / 0.4 / 1.4 / 1.47 V out (dB) | unity gain, 1 pF (MHz) | loop crossover (MHz) | phase margin (deg) | k at 1 MHz |
|---|---|---|---|---|---|---|---|
| tt | 75.9 | 27.3 | 66 / 72 / 70 / 64 | 49 | 15.0 | 112 | 0.64 |
| ss_hot | 75.2 | 30.6 | 59 / 69 / 68 / 59 | 44 | 12.3 | 119 | 0.61 |
| ss_cold | 76.0 | 24.2 | 70 / 73 / 72 / 68 | 55 | 17.9 | 106 | 0.67 |
| ff_hot | 75.0 | 30.5 | 59 / 69 / 68 / 59 | 44 | 12.5 | 119 | 0.61 |
| ff_cold | 75.8 | 24.2 | 70 / 73 / 72 / 69 | 56 | 18.2 | 106 | 0.67 |
| sf | 75.9 | 27.2 | 66 / 72 / 70 / 64 | 49 | 15.1 | 112 | 0.64 |
| fs | 75.8 | 27.5 | 66 / 71 / 70 / 64 | 49 | 14.9 | 113 | 0.64 |

The specification rows are 60 dB and 60 uV rms, and the design targets were 70 dB and 40 uV rms.

`ota_offset` connects the amplifier as a unity-gain follower and prints its input offset. The project's stretch row `amplifier_offset_mismatch` runs it on 40 fixed-seed mismatch samples at tt and bounds three sigma at 6 mV. The samples give a mean of −5 uV and a sigma of 1.09 mV (three sigma 3.26 mV), from −2.06 mV to +2.65 mV. The integrator's headroom sum takes this offset times 2/R as a current.

Between the amplifier's dominant pole and the pole of the pixel node (5 kΩ with 2 pF, 16 MHz) the loop gain is flat, at about gm_input × (R/2) × `Ci` / (`Ci` + C_load) = 425 uS × 5 kΩ × 8/9 = 1.9 (5.5 dB). `ota_loop` gives 5.0 dB at 1 MHz at tt. The fraction k is T / (1 + T), 0.65 by hand against 0.64 simulated.

## Known limits

The gain falls at the ends of the swing, to 59 dB at 0.33 V and at 1.47 V at the hot corners. `ota_ac` prints the gain and the held output level at 0.33 V, 0.4 V, 1.4 V and 1.47 V, so the integrator's nonlinearity work starts from measured figures.

Only 61 % to 67 % of the pixel current reaches `Ci`, because the loop gain in the integrator is about 2. That is the gain error of [design review](design_review.rst) finding DR-3. Calibration removes it at its null, but k also moves with gm over the swing, which bends the integrator's transfer. The lever is gm of the input pair: at 20 uA it is already near its weak-inversion limit, so the integrator work will have to raise the tail current.
