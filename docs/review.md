# Design review findings

This table tracks the findings of the design reviews of the readout front end and the test or run that shows each one stays fixed. The first review's findings are DR-1 to DR-9. The second review's cases were found by reading the plan and the specification, and each was checked by the shortest run that could show it.

## First review

| finding | fault | covered by | state |
|---|---|---|---|
| DR-1 | a PMOS input pair cannot bias at 0.9 V | `ota` has an NMOS input pair folding into PMOS cascodes (docs/ota.md); `ota_ac` and `ota_noise` at all seven corners on the extracted netlist in `signoff run signoff/frontend.toml`; `ota_ac` also prints the gain at the ends of the swing | covered by the amplifier rows; the sizer's headroom check at ss_cold and ff_hot comes with the gm/ID sizer |
| DR-2 | a window fixed in volts moves with offsets and with `Ci` | a comparator testbench with a known amplifier offset and reset step; `calibration` at seven corners and 40 samples | comes with the comparator |
| DR-3 | the pixel node is not a virtual ground while the output ramps | `ctia_transfer` with both resistors on the pixel node; a test of the tool's k against a simulation; `calibration` with the −10 % pixel at ff_hot | comes with the integrator |
| DR-4 | a bias chosen at 27 °C saturates the DAC at ff_hot | the headroom sum of `aardvark-sizer budget` at every corner, with a case just past the limit; the state machine's test at ±63 | comes with the front-end arithmetic and the state machine |
| DR-5 | the source mirror must match to 1.6 % and is slow from off | a `dac7` settling testbench at ss_cold; `dac_inl_mismatch`; `calibration` with the 0 % pixel | comes with the DAC |
| DR-6 | half an LSB leaves no room for a DAC step over one LSB | `aardvark-sizer size dac7` printing the largest step over 40 samples; `calibration_residual_mismatch` | comes with the DAC sizer |
| DR-7 | CI does not fit in its time at the first run times | the time of each check in the CI log, quoted in the closing note of every landing; the measured `calibration` run time | covered by the CI log; the `calibration` timing comes with release 0.2 |
| DR-8 | two fault entries for one mirror fault | one `mirror_unit_deleted` entry failing `spec:dac_full_scale_sink` | comes with the DAC; its `frontend:faults` pending row is dropped until the entry exists, because a pending row with nothing under it fails |
| DR-9 | fault entries without a build step run on stale files | a `build` command in every `[[fault]]` entry | comes with the first fault entry |

## Second review

| case | fault | check | result | state |
|---|---|---|---|---|
| 1 | steering the sign at the output does not keep the DAC mirrors on at code 0 | reasoning: at magnitude 0 every core unit is off, so the output mirror and the source mirror both carry no current whichever way the sign is steered | holds | not built yet; `dac7` must run a fixed standing current through both mirrors at every code and cancel it at `out` with a matched opposite current, and a settling testbench must step from 0 to +1 and −1 at ss_cold (pending row `brief:sizing:dac`) |
| 2 | the calibration bench leaves out resistor noise that fills the decision budget | `ngspice -b docs/review/case2_resistor_noise.sp`: the two 10 kΩ resistors give 1.82 pA/√Hz at 27 °C, which is 2.57 nA rms averaged over 250 ns | holds: the resistors alone take 2.6 nA of the 3 nA decision budget | not built yet; the injected noise and the decision budget must include the resistor, amplifier and DAC noise integrated over 250 ns, and the search must repeat a decision often enough to meet the budget (pending rows `brief:noise:trnoise_sizing` and `frontend:spec:calibration_residual*`) |
| 3 | a window of half the DAC's own LSB leaves pixels for which no code is inside | reasoning: with edges at ±0.4875 nominal LSB and a step of 1.0 LSB, residuals of +0.49 and −0.51 read above and below, so the search oscillates until the step limit | holds | not built yet; the window edge must be 0.127 uA less the decision error, half the largest step must stay below that edge by the same error, and `calibration` must fail when a planted pixel does not converge (pending rows `brief:calibration:state_machine` and `frontend:spec:calibration_residual*`) |
| 4 | a trnoise step of one comparator period lets the double sampling cancel much of the noise | `ngspice -b docs/review/case4_trnoise_step.sp`: the difference between samples 250 ns apart of a source stepped every 500 ns has 0.70 to 0.71 σ rms over three runs, against 1.41 σ for independent samples | holds: the bench would apply half the noise | not built yet; the trnoise step must be 250 ns, aligned to both the `sample` instant and the `clk` decision, and a test must check the rms of the difference between the two samples against `.noise` (pending row `brief:calibration:cosimulation`) |

The trnoise figure moves by about 1 % from run to run, because ngspice does not repeat a trnoise sequence.
