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
     - Mirrors near weak inversion at L 0.5 um. The drain-source voltage of M1b and M2b with the inputs at 0.65, 0.9 and 1.15 V is a checked item. It reads 0.0996 V for M2b at ss_cold with the inputs at 1.15 V, 0.4 mV short of 0.1 V, and is listed in signoff/pending.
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
