# Decision noise and the testbench noise sources

A decision is one reset of 250 ns and then one integration of N steps of 250 ns (T = N × 250 ns). The comparator judges the change of `out` since the reset was released, so every noise source counts through the difference of two samples. `aardvark-sizer noise` (or `make noise`) computes that noise from ngspice's `.noise` of the schematic at tt and 27 C, picks the count N of a decision and sizes the trnoise sources that the channel testbenches add. It writes `sizes/noise.json`, which `make netlists` leaves alone.

## Pixel current noise

The command runs `.noise` of `ctia` with its reset open, `dac7` at code +0, and both res_xhigh_po resistors on the pixel node (w = 5.73 um, l = 31.2 um). An inductor from `out` to the pixel node holds the DC point, and a unit AC current into the pixel node makes `inoise_spectrum` the input-referred current noise there.

Note that ngspice gives the body of the kit's res_xhigh_po no thermal noise, because the kit writes the body as an expression of node voltages. Only the heads are noisy (1.4e-26 A²/Hz for both resistors, against 3.0e-24 for 4kT × 2/R). The command therefore adds 4kT/R of each resistor by hand, with R taken from the same run's operating point. A test fails the day ngspice makes the body noisy, and the hand term must then be dropped.

The noise of a decision, as a current, is

σ_I(N)² = ∫ S(f) sinc²(πfT) df from 1/(4T) to 100 MHz + 4kT (1/R_reference + 1/R_bolometer) / (2T).

Noise slower than 1/(4T) is cancelled together with the pixel offset, because the pixel's search takes about four decisions.

| N | white (nA) | flicker (nA) | total (nA) |
|---|---|---|---|
| 16 | 1.520 | 0.523 | 1.340 |
| 32 | 1.075 | 0.543 | 1.078 |
| 64 | 0.760 | 0.564 | 0.909 |
| 128 | 0.538 | 0.586 | 0.798 |
| 256 | 0.380 | 0.609 | 0.720 |
| 512 | 0.269 | 0.633 | 0.663 |
| 1024 | 0.190 | 0.657 | 0.618 |

The total comes from the `.noise` spectrum. The white and flicker columns are the parts of the fitted trnoise source, so your bench can compare the spread it measures with either. The fit is white plus 1/f^α between 1/(4T) and 2 MHz at N = 1024 and is off by up to 34 % at single points, because the spectrum rises again above 1 MHz. The fitted source therefore reads above the spectrum at small N.

## Count of a decision

The decision's noise may take half of the allowance d of the DAC sizing (`budget.allowance_na`, 0.4614 nA) at two sigma. N is the least count from 1 to 1024 with 2σ_I(N) ≤ d/2.

No count meets it. At N = 1024, σ_I is 0.618 nA against 0.115 nA, and the amplifier's flicker noise holds σ_I at 0.547 nA even at N = 4096. The command says so, writes `"allowance_met": false` and `"count_needed": null`, and uses N = 1024 for the sources.

## Sources

Every source steps at 250 ns, aligned to the sample instants (design review DR-13). It is placed in series with a block pin in the testbench and switched by a testbench gate, never inside a cell.

| source | where | value |
|---|---|---|
| pixel current | current into the pixel node | trnoise(6.08e-9 250n 1.11 1.12e-9) |
| reset kT/C | voltage in series with `vref`, on during reset | 25.07 uV rms (Ci = 6.59 pF) |
| comparator | not sized | `build/cells/comparator.spice` did not exist when the file was written |

NA = sqrt(S_white / (2 × 250 ns)). With ngspice's linear interpolation between independent samples, this gives the integrated charge a variance of S_white × T / 2. NAMP is found from one transient of a lone 1/f^α trnoise source of amplitude 1 (2^14 steps of 250 ns) and its periodogram, run by the command each time. ngspice draws trnoise afresh in every run whatever seed option is given, so NAMP moves by about 1 % from run to run.

When the comparator netlist exists, the command runs `.noise` with `sample` high (auto-zero), integrates the noise at `xdut.first_out` from 10 Hz to 10 GHz and writes that rms times sqrt(2) for two samples.

## Tests

`tests/test_noise.py` checks the pixel density at 1 kHz and 1 MHz against an independent run (output noise over the AC transfer) within 5 %, and the resistor term against 4kT × 2/R of the kit's resistance within 1 %. A transient of the sized white source into an ideal capacitor, with 1024 windows of 64 steps, must give the predicted rms of the charge change within 15 %. The same source stepped at 500 ns must miss that by more than 15 % (it reads about 1.35 to 1.41 times the prediction).
