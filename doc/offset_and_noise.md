# Offset and noise

Both stretch rows are set by the first stage and by the currents that enter its summing nodes. The input halves, the recycling mirrors M3a:M3b and M4a:M4b and the bottom mirror M9, M10 run in weak inversion, where gm/I is highest, so a threshold error or a flicker noise voltage on any of them becomes a current error of nearly the same size as the signal current of an input half. The level-shift current adds a third path: XMLS sources 2 uA into T from VBP and XMLK sinks it from VGP on VBN, and whatever the two do not cancel is taken from the input stage. VBP is set by XMR2 and XMR3 of caebuf_bias, so those two devices sit in that path too.

| Row | Bench | Limit | Extracted core | Schematic |
|---|---|---|---|---|
| Input offset sigma, untrimmed, 30 fixed-seed samples at tt | offset (follower at 0.9 V) | at most 3 mV | 3.95 mV | 2.48 mV |
| Input-referred noise at 10 kHz, tt | noise (.noise, referred to INP) | at most 80 nV/rtHz | 183.4 nV/rtHz | 183.3 nV/rtHz |

The extracted figures come from `signoff sim signoff/caebuf.toml offset --corner tt` and `signoff sim signoff/caebuf.toml noise --corner tt`, the schematic figures from the same commands on build/stretch/schematic.toml, a copy of signoff/caebuf.toml without its layout keys that is kept under build/ and not committed. Both rows stay unmet on the product. The nominal offset without mismatch is under 0.05 mV, so the offset row is random mismatch alone.

## Methods

The noise contributors come from `python3 tools/contributors.py noise --schematic`. The tool takes the deck of the noise bench from `signoff sim`, runs the same .noise analysis with one point per summary, which makes ngspice 45 keep the output density of every noise generator in the noise1 plot (vectors onoise.DEVICE, with the parts .1overf, .id and the terminal resistances), and divides each by the gain from INP to OUT. The squares add up to the total of the bench within 0.1 nV/rtHz. Without `--schematic` it runs the extracted core and sums the fingers of each schematic device.

The offset contributors come from `python3 tools/contributors.py offset --schematic` and `python3 tools/contributors.py offset`. A voltage source in series with the gate of every transistor applies a known threshold shift of +2 mV and -2 mV, one device at a time, in an operating point with mismatch switched off and reltol 1e-6, and the change of V(OUT) - V(INP) gives the slope. The slope times the threshold sigma of that instance from the kit's own mismatch terms (3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8 over the root of W L, with the nfet's size factor) is its share, and the shares add in quadrature to a linear sigma. The kit's mismatch model moves the threshold alone, so the linear sigma covers every term that the mismatch runs draw. Extracted fingers are mapped to their schematic device by their nets.

## Noise contributors

Schematic, `python3 tools/contributors.py noise --schematic`, 183.3 nV/rtHz. The extracted core (`python3 tools/contributors.py noise`) gives the same devices within 0.1 nV/rtHz.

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

Grouped, the level-shift path (XMR2, XMR3, XMLS, XMLK) gives 107 nV/rtHz, the input halves 102 nV/rtHz, the bottom mirror 99 nV/rtHz and the recycling mirrors 45 nV/rtHz. Flicker noise dominates every device at 10 kHz. A b-half counts about 2.2 times an a-half, near the effective mirror ratio of 2.4, because its current is mirrored into the other side. XMR1 and the tail give under 1 nV/rtHz and every cascode under 1.3 nV/rtHz. The noise of XMR1 moves XMLK and, through XMR2 and VBP, XMLS by the same current, and the tail current is common mode.

## Offset contributors

Linear sigma at tt, each device with its own draw. The schematic column is `python3 tools/contributors.py offset --schematic` (45 instances), the extracted column `python3 tools/contributors.py offset` (105 instances, one a finger, grouped by schematic device).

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

By group, the recycling mirrors hold 48% of the variance, the level-shift path 26%, the bottom mirror 15% and the input halves 11%. Every other device, the output stage, the class-AB pair, its replicas and every cascode included, stays under 0.02 mV.

## Extracted core against schematic

The two netlists have the same offset. The linear sigma is 2.87 mV extracted and 2.82 mV schematic, and a longer mismatch run of each gives 2.84 mV extracted (`signoff sim signoff/caebuf.toml offset --corner tt --samples 300 -j 3`) and 2.89 mV schematic (the same on build/stretch/schematic.toml). The 30-sample figures differ because each netlist draws its own numbers. Seeds 1 to 30 give each instance its own draw, and the extracted netlist has one instance a finger (105 transistors against 45), so the same seeds fall on other devices. A sigma from 30 samples has a standard error near 13%, and seeds 1 to 30 on the extracted core happen to fall 39% above its 300-sample figure while they fall 14% below it on the schematic. Splitting a matched device into fingers adds about 2% on its own: the variance of the fingers adds up to that of one device of the whole area, and the kit's size factor of the nfet threshold raises the sigma of the narrow fingers (W 3 um in M9, M10 and W 4 um in the input halves) by up to 6%.

