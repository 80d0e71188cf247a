Written by tools/operating_points.py through `make doc/operating_points_fast.md`. The figures are from the schematic: ngspice 45 ran the caebuf top cell, with no wiring between its blocks, in the application circuit at the five corners of signoff/caebuf.limits.toml and the crossings of tools/sweeps.py, and each figure is the final value of a 20 us transient that has reached a steady state.

# Operating points, fast mode

FAST is at VDD, so every bias current runs at 2 uA per unit.

The macro is simulated in its application, an inverting gain of -1 with two 100 kohm res_high_po resistors, 10 pF on OUT, EN at VDD and 1 uA into IREF. INP and the input source are set to the same level, so OUT and INN settle at that level and the input pair sees it as its common mode, as a follower would. Three levels are run at every corner, 0.65, 0.9 and 1.15 V, and 0.9 V is the application at rest. A run fails unless every node read here moves by less than 1 mV over the last 4 us.

| Corner | Process | VDD (V) | Temperature (C) |
|---|---|---|---|
| tt | tt | 1.8 | 27 |
| ss_cold | ss | 1.62 | -40 |
| ss_hot | ss | 1.62 | 85 |
| ff_hot | ff | 1.98 | 85 |
| ff_cold | ff | 1.98 | -40 |
| sf_cold | sf | 1.62 | -40 |
| sf_cold_fastrc | sf | 1.62 | -40 |
| fs_cold | fs | 1.62 | -40 |
| fs_cold_fastrc | fs | 1.62 | -40 |
| ss_hot_highvdd | ss | 1.98 | 85 |
| ff_cold_lowvdd | ff | 1.62 | -40 |
| ff_hot_lowvdd | ff | 1.62 | 85 |

## Result

26 conditions fail:

- VDD - V(VABN) is 0.088 V at ss_cold, level 0.65 V
- VDD - V(VABN) is 0.064 V at fs_cold, level 0.65 V
- VDD - V(VABN) is 0.064 V at fs_cold_fastrc, level 0.65 V
- VDD - V(VABN) is 0.088 V at ss_cold, level 0.9 V
- VDD - V(VABN) is 0.064 V at fs_cold, level 0.9 V
- VDD - V(VABN) is 0.064 V at fs_cold_fastrc, level 0.9 V
- VDD - V(VABN) is 0.088 V at ss_cold, level 1.15 V
- VDD - V(VABN) is 0.064 V at fs_cold, level 1.15 V
- VDD - V(VABN) is 0.064 V at fs_cold_fastrc, level 1.15 V
- V(P1) - V(S), M1b is 0.073 V at sf_cold, level 1.15 V
- V(P1) - V(S), M1b is 0.073 V at sf_cold_fastrc, level 1.15 V
- V(P2) - V(S), M2b is 0.072 V at sf_cold, level 1.15 V
- V(P2) - V(S), M2b is 0.072 V at sf_cold_fastrc, level 1.15 V
- V(P2) - V(S), M2b is 0.056 V at sf_cold, INN at 1.15 V with INP at 0.9 V
- V(P2) - V(S), M2b is 0.056 V at sf_cold_fastrc, INN at 1.15 V with INP at 0.9 V
- XM2B is out of saturation by 12 mV at sf_cold, INN at 1.15 V with INP at 0.9 V
- XM2B is out of saturation by 12 mV at sf_cold_fastrc, INN at 1.15 V with INP at 0.9 V
- XMT of caebuf_rfc is out of saturation by 21 mV at ss_cold, level 0.65 V
- XMT of caebuf_rfc is out of saturation by 27 mV at fs_cold, level 0.65 V
- XMT of caebuf_rfc is out of saturation by 27 mV at fs_cold_fastrc, level 0.65 V
- XMAN of caebuf_classab is out of saturation by 9 mV at fs_cold, level 0.9 V
- XMAN of caebuf_classab is out of saturation by 9 mV at fs_cold, level 0.65 V
- XMAN of caebuf_classab is out of saturation by 9 mV at fs_cold, level 1.15 V
- XMAN of caebuf_classab is out of saturation by 9 mV at fs_cold_fastrc, level 0.9 V
- XMAN of caebuf_classab is out of saturation by 9 mV at fs_cold_fastrc, level 0.65 V
- XMAN of caebuf_classab is out of saturation by 9 mV at fs_cold_fastrc, level 1.15 V

The least saturation margin of an amplifier device over every corner and level is -27 mV, in XMT of caebuf_rfc at fs_cold_fastrc, level 0.65 V.
At the first instant of a step the least margin of the conducting input half is -12 mV, in XM2B at sf_cold, step to 1.15 V.

