# Caebuf datasheet

Caebuf is a micropower rail-to-rail output buffer hard macro on SKY130 for the readout channel of a sensor chip. It drives the 10 pF sampling capacitor of an ADC in an inverting gain of -1, and it sleeps at leakage between frames when EN is low. The circuit is built from the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po devices.

A recycling folded-cascode input stage with an NMOS pair in four halves and cross-coupled PMOS mirrors of ratio K = 3 drives a common-source class-AB output stage. The output devices are biased through a level-shifted floating class-AB control of the Monticelli type, whose translinear loops set the idle current and hold the idle device at a minimum current when the other drives the load. Two Miller capacitors with nulling resistors, one to the first-stage node T and one to VGN, split the poles. A wide-swing cascode bias block derives every bias from the 1 uA reference current into IREF.

## Block diagram

```
        IREF                          EN
          |                            |
    +-----------+  VBN VBNC     +-------------+
    | bias      |  VBP VBPC     | power-down  |--- clamps on bias, cascode
    | caebuf_   |-------------->| caebuf_pd   |    and gate nodes
    | bias      |               +-------------+
    +-----------+
          |
INP --+-----------+   A, B    +-----------+  VGP  +-------------+
      | RFC stage |---------->| class-AB  |------>| output      |--+-- OUT
INN --+ caebuf_   |  T, VGN   | control   |  VGN  | caebuf_     |  |
      | rfc       |<--------->| caebuf_   |------>| output      |  |
      +-----------+           | classab   |       | Cc, Rz      |<-+
                              +-----------+       +-------------+
```

| Block | Cell | Function |
|---|---|---|
| Bias distribution | caebuf_bias | derives VBN, VBNC, VBP and VBPC from IREF, with cascoded references |
| RFC input stage | caebuf_rfc | input pair in four halves, recycling mirrors, folded cascodes and the summing branch |
| Class-AB control | caebuf_classab | floating class-AB pair, level shift from T to VGP, replica chains for VABP and VABN, slew-recovery clamp of the summing branch |
| Output stage | caebuf_output | common-source output devices, two Miller capacitors with nulling resistors |
| Power-down | caebuf_pd | enable buffer and the clamps of every bias, cascode and gate node |

The top cell `caebuf` only connects the five blocks and carries the estimated loads of the wires between them.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | 0 V |
| INP | input | non-inverting input, held at the 0.9 V reference in the application |
| INN | input | inverting input, the summing node of the feedback resistors |
| OUT | output | drives 10 pF and the feedback path, high-impedance when EN is low |
| EN | input | enable, active high, CMOS levels referred to VDD and VSS |
| IREF | input | 1 uA reference current into the macro, stopped by the system in sleep |

## Operating conditions

| Parameter | Condition |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Reference current into IREF | 1 uA, running before EN rises |
| Load on OUT | 10 pF to VSS, in parallel with the feedback resistor |
| Application | inverting gain of -1 around 0.9 V, input and feedback resistors of 100 kohm each (res_high_po, W 0.69 um, L 211.21 um) |
| Signal source | 1 kohm source resistance, 10 ns edges |
| EN | high (VDD) to enable, low (VSS) to power down |

Every row is judged at the five corners of the specification unless it names its own.

<!-- corner definitions: written by tools/datasheet.py -->
| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_cold | ss | 1.62 | -40 | high |
| ss_hot | ss | 1.62 | 85 | high |
| ff_hot | ff | 1.98 | 85 | low |
| ff_cold | ff | 1.98 | -40 | low |
<!-- end of corner definitions -->

## Operation

With EN high and the reference running, the buffer holds OUT at the inverted input about the 0.9 V reference. The input common mode stays at the reference, so the input stage sees a fixed level. The open-loop gain row covers outputs from 0.15 V to VDD - 0.15 V.

When EN is low, the enable buffer in caebuf_pd clamps VBN, VBNC, VABN, VGN and B to VSS and VBP, VBPC, VABP, T and VGP to VDD. Every clamp goes to the rail that turns its devices off, so both output devices are off and OUT is high-impedance. IREF is clamped through VBN, and a reference that is left running flows to VSS rather than through VDD. The power-down current is specified with the reference stopped, counting only the VDD pin.

The wake-up time runs from the rising edge of EN until OUT stays within 0.1% of its final step. It assumes that the system starts the reference current before EN rises.

## Electrical characteristics

