* two_stage_study: a Miller two-stage amplifier against ota at tt
* The deck has no .lib line of its own. Run it through aardvark_sizer.spice.bench_deck with
* build/cells/ota.spice, which adds the models, .temp, vdd and the ota subcircuit.

.subckt two_stage inp inn out ibias vdd vss

* bias from ibias, as in ota
xbias_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=6.27 l=2 m=1
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=6.27 l=2 m=4
xbias_sink_p bias_p ibias vss vss sky130_fd_pr__nfet_01v8 w=6.27 l=2 m=1
xbias_sink_c cascode_p_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=6.27 l=2 m=1
xbias_source_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=9.34 l=1 m=3
xbias_source_n cascode_n_gate bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=9.34 l=1 m=3
xbias_cascode_p cascode_p_gate cascode_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8.67 l=2 m=1
xbias_cascode_n cascode_n_gate cascode_n_gate vss vss sky130_fd_pr__nfet_01v8 w=3.12 l=4 m=1

* input pair at gm/ID 17, 20 uA each
* The inputs are swapped against ota because the second stage inverts.
xinput_minus fold_left inn tail vss sky130_fd_pr__nfet_01v8 w=5.25 l=1 m=4
xinput_plus fold_right inp tail vss sky130_fd_pr__nfet_01v8 w=5.25 l=1 m=4

* folding sources, 30 uA each
xsource_left fold_left bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=9.34 l=1 m=9
xsource_right fold_right bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=9.34 l=1 m=9

* cascode branches of 10 uA
xcascode_p_left mirror cascode_p_gate fold_left vdd sky130_fd_pr__pfet_01v8 w=12.42 l=1 m=3
xcascode_p_right first cascode_p_gate fold_right vdd sky130_fd_pr__pfet_01v8 w=12.42 l=1 m=3
xcascode_n_left mirror cascode_n_gate sink_left vss sky130_fd_pr__nfet_01v8 w=6.77 l=1 m=2
xcascode_n_right first cascode_n_gate sink_right vss sky130_fd_pr__nfet_01v8 w=6.77 l=1 m=2
xsink_left sink_left mirror vss vss sky130_fd_pr__nfet_01v8 w=5.67 l=1 m=1
xsink_right sink_right mirror vss vss sky130_fd_pr__nfet_01v8 w=5.67 l=1 m=1

* second stage, 90 uA at gm/ID 14
* The pfet fingers are 5 um wide, the width of the gm/ID tables, because pfet_01v8 does not scale with width.
xdriver out first vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=24
xsink_out out ibias vss vss sky130_fd_pr__nfet_01v8 w=6.27 l=2 m=9

* Miller capacitor and nulling resistor
* Both are ideal in this study. A cell would draw them as cap_mim_m3_1 and a poly resistor.
* The resistor is 1 / gm2 x (1 + C2 / Cc) with C2 near 2.6 pF, which puts the zero near the second pole.
rnull first miller 2k
cmiller miller out 1.7p

.ends two_stage

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vref ref 0 dc 0.9
vbias bias_supply 0 {vdd}

* loop gain in the integrator, broken at the inverting input
* The output is held for dc by 1e9 H across Ci, where benches/ota_loop.sp has 1e9 Ohm, because
* 1e9 Ohm does not hold the two-stage amplifier's output off the rail.
xloop_ota ref loop_ota_inn loop_ota_out loop_ota_bias vdd vss ota
ibias_loop_ota bias_supply loop_ota_bias dc 10u
vtest_loop_ota loop_ota_inn loop_ota_pixel dc 0 ac 1
ci_loop_ota loop_ota_out loop_ota_pixel 6.7995p
lhold_loop_ota loop_ota_out loop_ota_pixel 1e9
cpixel_loop_ota loop_ota_pixel 0 2p
rreference_loop_ota vdd loop_ota_pixel 10.976k
rbolometer_loop_ota loop_ota_pixel 0 10.976k
cload_loop_ota loop_ota_out 0 1p

xloop_two ref loop_two_inn loop_two_out loop_two_bias vdd vss two_stage
ibias_loop_two bias_supply loop_two_bias dc 10u
vtest_loop_two loop_two_inn loop_two_pixel dc 0 ac 1
ci_loop_two loop_two_out loop_two_pixel 6.7995p
lhold_loop_two loop_two_out loop_two_pixel 1e9
cpixel_loop_two loop_two_pixel 0 2p
rreference_loop_two vdd loop_two_pixel 10.976k
rbolometer_loop_two loop_two_pixel 0 10.976k
cload_loop_two loop_two_out 0 1p

* loop gain in reset, Ci shorted by a 100 Ohm switch
xreset_ota ref reset_ota_inn reset_ota_out reset_ota_bias vdd vss ota
ibias_reset_ota bias_supply reset_ota_bias dc 10u
vtest_reset_ota reset_ota_inn reset_ota_pixel dc 0 ac 1
ci_reset_ota reset_ota_out reset_ota_pixel 6.7995p
rswitch_reset_ota reset_ota_out reset_ota_pixel 100
cpixel_reset_ota reset_ota_pixel 0 2p
rreference_reset_ota vdd reset_ota_pixel 10.976k
rbolometer_reset_ota reset_ota_pixel 0 10.976k
cload_reset_ota reset_ota_out 0 1p

