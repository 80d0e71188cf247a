Written by tools/operating_points.py through `make doc/operating_points.md`. The figures are from the schematic: ngspice 45 ran the caebuf top cell with its estimated wire loads in the application circuit at the five corners of signoff/caebuf.limits.toml, and each figure is the final value of a 20 us transient that has reached a steady state.

# Operating points

The macro is simulated in its application, an inverting gain of -1 with two 100 kohm res_high_po resistors, 10 pF on OUT, EN at VDD and 1 uA into IREF. INP and the input source are set to the same level, so OUT and INN settle at that level and the input pair sees it as its common mode, as a follower would. Three levels are run at every corner, 0.65, 0.9 and 1.15 V, and 0.9 V is the application at rest. A run fails unless every node read here moves by less than 1 mV over the last 4 us.

| Corner | Process | VDD (V) | Temperature (C) |
|---|---|---|---|
| tt | tt | 1.8 | 27 |
| ss_cold | ss | 1.62 | -40 |
| ss_hot | ss | 1.62 | 85 |
| ff_hot | ff | 1.98 | 85 |
| ff_cold | ff | 1.98 | -40 |

## Result

Every headroom condition holds at every corner and level, and every amplifier device is saturated.

The least saturation margin of an amplifier device over every corner and level is 5 mV, in XMT of caebuf_rfc at ss_cold, level 0.65 V.

Under the 50 mV that the design aims at: XMT of caebuf_rfc, 5 mV at ss_cold, level 0.65 V; XMT of caebuf_rfc, 31 mV at ff_cold, level 0.65 V.

## Headroom

Voltages are in volts. The level is that of INP and the input source, and the V(INN) row gives the voltage that INN reached at each corner. I(MFP) / I(MFP + MFN) is the share of the floating source's current that its pmos carries: below about 0.2 the pmos is near cut-off and node A becomes a slow pole of the recycling path.

| Level | Condition | At least | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| 0.65 | V(INN) | | 0.650 | 0.650 | 0.650 | 0.650 | 0.650 |
| 0.65 | VDD - V(T) | 0.2 | 0.337 | 0.267 | 0.304 | 0.420 | 0.378 |
| 0.65 | V(VABP) | 0.1 | 0.458 | 0.233 | 0.407 | 0.654 | 0.484 |
| 0.65 | V(T) - V(VGN) | 0.15 | 0.867 | 0.681 | 0.755 | 1.024 | 0.956 |
| 0.65 | V(P1) - V(S), M1b | 0.1 | 0.855 | 0.566 | 0.754 | 1.128 | 0.936 |
| 0.65 | V(P2) - V(S), M2b | 0.1 | 0.855 | 0.565 | 0.754 | 1.128 | 0.936 |
| 0.65 | I(MFP) / I(MFP + MFN) | 0.2 | 0.640 | 0.390 | 0.770 | 0.699 | 0.230 |
| 0.9 | V(INN) | | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| 0.9 | VDD - V(T) | 0.2 | 0.336 | 0.263 | 0.303 | 0.420 | 0.377 |
| 0.9 | V(VABP) | 0.1 | 0.458 | 0.233 | 0.407 | 0.654 | 0.484 |
| 0.9 | V(T) - V(VGN) | 0.15 | 0.871 | 0.692 | 0.759 | 1.028 | 0.962 |
| 0.9 | V(P1) - V(S), M1b | 0.1 | 0.649 | 0.359 | 0.549 | 0.922 | 0.730 |
| 0.9 | V(P2) - V(S), M2b | 0.1 | 0.649 | 0.359 | 0.549 | 0.923 | 0.730 |
| 0.9 | I(MFP) / I(MFP + MFN) | 0.2 | 0.680 | 0.552 | 0.791 | 0.723 | 0.344 |
| 1.15 | V(INN) | | 1.150 | 1.150 | 1.150 | 1.150 | 1.150 |
| 1.15 | VDD - V(T) | 0.2 | 0.337 | 0.265 | 0.304 | 0.421 | 0.378 |
| 1.15 | V(VABP) | 0.1 | 0.458 | 0.233 | 0.407 | 0.654 | 0.484 |
| 1.15 | V(T) - V(VGN) | 0.15 | 0.873 | 0.691 | 0.760 | 1.030 | 0.964 |
| 1.15 | V(P1) - V(S), M1b | 0.1 | 0.440 | 0.152 | 0.341 | 0.714 | 0.521 |
| 1.15 | V(P2) - V(S), M2b | 0.1 | 0.440 | 0.151 | 0.341 | 0.714 | 0.521 |
| 1.15 | I(MFP) / I(MFP + MFN) | 0.2 | 0.695 | 0.548 | 0.800 | 0.738 | 0.377 |

## Input stage during a step

