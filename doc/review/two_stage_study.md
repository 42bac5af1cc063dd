# Two-stage amplifier study

`two_stage` in `two_stage_study.sp` is a Miller two-stage amplifier written to test the estimate that `aardvark-sizer size ota` prints: the integrator's flat loop gain of the single-stage `ota` (T near 7.4 at tt) for about 184 uA instead of 270 uA. It is a study circuit, not a cell, and the Miller capacitor and the nulling resistor are ideal elements.

The first stage is the folded cascode of `ota` with the same bias branches, scaled down. The tail is 4 units (40 uA), the NMOS pair is 4 fingers of 5.25/1 um at gm/ID 17 for gm1 near 340 uS, each folding source is 9 units of `source_p` (30 uA), and each cascode branch carries one 10 uA unit. The inputs are swapped against `ota` because the second stage inverts. The second stage is a pfet_01v8 common source of 24 fingers of 5/0.5 um at gm/ID 14, sized for gm2 near 1.26 mS at 90 uA, with an nfet_01v8 sink of 9 bias units mirrored from `ibias`. The pfet fingers are 5 um wide because the gm/ID tables are built at that width and pfet_01v8 does not scale with width. Cc is 1.7 pF in series with 2 kOhm, which is 1/gm2 x (1 + C2/Cc) for an output load C2 near 2.6 pF.

## Running the study

The deck has no `.lib` line. `aardvark_sizer.spice.bench_deck` adds the models, `.temp`, `vdd` and `build/cells/ota.spice`, as it does for `benches/` and `tests/cases/integrator_bend.sp`, and `spice.run` runs ngspice with one thread. From the repository, after `aardvark-sizer netlists`, run:

```
mkdir -p build/study/two_stage
.venv/bin/python -c 'from aardvark_sizer import spice; print(spice.run(spice.bench_deck("doc/review/two_stage_study.sp", "build/cells/ota.spice"), "build/study/two_stage/run", "two_stage_study"))' > build/study/two_stage/two_stage_study.txt
```

The run takes about 25 s. Every bench holds one `ota` and one `two_stage` side by side, so both amplifiers see the same circuit. The integrator's values are those of `sizes/ota.json` at tt (Ci 6.7995 pF, both resistors 10.976 kOhm, 2 pF on the pixel node, 1 pF load), and the figures were taken at tt and 27 C on 2026-12-21 with ngspice 45.

The integrator transfer prints one line `step_AMPLIFIER CURRENT CHANGE LATE_CHANGE` per current. The nonlinearity and k in the table come from those lines:

```
from aardvark_sizer import budget
steps = [line.split() for line in open("build/study/two_stage/two_stage_study.txt") if line.startswith("step_two ")]
currents = [float(step[1].replace("u", "e-6")) for step in steps]
outputs = [-float(step[2]) for step in steps]
print(budget.nonlinearity_pct(currents, outputs), budget.numpy.polyfit(currents, outputs, 1)[0] * 6.7995e-12 / 248e-9)
```

The third column of the table is the same run with `cmiller miller out 1.4p` and `rnull first miller 2.2k` put into the deck text before `spice.run`.

## Results