xreset_two ref reset_two_inn reset_two_out reset_two_bias vdd vss two_stage
ibias_reset_two bias_supply reset_two_bias dc 10u
vtest_reset_two reset_two_inn reset_two_pixel dc 0 ac 1
ci_reset_two reset_two_out reset_two_pixel 6.7995p
rswitch_reset_two reset_two_out reset_two_pixel 100
cpixel_reset_two reset_two_pixel 0 2p
rreference_reset_two vdd reset_two_pixel 10.976k
rbolometer_reset_two reset_two_pixel 0 10.976k
cload_reset_two reset_two_out 0 1p

* open loop with the output held at vref minus vshift, on own supplies for the current
* The same circuit gives the input noise, as in benches/ota_noise.sp.
vdd_held_ota held_ota_vdd 0 {vdd}
vin_held_ota held_ota_inp 0 dc 0.9 ac 1
xheld_ota held_ota_inp held_ota_inn held_ota_out held_ota_bias held_ota_vdd vss ota
ibias_held_ota bias_supply held_ota_bias dc 10u
lhold_held_ota held_ota_out held_ota_shifted 1e9
vshift_held_ota held_ota_inn held_ota_shifted dc 0
chold_held_ota held_ota_inn 0 1
cload_held_ota held_ota_out 0 1p

vdd_held_two held_two_vdd 0 {vdd}
vin_held_two held_two_inp 0 dc 0.9 ac 1
xheld_two held_two_inp held_two_inn held_two_out held_two_bias held_two_vdd vss two_stage
ibias_held_two bias_supply held_two_bias dc 10u
lhold_held_two held_two_out held_two_shifted 1e9
vshift_held_two held_two_inn held_two_shifted dc 0
chold_held_two held_two_inn 0 1
cload_held_two held_two_out 0 1p

* integrator transfer with ideal Ci and resistors, as tests/cases/integrator_bend.sp
* The reset is a conductance of 10 mS across Ci for the first 250 ns that turns off in 1 ns.
vreset reset 0 pulse(10m 0 250n 1n 1n 1 2)

xbend_ota ref bend_ota_pixel bend_ota_out bend_ota_bias vdd vss ota
ibias_bend_ota bias_supply bend_ota_bias dc 10u
rreference_bend_ota vdd bend_ota_pixel 10.976k
rbolometer_bend_ota bend_ota_pixel 0 10.976k
cpixel_bend_ota bend_ota_pixel 0 2p
ci_bend_ota bend_ota_pixel bend_ota_out 6.7995p
cload_bend_ota bend_ota_out 0 1p
iin_bend_ota 0 bend_ota_pixel dc 0
breset_bend_ota bend_ota_pixel bend_ota_out i = v(reset) * v(bend_ota_pixel, bend_ota_out)

xbend_two ref bend_two_pixel bend_two_out bend_two_bias vdd vss two_stage
ibias_bend_two bias_supply bend_two_bias dc 10u
rreference_bend_two vdd bend_two_pixel 10.976k
rbolometer_bend_two bend_two_pixel 0 10.976k
cpixel_bend_two bend_two_pixel 0 2p
ci_bend_two bend_two_pixel bend_two_out 6.7995p
cload_bend_two bend_two_out 0 1p
iin_bend_two 0 bend_two_pixel dc 0
breset_bend_two bend_two_pixel bend_two_out i = v(reset) * v(bend_two_pixel, bend_two_out)

.control
set num_threads=1

* read the supply current, the gm of the pairs and the held outputs
op
let supply_ota_ua = -i(vdd_held_ota) * 1e6
let supply_two_ua = -i(vdd_held_two) * 1e6
let gm_ota_us = @m.xheld_ota.xinput_minus.msky130_fd_pr__nfet_01v8[gm] * 1e6
let gm_two_us = @m.xheld_two.xinput_plus.msky130_fd_pr__nfet_01v8[gm] * 1e6
let gm_second_us = @m.xheld_two.xdriver.msky130_fd_pr__pfet_01v8[gm] * 1e6
let first_two_v = v(xheld_two.first)
let out_loop_ota_v = v(loop_ota_out)
let out_loop_two_v = v(loop_two_out)
print supply_ota_ua supply_two_ua gm_ota_us gm_two_us gm_second_us first_two_v out_loop_ota_v out_loop_two_v

* run every small-signal bench at once
ac dec 50 1 1g

* read the open-loop gain
meas ac gain_ota_db find vdb(held_ota_out) at=10
meas ac gain_two_db find vdb(held_two_out) at=10

* find the crossover of each loop at its last fall through 0 dB
* The integrator loop also rises through 0 dB at low frequency, where Ci opens the feedback.
foreach loop loop_ota loop_two reset_ota reset_two
  let gain = -v({$loop}_pixel) / v({$loop}_inn)
  let gain_db = db(gain)
  let phase_deg = 180 / pi * cph(gain)
  meas ac {$loop}_crossover_hz when gain_db=0 fall=last
  meas ac {$loop}_phase_deg find phase_deg when gain_db=0 fall=last
  let {$loop}_margin_deg = 180 + {$loop}_phase_deg
  print {$loop}_margin_deg
