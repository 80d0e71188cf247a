Design review
=============

The plan was reviewed before design work began, by readers who had only the specification and the plan, and again for the cases listed under "Second review". Each finding below gives the failing case, its severity, the fix or the reason for none, and the bench, row, table or pytest case that covers it. Rows and figures are from ``signoff run signoff/caebuf.toml`` on the schematic unless stated otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The long-channel threshold of pfet_01v8 is near -1.0 V. A classic floating class-AB control then puts VABP near 0 V at tt and below VSS at ss, -40 C, and the output column needs more than 1.62 V.
     - serious
     - Level-shifted control: a diode-connected PMOS Md carrying 2 uA places VGP one Vsg below T, and the VABP chain replicates MP, Md and MABP. The schematic holds VDD - V(T) at 0.26 V or more and V(VABP) at 0.23 V or more at the five corners and three levels (doc/operating_points.md).
     - Operating points, Headroom (all five corners); rows iq, ugb, pm, aol, settle
   * - R2
     - Short PMOS devices in the translinear loop (L 0.15 um) differ from their replicas through drain-induced barrier lowering, which raises the idle current toward 40 uA.
     - serious
     - MP, d1, MABP and d2 are drawn at L 0.5 um. Md and its replica are both diodes and stay at L 0.15 um.
     - rows iq and iq_mismatch
   * - R3
     - A short MP at ff, 85 C leaves too little VDD - V(T) for the fold source and cascode above T, and the gain at OUT = 0.15 V falls below 70 dB.
     - serious
     - MP at L 0.5 um with the level shift of R1. VDD - V(T) is a checked item of the operating-point table.
     - row aol at ff_hot (95.8 dB, extracted); Operating points, Headroom
   * - R4
     - Recycling mirrors in strong inversion at long L leave M1b and M2b without drain-source voltage at ss, -40 C, so the K path and the slew current collapse during a step.
     - serious
     - Mirrors near weak inversion. The first cut, at L 0.5 um, left M2b 0.081 V at ss_cold at the first instant of a step (INN at 1.15 V, INP at 0.9 V). The mirrors are now W 8 um a finger at L 0.35 um, with input halves of W 16 um, and M2b keeps 0.128 V there and 0.151 V with both inputs at 1.15 V (doc/operating_points.md, schematic). The drain-source voltage of M1b and M2b with the inputs at 0.65, 0.9 and 1.15 V and at the first instant of a step is a checked item.
     - Operating points, Headroom and Input stage during a step; rows settle and ugb at ss_cold
   * - R5
     - The phase margin at ff, -40 C was estimated at 57 degrees, because the low capacitor corner raises fu and not the output pole.
     - serious
     - Idle current near 13 uA, the remaining poles kept well above fu, a nulling resistor of about 11 kohm, above 1/gm_out, and 3 pF in each Miller branch. The extracted core gives 72.1 degrees at ff_hot and 80.0 degrees at ff_cold in the follower loop.
     - rows pm and pm_mismatch; doc/mismatch.md; planted fault missing_miller_plates on row pm
   * - R6
     - A settling measurement whose band is centred on the last sample passes a buffer that never wakes, and one that stops early.
     - serious
     - The measurement fails unless the record reaches its stop time, OUT crosses the middle of its expected swing, the final value lies within 2% of the ideal one and the last 1 us lies in the band. The aol bench prints no figure when its servo leaves OUT more than 5 mV from a target.
     - tests/test_settling.py (test_flat_record_fails, test_half_size_step_fails, test_early_end_fails, test_still_moving_fails, test_first_order_step); tests/test_measure.py (test_early_end_fails, test_truncated_ngspice_raw_fails); tests/test_rawfile.py (test_truncated_ngspice_raw, test_garbled_ngspice_raw)
   * - R7
     - The slew current is K I_T = 12 uA, not half of it, because the cut-off side's fold node collapses and the whole tail current flows in the other b-half.
     - minor
     - The cascodes M5, M6 and the summing branch pass 12 uA, and the output stage 40 uA.
     - rows settle and wake
   * - R8
     - An open-loop gain bench with three servo points misses a gain dip between them.
     - minor
     - Servo targets every 50 mV from 0.15 V to VDD - 0.15 V.
     - row aol
   * - R9
     - The offset and noise stretch rows cannot close within the input capacitance and mirror-pole budgets.
     - minor
     - Printed as unmet. The schematic gives 3.26 mV sigma and 219 nV/rtHz at tt. A least-squares fit of output offset against device thresholds over 120 seeded mismatch runs of the follower at tt (a scratch run, not kept in the project) puts 1.5 mV each on M3b and M4b, 0.8 to 0.9 mV each on M3a, M4a, M1b, M2b, M9 and M10, and 0.55 to 0.8 mV each on the level-shift source and sink and the two devices of the VBP reference. A .noise run of the follower at tt with per-device contributions (also a scratch run) puts 37% of the noise power at 10 kHz on M1b and M2b, 24% on M9 and M10, 15% on the VBP reference device XMR2 and 10% on the level-shift sink, nearly all of it flicker noise.
     - stretch rows offset and noise
   * - R10
     - Every planted fault was aimed at the ac bench, while one must move a model figure and one must be in the layout.
     - minor
     - One fault on the ac bench comes with the circuit: missing_miller_plates leaves one plate of each Miller capacitor out of the layout script of caebuf_output, and row pm catches it (47.1 degrees at ff_hot). The layout fault of the core configuration, diode_drain_on_fold, drops the drain of the recycling diode XM3B onto the fold node, and LVS catches it. The model fault comes with the model.
     - faults checks of signoff/caebuf.toml and signoff/caebuf_core.toml; pending row fault_model
   * - R11
     - Claimed that binding rows are never judged on the extracted layout.
     - not a fault
     - None needed. A drawn block's layout key makes the models configuration simulate its extracted netlist.
     - none
   * - R12
     - Claimed that iq_mismatch binds at all five corners.
     - not a fault
     - None needed. A row with samples and no corners runs at the typical corner.
     - none

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The agreement figure of the model is not defined as a magnitude. With the transistors settling in 2.4 us and a model in 1.6 us, a signed figure reads -33% and passes the 15% limit.
     - serious
     - settle_error_pct is defined as the magnitude of the difference, the larger of the rising and falling steps, with a pytest case for a faster and a slower model. The model is not built yet.
     - Behavioural model, Agreement with the transistors; pending rows model and caebuf:spec:model_agreement

