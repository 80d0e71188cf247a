# Offset and noise

Both stretch rows are set by the first stage and by the currents that enter its summing nodes. The input halves, the recycling mirrors M3a:M3b and M4a:M4b and the bottom mirror M9, M10 run in weak inversion, where gm/I is highest, so a threshold error or a flicker noise voltage on any of them becomes a current error of nearly the same size as the signal current of an input half. The level-shift current adds a third path: XMLS sources 1 uA into T from VBP and XMLK sinks it from VGP on VBN, and whatever the two do not cancel is taken from the input stage. VBP is set by XMR2 and XMR3 of caebuf_bias, so those two devices sit in that path too.

| Row | Limit | Extracted core | Schematic | Extracted core before the attempts |
|---|---|---|---|---|
| Input offset sigma, untrimmed, 30 fixed-seed samples at tt | at most 3 mV | 2.22 mV, met | 2.06 mV | 3.95 mV |
| Input offset sigma, 300 samples at tt (for reference) | | 2.30 mV | 2.31 mV | 2.84 mV |
| Input-referred noise at 10 kHz, tt | at most 80 nV/rtHz | 130.3 nV/rtHz, missed | 130.2 nV/rtHz | 183.4 nV/rtHz |

The extracted figures come from `signoff sim signoff/caebuf.toml offset --corner tt -j 3`, the same with `--samples 300`, and `signoff sim signoff/caebuf.toml noise --corner tt`, the schematic figures from the same commands with `--schematic`. The offset row is random mismatch alone, since the nominal offset without mismatch is 0.012 mV on the extracted core and 0.020 mV on the schematic at tt (`python3 tools/contributors.py offset`). The noise row stays unmet and stands in signoff/pending.

The product carries the third attempt below: every current-source unit at four times its area, the bottom mirror at W 5 L 1.5 and the level shift at 1 uA.

## Methods

The noise contributors come from `python3 tools/contributors.py noise --schematic`. The tool takes the deck of the noise bench from `signoff sim`, runs the same .noise analysis with one point per summary, which makes ngspice 45 keep the output density of every noise generator in the noise1 plot (vectors onoise.DEVICE, with the parts .1overf, .id and the terminal resistances), and divides each by the gain from INP to OUT. The squares add up to the total of the bench within 0.1 nV/rtHz. Without `--schematic` it runs the extracted core and sums the fingers of each schematic device.

The offset contributors come from `python3 tools/contributors.py offset --schematic` and `python3 tools/contributors.py offset`. A voltage source in series with the gate of every transistor applies a known threshold shift of +2 mV and -2 mV, one device at a time, in an operating point with mismatch switched off and reltol 1e-6, and the change of V(OUT) - V(INP) gives the slope. The slope times the threshold sigma of that instance from the kit's own mismatch terms (3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8 over the root of W L, with the nfet's size factor) is its share, and the shares add in quadrature to a linear sigma. The kit's mismatch model moves the threshold alone, so the linear sigma covers every term that the mismatch runs draw. Extracted fingers are mapped to their schematic device by their nets.

## Noise contributors

Before the attempts, schematic, `python3 tools/contributors.py noise --schematic`, 183.3 nV/rtHz. The extracted core (`python3 tools/contributors.py noise`) gave the same devices within 0.1 nV/rtHz.

