# Caebuf datasheet

Caebuf is a micropower rail-to-rail output buffer hard macro on SKY130 for the readout channel of a sensor chip. It drives the 10 pF sampling capacitor of an ADC in an inverting gain of -1, and it sleeps at leakage between frames when EN is low. The circuit is built from the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po devices.

A recycling folded-cascode input stage with an NMOS pair in four halves and cross-coupled PMOS mirrors of ratio K = 3 drives a common-source class-AB output stage. The output devices are biased through a level-shifted floating class-AB control of the Monticelli type, whose translinear loops set the idle current and hold the idle device at a minimum current when the other drives the load. Two Miller capacitors with nulling resistors, one to the first-stage node T and one to VGN, split the poles. A wide-swing cascode bias block derives every bias from the 1 uA reference current into IREF.

## Block diagram

```
        IREF  FAST                    EN
          |    |                       |
    +-----------+  VBN VBNC     +-------------+
    | bias      |  VBP VBPC     | power-down  |--- clamps on bias, cascode
    | caebuf_   |-------------->| caebuf_pd   |    and gate nodes
    | bias      |               +-------------+
    +-----------+
          |                          FAST: shorts half of each Rz
INP --+-----------+   A, B    +-----------+  VGP  +-------------+
      | RFC stage |---------->| class-AB  |------>| output      |--+-- OUT
INN --+ caebuf_   |  T, VGN   | control   |  VGN  | caebuf_     |  |
      | rfc       |<--------->| caebuf_   |------>| output      |  |
      +-----------+           | classab   |       | Cc, Rz      |<-+
                              +-----------+       +-------------+
```

| Block | Cell | Function |
|---|---|---|
| Bias distribution | caebuf_bias | derives VBN, VBNC, VBP and VBPC from IREF, with cascoded references, and switches the reference and the cascode-gate diodes for the fast mode |
| RFC input stage | caebuf_rfc | input pair in four halves, recycling mirrors, folded cascodes and the summing branch |
| Class-AB control | caebuf_classab | floating class-AB pair, level shift from T to VGP, replica chains for VABP and VABN, slew-recovery clamp of the summing branch |
| Output stage | caebuf_output | common-source output devices, two Miller capacitors with nulling resistors, half of each shorted in the fast mode |
| Power-down | caebuf_pd | enable buffer, bias-ready detector and the clamps of every bias, cascode and gate node |

The top cell `caebuf` places the five blocks and wires them, and its layout is the macro that an integrator places.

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
| FAST | input | fast mode, active high, CMOS levels referred to VDD and VSS; every bias current doubles |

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
| FAST | low (VSS) for the default mode, high (VDD) for the fast mode, held at a rail |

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