Under the 50 mV that the design aims at: XMT of caebuf_rfc, 1 mV at ff_cold_lowvdd, level 0.65 V; XMT of caebuf_rfc, 3 mV at ff_cold, level 0.65 V; XMT of caebuf_rfc, 10 mV at sf_cold_fastrc, level 0.65 V; XMT of caebuf_rfc, 10 mV at sf_cold, level 0.65 V; XMT of caebuf_rfc, 14 mV at tt, level 0.65 V; XMAN of caebuf_classab, 14 mV at ss_cold, level 1.15 V; XMAN of caebuf_classab, 14 mV at ss_cold, level 0.9 V; XMAN of caebuf_classab, 14 mV at ss_cold, level 0.65 V; XMT of caebuf_rfc, 20 mV at ss_hot, level 0.65 V; XMT of caebuf_rfc, 22 mV at ss_hot_highvdd, level 0.65 V; XM2B of caebuf_rfc, 28 mV at sf_cold, level 1.15 V; XM2B of caebuf_rfc, 28 mV at sf_cold_fastrc, level 1.15 V; XM1B of caebuf_rfc, 28 mV at sf_cold_fastrc, level 1.15 V; XM1B of caebuf_rfc, 28 mV at sf_cold, level 1.15 V; XM6 of caebuf_rfc, 37 mV at ss_hot, level 0.65 V; XM6 of caebuf_rfc, 38 mV at ss_hot, level 0.9 V; XMLS of caebuf_classab, 39 mV at ss_cold, level 0.9 V; XMLS of caebuf_classab, 39 mV at ss_cold, level 1.15 V; XMLS of caebuf_classab, 39 mV at ss_cold, level 0.65 V; XMLS of caebuf_classab, 39 mV at fs_cold, level 0.9 V; XMLS of caebuf_classab, 39 mV at fs_cold_fastrc, level 0.9 V; XMLS of caebuf_classab, 39 mV at fs_cold, level 1.15 V; XMLS of caebuf_classab, 39 mV at fs_cold_fastrc, level 1.15 V; XMLS of caebuf_classab, 39 mV at fs_cold, level 0.65 V; XMLS of caebuf_classab, 39 mV at fs_cold_fastrc, level 0.65 V; XM6 of caebuf_rfc, 39 mV at ss_hot, level 1.15 V; XM6 of caebuf_rfc, 41 mV at ss_hot_highvdd, level 0.65 V; XMLS of caebuf_classab, 41 mV at sf_cold, level 0.9 V; XMLS of caebuf_classab, 41 mV at sf_cold_fastrc, level 0.9 V; XMLS of caebuf_classab, 41 mV at sf_cold, level 0.65 V; XMLS of caebuf_classab, 41 mV at sf_cold_fastrc, level 0.65 V; XMLS of caebuf_classab, 41 mV at sf_cold, level 1.15 V; XMLS of caebuf_classab, 41 mV at sf_cold_fastrc, level 1.15 V; XM6 of caebuf_rfc, 41 mV at ss_hot_highvdd, level 0.9 V; XMLS of caebuf_classab, 42 mV at ff_cold_lowvdd, level 0.9 V; XMLS of caebuf_classab, 42 mV at ff_cold_lowvdd, level 1.15 V; XMLS of caebuf_classab, 42 mV at ff_cold_lowvdd, level 0.65 V; XM6 of caebuf_rfc, 43 mV at ss_hot_highvdd, level 1.15 V; XMR3 of caebuf_bias, 44 mV at fs_cold, level 0.9 V; XMR3 of caebuf_bias, 44 mV at fs_cold_fastrc, level 0.9 V; XMR3 of caebuf_bias, 44 mV at fs_cold, level 1.15 V; XMR3 of caebuf_bias, 44 mV at fs_cold_fastrc, level 1.15 V; XMR3 of caebuf_bias, 44 mV at fs_cold_fastrc, level 0.65 V; XMR3 of caebuf_bias, 44 mV at fs_cold, level 0.65 V; XMR3 of caebuf_bias, 44 mV at ss_cold, level 1.15 V; XMR3 of caebuf_bias, 44 mV at ss_cold, level 0.9 V; XMR3 of caebuf_bias, 44 mV at ss_cold, level 0.65 V; XM5 of caebuf_rfc, 45 mV at ss_hot, level 1.15 V; XMLS of caebuf_classab, 45 mV at ff_cold, level 0.9 V; XMLS of caebuf_classab, 45 mV at ff_cold, level 1.15 V; XMLS of caebuf_classab, 45 mV at ff_cold, level 0.65 V; XM5 of caebuf_rfc, 46 mV at ss_hot, level 0.9 V; XMR3 of caebuf_bias, 46 mV at ff_cold_lowvdd, level 0.65 V; XMR3 of caebuf_bias, 46 mV at ff_cold_lowvdd, level 1.15 V; XMR3 of caebuf_bias, 46 mV at ff_cold_lowvdd, level 0.9 V; XMR3 of caebuf_bias, 47 mV at sf_cold_fastrc, level 1.15 V; XMR3 of caebuf_bias, 47 mV at sf_cold_fastrc, level 0.65 V; XMR3 of caebuf_bias, 47 mV at sf_cold, level 0.65 V; XMR3 of caebuf_bias, 47 mV at sf_cold_fastrc, level 0.9 V; XMR3 of caebuf_bias, 47 mV at sf_cold, level 0.9 V; XMR3 of caebuf_bias, 47 mV at sf_cold, level 1.15 V; XM10 of caebuf_rfc, 47 mV at ff_hot_lowvdd, level 1.15 V; XM9 of caebuf_rfc, 47 mV at ff_hot_lowvdd, level 1.15 V; XMT of caebuf_rfc, 48 mV at ff_hot_lowvdd, level 0.65 V; XM10 of caebuf_rfc, 48 mV at ff_hot_lowvdd, level 0.9 V; XM9 of caebuf_rfc, 48 mV at ff_hot_lowvdd, level 0.9 V; XM5 of caebuf_rfc, 48 mV at ss_hot, level 0.65 V; XMLSC of caebuf_classab, 49 mV at ss_hot, level 0.9 V; XM10 of caebuf_rfc, 49 mV at ff_hot, level 1.15 V; XM9 of caebuf_rfc, 50 mV at ff_hot, level 1.15 V; XMT of caebuf_rfc, 50 mV at ff_hot, level 0.65 V; XMR3 of caebuf_bias, 50 mV at ff_cold, level 0.65 V; XMR3 of caebuf_bias, 50 mV at ff_cold, level 0.9 V; XMR3 of caebuf_bias, 50 mV at ff_cold, level 1.15 V.