end

* read the flat loop gain and the charge fraction in the integrator
foreach loop loop_ota loop_two
  let gain = -v({$loop}_pixel) / v({$loop}_inn)
  let gain_db = db(gain)
  let fraction = mag(gain / (1 + gain))
  meas ac {$loop}_at_1meg_db find gain_db at=1e6
  meas ac {$loop}_fraction_at_1meg find fraction at=1e6
end

* input noise from 1 kHz to 1 MHz
* Each noise run leaves its integrated plot current, and the spectrum is the plot before it.
foreach amplifier ota two
  noise v(held_{$amplifier}_out) vin_held_{$amplifier} dec 50 1k 1meg 1
  let noise_{$amplifier}_uvrms = inoise_total * 1e6
  print noise_{$amplifier}_uvrms

  * share of the output noise power of the first stage's devices, and of their flicker noise
  foreach device xinput_plus xinput_minus xsink_left xsink_right
    let share = (onoise_total.m.xheld_{$amplifier}.{$device}.msky130_fd_pr__nfet_01v8 / onoise_total)^2
    let flicker = (onoise_total.m.xheld_{$amplifier}.{$device}.msky130_fd_pr__nfet_01v8.1overf / onoise_total)^2
    echo share_{$amplifier} $device $&share flicker $&flicker
  end
  foreach device xsource_left xsource_right
    let share = (onoise_total.m.xheld_{$amplifier}.{$device}.msky130_fd_pr__pfet_01v8 / onoise_total)^2
    let flicker = (onoise_total.m.xheld_{$amplifier}.{$device}.msky130_fd_pr__pfet_01v8.1overf / onoise_total)^2
    echo share_{$amplifier} $device $&share flicker $&flicker
  end

  setplot previous
  let density_{$amplifier}_1k = inoise_spectrum[0] * 1e9
  let density_{$amplifier}_1meg = inoise_spectrum[length(inoise_spectrum) - 1] * 1e9
  print density_{$amplifier}_1k density_{$amplifier}_1meg
end

* hold the output at both ends of the swing, where out = 0.9 V - vshift
foreach end 0.33 1.47
  let shift = 0.9 - $end
  alter vshift_held_ota dc = $&shift
  alter vshift_held_two dc = $&shift
  op
  let out_ota_v = v(held_ota_out)
  let out_two_v = v(held_two_out)
  print out_ota_v out_two_v

  * print VDS - vdsat of every device
  foreach amplifier ota two
    foreach device xbias_diode xtail xbias_sink_p xbias_sink_c xbias_cascode_n xinput_plus xinput_minus xcascode_n_left xcascode_n_right xsink_left xsink_right
      let margin = abs(@m.xheld_{$amplifier}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xheld_{$amplifier}.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
      echo margin_{$amplifier} $device $&margin
    end
    foreach device xbias_source_p xbias_source_n xbias_cascode_p xsource_left xsource_right xcascode_p_left xcascode_p_right
      let margin = abs(@m.xheld_{$amplifier}.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xheld_{$amplifier}.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
      echo margin_{$amplifier} $device $&margin
    end
  end
  let margin = abs(@m.xheld_two.xsink_out.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xheld_two.xsink_out.msky130_fd_pr__nfet_01v8[vdsat])
  echo margin_two xsink_out $&margin
  let margin = abs(@m.xheld_two.xdriver.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xheld_two.xdriver.msky130_fd_pr__pfet_01v8[vdsat])
  echo margin_two xdriver $&margin

  * measure the open-loop gain at this end
  ac dec 10 5 20
  meas ac end_gain_ota_db find vdb(held_ota_out) at=10
  meas ac end_gain_two_db find vdb(held_two_out) at=10
  echo end_gain $end $&end_gain_ota_db $&end_gain_two_db
end
alter vshift_held_ota dc = 0
alter vshift_held_two dc = 0

* shrink the dc hold elements before the transient, which fails on time steps with 1e9 H and 1 F
foreach element lhold_loop_ota lhold_loop_two lhold_held_ota lhold_held_two
  alter $element = 1n
end
alter chold_held_ota = 1p
alter chold_held_two = 1p

* integrate each current for 250 ns after the reset, both amplifiers in the same run
* The change over the last 200 ns leaves out the settling after the reset opens.
foreach current -16u -14u -12u -10u -8u -6u -4u -2u 0 2u 4u 6u 8u 10u 12u 14u 16u
  alter iin_bend_ota dc = $current
  alter iin_bend_two dc = $current
  tran 0.5n 500n
  foreach amplifier ota two
    meas tran released find v(bend_{$amplifier}_out) at=252n
    meas tran settled find v(bend_{$amplifier}_out) at=300n
    meas tran final find v(bend_{$amplifier}_out) at=500n
    let change = final - released
    let late_change = final - settled
    echo step_{$amplifier} $current $&change $&late_change
  end
  destroy all
end
.endc
.end