At the first instant of a 0.5 V input step the output has not moved, so INN sits at the new input level while INP stays at 0.9 V and the whole tail current flows in one side of the pair. These runs hold INN at the level through 1 kohm with the feedback network removed, and OUT rails against 100 kohm to the reference.

| INN (V) | Condition | At least | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| 0.65 | V(P1) - V(S), M1b | 0.1 | 0.609 | 0.329 | 0.509 | 0.880 | 0.697 |
| 0.65 | V(P2) - V(S), M2b | 0.1 | 0.944 | 0.683 | 0.819 | 1.195 | 1.057 |
| 1.15 | V(P1) - V(S), M1b | 0.1 | 0.747 | 0.487 | 0.624 | 0.998 | 0.860 |
| 1.15 | V(P2) - V(S), M2b | 0.1 | 0.408 | 0.128 | 0.307 | 0.680 | 0.498 |

## Output idle current

The idle current is the drain current of the output devices of caebuf_output, read from each device's [id] in the kit's inner model, at the application's rest (0.9 V). The VDD pin current of the whole macro is given beside it. Currents are in uA.

| Current | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Drain current of XMP | 12.64 | 13.83 | 10.49 | 12.28 | 17.31 |
| Drain current of XMN | 12.64 | 13.82 | 10.49 | 12.29 | 17.31 |
| VDD pin current | 29.01 | 29.46 | 27.16 | 29.12 | 33.18 |

## Saturation margins

The margin is |Vds| - |Vdsat| in mV, from [vds] and [vdsat] of each device's inner model, at the application's rest (0.9 V) at each corner, and the least over every corner and all three levels. A negative margin fails. The devices of caebuf_pd are switches and logic, fully on or off in operation, and are listed without a flag.

