# Behavioural model

caebuf/model.py describes the buffer in its application (gain -1 through two 100 kohm resistors, a 1 kohm source, 10 pF on OUT) by a few state equations, and solves them in time. Its parameters are fitted at each corner from block benches that run through the same corner header and netlist as the transistor benches, so that the model of the extracted macro is fitted from the extracted macro. The `model` command bench (caebuf/model_bench.py) runs those benches, fits, drives the model with the source that the transistor step bench recorded, and prints the agreement figure and the two long records.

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
| SR+, SR-, tm | benches/slew.sp, which also gives the slew rows: the application with a 1 V step each way (OUT between 0.4 V and 1.4 V) | SR+ and SR- start from half of each step over its own 25-75% time; the three are then fitted by least squares of the model's OUT against the record on an asinh scale about each step's final level (1 mV), from three starts of tm. The fit fails above an rms misfit of 1.0 on that scale, or when a parameter ends on a bound |
| ew, fc, a | benches/noise.sp: the unity-gain follower's input-referred density from 1 Hz to 10 MHz | least squares on log en up to 300 kHz; fails above an rms misfit of 0.1 |

The bench exits with a message and a non-zero status when a deck fails or prints no figure, when a raw file is missing or garbled, and when a fit fails.

## Agreement with the transistors

The figure settle_error_pct compares the model's 0.1% settling time of the 0.5 V step with the transistors' at the same corner, as a magnitude:

    settle_error_pct = 100 * max over the rising and falling steps of |t_model - t_transistor| / t_transistor

A model that settles too fast is as wrong as one that settles too slowly. A signed ratio would let a two-pole model that omits the recovery of the folding branches pass the 15% limit with any error. Both settling times are measured by caebuf/measure.py on the same 12 us record of benches/step.sp, the model's replayed from the transistor run's own source.

The large-signal parameters are fitted against the whole record of the 1 V step, its settling included, so the row tests whether a model fitted at one step height predicts the 0.5 V step. With SR+ and SR- taken from the 25-75% slopes alone and an instant mirror, the model missed the row at tt by a wide margin (24.9%, from the records of one `signoff sim signoff/caebuf.toml model --corner tt` run, Design review, review of the behavioural model, M5).

The bench also runs the judged step at half its height (benches/model/small_step.sp, OUT between 0.775 V and 1.025 V) and prints small_settle_error_pct, defined in the same way. No row judges it. It shows whether the model holds at a height that neither the fit nor the row uses.

## Long records

frame_error_lsb is the worst settling error at the end of a 5 us window over a 1024-sample frame of levels drawn evenly over 0.4 V to 1.4 V at OUT (seed 1), in LSB of a 10-bit ADC with 1 V full scale. Each window starts with a 10 ns source edge. The error is OUT's distance from the model's own rest level for that input, so the static errors of finite gain and offset are not counted. Each window is integrated in full, in chunks of 0.25 us, until ve and the mirror are within 0.1% of their ranges of rest, and the rest of the window is solved by the equations linearised there. The distance from rest is carried apart from the rest level through that linear part, so the figure is the decayed error itself and not the rounding of two levels near 1 V. Its size follows from the slowest closed-loop time constant (about 170 ns at ss_hot), over the 3 to 3.5 us that are left of the window after the slew. The model holds no slower settling mechanism than its poles and its mirror (dielectric absorption or self-heating, for example), so the figure says nothing of those. The model's settling time is compared with the transistors' at two heights that its fit does not use, 0.5 V (the row) and 0.25 V (small_settle_error_pct), and agrees within 6.4% and 12.5% at every corner on the extracted macro (Results). The frame's random steps span 0 to 1 V. A staircase of steps from 0.1 to 1.0 V at the five corners, run in the review of the clamp, agreed within 8.1% except a 0.1 V fall at ff_cold, which the transistors settle in 0.635 us and the model in 0.812 us, 27.9% apart (Design review, C4). Steps smaller than 0.1 V were not compared, so for those the figure rests on the linear part of the model.

noise_uvrms is the output noise of the application integrated from 1 Hz to 100 kHz, with en(f) through the noise gain A/(1 + beta A), the feedback resistor through beta A/(1 + beta A), the input resistor and the 1 kohm source through (1 - beta) A/(1 + beta A), and the 1 kohm reference resistor at INP like en. The resistors' thermal noise is taken at the corner's temperature and at the value that the open-loop deck reads. The res_high_po model gives no flicker noise, so none is added for the resistors.

## Results

The datasheet prints the fitted parameters and the figures at every corner from the last `signoff run signoff/caebuf.toml` (Behavioural model section). That run, on the extracted macro, gave:

| Corner | Rising step, transistors / model (us) | Falling step, transistors / model (us) | settle_error_pct | small_settle_error_pct |
|---|---|---|---|---|
| tt | 1.154 / 1.138 | 1.129 / 1.131 | 1.4 | 3.3 |
| ss_cold | 1.332 / 1.270 | 1.170 / 1.204 | 4.6 | 8.2 |
| ss_hot | 1.405 / 1.395 | 1.400 / 1.399 | 0.7 | 1.8 |
| ff_hot | 1.017 / 1.014 | 1.020 / 1.016 | 0.5 | 2.3 |
| ff_cold | 0.973 / 0.957 | 1.009 / 0.957 | 5.2 | 10.8 |

The row is met at every corner with 5.2% at worst, and the 0.25 V step, which no row judges, agrees within 10.8%. These runs have FAST low, and the model is fitted for that mode only. On the extracted core, with the wires between the blocks as estimated capacitors, the same rows read 0.3 to 3.9% and 1.6 to 7.2%. The wiring of the macro moves the falling step at ff_cold from 0.950 to 1.009 us while the model stays at 0.957 us, so that corner's landing still depends on the parasitics more than the model does. The fitted summing-mirror time constant is 7.9 to 25.0 ns. frame_error_lsb is 1.0e-8 LSB at ss_hot, the corner of the slowest loop, and 1.3e-10 LSB or less elsewhere. noise_uvrms is 68.5 to 84.9 uVrms over the corners. The second pole ends on the top of its range at every corner but ff_hot (p2_bound), where the fitted zero stands for the phase of the poles above the fit.

## Slew recovery of the summing branch

In a falling slew the input pair takes M5's current away, so the summing branch (M5, node A, the floating source MFN and MFP, node B and the bottom mirror M9 and M10) runs dry and M8 stops sinking current from VGN. Without a clamp, A fell about 1.1 V from just under T to the level of B, and B fell from about 0.55 V to between 0.3 and 0.45 V. When ve came back, M5's current first recharged A and B, the mirror sank nothing until they were up, and the output went on falling meanwhile. Where the falling step landed, and whether a bump of a fraction of a millivolt stayed inside the 0.5 mV band, then decided its 0.1% settling time. The landing moved with the parasitics and with the step height. Before the clamp, the falling step settled in 0.685 us on the schematic and 0.923 us on the extracted core at ff_cold, and in 0.921 us and 0.662 us at ff_hot (`signoff sim signoff/caebuf.toml step --corner ff_hot,ff_cold --samples 0`, with and without `--schematic`, at commit d22acdf). A model fitted against the 1 V step could not follow that landing, and the row missed ff_hot and ff_cold by up to 29.8% (attempts 1 to 7).

The clamp XMCA in caebuf_classab is an nfet follower from VDD with its gate on T. In the slew it holds A about 0.8 V under T, the floating source and the summing mirror keep carrying current, and B stays within 50 mV of its rest level. It acts only where T less its threshold stays above B. At ss_cold T rises only to 1.44 V in the slew, A stays 8 mV above B and the clamp does nothing (Design review, C2), and there the row was met without it. No recharge of A is left to decide the landing. At rest A sits within 30 mV of T, far below the follower's threshold of about 0.8 V with the body effect, and the clamp is off. The falling step now settles in 0.950 us on the extracted core and 0.874 us on the schematic at ff_cold, and in 1.017 us and 1.009 us at ff_hot (the same commands at commit 1ea3c89). The cost is the falling slew, 7 to 15% slower (the fitted SR- is 1.00 to 1.39 V/us against 1.08 to 1.64 V/us before), because the clamp's current reaches VGN through the mirror. The worst settling time of the specification stays the rising step at ss_hot (1.392 us), and every other row moves by 1% or less, the most being the power-down current at ff_hot, from 0.492 to 0.497 nA (`signoff run signoff/caebuf.toml`).

With 10 mismatch samples (`signoff sim signoff/caebuf.toml step`, on the netlist with the clamp in the top cell of a copy of the project) the falling step spread over 0.74 to 1.18 us at ff_cold against 0.84 to 1.03 us without the clamp, and over 0.97 to 1.25 us at tt against 0.68 to 1.05 us. In a slow sample A climbs back from the clamp slowly, because M5's current exceeds the floating source's by little. The mismatch row (10 samples at tt) reads 1.230 us against the 4 us limit.

The rising step has no such recovery, because the branch that runs dry in it feeds T, which the class-AB loop holds.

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

