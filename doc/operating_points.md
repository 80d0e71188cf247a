Written by tools/operating_points.py through `make doc/operating_points.md`. The figures are from the schematic: ngspice 45 ran the caebuf top cell, with no wiring between its blocks, in the application circuit at the five corners of signoff/caebuf.limits.toml and the crossings of tools/sweeps.py, and each figure is the final value of a 20 us transient that has reached a steady state.

# Operating points, default mode

FAST is at VSS, so every bias current runs at 1 uA per unit.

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

8 conditions fail:

- V(P1) - V(S), M1b is 0.083 V at sf_cold, level 1.15 V
- V(P1) - V(S), M1b is 0.083 V at sf_cold_fastrc, level 1.15 V
- V(P2) - V(S), M2b is 0.083 V at sf_cold, level 1.15 V
- V(P2) - V(S), M2b is 0.083 V at sf_cold_fastrc, level 1.15 V
- V(P2) - V(S), M2b is 0.062 V at sf_cold, INN at 1.15 V with INP at 0.9 V
- V(P2) - V(S), M2b is 0.062 V at sf_cold_fastrc, INN at 1.15 V with INP at 0.9 V
- XMT of caebuf_rfc is out of saturation by 4 mV at fs_cold, level 0.65 V
- XMT of caebuf_rfc is out of saturation by 4 mV at fs_cold_fastrc, level 0.65 V

The least saturation margin of an amplifier device over every corner and level is -4 mV, in XMT of caebuf_rfc at fs_cold_fastrc, level 0.65 V.
At the first instant of a step the least margin of the conducting input half is 8 mV, in XM2B at sf_cold_fastrc, step to 1.15 V.

Under the 50 mV that the design aims at: XMT of caebuf_rfc, 4 mV at ss_cold, level 0.65 V; XM2B of caebuf_rfc, 8 mV at sf_cold_fastrc, step to 1.15 V; XM2B of caebuf_rfc, 8 mV at sf_cold, step to 1.15 V; XMT of caebuf_rfc, 29 mV at ff_cold_lowvdd, level 0.65 V; XMT of caebuf_rfc, 31 mV at ff_cold, level 0.65 V; XMT of caebuf_rfc, 38 mV at sf_cold_fastrc, level 0.65 V; XMT of caebuf_rfc, 38 mV at sf_cold, level 0.65 V; XM2B of caebuf_rfc, 44 mV at sf_cold, level 1.15 V; XM2B of caebuf_rfc, 44 mV at sf_cold_fastrc, level 1.15 V; XM1B of caebuf_rfc, 44 mV at sf_cold_fastrc, level 1.15 V; XM1B of caebuf_rfc, 44 mV at sf_cold, level 1.15 V; XMT of caebuf_rfc, 49 mV at tt, level 0.65 V.

## Headroom

Voltages are in volts. The level is that of INP and the input source, and the V(INN) row gives the voltage that INN reached at each corner. I(MFP) / I(MFP + MFN) is the share of the floating source's current that its pmos carries: below about 0.2 the pmos is near cut-off and node A becomes a slow pole of the recycling path.