| Block | Device | Total (nV/rtHz) | Flicker (nV/rtHz) | Channel thermal (nV/rtHz) | Share of the power |
|---|---|---|---|---|---|
| caebuf_bias | XMR2 | 85.1 | 83.2 | 18.1 | 21.5% |
| caebuf_rfc | XM10 | 70.0 | 69.3 | 9.9 | 14.6% |
| caebuf_rfc | XM9 | 70.0 | 69.3 | 9.9 | 14.6% |
| caebuf_rfc | XM2B | 65.3 | 61.7 | 21.2 | 12.7% |
| caebuf_rfc | XM1B | 65.2 | 61.7 | 21.2 | 12.7% |
| caebuf_classab | XMLK | 60.4 | 59.0 | 12.8 | 10.8% |
| caebuf_rfc | XM1A | 29.9 | 28.4 | 9.4 | 2.7% |
| caebuf_rfc | XM2A | 29.9 | 28.4 | 9.4 | 2.7% |
| caebuf_rfc | XM4B | 26.9 | 24.5 | 11.0 | 2.2% |
| caebuf_rfc | XM3B | 26.9 | 24.5 | 11.0 | 2.2% |
| caebuf_bias | XMR3 | 20.8 | 17.8 | 10.8 | 1.3% |
| caebuf_rfc | XM4A | 16.4 | 14.7 | 7.2 | 0.8% |
| caebuf_rfc | XM3A | 16.4 | 14.7 | 7.2 | 0.8% |
| caebuf_classab | XMLS | 14.7 | 12.5 | 7.6 | 0.6% |

Grouped, the level-shift path (XMR2, XMR3, XMLS, XMLK) gave 107 nV/rtHz, the input halves 102 nV/rtHz, the bottom mirror 99 nV/rtHz and the recycling mirrors 45 nV/rtHz. Flicker noise dominates every device at 10 kHz. A b-half counts about 2.2 times an a-half, near the effective mirror ratio of 2.4, because its current is mirrored into the other side. XMR1 and the tail give under 1 nV/rtHz and every cascode under 1.3 nV/rtHz. The noise of XMR1 moves XMLK and, through XMR2 and VBP, XMLS by the same current, and the tail current is common mode.

## Offset contributors

Before the attempts, linear sigma at tt, each device with its own draw. The schematic column is `python3 tools/contributors.py offset --schematic` (45 instances), the extracted column `python3 tools/contributors.py offset` (105 instances, one a finger, grouped by schematic device).

| Block | Device | Slope, schematic (mV/mV) | Threshold sigma, schematic (mV) | Offset sigma, schematic (mV) | Offset sigma, extracted (mV) | Share, schematic |
|---|---|---|---|---|---|---|
| caebuf_rfc | XM4B | 0.478 | 2.47 | 1.18 | 1.18 | 17.7% |
| caebuf_rfc | XM3B | 0.478 | 2.47 | 1.18 | 1.18 | 17.6% |
| caebuf_bias | XMR2 | 0.541 | 1.62 | 0.88 | 0.88 | 9.7% |
| caebuf_rfc | XM10 | 0.353 | 2.22 | 0.78 | 0.83 | 7.7% |
| caebuf_rfc | XM9 | 0.353 | 2.22 | 0.78 | 0.83 | 7.7% |
| caebuf_bias | XMR3 | 0.423 | 1.85 | 0.78 | 0.78 | 7.7% |
| caebuf_rfc | XM4A | 0.491 | 1.43 | 0.70 | 0.70 | 6.2% |
| caebuf_rfc | XM3A | 0.491 | 1.43 | 0.70 | 0.70 | 6.2% |
| caebuf_classab | XMLK | 0.543 | 1.11 | 0.60 | 0.62 | 4.6% |
| caebuf_rfc | XM2B | 0.682 | 0.87 | 0.59 | 0.63 | 4.5% |
| caebuf_rfc | XM1B | 0.682 | 0.87 | 0.59 | 0.63 | 4.4% |
| caebuf_classab | XMLS | 0.423 | 1.31 | 0.55 | 0.55 | 3.9% |
| caebuf_rfc | XM1A | 0.318 | 0.87 | 0.28 | 0.29 | 1.0% |
| caebuf_rfc | XM2A | 0.318 | 0.87 | 0.28 | 0.29 | 1.0% |
| | Linear sigma | | | 2.82 | 2.87 | |

By group, the recycling mirrors held 48% of the variance, the level-shift path 26%, the bottom mirror 15% and the input halves 11%. Every other device, the output stage, the class-AB pair, its replicas and every cascode included, stayed under 0.02 mV.

## Contributors of the product

