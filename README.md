# Caebuf

Caebuf is a micropower rail-to-rail output buffer hard macro on SKY130 for the readout channel of a sensor chip. It drives the 10 pF sampling capacitor of an ADC at more than 1 MHz unity-gain bandwidth on less than 40 uA, and sleeps at leakage between frames. The circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, for 1.62 to 1.98 V and -40 to 85 C.

A recycling folded-cascode input stage (NMOS pair in four halves, K = 3) drives a common-source class-AB output stage through a level-shifted floating class-AB control of the Monticelli type. Two Miller capacitors with nulling resistors, one to the first-stage node T and one to VGN, split the poles. A follower from VDD clamps the summing branch's node A under T in a falling slew, so that the branch recovers without a recharge that would decide where the step lands. A wide-swing cascode bias block derives every bias from a 1 uA reference current, and the power-down block clamps every bias, cascode and gate node to the rail that turns its devices off when EN is low, leaving OUT high-impedance. When EN rises, it holds the class-AB nodes, T and VGN until the last bias is established, so that the class-AB control starts from its own bias. The datasheet gives the output's excursions at wake-up.

FAST selects a faster setting from the same 1 uA reference. With FAST high the reference diode of caebuf_bias runs on one of its two fingers, so every current source of the macro carries 2 uA per unit instead of 1 uA, and the input transconductance, the slew current and the output idle current all double. Switched parallel parts keep the cascode-gate diodes near their density, and one half of each nulling resistor of caebuf_output is shorted so that the compensation zero follows the doubled output pole. The rows of the specification apply with FAST low. The rows of the fast mode are the project's own.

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
| FAST | input | fast mode, active high, CMOS levels of VDD; doubles every bias current from the same reference |

## Results

Every figure below is from the extracted macro, the flattened netlist that Magic extracts from the layout of the whole macro (capacitance only), and those of the model rows from the model fitted to it. Rows that are not met are listed in signoff/pending with their reason, and a limit marked own is the project's rather than the specification's. A run with `--schematic` simulates the blocks' schematics with no wiring between them, and no figure here comes from one.

