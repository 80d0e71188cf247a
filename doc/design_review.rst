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
     - Level-shifted control: a diode-connected PMOS Md carrying 2 uA places VGP one Vsg below T, and the VABP chain replicates MP, Md and MABP. The schematic holds VDD - V(T) at 0.23 V or more and V(VABP) at 0.24 V or more at the five corners.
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
     - row aol at ff_hot (73.6 dB); Operating points, Headroom
   * - R4
     - Recycling mirrors in strong inversion at long L leave M1b and M2b without drain-source voltage at ss, -40 C, so the K path and the slew current collapse during a step.
     - serious
     - Mirrors near weak inversion at L 0.5 um. The drain-source voltage of M1b and M2b with the inputs at 0.65, 0.9 and 1.15 V is a checked item. At ss_cold it reads 0.081 V for M2b with INN at 1.15 V and INP at 0.9 V, the first instant of a step, and 0.0996 V with both inputs at 1.15 V. Both are listed in signoff/pending. The step at ss_cold still settles in 0.81 us.
     - Operating points, Headroom; rows settle and ugb at ss_cold; pending row op_m2b_ss_cold
   * - R5
     - The phase margin at ff, -40 C was estimated at 57 degrees, because the low capacitor corner raises fu and not the output pole.
     - serious
     - Idle current near 12 uA, the remaining poles kept well above fu, and a nulling resistor of about 11 kohm, above 1/gm_out. The schematic gives 62.9 degrees at ff_hot and 67.9 degrees at ff_cold in the follower loop.
     - rows pm and pm_mismatch; planted fault short_nulling_resistor on row pm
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
     - One circuit fault on the ac bench comes with the circuit. The layout fault and the model fault come with their parts.
     - faults check (short_nulling_resistor); pending rows fault_layout and fault_model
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
     - Not fixed in the first cut. The offset must come down, mainly in the recycling mirrors and the level-shift current sources, which trades against the mirror pole (a trial with twice the mirror and input-pair area and a longer bottom mirror lost 18 degrees of phase margin at tt). The rule is not relaxed.
     - row settle_mismatch, listed in signoff/pending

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
     - Not fixed in the first cut. A cascode on MLK with its gate on VBNC gave -1.1 mV at tt and -0.8 mV at ss, 85 C in a trial on a copy of the circuit. It needs VBNC at the class-AB block, which the block table of the plan does not give it, so it waits for the change of ports to be reviewed.
     - stretch row offset; row settle_mismatch (F1)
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
