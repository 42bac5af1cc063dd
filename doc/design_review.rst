Design review
=============

The plan of the readout front end was read twice against the specification. The first reading found DR-1 to DR-9 and the second found DR-10 to DR-13. DR-14 to DR-16 were found while the channel budget was built, DR-17 to DR-19 while the amplifier was sized by the tool, and DR-20 and DR-21 while the integrator was built, each by the runs named in its row. A third reading, of the plan of the DAC, the comparator and the calibration against the built integrator, found DR-22 to DR-25, and DR-26 was found when the integrator's loop was measured inside the cell. A fresh reading of the amplifier's new sizing for that loop against the plan and the specification found DR-27 to DR-30. A fresh reading of the DAC as built, against the plan and the specification, found DR-31 to DR-35. DR-36 was found while the DAC's mismatch was modelled and DR-37 when its testbench was timed. DR-38 and DR-39 were found by ``.noise`` of the channel's schematic while the comparator's decisions were sized, and a fresh reading of the decision scheme against the plan, the specification and the comparator's requirement found DR-40 to DR-44, with DR-41 timed here. The window was then changed from a replica current to the midpoints between adjacent DAC levels, and a fresh reading of the changed plan against the specification found DR-45 to DR-49, whose fixes replace those of DR-32 and DR-43 and change that of DR-39. DR-50 was found when the repairs of the DAC were read once more, and DR-51 when the documents of the DAC and the integrator were checked against runs. Every finding has a fix in the plan and a test or run that must show that it stays fixed. A finding counts as covered once that test or run is in place and passes. Until then its row names the cell or release that brings it, and you should move the row to covered when you land that cell.

Severity is the worst outcome if the fix were left out:

