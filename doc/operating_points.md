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

3 conditions fail:

- V(P2) - V(S), M2b is 0.0996 V at ss_cold, level 1.15 V
- V(P2) - V(S), M2b is 0.081 V at ss_cold, INN at 1.15 V with INP at 0.9 V
- XMT of caebuf_rfc is out of saturation by 7 mV at ss_cold, level 0.65 V

## Headroom

Voltages are in volts. The level is that of INP and the input source, and the V(INN) row gives the voltage that INN reached at each corner.

| Level | Condition | Least | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| 0.65 | V(INN) | | 0.652 | 0.653 | 0.652 | 0.652 | 0.652 |
| 0.65 | VDD - V(T) | 0.2 | 0.301 | 0.242 | 0.267 | 0.377 | 0.344 |
| 0.65 | V(VABP) | 0.1 | 0.474 | 0.240 | 0.416 | 0.681 | 0.506 |
| 0.65 | V(T) - V(VGN) | 0.15 | 0.901 | 0.705 | 0.786 | 1.065 | 0.994 |
| 0.65 | V(P1) - V(S), M1b | 0.1 | 0.787 | 0.516 | 0.684 | 1.050 | 0.877 |
| 0.65 | V(P2) - V(S), M2b | 0.1 | 0.785 | 0.513 | 0.681 | 1.048 | 0.875 |
| 0.9 | V(INN) | | 0.902 | 0.902 | 0.902 | 0.902 | 0.902 |
| 0.9 | VDD - V(T) | 0.2 | 0.299 | 0.233 | 0.266 | 0.376 | 0.341 |
| 0.9 | V(VABP) | 0.1 | 0.474 | 0.240 | 0.416 | 0.681 | 0.506 |
| 0.9 | V(T) - V(VGN) | 0.15 | 0.908 | 0.725 | 0.792 | 1.070 | 1.003 |
| 0.9 | V(P1) - V(S), M1b | 0.1 | 0.581 | 0.308 | 0.478 | 0.844 | 0.671 |
| 0.9 | V(P2) - V(S), M2b | 0.1 | 0.579 | 0.306 | 0.476 | 0.842 | 0.669 |
| 1.15 | V(INN) | | 1.152 | 1.152 | 1.152 | 1.151 | 1.152 |
| 1.15 | VDD - V(T) | 0.2 | 0.300 | 0.235 | 0.267 | 0.377 | 0.342 |
| 1.15 | V(VABP) | 0.1 | 0.474 | 0.240 | 0.416 | 0.681 | 0.506 |
| 1.15 | V(T) - V(VGN) | 0.15 | 0.910 | 0.723 | 0.794 | 1.072 | 1.005 |
| 1.15 | V(P1) - V(S), M1b | 0.1 | 0.373 | 0.102 | 0.270 | 0.635 | 0.463 |
| 1.15 | V(P2) - V(S), M2b | 0.1 | 0.371 | 0.0996 **fail** | 0.268 | 0.633 | 0.461 |

## Input stage during a step

At the first instant of a 0.5 V input step the output has not moved, so INN sits at the new input level while INP stays at 0.9 V and the whole tail current flows in one side of the pair. These runs hold INN at the level through 1 kohm with the feedback network removed, and OUT rails against 100 kohm to the reference.

| INN (V) | Condition | Least | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| 0.65 | V(P1) - V(S), M1b | 0.1 | 0.543 | 0.280 | 0.437 | 0.801 | 0.641 |
| 0.65 | V(P2) - V(S), M2b | 0.1 | 0.881 | 0.630 | 0.755 | 1.123 | 0.996 |
| 1.15 | V(P1) - V(S), M1b | 0.1 | 0.685 | 0.433 | 0.560 | 0.926 | 0.799 |
| 1.15 | V(P2) - V(S), M2b | 0.1 | 0.342 | 0.081 **fail** | 0.236 | 0.601 | 0.441 |

## Output idle current

