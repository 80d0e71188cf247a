# Caebuf

Caebuf is a micropower rail-to-rail output buffer hard macro on SKY130 for the readout channel of a sensor chip. It drives the 10 pF sampling capacitor of an ADC at more than 1 MHz unity-gain bandwidth on less than 40 uA, and sleeps at leakage between frames. The circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, for 1.62 to 1.98 V and -40 to 85 C.

A recycling folded-cascode input stage (NMOS pair in four halves, K = 3) drives a common-source class-AB output stage through a level-shifted floating class-AB control of the Monticelli type. Two Miller capacitors with nulling resistors, one to the first-stage node T and one to VGN, split the poles. A follower from VDD clamps the summing branch's node A under T in a falling slew, so that the branch recovers without a recharge that would decide where the step lands. A wide-swing cascode bias block derives every bias from a 1 uA reference current, and the power-down block clamps every bias, cascode and gate node to the rail that turns its devices off when EN is low, leaving OUT high-impedance.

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

In its application the buffer is an inverting gain of -1 around 0.9 V, with two 100 kohm res_high_po resistors and 10 pF on OUT. Its reference manual, with every row of the specification, the model and the plots, is the [datasheet](doc/datasheet.md).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | 0 V |
| INP, INN | input | non-inverting and inverting inputs, 0.9 V common mode in the application |
| OUT | output | drives 10 pF and the 200 kohm feedback path, high-impedance when EN is low |
| EN | input | enable, active high, CMOS levels of VDD |
| IREF | input | 1 uA reference current into the macro, stopped by the system in sleep |

## Results

All figures below are from the extracted core, and those of the model rows from the model fitted to it. In the extracted core, caebuf_bias, caebuf_rfc, caebuf_classab and caebuf_output are simulated from the netlists that Magic extracts from their layout, with the estimated loads of the wires between the blocks in the top cell, and caebuf_pd, not drawn yet, from its schematic. Rows that are not met are listed in signoff/pending with their reason. doc/design_review.rst gives the same rows on the schematic where they differ.

<!-- results: written by tools/results_table.py -->
| Row | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|
| Unity-gain bandwidth into 10 pF | at least 1 | 1.612 | MHz | ss_hot | extracted core | met |
| Phase margin into 10 pF | at least 55 | 69.9 | deg | ff_hot | extracted core | met |
| Settling to 0.1% of a 0.5 V step, gain -1, typical corner | at most 4 | 1.143 | us | tt | extracted core | met |
| Settling to 0.1% of a 0.5 V step, gain -1 | at most 4 | 1.392 | us | ss_hot | extracted core | met |
| Open-loop gain, outputs 0.15 V to VDD - 0.15 V, 100 kohm to mid-rail | at least 70 | 88.63 | dB | ss_hot | extracted core | met |
| Wake-up from EN to 0.1% settling | at most 10 | 2.348 | us | ff_cold | extracted core | met |
| Power-down supply current, EN low, reference stopped | at most 300 | 0.4973 | nA | ff_hot | extracted core | met |
| Quiescent supply current | at most 40 | 27.71 | uA | tt | extracted core | met |
| Model against transistors, 0.1% settling time of the 0.5 V step | at most 15 | 3.907 | % | ss_cold | model fitted from the extracted core | met |
| Settling to 0.1% of a 0.5 V step, every mismatch sample | at most 4 | 1.23 | us | tt sample 10 | extracted core | met |
| Phase margin into 10 pF, every mismatch sample | at least 55 | 72.22 | deg | tt sample 9 | extracted core | met |
| Quiescent supply current, every mismatch sample | at most 40 | 28.99 | uA | tt sample 2 | extracted core | met |
| Input offset sigma, untrimmed | at most 3 | 2.218 | mV | tt, sigma of 30 samples | extracted core | met (stretch) |
| Input-referred noise at 10 kHz | at most 80 | 130.2 | nV/rtHz | tt | extracted core | missed (stretch) |
| Model: settling error at the end of a 5 us window over a frame, 10-bit LSB | none | 8.224e-09 | LSB | ss_hot | model fitted from the extracted core | no limit (stretch) |
| Model: output noise integrated over the ADC band | none | 84.93 | uVrms | ss_hot | model fitted from the extracted core | no limit (stretch) |

Worst figure of each row over its corners and samples, from `signoff run signoff/caebuf.toml`.
<!-- end of results -->

## Use

| Command | What it does |
|---|---|
| `make` or `make layout` | builds the four drawn cells from the Magic scripts in layout/ into build/layout/ |
| `make test` | the test command: pytest of the measurement code, the layout, `signoff run` on signoff/caebuf.toml and signoff/caebuf_core.toml, then signoff/pending |
| `make doc/operating_points.md` | rewrites the operating-point tables (schematic) |
| `make mismatch` | pm and iq with 30 fixed-seed samples at each of the five corners, into doc/mismatch.md |
| `python3 tools/contributors.py noise` or `offset` | per-device noise at 10 kHz or offset sigma at tt, referred to the input (add `--schematic` for the schematic) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, into doc/crossings.md |
| `make plots` | the ac, step, wake and aol benches at the five corners, the noise bench at tt and the model bench at tt and ff_hot through `signoff sim`, drawn into doc/plots/ |
| `make doc/layout.png` | draws the four built cells into doc/layout.png |
| `make results` | rewrites the table above from the last sign-off run |
| `make datasheet` | rewrites the generated tables of doc/datasheet.md from the last sign-off runs of both configurations, signoff/pending, doc/mismatch.md and doc/crossings.md |

signoff/caebuf.toml signs off the macro against the specification's rows, on the extracted core. signoff/caebuf_core.toml signs off the four drawn cells: DRC and LVS in Magic and netgen, the area of each, and one bench for each block alone, loaded by its next stage, at tt, ss_cold, ff_hot and the crossing ff_cold_lowvdd, with limits of the project's own (Hand calculations, Design values of the block benches).

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45, Magic, netgen and the sky130A kit under $PDK_ROOT. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Documents

| File | Contents |
|---|---|
| doc/datasheet.md | the datasheet: ports, operating conditions, every row of the specification with its source, the model's parameters at each corner, the block rows, area, plots and what was not run |
| doc/hand_calculations.md | sizing of the RFC stage, the class-AB loops, the compensation and the block benches' design values |
| doc/operating_points.md | headroom, idle current and saturation margins at the five corners and three levels, generated (schematic) |
| doc/mismatch.md | phase margin and supply current over 30 mismatch samples at each corner, generated (extracted core) |
| doc/offset_and_noise.md | contributors of the offset and noise stretch rows and the attempts at them |
| doc/crossings.md | block and macro benches at the crossings of the specification's ranges, generated (extracted core) |
| doc/plots/ | loop gain, step, wake-up, open-loop gain, noise and model-against-transistor plots, generated (extracted core) |
| doc/layout.png | the four drawn cells, generated from the built GDS |
| doc/design_review.rst | review findings with their fixes and the tests that cover them |
| doc/failures.md | design failures met, with cause and fix |
| doc/model.md | the behavioural model: its equations, its fit from the block benches and the recorded attempts |