## Headroom

Voltages are in volts. The level is that of INP and the input source, and the V(INN) row gives the voltage that INN reached at each corner. I(MFP) / I(MFP + MFN) is the share of the floating source's current that its pmos carries: below about 0.2 the pmos is near cut-off and node A becomes a slow pole of the recycling path.

| Level | Condition | At least | tt | ss_cold | ss_hot | ff_hot | ff_cold | sf_cold | sf_cold_fastrc | fs_cold | fs_cold_fastrc | ss_hot_highvdd | ff_cold_lowvdd | ff_hot_lowvdd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.65 | V(INN) | | 0.650 | 0.650 | 0.650 | 0.650 | 0.650 | 0.650 | 0.650 | 0.650 | 0.650 | 0.650 | 0.650 | 0.650 |
| 0.65 | VDD - V(T) | 0.2 | 0.336 | 0.270 | 0.299 | 0.418 | 0.381 | 0.291 | 0.291 | 0.339 | 0.339 | 0.307 | 0.373 | 0.410 |
| 0.65 | V(VABP) | 0.1 | 0.424 | 0.206 | 0.370 | 0.616 | 0.454 | 0.144 | 0.144 | 0.187 | 0.187 | 0.717 | 0.111 | 0.270 |
| 0.65 | VDD - V(VABN) | 0.1 | 0.405 | 0.088 **fail** | 0.261 | 0.705 | 0.524 | 0.197 | 0.197 | 0.064 **fail** | 0.064 **fail** | 0.620 | 0.166 | 0.346 |
| 0.65 | V(T) - V(VGN) | 0.15 | 0.836 | 0.646 | 0.723 | 0.993 | 0.926 | 0.678 | 0.678 | 0.564 | 0.564 | 1.068 | 0.582 | 0.648 |
| 0.65 | V(P1) - V(S), M1b | 0.1 | 0.839 | 0.557 | 0.739 | 1.112 | 0.925 | 0.484 | 0.484 | 0.641 | 0.641 | 1.097 | 0.567 | 0.754 |
| 0.65 | V(P2) - V(S), M2b | 0.1 | 0.839 | 0.557 | 0.739 | 1.112 | 0.925 | 0.484 | 0.484 | 0.641 | 0.641 | 1.096 | 0.567 | 0.754 |
| 0.65 | I(MFP) / I(MFP + MFN) | 0.2 | 0.705 | 0.252 | 0.829 | 0.800 | 0.240 | 0.260 | 0.260 | 0.258 | 0.258 | 0.820 | 0.265 | 0.811 |
| 0.9 | V(INN) | | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| 0.9 | VDD - V(T) | 0.2 | 0.334 | 0.259 | 0.298 | 0.417 | 0.377 | 0.289 | 0.289 | 0.323 | 0.323 | 0.304 | 0.370 | 0.410 |
| 0.9 | V(VABP) | 0.1 | 0.424 | 0.206 | 0.370 | 0.616 | 0.454 | 0.144 | 0.144 | 0.187 | 0.187 | 0.717 | 0.111 | 0.270 |
| 0.9 | VDD - V(VABN) | 0.1 | 0.405 | 0.088 **fail** | 0.261 | 0.705 | 0.524 | 0.197 | 0.197 | 0.064 **fail** | 0.064 **fail** | 0.620 | 0.166 | 0.346 |
| 0.9 | V(T) - V(VGN) | 0.15 | 0.843 | 0.671 | 0.729 | 0.997 | 0.936 | 0.685 | 0.685 | 0.597 | 0.597 | 1.075 | 0.592 | 0.652 |
| 0.9 | V(P1) - V(S), M1b | 0.1 | 0.633 | 0.347 | 0.533 | 0.906 | 0.718 | 0.278 | 0.278 | 0.429 | 0.429 | 0.890 | 0.360 | 0.548 |
| 0.9 | V(P2) - V(S), M2b | 0.1 | 0.633 | 0.347 | 0.533 | 0.906 | 0.718 | 0.278 | 0.278 | 0.429 | 0.429 | 0.890 | 0.360 | 0.548 |
| 0.9 | I(MFP) / I(MFP + MFN) | 0.2 | 0.756 | 0.623 | 0.854 | 0.820 | 0.428 | 0.393 | 0.393 | 0.708 | 0.708 | 0.846 | 0.447 | 0.829 |
| 1.15 | V(INN) | | 1.150 | 1.150 | 1.150 | 1.150 | 1.150 | 1.150 | 1.150 | 1.150 | 1.150 | 1.150 | 1.150 | 1.150 |
| 1.15 | VDD - V(T) | 0.2 | 0.335 | 0.261 | 0.299 | 0.418 | 0.378 | 0.295 | 0.295 | 0.325 | 0.325 | 0.305 | 0.373 | 0.412 |
| 1.15 | V(VABP) | 0.1 | 0.424 | 0.206 | 0.370 | 0.616 | 0.454 | 0.144 | 0.144 | 0.187 | 0.187 | 0.717 | 0.111 | 0.270 |
| 1.15 | VDD - V(VABN) | 0.1 | 0.405 | 0.088 **fail** | 0.261 | 0.705 | 0.524 | 0.197 | 0.197 | 0.064 **fail** | 0.064 **fail** | 0.620 | 0.166 | 0.346 |
| 1.15 | V(T) - V(VGN) | 0.15 | 0.844 | 0.669 | 0.730 | 0.999 | 0.937 | 0.676 | 0.676 | 0.597 | 0.597 | 1.077 | 0.590 | 0.653 |
| 1.15 | V(P1) - V(S), M1b | 0.1 | 0.425 | 0.141 | 0.325 | 0.698 | 0.510 | 0.073 **fail** | 0.073 **fail** | 0.222 | 0.222 | 0.682 | 0.153 | 0.340 |
| 1.15 | V(P2) - V(S), M2b | 0.1 | 0.425 | 0.140 | 0.325 | 0.698 | 0.510 | 0.072 **fail** | 0.072 **fail** | 0.222 | 0.222 | 0.682 | 0.153 | 0.340 |
| 1.15 | I(MFP) / I(MFP + MFN) | 0.2 | 0.766 | 0.611 | 0.858 | 0.828 | 0.452 | 0.245 | 0.245 | 0.712 | 0.712 | 0.853 | 0.434 | 0.835 |