Noise at 10 kHz, `python3 tools/contributors.py noise --schematic` (130.2 nV/rtHz; the extracted core gives the same devices within 0.1 nV/rtHz).

| Block | Device | Total (nV/rtHz) | Flicker (nV/rtHz) | Channel thermal (nV/rtHz) | Share of the power |
|---|---|---|---|---|---|
| caebuf_rfc | XM2B | 65.3 | 61.7 | 21.2 | 25.1% |
| caebuf_rfc | XM1B | 65.2 | 61.7 | 21.2 | 25.1% |
| caebuf_rfc | XM10 | 41.4 | 40.0 | 10.8 | 10.1% |
| caebuf_rfc | XM9 | 41.4 | 40.0 | 10.8 | 10.1% |
| caebuf_rfc | XM1A | 29.9 | 28.4 | 9.4 | 5.3% |
| caebuf_rfc | XM2A | 29.9 | 28.4 | 9.4 | 5.3% |
| caebuf_rfc | XM4B | 26.9 | 24.5 | 11.1 | 4.3% |
| caebuf_rfc | XM3B | 26.9 | 24.5 | 11.1 | 4.3% |
| caebuf_classab | XMLK | 23.8 | 21.8 | 9.5 | 3.3% |
| caebuf_bias | XMR2 | 23.7 | 21.8 | 9.5 | 3.3% |
| caebuf_rfc | XM4A | 16.4 | 14.7 | 7.2 | 1.6% |
| caebuf_rfc | XM3A | 16.4 | 14.7 | 7.2 | 1.6% |
| caebuf_bias | XMR3 | 7.3 | 5.0 | 5.3 | 0.3% |
| caebuf_classab | XMLS | 7.3 | 5.0 | 5.3 | 0.3% |

Offset, linear sigma at tt, `python3 tools/contributors.py offset --schematic` (45 instances) and `python3 tools/contributors.py offset` (113 instances).

| Block | Device | Offset sigma, schematic (mV) | Offset sigma, extracted (mV) | Share, extracted |
|---|---|---|---|---|
| caebuf_rfc | XM4B | 1.18 | 1.18 | 26.5% |
| caebuf_rfc | XM3B | 1.18 | 1.18 | 26.4% |
| caebuf_rfc | XM4A | 0.70 | 0.70 | 9.3% |
| caebuf_rfc | XM3A | 0.70 | 0.70 | 9.3% |
| caebuf_rfc | XM2B | 0.59 | 0.63 | 7.5% |
| caebuf_rfc | XM1B | 0.59 | 0.63 | 7.5% |
| caebuf_rfc | XM10 | 0.43 | 0.43 | 3.5% |
| caebuf_rfc | XM9 | 0.43 | 0.43 | 3.5% |
| caebuf_rfc | XM1A | 0.28 | 0.29 | 1.6% |
| caebuf_rfc | XM2A | 0.28 | 0.29 | 1.6% |
| caebuf_classab | XMLK | 0.21 | 0.22 | 0.9% |
| caebuf_bias | XMR2 | 0.21 | 0.22 | 0.9% |
| caebuf_bias | XMR3 | 0.20 | 0.20 | 0.8% |
| caebuf_classab | XMLS | 0.20 | 0.20 | 0.8% |
| | Linear sigma | 2.28 | 2.30 | |

The recycling mirrors now hold 72% of the variance and the input halves 18%.

## Extracted core against schematic