The source column says which netlist each figure comes from. The extracted core is the macro with caebuf_bias, caebuf_rfc, caebuf_classab and caebuf_output simulated from the netlists that Magic extracts from their layout (capacitance only), the wires between them as estimated loads, and caebuf_pd from its schematic. Model rows come from the Python model with its parameters fitted from block benches of the extracted core at the same corner. The specification names the schematic for the quiescent current, the offset and the noise. These rows are given on the extracted core like the others, and the open items below quote the schematic figures of the offset and the noise beside the extracted ones.

<!-- characteristics: written by tools/datasheet.py -->
Worst figure of each row of the specification over its corners and samples, from `signoff run signoff/caebuf.toml` of 2026-12-25 14:26 UTC, on the extracted core (caebuf_bias, caebuf_classab, caebuf_output, caebuf_rfc extracted by Magic, caebuf_pd from its schematic).

| Row | Limit | Worst | Unit | Where | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| Unity-gain bandwidth into 10 pF | at least 1 | 1.612 | MHz | ss_hot | extracted core | `signoff run signoff/caebuf.toml`, 2026-12-25 14:26 UTC | met |
| Phase margin into 10 pF | at least 55 | 69.90 | deg | ff_hot | extracted core | `signoff run signoff/caebuf.toml`, 2026-12-25 14:26 UTC | met |
| Settling to 0.1% of a 0.5 V step, gain -1, typical corner | at most 4 | 1.143 | us | tt | extracted core | `signoff run signoff/caebuf.toml`, 2026-12-25 14:26 UTC | met |
| Settling to 0.1% of a 0.5 V step, gain -1 | at most 4 | 1.392 | us | ss_hot | extracted core | `signoff run signoff/caebuf.toml`, 2026-12-25 14:26 UTC | met |
| Open-loop gain, outputs 0.15 V to VDD - 0.15 V, 100 kohm to mid-rail | at least 70 | 88.63 | dB | ss_hot | extracted core | `signoff run signoff/caebuf.toml`, 2026-12-25 14:26 UTC | met |
| Wake-up from EN to 0.1% settling | at most 10 | 2.348 | us | ff_cold | extracted core | `signoff run signoff/caebuf.toml`, 2026-12-25 14:26 UTC | met |
| Power-down supply current, EN low, reference stopped | at most 300 | 0.4973 | nA | ff_hot | extracted core | `signoff run signoff/caebuf.toml`, 2026-12-25 14:26 UTC | met |
| Quiescent supply current | at most 40 | 27.71 | uA | tt | extracted core | `signoff run signoff/caebuf.toml`, 2026-12-25 14:26 UTC | met |
| Model against transistors, 0.1% settling time of the 0.5 V step | at most 15 | 3.907 | % | ss_cold | model fitted from the extracted core | `signoff run signoff/caebuf.toml`, 2026-12-25 14:26 UTC | met |
| Settling to 0.1% of a 0.5 V step, every mismatch sample | at most 4 | 1.230 | us | tt sample 10 | extracted core | `signoff run signoff/caebuf.toml`, 2026-12-25 14:26 UTC | met |
| Phase margin into 10 pF, every mismatch sample | at least 55 | 72.22 | deg | tt sample 9 | extracted core | `signoff run signoff/caebuf.toml`, 2026-12-25 14:26 UTC | met |
| Quiescent supply current, every mismatch sample | at most 40 | 28.99 | uA | tt sample 2 | extracted core | `signoff run signoff/caebuf.toml`, 2026-12-25 14:26 UTC | met |
| Input offset sigma, untrimmed | at most 3 | 2.218 | mV | tt, sigma of 30 samples | extracted core | `signoff run signoff/caebuf.toml`, 2026-12-25 14:26 UTC | met (stretch) |
| Input-referred noise at 10 kHz | at most 80 | 130.2 | nV/rtHz | tt | extracted core | `signoff run signoff/caebuf.toml`, 2026-12-25 14:26 UTC | missed (stretch) |
| Model: settling error at the end of a 5 us window over a frame, 10-bit LSB | none | 8.224e-09 | LSB | ss_hot | model fitted from the extracted core | `signoff run signoff/caebuf.toml`, 2026-12-25 14:26 UTC | no limit (stretch) |
| Model: output noise integrated over the ADC band | none | 84.93 | uVrms | ss_hot | model fitted from the extracted core | `signoff run signoff/caebuf.toml`, 2026-12-25 14:26 UTC | no limit (stretch) |
<!-- end of characteristics -->

### Figures at each corner

<!-- corners: written by tools/datasheet.py -->
Figures of the rows that are judged at every corner, from `signoff run signoff/caebuf.toml` of 2026-12-25 14:26 UTC, on the extracted core (caebuf_bias, caebuf_classab, caebuf_output, caebuf_rfc extracted by Magic, caebuf_pd from its schematic). The model rows come from the model fitted at each corner.