| Block | Device | Type | W / L (um) | Least | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|---|---|
| caebuf_bias | XMR1 | nfet | 5 / 1 | 76 | 84 | 82 | 94 | 86 | 76 |
| caebuf_bias | XMR1C | nfet | 8 / 1 | 304 | 382 | 474 | 328 | 304 | 447 |
| caebuf_bias | XMR2 | nfet | 5 / 1 | 77 | 85 | 81 | 95 | 89 | 77 |
| caebuf_bias | XMR2C | nfet | 8 / 1 | 309 | 595 | 309 | 475 | 869 | 700 |
| caebuf_bias | XMR3 | pfet | 10 / 1 | 61 | 86 | 61 | 97 | 104 | 66 |
| caebuf_bias | XMR3C | pfet | 16 / 0.5 | 644 | 795 | 975 | 675 | 644 | 944 |
| caebuf_bias | XMR4 | pfet | 1.4 / 1 | 708 | 918 | 708 | 723 | 1128 | 1108 |
| caebuf_bias | XMR5 | nfet | 1 / 3 | 497 | 562 | 641 | 535 | 497 | 603 |
| caebuf_bias | XMR6 | nfet | 5 / 1 | 365 | 645 | 365 | 529 | 916 | 750 |
| caebuf_bias | XMR7 | pfet | 1.4 / 1 | 827 | 943 | 1074 | 850 | 827 | 1050 |
| caebuf_rfc | XMT | nfet | 20 / 1 | 5 | 253 | 203 | 266 | 296 | 233 |
| caebuf_rfc | XM1A | nfet | 16 / 1 | 834 | 1269 | 1192 | 1041 | 1363 | 1515 |
| caebuf_rfc | XM1B | nfet | 16 / 1 | 112 | 600 | 321 | 490 | 864 | 692 |
| caebuf_rfc | XM2A | nfet | 16 / 1 | 833 | 1269 | 1191 | 1040 | 1363 | 1515 |
| caebuf_rfc | XM2B | nfet | 16 / 1 | 112 | 600 | 320 | 490 | 865 | 692 |
| caebuf_rfc | XM3B | pfet | 16 / 0.35 | 631 | 789 | 970 | 676 | 634 | 930 |
| caebuf_rfc | XM3A | pfet | 48 / 0.35 | 100 | 120 | 100 | 127 | 135 | 107 |
| caebuf_rfc | XM4B | pfet | 16 / 0.35 | 631 | 789 | 970 | 677 | 634 | 930 |
| caebuf_rfc | XM4A | pfet | 48 / 0.35 | 99 | 120 | 99 | 126 | 135 | 108 |
| caebuf_rfc | XM5 | pfet | 32 / 0.5 | 65 | 130 | 99 | 66 | 183 | 228 |
| caebuf_rfc | XM6 | pfet | 32 / 0.5 | 52 | 111 | 81 | 53 | 162 | 188 |
| caebuf_rfc | XM7 | nfet | 16 / 1 | 302 | 378 | 460 | 331 | 305 | 433 |
| caebuf_rfc | XM8 | nfet | 16 / 1 | 304 | 384 | 478 | 322 | 306 | 460 |
| caebuf_rfc | XM9 | nfet | 6 / 0.5 | 102 | 106 | 111 | 111 | 103 | 105 |
| caebuf_rfc | XM10 | nfet | 6 / 0.5 | 102 | 106 | 111 | 111 | 103 | 105 |
| caebuf_classab | XMABP | pfet | 6 / 0.5 | 634 | 809 | 644 | 685 | 953 | 913 |
| caebuf_classab | XMABN | nfet | 1.5 / 0.5 | 635 | 810 | 644 | 682 | 955 | 917 |
| caebuf_classab | XMFN | nfet | 0.75 / 0.5 | 620 | 792 | 635 | 662 | 931 | 891 |
| caebuf_classab | XMFP | pfet | 14 / 0.5 | 638 | 803 | 648 | 669 | 940 | 909 |
| caebuf_classab | XMD | pfet | 16 / 0.15 | 319 | 549 | 790 | 462 | 319 | 653 |
| caebuf_classab | XMLS | pfet | 20 / 1 | 55 | 81 | 55 | 92 | 100 | 62 |
| caebuf_classab | XMLSC | pfet | 32 / 0.5 | 65 | 128 | 102 | 65 | 175 | 210 |
| caebuf_classab | XMLKC | nfet | 16 / 1 | 350 | 664 | 354 | 564 | 958 | 742 |
| caebuf_classab | XMLK | nfet | 10 / 1 | 78 | 86 | 81 | 95 | 90 | 78 |
| caebuf_classab | XMH | pfet | 20 / 1 | 181 | 251 | 181 | 215 | 333 | 295 |
| caebuf_classab | XD1 | pfet | 14 / 0.5 | 723 | 864 | 1026 | 753 | 723 | 999 |
| caebuf_classab | XMDR | pfet | 8 / 0.15 | 316 | 547 | 790 | 461 | 316 | 651 |
| caebuf_classab | XD2 | pfet | 8 / 0.5 | 838 | 954 | 1092 | 843 | 838 | 1087 |
| caebuf_classab | XMG1 | nfet | 10 / 1 | 500 | 819 | 500 | 732 | 1122 | 886 |
| caebuf_classab | XMAP | nfet | 5 / 1 | 187 | 401 | 187 | 339 | 587 | 438 |
| caebuf_classab | XMAN | pfet | 10 / 1 | 86 | 404 | 86 | 261 | 702 | 524 |
| caebuf_classab | XD4 | nfet | 2 / 0.5 | 597 | 675 | 767 | 641 | 597 | 725 |
| caebuf_classab | XD3 | nfet | 4 / 0.5 | 463 | 534 | 615 | 498 | 463 | 581 |
| caebuf_output | XMP | pfet | 100 / 0.5 | 399 | 836 | 664 | 649 | 1009 | 1023 |
| caebuf_output | XMN | nfet | 40 / 0.5 | 586 | 846 | 857 | 838 | 836 | 855 |
| caebuf_pd | XMEN1N | nfet | 0.42 / 0.5 |  | -688 | -497 | -687 | -878 | -629 |
| caebuf_pd | XMEN1P | pfet | 2 / 0.5 |  | 1757 | 1587 | 1569 | 1929 | 1946 |
| caebuf_pd | XMEN2N | nfet | 0.42 / 0.5 |  | 1759 | 1589 | 1572 | 1931 | 1948 |
| caebuf_pd | XMEN2P | pfet | 1 / 0.5 |  | -774 | -504 | -700 | -1034 | -829 |
| caebuf_pd | XMCBN | nfet | 1 / 0.5 |  | 538 | 613 | 506 | 473 | 580 |
| caebuf_pd | XMCBNC | nfet | 0.42 / 0.5 |  | 686 | 746 | 676 | 632 | 706 |
| caebuf_pd | XMCABN | nfet | 0.42 / 0.5 |  | 1285 | 1443 | 1230 | 1149 | 1366 |
| caebuf_pd | XMCGN | nfet | 0.42 / 0.5 |  | 552 | 634 | 510 | 483 | 609 |
| caebuf_pd | XMCB | nfet | 0.42 / 0.5 |  | 546 | 616 | 518 | 482 | 582 |
| caebuf_pd | XMCBP | pfet | 0.42 / 0.5 |  | 965 | 1107 | 867 | 840 | 1081 |
| caebuf_pd | XMCBPC | pfet | 0.42 / 0.5 |  | 1055 | 1176 | 973 | 945 | 1151 |
| caebuf_pd | XMCABP | pfet | 0.42 / 0.5 |  | 1299 | 1354 | 1163 | 1274 | 1463 |
| caebuf_pd | XMCT | pfet | 0.42 / 0.5 |  | 293 | 230 | 252 | 369 | 343 |
| caebuf_pd | XMCGP | pfet | 0.42 / 0.5 |  | 896 | 1063 | 779 | 751 | 1039 |

Every amplifier device is also saturated at 0.65 and 1.15 V.