Before the attempts the extracted core read 3.95 mV and the schematic 2.48 mV over 30 samples, yet the two netlists had the same offset. The linear sigma was 2.87 mV extracted and 2.82 mV schematic, and a longer mismatch run of each gave 2.84 mV extracted (`signoff sim signoff/caebuf.toml offset --corner tt --samples 300 -j 3`) and 2.89 mV schematic (the same on build/stretch/schematic.toml). The 30-sample figures differ because each netlist draws its own numbers. Seeds 1 to 30 give each instance its own draw, and the extracted netlist has one instance a finger (105 transistors against 45), so the same seeds fall on other devices. A sigma from 30 samples has a standard error near 13%, and seeds 1 to 30 on the extracted core happened to fall 39% above its 300-sample figure while they fell 14% below it on the schematic. The product reads 2.22 mV over 30 samples and 2.30 mV over 300 on the extracted core, so its draw now falls near the mean. Splitting a matched device into fingers adds about 2% on its own: the variance of the fingers adds up to that of one device of the whole area, and the kit's size factor of the nfet threshold raises the sigma of the narrow fingers (W 3 um in M9, M10 and W 4 um in the input halves) by up to 6%.

The locked row is judged on the extracted core with seeds 1 to 30. A size change keeps those draws on the same fingers as long as the number of fingers and their order stay, so the figure that a redrawn layout would give can be read ahead from the extracted netlists of `signoff sim signoff/caebuf.toml offset --corner tt`, with the changed fingers resized in place and rerun with the same 30 seeds (scratch decks in ngspice, not kept). This emulation reproduces 3.95 mV on the unchanged netlists.

## Attempts

Each attempt was run from a scratch copy of the project with its sizes changed in spice/, on the copy's build/stretch/schematic.toml, which is signoff/caebuf.toml without its layout keys (kept under build/ and not committed; on the unchanged circuit it gives the same figures as `--schematic`). The runs were the following.

| Figures | Command |
|---|---|
| noise | `signoff sim build/stretch/schematic.toml noise --corner tt -j 3` |
| offset, 30 samples | `signoff sim build/stretch/schematic.toml offset --corner tt -j 3` |
| offset, 300 samples | `signoff sim build/stretch/schematic.toml offset --corner tt --samples 300 -j 3` |
| contributors and linear sigma | `python3 tools/contributors.py noise --schematic`, `python3 tools/contributors.py offset --schematic` |
| binding rows at the five corners | `signoff sim build/stretch/schematic.toml ac step aol iq wake sleep --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 3` |
| phase margin under mismatch | `signoff sim build/stretch/schematic.toml ac --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 30 -j 3` |
| supply current under mismatch | `signoff sim build/stretch/schematic.toml iq --corner tt --samples 30 -j 3` |
| headroom and saturation | `python3 tools/operating_points.py --root COPY --output COPY/op.md --jobs 2` |
| poles and gate capacitance | an operating point of the noise deck printing gm and cgg of the kit's inner models (scratch deck) |

The three attempts build on each other, and each is an attempt at both rows, since the contributors of the two rows are the same devices.

| Attempt | Change | Reason |
|---|---|---|
| 1 | Every current-source unit at four times its area and the same W/L: nfet unit W 5 L 1 to W 10 L 2 (XMR1, XMR2, XMR6, XMT, XMLK, XMG1, XMAP), pfet unit W 10 L 1 to W 20 L 2 (XMR3, XMLS, XMH, XMAN) | halves the threshold sigma and the flicker noise of the level-shift path (XMR2, XMR3, XMLS, XMLK); every unit keeps one geometry, so no current ratio and no systematic offset moves |
| 2 | Attempt 1, and the bottom mirror XM9, XM10 from W 6 L 0.5 to W 5 L 1.5 (2.5 times the area) | the bottom mirror is the largest noise contributor left; the longer device keeps B within 6 mV of VGN (W/L 3.3 at L 1.5 against 12 at L 0.5, because its threshold falls with length) and its pole at 54 MHz at tt, 26 times fu |
| 3 | Attempt 2, and the level-shift current from 2 to 1 uA: XMLS and XMLK one unit each, XMLSC W 16, XMLKC W 8, Md W 8 (density of its replica XMDR kept) | halves the current that the level-shift path injects, and with it the offset and noise of XMR2, XMR3, XMLS and XMLK; the Md pole falls from 25 to 12 MHz, which the phase margin can spare |