| figure | `ota` | `two_stage`, Cc 1.7 pF | `two_stage`, Cc 1.4 pF |
|---|---|---|---|
| supply current from `vdd` (uA) | 256.9 | 177.7 | 177.7 |
| gm of the input pair (uS) | 1776 | 328 | 328 |
| gm of the second stage (uS) | | 1274 | 1274 |
| open-loop gain at 10 Hz, output 0.9 V (dB) | 80.8 | 115.5 | 115.6 |
| open-loop gain at 0.33 V / 1.47 V (dB) | 71.3 / 64.4 | 113.3 / 112.4 | 113.4 / 112.4 |
| integrator loop gain at 1 MHz | 7.70 (17.73 dB) | 6.29 (15.97 dB) | 7.62 (17.64 dB) |
| k = \|T/(1+T)\| at 1 MHz | 0.886 | 0.869 | 0.889 |
| integrator loop crossover (MHz) | 61.3 | 19.3 | 23.3 |
| integrator loop phase margin (deg) | 70.0 | 85.0 | 79.3 |
| reset loop crossover (MHz) | 65.5 | 23.1 | 27.5 |
| reset loop phase margin (deg) | 63.2 | 70.0 | 64.8 |
| input noise, 1 kHz to 1 MHz (uV rms) | 14.7 | 45.8 | 45.8 |
| input noise density at 1 kHz / 1 MHz (nV/√Hz) | 112 / 9.6 | 362 / 27.7 | 362 / 27.7 |
| transfer nonlinearity (% of 1.0 V) | 0.023 | 0.022 | 0.020 |
| k from the transfer slope, 252 ns to 500 ns | 0.884 | 0.848 | 0.872 |
| k from the transfer slope, 300 ns to 500 ns | 0.885 | 0.869 | 0.889 |
| least VDS - vdsat at 0.33 V and 1.47 V (mV) | 50 (`cascode_n_right`) | 59 (`tail`) | 59 (`tail`) |

The loop gains are broken at the inverting input with a 1 V source, as in `benches/ota_loop.sp`. In the integrator the output is held for DC by 1e9 H across Ci instead of the bench's 1e9 Ohm, because 1e9 Ohm leaves the two-stage output at the rail. In the reset loop Ci is shorted by 100 Ohm, so the amplifier is a follower that drives the pixel node's 2 pF, R/2 and the 1 pF load. The open-loop gain, supply current and noise use the held-output circuit of `benches/ota_ac.sp`, which is also the circuit of `benches/ota_noise.sp`. The transfer is that of `tests/cases/integrator_bend.sp` with the values above. Every device of `two_stage` was saturated at both ends of the swing. The second stage's devices have the most room there (213 mV for the pfet at 1.47 V and 181 mV for the sink at 0.33 V), and the first stage's margins barely move with the output.

## What limits the two-stage amplifier

The estimate of the current holds. The two-stage amplifier draws 177.7 uA against 256.9 uA for `ota`, close to the 184 uA of the estimate and the 180 uA by design.

The loop gain does not hold at Cc = 1.7 pF. The flat loop gain at 1 MHz is 6.29 against 7.70 for `ota`, and the crossover is 19.3 MHz instead of the estimated 24.4 MHz. Cc = 1.4 pF gives 7.62 and k = 0.889 at 1 MHz, the same as `ota`, with phase margins of 79 deg in the integrator and 65 deg in reset.

The second pole leaves enough margin in both loops, and the reset follower is the tighter loop because it drives the whole pixel capacitance with a feedback factor near 1. Its margin depends on the nulling resistor. In loop-only runs of the same deck at Cc = 1.7 pF, 0.6 kOhm gave 71 deg in the integrator and 53 deg in reset, and 1.2 kOhm gave 77 deg and 61 deg.

The lower crossover costs charge just after the reset opens. Over the last 200 ns the two-stage slope gives the same k as its 1 MHz loop gain (0.869), but from 252 ns it gives 0.848, while `ota` gives 0.884 and 0.885. With Cc = 1.4 pF the loss shrinks from 0.021 to 0.017. The nonlinearity of both amplifiers is about a fifth of the 0.1 % specification row.

Noise is the largest cost. The input noise rises from 14.7 uV to 45.8 uV, 3.1 times, where the estimate gave 2.26 times for white noise alone. Flicker noise carries 99.5 % of the output noise power of the two-stage amplifier (96 % for `ota`). The pair carries 61 % of it and the NMOS mirror sinks 36 %. Both are much smaller than in `ota`, with 21 um² of gate area in each input device against 235 um², and 5.7 um² in each sink against 17 um². The figure is under the 60 uV specification row but over the sizer's own 40 uV target, so a usable two-stage design would need a larger pair and larger mirror sinks, which this study did not try.

## Not covered

The study ran at tt and 27 C only. It did not cover the other corners, temperatures, offset or mismatch, a step response or slewing, supply rejection, a drawn Miller capacitor or nulling resistor, a real reset switch or any layout parasitics.