- high: the circuit fails a row of the specification at some corner or sample.
- medium: the circuit can meet its rows, but a testbench or check cannot see the fault, so its result cannot be trusted.
- low: only the flow or CI breaks, and no figure is wrong, or only a stretch row fails.

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - **DR-1** A PMOS input pair cannot bias at 0.9 V.
     - A 100/1 pfet_01v8 with its gate at 0.9 V and 5 uA needs its source at 1.87 V at tt and 2.01 V at ss_cold, above the 1.8 V rail. A pair short enough to fit would miss the matching and flicker noise that the rows need, so gain, noise and every calibration row fail at every corner.
     - high
     - ``ota`` has an NMOS input pair that folds into PMOS cascodes. The gm/ID tables are swept at −40, 27 and 85 °C inside each corner's model load, so the sizer can check saturation at ss_cold and ff_hot.
     - Covered now by ``ota_ac`` and ``ota_noise`` at all seven corners on the extracted netlist in ``signoff run``. The gm/ID tables hold all three temperatures (tests/test_tables.py). ``aardvark-sizer size ota`` predicts VDS − vdsat of every current-carrying device at 0.33 V and 1.47 V out at all seven corners and writes no sizes when one is negative (tests/test_amplifier.py). ``aardvark-sizer crossings`` ran ``ota_ac`` on the extracted netlist at all fifteen crossings of process and temperature (*ota: folded-cascode amplifier*, Crossings).
   * - **DR-2** A window fixed in volts around ``vref`` moves with offsets and with ``Ci``.
     - After reset ``out`` sits at ``vref`` plus the amplifier offset (σ of 1 to 2 mV) and the reset step (about 1 mV). A ±3.97 mV window then lies at −0.81 to +0.19 LSB in a 2.5 mV sample, and a run of 40 samples will almost surely fail. ``Ci`` moves by +13 % at the ss corners and −12 % at the ff corners, which widens the window to ±0.56 LSB or narrows it to ±0.44 LSB, where some offsets have no code inside.
     - high
     - The comparator is auto-zeroed and judges the change of ``out`` since reset release. The window tracks ``Ci``, the DAC LSB and the fraction k, for example by integrating a half-LSB replica current on the same node. The decision error has a written budget.
     - Comes with the comparator. A testbench applies a known amplifier offset and reset step and must show the same decision, and ``calibration`` runs at all seven corners with 40 samples.
   * - **DR-3** The pixel node is not a virtual ground while the output ramps.
     - A single-stage amplifier with gm near 0.7 mS needs about 20 mV at its input to drive a 16 uA ramp, so the two resistors (2/R, about 0.22 mS) take part of the current. Only k ≈ 0.73 of it reaches ``Ci`` at tt and 0.62 at ff_hot, and the measure step loads a code 9 to 19 codes short, past the step limit of seven. Because k follows the pair's large-signal gm, the transfer bends by about 0.2 %, twice the nonlinearity row. A testbench with an ideal current source shows none of this.
     - high
     - The tool's CTIA model includes 2/R, and ``ctia_transfer`` drives its currents into a pixel node that carries both resistors. The measure step takes its scale from an integration at a known DAC code in the same calibration, and the step limit follows from the error that remains.
     - ``ctia_transfer`` drives its currents into a pixel node with both resistors as res_xhigh_po devices, at all seven corners on the extracted ``ctia`` in ``signoff run``, and prints k. tests/test_integrator.py compares the tool's k (0.881) and bend with ``ctia_transfer`` on the schematic at tt (k 0.885). ``calibration`` with the −10 % pixel at ff_hot comes with the calibration loop.
   * - **DR-4** A bias chosen at 27 °C saturates the DAC at ff_hot.
     - res_xhigh_po at ff_hot is 0.745 of its tt value, so a bias of about 122 uA becomes 164 uA and the −10 % pixel needs 18.2 uA (72 LSB). The DAC stops at 63, which leaves 9 LSB, and resistor-pair mismatch (3 % σ at 1 um width) and the amplifier offset add more. A state machine that counts past 63 wraps into the sign bit.
     - high
     - ``aardvark-sizer budget`` holds a headroom sum to at most 15.52 uA at every locked corner at its own temperature. The sum is the largest offset, the amplifier offset times 2/R, 3σ of resistor-pair mismatch and half an LSB, from the kit's sheet resistance corners, tc1, tc2 and mismatch constant. The resistor area comes from the same budget. The state machine saturates at ±63.
     - Covered now by the headroom sum of ``aardvark-sizer budget`` and tests/test_budget.py, at ff_hot with the kit's values and with one case just past 15.52 uA. The sum chooses 82 uA with 5.73 um wide resistors, and ff_hot limits it with 0.05 uA to spare (`the channel budget <budget.md>`_). ``calibration`` with the −10 % pixel at ff_hot and a state-machine test at ±63 come with the calibration loop.
   * - **DR-5** The source path's mirror must match to 1.6 % and is slow to start from off.
     - End-point INL at level 0 is 31.5 times the source-to-sink gain difference, so the INL row holds the mirror to 1.6 % while each full-scale row allows 3 %. A matched PMOS mirror has about 5 pF of gate. Left off during sink or zero codes, it takes about 6 us to reach code +1 against a reset of 250 ns, so the search overshoots around the 0 % pixel. ``dac_static`` runs operating points and cannot see it.
     - high
     - ``size dac7`` sizes the sign path from the INL row. The sign is steered at the output, and the unused branch goes to a dump node near ``vref``. The code changes at the start of reset and must settle from 0 to ±1 within it at ss_cold.
     - Partly covered. ``dac_inl_mismatch`` holds the schematic of ``dac7`` in ``signoff run``, and ``size dac7`` sizes the sign path from the residual budget, which is tighter than the INL row (*dac7: 7-bit current DAC*, Sizing). ``dac_settling`` steps −0 to ±1, ±3 to ±4, +1 to −1, −0 to +0, −0 to ±63 and +63 to −63 at every corner, and its row ``dac_settling_error`` is not met on the schematic (DR-34). ``calibration`` with the 0 % pixel comes with the calibration loop.
   * - **DR-6** Half an LSB leaves no room for a DAC step larger than one LSB.
     - With the mean LSB at exactly 16 uA / 63, about half the corners and samples have a mean step above one nominal LSB. An offset within (s − 1)/2 of the midpoint of a step s leaves s/2 > 0.5 LSB even with perfect decisions, and some of the 360 offset draws in 40 samples land there.
     - high
     - The written residual budget holds half the largest step plus the decision error to 0.5 LSB. The mean LSB is set 2 to 3 % below 16 uA / 63, a full scale of 15.6 to 15.7 uA that stays inside its row. The units are sized from the residual and INL rows, which are tighter than the DNL row.
     - Covered for the DAC: the mean step is 0.978 nominal LSB by count ratios (*dac7: 7-bit current DAC*, Sizing), ``size dac7`` predicts each side's largest step over draws of every unit and both mirrors, and ``aardvark-sizer check dac7`` compares that with the 40 samples of ``dac_static`` after ``signoff run`` (tests/test_dac_check.py). ``calibration_residual_mismatch`` comes with the calibration loop.
   * - **DR-7** CI does not fit in 60 minutes at the first planned run times.
     - Five corners, 40 samples and the fault re-runs gave about 135 ngspice runs, about 100 core-minutes at 60 s per ``calibration`` and 30 s per ``dac_static``. That is 50 minutes on 2 cores before 10 minutes of installs, tables, layouts and Verilator, and a realistic ``calibration`` of 1 to 3 minutes takes CI past 85 minutes.
     - low
     - The CI budget is run count times measured run time, held to about 45 minutes on 2 cores with the seven locked corners. It allows 30 s per ``calibration`` and 15 s per ``dac_static``, steps trnoise at 250 ns, saves only measured nets, uses one offset in ``channel_supply`` and starts the search within a few codes. Samples and offsets are never cut to fit, and ``make mc500`` runs outside CI.
     - Covered now by the time of each step in the CI log, which is quoted in the closing note of every landing. The measured time of one extracted ``calibration`` run comes with release 0.2.
   * - **DR-8** Two fault entries for one mirror fault do not fit the locked pending list.
     - The plan asked for a sink entry and a source entry, but the locked list holds one exact row for the fault, so the second entry would fail without a pending row through all of release 0.2.
     - low
     - One entry, ``mirror_unit_deleted``, fails ``spec:dac_full_scale_sink`` under the locked row ``frontend:faults:mirror_unit_deleted*``.
     - Comes with the DAC: ``signoff run`` with the entry in place. Until then ``brief:fault:mirror_unit_deleted`` stays pending and the ``frontend:faults`` row is left out, because a pending row with nothing under it fails.
   * - **DR-9** Fault entries without a build step run on stale files.
     - A patch to ``sizes/*.json`` or ``rtl/calibration.v`` is not rebuilt into ``build/`` of the fault's copy, so the faults check sees the old netlist, layout or co-simulation library.
     - medium
     - Every ``[[fault]]`` entry has a ``build`` command, with relative paths, that remakes what its patch touches.
     - ``ci_halved`` has ``build = "make netlists layout"``, and its copy fails ``integrator_nonlinearity`` at all seven corners (3.6 % to 12.6 % of 1.0 V in the last run). ``signoff run`` fails a fault whose copy still passes.
   * - **DR-10** Steering the sign at the output leaves both DAC mirrors off at code 0.
     - At magnitude 0 all 63 core units are off, so neither mirror carries current, whichever branch the sign selects, and every calibration starts there. A pixel that needs +1 gets 0.25 uA to charge about 5 pF of mirror gate, which takes about 6 us against a reset of 250 ns. The comparator judges a current that has not arrived and the search steps to a wrong code. ``dac_static`` cannot see it.
     - high
     - A fixed standing current runs through both mirrors at every code and is cancelled at ``out`` by a matched opposite current. Its mismatch is counted in the level-0 INL budget.
     - Partly covered. 30 standing units carry 74.5 uA through the output mirror at every code and a zero cancel of 7.45 uA, equal by counts, keeps the source mirror on (*dac7: 7-bit current DAC*, Circuit; tests/test_dac.py checks the counts). ``dac_settling`` steps −0 to +1, to −1 and to +0 at every corner, and its row is not met on the schematic (DR-34). ``calibration`` with the 0 % pixel comes with the calibration loop.
   * - **DR-11** The calibration testbench leaves out resistor noise, which alone fills the decision budget.
     - The two 10 kΩ resistors give about 2.6 nA rms over 250 ns at 27 °C, against a decision budget of about 3 nA. A transient analysis carries no device noise, so a pixel that leaves 0.51 LSB with the window edge at 0.49 LSB passes in the testbench but is read inside by 2σ of noise on silicon.
     - high
     - The injected noise carries the resistor, amplifier and DAC noise over 250 ns, and the decision budget counts it. A decision repeats its integration where the budget needs it.
     - Partly covered. ``aardvark-sizer noise`` sizes the pixel current's trnoise source from ``.noise`` of the schematic channel with each resistor's 4kT/R added by hand (DR-38), and tests/test_noise.py compares the density with an independent run within 5 % and the resistor term with 4kT × 2/R within 1 %. ``calibration`` with the full noise comes with the calibration loop (pending row ``frontend:spec:calibration_residual*``).
   * - **DR-12** A window of half the DAC's own LSB leaves some pixels with no code inside.
     - With the mean LSB at 0.975 nominal, the window edges sit at ±0.4875 LSB while the largest step can reach almost 1.0 LSB. A pixel between codes with residuals of +0.49 and −0.51 is judged above at one code and below at the next, so the search swings between them until the step limit and can end at −0.51, outside the row, even without noise.
     - high
     - The window edge is 0.127 uA less the decision error, and half the largest step lies inside it by the same error. ``calibration`` fails when a planted pixel does not converge.
     - Comes with the calibration state machine (pending rows ``brief:calibration:state_machine`` and ``frontend:spec:calibration_residual*``): a state-machine test of the non-converged flag, and ``calibration`` at all corners with 40 samples.
   * - **DR-13** A trnoise step of one comparator period halves the double-sampled noise.
     - With one trnoise value per 500 ns, ngspice interpolates linearly, so the sample stored at reset release holds (a + b)/2 and the decision sees b. Their difference has about half the 1.41σ of independent wideband noise, so the testbench applies half the noise.
     - medium
     - The trnoise step is 250 ns, aligned to both the ``sample`` instant and the ``clk`` decision.
     - Partly covered. tests/test_noise.py drives the sized source with a 250 ns step into an ideal capacitor and checks the rms of the difference of two samples against the prediction from ``.noise`` within 15 %, and checks that a 500 ns step misses it. The alignment to ``sample`` and ``clk`` in the calibration run comes with the co-simulation (pending row ``brief:calibration:cosimulation``).
   * - **DR-14** ngspice drops the temperature coefficient of the res_xhigh_po body.
     - The kit writes the body's resistance as an expression of node voltages, and ngspice applies no tc1 or tc2 to such a resistor. An operating point of one resistor at ff_hot and 85 °C gives 0.853 of its tt value instead of the 0.744 that the kit's coefficients give. ``calibration`` at ff_hot would then see a −10 % pixel that needs 13 % less DAC current than on silicon, and the DAC's saturation there would not show.
     - medium
     - The headroom sum takes the temperature terms from the kit's files, not from a simulation. The hot and cold ``calibration`` runs must add the temperature term of the bolometer and the reference resistor in the testbench, for example as a planted length change.
     - Covered now by tests/test_budget.py, which compares the resistor with ngspice at ff_hot and checks that the two differ by exactly the body's temperature term. The testbench term comes with ``calibration`` (pending row ``frontend:spec:calibration_residual*``).
   * - **DR-15** The amplifier's gain drop at the ends of the swing bends the integrator.
     - The input error out / A(out) leaks charge through R/2 for the whole 250 ns, so a gain that falls towards the ends of the swing bends the transfer. With 60 dB at the ends and much more at the centre, the bend is about 0.05 %, half the nonlinearity row. The hand-sized ``ota`` gives 59 dB at 0.33 V and 1.47 V at the hot corners.
     - high
     - ``aardvark-sizer budget`` splits the row in two halves, one for the pair's bend (the loop gain) and one for the gain drop (the least gain at the ends of the swing, about 60 dB at every corner), and the amplifier is sized for both.
     - Covered by tests/test_budget.py, which checks the gain-drop model against an ngspice integrator with the same output conductance. The tool-sized ``ota`` holds 62 dB at 0.33 V and 57 dB at 1.47 V at the hot corners, and its integrator runs bend by at most 0.046 % of 1.0 V (*ota: folded-cascode amplifier*). ``ctia_transfer`` on the extracted ``ctia`` holds the row at all seven corners in ``signoff run``, worst 0.052 % at ff_cold (*ctia: capacitive transimpedance integrator*).
   * - **DR-16** The supply stretch row cannot hold with a 10:1 DAC core and the chosen bias.
     - The channel draws the amplifier's 219 uA, the 82 uA bias through the reference resistor and ten times the DAC's output current in the DAC core, 91 uA for the −10 % pixel at tt. The total is about 410 uA at tt and 470 uA at ff_hot against the stretch row of 150 uA, and even the 0 % pixel needs over 320 uA. The amplifier's current is what the integrator's loop gain costs, and a two-stage amplifier would save about a third of it (*ota: folded-cascode amplifier*, One stage or two). With the sized DAC the budget gives about 711 uA at tt and 747 uA at ff_hot (DR-35).
     - low
     - None in this release. The 10:1 count of equal mirror units is the DAC's matching scheme, and the bias sets the signal current, so the row stays a printed stretch figure.
     - The supply sum of ``aardvark-sizer budget``, which CI prints. ``channel_supply`` comes with the channel (pending row ``brief:stretch:supply_current``).
   * - **DR-17** The pair's bound alone does not cover the bend of the sized amplifier.
     - The budget bounds the pair's bend with a tanh pair in weak inversion and gives the gain drop at the swing ends its own half of the row. At the loop gain of the tool-sized ``ota`` the simulated bend in the 8 pF, 10 kΩ deck is 0.0218 % against 0.0192 % from the pair's bound (0.0165 % against 0.0102 % for the first tool sizing), so a sizing that met only the pair's share could miss the row.
     - medium
     - The sizer predicts the bend as the pair's bound plus the gain drop at the end of the swing, with the gain from its own operating point there. That sum is 1.3 times the simulated bend in the 8 pF deck and 1.3 to 2.0 times the integrator runs at five corners (*ota: folded-cascode amplifier*, Integrator runs). ``ctia_transfer`` on the extracted ``ctia`` decides the row.
     - tests/test_budget.py::test_sized_amplifier_inside_the_whole_bound. tests/test_budget.py::test_sized_amplifier_inside_the_pair_bound stays in as a listed miss (strict xfail). ``ctia_transfer`` on the extracted ``ctia`` in ``signoff run`` decides the row.
   * - **DR-18** The folding node takes a share of the pair's signal current.
     - The first tool sizing left the folding sources only 0.12 V, where their output conductance (100 uS) was a third of the cascode's (gm + gmbs, 331 uS). A quarter of the pair's current then stayed in the folding node, and the loop gain in the integrator was 2.5 dB under the prediction gm × R/2 × ``Ci`` / (``Ci`` + C_load), with k 0.84 in place of 0.88.
     - medium
     - The sizer splits the headroom at each end of the swing evenly above the two saturation voltages, counts the cascode's body effect, and predicts the loop gain with gm less the folding node's share. The gm/ID tables gained drain voltages of 0.15 V and 0.2 V, so the conductance there is read within 25 %.
     - ``aardvark-sizer check ota`` in CI compares the loop gain and k with ngspice at tt, ss and ff (within 4 % and 0.5 % in its last run), and tests/test_benches.py::test_loop_gain_by_hand counts the share from the operating point.
   * - **DR-19** The mirror's pole limits the phase margin of the integrating loop.
     - With the tool's gm the loop in ``ota_loop`` crosses over near 60 MHz. A mirror sink 2 um long put the mirror node's pole near 70 MHz, and the phase margin fell to 57° at ss_cold, under the stretch row of 60°.
     - low
     - The mirror sinks are 1 um long. Those margins were read with a voltage source alone at the break, about 10° high (DR-26). With both injections and the tail of 14 units the loop is held to 60° by DR-26's row.
     - ``ctia_loop`` on the extracted ``ctia`` at all seven corners in ``signoff run`` (row ``ctia_loop_phase_margin``), and ``ota_loop`` with both injections (stretch row ``integrator_loop_phase_margin``).
   * - **DR-20** The reset gate's own resistance bends the reset level at ss_cold.
     - The gate carries the pixel current during the reset and sits near 0.9 V, where both devices have only about 0.9 V of gate drive less their threshold with body effect. Its resistance changes with the current, so the reset level, and with it every final output, bends. On the schematic at ss_cold a 4 / 8 um gate gives 4.26 % of 1.0 V, 8 / 16 um 1.02 % and 12 / 24 um 0.118 %, while the bend since the release stays under 0.05 % (``doc/review/reset_gate_study.py``).
     - high
     - The gate is 16 / 32 um (``ResetChoices`` in ``aardvark_sizer/integrator.py``), which gives 0.021 % at ss_cold on the schematic and 0.020 % on the extracted ``ctia``.
     - ``ctia_transfer`` at all seven corners in ``signoff run``, and its crossing run with R and C low and high (*ctia: capacitive transimpedance integrator*).
   * - **DR-21** Magic's extraction counts the metal4 pad of each MIM unit over metal3, which capm shields in silicon.
     - ``.venv/bin/python doc/review/mim_unit_terms.py --netlist build/extracted/ctia.spice``, after ``signoff extract signoff/frontend.toml ctia`` (*ctia: capacitive transimpedance integrator*, Known limits), extracts one 10 × 10 um unit of the kit's generator in Magic as drawn, with capm erased, as bare metal, as its two metal4 bars alone and as its pad over metal3 of the pad's own footprint. Between its plates the unit holds 9.487 fF besides the MIM, the same to five digits with capm erased or never drawn, because the nominal extraction in ``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`` has no capacitance rule for capm and its planeorder puts capm's plane (cap1, 12) outside metal3 (6) and metal4 (7). The 9.487 fF is three terms, each within 0.1 % of its rule by hand: the 9.61 × 9.61 um pad over metal3 at 84.03 aF/um² (defaultoverlap, line 5305) gives 7.760 fF, the fringe of the pad's edges onto metal3 at 70.52 aF/um (defaultsideoverlap, line 5306) gives 1.258 fF, and the sidewall from the pad to the bottom plate's strap 1.355 um away at 94.0 aF/um with an offset of 0.57 um (defaultsidewall, line 5273) gives 0.469 fF. In silicon capm lies under the whole pad on the top plate's net, so the area term is held by the MIM's area term already. Of the fringe, 0.711 fF lands past capm's edge by Magic's own model, and the kit's model carries an edge term of its own (ca × dw × (w + l), 6.0 fF for the unit). Only the sidewall is surely real, 15.0 fF over 32 units, or 37.8 fF with the fringe past capm's edge. With 377.4 fF between ``in`` and ``out`` in the extracted ``ctia``, 73.8 fF of it beyond the units, the extracted ``Ci`` is 5.72 % over the schematic's 6.5934 pF, against 1.35 % to 1.69 % in silicon, so it reads 4.0 % to 4.3 % high. ``span_v`` on the extracted ``ctia`` reads 0.967 V at tt against 1.026 V on the schematic. A smaller span bends less, so the extracted bend may read low.
     - medium
     - None in the project. The find is in the sign-off command's extraction, which the project cannot touch. A capacitance rule for capm, or capm's plane between metal3 and metal4 in the planeorder, would remove it there. The schematic runs of ``ctia_transfer``, which lack the doubled terms, stay the project's own check of the row at all seven corners and at the 45 crossings of process, temperature, R and C (worst 0.075 % at ss with R and C low), and they and the extracted runs all stay under it.
     - tests/test_integrator.py::test_schematic_meets_the_row at tt, and the schematic crossing run of *ctia: capacitive transimpedance integrator*. tests/test_mim_unit_terms.py::test_magic_counts_capm_as_no_shield extracts the five cases in Magic and fails when a term leaves its rule by more than 0.1 % or capm starts to shield.
   * - **DR-22** The residual budget counts the decision error once, but it enters twice.
     - At tt, take a sample with a full scale of 15.6 uA (mean step 0.975 LSB) whose carry from code 35 to 36 is 3.5σ large, 0.986 LSB. A −10 % pixel moved by resistor-pair mismatch needs 35.5 codes, so codes 35 and 36 leave ±0.493 LSB, both outside a window edge at 0.49 LSB, and the search runs to its step limit. The edge sits at 0.5 − d and half the largest step must lie inside it by d, so the budget is s/2 + 2d ≤ 0.5 and not s/2 + d ≤ 0.5. At 0.986 LSB that leaves d = 0.0036 LSB (0.9 nA). A sign path sized only from the INL row (1.6 %) lets the source steps reach 1.00 LSB, and a replica window of half the DAC's own unit is DR-12's 0.4875 LSB again.
     - high
     - One sum, written once, sizes the DAC: mean step + each side's gain spread + 3.5σ of the step error + 4d ≤ 1.00 nominal LSB. ``size dac7`` sets the source-to-sink gain match (about 0.3 %) and the decision allowance d from it. The window edge lies halfway between s/2 + d and 0.5 − d in nominal LSB, never at half the DAC's own unit.
     - Covered for the DAC: ``size dac7`` prints every term of the sum and writes them to ``sizes/dac7.json`` (tests/test_dac.py, the sum by hand and in the sizes file), ``dac_static`` prints the largest step of each side, and the rows ``dac_largest_step`` and ``dac_largest_step_mismatch`` hold it to 1 − 4 d on the schematic in ``signoff run``. The window edge and ``calibration_residual_mismatch`` come with the comparator and the calibration loop.
   * - **DR-23** The output mirror's random ratio error grows at small codes.
     - At tt, take a sample whose output unit is 1.0 mV off the mean of its ten input units. At codes 1 to 4 the mirror is in weak inversion and the ratio error is ΔVth / (n U_T), about 2.8 %, against about 0.4 % at code 63. The steps near zero grow to 0.975 × 1.024 ≈ 1.00 LSB. The 0 % pixel (σ of about 1.7 LSB from the amplifier offset and the pair mismatch) sits on them and finds no code inside the window, while DNL and INL still pass. A cascode holds the drain voltage but not the ΔVth × gm/I term.
     - high
     - Both mirrors stay out of weak inversion at every code, through long units and a standing current that is sized for this as well as for settling (DR-10). ``size dac7`` adds ΔVth × gm/I at each code to its largest-step figure.
     - Covered: ``size dac7`` adds each mirror's threshold sigma times gm/ID at every code's current to the step error, and the worst step is the carry at code 3 on the source side (*dac7: 7-bit current DAC*, Sizing; tests/test_dac.py, the sum by hand). ``aardvark-sizer check dac7`` compares the predicted sigma of each side's largest step with the 40 samples of ``signoff run`` and prints it when it is more than 30 % off (tests/test_dac_check.py).
   * - **DR-24** A calibration run cannot take 30 s once its decisions carry the real noise.
     - With d near 1 nA, the resistors' 2.6 nA rms per 250 ns alone needs about 17 to 30 integrations of 250 ns per decision at 2σ. Nine pixels then take at least 120 us of simulated time, about 15 times ``ctia_transfer``. At the integrator's measured speed one run takes one to two minutes, and 47 runs plus the benches that the budget table left out pass 60 minutes on 2 cores. A coarser noise step is barred by DR-13, and fewer search steps do not shorten the integration of each decision.
     - low
     - A decision is one reset and one integration of N × 250 ns, with the window's replica integrated over the same time, and N is set by the tool from the noise budget. One decision and one calibration are timed on the schematic channel before ``dac7`` and ``comparator`` are laid out, and the budget table lists every bench. CI must end within 120 minutes on 2 cores and is planned at 60. Samples, offsets and noise are never cut to fit.
     - Partly covered. The decision scheme is fixed (*comparator: window comparator and decision scheme*, Decision scheme) and one decision is timed on the schematic at tt, 2.8 s at N = 64 and 40 s at N = 1024, in the budget table of *Channel budget*, CI cost of the calibration. The count that noise asks for does not fit (DR-39, DR-41). One whole calibration is timed with the state machine (pending row ``brief:calibration:cosimulation``). The CI log's time per check is quoted in the closing note of every landing.
   * - **DR-25** The residual is read in the same run that carries the decision noise.
     - At tt over 40 samples, a found code that leaves 0.49 LSB is read from one 250 ns ramp with at least 2.6 nA (0.010 LSB rms) of injected noise on it, so it reads over 0.5 LSB about 16 % of the time. About 2 % of the 360 pixel draws end within 0.01 LSB of the edge, so ``calibration_residual_mismatch`` fails on the fixed seeds with no fault present about every other time.
     - medium
     - The residual and its test-current scale are measured with the noise sources gated off (each source multiplied by a gate signal of the testbench), or from an operating point with the final code. Noise is applied to the decisions only.
     - Partly covered. Every noise source of ``aardvark-sizer noise`` is written as a trnoise source in series with a block pin and multiplied by a testbench gate (*comparator: window comparator and decision scheme*, Noise). The test that measures the residual twice with different noise seeds comes with the calibration loop (pending row ``frontend:spec:calibration_residual*``).
   * - **DR-26** The integrator's loop is measured only on the amplifier, broken by a voltage source at its gate.
     - ``ota_loop`` runs ``ota`` alone with a lumped ``Ci`` and breaks the loop with a voltage source at the inverting input. The pair's gate is not small against the node that drives it (0.90 pF against 3.16 pF on the pixel node seen from the break, extracted ``ctia`` at tt), so the source counts the gate's own current as returned signal and the margin reads about 10° high. On the schematic at tt ``ota_loop`` gives 70.2° and both injections at the same break give 59.7°. The bench also leaves out everything of ``ctia`` around the loop. On the extracted ``ctia`` the margin is 53.8° at ss_cold and under 60° at six corners, and two sizing mutations that kept every binding row (``bias_cascode_n`` doubled, ``source_p`` fingers doubled) give about 51° and 50° there. The ``in`` bus over the pair row is not the cause. It adds less than 0.2 fF to the pair's own 14.7 fF to ``fold_right`` and moves the margin by 0.01°.
     - medium
     - ``ctia_loop`` breaks the loop inside the extracted ``ctia`` at every gate on ``in`` and injects a voltage and a current there (``benches/loop_gain.py``), and the binding row ``ctia_loop_phase_margin`` holds the margin to 60° at every corner. ``ota_loop`` injects both as well. The amplifier is sized with its pair's gm at 1.1 times the budget's need in place of 1.3, a tail of 14 units, which lowers the crossover (*ota: folded-cascode amplifier*, Loop margin).
     - ``ctia_loop_phase_margin`` at all seven corners in ``signoff run``, worst 62.6° at ss_cold, and the crossing run with R and C of *ctia: capacitive transimpedance integrator*, worst 61.7° at sf_cold with R and C high. tests/test_loop_gain.py checks the probe against a two-pole cell by hand (within 0.05°), a passive break (no loop gain) and ``ota_loop``'s own double injection (within 0.05°), and checks that a missing gate, a garbled netlist and a failed simulation stop it. On the present sizing the row catches the doubled ``source_p`` fingers (58.9° at ss_cold) but not the doubled ``bias_cascode_n`` (60.2°), which stays a listed miss of the row. The mutations, the coupling study and the margin study are in `ctia: capacitive transimpedance integrator <ctia.md>`_, section Loop gain, and `ota <ota.md>`_, section Loop margin.
   * - **DR-27** The amplifier's noise reaches the decisions through 2/R, and its flicker part does not average away.
     - The pixel node moves by the amplifier's input noise, and the two resistors turn it into a current of about 0.18 nA per uV at tt, which ``Ci`` integrates like a pixel current and which neither the double sampling nor the auto-zero removes. The sizing for the loop's phase margin raised the input noise to 15.8 to 18.9 uV rms from 1 kHz to 1 MHz, most of it flicker. Over the band of one search (about 35 kHz to 235 kHz for 17 integrations of 250 ns) that is roughly 1.4 nA rms, against a decision allowance d of about 1.3 nA at 2σ, and a longer decision does not shrink flicker. At tt, a pixel whose codes leave +0.502 LSB and −0.473 LSB could be read inside at the first about 10 % of the time, and ``calibration_residual_mismatch`` would read 0.502 LSB. This was estimated from the figures, not simulated.
     - high
     - The decision budget counts e_n × 2/R with its 1/f part, the testbench injects it with a 1/f part in series with ``vref``, and N is chosen from that budget. Where the budget cannot be met, the pair and the folding sources get more gate area, or the amplifier is auto-zeroed or chopped.
     - Comes with the noise sizing and the comparator (pending rows ``brief:noise:trnoise_sizing`` and ``brief:layout:comparator``): a check against ``.noise`` of the change of ``out`` over one decision at N and 4N, whose 1/f part must not halve, and ``calibration_residual_mismatch`` at tt with the 1/f source.
   * - **DR-28** The integrator's loop is judged with the bench's loads, not the channel's.
     - ``ctia_loop`` holds 2 pF on the pixel node and 1 pF on ``out``. With 62.6° at ss_cold, about 10 % more crossover (about 10 % less load on ``out``, as when the comparator's sampling capacitor leaves ``out`` after ``sample``) brings the margin to about 60°. At ff_hot the in-band loop gain is 3.84 against the 3.05 that the budget needs, so about 1.8 pF more on the pixel node from the DAC's output, its standing-current cancel and the window's replica would use up the rest. Estimated from the figures, not simulated.
     - medium
     - Run the loop bench and the loop gain with the extracted ``dac7`` output at codes 0 and ±63 and with the comparator's input in each of its phases, or move both to the extracted ``channel``.
     - Comes with the DAC's layout and the channel (pending rows ``brief:layout:dac7`` and ``brief:layout:channel``): a margin of at least 60° at ss_cold and at sf −40 °C with R and C high in every comparator phase, and a loop gain of at least the budget's need at ff_hot with the extracted DAC.
   * - **DR-29** A doubled NMOS cascode bias diode now passes every row.
     - Doubling ``bias_cascode_n`` lowers the NMOS cascode gate, so the mirror sinks lose drain voltage near the bottom of the swing at ss_cold. On the present sizing it keeps 60.2° in ``ctia_loop`` at ss_cold (*ctia: capacitive transimpedance integrator*, Loop gain), and ``ota_ac`` has no row at the ends of the swing, so only the nonlinearity row guards it. A designer would reject it.
     - medium
     - None in this change. The sizer holds every device in saturation at both ends of the swing at ss_cold and ff_hot, and ``ota_ac`` prints the gain at 0.33 V and 1.47 V out. A row on the least gain or saturation margin at the swing ends, with this mutation as a planted case, needs a locked row or fault entry, which the locked pending list does not hold (DR-8).
     - Listed as a miss of ``ctia_loop_phase_margin`` in *ctia: capacitive transimpedance integrator*, Loop gain. The first tool sizing with the two-injection bench gave 53.8° at ss_cold (the run of DR-26), so the present 62.6° is not a stale reading.
   * - **DR-30** The headroom sum at ff_hot takes the amplifier's offset from a bound, not from the new sizing.
     - The bias headroom at ff_hot is 0.053 uA, which 2/R there turns into 0.22 mV of amplifier offset. The sizing for the loop's phase margin changed the pair and the folding sources, and the mismatch samples run at tt only (3σ of 2.15 mV on the extracted ``ota``).
     - medium
     - None needed now. The headroom sum takes 6 mV, the bound of the stretch row ``amplifier_offset_mismatch``, not the measured 2.15 mV (*Channel budget*), so the new sizing leaves 3.85 mV of the bound unused at tt. An offset at ff_hot that exceeded 6 mV would show only in mismatch samples there, which the specification does not ask for.
     - tests/test_budget.py, the headroom sum at ff_hot with a case just past 15.52 uA, and ``amplifier_offset_mismatch`` over 40 samples in ``signoff run``.
   * - **DR-31** The step across zero carries twice the standing current's mismatch.
     - The standing current (7.45 uA, 29 LSB) reaches ``out`` through the output unit when sinking and through the source mirror when sourcing, and the zero cancel takes the other route, so +0 − (−0) is twice the mismatch of the standing current against its cancel. With a sigma near 0.2 % between those chains the split has a sigma near 0.12 LSB (the 40 samples give the figure in *dac7: 7-bit current DAC*, Results). A search that walks the 127 signed levels through a single zero sees one step of L plus the split, over the largest-step bound in about half the samples.
     - high
     - Each side's largest step is measured from its own zero, and ``dac_static`` prints the split apart (``zero_split_lsb``). The state machine walks −1, −0, +0 and +1 as adjacent codes, so no step holds the split and a negative split is only a short step back.
     - Partly covered: ``dac_static`` prints ``zero_split_lsb`` at every corner and sample. The state machine's walk through both zeros comes with it (pending row ``brief:calibration:state_machine``), with a test that crosses zero both ways.
   * - **DR-32** A decision allowance near 0.5 nA needs over a hundred integrations a decision.
     - ``size dac7`` leaves d = 0.0018 LSB (0.46 nA), not the plan's 1.3 nA. The resistors alone give 2.6 nA rms per 250 ns, so 2σ needs N ≈ (2 × 2.6 / 0.46)² ≈ 130 integrations, 32 us a decision, and a calibration of nine pixels takes over half a millisecond of simulated time, several times the budget table's plan. The window edge is pinned at 0.5 − d as well, so its own error also comes out of d.
     - high
     - Replaced. The guard-band scheme and the split of d were the first fix. The plan now forms the window from the DAC's own levels: one decision integrates the present level and its neighbour across the edge and judges the midpoint, so no replica or window edge takes a share. The allowance is e = (1 − s)/2 = 0.00365 LSB (0.93 nA), twice d (DR-45), and its noise share is treated as a yield (DR-46).
     - Comes with the comparator by adjacent levels (pending row ``frontend:spec:comparator_*``): ``aardvark-sizer noise`` prints σ of one decision against N, and one decision is timed with the comparator at the chosen N in *Channel budget*.
   * - **DR-33** The DAC's standing currents add to the decision noise.
     - At codes ±0 ``out`` carries the output unit, the zero cancel and both sides of the source mirror. Each gives about 1e-24 A²/Hz, comparable with the two resistors' 3.0e-24 A²/Hz, so N rises further (DR-32). The plan's first DAC also had a 5 uA standing pair in the source mirror, which added more.
     - medium
     - The pair is removed: the source mirror carries the zero cancel or the output unit's standing current at every code. The standing devices run at low gm/ID where the headroom at ``out`` = 0.85 V allows, and the noise sizing counts ``dac7``.
     - Partly covered: the sizing without the pair (*dac7: 7-bit current DAC*, Circuit), and ``aardvark-sizer noise`` runs ``.noise`` of the channel with ``dac7`` at +0, so the standing currents are in the sized source (*Decision noise and the testbench noise sources*). The comparison at codes −0 and ±1 comes with the comparator (pending row ``frontend:spec:comparator_*``).
   * - **DR-34** The DAC does not settle within 0.005 LSB after a code step.
     - ``dac_settling`` on the schematic gives a worst 2.94 to 14.0 LSB × 250 ns over the corners, 590 to 2800 times the row, at ff_hot from −0 to +63 (``signoff sim`` at every corner on 62484d3). +63 to −63 gives 2.15 to 3.41 and the small steps up to 0.104 (ff_hot, +3 to +4), with −0 to +0 at up to 0.090. The bench integrates with Gear's rule at reltol=2e-5, which resolves every figure to 2.5 % at tt and ff_hot, where the trapezoidal rule had misread the small steps by up to 0.010 either way. The full-scale steps ring in the source mirror's loop through its follower, which has 27° of margin at 2.3 MHz at the standing current and 8° at 3.7 MHz at +63, where the mirror carries 23.1 uA (tt). +63 to −63 rings at 3.2 MHz with a decay time of about 200 ns and its first peak 5.8 uA past the final current, and −0 to +63, which ends at the point of 8°, decays in about 700 ns (dac7: 7-bit current DAC, Settling). The first schematic gave up to 56 at ss_cold, and its source loop oscillated with no code change at all.
     - high
     - Done in this change: a MOS capacitor sits on the source loop's input node, every pfet feed sits on a quiet branch, ``switch_low`` runs at eight times its current, and the sign drive has rails of its own and drivers of one stage (dac7: 7-bit current DAC, Settling). Still to do: source units of 11.2/8 um came to 0.0114 at three corners on the five small steps, in a study run before the bench moved to Gear's rule, but their matching puts the full scale under its row, so the source path needs a faster structure at the same area, for example a split of the mirror's gate drive or a cascode that isolates the input node.
     - Open: ``dac_settling_error`` stands in ``signoff/pending`` with its figure, and ``dac_settling`` runs its nine steps at every corner in ``signoff run``.
   * - **DR-35** The DAC's supply current and area are far over any channel budget.
     - When this was found the DAC drew about 320 uA at every code (231 uA in the core, 40 uA in the follower), and ``aardvark-sizer budget`` still counted the DAC core as ten times the cancelled current with a 10 uA standing allowance, from the plan before the DAC was sized. The sized cell draws 381.8 uA at −0 and 412.8 uA at +63 at tt, and its precision devices take about 0.39 mm², most of it the 96 unit stacks of 3600 um². The channel then draws about 710 uA against the stretch row of 150 uA.
     - low
     - The current and area stay: the matching that the residual budget asks for sets the area, and steering keeps the core current constant. ``aardvark-sizer budget`` now takes the DAC's supply at every corner from the operating points that ``size dac7`` writes to ``sizes/dac7.json``, at −0 and with the rise while it sources, which is about twice the sourced current. On 6968e34 the DAC draws 381.8 uA at −0 and 18.0 uA more for the −10 % pixel at tt, and the channel 710.9 uA at tt and 747.1 uA at ff_hot (`the channel budget <budget.md>`_, Supply current). A 5:1 output mirror with units of five LSB is the alternative to study.
     - Partly covered. tests/test_budget.py compares the budget's DAC at tt with operating points of the schematic ``dac7`` at +0, +63, −63 and +37, within 5 % (0.01 % or closer on 6968e34). The +63 point is the one the sourcing rise is taken from, so +0, −63 and +37 are the independent points. The plan's single figure at every code misses +63 by 8.1 %, and that case stays in the test as a listed miss. tests/test_dac.py checks the supply runs against the sizer's saturation runs at tt, ss_cold and ff_hot and that the sizing did not move. The channel's own supply comes with the channel supply bench (pending row ``brief:stretch:supply_current``).
   * - **DR-36** An ``m`` multiplier on a kit device scales its current but not its mismatch.
     - The kit scales each device's threshold mismatch by 1/√(l·w·mult), where ``mult`` is a parameter of its own, and ngspice's ``m`` does not set it. A device of ``m`` = 10 then draws the mismatch of one finger for ten times the current, √10 too much. The netlists of ``ota`` and ``ctia`` wrote ``m`` alone, so ``amplifier_offset_mismatch`` read 8.07 mV of 3σ on the schematic. The extracted netlist holds every finger as a device of its own, so the row's figure of 2.15 mV was not high.
     - medium
     - ``dac7``, ``ota`` and ``ctia`` write ``mult`` equal to ``m`` on every kit device. Until 242a8bc ``dac7`` did so only for its units, mirrors and bias stacks, and its cascodes, switches and feeds drew one unit's mismatch. In ``ctia`` the MIM units of ``Ci`` carry it too, because their model in the kit's combined library scales its mismatch by ``mult`` and has no ``mf``. signoff's LVS compares sizes by ``m`` alone and passes ``ota`` and ``ctia``, and the kit's netgen setup deletes ``mult`` and ``mf`` too.
     - tests/test_netlists.py checks ``mult`` = ``m`` on every kit device of ``dac7``, ``ota`` and ``ctia``. For ``dac7`` the sign-off runs of 2116ae8 and 242a8bc, before and after, give a worst INL over the 40 samples of 0.1894 and 0.1854 LSB, and the sigma of each side's largest step moved from 0.82 and 0.84 of the sizer's prediction to 0.87 (*dac7: 7-bit current DAC*, Results). tests/test_mismatch.py checks the threshold sigma of one nfet_01v8 over 40 samples at ``m`` = ``mult`` = 1 and 10 against the kit's formula. ``signoff sim signoff/frontend.toml ota_offset --samples 40`` reads 2.15 mV before and after on the extracted amplifier, and with ``--schematic`` 8.07 mV before and 1.88 mV after (*ota: folded-cascode amplifier*, Results).
   * - **DR-37** One ``dac_static`` run takes about 80 s, not the budget table's 15 s.
     - The 128 operating points of the schematic each need dynamic gmin stepping, about 0.4 s apiece with the decoder's 200 logic devices and the bias loops, so one run takes about 80 s on one core of this machine, and 47 runs take about 60 core-minutes. A DC sweep of the code through behavioural bit sources took 85 s for 128 points, slower still, because each point jumps.
     - low
     - None in this change. CI still ends inside its 60 minute plan on 2 cores with the DAC added (closing note of this landing). Options are fewer logic devices in the bench's cell, a warm start per code, or splitting the 40 samples over more cores; samples are never cut.
     - The CI log's time per check, quoted in the closing note of every landing.
   * - **DR-38** The kit's res_xhigh_po body carries no thermal noise in ngspice.
     - The kit writes the body's resistance as an expression of node voltages, which ngspice turns into a noiseless behavioural element, so only the heads are noisy. Two w = 5.73 um, l = 31.2 um resistors on a held 0.9 V node give 1.2e-13 A/√Hz in ``.noise`` at tt, 14 times less than the 1.74e-12 A/√Hz of 4kT × 2/R. A noise sizing read from ``.noise`` alone would leave out the resistors that DR-11 is about.
     - high
     - ``aardvark-sizer noise`` adds each resistor's 4kT/R by hand, with R from the same run's operating point, and a test shows that the kit resistor is still noiseless in ``.noise``, so the day ngspice changes this, the test tells.
     - tests/test_noise.py, with the noise sizing (*comparator: window comparator and decision scheme*, Noise).
   * - **DR-39** The amplifier's flicker noise sets a floor on the decision noise above the noise share of d.
     - ``.noise`` of the schematic ``ctia``, ``dac7`` at +0 and both resistors at tt gives 6.05e-22 A²/Hz at the pixel node at 1 kHz and 1.47e-23 A²/Hz at 1 MHz, against the resistors' 3.0e-24 A²/Hz. The amplifier's flicker noise through 2/R does not average with N, so the decision noise is 0.91 nA rms at N = 64, 0.66 nA at 512 and 0.55 nA at 4096, counting noise slower than 1/(4 N × 250 ns) as part of the pixel offset. The noise share of d at two sigma is 0.23 nA for 2σ ≤ d/2, so no count meets it, and DR-27's estimate of 1.4 nA at N = 17 was of the same kind. The white part alone (the resistors and ``dac7``, about 1.3e-23 A²/Hz) would still need N near 2000.
     - high
     - The floor is not removed, and the plan no longer asks that a count meet the noise share at two sigma. The noise share is a yield (DR-46): N is the least count at which doubling N lowers σ by less than a tenth, the calibration's design study gives the expected count of pixels over 0.5 LSB from σ(N) and the measured steps, and the amplifier's flicker and ``dac7``'s standing currents are lowered where the rows allow, each with its effect on that count. ``aardvark-sizer noise`` prints the shortfall and the floor.
     - Open. The figures are in *comparator: window comparator and decision scheme*, Noise. σ against N comes with the comparator, and the yield study and ``calibration_residual`` with the full noise come with the calibration loop (pending rows ``frontend:spec:comparator_*`` and ``frontend:spec:calibration_residual*``).
   * - **DR-40** The testbench applies noise slower than the search, which the prediction leaves out.
     - The trnoise 1/f source runs down to about 1/t_stop, about 145 Hz for a calibration of 6.9 ms, while the residual is read with the noise gated off. Noise between 1/t_stop and 1/(4 N × 250 ns) shifts the decisions, but not the noise-off residual, and adds about 0.98 nA rms at N = 1024 to the 0.62 nA predicted (fresh review of the decision scheme).
     - medium
     - The prediction that ``decision_noise_na`` is compared with integrates down to 1/t_stop of the run that measures it, or the 1/f source of the testbench starts at the first decision of each pixel.
     - Comes with ``comparator_decision`` (pending row ``frontend:spec:comparator_*``).
   * - **DR-41** A count chosen by the noise allowance breaks the CI limit.
     - One decision at N = 1024 is 256 us of simulated time and took 34.5 s on one core of this machine on the schematic ``ctia`` and ``dac7`` (doc/review/decision_time.sp). A calibration of about 27 decisions then takes about 16 minutes, and 47 runs about 12 core-hours, against 240 core-minutes for the whole of CI on 2 cores. A spread measured from latched bits at w ± d needs about 200 decisions a point.
     - low
     - The spread is measured from the analog change of ``in`` at each decision, about 32 a point. The count follows DR-39: once the floor is lowered, N sits where the white noise meets the flicker floor (near 64, 2.8 s a decision). The search starts on the right code and tests short decisions first (DR-32).
     - The measured time of one decision in the budget table of *Channel budget*, and the CI log's time per check in every closing note.
   * - **DR-42** Testing one edge a decision accepts an overshoot when a decision errs.
     - A residual 1.4 nA under w reads above about 1.3 % of the time at 0.62 nA rms. The step of about 252 nA then leaves the residual under −0.5 LSB, and if only the upper edge is tested after that step, the code is accepted (fresh review of the decision scheme).
     - medium
     - The state machine accepts inside only after both edges are tested at the final code, which costs one more decision a pixel (*comparator: window comparator and decision scheme*, Decision scheme).
     - Comes with the state machine (pending row ``brief:calibration:state_machine``): a test that forces a false above at w − 1.4 nA must not end under −0.5 LSB.
   * - **DR-43** The replica's reference pin has no source of its own in ``channel``.
     - ``channel`` has one ``iref``, 10 uA into ``dac7``. Tying the comparator's ``iref`` to the same net splits the current between the two diodes, and a 0.8 % share moves the DAC's full scale from 15.65 uA to 15.52 uA, the edge of its row, while w follows its share rather than 10 uA (fresh review of the decision scheme).
     - high
     - Replaced. The comparator has no replica, because the window is formed from ``dac7``'s own levels (DR-45), so ``channel`` keeps one ``iref`` and it feeds ``dac7`` alone. The comparator takes a bias pin only if its stages need one, and that pin never shares ``iref``.
     - Comes with ``channel`` (pending row ``brief:layout:channel``): ``dac_static`` on the ``channel`` netlist gives the full scale of ``dac7`` alone.
   * - **DR-44** The integrator saturates in most long decisions and recovers in a short reset.
     - At N = 1024 any net current above 14 nA drives ``out`` past 0.4 V to 1.4 V, so an inside pixel tested on its upper edge (126.5 nA net) saturates within 29 us. The reset must then recover from either rail, and a store only 10 ns after release would keep an unsettled tail that depends on the previous decision, which double sampling does not cancel (fresh review of the decision scheme).
     - medium
     - ``rst`` falls at t0 + 200 ns and ``sample`` at t0 + 250 ns, so the store comes 50 ns after release on the 250 ns grid, and ``clk`` leads the new reset by 10 ns (*comparator: window comparator and decision scheme*, Timing). The count comes down with DR-39 and DR-41.
     - Comes with ``comparator_decision``: each threshold trial is preceded by a decision saturated high and one saturated low, at ss_cold and ff_hot.
   * - **DR-45** The residual budget counts half of the error of an edge decision.
     - An upper edge decision at level L reads the midpoint of the residuals r(L) and r(L − 1). With s = 0.9927, a pixel with r(L) = 0.5029 LSB and r(L − 1) = −0.4898 LSB has its midpoint 0.0066 LSB (1.67 nA) above zero, a change of ``out`` of 3.46 mV at N = 32. The first plan of the scheme let the comparator err by 3.8 mV, so L would be accepted with 0.503 LSB left.
     - high
     - An error e at the midpoint moves the accepted residual by e, so the sum is s/2 + e ≤ 0.5 and e = (1 − s)/2, 0.00365 LSB or 0.93 nA for today's ``dac7``. The DAC's sum carries 2e in place of 4d, which leaves the DAC's sizing where it is. The static share of e is at most e/4 (0.23 nA), the bound of ``comparator_edge_error``.
     - Comes with the comparator by adjacent levels (pending row ``frontend:spec:comparator_*``): ``size dac7`` writes e, ``comparator_decision`` holds the whole static error of an edge decision to e/4 at every corner and over 40 samples, and ``calibration_residual`` holds the result with the noise (pending row ``frontend:spec:calibration_residual*``).
   * - **DR-46** No count meets the noise share at e = 0.93 nA.
     - The white density at the pixel node is 1.85e-23 A²/Hz (the resistors alone 3.0e-24), 0.76 nA rms over 16 us, and the amplifier's flicker adds a floor of 0.6 to 1.1 nA over the band of one calibration. Two sigma within 3e/4 needs about 0.35 nA, which no count reaches.
     - high
     - The noise share is treated as a yield. The design study gives the expected count of pixels over 0.5 LSB in the CI set, in 500 samples and in a 256 × 256 array from σ(N) and the measured distribution of the steps. N is chosen where σ stops falling, the noise is lowered at its sources (amplifier flicker, ``dac7``'s standing currents) with the effect of each change on that count, and every noise source is seeded.
     - Comes with the comparator and the calibration loop (pending rows ``frontend:spec:comparator_*``, ``brief:noise:trnoise_sizing`` and ``frontend:spec:calibration_residual*``): σ against N, the calibration's design study, and ``calibration_residual`` and ``calibration_residual_mismatch`` with the full noise.
   * - **DR-47** Integrating the present level first lets the amplifier's finite gain widen each tread.
     - Near an edge ``out`` moves 0.13 V (0.15 V at ff) in the first half of a decision at N = 32 and comes back in the second. The pixel node follows out/A, and 2/R leaks a current in proportion, so the edge moves by 0.017 LSB at 70 dB of gain and by 0.0084 LSB at ff_hot at 80 dB. At ff_cold the −5 % pixel sits 3.67 nA past the midpoint of +17 and +18, and +17 leaves 0.5034 LSB, so below 73 dB the search can end on +17.
     - high
     - The decision runs in symmetric order: N/2 at the present level, N at the neighbour across the edge and N/2 at the present level again. The excursion of ``out`` is then odd about the middle of the integration, so the leak cancels to first order and the peak excursion halves.
     - Comes with ``comparator_decision`` (pending row ``frontend:spec:comparator_*``): ``comparator_edge_error`` at every corner on the schematic ``ctia``, which holds the leak together with the other static terms.
   * - **DR-48** The DAC's lag after a code change inside the integration is larger than the static share.
     - ``dac_settling`` integrates the error from 250 ns to 500 ns after a step. A change inside the integration keeps the whole lag, at least twice that figure: 0.22 LSB × 250 ns at ff_hot from +3 to +4, or 0.0034 LSB (0.87 nA) over 2N = 64, nearly four times e/4. The step from −0 to +0 was not among the testbench's steps.
     - high
     - With the symmetric order each decision holds one change each way of the same step, so only the difference of the two lags counts. ``comparator_decision`` measures edges across −0/+0, ±0/±1 and a carry, and ``dac7``'s source path is made faster with its layout (DR-34).
     - Partly covered. ``dac_settling`` drives the sign apart from the magnitude and steps −0 to +0, 0 to ±63 and +63 to −63 at every corner in ``signoff run`` (*dac7: 7-bit current DAC*, Settling). ``comparator_edge_error`` with those edges comes with the comparator (pending row ``frontend:spec:comparator_*``).
   * - **DR-49** The swapped-steps fault passes when the loaded code is already the centre.
     - At ff_hot the eight non-zero planted pixels lie 30 to 120 nA from the nearest midpoint, so each one loads on its centre, tests both edges and stops. A state machine with its steps swapped returns the same codes, and over all corners about 23 to 42 % of the runs take no step at all.
     - medium
     - The testbench loads the measured code two levels high for the odd pixels and two levels low for the even ones, so every search steps both ways at every corner and the swapped search walks to its step limit.
     - Comes with the calibration loop (pending rows ``brief:fault:steps_swapped`` and ``frontend:spec:calibration_residual*``): the ``steps_swapped`` fault entry must fail ``calibration_residual`` at all seven corners.
   * - **DR-50** ``dac_static`` reads its saturation margins by the schematic's device names.
     - The testbench prints id, vds and vdsat of 28 devices of ``dac7`` as ``@m.xdut.NAME...``. Signoff renumbers the devices of an extracted netlist, so once ``dac7`` is laid out every probe names a device that does not exist, ngspice stops with an error and the run gives no value. Every static DAC row (DNL, INL, both full scales, the largest step and the saturation margin, with their mismatch rows) would then fail on the extracted netlist, while the pending reasons say only that the layout is missing.
     - low
     - None in this change, because ``dac7`` has no layout. With the layout, the margins must be read from devices that keep their names in the extracted netlist (for example by labelling each checked device's drain and source nets in the top cell and printing node voltages against a vdsat read from the schematic run), or the saturation figure moves to a bench of its own on the schematic.
     - Comes with the DAC's layout (pending rows ``brief:layout:dac7`` and ``frontend:spec:dac_saturation_margin*``). The pending reason of the saturation row names the fault.
   * - **DR-51** The documents claimed a damped source loop and omitted ``iref``, supply and start-up conditions.
     - A 1 % reference, 1.75 V at ss_cold, or calibrating at power-up fails rows.
     - high
     - Documents corrected; circuit unchanged.
     - Documents only; no test.

Checks of the second review
---------------------------

DR-10 and DR-12 follow from the circuit as planned and needed no simulation. DR-11 and DR-13 were measured with the two decks in `doc/review <review/>`_, which you can run with ``ngspice -b``.

`case2_resistor_noise.sp <review/case2_resistor_noise.sp>`_ holds the pixel node at 0.9 V between the two 10 kΩ resistors and reads their noise current at 27 °C. It gives 1.82 pA/√Hz, which is 2.57 nA rms when averaged over 250 ns, so the resistors alone take most of the decision budget.

`case4_trnoise_step.sp <review/case4_trnoise_step.sp>`_ samples a trnoise source of one value per 500 ns at reset release and again at the decision 250 ns later, 3999 times. The rms of the difference came out at 0.70σ to 0.71σ over three runs, against 1.41σ for independent samples. ngspice does not repeat a trnoise sequence, so this figure moves by about 1 % from run to run.