Found in the first sign-off run
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The 2% final-value rule of the settling measurement is 13 mV at the 0.65 V level, while the input offset (3.3 mV sigma) appears twice over at the output of the gain -1 network. Two of the ten seeded samples of settle_mismatch end 17.4 and 21.0 mV from the ideal value and give no figure.
     - serious
     - Fixed in the measurement (finding 13 below): the settled step, final level less the level before the edge, is judged against the ideal step within 2%, so the DC errors no longer decide the figure while a half-size or missing step still fails. The offset itself is a stretch row and stays unmet.
     - row settle_mismatch (1.27 us in the worst sample at tt, extracted core); tests/test_settling.py (test_offset_output_settles, test_half_size_step_fails, test_half_size_step_with_offset_fails)

Review of the first cut
-----------------------

The built circuit was read against the specification and the plan by a reviewer who had no part in it, with the departures from the plan named: Md and Md' with their body on their own source in their own n-well, the class-AB pair and its floating copy at 3/4 of their replicas, the bottom mirror at the density of d3, a resistor between IREF and VBN, and an output ratio of 10. The review simulated the schematic with scratch decks (ideal 100 kohm feedback resistors) at the five corners and at the low-supply crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Systematic input offset of +2.3 mV at tt and +2.8 mV at ff, -40 C. The level-shift sink MLK has 0.86 V across it against about 0.57 V on its reference diode and takes 2.14 uA from VGP, while the cascoded source gives 1.96 uA into T. The difference of 0.18 uA is taken from the input stage.
     - minor
     - Fixed: MLK is cascoded by XMLKC at VBNC, which is now a port of caebuf_classab, and the three reference devices of caebuf_bias have cascodes of their own, so each reference sees the drain voltage of the sources that it sets. The port change was reviewed (see "Review of the port change").
     - offset bench at the five corners without mismatch (see finding 16); stretch row offset
   * - C2
     - The hand calculations gave the slew current as 12 uA and the slew rate as 3 V/us; the schematic slews at 1.65 to 1.8 V/us. The review put the cause down to a tail current split over both halves of the driven side. A transient run shows the b-half taking 3.7 to 3.9 uA as planned, with the K device limited to 8.4 to 9.1 uA by its shrinking drain-source voltage.
     - minor
     - Hand calculations corrected with the simulated figures and the cause. The settling rows keep a wide margin.
     - rows settle, settle_tt and wake
   * - C3
     - Open-loop gain at the ends of the output range is lowest at ss, 85 C, 1.62 V with OUT at 1.47 V (72.0 dB in a scratch bench with its servo on INN, 71.8 dB in the aol bench).
     - not a fault
     - None. The aol bench steps its servo target every 50 mV up to VDD - 0.15 V at every corner.
     - row aol
   * - C4
     - On wake-up at ss, -40 C the output first moves 0.25 V the wrong way (to 1.40 V) before it settles.
     - minor
     - None for now. No limit covers the excursion, and the output settles to 0.1% within 1.2 us.
     - row wake
   * - C5
     - Md's drain-to-well junction when VGP rises above T as EN falls.
     - not a fault
     - None. VGP rises at most 0.21 V above T, so the junction stays off. The extra well capacitance on T is tens of fF against the 2 pF Miller capacitor (reasoned, not simulated).
     - row wake
   * - C6
     - Idle current under mismatch with the class-AB pair at 3/4 of its replicas.
     - not a fault
     - None. 40 seeded samples at tt gave 9.5 to 21 uA of idle current and 25.9 to 36.0 uA of supply current.
     - row iq_mismatch
   * - C7
     - The purpose of the resistor between IREF and VBN was not stated.
     - minor
     - Stated beside the device: it keeps the pin and the VBN net apart as the block's ports list them.
     - none

Findings 13 to 18 of the review of the first cut
------------------------------------------------