| Row | Unit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| Unity-gain bandwidth into 10 pF | MHz | 2.000 | 2.030 | 1.612 | 2.000 | 2.461 |
| Phase margin into 10 pF | deg | 77.62 | 86.75 | 77.30 | 69.90 | 78.39 |
| Settling to 0.1% of a 0.5 V step, gain -1 | us | 1.143 | 1.319 | 1.392 | 1.017 | 0.9642 |
| Open-loop gain, outputs 0.15 V to VDD - 0.15 V, 100 kohm to mid-rail | dB | 97.15 | 97.96 | 88.63 | 97.80 | 102.7 |
| Wake-up from EN to 0.1% settling | us | 2.143 | 1.924 | 1.897 | 2.106 | 2.348 |
| Model against transistors, 0.1% settling time of the 0.5 V step | % | 0.7555 | 3.907 | 0.3696 | 0.3342 | 1.926 |
| Model: settling error at the end of a 5 us window over a frame, 10-bit LSB | LSB | 8.044e-12 | 1.227e-10 | 8.224e-09 | 7.908e-14 | 5.566e-15 |
| Model: output noise integrated over the ADC band | uVrms | 76.58 | 69.37 | 84.93 | 83.89 | 68.51 |
<!-- end of corners -->

### Open items

Every row that is not met, and every part of the macro that is not finished, stands in signoff/pending with its reason. The list is copied here as it stands.

<!-- pending: written by tools/datasheet.py -->
| Item | Reason |
|---|---|
| `noise` | stretch row, printed by signoff and gating nothing: best 130.3 nV/rtHz at 10 kHz at tt on the extracted core against 80 nV/rtHz (130.2 nV/rtHz on the schematic, 183.4 nV/rtHz before the attempts); three attempts are recorded in Offset and noise, section Attempts; out of reach because the flicker noise of the input halves alone is 102 nV/rtHz and only their gate area, which sets the INN capacitance, lowers it |
<!-- end of pending -->

## Mismatch

The sign-off run holds the settling, phase margin and supply current rows over 10 mismatch samples at tt. The phase margin and the supply current are also swept over more samples at every corner, outside the sign-off run.

<!-- mismatch: written by tools/datasheet.py -->
Copied from [Mismatch over corners](mismatch.md), which `make mismatch` writes. ngspice 45 ran the ac and iq benches of signoff/caebuf.toml through `signoff sim` with 30 fixed-seed mismatch samples at each of the five corners, on the extracted netlists of caebuf_bias, caebuf_classab, caebuf_output, caebuf_rfc and the schematic of every block not drawn.