When EN rises, the clamps let go in two groups. The bias clamps and the clamp on VGP let go at once, and VBN, VBPC, VBNC and VBP come up in that order, VBP last, about 0.5 us after the edge at tt (inner nodes saved in a copy of the tt run of the wake bench, extracted blocks). VGP meanwhile falls to one Md drop under T, which is still held, so the output PMOS stays off. The clamps on VABP, VABN, T, VGN and B hold until a detector in caebuf_pd finds VBP established, which is when one finger of the PMOS unit on VBP outweighs two fingers of the NMOS unit in series on VBN, and then let go together. The class-AB control therefore starts from its own bias rather than from a replica chain that is half awake, which had turned MN on first and pulled OUT down at every wake-up by up to 196 mV (wake bench at ff_hot before the change, extracted blocks). The detector draws about 0.26 uA while the macro is enabled (DC runs of the bias with the detector's two devices at the five corners, schematic) and nothing in sleep.

When the held clamps let go, OUT is pushed up for about 0.2 us whichever way it is heading, because MP conducts before MN (VGP starts one Md drop under T, while VGN climbs from VSS) and the two Miller capacitors carry a net charge onto OUT while it is still high-impedance. A wake-up that moves OUT up therefore moves it little the wrong way but can overshoot, and one that moves OUT down moves it further the wrong way. For the 0.5 V wake-up of the wake row the wrong way is up to 35 mV rising and 85 mV falling (ss_cold), and a 0.1 V wake-up overshoots by up to 153 mV rising or moves up to 124 mV the wrong way falling (ss_cold), all from `signoff run signoff/caebuf.toml` on the extracted macro. The tables below give every corner. A sampling ADC on OUT must therefore wait for the wake-up time before it samples.

Any low level on EN powers the macro down. VBN is clamped within 20 ns, so even a short low pulse on EN makes the next rise a full wake-up, with OUT high-impedance meanwhile (a 20 ns pulse at tt in a scratch deck of the wake bench on the extracted macro, Design review, D5).

The wake-up time runs from the rising edge of EN until OUT stays within 0.1% of its final step. It assumes that the system starts the reference current before EN rises.

### Fast mode

With FAST high, the second finger of the reference diode in caebuf_bias has its gate switched from VBN to VSS, so the first finger carries the 1 uA of IREF alone and every current source of the macro runs at 2 uA per unit. The input transconductance, the slew current, the output idle current and the supply current double, and the unity-gain bandwidth and the output pole nearly double with them. Parallel parts switched into the cascode-gate diodes XMR5, XMR7 and its copy XMR4 hold the cascode gates near their default levels, and a switch in caebuf_output shorts one half of each nulling resistor so that the compensation zero follows the output pole. The switches act on gates and on the resistors only, so none of them carries a bias current.

FAST may change while the macro holds a level. OUT then moves by some 15 to 20 mV and returns to within 0.5 mV of its level in under 1 us (mode-change rows below). The held level moves by the difference of the two modes' offsets, doubled by the noise gain of the application. With EN low the clamps hold in either mode and the sleep current does not depend on FAST. The input buffers of FAST, one in caebuf_bias and one in caebuf_output, are Schmitt triggers, so a slow edge switches the macro cleanly once, at a rising threshold near 0.6 VDD and a falling threshold near 0.3 to 0.4 VDD (Characterisation). Near a threshold each buffer draws shoot-through of up to some tens of uA at the fast corners, with EN low as well (DC sweeps of FAST on one buffer alone, schematic, and slow ramps on its extracted layout, scratch decks), so FAST must stay at a rail except while it switches.

The rows of the specification and the model apply to the default mode, FAST low. The model is fitted from block benches with FAST low only, and its rows say nothing of the fast mode. The rows of the fast mode carry limits of the project's own and are listed with the others below.

## Electrical characteristics

The source column says which netlist each figure comes from. The extracted macro is the flattened netlist that Magic extracts from the layout of the whole macro (capacitance only), with the five blocks and the wiring between them. Model rows come from the Python model with its parameters fitted from block benches of the extracted macro at the same corner. The specification names the schematic for the quiescent current, the offset and the noise. These rows are given on the extracted macro like the others, and the open items below quote the schematic figure of the noise beside the extracted one. The wake-up excursion rows of the 0.5 V rise have limits of the project's own, marked own, and the falling and 0.1 V wake-ups are printed without a limit.

<!-- characteristics: written by tools/datasheet.py -->
Worst figure of each row of the specification over its corners and samples, from `signoff run signoff/caebuf.toml` of 2026-12-25 20:01 UTC, on the extracted macro (the flattened netlist that Magic extracts from the layout of the whole macro, capacitance only).

| Row | Limit | Worst | Unit | Where | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| Unity-gain bandwidth into 10 pF | at least 1 | 1.623 | MHz | ss_hot | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Phase margin into 10 pF | at least 55 | 70.33 | deg | ff_hot | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Settling to 0.1% of a 0.5 V step, gain -1, typical corner | at most 4 | 1.154 | us | tt | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Settling to 0.1% of a 0.5 V step, gain -1 | at most 4 | 1.405 | us | ss_hot | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Open-loop gain, outputs 0.15 V to VDD - 0.15 V, 100 kohm to mid-rail | at least 70 | 88.63 | dB | ss_hot | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Wake-up from EN to 0.1% settling | at most 10 | 2.392 | us | ss_cold | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Power-down supply current, EN low, reference stopped | at most 300 | 0.5734 | nA | ff_hot | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Quiescent supply current | at most 40 | 28.00 | uA | tt | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Model against transistors, 0.1% settling time of the 0.5 V step | at most 15 | 5.165 | % | ff_cold | model fitted from the extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Settling to 0.1% of a 0.5 V step, every mismatch sample | at most 4 | 1.256 | us | tt sample 5 | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Phase margin into 10 pF, every mismatch sample | at least 55 | 74.63 | deg | tt sample 8 | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Quiescent supply current, every mismatch sample | at most 40 | 29.67 | uA | tt sample 9 | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Input offset sigma, untrimmed | at most 3 | 2.250 | mV | tt, sigma of 30 samples | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met (stretch) |
| Input-referred noise at 10 kHz | at most 80 | 130.2 | nV/rtHz | tt | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | missed (stretch) |
| Model: settling error at the end of a 5 us window over a frame, 10-bit LSB | none | 1.008e-08 | LSB | ss_hot | model fitted from the extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | no limit (stretch) |
| Model: output noise integrated over the ADC band | none | 84.93 | uVrms | ss_hot | model fitted from the extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | no limit (stretch) |
| Wake-up, largest move of OUT away from its final level, output rising 0.5 V | at most 50 (own) | 34.96 | mV | ss_cold | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Wake-up, overshoot of OUT past its final level, output rising 0.5 V | at most 50 (own) | 2.114e-05 | mV | ss_cold | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Wake-up, largest move of OUT away from its final level, output falling 0.5 V | none | 83.71 | mV | ss_cold vstart=1.15 | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | no limit (stretch) |
| Wake-up, overshoot of OUT past its final level, output falling 0.5 V | none | 1.112 | mV | ff_cold vstart=1.15 | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | no limit (stretch) |
| Wake-up, largest move of OUT away from its final level, output moving 0.1 V | none | 123.5 | mV | ss_cold vstart=0.95 | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | no limit (stretch) |
| Wake-up, overshoot of OUT past its final level, output moving 0.1 V | none | 153.5 | mV | ss_cold vstart=0.85 | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | no limit (stretch) |
| Fast mode, unity-gain bandwidth into 10 pF | at least 2.5 (own) | 3.098 | MHz | ss_hot fast=1 | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Fast mode, phase margin into 10 pF | at least 55 (own) | 68.28 | deg | ff_hot fast=1 | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Fast mode, phase margin into 10 pF, every mismatch sample | at least 55 (own) | 73.73 | deg | tt fast=1 sample 8 | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Fast mode, settling to 0.1% of a 0.5 V step, gain -1 | at most 0.8 (own) | 0.6923 | us | ss_hot fast=1 | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Fast mode, open-loop gain, outputs 0.15 V to VDD - 0.15 V, 100 kohm to mid-rail | at least 70 (own) | 85.32 | dB | ss_hot fast=1 | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Fast mode, wake-up from EN to 0.1% settling | at most 10 (own) | 1.391 | us | ss_cold fast=1 | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Fast mode, quiescent supply current | at most 60 (own) | 54.40 | uA | tt fast=1 | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Mode change, settling to 0.5 mV of the held level after FAST rises or falls | at most 2 (own) | 0.8366 | us | ss_hot | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Mode change with 10 us edges, largest move of OUT from the level held before the edge | at most 40 (own) | 21.59 | mV | ff_hot edge=1e-05 | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
| Mode change, largest move of OUT from the level held before the edge | none | 19.78 | mV | ss_hot | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | no limit (stretch) |
| Mode change, held level in the fast mode less that in the default mode | none | 0.02734 | mV | ss_cold | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | no limit (stretch) |
| Mode change, held level in the fast mode less that in the default mode, sigma over mismatch | none | 0.1656 | mV | tt, sigma of 10 samples | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | no limit (stretch) |
| Power-down supply current with FAST high, EN low, reference stopped | at most 300 (own) | 0.5789 | nA | ff_hot fast=1 | extracted macro | `signoff run signoff/caebuf.toml`, 2026-12-25 20:01 UTC | met |
<!-- end of characteristics -->

### Figures at each corner

<!-- corners: written by tools/datasheet.py -->
Figures of the rows that are judged at every corner, from `signoff run signoff/caebuf.toml` of 2026-12-25 20:01 UTC, on the extracted macro (the flattened netlist that Magic extracts from the layout of the whole macro, capacitance only). The model rows come from the model fitted at each corner.

| Row | Unit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| Unity-gain bandwidth into 10 pF | MHz | 2.016 | 2.057 | 1.623 | 2.008 | 2.478 |
| Phase margin into 10 pF | deg | 78.21 | 87.45 | 78.00 | 70.33 | 78.63 |
| Settling to 0.1% of a 0.5 V step, gain -1 | us | 1.154 | 1.332 | 1.405 | 1.020 | 1.009 |
| Open-loop gain, outputs 0.15 V to VDD - 0.15 V, 100 kohm to mid-rail | dB | 97.15 | 97.96 | 88.63 | 97.79 | 102.7 |
| Wake-up from EN to 0.1% settling | us | 2.213 | 2.392 | 2.367 | 2.037 | 2.137 |
| Model against transistors, 0.1% settling time of the 0.5 V step | % | 1.414 | 4.640 | 0.7106 | 0.4556 | 5.165 |
| Model: settling error at the end of a 5 us window over a frame, 10-bit LSB | LSB | 8.606e-12 | 1.266e-10 | 1.008e-08 | 9.569e-14 | 3.525e-15 |
| Model: output noise integrated over the ADC band | uVrms | 76.58 | 69.37 | 84.93 | 83.89 | 68.51 |
| Wake-up, largest move of OUT away from its final level, output rising 0.5 V | mV | 28.48 | 34.96 | 33.30 | 22.10 | 23.78 |
| Wake-up, overshoot of OUT past its final level, output rising 0.5 V | mV | 1.877e-05 | 2.114e-05 | 4.301e-06 | 7.805e-07 | 1.955e-05 |
| Wake-up, largest move of OUT away from its final level, output falling 0.5 V | mV | 51.89 | 83.71 | 53.70 | 33.87 | 47.67 |
| Wake-up, overshoot of OUT past its final level, output falling 0.5 V | mV | 1.133e-05 | 4.747e-06 | 1.826e-05 | 4.844e-07 | 1.112 |
| Wake-up, largest move of OUT away from its final level, output moving 0.1 V | mV | 63.26 | 123.5 | 65.23 | 19.72 | 60.13 |
| Wake-up, overshoot of OUT past its final level, output moving 0.1 V | mV | 1.965e-05 | 2.001e-05 | 1.597e-05 | 0.0001868 | 1.039 |
| Fast mode, unity-gain bandwidth into 10 pF | MHz | 3.810 | 3.984 | 3.098 | 3.797 | 4.650 |
| Fast mode, phase margin into 10 pF | deg | 76.82 | 88.66 | 77.29 | 68.28 | 76.98 |
| Fast mode, settling to 0.1% of a 0.5 V step, gain -1 | us | 0.5632 | 0.6831 | 0.6923 | 0.4676 | 0.5143 |
| Fast mode, open-loop gain, outputs 0.15 V to VDD - 0.15 V, 100 kohm to mid-rail | dB | 97.39 | 97.44 | 85.32 | 98.44 | 103.0 |
| Fast mode, wake-up from EN to 0.1% settling | us | 1.326 | 1.391 | 1.327 | 1.215 | 1.326 |
| Mode change, settling to 0.5 mV of the held level after FAST rises or falls | us | 0.6669 | 0.6824 | 0.8366 | 0.6348 | 0.5111 |
| Mode change with 10 us edges, largest move of OUT from the level held before the edge | mV | 19.57 | 14.63 | 19.54 | 21.59 | 16.82 |
| Mode change, largest move of OUT from the level held before the edge | mV | 16.80 | 15.93 | 19.78 | 18.33 | 15.37 |
| Mode change, held level in the fast mode less that in the default mode | mV | 0.01035 | 0.02734 | 0.01511 | 0.005036 | 0.009781 |
<!-- end of corners -->

### Open items

Every row that is not met, and every part of the macro that is not finished, stands in signoff/pending with its reason. The list is copied here as it stands.

<!-- pending: written by tools/datasheet.py -->
| Item | Reason |
|---|---|
| `noise` | stretch row, printed by signoff and gating nothing: best 130.2 nV/rtHz at 10 kHz at tt on the extracted macro against 80 nV/rtHz (130.3 nV/rtHz on the extracted core, 130.2 nV/rtHz on the schematic, 183.4 nV/rtHz before the attempts); three attempts are recorded in Offset and noise, section Attempts, all with the input halves at the first plan's gate area, where their flicker noise alone is 102 nV/rtHz; the locked limits no longer take the row as out of reach, since the plan now allows INN about four times that gate capacitance (Caebuf architecture, Budgets, Offset and noise), and no attempt at that budget has been made |
| `antenna` | tool: signoff checks no antenna rules on drawn layouts (its drawn checks list antennas as not checked), so `make antenna`, part of `make test`, stands in: Magic's antennacheck on the flattened extraction of the macro with the kit's antenna rules, failing on any violation or a missing count; tests/test_antenna.py shows it failing a generator nfet whose gate carries 1000 um of metal1. It does not see devices painted by hand rather than placed from the kit's generators, and the macro has none |
| `fast_headroom` | fast mode, operating points of the schematic (doc/operating_points_fast.md): VDD - V(VABN) is 0.088 V at ss_cold and 0.064 V at fs, 1.62 V, -40 C against the 0.1 V of its window (0.145 V and 0.114 V in the default mode), and XMAN of caebuf_classab is 9 mV into triode at fs, 1.62 V, -40 C; the stack of XD4 on XD3 rises by about two n UT ln 2 at twice the current and XD4 carries the body effect, so the fix lies in caebuf_classab, which the fast mode leaves as drawn; every fast row holds at the five corners (extracted macro) |
| `saturation_margins` | operating points of the schematic in both modes against the 50 mV aim: in the fast mode the pmos units under a cascode (XMLS 39 mV, XMR3 44 mV) and the devices above one (XM6 37 mV, XM5 45 mV, XMLSC 49 mV) at ss, because VDD - V(T) is held by the class-AB loop and the cascodes' extra Vgs at 2 uA comes out of one or the other (Hand calculations, Fast mode); at the 0.65 V common mode of a follower, outside the 0.9 V of the application, the tail XMT keeps 4 mV at ss_cold in the default mode and is 21 mV into triode in the fast mode; at the crossing sf, 1.62 V, -40 C, XM2B keeps 8 mV at the first instant of a step to 1.15 V in the default mode and is 12 mV into triode in the fast mode (54 mV or more at the five corners in both); the input stage is left as drawn |
<!-- end of pending -->

## Characterisation

These figures describe the macro in the application and gate nothing. Each is taken at the five corners with FAST low (the default mode) and with FAST high (the fast mode), and every pin is driven through 1 kohm as in the other benches.

Supply rejection is OUT over VDD with the ripple on VDD alone and the input at rest. The slew rate is taken between 20% and 80% of a 1 V step of OUT, from 0.4 V to 1.4 V. With the 0.5 V step of the settling rows the last 0.4 V or so of the edge is already linear settling, and its 20% to 80% slope reads 0.98 V/us falling at tt against a peak slope of 1.25 V/us (step bench at tt, schematic). The current limit is the current into a source that holds OUT 0.15 V from a rail, with the macro open-loop, INP at 0.9 V and INN 0.3 V below INP to source or above it to sink. Overdrives of 0.2 V and 0.5 V give the same currents within 0.05% at tt (current-limit bench, schematic).

The EN and FAST thresholds are the levels at the pin where the voltage at IREF crosses half-way between its two levels, while the pin ramps from rail to rail over 1 ms and back. IREF is clamped to VSS in sleep, and in the fast mode the reference runs through one of its two fingers, so the pin moves by 0.5 to 0.65 V at EN and by 26 to 37 mV at FAST. The supply current is not used, because the shoot-through of the mode buffers near their threshold moves it as well. The IREF voltage is taken with 1 uA and the application circuit at rest.

<!-- characterisation: written by tools/datasheet.py -->
Worst figure of each row over the five corners in either mode, from `signoff run signoff/caebuf.toml` of 2026-12-25 20:01 UTC, on the extracted macro (the flattened netlist that Magic extracts from the layout of the whole macro, capacitance only). The worst is the lowest rejection, slew rate, current limit and falling threshold, and the highest rising threshold and IREF voltage. A FAST threshold is one ramp from the default mode into the fast mode and back, so it has no column of its own in the fast mode.

| Row | Limit | Unit | Default mode | Where | Fast mode | Where | Source |
|---|---|---|---|---|---|---|---|
| Supply rejection from VDD at 1 kHz, gain -1 | none | dB | 64.12 | ss_hot | 69.79 | ss_hot | extracted macro |
| Supply rejection from VDD at 100 kHz, gain -1 | none | dB | 24.18 | ss_hot | 29.81 | ss_hot | extracted macro |
| Slew rate of OUT rising, 20% to 80% of a 1 V step, gain -1 | at least 1 (own) | V/us | 1.085 | ss_cold | 2.026 | ss_cold | extracted macro |
| Slew rate of OUT falling, 20% to 80% of a 1 V step, gain -1 | at least 1 (own) | V/us | 1.055 | ss_cold | 1.996 | ss_cold | extracted macro |
| Output current limit, sourcing, OUT held at VDD - 0.15 V | at least 0.04 (own) | mA | 1.046 | ss_cold | 1.046 | ss_cold | extracted macro |
| Output current limit, sinking, OUT held at 0.15 V | at least 0.04 (own) | mA | 1.785 | ss_hot | 1.778 | ss_hot | extracted macro |
| EN threshold, EN rising | none | V | 0.8888 | ff_hot | 0.8889 | ff_hot | extracted macro |
| EN threshold, EN falling | none | V | 0.6380 | ss_cold | 0.6381 | ss_cold | extracted macro |
| FAST threshold, FAST rising | none | V | 1.227 | ff_hot |  |  | extracted macro |
| FAST threshold, FAST falling | none | V | 0.4916 | ss_cold |  |  | extracted macro |
| Voltage at IREF with 1 uA | none | V | 0.6303 | ss_cold | 0.6568 | ss_cold | extracted macro |
<!-- end of characterisation -->

## Mismatch

The sign-off run holds the settling, phase margin and supply current rows over 10 mismatch samples at tt, and the phase margin of the fast mode too. The phase margin of both modes and the supply current are also swept over more samples at every corner, outside the sign-off run. The specification sets the 40 uA limit of the supply current at the typical corner, where the greatest of the 30 samples draws 31.7 uA (`make mismatch`, extracted macro). The greatest sample at ff_cold draws 38.4 uA, and at every other corner 33.3 uA or less. The supply current is swept in the default mode only.

<!-- mismatch: written by tools/datasheet.py -->
Copied from [Mismatch over corners](mismatch.md), which `make mismatch` writes. ngspice 45 ran the ac and iq benches of signoff/caebuf.toml through `signoff sim` with 30 fixed-seed mismatch samples at each of the five corners, on the extracted macro (the flattened netlist that Magic extracts from the layout of the whole macro, capacitance only).

| Corner | PM nominal (deg) | PM worst (deg) | PM mean (deg) | PM sigma (deg) | Samples under 60 deg | Samples under 55 deg | Iq nominal (uA) | Iq least (uA) | Iq greatest (uA) | Fast PM nominal (deg) | Fast PM worst (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 78.2 | 73.2 | 77.9 | 3.03 | 0 | 0 | 28.0 | 25.5 | 31.7 | 76.8 | 72.3 |
| ss_cold | 87.5 | 74.6 | 86.6 | 3.65 | 0 | 0 | 28.3 | 24.8 | 33.3 | 88.7 | 83.7 |
| ss_hot | 78.0 | 73.2 | 77.8 | 3.07 | 0 | 0 | 26.0 | 24.2 | 28.7 | 77.3 | 72.7 |
| ff_hot | 70.3 | 65.7 | 70.1 | 2.95 | 0 | 0 | 28.3 | 26.1 | 31.2 | 68.3 | 64.1 |
| ff_cold | 78.6 | 70.9 | 78.1 | 3.50 | 0 | 0 | 32.4 | 28.0 | 38.4 | 77.0 | 72.1 |
<!-- end of mismatch -->

## Corner crossings

The crossings are combinations of the specification's ranges that the five corners do not cover. They are run outside the sign-off run.

<!-- crossings: written by tools/datasheet.py -->
Copied from [Corner crossings](crossings.md), which `make crossings` writes. ngspice 45 ran each block's shortest bench once through `signoff sim` at every crossing below, without mismatch, on the extracted blocks (caebuf_bias, caebuf_classab, caebuf_output, caebuf_pd, caebuf_rfc extracted by Magic) and the extracted macro (the flattened netlist that Magic extracts from the layout of the whole macro, capacitance only). The ac, sleep and wake benches are those of signoff/caebuf.toml (whole macro), the others those of signoff/caebuf_core.toml (one block each).

| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| sf_cold | sf | 1.62 | -40 | high |
| sf_cold_fastrc | sf | 1.62 | -40 | low |
| fs_cold | fs | 1.62 | -40 | high |
| fs_cold_fastrc | fs | 1.62 | -40 | low |
| ss_hot_highvdd | ss | 1.98 | 85 | low |
| ff_cold_lowvdd | ff | 1.62 | -40 | high |
| ff_hot_lowvdd | ff | 1.62 | 85 | high |

Every one of the 175 row judgements meets its limit. The figures of each bench at each crossing are in [Corner crossings](crossings.md), section Figures.
<!-- end of crossings -->

## Behavioural model

The model in caebuf/model.py describes the buffer by its open-loop gain, two poles and a zero, the two folding branches of the recycling input stage with their rising and falling slew limits and the late return of the summing mirror after a falling slew, the input offset, and an input noise density with white and flicker parts. The `model` command bench fits these parameters at each corner from block benches run through the same corner header and netlist as the transistor benches. It then drives the model with the input of the transistor step bench and compares the 0.1% settling times of both steps, which gives the agreement row. The same fitted model runs the long records, which are too long for the transistors: the settling error at the end of a 5 us window over a frame of seeded random levels, in LSB of a 10-bit ADC with 1 V full scale, and the output noise of the application integrated over the ADC band. The equations, the fit and the definitions of these figures are given in [Behavioural model](model.md).

<!-- model: written by tools/datasheet.py -->
Parameters fitted by the model bench of `signoff run signoff/caebuf.toml` of 2026-12-25 20:01 UTC at each corner, from block benches on the extracted macro (the flattened netlist that Magic extracts from the layout of the whole macro, capacitance only), and the figures of the model run with them.

| Parameter | Unit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| Open-loop gain A0 | dB | 104.0 | 103.5 | 95.96 | 103.7 | 108.6 |
| Gain-bandwidth product | MHz | 1.915 | 1.866 | 1.552 | 1.967 | 2.342 |
| Second pole p2 (bound: not placed by the data, at the top of its range) | MHz | 119.7 (bound) | 134.3 (bound) | 106.7 (bound) | 13.19 | 150.7 (bound) |
| Zero, as fitted | MHz | -10.79 | -61.49 | -8.391 | -10.93 | -13.46 |
| Slew rate SR+ | V/us | 1.309 | 1.042 | 1.222 | 1.557 | 1.343 |
| Slew rate SR- | V/us | 1.183 | 0.9968 | 1.154 | 1.392 | 1.138 |
| Summing mirror time constant | ns | 15.03 | 24.97 | 7.908 | 10.78 | 15.94 |
| V(INP) - V(INN) with OUT held at 0.9 V | mV | -0.01189 | -0.02557 | -0.01547 | -0.006153 | -0.01396 |
| White input noise density | nV/rtHz | 45.36 | 36.11 | 54.88 | 54.32 | 35.69 |
| Flicker noise corner | kHz | 94.59 | 133.9 | 73.38 | 74.50 | 136.0 |
| Flicker noise slope |  | 0.8741 | 0.8722 | 0.8753 | 0.8755 | 0.8724 |
| 0.1% settling of the rising step, model | us | 1.138 | 1.270 | 1.395 | 1.014 | 0.9570 |
| 0.1% settling of the falling step, model | us | 1.131 | 1.204 | 1.399 | 1.016 | 0.9572 |
| 0.1% settling of the rising step, transistors | us | 1.154 | 1.332 | 1.405 | 1.017 | 0.9730 |
| 0.1% settling of the falling step, transistors | us | 1.129 | 1.170 | 1.400 | 1.020 | 1.009 |
| Settling-time error of the model | % | 1.414 | 4.640 | 0.7106 | 0.4556 | 5.165 |
| Settling-time error of the model, 0.25 V step | % | 3.251 | 8.152 | 1.752 | 2.313 | 10.84 |
| Worst frame settling error, 10-bit LSB | LSB | 8.606e-12 | 1.266e-10 | 1.008e-08 | 9.569e-14 | 3.525e-15 |
| Output noise over the ADC band | uVrms | 76.58 | 69.37 | 84.93 | 83.89 | 68.51 |
<!-- end of model -->

## Drawn blocks

The five blocks are drawn in Magic Tcl from the kit's device generators, and each is checked by DRC and LVS and simulated alone by a bench of its own. In caebuf_rfc the input halves and the recycling mirrors form common-centroid arrays with dummies and guard rings. In caebuf_pd each clamp stands at the edge nearest the pin of the net that it holds. In caebuf_bias the two fingers of the reference stand side by side where the one two-finger device stood, the switched parallel parts XMR4B and XMR7B are drawn alike and adjacent, and the mode buffer and switches fill the room beside the n-well. In caebuf_output each nulling resistor is two halves end to end, with its switch beside the joint.

<!-- blocks: written by tools/datasheet.py -->
Rows of each drawn block simulated alone, loaded by its next stage, on the netlist that Magic extracts from its layout, from `signoff run signoff/caebuf_core.toml` of 2026-12-25 19:23 UTC. The limits are the project's own (Hand calculations, Design values of the block benches).

| Cell | Row | Limit | Unit | tt | ss_cold | ff_hot | ff_cold_lowvdd | Status |
|---|---|---|---|---|---|---|---|---|
| caebuf_bias | cascoded nmos unit current | 0.9 to 1.1 | uA | 1.001 | 1.012 | 0.9932 | 0.9895 | met |
| caebuf_bias | cascoded pmos unit current | 0.9 to 1.1 | uA | 1.000 | 1.001 | 0.9996 | 0.9966 | met |
| caebuf_bias | cascoded nmos unit current, FAST high | 1.8 to 2.2 | uA | 1.980 | 2.002 | 1.964 | 1.956 | met |
| caebuf_bias | cascoded pmos unit current, FAST high | 1.8 to 2.2 | uA | 1.979 | 1.981 | 1.976 | 1.967 | met |
| caebuf_rfc | transconductance into the summing node | at least 40 | uS | 78.08 | 84.03 | 71.78 | 84.11 | met |
| caebuf_rfc | slew current into the summing node | at least 6 | uA | 9.008 | 8.163 | 9.447 | 8.195 | met |
| caebuf_classab | VABP above its nmos sink | at least 0.1 | V | 0.4594 | 0.2344 | 0.6556 | 0.1404 | met |
| caebuf_classab | output idle current set by the translinear loops | 8 to 22 | uA | 12.22 | 10.66 | 13.35 | 10.55 | met |
| caebuf_classab | VDD - V(T) above the fold source and its cascode | at least 0.2 | V | 0.3340 | 0.2501 | 0.4262 | 0.3555 | met |
| caebuf_output | Miller capacitance from T | 2.5 to 3.8 | pF | 3.191 | 3.564 | 2.838 | 3.563 | met |
| caebuf_output | nulling resistance from T | 8 to 15 | kohm | 12.31 | 13.42 | 11.01 | 13.86 | met |
| caebuf_output | nulling resistance from T, FAST high | 4 to 8.2 | kohm | 6.617 | 7.621 | 5.845 | 7.556 | met |
| caebuf_pd | largest distance of a clamped net from its rail, EN low, reference running | at most 10 | mV | 3.720 | 4.457 | 3.353 | 3.498 | met |
| caebuf_pd | largest distance of a clamped net from its rail, EN low, FAST high, reference running | at most 10 | mV | 3.720 | 4.457 | 3.353 | 3.498 | met |
| caebuf_pd | least distance of a clamped net from its rail once EN is high | at least 0.4 | V | 0.5574 | 0.6287 | 0.4951 | 0.5966 | met |
<!-- end of blocks -->

## Macro

layout/caebuf.tcl places the five built blocks in the top cell and wires them by hand-placed paths. caebuf_bias stands above caebuf_rfc on the left, caebuf_pd above caebuf_classab in the middle and caebuf_output on the right. INP and INN enter from the bottom edge on metal2 routes of equal length (17.5 um as drawn in layout/caebuf.tcl) to the two sides of the input array. T, VGN and VGP run in metal3 and metal4 in the channel between caebuf_classab and caebuf_pd, away from OUT and EN, and nothing is routed over the Miller capacitors of caebuf_output. FAST enters at the top edge straight onto caebuf_bias and runs along the top edge in metal3 to the top of caebuf_output, clear of the other blocks. VSS runs as metal1 straps along the bottom and left edges with spurs onto every block's ring, and VDD joins the blocks' rails in metal1 and metal2 and reaches the bias block and the VDD pin on a metal4 strap.

`make layout` writes the views that an integrator places: build/layout/caebuf.gds, the whole hierarchy, and build/layout/caebuf.lef, the LEF abstract that Magic writes from the built macro, with its pins and one obstruction over the inside.

### Rows of the macro alone

<!-- macro rows: written by tools/datasheet.py -->
Rows of the macro simulated alone, on the netlist that Magic extracts from its layout, from `signoff run signoff/caebuf_macro.toml` of 2026-12-25 19:23 UTC. The limits are the project's own (Hand calculations, Design values of the block benches).

| Cell | Row | Limit | Unit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| caebuf | follower error at mid-rail, no mismatch | -10 to 10 | mV | 0.01189 | 0.02557 | 0.006153 | met |
<!-- end of macro rows -->

### Area and outline

<!-- area: written by tools/datasheet.py -->
Area of each cell as the lvs check measures it, with the DRC, LVS and LEF results, from `signoff run signoff/caebuf_macro.toml` of 2026-12-25 19:23 UTC. The macro's outline in its LEF is 169.33 um by 96.4 um. Antenna violations found by `make antenna` on the macro: none.

| Cell | Area (um^2) | DRC | LVS | LEF |
|---|---|---|---|---|
| caebuf_bias | 1527 | pass | pass |  |
| caebuf_rfc | 1450 | pass | pass |  |
| caebuf_classab | 1278 | pass | pass |  |
| caebuf_output | 5095 | pass | pass |  |
| caebuf_pd | 1056 | pass | pass |  |
| caebuf (the macro) | 16323 | pass | pass | pass |
<!-- end of area -->

### Pins

<!-- pins: written by tools/datasheet.py -->
Pins of the LEF abstract that `make layout` writes (build/layout/caebuf.lef), in um from the macro's lower left corner.

| Pin | Direction | Use | Layer | Edge | Position on the edge (um) |
|---|---|---|---|---|---|
| VDD | inout | power | met4 | top | x 17.9 to 18.9 |
| VSS | inout | ground | met2 | bottom | x 44 to 50 |
| INP | input | signal | met2 | bottom | x 1.35 to 1.65 |
| INN | input | signal | met2 | bottom | x 35.85 to 36.15 |
| OUT | output | signal | met3 | bottom | x 98.8 to 101.8 |
| EN | input | signal | met2 | top | x 62.4 to 62.7 |
| IREF | input | signal | met2 | left | y 61.65 to 61.97 |
| FAST | input | signal | met2 | top | x 31.8 to 32.1 |
<!-- end of pins -->

![The macro, from the built GDS](layout.png)

`make doc/layout.png` draws the macro from build/layout/caebuf.gds.

## Plots

`make plots` draws these from `signoff sim` runs of the benches of signoff/caebuf.toml at the five corners (the noise plot at tt only, the model plot at tt and ff_hot). Each plot names its command and its netlist at its foot.

![Loop gain of the unity-gain follower into 10 pF](plots/loop_gain.png)

![Inverting step of 0.5 V, gain -1 into 10 pF](plots/step.png)

![Loop gain of the unity-gain follower into 10 pF, fast mode](plots/fast_loop_gain.png)

![Inverting step of 0.5 V, gain -1 into 10 pF, fast mode](plots/fast_step.png)

![Wake-up from EN, output moving from 0.65 V to 1.15 V](plots/wake.png)

![Open-loop gain against output level, 100 kohm to VDD/2](plots/aol.png)

![Input-referred noise density of the follower at 0.9 V](plots/noise.png)

![Model against transistors, 0.5 V step at tt and ff_hot, distance from the final level on a log scale](plots/model.png)

## What was not run

- The extraction of the macro is capacitance only, without wire resistance. The supply wiring is not simulated for drop, since the macro draws under 40 uA.
- signoff runs no antenna check and no density check. `make antenna` runs Magic's antennacheck on the macro in its place, and it does not see devices painted by hand rather than placed from the kit's generators (the macro has none). Density is not checked.
- The block benches of caebuf_core and the offset bench in the configuration of the macro run without mismatch.
- ngspice has no periodic noise analysis, and its devices are silent in transient. The noise row is a small-signal .noise figure of the follower, and the output noise over the ADC band is integrated from the model's fitted density. No noise is simulated in a transient of the transistors.
- The long records (the frame of settling windows and the noise over the ADC band) run in the model only.
- The model's settling time is compared with the transistors' at the 0.5 V step of the row and at a 0.25 V step, which the model bench prints. A staircase of 0.1 to 1.0 V steps was compared once, in the review of the slew-recovery clamp, on the extracted core, and a 0.1 V fall at ff_cold settled 27.9% apart. Steps smaller than 0.1 V are not compared.
- Supply rejection is taken from VDD only, not from VSS or the reference current.
- The model is not fitted in the fast mode, and none of its figures applies there.
- In the fast mode, mismatch is run for the phase margin (10 samples at tt in the sign-off run, 30 samples at each corner in `make mismatch`) and for the shift of the held level (10 samples at tt). Its other rows run without mismatch, and its operating points come from the schematic (doc/operating_points_fast.md).
- Wake-up is simulated only with the reference current already running when EN rises, and only for OUT moving 0.5 V up or down from 0.65 V or 1.15 V.

## Logic

Caebuf contains no synthesised logic. The enable buffer, the NAND of the bias-ready detector and the two mode buffers are static gates of kit transistors inside caebuf_pd, caebuf_bias and caebuf_output, simulated with the rest of the macro in every bench, so no Icarus testbench and no OpenROAD flow applies to the macro.