| Level | Condition | At least | tt | ss_cold | ss_hot | ff_hot | ff_cold | sf_cold | sf_cold_fastrc | fs_cold | fs_cold_fastrc | ss_hot_highvdd | ff_cold_lowvdd | ff_hot_lowvdd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.65 | V(INN) | | 0.650 | 0.650 | 0.650 | 0.650 | 0.650 | 0.650 | 0.650 | 0.650 | 0.650 | 0.650 | 0.650 | 0.650 |
| 0.65 | VDD - V(T) | 0.2 | 0.336 | 0.266 | 0.302 | 0.419 | 0.377 | 0.289 | 0.289 | 0.335 | 0.335 | 0.310 | 0.370 | 0.411 |
| 0.65 | V(VABP) | 0.1 | 0.459 | 0.234 | 0.408 | 0.656 | 0.485 | 0.174 | 0.174 | 0.216 | 0.216 | 0.753 | 0.141 | 0.311 |
| 0.65 | VDD - V(VABN) | 0.1 | 0.476 | 0.145 | 0.341 | 0.785 | 0.585 | 0.258 | 0.258 | 0.114 | 0.114 | 0.700 | 0.226 | 0.426 |
| 0.65 | V(T) - V(VGN) | 0.15 | 0.869 | 0.682 | 0.756 | 1.027 | 0.958 | 0.708 | 0.708 | 0.599 | 0.599 | 1.101 | 0.614 | 0.683 |
| 0.65 | V(P1) - V(S), M1b | 0.1 | 0.855 | 0.566 | 0.754 | 1.128 | 0.936 | 0.496 | 0.496 | 0.649 | 0.649 | 1.112 | 0.578 | 0.770 |
| 0.65 | V(P2) - V(S), M2b | 0.1 | 0.855 | 0.566 | 0.754 | 1.128 | 0.936 | 0.496 | 0.496 | 0.649 | 0.649 | 1.112 | 0.578 | 0.770 |
| 0.65 | I(MFP) / I(MFP + MFN) | 0.2 | 0.709 | 0.402 | 0.828 | 0.790 | 0.274 | 0.246 | 0.246 | 0.401 | 0.401 | 0.819 | 0.300 | 0.802 |
| 0.9 | V(INN) | | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| 0.9 | VDD - V(T) | 0.2 | 0.335 | 0.262 | 0.302 | 0.419 | 0.376 | 0.289 | 0.289 | 0.329 | 0.329 | 0.310 | 0.369 | 0.412 |
| 0.9 | V(VABP) | 0.1 | 0.459 | 0.234 | 0.408 | 0.656 | 0.485 | 0.174 | 0.174 | 0.216 | 0.216 | 0.753 | 0.141 | 0.311 |
| 0.9 | VDD - V(VABN) | 0.1 | 0.476 | 0.145 | 0.341 | 0.785 | 0.585 | 0.258 | 0.258 | 0.114 | 0.114 | 0.700 | 0.226 | 0.426 |
| 0.9 | V(T) - V(VGN) | 0.15 | 0.873 | 0.692 | 0.760 | 1.031 | 0.963 | 0.711 | 0.711 | 0.613 | 0.613 | 1.105 | 0.618 | 0.686 |
| 0.9 | V(P1) - V(S), M1b | 0.1 | 0.649 | 0.359 | 0.549 | 0.923 | 0.730 | 0.290 | 0.290 | 0.441 | 0.441 | 0.907 | 0.373 | 0.565 |
| 0.9 | V(P2) - V(S), M2b | 0.1 | 0.649 | 0.359 | 0.549 | 0.923 | 0.730 | 0.290 | 0.290 | 0.441 | 0.441 | 0.907 | 0.373 | 0.565 |
| 0.9 | I(MFP) / I(MFP + MFN) | 0.2 | 0.739 | 0.553 | 0.843 | 0.806 | 0.372 | 0.315 | 0.315 | 0.604 | 0.604 | 0.835 | 0.387 | 0.816 |
| 1.15 | V(INN) | | 1.150 | 1.150 | 1.150 | 1.150 | 1.150 | 1.150 | 1.150 | 1.150 | 1.150 | 1.150 | 1.150 | 1.150 |
| 1.15 | VDD - V(T) | 0.2 | 0.336 | 0.265 | 0.304 | 0.420 | 0.377 | 0.294 | 0.294 | 0.331 | 0.331 | 0.310 | 0.372 | 0.413 |
| 1.15 | V(VABP) | 0.1 | 0.459 | 0.234 | 0.408 | 0.656 | 0.485 | 0.174 | 0.174 | 0.216 | 0.216 | 0.753 | 0.141 | 0.311 |
| 1.15 | VDD - V(VABN) | 0.1 | 0.476 | 0.145 | 0.341 | 0.785 | 0.585 | 0.258 | 0.258 | 0.114 | 0.114 | 0.700 | 0.226 | 0.426 |
| 1.15 | V(T) - V(VGN) | 0.15 | 0.874 | 0.691 | 0.761 | 1.033 | 0.965 | 0.705 | 0.705 | 0.613 | 0.613 | 1.107 | 0.617 | 0.687 |
| 1.15 | V(P1) - V(S), M1b | 0.1 | 0.440 | 0.152 | 0.341 | 0.714 | 0.521 | 0.083 **fail** | 0.083 **fail** | 0.234 | 0.234 | 0.699 | 0.165 | 0.357 |
| 1.15 | V(P2) - V(S), M2b | 0.1 | 0.440 | 0.152 | 0.341 | 0.714 | 0.521 | 0.083 **fail** | 0.083 **fail** | 0.234 | 0.234 | 0.699 | 0.165 | 0.357 |
| 1.15 | I(MFP) / I(MFP + MFN) | 0.2 | 0.750 | 0.546 | 0.848 | 0.815 | 0.401 | 0.215 | 0.215 | 0.612 | 0.612 | 0.843 | 0.381 | 0.823 |