The input halves and the recycling mirrors were left at their sizes. Their area sets the INN capacitance (cgg of M2a and M2b, 128 fF at tt) and the recycling mirror pole (gm of M3b over the gate capacitance of M3b and M3a, 32.6 MHz at tt, 16 times fu), which the architecture does not trade for either row. An input half of the same area at W 8 L 2 was run as a check and gave 171.7 nV/rtHz against 160.6 nV/rtHz for attempt 1, because the longer half has less gm, and was not kept.

### Stretch figures

Schematic, commands as above. The emulated figure is the extracted 30-sample run read ahead as described above. For attempt 3 it is approximate, since the level-shift devices lose fingers and the draws after them in caebuf_classab move to other devices.

| Figure | Before | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| Noise at 10 kHz (nV/rtHz) | 183.3 | 160.6 | 139.3 | 130.1 |
| Offset sigma, 30 samples (mV) | 2.48 | 2.35 | 2.06 | 2.05 |
| Offset sigma, 300 samples (mV) | 2.89 | 2.59 | 2.39 | 2.31 |
| Offset, linear sigma (mV) | 2.82 | 2.52 | 2.35 | 2.27 |
| Offset sigma, 30 samples, extracted core emulated (mV) | 3.95 | 3.37 | 3.01 | 2.60 |

### Binding rows

Schematic, worst of the five corners, and the 30 mismatch samples at each corner for the phase margin and at tt for the supply current.

| Row | Limit | Before | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|---|
| Unity-gain bandwidth (MHz) | at least 1 | 1.685 (ss_hot) | 1.666 (ss_hot) | 1.667 (ss_hot) | 1.692 (ss_hot) |
| Phase margin (deg) | at least 55 | 72.93 (ff_hot) | 72.37 (ff_hot) | 71.65 (ff_hot) | 70.93 (ff_hot) |
| Phase margin, worst mismatch sample (deg) | at least 55 | 66.27 (ff_hot) | 62.21 (ff_cold) | 66.68 (ff_hot) | 65.41 (ff_hot) |
| Settling (us) | at most 4 | 1.331 (ss_hot) | 1.345 (ss_hot) | 1.339 (ss_hot) | 1.346 (ss_hot) |
| Open-loop gain (dB) | at least 70 | 87.57 (ss_hot) | 87.68 (ss_hot) | 87.73 (ss_hot) | 88.59 (ss_hot) |
| Wake-up (us) | at most 10 | 1.345 (ss_hot) | 2.557 (ff_cold) | 2.557 (ff_cold) | 2.234 (ff_cold) |
| Power-down current at ff_hot (nA) | at most 300 | 0.335 | 0.513 | 0.513 | 0.495 |
| Supply current at tt (uA) | at most 40 | 29.01 | 28.72 | 28.72 | 27.72 |
| Supply current, worst mismatch sample at tt (uA) | at most 40 | 32.39 | 30.98 | 31.10 | 30.03 |

Every headroom condition of the operating-point tables holds at the five corners and three levels in each attempt, and the least saturation margin stays the 5 mV of XMT at ss_cold, level 0.65 V, as before. The share of the floating source's pmos rises from 0.23 to 0.32 at ff_cold, level 0.65 V, in attempts 2 and 3, because B now sits a few millivolts above VGN. The wake-up time grows with the gate area on VBN and VBP.

### Outcome

Noise. No attempt meets the row. Attempt 3 reaches 130.1 nV/rtHz, and the input halves then give 102 nV/rtHz of it, the bottom mirror 58 nV/rtHz and the recycling mirrors 45 nV/rtHz (`python3 tools/contributors.py noise --schematic` on the copy). The input halves alone exceed the limit, and only their gate area lowers their flicker noise, so the row is out of reach without INN capacitance: at fixed INN capacitance the input halves and recycling mirrors leave at least 111 nV/rtHz even if every other device were silent.