The locked row is judged on the extracted core with seeds 1 to 30. A size change keeps those draws on the same fingers as long as the number of fingers and their order stay, so the figure that a redrawn layout would give can be read ahead from the extracted netlists of `signoff sim signoff/caebuf.toml offset --corner tt`, with the changed fingers resized in place and rerun with the same 30 seeds (scratch decks in ngspice, not kept). This emulation reproduces 3.95 mV on the unchanged netlists.

## Attempts

Each attempt was run from a scratch copy of the project with its sizes changed in spice/, on the copy's build/stretch/schematic.toml. The runs were the following.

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

| Figure | Now | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| Noise at 10 kHz (nV/rtHz) | 183.3 | 160.6 | 139.3 | 130.1 |
| Offset sigma, 30 samples (mV) | 2.48 | 2.35 | 2.06 | 2.05 |
| Offset sigma, 300 samples (mV) | 2.89 | 2.59 | 2.39 | 2.31 |
| Offset, linear sigma (mV) | 2.82 | 2.52 | 2.35 | 2.27 |
| Offset sigma, 30 samples, extracted core emulated (mV) | 3.95 | 3.37 | 3.01 | 2.60 |

### Binding rows

Schematic, worst of the five corners, and the 30 mismatch samples at each corner for the phase margin and at tt for the supply current. The extracted core's sign-off figures are in the README.

| Row | Limit | Now | Attempt 1 | Attempt 2 | Attempt 3 |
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

Every headroom condition of the operating-point tables holds at the five corners and three levels in each attempt, and the least saturation margin stays the 5 mV of XMT at ss_cold, level 0.65 V, as now. The share of the floating source's pmos rises from 0.23 to 0.32 at ff_cold, level 0.65 V, in attempts 2 and 3, because B now sits a few millivolts above VGN. The wake-up time grows with the gate area on VBN and VBP.

### Outcome

Noise. No attempt meets the row. Attempt 3 reaches 130.1 nV/rtHz, and the input halves then give 102 nV/rtHz of it, the bottom mirror 58 nV/rtHz and the recycling mirrors 45 nV/rtHz (`python3 tools/contributors.py noise --schematic` on the copy). The input halves alone exceed the limit, and only their gate area lowers their flicker noise, so the row is out of reach without INN capacitance: at fixed INN capacitance the input halves and recycling mirrors leave at least 111 nV/rtHz even if every other device were silent.

Offset. Each attempt reads under 3 mV on the schematic with 30 samples, as the circuit already does (2.48 mV), and attempt 3 lowers the 300-sample figure from 2.89 to 2.31 mV. Only attempt 3 is expected under 3 mV on the extracted core with seeds 1 to 30 (2.60 mV emulated), and attempts 1 and 2 are not (3.37 and 3.01 mV). In attempt 3 the recycling mirrors hold 73% of the variance and the input halves 17%, so 2.15 mV of linear sigma is left at their present area whatever else changes.

None of the attempts was carried into the product. Attempt 3 changes device sizes in all three drawn amplifier blocks (caebuf_bias, caebuf_rfc and caebuf_classab), and their Magic scripts were not redrawn in this session, so no attempt has an LVS match or a figure from its own extracted layout. The product stays as it is and both rows stay unmet on the extracted core.

## Best figures

| Row | Limit | Extracted core (product) | Best attempt, schematic | Best attempt, extracted core emulated |
|---|---|---|---|---|
| Input offset sigma, 30 samples at tt | at most 3 mV | 3.95 mV | 2.05 mV (attempt 3; 2.31 mV over 300 samples) | 2.60 mV (attempt 3) |
| Input-referred noise at 10 kHz, tt | at most 80 nV/rtHz | 183.4 nV/rtHz | 130.1 nV/rtHz (attempt 3) | not run |

## Not run

- The layout of attempt 3, its DRC, LVS (`signoff extract signoff/caebuf_core.toml CELL`) and its rows on the extracted core.
- The block benches of signoff/caebuf_core.toml and the crossings for any attempt.
- The attempts' settling under mismatch (the settle_mismatch row) and the noise at corners other than tt.
- Noise figures of the extracted core for the attempts.
