# Behavioural model

caebuf/model.py describes the buffer in its application (gain -1 through two 100 kohm resistors, a 1 kohm source, 10 pF on OUT) by a few state equations, and solves them in time. Its parameters are fitted at each corner from block benches that run through the same corner header and netlist as the transistor benches, so that the model of the extracted core is fitted from the extracted core. The `model` command bench (caebuf/model_bench.py) runs those benches, fits, drives the model with the source that the transistor step bench recorded, and prints the agreement figure and the two long records.

## Equations

The open-loop gain in the application's load is

    A(s) = A0 (1 + s/z) / ((1 + s/p1) (1 + s/p2))

with the zero z negative when it lies in the right half-plane. The input offset Vos is a source in series with INP, and the input noise density is

    en(f)^2 = ew^2 (1 + (fc/f)^a)

The large-signal part follows the recycling folded-cascode stage. With s = 1/(1 + exp(-ve/vt)), the two folding branches carry, in volts per second of the Miller node,

    i5 = max(0, J (K s - (1 - s)))       through M5 into the summing mirror
    i6 = max(0, J (K (1 - s) - s))       through M6 into the Miller node

with K = 3, the ratio of the recycling mirrors. Each branch runs dry once |ve| exceeds vt ln K, and their difference saturates at K J, the mean of SR+ and SR-. The factor 1 + d tanh(ve/2vt), with d = (SR+ - SR-)/(SR+ + SR-), sets the rising and falling slews at exactly SR+ and SR- and leaves the transconductance at ve = 0, which GBW = A0 p1 fixes and which gives vt = (K + 1) J / (2 GBW). The summing mirror's output current m follows i5 at a speed proportional to m, as a diode node in weak inversion does. A falling slew empties it, so it returns late, and the Miller node keeps its full falling drive until then. The state equations are

    ve  = VREF + Vos - beta OUT - (1 - beta) vsrc          beta = (R1 + Rs)/(R1 + Rs + R2)
    m'  = (i5 - m) max(m, 0.01 m0) / (m0 tm)              m0 = J (K - 1)/2
    x1' = (1 + d tanh(ve/2vt)) ((m - m0) - (i6 - m0)) - p1 x1
    x2' = p2 (x1 - x2)
    OUT = x2 + (p2/z)(x1 - x2)

x1 and OUT are measured from 0 V, so at rest ve = OUT/A0, and Vos is the offset that moves ve there from the V(INP) - V(INN) that the open-loop deck reads with OUT held at 0.9 V: Vos = 0.9 V/A0 - (V(INP) - V(INN)). With tm = 0 the mirror is instant, the first stage is a plain saturating transconductor and the model is the two-pole model with slew limits. The equations are integrated by LSODA with a relative tolerance of 1e-10, because a second pole far above the loop's bandwidth makes them stiff.

## Parameters and their benches

| Parameter | Bench | Fit |
|---|---|---|
| A0, p1, p2, z | benches/model/openloop.sp: OUT held at 0.9 V by a slow servo, loaded by 10 pF and both application resistors, AC from 1 Hz to 1 GHz | complex least squares on log A up to 1.5 times the unity-gain frequency, p2 kept between the unity-gain frequency and 40 times the fit's last frequency; fails above an rms misfit of 0.1 (about 0.9 dB and 6 deg). When p2 ends on a bound the data do not place it, the bench prints p2_bound = 1, and the fitted zero then stands for the phase that the poles above the fit's range add |
| Vos | the same deck's operating point, V(INP) - V(INN) with OUT at 0.9 V | as above |
| R1 = R2 | the same deck, both resistors in series across 1 V | read directly |
| SR+, SR-, tm | benches/model/slew.sp: the application with a 1 V step each way (OUT between 0.4 V and 1.4 V) | SR+ and SR- start from half of each step over its own 25-75% time; the three are then fitted by least squares of the model's OUT against the record on an asinh scale about each step's final level (1 mV), from three starts of tm. The fit fails above an rms misfit of 1.0 on that scale, or when a parameter ends on a bound |
| ew, fc, a | benches/noise.sp: the unity-gain follower's input-referred density from 1 Hz to 10 MHz | least squares on log en up to 300 kHz; fails above an rms misfit of 0.1 |

The bench exits with a message and a non-zero status when a deck fails or prints no figure, when a raw file is missing or garbled, and when a fit fails.

## Agreement with the transistors

The figure settle_error_pct compares the model's 0.1% settling time of the 0.5 V step with the transistors' at the same corner, as a magnitude:

    settle_error_pct = 100 * max over the rising and falling steps of |t_model - t_transistor| / t_transistor

A model that settles too fast is as wrong as one that settles too slowly. A signed ratio would let a two-pole model that omits the recovery of the folding branches pass the 15% limit with any error. Both settling times are measured by caebuf/measure.py on the same 12 us record of benches/step.sp, the model's replayed from the transistor run's own source.