## Input stage during a step

At the first instant of a 0.5 V input step the output has not moved, so INN sits at the new input level while INP stays at 0.9 V and the whole tail current flows in one side of the pair. These runs hold INN at the level through 1 kohm with the feedback network removed, and OUT rails against 100 kohm to the reference.

| INN (V) | Condition | At least | tt | ss_cold | ss_hot | ff_hot | ff_cold | sf_cold | sf_cold_fastrc | fs_cold | fs_cold_fastrc | ss_hot_highvdd | ff_cold_lowvdd | ff_hot_lowvdd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.65 | V(P1) - V(S), M1b | 0.1 | 0.595 | 0.319 | 0.493 | 0.863 | 0.687 | 0.249 | 0.249 | 0.401 | 0.401 | 0.848 | 0.332 | 0.508 |
| 0.65 | V(P2) - V(S), M2b | 0.1 | 0.934 | 0.672 | 0.810 | 1.186 | 1.046 | 0.603 | 0.603 | 0.754 | 0.754 | 1.169 | 0.686 | 0.827 |
| 0.65 | saturation margin of XM1B (mV) | 0 | 519 | 257 | 403 | 776 | 628 | 188 | 188 | 340 | 340 | 759 | 272 | 420 |
| 0.65 | saturation margin of XM2B (mV) | 0 | 892 | 639 | 759 | 1135 | 1014 | 571 | 571 | 722 | 722 | 1118 | 654 | 776 |
| 1.15 | V(P1) - V(S), M1b | 0.1 | 0.737 | 0.476 | 0.614 | 0.989 | 0.849 | 0.403 | 0.403 | 0.559 | 0.559 | 0.972 | 0.490 | 0.630 |
| 1.15 | V(P2) - V(S), M2b | 0.1 | 0.394 | 0.119 | 0.291 | 0.664 | 0.488 | 0.056 **fail** | 0.056 **fail** | 0.201 | 0.201 | 0.648 | 0.131 | 0.306 |
| 1.15 | saturation margin of XM1B (mV) | 0 | 694 | 442 | 562 | 936 | 815 | 369 | 369 | 526 | 526 | 920 | 456 | 578 |
| 1.15 | saturation margin of XM2B (mV) | 0 | 315 | 54 | 198 | 573 | 426 | -12 **fail** | -12 **fail** | 137 | 137 | 557 | 68 | 214 |

## Output idle current

The idle current is the drain current of the output devices of caebuf_output, read from each device's [id] in the kit's inner model, at the application's rest (0.9 V). The VDD pin current of the whole macro is given beside it. Currents are in uA.

| Current | tt | ss_cold | ss_hot | ff_hot | ff_cold | sf_cold | sf_cold_fastrc | fs_cold | fs_cold_fastrc | ss_hot_highvdd | ff_cold_lowvdd | ff_hot_lowvdd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Drain current of XMP, XMFO1P1, XMFO1P2, XMFO1PF, XMFO2P, XMSZP | 23.80 | 25.01 | 20.04 | 22.87 | 31.58 | 26.41 | 26.41 | 23.32 | 23.32 | 22.99 | 26.02 | 19.84 |
| Drain current of XMN, XMFO1N1, XMFO1N2, XMFO1NF, XMFO2N, XMSZN | 23.80 | 25.01 | 20.04 | 22.87 | 31.58 | 26.41 | 26.41 | 23.32 | 23.32 | 22.99 | 26.02 | 19.84 |
| VDD pin current | 54.40 | 54.38 | 51.35 | 54.19 | 61.05 | 54.71 | 54.71 | 52.96 | 52.96 | 54.80 | 54.71 | 50.67 |

## Saturation margins

The margin is |Vds| - |Vdsat| in mV, from [vds] and [vdsat] of each device's inner model, at the application's rest (0.9 V) at each corner, and the least over every corner and all three levels. A negative margin fails. The devices of caebuf_pd are switches and logic, fully on or off in operation, and are listed without a flag. The slew-recovery clamp XMCA of caebuf_classab is off at rest and conducts only in a falling slew.