Attempt 7 met the row at every corner and is not kept. Its steps have the judged height in the judged circuit, 0.25 V away from the judged levels, and a second review fitted the same model against the judged record itself and found the same parameters within 1.1% and the same figures within 0.4 percentage points (Design review, review of the fixes to the behavioural model, N1). The row then no longer tests the model. The same parameters, run against transistor steps of other heights at the judged levels, missed by up to 40.4% at 0.25 V (ff_cold) and 22.8% at 1 V (ff_hot), so the model of attempt 7 holds at the height it was fitted at and not at the other heights of the frame record (N2). Attempt 4 kept a model that follows the circuit and a large step of another height, and the row stayed unmet at ff_hot and ff_cold with 23.8% and 29.8%.

Attempt 8 changed the circuit instead of the model, because the transistors' falling step itself turned on a sub-millivolt landing (Slew recovery of the summing branch). Each variant below added one device to the top cell of a copy of the project, on the extracted core of commit d22acdf, and ran `signoff sim signoff/caebuf.toml step` and `model` at the five corners with `--samples 0`.

| Variant | Falling step, ff_hot / ff_cold (us) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| none | 0.662 / 0.923 | 5.1 | 4.7 | 1.9 | 23.8 | 29.8 |
| cascoded 0.25 uA sources from VBP into both A and T | 0.929 / 0.803 on the schematic | not run | | | | |
| nfet diode from T to A, W 1 L 0.5 | 1.221 / 1.251 | 7.2 | 2.0 | 4.6 | 7.8 | 6.7 |
| nfet follower from VDD to A with its gate on T, W 1 L 0.5 | 1.025 / 0.902 | 0.6 | 3.8 | 0.3 | 0.7 | 8.1 |

The sources left A falling to B, because the floating source takes more than 0.25 uA whenever A stands above B, and the schematic's falling step moved by less than 0.12 us at ff_hot and ff_cold. The diode from T met the row, but its current came out of the Miller node and reached VGN again through the mirror, which slowed the falling step by 0.2 to 0.6 us. Its large-signal fit also put the mirror time on its lower bound at four corners, which the bench refuses, so its figures were taken with that check lifted in the copy. The follower from VDD takes its current from the supply. It was kept and drawn in caebuf_classab, and the signoff run of the drawn block gives 0.8, 3.9, 0.4, 0.3 and 1.9% (Results). An lvt follower and one at L 0.15 um gave the same spread of the falling step over 10 mismatch samples at tt and ff_cold within 0.05 us, and were not kept, since they bring no gain for another device type or a short channel.

## Planted fault

tests/faults/clamp_drain_open.patch leaves out the via stack that takes the slew-recovery clamp XMCA from the VDD rail of caebuf_classab down to its drain, so the clamp's drain floats and the falling step lands on the summing branch's recharge again (Slew recovery of the summing branch). Its [[fault]] entry in signoff/caebuf.toml names the row spec:model_agreement and rebuilds the layout. In the signoff run of Results the slip moves the row to 19.2% at tt and 19.1% at ff_cold, outside the 15% limit, and to 10.9, 2.6 and 13.9% at ss_cold, ss_hot and ff_hot, against 0.3 to 6.4% without it, and signoff counts the catch. The same open in the core configuration fails its LVS.

Until the macro was drawn, the fault typed the estimated wire load on T in the top cell as 8 pF instead of 8 fF, which moved the row to 32.8 to 40.0% at the five corners. That load left the top cell with the other wire estimates. The slips of the same kind on other nodes, run before the clamp with the large-step bench of attempt 7, gave 28.3 to 32.8% at four corners on VGN, where the large-signal fit failed at ss_cold, and 11.3% at tt on node B, inside the limit.

Before the resizing for the offset, and with the model fitted against a 1 V step, the slips below were tried by editing the simulated netlist of the model bench at tt. The figure at tt was then 2.0% on the schematic and 4.3% on the extracted core without a slip. They change drawn geometry, and the layout scripts place their wiring for the drawn sizes (a nulling resistor at L 2.4 um leaves its ends open), so none of them was made a patch.

| Slip | Netlist | settle_error_pct at tt |
|---|---|---|
| output NMOS drawn with one finger instead of ten | schematic | 21.9 |
| replica of the output PMOS (XD1) ten times too wide | schematic | 20.0 |
| both nulling resistors at L 2.4 um instead of 24 um | extracted core | 17.8 |
| output PMOS drawn with one finger instead of ten | schematic | 14.8 |
| clamp of node B in caebuf_pd 100 times too wide | extracted core | 6.6 |
| both nulling resistors at L 240 um instead of 24 um | extracted core | fit fails (open-loop misfit 0.51), no figure |
