* dac_static: output current of dac7 at every code with out held at 0.9 V, and at the ends and both zeros at 0.85 V and 0.95 V, with the margin above saturation there

vdd vdd 0 {vdd}
vss vss 0 0
iiref vdd iref dc 10u
vout out 0 dc 0.9
vcode6 code6 0 dc 0
vcode5 code5 0 dc 0
vcode4 code4 0 dc 0
vcode3 code3 0 dc 0
vcode2 code2 0 dc 0
vcode1 code1 0 dc 0
vcode0 code0 0 dc 0
xdut code6 code5 code4 code3 code2 code1 code0 out iref vdd vss dac7

.control
* keep the counters in a plot of their own, because every op opens a new plot
setplot new
set levels = $curplot
let supply = @vdd[dc]
let code = 0
let held = 0
let current = 0
echo "* vout code device id vds vdsat" > dac_saturation.txt

* every code at 0.9 V, then codes 0, 63, 64 and 127 at 0.85 V and 0.95 V
foreach voltage 0.9 0.85 0.95
  alter vout dc = $voltage
  let code = 0
  while code lt 128
    let ends = (code eq 0) or (code eq 63) or (code eq 64) or (code eq 127)
    if ($voltage eq 0.9) or ends
      foreach bit 0 1 2 3 4 5 6
        let level = supply * (floor(code / 2 ^ $bit) % 2)
        alter vcode$bit dc = $&level
      end
      op
      let {$levels}.held = v(out)
      let {$levels}.current = i(vout)
      setplot $levels

      * i(vout) runs from out into the held source, so it is the current that the DAC sources
      if ($voltage eq 0.9) and (code eq 0)
        echo "$&held $&code $&current" > dac_levels.txt
      else
        echo "$&held $&code $&current" >> dac_levels.txt
      end

      * the devices that the sizer checks in saturation, at its unit_series and bias_series of 3
      if ends
        foreach device xreference_2 xreference_cascode xunit_pull_2 xunit_pull_cascode xzero_cancel_2 xzero_out xzero_in
        + xmirror_input xmirror_cascode xmirror_output xsink_switch xsource_switch xsource_follower xsource_follower_sink
          let sat_id = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[id]
          let sat_vds = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds]
          let sat_vdsat = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
          echo "$&held $&code $device $&sat_id $&sat_vds $&sat_vdsat" >> dac_saturation.txt
        end
        foreach device xreference_units_2 xreference_switch xmatrix_0_units_2 xmatrix_14_units_2 xbinary_one_units_2
        + xstanding_units_2 xmatrix_0_sum xmatrix_0_dump xmatrix_14_sum xstanding_sum
        + xsource_input xsource_input_cascode xsource_output xsource_output_cascode
          let sat_id = @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[id]
          let sat_vds = @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds]
          let sat_vdsat = @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
          echo "$&held $&code $device $&sat_id $&sat_vds $&sat_vdsat" >> dac_saturation.txt
        end
      end
    end
    let code = code + 1
  end
end
.endc
.end
