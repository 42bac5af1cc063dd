# ota: folded-cascode amplifier

`ota` is the amplifier of the integrator. It holds the pixel node at `vref` (0.9 V) while the integrator output ramps over 0.4 V to 1.4 V, so its input pair must work with both gates at 0.9 V and its output must swing about 0.5 V either side of `vref`.

The input pair is NMOS (nfet_01v8) and folds into PMOS cascodes. A PMOS pair cannot be used, because a long pfet_01v8 needs about 1 V of source-gate voltage, which would put its source above the 1.8 V rail with the gates at 0.9 V. The NMOS pair's common source sits near 0.27 V at tt, which leaves room for the tail device. A low-voltage cascoded NMOS mirror turns the two branches into one output. Every device is nfet_01v8 or pfet_01v8.

## Ports

| port | direction | description |
|---|---|---|
| `inp` | in | non-inverting input, at `vref` in the integrator |
| `inn` | in | inverting input, the pixel node in the integrator |
| `out` | out | single-ended output |
| `ibias` | in | 10 uA into the pin, to an NMOS diode |
| `vdd`, `vss` | supply | 1.8 V and ground |

## Circuit

The bias current enters the NMOS diode `bias_diode`. Copies of that unit set the tail (four units, 40 uA) and two 10 uA branches. One branch feeds the PMOS diode `bias_source_p`, whose gate voltage `bias_p` drives the folding sources. The other feeds the PMOS diode `bias_cascode_p`, which sets the PMOS cascode gate. A PMOS copy of the source unit feeds the NMOS diode `bias_cascode_n`, which sets the NMOS cascode gate. The two cascode diodes are narrower than the devices they bias, so each current source below a cascode keeps about 0.1 V of drain-source margin over its saturation voltage at every corner.

| net | role |
|---|---|
| `tail` | common source of the input pair |
| `fold_left`, `fold_right` | folding nodes, drains of the input pair and the PMOS sources |
| `mirror` | gate of the NMOS mirror, drain of the left cascodes |
| `sink_left`, `sink_right` | drains of the mirror devices |
| `bias_p`, `cascode_p_gate`, `cascode_n_gate` | bias voltages |

Each PMOS source carries 40 uA, of which 20 uA flows into the input device and 20 uA into the cascode branch, so the output can source or sink well over the 16 uA that the integrator needs at full scale. The amplifier draws 110 uA from `vdd`: 80 uA in the folding sources and 30 uA in the three bias branches.

## Sizes

The sizes are in `sizes/ota.json`. A group gives the width of one finger, the length and the number of fingers of one unit, and a device is a count of units. The schematic writes each device with `m` equal to its number of fingers, so the layout can draw any finger arrangement and LVS still compares like with like.

| device | type | W/L per finger (um) | fingers | total W/L (um) | current |
|---|---|---|---|---|---|
| `input_plus`, `input_minus` | nfet_01v8 | 12.5 / 1 | 8 | 100 / 1 | 20 uA |
| `tail` | nfet_01v8 | 4 / 2 | 8 | 32 / 2 | 40 uA |
| `bias_diode`, `bias_sink_p`, `bias_sink_c` | nfet_01v8 | 4 / 2 | 2 | 8 / 2 | 10 uA |
| `source_left`, `source_right` | pfet_01v8 | 10 / 1 | 8 | 80 / 1 | 40 uA |
| `bias_source_p`, `bias_source_n` | pfet_01v8 | 10 / 1 | 2 | 20 / 1 | 10 uA |
| `cascode_p_left`, `cascode_p_right` | pfet_01v8 | 10 / 1 | 8 | 80 / 1 | 20 uA |
| `cascode_n_left`, `cascode_n_right` | nfet_01v8 | 4 / 1 | 4 | 16 / 1 | 20 uA |
| `sink_left`, `sink_right` | nfet_01v8 | 8 / 2 | 4 | 32 / 2 | 20 uA |
| `bias_cascode_p` | pfet_01v8 | 5 / 2 | 1 | 5 / 2 | 10 uA |
| `bias_cascode_n` | nfet_01v8 | 3 / 4 | 1 | 3 / 4 | 10 uA |

The input pair is 100/1 because its area sets both the flicker noise and the offset. At 20 uA it runs in moderate inversion with gm/ID near 22 /V. The folding sources are wide enough that their saturation voltage stays near 0.2 V, so the PMOS cascode can sit high and the output can reach 1.4 V. The mirror devices are wide for the same reason at the low end.

The gm/ID sizer of the next release replaces these hand sizes. Until then `brief:sizing:ota` stays in `signoff/pending`.

## Hand calculation

`aardvark-sizer hand ota` runs one ngspice operating point of the schematic at tt in the `ota_ac` circuit, reads the small-signal parameters of the right-hand branch and the flicker density of each noise-carrying device, computes the gain and the noise by the formulas below and compares them with the AC and noise results of the same run. It fails when a figure lies more than 30 % off (2.3 dB for the gain), which catches a factor of 2. Its last recorded output is `tests/cases/ota_hand_tt.txt`, and the test `tests/test_hand.py` runs it again.

### DC gain

The gain is gm of the input pair times the output resistance, which is the PMOS cascode stack in parallel with the NMOS cascode stack:

    R_up  = (gm + gmbs)_cascode_p / gds_cascode_p × 1 / (gds_source + gds_input)
    R_down = (gm + gmbs)_cascode_n / gds_cascode_n × 1 / gds_sink
    A = gm_input × (R_up ∥ R_down)