| Corner | PM nominal (deg) | PM worst (deg) | PM mean (deg) | PM sigma (deg) | Samples under 60 deg | Samples under 55 deg | Iq nominal (uA) | Iq least (uA) | Iq greatest (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 77.6 | 72.2 | 78.4 | 2.22 | 0 | 0 | 27.7 | 24.1 | 30.7 |
| ss_cold | 86.7 | 78.8 | 86.7 | 2.90 | 0 | 0 | 28.0 | 23.2 | 31.9 |
| ss_hot | 77.3 | 71.8 | 78.1 | 2.28 | 0 | 0 | 25.7 | 23.1 | 27.9 |
| ff_hot | 69.9 | 64.7 | 70.7 | 2.19 | 0 | 0 | 28.0 | 24.9 | 30.5 |
| ff_cold | 78.4 | 67.1 | 78.8 | 3.38 | 0 | 0 | 32.1 | 26.1 | 37.2 |
<!-- end of mismatch -->

## Corner crossings

The crossings are combinations of the specification's ranges that the five corners do not cover. They are run outside the sign-off run.

<!-- crossings: written by tools/datasheet.py -->
Copied from [Corner crossings](crossings.md), which `make crossings` writes. ngspice 45 ran each block's shortest bench once through `signoff sim` at every crossing below, without mismatch, on the extracted netlists of caebuf_bias, caebuf_classab, caebuf_output, caebuf_rfc and the schematic of every block not drawn. The ac and sleep benches are those of signoff/caebuf.toml (whole macro), the others those of signoff/caebuf_core.toml (one block each).

| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| sf_cold | sf | 1.62 | -40 | high |
| sf_cold_fastrc | sf | 1.62 | -40 | low |
| fs_cold | fs | 1.62 | -40 | high |
| fs_cold_fastrc | fs | 1.62 | -40 | low |
| ss_hot_highvdd | ss | 1.98 | 85 | low |
| ff_cold_lowvdd | ff | 1.62 | -40 | high |
| ff_hot_lowvdd | ff | 1.62 | 85 | high |

Every one of the 84 row judgements meets its limit. The figures of each bench at each crossing are in [Corner crossings](crossings.md), section Figures.
<!-- end of crossings -->

## Behavioural model

The model in caebuf/model.py describes the buffer by its open-loop gain, two poles and a zero, the two folding branches of the recycling input stage with their rising and falling slew limits and the late return of the summing mirror after a falling slew, the input offset, and an input noise density with white and flicker parts. The `model` command bench fits these parameters at each corner from block benches run through the same corner header and netlist as the transistor benches. It then drives the model with the input of the transistor step bench and compares the 0.1% settling times of both steps, which gives the agreement row. The same fitted model runs the long records, which are too long for the transistors: the settling error at the end of a 5 us window over a frame of seeded random levels, in LSB of a 10-bit ADC with 1 V full scale, and the output noise of the application integrated over the ADC band. The equations, the fit and the definitions of these figures are given in [Behavioural model](model.md).

<!-- model: written by tools/datasheet.py -->
Parameters fitted by the model bench of `signoff run signoff/caebuf.toml` of 2026-12-25 14:26 UTC at each corner, from block benches on the extracted core (caebuf_bias, caebuf_classab, caebuf_output, caebuf_rfc extracted by Magic, caebuf_pd from its schematic), and the figures of the model run with them.

| Parameter | Unit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| Open-loop gain A0 | dB | 104.0 | 103.5 | 95.97 | 103.7 | 108.6 |
| Gain-bandwidth product | MHz | 1.913 | 1.864 | 1.551 | 1.967 | 2.341 |
| Second pole p2 (bound: not placed by the data, at the top of its range) | MHz | 119.7 (bound) | 134.3 (bound) | 106.7 (bound) | 11.84 | 150.7 (bound) |
| Zero, as fitted | MHz | -10.18 | -43.45 | -7.894 | -11.44 | -13.13 |
| Slew rate SR+ | V/us | 1.316 | 1.048 | 1.227 | 1.563 | 1.353 |
| Slew rate SR- | V/us | 1.185 | 1.002 | 1.152 | 1.395 | 1.155 |
| Summing mirror time constant | ns | 14.37 | 23.60 | 8.667 | 10.03 | 14.11 |
| V(INP) - V(INN) with OUT held at 0.9 V | mV | -0.01188 | -0.02556 | -0.01549 | -0.006180 | -0.01396 |
| White input noise density | nV/rtHz | 45.36 | 36.10 | 54.87 | 54.31 | 35.69 |
| Flicker noise corner | kHz | 94.62 | 134.0 | 73.42 | 74.51 | 136.0 |
| Flicker noise slope |  | 0.8741 | 0.8722 | 0.8753 | 0.8755 | 0.8724 |
| 0.1% settling of the rising step, model | us | 1.134 | 1.268 | 1.387 | 1.009 | 0.9596 |
| 0.1% settling of the falling step, model | us | 1.131 | 1.209 | 1.390 | 1.014 | 0.9680 |
| 0.1% settling of the rising step, transistors | us | 1.143 | 1.319 | 1.392 | 1.007 | 0.9642 |
| 0.1% settling of the falling step, transistors | us | 1.127 | 1.182 | 1.389 | 1.017 | 0.9498 |
| Settling-time error of the model | % | 0.7555 | 3.907 | 0.3696 | 0.3342 | 1.926 |
| Settling-time error of the model, 0.25 V step | % | 2.379 | 7.205 | 1.613 | 2.354 | 4.717 |
| Worst frame settling error, 10-bit LSB | LSB | 8.044e-12 | 1.227e-10 | 8.224e-09 | 7.908e-14 | 5.566e-15 |
| Output noise over the ADC band | uVrms | 76.58 | 69.37 | 84.93 | 83.89 | 68.51 |
<!-- end of model -->

## Drawn blocks

The four core blocks are drawn in Magic Tcl from the kit's device generators, and each is checked by DRC and LVS and simulated alone by a bench of its own. In caebuf_rfc the input halves and the recycling mirrors form common-centroid arrays with dummies and guard rings.

<!-- blocks: written by tools/datasheet.py -->
Rows of each drawn block simulated alone, loaded by its next stage, on the netlist that Magic extracts from its layout, from `signoff run signoff/caebuf_core.toml` of 2026-12-25 14:20 UTC. The limits are the project's own (Hand calculations, Design values of the block benches).

| Block | Row | Limit | Unit | tt | ss_cold | ff_hot | ff_cold_lowvdd | Status |
|---|---|---|---|---|---|---|---|---|
| caebuf_bias | cascoded nmos unit current | 0.9 to 1.1 | uA | 1.001 | 1.012 | 0.9932 | 0.9895 | met |
| caebuf_bias | cascoded pmos unit current | 0.9 to 1.1 | uA | 1.000 | 1.001 | 0.9996 | 0.9966 | met |
| caebuf_rfc | transconductance into the summing node | at least 40 | uS | 78.08 | 84.03 | 71.78 | 84.11 | met |
| caebuf_rfc | slew current into the summing node | at least 6 | uA | 9.008 | 8.163 | 9.447 | 8.195 | met |
| caebuf_classab | VABP above its nmos sink | at least 0.1 | V | 0.4594 | 0.2344 | 0.6556 | 0.1404 | met |
| caebuf_classab | output idle current set by the translinear loops | 8 to 22 | uA | 12.22 | 10.66 | 13.35 | 10.55 | met |
| caebuf_classab | VDD - V(T) above the fold source and its cascode | at least 0.2 | V | 0.3340 | 0.2501 | 0.4262 | 0.3555 | met |
| caebuf_output | Miller capacitance from T | 2.5 to 3.8 | pF | 3.176 | 3.549 | 2.824 | 3.549 | met |
| caebuf_output | nulling resistance from T | 8 to 15 | kohm | 11.82 | 12.87 | 10.57 | 13.29 | met |
<!-- end of blocks -->

### Area

caebuf_pd is not drawn, so it has no area, and the total covers the drawn cells only, without the wiring between them.

<!-- area: written by tools/datasheet.py -->
Area of each drawn cell as the lvs check measures it, with the DRC and LVS results, from `signoff run signoff/caebuf_core.toml` of 2026-12-25 14:20 UTC.

| Cell | Area (um^2) | DRC | LVS |
|---|---|---|---|
| caebuf_bias | 1527 | pass | pass |
| caebuf_rfc | 1450 | pass | pass |
| caebuf_classab | 1278 | pass | pass |
| caebuf_output | 4961 | pass | pass |
| Total of the drawn cells | 9216 |  |  |
<!-- end of area -->

![The four drawn cells, from the built GDS](layout.png)

The cells are shown from left to right as caebuf_rfc, caebuf_classab, caebuf_bias and caebuf_output. `make doc/layout.png` draws them from the GDS that `make layout` builds.

## Plots

`make plots` draws these from `signoff sim` runs of the benches of signoff/caebuf.toml at the five corners (the noise plot at tt only, the model plot at tt and ff_hot). Each plot names its command and its netlist at its foot.

![Loop gain of the unity-gain follower into 10 pF](plots/loop_gain.png)

![Inverting step of 0.5 V, gain -1 into 10 pF](plots/step.png)

![Wake-up from EN, output moving from 0.65 V to 1.15 V](plots/wake.png)

![Open-loop gain against output level, 100 kohm to VDD/2](plots/aol.png)

![Input-referred noise density of the follower at 0.9 V](plots/noise.png)

![Model against transistors, 0.5 V step at tt and ff_hot, distance from the final level on a log scale](plots/model.png)

## What was not run

- No top-level assembly is drawn. The wires between the four drawn blocks are estimated capacitive loads in the top cell, not extracted, and the macro has no DRC or LVS as a whole.
- caebuf_pd is simulated from its schematic. It has no layout, DRC, LVS or area.
- The extraction of the drawn cells is capacitance only, without wire resistance.
- signoff runs no antenna check and no density check on the drawn cells.
- The block benches of caebuf_core run without mismatch.
- ngspice has no periodic noise analysis, and its devices are silent in transient. The noise row is a small-signal .noise figure of the follower, and the output noise over the ADC band is integrated from the model's fitted density. No noise is simulated in a transient of the transistors.
- The long records (the frame of settling windows and the noise over the ADC band) run in the model only.
- The model's settling time is compared with the transistors' at the 0.5 V step of the row and at a 0.25 V step, which the model bench prints. A staircase of 0.1 to 1.0 V steps was compared once, in the review of the slew-recovery clamp, and a 0.1 V fall at ff_cold settled 27.9% apart. Steps smaller than 0.1 V are not compared.
- The EN threshold and the voltage at IREF are not characterised. The benches drive EN from rail to rail with a 10 ns edge through 1 kohm.
- Wake-up is simulated only with the reference current already running when EN rises.

## Logic

Caebuf contains no synthesised logic. The enable buffer is two static inverters of kit transistors inside caebuf_pd, simulated with the rest of the macro in every bench, so no Icarus testbench and no OpenROAD flow applies to the macro.