| Block | Device | Type | W / L (um) | Least | tt | ss_cold | ss_hot | ff_hot | ff_cold | sf_cold | sf_cold_fastrc | fs_cold | fs_cold_fastrc | ss_hot_highvdd | ff_cold_lowvdd | ff_hot_lowvdd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| caebuf_bias | XMR1A | nfet | 5 / 2 | 75 | 90 | 91 | 102 | 88 | 79 | 75 | 75 | 91 | 91 | 107 | 75 | 85 |
| caebuf_bias | XMR1B | nfet | 5 / 2 |  | off | off | off | off | off | off | off | off | off | off | off | off |
| caebuf_bias | XMR1C | nfet | 8 / 1 | 296 | 373 | 465 | 314 | 296 | 445 | 437 | 437 | 477 | 477 | 309 | 449 | 300 |
| caebuf_bias | XMR2 | nfet | 10 / 2 | 53 | 66 | 68 | 74 | 63 | 59 | 53 | 53 | 68 | 68 | 80 | 53 | 57 |
| caebuf_bias | XMR2C | nfet | 8 / 1 | 244 | 532 | 254 | 404 | 801 | 648 | 244 | 244 | 304 | 304 | 758 | 294 | 446 |
| caebuf_bias | XMR3 | pfet | 20 / 2 | 44 | 69 | 44 | 84 | 86 | 50 | 47 | 47 | 44 | 44 | 87 | 46 | 83 |
| caebuf_bias | XMR3C | pfet | 16 / 0.5 | 706 | 850 | 1020 | 730 | 706 | 993 | 1045 | 1045 | 971 | 971 | 727 | 996 | 709 |
| caebuf_bias | XMR4 | pfet | 1.4 / 1 | 653 | 867 | 661 | 658 | 1077 | 1071 | 728 | 728 | 653 | 653 | 1009 | 719 | 724 |
| caebuf_bias | XMR4B | pfet | 0.42 / 1.6 | 597 | 827 | 606 | 623 | 1044 | 1031 | 691 | 691 | 597 | 597 | 974 | 680 | 691 |
| caebuf_bias | XMR5 | nfet | 1 / 3 | 500 | 568 | 647 | 541 | 501 | 607 | 592 | 592 | 661 | 661 | 542 | 606 | 500 |
| caebuf_bias | XMR5B | nfet | 0.5 / 3 | 492 | 563 | 646 | 536 | 493 | 602 | 583 | 583 | 664 | 664 | 537 | 601 | 492 |
| caebuf_bias | XMR6 | nfet | 10 / 2 | 293 | 595 | 325 | 466 | 861 | 713 | 293 | 293 | 390 | 390 | 822 | 358 | 505 |
| caebuf_bias | XMR7 | pfet | 1.4 / 1 | 836 | 951 | 1080 | 862 | 837 | 1055 | 1116 | 1116 | 1019 | 1019 | 863 | 1055 | 836 |
| caebuf_bias | XMR7B | pfet | 0.42 / 1.6 | 803 | 911 | 1026 | 827 | 804 | 1016 | 1079 | 1079 | 963 | 963 | 828 | 1015 | 803 |
| caebuf_bias | XMFS1N1 | nfet | 0.42 / 0.5 |  | -688 | -497 | -687 | -878 | -629 | -519 | -519 | -485 | -485 | -862 | -512 | -708 |
| caebuf_bias | XMFS1N2 | nfet | 0.42 / 0.5 |  | -688 | -497 | -687 | -878 | -629 | -519 | -519 | -485 | -485 | -862 | -512 | -708 |
| caebuf_bias | XMFS1NF | nfet | 0.42 / 0.5 |  | 1759 | 1589 | 1572 | 1931 | 1948 | 1588 | 1588 | 1588 | 1588 | 1932 | 1588 | 1571 |
| caebuf_bias | XMFS1P1 | pfet | 2 / 0.5 |  | 1118 | 833 | 1051 | 1366 | 1145 | 783 | 783 | 892 | 892 | 1354 | 843 | 1064 |
| caebuf_bias | XMFS1P2 | pfet | 2 / 0.5 |  | 592 | 718 | 461 | 506 | 765 | 768 | 768 | 658 | 658 | 518 | 707 | 449 |
| caebuf_bias | XMFS1PF | pfet | 0.42 / 1 |  | 591 | 716 | 460 | 507 | 765 | 767 | 767 | 658 | 658 | 517 | 708 | 449 |
| caebuf_bias | XMFS2N | nfet | 0.42 / 0.5 |  | 1759 | 1589 | 1572 | 1931 | 1948 | 1588 | 1588 | 1588 | 1588 | 1932 | 1588 | 1571 |
| caebuf_bias | XMFS2P | pfet | 1 / 0.5 |  | -774 | -504 | -700 | -1034 | -829 | -465 | -465 | -566 | -566 | -1014 | -527 | -722 |
| caebuf_bias | XMSR1 | nfet | 0.42 / 0.5 |  | 549 | 624 | 516 | 483 | 591 | 579 | 579 | 636 | 636 | 516 | 591 | 483 |
| caebuf_bias | XMSR1G | nfet | 0.42 / 0.5 |  | -688 | -497 | -687 | -878 | -629 | -519 | -519 | -485 | -485 | -862 | -512 | -708 |
| caebuf_bias | XMSR5N | nfet | 0.42 / 0.5 |  | -258 | -46 | -144 | -479 | -318 | -131 | -131 | -39 | -39 | -409 | -103 | -238 |
| caebuf_bias | XMSR5P | pfet | 0.42 / 0.5 |  | -48 | -37 | -59 | -58 | -37 | -37 | -37 | -37 | -37 | -59 | -37 | -58 |
| caebuf_bias | XMSR5G | nfet | 0.42 / 0.5 |  | 710 | 770 | 706 | 655 | 722 | 705 | 705 | 782 | 782 | 711 | 717 | 651 |
| caebuf_bias | XMSR7N | nfet | 0.42 / 0.5 |  | -321 | -321 | -324 | -298 | -309 | -377 | -377 | -264 | -264 | -290 | -329 | -331 |
| caebuf_bias | XMSR7P | pfet | 0.42 / 0.5 |  | -48 | -38 | -57 | -87 | -37 | -38 | -38 | -37 | -37 | -68 | -37 | -57 |
| caebuf_bias | XMSR7G | pfet | 0.42 / 0.5 |  | 1091 | 1205 | 1019 | 984 | 1177 | 1238 | 1238 | 1140 | 1140 | 1023 | 1172 | 980 |
| caebuf_rfc | XMT | nfet | 40 / 2 | -27 | 215 | 171 | 222 | 252 | 202 | 210 | 210 | 162 | 162 | 223 | 200 | 250 |
| caebuf_rfc | XM1A | nfet | 16 / 1 | 824 | 1291 | 1211 | 1060 | 1388 | 1537 | 1170 | 1170 | 1222 | 1222 | 1416 | 1181 | 1032 |
| caebuf_rfc | XM1B | nfet | 16 / 1 | 28 | 579 | 305 | 468 | 843 | 676 | 236 | 236 | 387 | 387 | 827 | 318 | 485 |
| caebuf_rfc | XM2A | nfet | 16 / 1 | 824 | 1290 | 1211 | 1060 | 1388 | 1536 | 1170 | 1170 | 1221 | 1221 | 1415 | 1181 | 1032 |
| caebuf_rfc | XM2B | nfet | 16 / 1 | 28 | 579 | 305 | 468 | 843 | 676 | 236 | 236 | 387 | 387 | 827 | 318 | 485 |
| caebuf_rfc | XM3B | pfet | 16 / 0.35 | 668 | 823 | 997 | 714 | 671 | 958 | 1030 | 1030 | 925 | 925 | 714 | 957 | 671 |
| caebuf_rfc | XM3A | pfet | 48 / 0.35 | 91 | 112 | 92 | 123 | 127 | 98 | 96 | 96 | 91 | 91 | 126 | 96 | 124 |
| caebuf_rfc | XM4B | pfet | 16 / 0.35 | 668 | 823 | 997 | 714 | 671 | 958 | 1030 | 1030 | 925 | 925 | 714 | 957 | 671 |
| caebuf_rfc | XM4A | pfet | 48 / 0.35 | 90 | 112 | 91 | 122 | 127 | 98 | 96 | 96 | 91 | 91 | 125 | 96 | 124 |
| caebuf_rfc | XM5 | pfet | 32 / 0.5 | 45 | 117 | 88 | 46 | 168 | 217 | 129 | 129 | 152 | 152 | 55 | 204 | 158 |
| caebuf_rfc | XM6 | pfet | 32 / 0.5 | 37 | 105 | 74 | 38 | 155 | 187 | 101 | 101 | 139 | 139 | 41 | 183 | 151 |
| caebuf_rfc | XM7 | nfet | 16 / 1 | 356 | 418 | 486 | 379 | 360 | 464 | 452 | 452 | 500 | 500 | 376 | 466 | 363 |
| caebuf_rfc | XM8 | nfet | 16 / 1 | 334 | 413 | 499 | 352 | 340 | 488 | 471 | 471 | 509 | 509 | 356 | 483 | 336 |
| caebuf_rfc | XM9 | nfet | 5 / 1.5 | 47 | 67 | 85 | 64 | 51 | 74 | 72 | 72 | 84 | 84 | 67 | 72 | 48 |
| caebuf_rfc | XM10 | nfet | 5 / 1.5 | 47 | 67 | 85 | 64 | 51 | 74 | 72 | 72 | 84 | 84 | 67 | 72 | 48 |
| caebuf_classab | XMABP | pfet | 6 / 0.5 | 511 | 770 | 614 | 643 | 910 | 879 | 631 | 631 | 538 | 538 | 986 | 538 | 567 |
| caebuf_classab | XMABN | nfet | 1.5 / 0.5 | 515 | 769 | 614 | 636 | 910 | 883 | 629 | 629 | 542 | 542 | 984 | 536 | 562 |
| caebuf_classab | XMFN | nfet | 0.75 / 0.5 |  | 750 | 605 | 612 | 881 | 861 | 604 | 604 | 535 | 535 | 957 | 519 | 536 |
| caebuf_classab | XMFP | pfet | 14 / 0.5 |  | 759 | 620 | 613 | 884 | 884 | 631 | 631 | 543 | 543 | 960 | 541 | 537 |
| caebuf_classab | XMCA | nfet | 1 / 0.5 |  | off | off | off | off | off | off | off | off | off | off | off | off |
| caebuf_classab | XMD | pfet | 8 / 0.15 | 356 | 581 | 816 | 503 | 356 | 675 | 822 | 822 | 682 | 682 | 503 | 675 | 356 |
| caebuf_classab | XMLS | pfet | 20 / 2 | 39 | 64 | 39 | 78 | 82 | 45 | 41 | 41 | 39 | 39 | 81 | 42 | 79 |
| caebuf_classab | XMLSC | pfet | 16 / 0.5 | 49 | 120 | 92 | 49 | 166 | 206 | 121 | 121 | 156 | 156 | 52 | 202 | 163 |
| caebuf_classab | XMLKC | nfet | 8 / 1 | 295 | 623 | 320 | 515 | 917 | 714 | 301 | 301 | 388 | 388 | 863 | 366 | 569 |
| caebuf_classab | XMLK | nfet | 10 / 2 | 54 | 66 | 68 | 74 | 63 | 60 | 54 | 54 | 68 | 68 | 80 | 54 | 58 |
| caebuf_classab | XMH | pfet | 40 / 2 | 163 | 233 | 163 | 193 | 314 | 281 | 189 | 189 | 233 | 233 | 201 | 271 | 305 |
| caebuf_classab | XD1 | pfet | 14 / 0.5 | 749 | 891 | 1047 | 784 | 754 | 1018 | 1078 | 1078 | 983 | 983 | 788 | 1014 | 749 |
| caebuf_classab | XMDR | pfet | 8 / 0.15 | 353 | 580 | 817 | 502 | 353 | 674 | 824 | 824 | 683 | 683 | 500 | 676 | 355 |
| caebuf_classab | XD2 | pfet | 8 / 0.5 | 863 | 979 | 1111 | 872 | 867 | 1105 | 1149 | 1149 | 1060 | 1060 | 875 | 1101 | 863 |
| caebuf_classab | XMG1 | nfet | 20 / 2 | 430 | 769 | 459 | 673 | 1065 | 847 | 430 | 430 | 523 | 523 | 1028 | 494 | 711 |
| caebuf_classab | XMAP | nfet | 10 / 2 | 55 | 353 | 149 | 286 | 533 | 398 | 89 | 89 | 131 | 131 | 633 | 55 | 187 |
| caebuf_classab | XMAN | pfet | 20 / 2 | -9 | 319 | 14 | 165 | 610 | 452 | 124 | 124 | -9 **fail** | -9 **fail** | 524 | 93 | 252 |
| caebuf_classab | XD4 | nfet | 2 / 0.5 | 624 | 701 | 789 | 669 | 625 | 747 | 729 | 729 | 804 | 804 | 670 | 747 | 624 |
| caebuf_classab | XD3 | nfet | 4 / 0.5 | 488 | 557 | 635 | 525 | 489 | 601 | 587 | 587 | 647 | 647 | 525 | 601 | 488 |
| caebuf_output | XMP | pfet | 100 / 0.5 | 388 | 824 | 654 | 638 | 997 | 1010 | 653 | 653 | 656 | 656 | 996 | 654 | 640 |
| caebuf_output | XMN | nfet | 40 / 0.5 | 574 | 838 | 850 | 828 | 827 | 848 | 850 | 850 | 851 | 851 | 826 | 850 | 830 |
| caebuf_output | XMFO1N1 | nfet | 0.42 / 0.5 |  | -688 | -497 | -687 | -878 | -629 | -519 | -519 | -485 | -485 | -862 | -512 | -708 |
| caebuf_output | XMFO1N2 | nfet | 0.42 / 0.5 |  | -688 | -497 | -687 | -878 | -629 | -519 | -519 | -485 | -485 | -862 | -512 | -708 |
| caebuf_output | XMFO1NF | nfet | 0.42 / 0.5 |  | 1759 | 1589 | 1572 | 1931 | 1948 | 1588 | 1588 | 1588 | 1588 | 1932 | 1588 | 1571 |
| caebuf_output | XMFO1P1 | pfet | 2 / 0.5 |  | 1118 | 833 | 1051 | 1366 | 1145 | 783 | 783 | 892 | 892 | 1354 | 843 | 1064 |
| caebuf_output | XMFO1P2 | pfet | 2 / 0.5 |  | 592 | 718 | 461 | 506 | 765 | 768 | 768 | 658 | 658 | 518 | 707 | 449 |
| caebuf_output | XMFO1PF | pfet | 0.42 / 1 |  | 591 | 716 | 460 | 507 | 765 | 767 | 767 | 658 | 658 | 517 | 708 | 449 |
| caebuf_output | XMFO2N | nfet | 0.42 / 0.5 |  | 1759 | 1589 | 1572 | 1931 | 1948 | 1588 | 1588 | 1588 | 1588 | 1932 | 1588 | 1571 |
| caebuf_output | XMFO2P | pfet | 1 / 0.5 |  | -774 | -504 | -700 | -1034 | -829 | -465 | -465 | -566 | -566 | -1014 | -527 | -722 |
| caebuf_output | XMSZP | pfet | 10 / 0.15 |  | -465 | -287 | -448 | -575 | -444 | -222 | -222 | -310 | -310 | -663 | -236 | -402 |
| caebuf_output | XMSZN | nfet | 4 / 0.15 |  | -215 | -69 | -184 | -312 | -189 | -124 | -124 | -61 | -61 | -299 | -111 | -220 |
| caebuf_pd | XMEN1N | nfet | 0.42 / 0.5 |  | -688 | -497 | -687 | -878 | -629 | -519 | -519 | -485 | -485 | -862 | -512 | -708 |
| caebuf_pd | XMEN1P | pfet | 2 / 0.5 |  | 1757 | 1587 | 1569 | 1929 | 1946 | 1587 | 1587 | 1587 | 1587 | 1929 | 1586 | 1569 |
| caebuf_pd | XMEN2N | nfet | 0.42 / 0.5 |  | 1759 | 1589 | 1572 | 1931 | 1948 | 1588 | 1588 | 1588 | 1588 | 1932 | 1588 | 1571 |
| caebuf_pd | XMEN2P | pfet | 1 / 0.5 |  | -774 | -504 | -700 | -1034 | -829 | -465 | -465 | -566 | -566 | -1014 | -527 | -722 |
| caebuf_pd | XMRDP | pfet | 10 / 2 |  | -51 | -44 | -60 | -57 | -41 | -41 | -41 | -45 | -45 | -59 | -42 | -58 |
| caebuf_pd | XMRDN1 | nfet | 5 / 2 |  | 1679 | 1520 | 1482 | 1840 | 1878 | 1519 | 1519 | 1521 | 1521 | 1840 | 1520 | 1482 |
| caebuf_pd | XMRDN2 | nfet | 5 / 2 |  | -41 | -31 | -50 | -49 | -30 | -31 | -31 | -31 | -31 | -50 | -31 | -50 |
| caebuf_pd | XMRDC | nfet | 0.42 / 0.5 |  | 1725 | 1559 | 1535 | 1893 | 1917 | 1557 | 1557 | 1560 | 1560 | 1894 | 1558 | 1534 |
| caebuf_pd | XMHN1 | nfet | 0.42 / 0.5 |  | -688 | -497 | -687 | -878 | -629 | -519 | -519 | -485 | -485 | -862 | -512 | -708 |
| caebuf_pd | XMHN2 | nfet | 0.42 / 0.5 |  | -674 | -486 | -669 | -861 | -619 | -508 | -508 | -474 | -474 | -844 | -502 | -690 |
| caebuf_pd | XMHP1 | pfet | 0.42 / 0.5 |  | 1757 | 1587 | 1569 | 1928 | 1946 | 1587 | 1587 | 1587 | 1587 | 1929 | 1586 | 1568 |
| caebuf_pd | XMHP2 | pfet | 0.42 / 0.5 |  | 1757 | 1587 | 1569 | 1928 | 1946 | 1587 | 1587 | 1587 | 1587 | 1929 | 1586 | 1568 |
| caebuf_pd | XMRLN | nfet | 0.42 / 0.5 |  | 1759 | 1589 | 1572 | 1931 | 1948 | 1588 | 1588 | 1588 | 1588 | 1932 | 1588 | 1571 |
| caebuf_pd | XMRLP | pfet | 1 / 0.5 |  | -774 | -504 | -700 | -1034 | -829 | -465 | -465 | -566 | -566 | -1014 | -527 | -722 |
| caebuf_pd | XMCBN | nfet | 1 / 0.5 |  | 549 | 624 | 517 | 484 | 592 | 580 | 580 | 636 | 636 | 517 | 592 | 485 |
| caebuf_pd | XMCBNC | nfet | 0.42 / 0.5 |  | 710 | 770 | 706 | 655 | 722 | 705 | 705 | 782 | 782 | 711 | 717 | 651 |
| caebuf_pd | XMCBP | pfet | 0.42 / 0.5 |  | 1026 | 1158 | 933 | 908 | 1134 | 1184 | 1184 | 1108 | 1108 | 933 | 1134 | 908 |
| caebuf_pd | XMCBPC | pfet | 0.42 / 0.5 |  | 1091 | 1205 | 1019 | 984 | 1177 | 1238 | 1238 | 1140 | 1140 | 1023 | 1172 | 980 |
| caebuf_pd | XMCGP | pfet | 0.42 / 0.5 |  | 934 | 1091 | 822 | 792 | 1068 | 1126 | 1126 | 1024 | 1024 | 829 | 1061 | 785 |
| caebuf_pd | XMCABN | nfet | 0.42 / 0.5 |  | 1355 | 1501 | 1310 | 1226 | 1424 | 1392 | 1392 | 1525 | 1525 | 1312 | 1423 | 1225 |
| caebuf_pd | XMCGN | nfet | 0.42 / 0.5 |  | 582 | 659 | 545 | 516 | 635 | 615 | 615 | 668 | 668 | 552 | 626 | 509 |
| caebuf_pd | XMCB | nfet | 0.42 / 0.5 |  | 588 | 646 | 572 | 537 | 611 | 597 | 597 | 659 | 659 | 572 | 610 | 536 |
| caebuf_pd | XMCABP | pfet | 0.42 / 0.5 |  | 1333 | 1381 | 1199 | 1312 | 1492 | 1442 | 1442 | 1399 | 1399 | 1212 | 1475 | 1299 |
| caebuf_pd | XMCT | pfet | 0.42 / 0.5 |  | 291 | 226 | 247 | 365 | 343 | 255 | 255 | 290 | 290 | 254 | 336 | 359 |

Amplifier devices out of saturation at the other levels, margin in mV:

| Block | Device | Corner | Level (V) | Margin |
|---|---|---|---|---|
| caebuf_rfc | XMT | ss_cold | 0.65 | -21 **fail** |
| caebuf_rfc | XMT | fs_cold | 0.65 | -27 **fail** |
| caebuf_rfc | XMT | fs_cold_fastrc | 0.65 | -27 **fail** |
| caebuf_classab | XMAN | fs_cold | 0.65 | -9 **fail** |
| caebuf_classab | XMAN | fs_cold | 1.15 | -9 **fail** |
| caebuf_classab | XMAN | fs_cold_fastrc | 0.65 | -9 **fail** |
| caebuf_classab | XMAN | fs_cold_fastrc | 1.15 | -9 **fail** |