| quantity | value at tt |
|---|---|
| gm of `input_minus` | 425 uS |
| resistance at the folding node, 1 / (gds_source + gds_input) | 120 kΩ |
| intrinsic gain of the PMOS cascode, (gm + gmbs) / gds | 403 |
| R_up | 48.4 MΩ |
| intrinsic gain of the NMOS cascode | 191 |
| 1 / gds of the mirror device | 129 kΩ |
| R_down | 24.6 MΩ |
| R_up ∥ R_down | 16.3 MΩ |
| A | 6940, 76.8 dB |

The AC analysis gives 76.9 dB in the same run, and `ota_ac` gives 76.9 dB on the schematic at tt. The NMOS side sets the output resistance, so a longer mirror device is the first step if more gain is needed.

### Input noise

The input-referred white density counts the pair and the two current-source devices on each side, each referred to the input by its gm over the pair's gm. The cascodes add almost nothing, because their noise current circulates inside the cascode.

    S_white = 2 × 4kT γ / gm_input × (1 + gm_source / gm_input + gm_sink / gm_input)

The kit's thermal noise model (tnoimod = 1) gives γ near 1.5 at these inversion levels, not the long-channel 2/3. The flicker term of each device is taken from its density at 1 kHz and at 1 MHz in the noise analysis, and is integrated as a power law between them. The exponent comes out at 0.84 for the nfet devices and 1.0 for the pfet sources.

| term | value at tt |
|---|---|
| load factor, 1 + gm_source / gm_input + gm_sink / gm_input | 2.93 |
| S_white | 3.42e-16 V²/Hz (18.5 nV/√Hz) |
| white power, 1 kHz to 1 MHz | 3.42e-10 V² |
| flicker density at 1 kHz of the pair, the sources and the mirror devices (both sides) | 1.71e-14, 0.47e-14, 1.17e-14 V²/Hz |
| flicker power of the pair, the sources and the mirror devices | 2.15e-10, 0.33e-10, 1.47e-10 V² |
| total | 27.2 uV rms |

The noise analysis gives 27.3 uV rms in the same run, and `ota_noise` gives 27.3 uV rms on the schematic at tt. Flicker noise and white noise contribute about equally. The mirror devices carry almost half of the flicker noise, so they are the place to add area if the noise must come down.

## Layout

`layout/ota.tcl` draws the cell from `sizes/ota.json` with the kit's device generators, so a new sizing changes the layout and the schematic together. Run it with `make layout`, which writes `build/gds/ota.gds`. The cell is 41.4 um wide and 55.8 um high (2308 um²).

The rows are, from the bottom: the tail, split in two halves either side of the bias diode and its copies; the input pair; the NMOS mirror row (sink, cascode, cascode bias diode, cascode, sink); and one n-well that holds the PMOS cascode row and the PMOS source row. The input pair is drawn as four segments in the order plus, minus, minus, plus, with a dummy at each end whose gate, drain, source and body are tied to `vss`, inside a closed p-tap guard ring. The left and right halves of every row mirror each other about the centre line, and so do the metal3 columns that carry `fold_left`, `fold_right`, `mirror`, `out` and `tail`.

The n-well has three tap strips, because Magic's full rules require every p-diffusion within 15 um of an n-tap (LU.3), which the KLayout deck does not check. Magic exits with status 0 even when the script stops with an error, so the generator deletes `build/gds/ota.gds` first, and `make layout` fails when no new file is written.

The generator was also run on two other sizings (short fingers with odd counts, and 15 to 20 um fingers), and both were clean in DRC and LVS. It stops with an error where a finger is too narrow for its routing tracks (about 1.8 um, 2.4 um for the input pair).

## Results

Both rows of the specification hold at every corner with margin on the extracted netlist, with wire resistance and capacitance (`parasitics = "rc"`, 363 fF of wiring). The figures below come from `signoff run signoff/frontend.toml` on the sizes in this document (`build/signoff/frontend/spec/values.csv` and each run's log). The schematic gives the same figures within 0.1 dB and 0.1 uV.

| corner | DC gain (dB) | input noise (uV rms) | unity gain, 1 pF (MHz) | phase at unity (deg) | gain at 0.4 V / 1.4 V out (dB) |
|---|---|---|---|---|---|
| tt | 76.9 | 27.3 | 51.2 | −148 | 67.1 / 69.7 |
| ss_hot | 76.4 | 30.6 | 45.5 | −146 | 59.0 / 65.7 |
| ss_cold | 77.1 | 24.2 | 57.8 | −150 | 72.4 / 72.1 |
| ff_hot | 76.0 | 30.6 | 45.9 | −146 | 59.3 / 66.0 |
| ff_cold | 76.6 | 24.2 | 58.3 | −149 | 72.2 / 71.9 |
| sf | 77.1 | 27.2 | 51.2 | −148 | 67.4 / 70.0 |
| fs | 76.7 | 27.5 | 51.2 | −148 | 66.9 / 69.5 |

The specification rows are 60 dB and 60 uV rms, and the design targets were 70 dB and 40 uV rms.

## Known limits

The gain falls at the ends of the swing. At the hot corners it is 59 dB at 0.4 V and 43 dB at 0.33 V, where the NMOS mirror leaves saturation. `ota_ac` prints the gain at 0.33 V, 0.4 V, 1.4 V and 1.47 V so that the integrator's nonlinearity work starts from measured figures.

The open-loop phase at unity gain with 1 pF of load is about −148° after extraction. In the integrator the feedback factor is near 0.85 and the load includes the series combination of `Ci` and the pixel node, so the closed-loop phase margin must be checked in `ctia_transfer` before the integrator is signed off.