<!-- results: written by tools/datasheet.py -->
| Row | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|
| Unity-gain bandwidth into 10 pF | at least 1 | 1.623 | MHz | ss_hot | extracted macro | met |
| Phase margin into 10 pF | at least 55 | 70.33 | deg | ff_hot | extracted macro | met |
| Settling to 0.1% of a 0.5 V step, gain -1, typical corner | at most 4 | 1.154 | us | tt | extracted macro | met |
| Settling to 0.1% of a 0.5 V step, gain -1 | at most 4 | 1.405 | us | ss_hot | extracted macro | met |
| Open-loop gain, outputs 0.15 V to VDD - 0.15 V, 100 kohm to mid-rail | at least 70 | 88.63 | dB | ss_hot | extracted macro | met |
| Wake-up from EN to 0.1% settling | at most 10 | 2.392 | us | ss_cold | extracted macro | met |
| Power-down supply current, EN low, reference stopped | at most 300 | 0.5734 | nA | ff_hot | extracted macro | met |
| Quiescent supply current | at most 40 | 28.00 | uA | tt | extracted macro | met |
| Model against transistors, 0.1% settling time of the 0.5 V step | at most 15 | 5.165 | % | ff_cold | model fitted from the extracted macro | met |
| Settling to 0.1% of a 0.5 V step, every mismatch sample | at most 4 | 1.256 | us | tt sample 5 | extracted macro | met |
| Phase margin into 10 pF, every mismatch sample | at least 55 | 74.63 | deg | tt sample 8 | extracted macro | met |
| Quiescent supply current, every mismatch sample | at most 40 | 29.67 | uA | tt sample 9 | extracted macro | met |
| Input offset sigma, untrimmed | at most 3 | 2.250 | mV | tt, sigma of 30 samples | extracted macro | met (stretch) |
| Input-referred noise at 10 kHz | at most 80 | 130.2 | nV/rtHz | tt | extracted macro | missed (stretch) |
| Model: settling error at the end of a 5 us window over a frame, 10-bit LSB | none | 1.008e-08 | LSB | ss_hot | model fitted from the extracted macro | no limit (stretch) |
| Model: output noise integrated over the ADC band | none | 84.93 | uVrms | ss_hot | model fitted from the extracted macro | no limit (stretch) |
| Wake-up, largest move of OUT away from its final level, output rising 0.5 V | at most 50 (own) | 34.96 | mV | ss_cold | extracted macro | met |
| Wake-up, overshoot of OUT past its final level, output rising 0.5 V | at most 50 (own) | 2.114e-05 | mV | ss_cold | extracted macro | met |
| Wake-up, largest move of OUT away from its final level, output falling 0.5 V | none | 83.71 | mV | ss_cold vstart=1.15 | extracted macro | no limit (stretch) |
| Wake-up, overshoot of OUT past its final level, output falling 0.5 V | none | 1.112 | mV | ff_cold vstart=1.15 | extracted macro | no limit (stretch) |
| Wake-up, largest move of OUT away from its final level, output moving 0.1 V | none | 123.5 | mV | ss_cold vstart=0.95 | extracted macro | no limit (stretch) |
| Wake-up, overshoot of OUT past its final level, output moving 0.1 V | none | 153.5 | mV | ss_cold vstart=0.85 | extracted macro | no limit (stretch) |
| Fast mode, unity-gain bandwidth into 10 pF | at least 2.5 (own) | 3.098 | MHz | ss_hot fast=1 | extracted macro | met |
| Fast mode, phase margin into 10 pF | at least 55 (own) | 68.28 | deg | ff_hot fast=1 | extracted macro | met |
| Fast mode, phase margin into 10 pF, every mismatch sample | at least 55 (own) | 73.73 | deg | tt fast=1 sample 8 | extracted macro | met |
| Fast mode, settling to 0.1% of a 0.5 V step, gain -1 | at most 0.8 (own) | 0.6923 | us | ss_hot fast=1 | extracted macro | met |
| Fast mode, open-loop gain, outputs 0.15 V to VDD - 0.15 V, 100 kohm to mid-rail | at least 70 (own) | 85.32 | dB | ss_hot fast=1 | extracted macro | met |
| Fast mode, wake-up from EN to 0.1% settling | at most 10 (own) | 1.391 | us | ss_cold fast=1 | extracted macro | met |
| Fast mode, quiescent supply current | at most 60 (own) | 54.40 | uA | tt fast=1 | extracted macro | met |
| Mode change, settling to 0.5 mV of the held level after FAST rises or falls | at most 2 (own) | 0.8366 | us | ss_hot | extracted macro | met |
| Mode change with 10 us edges, largest move of OUT from the level held before the edge | at most 40 (own) | 21.59 | mV | ff_hot edge=1e-05 | extracted macro | met |
| Mode change, largest move of OUT from the level held before the edge | none | 19.78 | mV | ss_hot | extracted macro | no limit (stretch) |
| Mode change, held level in the fast mode less that in the default mode | none | 0.02734 | mV | ss_cold | extracted macro | no limit (stretch) |
| Mode change, held level in the fast mode less that in the default mode, sigma over mismatch | none | 0.1656 | mV | tt, sigma of 10 samples | extracted macro | no limit (stretch) |
| Power-down supply current with FAST high, EN low, reference stopped | at most 300 (own) | 0.5789 | nA | ff_hot fast=1 | extracted macro | met |

Worst figure of each row over its corners and samples, from `signoff run signoff/caebuf.toml` of 2026-12-25 20:01 UTC, on the extracted macro (the flattened netlist that Magic extracts from the layout of the whole macro, capacitance only). A limit marked own is the project's, not the specification's.
<!-- end of results -->

## Layout

![The macro, from the built GDS](doc/layout.png)

The macro's LEF abstract, which `make layout` writes, gives an outline of 169.3 um by 96.4 um. caebuf_bias stands above caebuf_rfc on the left, caebuf_pd above caebuf_classab in the middle and caebuf_output on the right, with INP, INN, VSS and OUT on the bottom edge, VDD, FAST and EN on the top edge and IREF on the left edge. `make doc/layout.png` draws it from build/layout/caebuf.gds with tools/layout_plot.py.