The large-signal parameters are fitted against the whole record of the 1 V step, its settling included, so the row tests whether a model fitted at one step height predicts the 0.5 V step. With SR+ and SR- taken from the 25-75% slopes alone and an instant mirror, the model missed the row at tt by a wide margin (24.9%, from the records of one `signoff sim signoff/caebuf.toml model --corner tt` run, Design review, review of the behavioural model, M5).

## Long records

frame_error_lsb is the worst settling error at the end of a 5 us window over a 1024-sample frame of levels drawn evenly over 0.4 V to 1.4 V at OUT (seed 1), in LSB of a 10-bit ADC with 1 V full scale. Each window starts with a 10 ns source edge. The error is OUT's distance from the model's own rest level for that input, so the static errors of finite gain and offset are not counted. Each window is integrated in full, in chunks of 0.25 us, until ve and the mirror are within 0.1% of their ranges of rest, and the rest of the window is solved by the equations linearised there. The distance from rest is carried apart from the rest level through that linear part, so the figure is the decayed error itself and not the rounding of two levels near 1 V. Its size follows from the slowest closed-loop time constant (about 170 ns at ss_hot), over the 3 to 3.5 us that are left of the window after the slew. The model holds no slower settling mechanism than its poles and its mirror (dielectric absorption or self-heating, for example), so the figure says nothing of those. The model's settling time at step heights other than the 1 V of its fit is not verified against the transistors. A model fitted on 0.5 V steps missed by up to 40% at 0.25 V (Design review, N2), and the frame's random steps span 0 to 1 V, so the figure describes the model's linear tail rather than a verified settling error at every height.

noise_uvrms is the output noise of the application integrated from 1 Hz to 100 kHz, with en(f) through the noise gain A/(1 + beta A), the feedback resistor through beta A/(1 + beta A), the input resistor and the 1 kohm source through (1 - beta) A/(1 + beta A), and the 1 kohm reference resistor at INP like en. The resistors' thermal noise is taken at the corner's temperature and at the value that the open-loop deck reads. The res_high_po model gives no flicker noise, so none is added for the resistors.

## Results

The datasheet prints the fitted parameters and the figures at every corner from the last `signoff run signoff/caebuf.toml` (Behavioural model section). That run, on the extracted core, gave:

| Corner | Rising step, transistors / model (us) | Falling step, transistors / model (us) | settle_error_pct |
|---|---|---|---|
| tt | 1.144 / 1.107 | 0.936 / 0.984 | 5.1 |
| ss_cold | 1.320 / 1.258 | 1.092 / 1.133 | 4.7 |
| ss_hot | 1.392 / 1.366 | 1.307 / 1.301 | 1.9 |
| ff_hot | 1.008 / 0.973 | 0.662 / 0.820 | 23.8 |
| ff_cold | 0.965 / 0.927 | 0.923 / 0.648 | 29.8 |

The row is met at tt, ss_cold and ss_hot and missed at ff_hot and ff_cold, where the falling step of the transistors is decided by less than a millivolt. The model agrees with the rising step within 4.7% at every corner. frame_error_lsb is 2.3e-9 LSB at ss_hot, the corner of the slowest loop, and 7e-11 LSB or less elsewhere. noise_uvrms is 68.5 to 84.9 uVrms over the corners. The second pole ends on the top of its range at every corner but ff_hot (p2_bound), where the fitted zero stands for the phase of the poles above the fit.

## Why the falling step is hard to predict

The figures of this section come from the circuit before the current-source units, the bottom mirror and the level shift were resized for the offset (Offset and noise, Attempts), at commit 74ce55d. The mechanism is the same in the present circuit.

In a falling slew the input pair takes M5's current away, node A and the summing mirror's diode node B fall from about 1.54 V and 0.53 V to 0.3 V, and M8 stops sinking current from VGN. The output then falls with the whole of M6's current on the Miller node and none of the summing branch's. When ve comes back to within about 10 mV, A and B recover within 50 ns, M8 pulls VGN down by 12 to 17 mV, and the output stops. On the extracted core at ff_hot (0.5 V step) the output error falls from 13 mV to 0.3 mV in 75 ns while ve goes from -8.6 mV to 0. What is left is a bump of 0.36 mV that decays in about 0.25 us. It stays inside the 0.5 mV band, so the transistors settle at 0.60 us. On the schematic at the same corner the recovery starts at ve = -18 mV and leaves about 5 mV, the transistors settle at 0.93 us, and the model meets the row with 3.0% (`signoff sim signoff/caebuf.toml model --corner ff_hot --schematic`). The unity-gain frequency and the second pole of the two netlists differ by 4 to 5%. The settling time of the falling step therefore depends on where the recovery lands to within a fraction of a millivolt, which the parasitic capacitance of the drawn core moves, and which the height of the step moves too: the deeper the branch runs dry, the later and harder it recovers. A model whose large-signal parameters come from one step height therefore mispredicts the falling step at the fast corners at another height (attempts 4 and 7 below). The rising step has no such recovery, because the branch that runs dry in it feeds T, which the class-AB loop holds.

## Attempts