Offset. Each attempt reads under 3 mV on the schematic with 30 samples, as the circuit already did (2.48 mV), and attempt 3 lowers the 300-sample figure from 2.89 to 2.31 mV. Only attempt 3 was expected under 3 mV on the extracted core with seeds 1 to 30 (2.60 mV emulated), and attempts 1 and 2 were not (3.37 and 3.01 mV). Attempt 3 was carried into the product. The recycling mirrors and the input halves then hold 90% of the variance, so 2.15 mV of linear sigma is left at their present area whatever else changes.

## Carried into the product

Attempt 3 is drawn in caebuf_bias, caebuf_rfc and caebuf_classab with the kit's device generators and hand-placed paths. The input pair and the recycling mirrors, their common-centroid arrays, dummies and guard rings are unchanged.

| Block | Device | Before | Now, as drawn |
|---|---|---|---|
| caebuf_bias | XMR1, XMR2, XMR6 | W 5 L 1 | W 10 L 2, two fingers of W 5 |
| caebuf_bias | XMR3 | W 10 L 1 | W 20 L 2, two fingers of W 10 |
| caebuf_bias | dummies of the nmos row | W 5 L 1 | one finger of W 5 L 2 |
| caebuf_rfc | XMT | W 20 L 1, four fingers | W 40 L 2, eight fingers of W 5 |
| caebuf_rfc | XM9, XM10 | W 6 L 0.5, two fingers | W 5 L 1.5, one finger |
| caebuf_classab | XMLK | W 10 L 1, two fingers | W 10 L 2, two fingers of W 5 |
| caebuf_classab | XMG1 | W 10 L 1, two fingers | W 20 L 2, four fingers of W 5 |
| caebuf_classab | XMAP | W 5 L 1 | W 10 L 2, two fingers of W 5 |
| caebuf_classab | XMLKC | W 16 L 1, two fingers | W 8 L 1 |
| caebuf_classab | XMLS | W 20 L 1, two fingers | W 20 L 2, two fingers of W 10 |
| caebuf_classab | XMH | W 20 L 1, two fingers | W 40 L 2, four fingers of W 10 |
| caebuf_classab | XMAN | W 10 L 1 | W 20 L 2, two fingers of W 10 |
| caebuf_classab | XMLSC | W 32 L 0.5, four fingers | W 16 L 0.5, two fingers of W 8 |
| caebuf_classab | XMD | W 16 L 0.15, two fingers | W 8 L 0.15 |

Every copy of a unit keeps the finger width of its reference: fingers of W 5 for the nfet unit and W 10 for the pfet unit. The kit's threshold depends on the finger width, and a first drawing with the bias references in W 5 fingers and the other copies in W 10 and W 20 fingers set 33.9 uA of supply current at tt on the extracted core (Design failures, Unit copies of another finger width). The bias block's own bench loads it with one nfet and one pfet unit, which now take the new unit's size in benches/core/bias.sp.

`make layout`, then `signoff run signoff/caebuf_core.toml --only drc,lvs` gives no DRC error and an LVS match for the four cells, and `signoff extract signoff/caebuf_core.toml CELL` matches each of caebuf_bias, caebuf_rfc and caebuf_classab. The area of caebuf_bias grows from 949 to 1527 um^2 and that of caebuf_classab from 996 to 1278 um^2, and caebuf_rfc keeps its 1450 um^2.

### Rows on the extracted core

`signoff sim signoff/caebuf.toml ac step aol iq wake sleep noise --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 3`, `signoff sim signoff/caebuf.toml offset --corner tt -j 3` (and with `--samples 300`), `signoff sim signoff/caebuf.toml ac --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 30 -j 3`, `signoff sim signoff/caebuf.toml iq --corner tt --samples 30 -j 3` and `signoff sim signoff/caebuf.toml step --corner tt --samples 10 -j 3`. The column before the attempts gives the README's figures of the last `signoff run signoff/caebuf.toml`.