## Use

On a fresh machine with the tools below, two commands build and check everything:

```
make
make test
```

| Command | What it does |
|---|---|
| `make` | installs the Python packages of requirements.txt if one is missing, builds every view, and runs the main benches (ac, step, aol, wake, sleep, iq) at tt on the extracted macro with their figures printed |
| `make layout` | builds the five blocks and then the macro from the Magic scripts in layout/, as GDS under build/layout/, with the macro's LEF abstract build/layout/caebuf.lef |
| `make test` | the test command: pytest, the layout, `make antenna`, `signoff run` on signoff/caebuf.toml, signoff/caebuf_core.toml and signoff/caebuf_macro.toml, then signoff/pending |
| `make antenna` | Magic's antennacheck on the extracted macro, failing on any violation, in place of the antenna rules that signoff does not run |
| `make doc/operating_points.md` | rewrites the operating-point tables of the default mode at the five corners and the crossings (schematic) |
| `make doc/operating_points_fast.md` | the same with FAST high |
| `make mismatch` | pm and iq with 30 fixed-seed samples at each of the five corners, into doc/mismatch.md |
| `python3 tools/contributors.py noise` or `offset` | per-device noise at 10 kHz or offset sigma at tt, referred to the input (add `--schematic` for the schematic) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, into doc/crossings.md |
| `make plots` | the ac, step, wake and aol benches at the five corners, the ac and step benches again with FAST high, the noise bench at tt and the model bench at tt and ff_hot through `signoff sim`, drawn into doc/plots/ |
| `make doc/layout.png` | draws the built macro into doc/layout.png |
| `make datasheet` | rewrites the generated tables of doc/datasheet.md and the results above from the last sign-off runs of the three configurations, the LEF, the antenna log, signoff/pending, doc/mismatch.md and doc/crossings.md |

signoff/caebuf.toml signs off the macro against the specification's rows, with FAST low, and against rows of the project's own: the wake-up excursions, the fast mode with FAST high, the change of mode, and the characterisation in both modes, all on the extracted macro. signoff/caebuf_core.toml signs off the five blocks: DRC and LVS in Magic and netgen, the area of each, and one bench for each block alone, loaded by its next stage, at tt, ss_cold, ff_hot and the crossing ff_cold_lowvdd, with limits of the project's own (Hand calculations, Design values of the block benches). signoff/caebuf_macro.toml signs off the macro as placed by an integrator: DRC, LVS, area, the LEF abstract and the follower error of the macro alone (the offset bench) at tt, ss_cold and ff_hot.

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45, Magic, netgen, KLayout's Python module and the sky130A kit under $PDK_ROOT. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Documents

| File | Contents |
|---|---|
| doc/datasheet.md | the datasheet: ports, operating conditions, every row of the specification with its source, the model's parameters at each corner, the block and macro rows, area, outline, pin map, plots and what was not run |
| doc/hand_calculations.md | sizing of the RFC stage, the class-AB loops, the compensation, the fast mode and the block benches' design values |
| doc/operating_points.md, doc/operating_points_fast.md | headroom, idle current and saturation margins at the five corners, the crossings and three levels, in the default and the fast mode, generated (schematic) |
| doc/mismatch.md | phase margin and supply current over 30 mismatch samples at each corner, generated (extracted macro) |
| doc/offset_and_noise.md | contributors of the offset and noise stretch rows and the attempts at them |
| doc/crossings.md | block and macro benches at the crossings of the specification's ranges, generated (extracted blocks and macro) |
| doc/plots/ | loop gain, step, wake-up, open-loop gain, noise and model-against-transistor plots, generated (extracted macro) |
| doc/layout.png | the macro, generated from the built GDS |
| doc/design_review.rst | review findings with their fixes and the tests that cover them |
| doc/failures.md | design failures met, with cause and fix |
| doc/model.md | the behavioural model: its equations, its fit from the block benches and the recorded attempts |