Attempts 1 to 6 were run on the records of the model bench at the five corners on the extracted core of commit 74ce55d, before the resizing for the offset (`signoff sim signoff/caebuf.toml model --corner tt,ss_cold,ss_hot,ff_hot,ff_cold`). Attempts 1, 2, 3, 5 and 6 took the application's resistors at 100 kohm and 27 C, where the bench reads them at each corner. Run that way, the model of attempt 4 gives 14.0% at ff_cold and 49.5% at ff_hot instead of 23.6% and 43.1%, so the fit of the large step is sensitive to such small changes, and the figures of the other attempts carry the same uncertainty. The variant code of attempts 2, 3, 5 and 6 was not kept, and their figures come from one run each on those records.

| Attempt | First stage | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| 1 | tanh transconductor with SR+ and SR- from the 25-75% slopes, open-loop fit to 1.5 times the unity-gain frequency | 20.6 | 21.6 | 7.8 | 73.0 | 11.0 |
| 2 | as 1, with an expansive term (a bump of extra current near a fitted knee of ve) and SR, knee and bump fitted against the whole large-step record | 5.0 | 8.5 | 14.2 | 33.9 | 32.6 |
| 3 | as 1, with a charge drawn from the Miller node at the start of a slew and returned as it ends, fitted against the record | 12.7 | 9.9 | 4.8 | 65.2 | 23.1 |
| 4 | the recycling branches and the summing mirror (the model kept, before the corrections of the Design review, review of the behavioural model, M1 to M4) | 4.3 | 4.8 | 1.2 | 43.1 | 23.6 |
| 5 | as 4, with the recycling mirrors' diode nodes P1 and P2 as lagging states too, fitted against the record | 3.6 | 7.7 | 8.3 | 49.0 | 13.8 |
| 6 | as 4, with SR+, SR- and tm fitted against a 0.5 V step of the unity-gain follower instead | 11.8 | 12.7 | 4.8 | 41.8 | 11.9 |

On the present circuit, with the corrections of the review (M1 to M4), `signoff run signoff/caebuf.toml` gave:

| Attempt | Large-step bench | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| 4 | one 1 V step each way, OUT between 0.4 V and 1.4 V (the bench kept) | 5.1 | 4.7 | 1.9 | 23.8 | 29.8 |
| 7 | four 0.5 V steps over the two halves of the ADC range, OUT between 0.4, 0.9 and 1.4 V | 9.3 | 3.5 | 3.0 | 8.0 | 3.7 |

Attempt 7 met the row at every corner and is not kept. Its steps have the judged height in the judged circuit, 0.25 V away from the judged levels, and a second review fitted the same model against the judged record itself and found the same parameters within 1.1% and the same figures within 0.4 percentage points (Design review, review of the fixes to the behavioural model, N1). The row then no longer tests the model. The same parameters, run against transistor steps of other heights at the judged levels, missed by up to 40.4% at 0.25 V (ff_cold) and 22.8% at 1 V (ff_hot), so the model of attempt 7 holds at the height it was fitted at and not at the other heights of the frame record (N2). Attempt 4 keeps a model that follows the circuit and a large step of another height, and the row stays unmet at ff_hot and ff_cold with 23.8% and 29.8%.

## Planted fault

tests/faults/wire_load_on_t_in_picofarads.patch types the estimated wire load on the Miller node T in the top cell as 8p instead of 8f. Its [[fault]] entry in signoff/caebuf.toml names the row spec:model_agreement. With the slip the transistors' 0.5 V step keeps a slow tail, with a time constant near 0.24 us at tt against the model's 0.09 us (Design review, N3), and caebuf/model_bench.py, run at each corner on a copy of the project with the top cell edited, gives 32.6% at tt, 32.4% at ss_cold, 30.1% at ss_hot, 35.1% at ff_hot and 37.2% at ff_cold. signoff counts no catch while the row misses ff_hot and ff_cold without the slip, so the fault stands in signoff/pending. The same slip on VGN (8 pF) missed by 28.3 to 32.8% at four corners, but its large-signal fit failed at ss_cold, which would stop the bench rather than give a figure; on node B it gave 11.3% at tt, inside the limit. Those two were run with the large-step bench of attempt 7.

Before the resizing for the offset, and with the model fitted against a 1 V step, the slips below were tried by editing the simulated netlist of the model bench at tt. The figure at tt was then 2.0% on the schematic and 4.3% on the extracted core without a slip. They change drawn geometry, and the layout scripts place their wiring for the drawn sizes (a nulling resistor at L 2.4 um leaves its ends open), so none of them was made a patch.

| Slip | Netlist | settle_error_pct at tt |
|---|---|---|
| output NMOS drawn with one finger instead of ten | schematic | 21.9 |
| replica of the output PMOS (XD1) ten times too wide | schematic | 20.0 |
| both nulling resistors at L 2.4 um instead of 24 um | extracted core | 17.8 |
| output PMOS drawn with one finger instead of ten | schematic | 14.8 |
| clamp of node B in caebuf_pd 100 times too wide | extracted core | 6.6 |
| both nulling resistors at L 240 um instead of 24 um | extracted core | fit fails (open-loop misfit 0.51), no figure |