## Input stage during a step

At the first instant of a 0.5 V input step the output has not moved, so INN sits at the new input level while INP stays at 0.9 V and the whole tail current flows in one side of the pair. These runs hold INN at the level through 1 kohm with the feedback network removed, and OUT rails against 100 kohm to the reference.

| INN (V) | Condition | At least | tt | ss_cold | ss_hot | ff_hot | ff_cold | sf_cold | sf_cold_fastrc | fs_cold | fs_cold_fastrc | ss_hot_highvdd | ff_cold_lowvdd | ff_hot_lowvdd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.65 | V(P1) - V(S), M1b | 0.1 | 0.609 | 0.329 | 0.509 | 0.880 | 0.697 | 0.260 | 0.260 | 0.411 | 0.411 | 0.864 | 0.342 | 0.525 |
| 0.65 | V(P2) - V(S), M2b | 0.1 | 0.944 | 0.683 | 0.819 | 1.195 | 1.057 | 0.614 | 0.614 | 0.766 | 0.766 | 1.178 | 0.698 | 0.836 |
| 0.65 | saturation margin of XM1B (mV) | 0 | 546 | 279 | 435 | 807 | 648 | 209 | 209 | 361 | 361 | 790 | 292 | 451 |
| 0.65 | saturation margin of XM2B (mV) | 0 | 901 | 651 | 769 | 1144 | 1025 | 582 | 582 | 733 | 733 | 1128 | 665 | 785 |
| 1.15 | V(P1) - V(S), M1b | 0.1 | 0.747 | 0.487 | 0.624 | 0.998 | 0.860 | 0.417 | 0.417 | 0.571 | 0.571 | 0.982 | 0.501 | 0.640 |
| 1.15 | V(P2) - V(S), M2b | 0.1 | 0.408 | 0.128 | 0.307 | 0.680 | 0.498 | 0.062 **fail** | 0.062 **fail** | 0.210 | 0.210 | 0.665 | 0.141 | 0.322 |
| 1.15 | saturation margin of XM1B (mV) | 0 | 704 | 454 | 572 | 946 | 826 | 383 | 383 | 537 | 537 | 930 | 468 | 588 |
| 1.15 | saturation margin of XM2B (mV) | 0 | 343 | 75 | 230 | 605 | 447 | 8 | 8 | 158 | 158 | 588 | 89 | 246 |

## Output idle current

The idle current is the drain current of the output devices of caebuf_output, read from each device's [id] in the kit's inner model, at the application's rest (0.9 V). The VDD pin current of the whole macro is given beside it. Currents are in uA.

| Current | tt | ss_cold | ss_hot | ff_hot | ff_cold | sf_cold | sf_cold_fastrc | fs_cold | fs_cold_fastrc | ss_hot_highvdd | ff_cold_lowvdd | ff_hot_lowvdd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Drain current of XMP, XMFO1P1, XMFO1P2, XMFO1PF, XMFO2P, XMSZP | 12.45 | 13.88 | 10.44 | 11.96 | 16.92 | 14.01 | 14.01 | 13.82 | 13.82 | 12.11 | 13.90 | 10.27 |
| Drain current of XMN, XMFO1N1, XMFO1N2, XMFO1NF, XMFO2N, XMSZN | 12.45 | 13.88 | 10.44 | 11.96 | 16.92 | 14.01 | 14.01 | 13.82 | 13.82 | 12.11 | 13.90 | 10.27 |
| VDD pin current | 28.01 | 28.83 | 26.36 | 27.90 | 31.89 | 28.32 | 28.32 | 29.01 | 29.01 | 28.31 | 28.45 | 25.94 |

## Saturation margins

The margin is |Vds| - |Vdsat| in mV, from [vds] and [vdsat] of each device's inner model, at the application's rest (0.9 V) at each corner, and the least over every corner and all three levels. A negative margin fails. The devices of caebuf_pd are switches and logic, fully on or off in operation, and are listed without a flag. The slew-recovery clamp XMCA of caebuf_classab is off at rest and conducts only in a falling slew.