The design review of the plan lists, under "Review of the first cut", six findings on the landed first cut. Figures marked extracted are from ``signoff run signoff/caebuf.toml`` with the four core blocks extracted from their layout and caebuf_pd as a schematic; figures marked schematic are from the same benches on the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 13
     - settle_mismatch had no figure: the 2% final-value rule compared the absolute final level with an ideal that ignores the 1 kohm source resistance and the offset doubled by the noise gain.
     - serious
     - The settling measurement judges the output's own settled step (final level less the level before the edge) against the ideal step within 2%. A half-size or missing step still fails. settle_mismatch gives a figure in every sample: 1.27 us in the worst of 10 at tt (extracted; 1.26 us schematic).
     - row settle_mismatch; tests/test_settling.py (test_offset_output_settles, test_half_size_step_fails, test_half_size_step_with_offset_fails)
   * - 14
     - Open-loop gain had 1.8 dB of margin at ss_hot, with XM5 at 9 mV and XMLSC at 24 mV of saturation margin.
     - serious
     - Mirrors of L 0.35 um with W 8 um fingers and input halves of W 16 um (for M2b, finding 17), the VBPC diode XMR7 and its copy XMR4 at W 1.4 um, the nmos cascode-gate diode XMR5 at L 3 um, and the floating source of the summing branch resized. Every amplifier device keeps 50 mV or more of saturation margin at the five corners and three levels (XM5 65 mV, XMLSC 65 mV, XM6 52 mV) except the tail XMT with the inputs at 0.65 V (5 mV at ss_cold, 31 mV at ff_cold), a level that the application, which holds its inputs at 0.9 V, does not reach. VDD - V(T) is 0.263 V or more. aol is 87.4 dB or more at the five corners (extracted; 87.6 dB schematic).
     - row aol; doc/operating_points.md (schematic); Design failures, Saturation margin of the pmos cascodes under 50 mV
   * - 15
     - Phase margin under mismatch at ff_hot: 56.1 degrees in the worst of 30 samples, and mismatch ran at tt only.
     - serious
     - 3 pF in each Miller branch (two plates of 1.5 pF), idle current near 13 uA with d1 at W 14 um. ``make mismatch`` runs pm and iq with 30 fixed-seed samples at each of the five corners on the extracted core: the worst sample keeps 64.8 degrees (ff_hot) and no sample at any corner falls under 60 degrees. The same table shows the supply current reaching 39.9 uA in the worst sample at ff_cold, where no row binds it (the specification sets the quiescent current at the typical corner, 32.9 uA in the worst sample there).
     - row pm_mismatch; doc/mismatch.md (extracted); fault missing_miller_plates on row pm
   * - 16
     - Systematic offset of +1.7 mV at tt from the level-shift sink.
     - minor
     - XMLKC cascodes the level-shift sink at VBNC, a new port of caebuf_classab, and the reference devices of caebuf_bias are cascoded too. The offset bench without mismatch reads +0.012 to +0.047 mV at the five corners (extracted) and -0.17 to +0.29 mV (schematic), under 0.5 mV at every corner (``signoff sim signoff/caebuf.toml offset --corner C --samples 0``, with and without ``--schematic``).
     - offset bench at each corner; stretch row offset; Review of the port change
   * - 17
     - op_m2b_ss_cold and op_tail_ss_cold stood in pending: M2b had 0.081 V at the first instant of a step at ss_cold and the tail was 7 mV out of saturation at the 0.65 V level.
     - minor
     - Input halves of W 16 um lower the pair's Vgs and mirrors of L 0.35 um lower the diodes' Vsg. M2b keeps 0.128 V at the first instant of a step at ss_cold, and the tail is saturated at every corner and level (least 5 mV at ss_cold with the inputs at 0.65 V, see finding 14). Both rows left signoff/pending.
     - doc/operating_points.md, Headroom and Input stage during a step (schematic); Design failures, Recycling mirror sizes for the drain headroom of M2b
   * - 18
     - The corner crossings were run only in scratch decks.
     - minor
     - ``make crossings`` runs the ac and sleep benches of the macro and the four block benches once at sf and fs at 1.62 V and -40 C (each with resistors and capacitors high and low), ss at 1.98 V and 85 C, and ff at 1.62 V at -40 C and 85 C, and commits doc/crossings.md. Its first run found V(VABP) under its sink's headroom at ff, 1.62 V, -40 C; the class-AB pair, its floating copy and d2 were widened and Md halved, and that crossing is now a corner of signoff/caebuf_core.toml, where row classab_vabp reads 0.141 V against 0.1 V (extracted). All 84 judgements of the table are met.
     - doc/crossings.md (extracted); row classab_vabp at ff_cold_lowvdd; Design failures, VABP below its sink's headroom at the crossings

Review of the port change
-------------------------

The change that gives caebuf_classab the port VBNC and cascodes the level-shift sink and the bias references was read by a reviewer who had no part in it, with only the specification, the plan and the change. Its findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The nominal offset on the schematic, where the level-shift devices are single instances of two fingers, need not be that of the drawn devices.
     - minor
     - The offset bench was run on both: +0.012 to +0.047 mV at the five corners on the extracted core against -0.17 to +0.29 mV on the schematic, both under 0.5 mV.
     - offset bench at each corner (finding 16)
   * - P2
     - With the VBNC diode at W/L 1/16 of the cascode unit, the devices under the nmos cascodes (XMR1 under XMR1C, XMLK under XMLKC) are left near the edge of saturation in mismatch samples.
     - serious
     - XMR5 lengthened to L 3 um (W/L 1/24 of the W 8, L 1 cascode unit). XMR1 and XMLK keep 76 and 78 mV of saturation margin at the five corners and three levels (schematic).
     - doc/operating_points.md, Saturation margins
   * - P3
     - The replica chains' current sources XMH, XMG1, XMAP and XMAN stay uncascoded, so their currents follow their drain voltages and not the reference's, and the idle current they set drifts with the corner.
     - minor
     - Kept uncascoded, for the headroom of the replica chains. The idle current is covered by the supply-current rows, and d1 was widened to W 14 um after the worst mismatch sample at tt reached 39.1 uA; the extracted core now gives 29.0 uA at tt and 32.9 uA in the worst sample.
     - rows iq and iq_mismatch; doc/mismatch.md