The idle current is the drain current of the output devices of caebuf_output, read from each device's [id] in the kit's inner model, at the application's rest (0.9 V). The VDD pin current of the whole macro is given beside it. Currents are in uA.

| Current | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Drain current of XMP | 12.72 | 12.80 | 11.27 | 12.81 | 15.44 |
| Drain current of XMN | 12.70 | 12.79 | 11.25 | 12.80 | 15.42 |
| VDD pin current | 28.43 | 27.44 | 27.31 | 29.22 | 30.58 |

## Saturation margins

The margin is |Vds| - |Vdsat| in mV, from [vds] and [vdsat] of each device's inner model, at the application's rest (0.9 V). A negative margin fails. The devices of caebuf_pd are switches and logic, fully on or off in operation, and are listed without a flag.

| Block | Device | Type | W / L (um) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|---|
| caebuf_bias | XMR1 | nfet | 5 / 1 | 518 | 595 | 484 | 451 | 562 |
| caebuf_bias | XMR2 | nfet | 5 / 1 | 737 | 440 | 637 | 1020 | 822 |
| caebuf_bias | XMR3 | pfet | 10 / 1 | 936 | 1078 | 836 | 813 | 1055 |
| caebuf_bias | XMR4 | pfet | 10 / 1 | 1036 | 813 | 855 | 1257 | 1211 |
| caebuf_bias | XMR5 | nfet | 1 / 2 | 561 | 643 | 531 | 492 | 605 |
| caebuf_bias | XMR6 | nfet | 5 / 1 | 644 | 366 | 525 | 914 | 752 |
| caebuf_bias | XMR7 | pfet | 1 / 1 | 925 | 1062 | 829 | 807 | 1037 |
| caebuf_rfc | XMT | nfet | 20 / 1 | 233 | 187 | 242 | 273 | 218 |
| caebuf_rfc | XM1A | nfet | 8 / 1 | 1291 | 1216 | 1063 | 1384 | 1539 |
| caebuf_rfc | XM1B | nfet | 8 / 1 | 528 | 267 | 414 | 781 | 631 |
| caebuf_rfc | XM2A | nfet | 8 / 1 | 1286 | 1210 | 1059 | 1380 | 1534 |
| caebuf_rfc | XM2B | nfet | 8 / 1 | 526 | 264 | 412 | 779 | 628 |
| caebuf_rfc | XM3B | pfet | 8 / 0.5 | 868 | 1029 | 762 | 727 | 997 |
| caebuf_rfc | XM3A | pfet | 24 / 0.5 | 110 | 86 | 117 | 128 | 94 |
| caebuf_rfc | XM4B | pfet | 8 / 0.5 | 870 | 1031 | 764 | 729 | 998 |
| caebuf_rfc | XM4A | pfet | 24 / 0.5 | 106 | 80 | 114 | 125 | 88 |
| caebuf_rfc | XM5 | pfet | 32 / 0.5 | 79 | 65 | 9 | 119 | 191 |
| caebuf_rfc | XM6 | pfet | 32 / 0.5 | 78 | 59 | 17 | 119 | 160 |
| caebuf_rfc | XM7 | nfet | 16 / 1 | 409 | 491 | 364 | 337 | 463 |
| caebuf_rfc | XM8 | nfet | 16 / 1 | 413 | 500 | 359 | 339 | 480 |
| caebuf_rfc | XM9 | nfet | 6 / 0.5 | 77 | 84 | 79 | 72 | 79 |
| caebuf_rfc | XM10 | nfet | 6 / 0.5 | 78 | 84 | 79 | 72 | 79 |
| caebuf_classab | XMABP | pfet | 3 / 0.5 | 830 | 661 | 701 | 982 | 942 |
| caebuf_classab | XMABN | nfet | 1.5 / 0.5 | 847 | 678 | 718 | 996 | 957 |
| caebuf_classab | XMFP | pfet | 3 / 0.5 | 832 | 665 | 698 | 983 | 938 |
| caebuf_classab | XMFN | nfet | 1.5 / 0.5 | 845 | 674 | 720 | 995 | 934 |
| caebuf_classab | XMD | pfet | 8 / 0.15 | 579 | 810 | 497 | 357 | 677 |
| caebuf_classab | XMLS | pfet | 20 / 1 | 83 | 60 | 96 | 101 | 62 |
| caebuf_classab | XMLSC | pfet | 32 / 0.5 | 89 | 69 | 24 | 130 | 174 |
| caebuf_classab | XMLK | nfet | 10 / 1 | 804 | 483 | 720 | 1109 | 869 |
| caebuf_classab | XMH | pfet | 20 / 1 | 220 | 165 | 184 | 287 | 266 |
| caebuf_classab | XD1 | pfet | 10 / 0.5 | 868 | 1031 | 761 | 726 | 999 |
| caebuf_classab | XMDR | pfet | 4 / 0.15 | 578 | 809 | 495 | 356 | 676 |
| caebuf_classab | XD2 | pfet | 4 / 0.5 | 957 | 1092 | 850 | 842 | 1084 |
| caebuf_classab | XMG1 | nfet | 10 / 1 | 814 | 494 | 723 | 1118 | 886 |
| caebuf_classab | XMAP | nfet | 5 / 1 | 418 | 195 | 350 | 616 | 461 |
| caebuf_classab | XMAN | pfet | 10 / 1 | 406 | 96 | 264 | 698 | 526 |
| caebuf_classab | XD4 | nfet | 2 / 0.5 | 675 | 764 | 640 | 599 | 724 |
| caebuf_classab | XD3 | nfet | 4 / 0.5 | 533 | 612 | 497 | 464 | 581 |
| caebuf_output | XMP | pfet | 100 / 0.5 | 833 | 662 | 645 | 1005 | 1021 |
| caebuf_output | XMN | nfet | 40 / 0.5 | 849 | 862 | 841 | 839 | 860 |
| caebuf_pd | XMEN1N | nfet | 0.42 / 0.5 | -688 | -497 | -687 | -878 | -629 |
| caebuf_pd | XMEN1P | pfet | 2 / 0.5 | 1757 | 1587 | 1569 | 1929 | 1946 |
| caebuf_pd | XMEN2N | nfet | 0.42 / 0.5 | 1759 | 1589 | 1572 | 1931 | 1948 |
| caebuf_pd | XMEN2P | pfet | 1 / 0.5 | -774 | -504 | -700 | -1034 | -829 |
| caebuf_pd | XMCBN | nfet | 1 / 0.5 | 534 | 608 | 502 | 469 | 576 |
| caebuf_pd | XMCBNC | nfet | 0.42 / 0.5 | 652 | 718 | 636 | 593 | 678 |
| caebuf_pd | XMCABN | nfet | 0.42 / 0.5 | 1283 | 1435 | 1227 | 1152 | 1364 |
| caebuf_pd | XMCGN | nfet | 0.42 / 0.5 | 552 | 631 | 513 | 485 | 605 |
| caebuf_pd | XMCB | nfet | 0.42 / 0.5 | 548 | 622 | 519 | 483 | 587 |
| caebuf_pd | XMCBP | pfet | 0.42 / 0.5 | 964 | 1103 | 866 | 842 | 1080 |
| caebuf_pd | XMCBPC | pfet | 0.42 / 0.5 | 1057 | 1176 | 978 | 949 | 1150 |
| caebuf_pd | XMCABP | pfet | 0.42 / 0.5 | 1283 | 1347 | 1153 | 1247 | 1441 |
| caebuf_pd | XMCT | pfet | 0.42 / 0.5 | 256 | 200 | 215 | 325 | 307 |
| caebuf_pd | XMCGP | pfet | 0.42 / 0.5 | 897 | 1059 | 783 | 754 | 1034 |

Amplifier devices out of saturation at the other levels, margin in mV:

| Block | Device | Corner | Level (V) | Margin |
|---|---|---|---|---|
| caebuf_rfc | XMT | ss_cold | 0.65 | -7 **fail** |