| Row | Limit | Before the attempts | After the attempts, before the slew-recovery clamp |
|---|---|---|---|
| Unity-gain bandwidth (MHz) | at least 1 | 1.594 (ss_hot) | 1.612 (ss_hot) |
| Phase margin (deg) | at least 55 | 72.06 (ff_hot) | 69.96 (ff_hot) |
| Phase margin, worst mismatch sample (deg) | at least 55 | 64.8 (ff_hot, doc/mismatch.md) | 60.94 (ff_hot, sample 9 of 30) |
| Settling at tt (us) | at most 4 | 1.14 | 1.144 |
| Settling (us) | at most 4 | 1.386 (ss_hot) | 1.392 (ss_hot) |
| Settling, worst mismatch sample at tt (us) | at most 4 | 1.266 | 1.234 (10 samples) |
| Open-loop gain (dB) | at least 70 | 87.43 (ss_hot) | 88.63 (ss_hot) |
| Wake-up (us) | at most 10 | 1.42 (ff_cold) | 2.344 (ff_cold) |
| Power-down current at ff_hot (nA) | at most 300 | 0.339 | 0.492 |
| Supply current at tt (uA) | at most 40 | 29.01 | 27.71 |
| Supply current, worst mismatch sample at tt (uA) | at most 40 | 32.88 | 31.17 |
| Input offset sigma, 30 samples at tt (mV) | at most 3 | 3.95 | 2.22 |
| Input-referred noise at 10 kHz, tt (nV/rtHz) | at most 80 | 183.4 | 130.3 |

The emulated draw of attempt 3 (2.60 mV) and the drawn layout (2.22 mV) differ because the layout splits the units into more fingers than the emulation could, so seeds 1 to 30 fall on other instances.

The block benches of signoff/caebuf_core.toml at tt, ss_cold, ff_hot and ff_cold_lowvdd (`signoff sim signoff/caebuf_core.toml bias rfc classab output -j 3`) hold every row of the project's own limits: unit currents 0.990 to 1.012 uA, Gm1 71.8 to 84.1 uS, slew current 8.16 uA or more, V(VABP) 0.140 V or more, idle current 10.5 to 13.4 uA, VDD - V(T) 0.250 V or more. The phase margin of the worst mismatch sample falls by 3.9 degrees, mostly from the Md pole, and keeps 5.9 degrees over the limit.

`make mismatch` and `make crossings` were rerun on the resized extracted core: doc/mismatch.md gives the phase margin and supply current over 30 samples at each corner, and every row judged at the crossings holds (doc/crossings.md).

The operating-point tables (`make doc/operating_points.md`, schematic) hold every headroom condition at the five corners and three levels. The pmos share of the floating source is 0.27 or more, against 0.23 before, and the tail XMT keeps 4 mV of saturation margin at ss_cold with the inputs at 0.65 V, where it kept 5 mV, and 203 mV or more at the application's 0.9 V.

## Best figures

| Row | Limit | Extracted macro | Extracted core | Schematic | Status |
|---|---|---|---|---|---|
| Input offset sigma, 30 samples at tt | at most 3 mV | 2.25 mV | 2.22 mV | 2.06 mV | met |
| Input-referred noise at 10 kHz, tt | at most 80 nV/rtHz | 130.2 nV/rtHz | 130.3 nV/rtHz | 130.2 nV/rtHz | missed, out of reach at the present INN capacitance |

The extracted-macro figures are from `signoff run signoff/caebuf.toml` on the flattened extraction of the whole macro with FAST low (2.85 mV before the fast mode's devices were added, 2.25 mV after). Its devices stand in another order than those of the core's block netlists, and every device added to the macro reorders them again, so its 30 mismatch samples are other draws, and a sigma over 30 samples is itself uncertain by about 13%. The offset contributors above were not run again on the macro.

## Not run

- The offset and noise contributors (`python3 tools/contributors.py`) on the extracted macro.
- The noise at corners other than tt as a row, since the specification sets it at tt; the noise bench read 117.8 to 143.3 nV/rtHz over the five corners on the extracted core.
- Noise and offset figures of extracted layouts for attempts 1 and 2, which were not drawn.