Found in the sign-off of the extracted core
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - At the cold corners the pmos of the floating source XMFP was cut off: the branch current falls when cold, node B sits up to 37 mV below VGN, and XMFN took the whole branch, leaving node A a slow pole. The extracted core gave 1.47 MHz and 68.8 degrees at ff_cold, with a doublet near 0.4 and 2 MHz.
     - serious
     - XMFN halved to W 0.75 um and XMFP widened to W 14 um. The pmos keeps 0.23 of the branch or more at every corner and level, and ff_cold gives 2.44 MHz and 80.0 degrees (extracted).
     - doc/operating_points.md, Headroom (I(MFP) / I(MFP + MFN)); rows ugb and pm at ff_cold; Design failures, Floating source of the summing branch cut off at the cold corners
   * - E2
     - The open-loop gain bench read -33.7 dB at ss_cold: the operating point of its ac analysis fell back to ngspice's transient method and stopped with the servo capacitor uncharged and OUT railed.
     - serious
     - Servo gain lowered from 1e3 to 100; every operating point of the bench converges in gmin stepping at the five corners.
     - row aol; Design failures, Open-loop gain bench in a false operating point

Review of the behavioural model
-------------------------------

The model, its fits and its bench (caebuf/model.py, caebuf/fit.py, caebuf/model_bench.py, benches/model/, doc/model.md and their tests) were read against the specification's paragraphs on the model and its check by a reviewer who had no part in them. The review worked cases in scratch scripts on the records of one ``signoff sim signoff/caebuf.toml model --corner tt`` run, with the circuit of the offset attempts in place, and mutated a copy of the code to test the tests.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - With SR+ = 1 V/us and SR- = 2 V/us the first stage saturated at 1.33 and -1.67 V/us, because each edge mixed the two branches' scales, so the printed SR+ and SR- were not the model's slews.
     - serious
     - Both branches take J = (SR+ + SR-)/2K, and a factor 1 + d tanh(ve/2vt) that is 1 at ve = 0 sets the two saturations at exactly SR+ and SR-.
     - tests/test_model.py, test_first_stage_saturates_at_each_slew_and_keeps_its_transconductance
   * - M2
     - At tt the fitted p2 sat exactly on its upper bound (119.7 MHz, 40 times the fit's last frequency); refitting with the bound at 10, 40 and 200 times moved p2 with the bound and the settling error by 0.2%. The printed p2 was set by the bound, not by the data.
     - serious
     - The fit reports when p2 ends on a bound; the bench prints p2_bound, and the datasheet marks such a p2 as a bound. The simulated settling does not depend on it.
     - tests/test_model.py, test_two_pole_fit_flags_a_second_pole_beyond_its_range
   * - M3
     - The model's OUT is A0 ve from 0 V, and the deck reads V(INP) - V(INN) with OUT at 0.9 V; taking that reading as Vos put the model's rest level 57 to 60 uV below the transistors', and a 4 mV offset would have moved it by 16 mV.
     - serious
     - Vos = 0.9 V/A0 - (V(INP) - V(INN)).
     - tests/test_model.py, test_rest_level_of_an_inverting_stage_with_offset
   * - M4
     - A large-step record with a 30 mV tail of 1.5 us that the model cannot follow gave a fit with its mirror time on the lower bound and an rms misfit of 2.47, and the bench printed every figure and exited 0.
     - serious
     - The large-signal fit fails above an rms misfit of 1.0 (asinh scale of 1 mV) or with a parameter on a bound. The genuine records of the five corners leave 0.18 to 0.65.
     - tests/test_model.py, test_large_signal_fit_fails_on_a_record_it_cannot_follow and test_large_signal_fit_recovers_a_known_model
   * - M5
     - The agreement at tt rested on fitting SR+, SR- and tm against the whole 1 V record, settling included; with SR+ and SR- from the 25-75% slopes and an instant mirror, tt gives 24.9%.
     - serious
     - Kept, and stated in Behavioural model, Agreement with the transistors: the fit takes the 1 V step, of another height than the judged one, and the row misses ff_hot and ff_cold with it. A fit against 0.5 V steps was tried and not kept (N1 below).
     - row model_agreement
   * - M6
     - The results quoted in Behavioural model and signoff/pending came from the circuit before the offset attempts.
     - serious
     - Rerun on the present circuit with ``signoff run signoff/caebuf.toml``, and the tables and the pending row rewritten from it.
     - Behavioural model, Results; the datasheet's model table
   * - M7
     - Halving the buffer's noise in the output-noise integral, using the wrong noise gain, or taking the fastest edge in slew_rates all left the tests passing; the large-signal fit had no test.
     - minor
     - Known-answer tests of the buffer's output noise alone, of two unequal edges in both orders, and of the large-signal fit.
     - tests/test_model.py
   * - M8
     - frame_error_lsb with a window of 1.5 us summed its 0.25 us chunks to 1.4999999999999998 us, and the 2e-22 s segment left stopped the integrator.
     - minor
     - The chunk ends are taken from an integer count.
     - tests/test_model.py, test_frame_record_takes_any_window
   * - M9
     - frame_error_lsb was the difference of two levels near 1 V, so its 1e-12 LSB (and 0 at the fast corners) was rounding.
     - minor
     - The distance from rest is carried apart from the rest level through the linear part of each window, so the figure is the decayed error itself.
     - Behavioural model, Long records

Review of the fixes to the behavioural model
--------------------------------------------

The fixes above, the large-step bench of four 0.5 V steps that was then in place, and the planted fault on T were read by a second reviewer who had no part in them, against the same paragraphs of the specification. The review worked on the records of the last sign-off run, refitted the model in scratch scripts, and ran 15 transistor steps of other heights at the five corners, one ngspice process at a time.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - The large-step bench of four 0.5 V steps is the judged application at the judged height, 0.25 V away from the judged levels. Fitting SR+, SR- and tm against the judged record itself gave the same parameters within 1.1% and the same agreement within 0.4 percentage points at the five corners, and the bench had been chosen after the 1 V bench missed ff_hot and ff_cold. The row no longer tested the model.
     - serious
     - The 1 V bench is restored. The row misses ff_hot (23.8%) and ff_cold (29.8%) and stands in signoff/pending with its seven attempts.
     - row model_agreement; Behavioural model, Attempts
   * - N2
     - The model fitted on 0.5 V steps, against transistor steps of other heights at the judged levels, missed by 40.4% at 0.25 V (ff_cold, falling 0.496 against 0.833 us) and 22.8% at 1 V (ff_hot), while about 44% of the frame record's steps are 0.25 V or less.
     - serious
     - The 0.5 V fit is not kept (N1). The frame record's figure is set mainly by the model's linear tail over the last 3 us of each window, whose time constant the open-loop fit sets; the height-dependent recovery moves only the level at which that tail starts. Behavioural model, Long records says that the model's settling at other step heights is not verified.
     - Behavioural model, Long records and Attempts
   * - N3
     - With the planted slip (8 pF on T) the transistors keep a tail of about 0.24 us at tt that the model, at 0.09 us, does not hold; the patch's comment and the model page named the moved second pole instead.
     - minor
     - Both texts now name the slow tail. The row still misses at every corner with the slip (30.1 to 37.2%), but signoff counts no catch while the row misses without it.
     - tests/faults/wire_load_on_t_in_picofarads.patch; signoff/pending


Review of the slew-recovery clamp
---------------------------------

The clamp XMCA in caebuf_classab and its layout were read by a reviewer who had no part in them, against the specification, the architecture and the clamp's change alone. The review ran the step, ac, aol, iq, wake, sleep and model benches through ``signoff sim`` on the extracted core with and without the change (``--samples 0`` and 10 samples at tt), probed A, T, B, VGN and the clamp's current in copies of the benches' decks, ran a staircase of falling and rising steps from 0.1 to 1.0 V at the five corners, and ran ``signoff run signoff/caebuf_core.toml --only drc,lvs`` in a copy. It did not run the schematic, the offset and noise benches, wake-up at the supply crossings, EN falling while active, a VDD ramp, mismatch away from tt, or the sf and fs crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Every falling step settles more slowly with the clamp (0.5 V step 0.662 against 1.017 us at ff_hot, 0.936 against 1.127 us at tt; up to 0.38 us slower over the staircase, worst at a 0.25 V fall at ff_hot). The settle row's worst figure at ff_hot moves from 1.008 to 1.017 us, and at ss_hot with VDD at 1.98 V from 1.419 to 1.452 us. The clamp carries 0.6 to 1.0 uA for about 0.7 us at tt.
     - note
     - None. The clamp is what brings model agreement from 23.8 and 29.8% at ff_hot and ff_cold to 1.9% at worst. The settle rows keep more than 2.5 us of margin, and the falling slew is 7 to 15% slower, as stated.
     - rows settle and model_agreement; Behavioural model, Slew recovery of the summing branch
   * - C2
     - At ss_cold the clamp does nothing. T rises only to 1.44 V in the slew, and its threshold of about 0.85 V leaves A 8 mV above B, where it falls without the clamp.
     - low
     - The device's comment and the model page say that the clamp acts only where T less its threshold stays above B, which it does not at ss, -40 C. model_agreement reads 3.9% there (4.7% without the clamp).
     - spice/caebuf_classab.spice; Behavioural model, Slew recovery of the summing branch
   * - C3
     - The comment gave the clamp's hold as about 0.75 V under T. The probes show 0.81 to 0.84 V in the slew and a threshold of 0.85 to 0.95 V at rest.
     - low
     - The comment now gives about 0.8 V.
     - spice/caebuf_classab.spice
   * - C4
     - Small falling steps at ff_cold still land early on the transistors. A 0.1 V fall settles in 0.635 us against the model's 0.812 us, 27.9% (41.8% without the clamp). Every other height and corner of the staircase is within 8.1%.
     - note
     - None for the row, which judges the 0.5 V step. Behavioural model, Long records gives the figure as a limit of the frame record.
     - Behavioural model, Long records
   * - C5
     - The worst phase margin of 10 mismatch samples at tt reads 68.2 deg without the clamp and 72.2 deg with it. The inserted device shifts the random draws of the devices after it, so mismatch figures cannot be compared sample by sample across the change. In every sample T - A is between -3.7 and 30.7 mV at rest and the clamp carries at most 2e-17 A.
     - note
     - None. The mismatch tables were regenerated and are read as new draws.
     - doc/mismatch.md

Findings 19 to 24 of the review of the drawn core
-------------------------------------------------

The design review of the plan lists, under "Review of the drawn core", six findings on the core as drawn and extracted. Figures marked extracted macro are from ``signoff run signoff/caebuf.toml`` on the flattened extraction of the whole macro.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 19
     - There was no macro to place. caebuf_pd was a schematic, the five blocks were separate cells joined by estimated wire capacitors, and nothing checked the whole.
     - serious
     - caebuf_pd is drawn (layout/caebuf_pd.tcl, 1056 um^2), and the top cell (layout/caebuf.tcl) places the five built cells and wires them by hand-placed paths, with the seven pins at its edge. The estimated wire loads are gone from spice/caebuf.spice, and every row of signoff/caebuf.toml is simulated on the flattened extraction of the macro (16323 um^2, 169.3 um by 96.4 um). signoff/caebuf_macro.toml holds the macro's DRC, LVS, area, LEF abstract and a follower row on the macro alone (the offset bench), and an open VBP between the bias columns and caebuf_classab is planted in the top cell for LVS.
     - rows of signoff/caebuf.toml (extracted macro); signoff/caebuf_macro.toml with its lvs fault; `make antenna`
   * - 20
     - OUT moved the wrong way at wake-up, by 96.6 mV at tt and 196 mV at ff_hot, because the PMOS replica chain's sink pulled VABP to VSS before VBP, the last bias, was up, so MABP lifted VGN and MN turned on first.
     - serious
     - caebuf_pd holds the clamps on VABP, VABN, T, VGN and B until a detector finds VBP established, and lets the bias clamps and the VGP clamp go with EN (Design failures, OUT moving the wrong way at wake-up). The rising wake moves 22.1 to 35.1 mV the wrong way at the five corners with no overshoot (extracted macro). The falling wake, not judged before, moves 34.8 to 85.0 mV the wrong way, the charge of the Miller capacitors on a still high-impedance OUT, and is printed beside it.
     - rows wake_wrong_way and wake_overshoot (own limits of 50 mV); stretch rows wake_fall_wrong_way and wake_fall_overshoot; row wake
   * - 21
     - On a fresh machine the README's commands did not install the Python packages that the measurement code and the model import.
     - minor
     - ``make``, ``make test`` and ``make pytest`` first run ``make deps``, which installs requirements.txt when one of its packages does not import. ``make`` then builds every view and runs the main benches at tt.
     - .ci/run on a clean clone with an empty HOME
   * - 22
     - The datasheet gives no power-supply rejection, slew rate, output current limit, EN threshold or IREF pin voltage.
     - minor
     - Characterisation benches at the five corners in both modes, on the extracted macro: supply rejection from VDD at 1 kHz and 100 kHz (benches/psrr.sp), slew rate both ways on a 1 V step of OUT (benches/slew.sp, the deck that the model fits its slew rates from), the output current limit with OUT held 0.15 V from each rail (benches/ilimit.sp), the EN and FAST thresholds under a 1 ms ramp each way (benches/en_threshold.sp, benches/fast_threshold.sp) and the IREF voltage (benches/iq.sp). The slew rows hold at least 1 V/us and the current rows at least 0.04 mA, limits of the project's own, and the rest print.
     - datasheet, Characterisation; rows slew_rise, slew_fall, current_source, current_sink
   * - 23
     - The Python around the circuit had grown to about 2,000 lines in tools/.
     - minor
     - tools/results_table.py is folded into tools/datasheet.py, which writes the README's results from the same reports as the datasheet. The macro's new tables (area and outline, pin map, the macro's own rows) take 32 more lines of Python in tools/ net of the fold. The new caebuf_pd bench measures in its deck (benches/core/pd.sp), the macro's own row reuses the offset bench, the wake excursions are two figures more in the existing wake measurement, and the antenna stand-in is an 18-line Magic script.
     - reading
   * - 24
     - The noise stretch row stays unmet at 130.3 nV/rtHz after three recorded attempts.
     - minor
     - The locked row carried its three attempts as out_of_reach, and ``signoff run signoff/caebuf.toml --release`` passed on the drawn core and the drawn macro with that lock. A later lock withdrew them (Design review of the Caebuf plan, finding 29), so the row is open again, and signoff/pending keeps it with its best figure.
     - locked noise row; signoff/pending

Findings 25 to 28 of the review of the fast mode
------------------------------------------------

The design review of the plan lists, under "Review of the FAST mode and the macro, before either was built", four findings on the fast mode. Figures marked extracted macro are from ``signoff run signoff/caebuf.toml`` on the flattened extraction of the macro with FAST high, and figures marked schematic are from the operating-point tables of both modes (doc/operating_points.md and doc/operating_points_fast.md), which cover the five corners and the crossings of doc/crossings.md.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 25
     - At twice the current the cascode-gate diodes, far denser than their cascodes, would rise two to three times as much as the cascodes' Vgs, and the devices above the cascodes at T, under B and under VGN would lose their margin.
     - serious
     - FAST switches XMR5B into XMR5 and XMR7B into XMR7, with XMR4B into the copy XMR4. Full copies of the diodes overcorrected: the cascode gates then held their levels and the PMOS units under the cascodes kept only 16 mV (Design failures). The parts were sized down so that the cascodes' extra Vgs is shared, and the least margins in the fast mode at the five corners are 37 mV (XM6), 39 mV (XMLS), 45 mV (XM5) and 59 mV on the NMOS units (schematic). The 50 mV that the default mode keeps is not reached on the PMOS side, because VDD - V(T) is held by the class-AB loop, and signoff/pending lists it. The open-loop gain in the fast mode is 85.3 dB or more (extracted macro).
     - row fast_aol; Operating points, fast mode; signoff/pending, saturation_margins
   * - 26
     - The replica chains run out of room in the fast mode. VDD - V(VABN) and V(VABP) both move the wrong way at twice the current.
     - serious
     - VDD - V(VABN) is a window of the operating-point tables beside V(VABP), in both modes at the five corners and the crossings. V(VABP) holds at 0.111 V or more in the fast mode (ff, 1.62 V, -40 C) and 0.141 V in the default mode. VDD - V(VABN) holds in the default mode (0.114 V or more, at fs, 1.62 V, -40 C), and misses in the fast mode at 0.088 V at ss_cold and 0.064 V at fs, 1.62 V, -40 C, where XMAN is 9 mV into triode (schematic). Not fixed, because the replica stack lies in caebuf_classab, which the mode leaves as drawn. XMAN in triode lowers the output idle current a little, and every fast row holds at the five corners.
     - Operating points, Headroom, in both modes; signoff/pending, fast_headroom
   * - 27
     - The nulling resistors and Miller capacitors do not scale, so the compensation zero falls toward the closed-loop pole while fu and the output pole double, and the fast step lands late.
     - serious
     - It did: 0.84 us at ss_hot with the whole resistor (schematic), over the 0.8 us of the fast settling row. Each nulling resistor is two halves of L 12 um, and in the fast mode a switch shorts the second half (Hand calculations, Fast mode). The fast step settles in 0.692 us or less at the five corners, with 68.3 degrees of phase margin or more (extracted macro).
     - rows fast_settle, fast_pm, fast_pm_mismatch
   * - 28
     - Tripling the bias by splitting the reference into three parts would redraw caebuf_rfc and caebuf_classab after they were signed off.
     - serious
     - The bias doubles. XMR1 is drawn as its two fingers XMR1A and XMR1B, and FAST switches the gate of XMR1B from VBN to VSS. layout/caebuf_rfc.tcl and layout/caebuf_classab.tcl are unchanged, and caebuf_output gained only its resistor switches.
     - ``git diff`` of layout/caebuf_rfc.tcl and layout/caebuf_classab.tcl; rows bias_sink_fast and bias_source_fast of signoff/caebuf_core.toml

Review of the drawn macro and the two-phase wake-up
---------------------------------------------------

The change that draws caebuf_pd and the macro, releases the class-AB clamps only once the bias is up, and signs off on the macro's extraction was read by a reviewer who had no part in it, with only the specification, the requirement of the change and the change itself (the documents excepted). The review ran ``signoff sim signoff/caebuf.toml wake`` at the five corners and at other start levels, and scratch decks built from those runs for crossings, a late or ramped reference, pulses on EN, VDD ramps and 12 mismatch seeds. Figures are from the extracted macro unless marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The falling wake-up (OUT from 1.15 V to 0.65 V) now moves the wrong way by 53.0 mV at tt, 85.0 mV at ss_cold and 56.4 mV at ss_hot, and up to 81.8 mV at the crossings. Before the change it moved 0.12 mV at tt and 4.4 mV at ss_cold (schematic).
     - serious
     - None kept. The cause is that of D2. The falling wake is printed at the five corners by the stretch rows wake_fall_wrong_way and wake_fall_overshoot, without a limit, and the datasheet states it.
     - stretch rows wake_fall_wrong_way, wake_fall_overshoot; Design failures, Kick at the release of the class-AB clamps
   * - D2
     - When the held clamps let go, OUT is pushed up whichever way it is heading. With OUT asleep at its awake level the kick is +103 mV at tt and +180 mV at ss_cold, a 0.1 V rising wake overshoots by 83 and 153 mV, and a 0.1 V falling wake goes 64 and 124 mV the wrong way. MP turns on about 80 ns before MN, because VGP starts one Md drop under T while VGN climbs 0.59 V from VSS, and the Miller capacitors add a net charge of about 3 pF times 0.27 V.
     - serious
     - Open. Three attempts were run on the schematic and none was kept: VGP held with the others, 1 or 2 pF on VABP and VABN, and a weak keeper on VGP (Design failures, Kick at the release of the class-AB clamps). The circuit before the change kicked the other way and harder (a 0.1 V rise overshot by 192 mV at tt and 236 mV at ss_cold). The fix named there, VGN started a few hundred millivolts under its operating level, was not built.
     - stretch rows wake_small_wrong_way and wake_small_overshoot at 0.1 V both ways; Design failures
   * - D3
     - While HOLD is still high, the minimum-width T clamp is overdriven as the bias comes up. T falls from 1.80 to 1.67 V at tt and from 1.62 to 1.44 V at ss_cold, which couples about 34 mV onto OUT through the Miller capacitor and is most of the rising wake's wrong-way move.
     - low
     - None in this change. A clamp of W 2 um cut the rising wrong way from 23.6 to 7.3 mV at tt and from 31.1 to 10.9 mV at ss_cold (schematic) in the review, without changing D1. The rising wake meets its 50 mV row with the drawn clamp.
     - row wake_wrong_way
   * - D4
     - The caebuf_pd bench checks the clamps only with EN low and loads them with 10 Mohm, so it does not see the interval with EN high and HOLD still high, when T is held 184 mV off VDD at ss_cold.
     - low
     - None. The bench judges the block alone, and the effect of that interval on OUT is judged by the wake rows on the macro.
     - rows pd_held, pd_released, wake_wrong_way
   * - D5
     - A low pulse of 20 ns on EN while the macro is active restarts the whole wake-up: VBN is clamped within the pulse, OUT is high-impedance for about 1 us and drifts, and the release kick follows (-176 mV, then +59 mV, settled within 0.5 mV after 1.74 us at tt).
     - note
     - None in the circuit. The datasheet states that any low level on EN powers the macro down and that each rise of EN is a full wake-up.
     - Datasheet, Operation
   * - D6
     - Every planted fault now patches a layout script, and none a netlist. The specification asks for two faults in circuits and one in the layout.
     - low
     - No change. Every row is simulated on the macro's extraction, so a slip in a schematic netlist changes no simulated figure and can only be caught by LVS. The two circuit faults are slips in the drawn circuit that move rows, the missing Miller plates (row pm) and the open clamp drain (row model_agreement), and the two layout faults are wiring slips caught by LVS (the recycling diode's drain in caebuf_rfc and the open VBP in the top cell).
     - faults of signoff/caebuf.toml, signoff/caebuf_core.toml and signoff/caebuf_macro.toml

Review of the fast mode
-----------------------

The change that adds the FAST pin (the switched reference finger and cascode-gate parts in caebuf_bias, the switched halves of the nulling resistors in caebuf_output, the pin in the top cell, the fast rows, the mode-change bench, the characterisation benches and the planted fault) was read by a reviewer who had no part in it, with only the specification and the change. The review ran ``signoff sim signoff/caebuf.toml`` on the extracted macro and on the schematic at the five corners (the fast rows, the mode bench, and the default rows against the schematic of the change before), ``signoff run --only drc,lvs`` on the block and macro configurations, the planted fault in a copy, and scratch decks built from the sign-off decks for slow and fast FAST edges while OUT holds a level, in sleep, during a step and during wake-up, and for the switches' levels and on-resistance. It did not run the mismatch rows, the characterisation benches other than the FAST threshold, the model, offset and noise benches, the block benches with FAST high, the antenna check or the crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - A slow edge on FAST shorted the bias nets. Each switched gate has a pass switch and a shunt switch, one driven from FASTB and one from FASTI, and while the first inverter of the mode buffer passed its threshold both were half on, from VBN to VSS, VBNC to VSS and VBPC to VDD. With OUT holding 1.15 V at ff_hot, OUT moved 19 mV for a 10 ns edge, 94 mV for 10 us, 216 mV for 100 us and 259 mV for 1 ms, where VBN fell to 32 mV (scratch decks on the extracted macro). The FAST threshold bench, which ramps FAST over 1 ms, read only IREF and passed.
     - serious
     - The first stage of the mode buffer in caebuf_bias and in caebuf_output is a Schmitt trigger, so FASTB turns over in 2 to 21 ns on a 1 ms ramp at every corner (a scratch deck of the buffer alone, schematic). The mode bench runs FAST with 10 us edges as well, where OUT moves 16.7 to 18.2 mV at tt, ff_hot and ss_cold (schematic), and a 1 ms edge at ff_hot moves it 17.9 mV (a scratch copy of the mode deck, schematic). The comment on the switches is corrected (Design failures, Bias shorted by a slow edge on FAST).
     - row fast_mode_slow_excursion (40 mV, own); row fast_mode_change
   * - F2
     - XMSZN, the switch across the second half of the VGN branch's nulling resistor, has only 0.93 V of gate drive at ss_cold in the fast mode (VGN at 0.69 V, with the body effect) and measures 2.54 kohm, not the 0.4 kohm of its comment. The half it shorts still reads about 1.7 kohm, and the branch about 7.2 kohm.
     - low
     - The comment no longer states a resistance. The switch is not widened, because the rows it serves hold at ss_cold with it (fast phase margin 88.7 degrees, fast settling 0.68 us, extracted macro), and the branch from T, whose pfet switch measures 0.3 to 0.7 kohm, is shorted as intended.
     - rows fast_pm, fast_settle at ss_cold
   * - F3
     - XMAN, the source of the VABN replica stack, keeps 88 mV across it against a vdsat of 73 mV at ss_cold in the fast mode. Its output conductance rises 17 times (gm/gds 8.8 against 91 in the default mode) and it carries 1.926 uA rather than 2 uA, and the output idle current is 25.0 uA, 1.8 times the default mode's.
     - low
     - None in this change. It is finding 26 seen from the device, and the fix lies in the stack of caebuf_classab. signoff/pending lists it with the window.
     - signoff/pending, fast_headroom; Operating points, fast mode
   * - N1
     - The mode buffers are not gated by EN. With EN low and FAST held at its threshold, the macro drew up to 34 uA at ff_hot (1 ms ramp, inverter buffers). With FAST at either rail the sleep current is 0.56 nA.
     - note
     - None. The Schmitt triggers of F1 still draw shoot-through near the threshold, up to some tens of uA at the fast corners (Datasheet, Fast mode), so the datasheet states that FAST must stay at a rail except while it switches.
     - row fast_sleep; Datasheet, Fast mode
   * - N2
     - The planted fault, the pass switch of XMR1B driven from the shunt's phase, is a plausible slip and is caught for the right reason: the bias dies with FAST high, and LVS of the block fails on its fastb and fasti nets. In the default mode the floating gate of XMR1B settles low and the macro draws 53.6 uA, so the iq row fails too.
     - note
     - None.
     - fault fast_switch_wrong_phase of signoff/caebuf.toml
   * - N3
     - The 0.1 V rising wake-up overshoots more in the fast mode: 192 mV at ss_cold against 152 mV in the default mode.
     - note
     - None. It is review D2 of the drawn macro in the fast mode, and the stretch rows print the default mode only.
     - Review of the drawn macro, D2