| Block | Device | Type | W / L (um) | Least | tt | ss_cold | ss_hot | ff_hot | ff_cold | sf_cold | sf_cold_fastrc | fs_cold | fs_cold_fastrc | ss_hot_highvdd | ff_cold_lowvdd | ff_hot_lowvdd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| caebuf_bias | XMR1A | nfet | 5 / 2 | 70 | 82 | 82 | 92 | 82 | 74 | 70 | 70 | 81 | 81 | 96 | 70 | 78 |
| caebuf_bias | XMR1B | nfet | 5 / 2 | 70 | 82 | 82 | 92 | 82 | 74 | 70 | 70 | 81 | 81 | 96 | 70 | 78 |
| caebuf_bias | XMR1C | nfet | 8 / 1 | 280 | 362 | 458 | 302 | 280 | 434 | 426 | 426 | 470 | 470 | 298 | 438 | 284 |
| caebuf_bias | XMR2 | nfet | 10 / 2 | 69 | 83 | 80 | 92 | 85 | 76 | 70 | 70 | 80 | 80 | 98 | 69 | 80 |
| caebuf_bias | XMR2C | nfet | 8 / 1 | 278 | 577 | 293 | 457 | 850 | 682 | 278 | 278 | 343 | 343 | 812 | 328 | 495 |
| caebuf_bias | XMR3 | pfet | 20 / 2 | 62 | 87 | 62 | 100 | 106 | 67 | 62 | 62 | 63 | 63 | 103 | 64 | 103 |
| caebuf_bias | XMR3C | pfet | 16 / 0.5 | 665 | 816 | 992 | 694 | 665 | 964 | 1019 | 1019 | 941 | 941 | 691 | 968 | 668 |
| caebuf_bias | XMR4 | pfet | 1.4 / 1 | 697 | 920 | 707 | 723 | 1132 | 1111 | 770 | 770 | 697 | 697 | 1075 | 760 | 779 |
| caebuf_bias | XMR4B | pfet | 0.42 / 1.6 |  | off | off | off | off | off | off | off | off | off | off | off | off |
| caebuf_bias | XMR5 | nfet | 1 / 3 | 495 | 562 | 641 | 535 | 496 | 603 | 587 | 587 | 655 | 655 | 536 | 601 | 495 |
| caebuf_bias | XMR5B | nfet | 0.5 / 3 |  | off | off | off | off | off | off | off | off | off | off | off | off |
| caebuf_bias | XMR6 | nfet | 10 / 2 | 333 | 644 | 364 | 527 | 916 | 751 | 333 | 333 | 426 | 426 | 883 | 396 | 560 |
| caebuf_bias | XMR7 | pfet | 1.4 / 1 | 825 | 942 | 1074 | 850 | 826 | 1049 | 1110 | 1110 | 1013 | 1013 | 851 | 1048 | 825 |
| caebuf_bias | XMR7B | pfet | 0.42 / 1.6 |  | off | off | off | off | off | off | off | off | off | off | off | off |
| caebuf_bias | XMFS1N1 | nfet | 0.42 / 0.5 |  | 1325 | 1048 | 1210 | 1559 | 1416 | 1126 | 1126 | 1026 | 1026 | 1518 | 1104 | 1250 |
| caebuf_bias | XMFS1N2 | nfet | 0.42 / 0.5 |  | 389 | 506 | 308 | 317 | 497 | 427 | 427 | 528 | 528 | 359 | 449 | 267 |
| caebuf_bias | XMFS1NF | nfet | 0.42 / 0.5 |  | 389 | 506 | 308 | 317 | 497 | 427 | 427 | 528 | 528 | 359 | 449 | 267 |
| caebuf_bias | XMFS1P1 | pfet | 2 / 0.5 |  | -739 | -474 | -664 | -989 | -794 | -442 | -442 | -531 | -531 | -965 | -499 | -690 |
| caebuf_bias | XMFS1P2 | pfet | 2 / 0.5 |  | -739 | -474 | -664 | -989 | -794 | -442 | -442 | -531 | -531 | -965 | -499 | -690 |
| caebuf_bias | XMFS1PF | pfet | 0.42 / 1 |  | 1756 | 1585 | 1566 | 1929 | 1946 | 1586 | 1586 | 1586 | 1586 | 1926 | 1586 | 1569 |
| caebuf_bias | XMFS2N | nfet | 0.42 / 0.5 |  | -688 | -497 | -687 | -878 | -629 | -519 | -519 | -485 | -485 | -862 | -512 | -708 |
| caebuf_bias | XMFS2P | pfet | 1 / 0.5 |  | 1758 | 1587 | 1569 | 1930 | 1947 | 1587 | 1587 | 1587 | 1587 | 1929 | 1587 | 1570 |
| caebuf_bias | XMSR1 | nfet | 0.42 / 0.5 |  | -396 | -154 | -343 | -614 | -401 | -242 | -242 | -125 | -125 | -571 | -216 | -402 |
| caebuf_bias | XMSR1G | nfet | 0.42 / 0.5 |  | 517 | 597 | 479 | 446 | 565 | 553 | 553 | 609 | 609 | 479 | 565 | 446 |
| caebuf_bias | XMSR5N | nfet | 0.42 / 0.5 |  | 685 | 746 | 675 | 630 | 704 | 687 | 687 | 758 | 758 | 680 | 699 | 626 |
| caebuf_bias | XMSR5P | pfet | 0.42 / 0.5 |  | 678 | 741 | 668 | 622 | 698 | 682 | 682 | 753 | 753 | 671 | 694 | 618 |
| caebuf_bias | XMSR5G | nfet | 0.42 / 0.5 |  | -688 | -497 | -687 | -878 | -629 | -519 | -519 | -485 | -485 | -862 | -512 | -708 |
| caebuf_bias | XMSR7N | nfet | 0.42 / 0.5 |  | 1053 | 1177 | 971 | 941 | 1149 | 1208 | 1208 | 1114 | 1114 | 974 | 1145 | 939 |
| caebuf_bias | XMSR7P | pfet | 0.42 / 0.5 |  | 1054 | 1177 | 973 | 943 | 1149 | 1208 | 1208 | 1114 | 1114 | 977 | 1145 | 939 |
| caebuf_bias | XMSR7G | pfet | 0.42 / 0.5 |  | -800 | -527 | -719 | -1055 | -862 | -481 | -481 | -613 | -613 | -1024 | -567 | -756 |
| caebuf_rfc | XMT | nfet | 40 / 2 | -4 | 251 | 202 | 264 | 294 | 233 | 240 | 240 | 192 | 192 | 266 | 230 | 292 |
| caebuf_rfc | XM1A | nfet | 16 / 1 | 801 | 1270 | 1192 | 1041 | 1364 | 1516 | 1152 | 1152 | 1200 | 1200 | 1396 | 1161 | 1009 |
| caebuf_rfc | XM1B | nfet | 16 / 1 | 44 | 600 | 321 | 490 | 865 | 692 | 252 | 252 | 403 | 403 | 849 | 335 | 507 |
| caebuf_rfc | XM2A | nfet | 16 / 1 | 801 | 1269 | 1191 | 1040 | 1364 | 1516 | 1151 | 1151 | 1200 | 1200 | 1396 | 1160 | 1009 |
| caebuf_rfc | XM2B | nfet | 16 / 1 | 44 | 600 | 321 | 490 | 865 | 692 | 252 | 252 | 403 | 403 | 848 | 335 | 507 |
| caebuf_rfc | XM3B | pfet | 16 / 0.35 | 631 | 789 | 970 | 676 | 633 | 930 | 1002 | 1002 | 898 | 898 | 676 | 930 | 633 |
| caebuf_rfc | XM3A | pfet | 48 / 0.35 | 100 | 120 | 100 | 127 | 134 | 107 | 103 | 103 | 101 | 101 | 129 | 104 | 131 |
| caebuf_rfc | XM4B | pfet | 16 / 0.35 | 631 | 789 | 970 | 676 | 633 | 930 | 1002 | 1002 | 898 | 898 | 676 | 930 | 633 |
| caebuf_rfc | XM4A | pfet | 48 / 0.35 | 100 | 119 | 100 | 126 | 134 | 106 | 103 | 103 | 101 | 101 | 129 | 104 | 131 |
| caebuf_rfc | XM5 | pfet | 32 / 0.5 | 61 | 126 | 98 | 61 | 178 | 225 | 142 | 142 | 160 | 160 | 72 | 212 | 166 |
| caebuf_rfc | XM6 | pfet | 32 / 0.5 | 51 | 111 | 80 | 52 | 162 | 188 | 105 | 105 | 146 | 146 | 57 | 184 | 158 |
| caebuf_rfc | XM7 | nfet | 16 / 1 | 318 | 386 | 460 | 344 | 321 | 434 | 422 | 422 | 474 | 474 | 341 | 436 | 324 |
| caebuf_rfc | XM8 | nfet | 16 / 1 | 299 | 384 | 478 | 322 | 306 | 460 | 443 | 443 | 491 | 491 | 327 | 456 | 301 |
| caebuf_rfc | XM9 | nfet | 5 / 1.5 | 75 | 87 | 98 | 89 | 79 | 92 | 90 | 90 | 97 | 97 | 92 | 89 | 76 |
| caebuf_rfc | XM10 | nfet | 5 / 1.5 | 75 | 87 | 98 | 88 | 79 | 92 | 90 | 90 | 97 | 97 | 92 | 89 | 76 |
| caebuf_classab | XMABP | pfet | 6 / 0.5 | 552 | 810 | 644 | 686 | 956 | 915 | 664 | 664 | 564 | 564 | 1029 | 572 | 613 |
| caebuf_classab | XMABN | nfet | 1.5 / 0.5 | 554 | 811 | 644 | 683 | 958 | 919 | 664 | 664 | 565 | 565 | 1030 | 572 | 611 |
| caebuf_classab | XMFN | nfet | 0.75 / 0.5 |  | 792 | 636 | 658 | 929 | 895 | 634 | 634 | 562 | 562 | 1003 | 553 | 584 |
| caebuf_classab | XMFP | pfet | 14 / 0.5 |  | 799 | 649 | 660 | 932 | 912 | 654 | 654 | 571 | 571 | 1005 | 569 | 586 |
| caebuf_classab | XMCA | nfet | 1 / 0.5 |  | off | off | off | off | off | off | off | off | off | off | off | off |
| caebuf_classab | XMD | pfet | 8 / 0.15 | 319 | 549 | 790 | 463 | 319 | 652 | 797 | 797 | 659 | 659 | 463 | 652 | 319 |
| caebuf_classab | XMLS | pfet | 20 / 2 | 56 | 82 | 56 | 94 | 102 | 63 | 57 | 57 | 59 | 59 | 97 | 59 | 99 |
| caebuf_classab | XMLSC | pfet | 16 / 0.5 | 65 | 128 | 101 | 65 | 175 | 210 | 129 | 129 | 166 | 166 | 69 | 207 | 171 |
| caebuf_classab | XMLKC | nfet | 8 / 1 | 327 | 665 | 353 | 564 | 961 | 744 | 332 | 332 | 418 | 418 | 912 | 397 | 614 |
| caebuf_classab | XMLK | nfet | 10 / 2 | 70 | 84 | 81 | 93 | 86 | 76 | 70 | 70 | 80 | 80 | 98 | 70 | 80 |
| caebuf_classab | XMH | pfet | 40 / 2 | 182 | 253 | 182 | 216 | 335 | 297 | 205 | 205 | 250 | 250 | 226 | 286 | 325 |
| caebuf_classab | XD1 | pfet | 14 / 0.5 | 716 | 863 | 1025 | 752 | 722 | 998 | 1056 | 1056 | 962 | 962 | 757 | 992 | 716 |
| caebuf_classab | XMDR | pfet | 8 / 0.15 | 316 | 547 | 790 | 461 | 316 | 650 | 799 | 799 | 659 | 659 | 458 | 653 | 318 |
| caebuf_classab | XD2 | pfet | 8 / 0.5 | 832 | 953 | 1092 | 842 | 837 | 1086 | 1130 | 1130 | 1041 | 1041 | 847 | 1082 | 832 |
| caebuf_classab | XMG1 | nfet | 20 / 2 | 471 | 819 | 499 | 731 | 1121 | 886 | 471 | 471 | 562 | 562 | 1085 | 534 | 768 |
| caebuf_classab | XMAP | nfet | 10 / 2 | 95 | 401 | 187 | 338 | 587 | 439 | 128 | 128 | 169 | 169 | 684 | 95 | 242 |
| caebuf_classab | XMAN | pfet | 20 / 2 | 56 | 407 | 87 | 263 | 708 | 528 | 200 | 200 | 56 | 56 | 622 | 169 | 349 |
| caebuf_classab | XD4 | nfet | 2 / 0.5 | 596 | 675 | 767 | 641 | 596 | 724 | 705 | 705 | 785 | 785 | 641 | 724 | 596 |
| caebuf_classab | XD3 | nfet | 4 / 0.5 | 462 | 533 | 616 | 498 | 462 | 580 | 566 | 566 | 630 | 630 | 499 | 580 | 462 |
| caebuf_output | XMP | pfet | 100 / 0.5 | 400 | 836 | 665 | 650 | 1009 | 1023 | 665 | 665 | 665 | 665 | 1008 | 665 | 651 |
| caebuf_output | XMN | nfet | 40 / 0.5 | 585 | 846 | 857 | 838 | 837 | 855 | 857 | 857 | 857 | 857 | 836 | 857 | 839 |
| caebuf_output | XMFO1N1 | nfet | 0.42 / 0.5 |  | 1325 | 1048 | 1210 | 1559 | 1416 | 1126 | 1126 | 1026 | 1026 | 1518 | 1104 | 1250 |
| caebuf_output | XMFO1N2 | nfet | 0.42 / 0.5 |  | 389 | 506 | 308 | 317 | 497 | 427 | 427 | 528 | 528 | 359 | 449 | 267 |
| caebuf_output | XMFO1NF | nfet | 0.42 / 0.5 |  | 389 | 506 | 308 | 317 | 497 | 427 | 427 | 528 | 528 | 359 | 449 | 267 |
| caebuf_output | XMFO1P1 | pfet | 2 / 0.5 |  | -739 | -474 | -664 | -989 | -794 | -442 | -442 | -531 | -531 | -965 | -499 | -690 |
| caebuf_output | XMFO1P2 | pfet | 2 / 0.5 |  | -739 | -474 | -664 | -989 | -794 | -442 | -442 | -531 | -531 | -965 | -499 | -690 |
| caebuf_output | XMFO1PF | pfet | 0.42 / 1 |  | 1756 | 1585 | 1566 | 1929 | 1946 | 1586 | 1586 | 1586 | 1586 | 1926 | 1586 | 1569 |
| caebuf_output | XMFO2N | nfet | 0.42 / 0.5 |  | -688 | -497 | -687 | -878 | -629 | -519 | -519 | -485 | -485 | -862 | -512 | -708 |
| caebuf_output | XMFO2P | pfet | 1 / 0.5 |  | 1758 | 1587 | 1569 | 1930 | 1947 | 1587 | 1587 | 1587 | 1587 | 1929 | 1587 | 1570 |
| caebuf_output | XMSZP | pfet | 10 / 0.15 |  | -46 | -36 | -56 | -54 | -35 | -36 | -36 | -36 | -36 | -56 | -35 | -54 |
| caebuf_output | XMSZN | nfet | 4 / 0.15 |  | -45 | -35 | -54 | -54 | -35 | -35 | -35 | -35 | -35 | -54 | -35 | -54 |
| caebuf_pd | XMEN1N | nfet | 0.42 / 0.5 |  | -688 | -497 | -687 | -878 | -629 | -519 | -519 | -485 | -485 | -862 | -512 | -708 |
| caebuf_pd | XMEN1P | pfet | 2 / 0.5 |  | 1757 | 1587 | 1569 | 1929 | 1946 | 1587 | 1587 | 1587 | 1587 | 1929 | 1586 | 1569 |
| caebuf_pd | XMEN2N | nfet | 0.42 / 0.5 |  | 1759 | 1589 | 1572 | 1931 | 1948 | 1588 | 1588 | 1588 | 1588 | 1932 | 1588 | 1571 |
| caebuf_pd | XMEN2P | pfet | 1 / 0.5 |  | -774 | -504 | -700 | -1034 | -829 | -465 | -465 | -566 | -566 | -1014 | -527 | -722 |
| caebuf_pd | XMRDP | pfet | 10 / 2 |  | -38 | -32 | -45 | -43 | -30 | -30 | -30 | -33 | -33 | -45 | -31 | -44 |
| caebuf_pd | XMRDN1 | nfet | 5 / 2 |  | 1692 | 1532 | 1497 | 1855 | 1889 | 1530 | 1530 | 1532 | 1532 | 1855 | 1531 | 1497 |
| caebuf_pd | XMRDN2 | nfet | 5 / 2 |  | -31 | -23 | -39 | -38 | -22 | -23 | -23 | -23 | -23 | -38 | -23 | -38 |
| caebuf_pd | XMRDC | nfet | 0.42 / 0.5 |  | 1729 | 1563 | 1539 | 1897 | 1920 | 1561 | 1561 | 1563 | 1563 | 1898 | 1561 | 1538 |
| caebuf_pd | XMHN1 | nfet | 0.42 / 0.5 |  | -688 | -497 | -687 | -878 | -629 | -519 | -519 | -485 | -485 | -862 | -512 | -708 |
| caebuf_pd | XMHN2 | nfet | 0.42 / 0.5 |  | -676 | -487 | -671 | -863 | -621 | -510 | -510 | -476 | -476 | -846 | -503 | -692 |
| caebuf_pd | XMHP1 | pfet | 0.42 / 0.5 |  | 1757 | 1587 | 1569 | 1928 | 1946 | 1587 | 1587 | 1587 | 1587 | 1929 | 1586 | 1568 |
| caebuf_pd | XMHP2 | pfet | 0.42 / 0.5 |  | 1757 | 1587 | 1569 | 1928 | 1946 | 1587 | 1587 | 1587 | 1587 | 1929 | 1586 | 1568 |
| caebuf_pd | XMRLN | nfet | 0.42 / 0.5 |  | 1759 | 1589 | 1572 | 1931 | 1948 | 1588 | 1588 | 1588 | 1588 | 1932 | 1588 | 1571 |
| caebuf_pd | XMRLP | pfet | 1 / 0.5 |  | -774 | -504 | -700 | -1034 | -829 | -465 | -465 | -566 | -566 | -1014 | -527 | -722 |
| caebuf_pd | XMCBN | nfet | 1 / 0.5 |  | 517 | 597 | 480 | 447 | 566 | 553 | 553 | 610 | 610 | 479 | 566 | 447 |
| caebuf_pd | XMCBNC | nfet | 0.42 / 0.5 |  | 685 | 746 | 675 | 630 | 704 | 687 | 687 | 758 | 758 | 680 | 699 | 626 |
| caebuf_pd | XMCBP | pfet | 0.42 / 0.5 |  | 984 | 1124 | 886 | 861 | 1100 | 1150 | 1150 | 1074 | 1074 | 886 | 1100 | 861 |
| caebuf_pd | XMCBPC | pfet | 0.42 / 0.5 |  | 1054 | 1177 | 973 | 943 | 1149 | 1208 | 1208 | 1114 | 1114 | 977 | 1145 | 939 |
| caebuf_pd | XMCGP | pfet | 0.42 / 0.5 |  | 895 | 1063 | 778 | 749 | 1038 | 1096 | 1096 | 999 | 999 | 786 | 1031 | 742 |
| caebuf_pd | XMCABN | nfet | 0.42 / 0.5 |  | 1284 | 1444 | 1230 | 1146 | 1363 | 1331 | 1331 | 1474 | 1474 | 1231 | 1362 | 1145 |
| caebuf_pd | XMCGN | nfet | 0.42 / 0.5 |  | 551 | 634 | 509 | 481 | 608 | 589 | 589 | 647 | 647 | 517 | 600 | 473 |
| caebuf_pd | XMCB | nfet | 0.42 / 0.5 |  | 553 | 617 | 531 | 496 | 582 | 568 | 568 | 630 | 630 | 532 | 581 | 496 |
| caebuf_pd | XMCABP | pfet | 0.42 / 0.5 |  | 1298 | 1353 | 1161 | 1272 | 1462 | 1412 | 1412 | 1371 | 1371 | 1176 | 1445 | 1257 |
| caebuf_pd | XMCT | pfet | 0.42 / 0.5 |  | 292 | 229 | 252 | 367 | 343 | 256 | 256 | 296 | 296 | 259 | 336 | 360 |

Amplifier devices out of saturation at the other levels, margin in mV:

| Block | Device | Corner | Level (V) | Margin |
|---|---|---|---|---|
| caebuf_rfc | XMT | fs_cold | 0.65 | -4 **fail** |
| caebuf_rfc | XMT | fs_cold_fastrc | 0.65 | -4 **fail** |
