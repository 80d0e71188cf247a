# Design failures

Each entry gives what was seen, in which run, its cause and the fix.

## Output idle current at 21.5 uA

Seen in the first operating-point run of the follower at tt (schematic). The class-AB pair carried 0.52 and 0.62 uA instead of 1 uA each, so the translinear loops, which compare the pair with replicas run at 1 uA, set the output devices near twice their design current and the total near 38 uA. The cascode branches carried 1.1 to 1.5 uA instead of 2 uA because the fold nodes sat 0.1 V below VDD, leaving the K = 3 devices too little drain voltage. The PMOS cascode bias diode was lengthened (W/L 1/32 of the cascode unit) to give the fold sources more room, and the class-AB pair and its floating copy were drawn at 3/4 of their replicas to match the 1.45 uA that the branch still carries with the effective mirror ratio of 2.7.

## Floating source of the summing branch in triode

Seen in the same run. Node B, set by the diode of the bottom mirror, sat 40 mV below VGN, so the NMOS of the floating source took the whole branch current in triode and its PMOS was off, and A was not held near T. The bottom mirror M9, M10 was redrawn at the current density of d3, the replica of the output NMOS, so that B sits at the level of VGN.

## Cascode over the fold node in triode

Seen in the corner run of the follower operating point after the first fix (schematic). With the PMOS cascode bias diode at L 2 um the fold nodes sat 0.18 to 0.28 V below VDD, and M6 had 25 to 64 mV across it at ss, 85 C, ss, -40 C and tt. The diode was shortened to L 1 um, which splits VDD - V(T) between the fold source (0.13 to 0.19 V) and the cascode (0.08 to 0.21 V) at the five corners.

## Phase margin at the limit

Seen in the first AC run of the follower loop at tt (schematic), with a nulling resistor of 4 kohm: 55 degrees. The resistor was raised to about 11 kohm, which gives 70.2 degrees at tt and 62.9 degrees or more at the five corners in `signoff run signoff/caebuf.toml`.

## M2b drain headroom at ss, -40 C

Seen in the operating-point table (`make doc/operating_points.md`, schematic). At ss_cold, V(P2) - V(S) of M2b is 0.081 V with INN at 1.15 V and INP at 0.9 V, the first instant of a step when the whole tail current flows in M2a and M2b, and 0.0996 V with both inputs at 1.15 V, against the 0.1 V it needs, and the tail device XMT is 7 mV out of saturation with both inputs at 0.65 V. The diode-connected recycling devices M3b and M4b have a source-gate voltage near 1.0 V at that corner, which leaves little room above the input pair's source. Fixed in the second cut by the mirror sizes of the next entry.

## Mismatch samples outside the final-value rule

Seen in the first `signoff run signoff/caebuf.toml`. Samples 5 and 9 of the step bench end 17.4 and 21.0 mV from the ideal 0.65 V, beyond the 13 mV that the 2% final-value rule of the settling measurement allows, so settle_mismatch has no figure. The input offset (3.26 mV sigma over 30 samples at tt, and 1.72 mV in the offset bench at tt without mismatch, largely from the 0.18 uA by which the level-shift sink exceeds its source in an operating-point run) appears twice over at the output of the gain -1 network, and the 1 kohm source resistance adds 2.5 mV. Both are DC errors, not settling. Fixed in the measurement: it now judges the output's own settled step (its final level less its level before the edge) against the ideal step within 2%, so that a half-size or missing step still fails. tests/test_settling.py holds a case of an output offset by 30 mV that settles, and a half-size step that fails.

## Systematic input offset from the level-shift current

Found in the review of the first cut and confirmed in an operating-point run of the follower at tt (schematic). The level-shift sink MLK has 0.86 V across it while its reference diode has 0.57 V, so it takes 2.14 uA from VGP, and the cascoded source gives only 1.96 uA into T. The difference of 0.18 uA is supplied by the input stage, which gives +2.3 mV of offset at tt. A cascode on MLK alone, gated by VBNC, moved the offset to -0.26 to -3.1 mV over the five corners, because the reference devices of caebuf_bias still saw other drain voltages than the cascoded sources they set. A cascode gated by VABN in place of VBNC failed, since VGP sits at 0.53 V at ss_cold. The fix cascodes MLK at VBNC (VBNC is now a port of caebuf_classab) and gives the three reference devices of caebuf_bias a cascode of their own (XMR1C, XMR2C at VBNC, XMR3C at VBPC). The offset bench without mismatch then reads -0.17 to +0.27 mV at the five corners (schematic, `signoff sim signoff/caebuf.toml offset` at each corner).

## Recycling mirror sizes for the drain headroom of M2b

The operating-point tool was run at the five corners (schematic, scratch runs of tools/operating_points.py) with the input halves and the recycling mirrors at several sizes. The figure is V(P2) - V(S) of M2b at ss_cold at the first instant of a step (INN at 1.15 V, INP at 0.9 V), against 0.1 V.

| Input half W (um) | Mirror finger W (um) | Mirror L (um) | M2b at the step instant (V) | Other result |
|---|---|---|---|---|
| 8 | 8 | 0.5 | 0.081 | tail 7 mV out of saturation at the 0.65 V level |
| 16 | 8 | 0.5 | 0.056 | tail saturated |
| 16 | 16 | 0.5 | 0.089 | phase margin 59.1 degrees at ff_hot with 2 pF |
| 16 | 8 | 0.35 | 0.094 | |
| 16 | 8 (two and six fingers) | 0.35 | 0.128 | kept |
| 16 | 8 | 0.25 | | XMFP and XMFN leave saturation |

The kept sizes are input halves of W 16 um, L 1 um (four fingers) and mirrors of W 8 um a finger at L 0.35 um. Drain-induced barrier lowering at L 0.35 um lowers the effective mirror ratio to about 2.4, so the summing branch carries 1.31 uA at tt (0.97 uA at ff_cold, 1.53 uA at ss_hot), and the output idle current rose to 15.2 uA at tt and spread from 12.4 to 20.8 uA over the corners. The next entries deal with the margin and the current.

## Phase margin of the worst mismatch sample at ff_hot

Seen in `signoff sim signoff/caebuf.toml ac --corner ff_hot --samples 30` (schematic) with the new mirrors and 2 pF per Miller branch: 61.7 degrees nominal and 53.6 degrees in the worst sample (sigma 4.1 degrees). The spread comes from the idle current, which the translinear loops set exponentially from the mismatch of small devices. Lengthening the class-AB pair and its replicas to L 1 um (four times the area) gave 54.4 degrees and broke the VABP headroom at ss_cold, so it was dropped. The unity-gain frequency had margin to spare (2.58 MHz at ss_hot against 1 MHz), so each Miller capacitor was raised to 3 pF in two w 30 um, l 25 um plates. The same run gives 76.8 degrees nominal and 70.0 degrees in the worst sample, the slowest settling goes from 0.76 to 1.33 us at ss_hot, and doc/mismatch.md gives the figures at every corner on the extracted core.

## All-off state of the cascoded bias

Seen in the aol bench at ss_cold (schematic), which printed no figure. At the servo target of 0.9 V the operating point failed to converge and ngspice returned VBN at 124 V. With XMR2 cascoded at VBNC and VBNC made by a PMOS on VBP, the bias holds a second state with VBNC at VSS: XMR1C and XMR2C are off, VBP rises to VDD and turns off the PMOS that would lift VBNC. A reference of finite compliance then sits at VDD with no current, and the power-down clamps leave the block in exactly that state. The PMOS that feeds the VBNC diode (XMR4) was made a W 1 um, L 1 um copy of the VBPC diode with its gate on VBPC, which depends on VBN alone, so VBN at the rail now turns VBNC on. The aol bench then gave 85.9 dB or more at the five corners on the extracted core.

## VABP below its sink's headroom at the crossings

Seen in the first `make crossings` run (schematic): V(VABP) in the caebuf_classab bench was 0.075 V with ff devices at 1.62 V and -40 C, and 0.0996 V at sf, 1.62 V, -40 C, against the 0.1 V that its NMOS sink needs. VABP is VDD - Vsg(d1) + Vsg(Md') - Vsg(d2), and the short Md' (L 0.15 um) loses more of its Vsg at a fast PMOS corner than d1 and d2 at L 0.5 um. The class-AB pair, its floating copy and d2 were doubled in width (3/4 ratio kept), and Md and Md' halved (W 16 and 8 um), which raises Vsg(Md'). VABP is then 0.123 V or more at every crossing, and the least VDD - V(T) falls from 0.30 to 0.26 V at ss_cold, with 51 mV of saturation margin left on the fold cascode XM5.

## Supply current of the worst mismatch sample

Seen in the first `make mismatch` run on the extracted core: 39.1 uA of supply current in the worst of 30 samples at tt, 0.9 uA under the limit, with the idle current at 15 uA nominal. The replica d1 was widened from 10 to 14 um, which sets the output idle current near 13 uA at tt (ratio 7 to MP) and the nominal supply current at 29.3 uA, for 1.4 degrees less phase margin at ff_cold. doc/mismatch.md gives the spread that remains.

## Floating source of the summing branch cut off at the cold corners

Seen in `signoff run signoff/caebuf.toml` on the extracted core, after the mirrors of L 0.35 um: the unity-gain frequency at ff_cold was 1.47 MHz and the phase margin 68.8 degrees, while the loop gain at 100 kHz was 27 dB, the shape of a pole near 400 kHz with a zero near 2 MHz. An operating-point probe of the schematic (ngspice with the kit's inner model, scratch decks) showed the pmos of the floating source XMFP carrying 1 pA at ff_cold, with node A 0.29 to 0.87 V below T, and the same cut-off at ss_cold with the inputs at 0.65 V (A 0.62 V below T) and at the crossings sf_cold, fs_cold and ff_cold_lowvdd. The branch current falls when cold (0.8 to 1.0 uA against 1.5 uA hot, since drain-induced barrier lowering of the L 0.35 um mirrors in weak inversion lowers their effective ratio), so node B, set by the diode XM9, sits 17 to 37 mV below VGN, and XMFN, a copy of MABN, takes the whole branch. Node A then has no low-impedance path to T and makes a slow pole of the recycling path.

The nmos of the floating source was halved and its pmos widened, so that the pmos keeps a share of the branch when B sits low. The operating-point tool now reports that share, I(MFP) / I(MFP + MFN), against 0.2 at every corner and level. Trials in scratch operating-point and ac runs of the schematic:

| XMFP W (um) | XMFN W (um) | Result |
|---|---|---|
| 6 | 1.5 | first cut: pmos off at ff_cold, ss_cold at 0.65 V and three crossings |
| 6 | 0.75 | tried; figures not kept |
| 8 | 1 | tried; figures not kept |
| 9 | 0.75 | tried; figures not kept |
| 12 | 0.5 | tried; figures not kept |
| 12 | 0.75 | tried; figures not kept |
| 16 | 0.75 | tried; figures not kept |
| 14 | 0.75 | kept: pmos share 0.23 or more at the five corners, the three levels and the crossings, A 10 to 54 mV under T, fold cascode XM5 with 55 mV of margin |

With the kept sizes, `signoff run signoff/caebuf.toml` on the extracted core gives 2.44 MHz and 80 degrees at ff_cold, and doc/operating_points.md gives the share at every corner and level (least 0.23 at ff_cold, level 0.65 V).

## Saturation margin of the pmos cascodes under 50 mV

Seen in doc/operating_points.md (schematic) after the floating-source fix: the fold cascode XM6 kept 42 mV at ss_hot, the level-shift cascode XMLSC 54 mV and the fold cascode XM5 55 mV, against the 50 mV that the design aims at for every amplifier device. The VBPC diode XMR7 was widened from W 1 to 1.4 um (and XMR4, its copy that feeds the VBNC diode, with it, so that VBNC does not move). VBPC then sits about 20 mV nearer VDD. Scratch runs of tools/operating_points.py gave these least margins over the five corners and three levels: XMR7 alone at W 1.2, XM6 47 mV; XMR7 alone at W 1.4, XM6 52 mV but the nmos sinks under VBNC 7 mV lower; both at W 1.4, XM6 52 mV, XMLS 55 mV, XMR3 61 mV, XM5 65 mV and the nmos sinks as before. Both at W 1.4 were kept. The one amplifier device still under 50 mV is the tail XMT with the inputs at 0.65 V (5 mV at ss_cold, 31 mV at ff_cold): the input pair's source follows its common mode down, and the application holds the inputs at 0.9 V, where the tail keeps 203 mV or more.

## Open-loop gain bench in a false operating point

Seen in `signoff run signoff/caebuf.toml` on the extracted core after the change of XMR7: aol read -33.7 dB at ss_cold. At the servo target of 1.25 V the operating point of the ac analysis failed Newton iteration, gmin stepping and source stepping, and ngspice's transient fallback stopped with the servo's 1 F capacitor uncharged and OUT railed at VDD, a state that is not the circuit's DC solution (an operating point at the same target with a node set at OUT = 1.62 V returns to OUT = 1.25 V). The servo's gain was lowered from 1e3 to 100, which still holds OUT within 0.1 mV of the target for 10 mV of input offset, and every operating point of the bench then converges in dynamic gmin stepping at the five corners; aol reads 87.4 dB or more.

## Stretch attempt 1: current-source units at four times the area

Seen in `signoff sim build/stretch/schematic.toml noise --corner tt` and the offset runs of a scratch copy with every nfet unit at W 10 L 2 and every pfet unit at W 20 L 2 (schematic). The noise fell from 183.3 to 160.6 nV/rtHz against 80 nV/rtHz, because the level-shift path was only one of four contributors of about 100 nV/rtHz each. The offset read 2.35 mV over 30 samples and 2.59 mV over 300, but the extracted netlist with the same fingers resized and seeds 1 to 30 gave 3.37 mV, since the recycling mirrors, which hold half of the variance, were not touched. The change was kept only as part of attempt 3 (Offset and noise, Attempts).

## Stretch attempt 2: bottom mirror at W 5 L 1.5

Seen in the same runs with attempt 1 and XM9, XM10 at W 5 L 1.5 (schematic): 139.3 nV/rtHz, and 2.06 mV over 30 samples, 2.39 mV over 300, 3.01 mV for the extracted draw. The input halves (102 nV/rtHz) alone exceed the noise limit, and their area is held by the INN capacitance. The change was kept only as part of attempt 3.

## Stretch attempt 3: level-shift current at 1 uA

Seen in the same runs with attempt 2 and the level shift at 1 uA (schematic): 130.1 nV/rtHz, so the noise row stays missed for the reason of attempt 2. The offset read 2.05 mV over 30 samples with every binding row kept, and the attempt was carried into the product, where the extracted core reads 2.22 mV and 130.3 nV/rtHz (`signoff sim signoff/caebuf.toml offset --corner tt -j 3`, `signoff sim signoff/caebuf.toml noise --corner tt`).

## Unit copies of another finger width

Seen in `signoff sim signoff/caebuf.toml ac step aol iq wake sleep noise --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 3` on the extracted core, after the first drawing of attempt 3: 33.9 uA of supply current at tt and 41.9 uA at ff_cold, against 27.7 and 31.9 uA on the schematic, and a unity-gain frequency 10% high. LVS matched, since it compares merged widths. The bias references XMR1, XMR2, XMR6 and XMR3 were drawn in fingers of W 5 and W 10, while the schematic and the other copies (the tail, XMLK, XMG1, XMAP, XMLS, XMH, XMAN) had fingers of W 10 and W 20. The kit's threshold depends on the finger width, so every mirror ratio to the references moved. Every copy of a unit now uses fingers of W 5 (nfet) or W 10 (pfet) in both the schematic and the layout, and the extracted core reads 27.7 uA at tt and 32.1 uA at ff_cold.

## Model settling time of the falling step at the fast corners

Seen in the first runs of the model bench, `signoff sim signoff/caebuf.toml model --corner tt,ss_cold,ss_hot,ff_hot,ff_cold` on the extracted core: a two-pole model with tanh slew limits settled the rising step within 5% of the transistors at every corner, and the falling step 7.8 to 73% too slowly. In a falling slew the summing branch runs dry, nodes A and B fall to 0.3 V, and their recovery near the end of the step stops the output abruptly. The model was given the recycling folded cascode's two branches and a summing mirror that returns late, fitted against a 1 V step, which brings tt, ss_cold and ss_hot within 5.1% but leaves ff_hot and ff_cold at 23.8 and 29.8% (`signoff run signoff/caebuf.toml`, after the resizing for the offset). There the transistors' settling time turns on a bump of less than 0.5 mV after the recovery, and how deep the branch runs dry depends on the height of the step. Fitting against 0.5 V steps over the two halves of the ADC range met the row at every corner, but a second review showed that it reproduces the judged record's own fit and misses at other step heights, so it was not kept. Seven attempts on the model are recorded in the Behavioural model page (Attempts). The cause lay in the circuit, and the fix is the slew-recovery clamp XMCA in caebuf_classab, an nfet follower from VDD with its gate on T that holds A about 0.8 V under T while the branch is dry (Behavioural model, Slew recovery of the summing branch). With it the row is met at every corner with 3.9% at worst (`signoff run signoff/caebuf.toml`), at the cost of a falling slew 7 to 15% slower.

## Open-loop fit with its second pole at 1e16 Hz

Seen in the first `signoff sim signoff/caebuf.toml model --corner tt,ss_cold,ss_hot,ff_hot,ff_cold` on the extracted core: the model bench stopped at ss_cold and ff_cold with "Unexpected istate in LSODA". Fitted up to 5 MHz, the open-loop response took the phase of the poles above its range as a zero in the right half-plane and pushed p2 out to 1e15 to 1e22 Hz, where the equations became too stiff to integrate, and at ss_cold it paired p2 with a zero near 0.6 MHz. The fit now stops at 1.5 times the unity-gain frequency and keeps p2 between that frequency and 40 times the fit's last frequency; the bench prints p2_bound when p2 ends on that bound.

## Wiring of the slew-recovery clamp too close to its neighbours

Seen in `signoff run signoff/caebuf_core.toml --only drc` after the first drawing of XMCA in caebuf_classab: one metal2 spacing error at the clamp's source and two metal3 spacing errors on A's metal3 riser. The via2 that took A onto metal2 sat 0.24 um above the riser's existing stack at the bottom of the nmos row, which leaves a notch under the 0.3 um metal3 spacing, and the metal2 drop onto the source was 0.3 um wide against 0.32 um via pads. A now leaves its riser just under the nmos ring tops, clear of the stacks, and the source drop is as wide as its pads. DRC and LVS are clean.

## Step records without signoff's start-up file

Seen while comparing the model with transistor steps of other heights: a composed step deck run by ngspice directly, outside `signoff`, settled the falling 0.5 V step at ff_cold in 0.893 us, against 0.950 us from the same deck and netlist inside the model bench. signoff gives ngspice a start-up file (SPICE_USERINIT_DIR) that sets `ngbehavior=hsa` for the kit, and the direct run had none. Every figure in the documents comes from runs through `signoff`, and scratch runs set SPICE_USERINIT_DIR to the run's spice folder.

## OUT moving the wrong way at wake-up

Seen in the wake bench (OUT from 0.65 V in sleep to 1.15 V awake) on the extracted blocks with caebuf_pd from its schematic, in copies of the decks of `signoff run signoff/caebuf.toml --release` at 11c83d6 run by ngspice with the run's start-up file: OUT first fell by 96.6 mV at tt, 63.5 to 126 mV at the other corners and 196 mV at ff_hot before it rose, and overshot its final level by up to 16.6 mV (ff_cold). Inner nodes saved in a copy of the tt run showed the order. When EN rises, VBN charges first, VBPC follows it through XMR6, VBNC follows VBPC through XMR4, and VBP comes last through XMR2C, about 0.5 us after the edge. Meanwhile the sink XMAP of the PMOS replica chain, on VBN, pulls VABP to VSS before its source XMH, on VBP, conducts. MABP is then fully on from T into VGN, VGN jumps to 0.45 V, and MN turns on before MP. The fix is in caebuf_pd. The bias clamps and the clamp on VGP still let go with EN, while the clamps on VABP, VABN, T, VGN and B hold until a detector finds VBP established, which is when one finger of the pmos unit on VBP outweighs two fingers of the nmos unit in series on VBN. VGP then falls to one Md drop under the held T and has only 0.35 V left to move. On the extracted macro the rising wake now moves 22.1 to 35.1 mV the wrong way and does not overshoot (under 0.0001 mV) at the five corners (`signoff run signoff/caebuf.toml`, rows wake_wrong_way and wake_overshoot), and wake_us is 2.36 us at worst.

The falling wake (OUT from 1.15 V to 0.65 V), which no row judged before, moved less than 18 mV the wrong way with the old release and moves 34.8 to 85.0 mV now, with an overshoot of 1.2 mV at most (stretch rows wake_fall_wrong_way and wake_fall_overshoot, printed without a limit). When the held clamps let go, T falls about 0.34 V and VGN rises about 0.59 V. Through the two 3 pF Miller capacitors that puts about 0.25 V times 3 pF onto OUT, about 45 mV into its 16 pF, while OUT is still high-impedance. In the rising wake that charge moves OUT toward its final level, and in the falling wake away from it. Other groupings were run at tt in scratch copies of the wake deck, with an ideal enable 1 us late on the held clamps. Holding only the output gates and T (VGP, VGN and T, with or without B) while VABP and VABN let go with EN gave 147 to 168 mV in the rising wake, and holding VABP alone 49.8 mV. A release ramped over 0.2 to 0.8 us instead of 10 ns changed nothing, because once a clamp lets go each node follows its own circuit. Holding VGP with the other five, in a copy of the product's caebuf_pd on the schematic (`signoff sim signoff/caebuf.toml wake --schematic --at vstart=0.65` and `1.15` at tt, ss_cold, ss_hot and ff_cold), brings the worst falling wake from 82.7 to 71.0 mV but the rising wake from 19 to 31 mV up to 49 to 67 mV, over 50 mV at three of the four corners, so VGP still lets go with EN.

## Kick at the release of the class-AB clamps

Seen in the review of the drawn macro (Design review, D1 and D2): when the held clamps let go, OUT is pushed up whichever way it is heading. A wake-up that moves OUT 0.1 V up overshoots by 83 mV at tt and 153 mV at ss_cold, and one that moves it 0.1 V down goes 64 and 124 mV the wrong way (`signoff sim signoff/caebuf.toml wake --at vstart=0.85` and `0.95`, extracted macro). Inner nodes of the tt case on the schematic show the cause. VGP starts one Md drop under the held T and has about 0.3 V to travel, so MP carries 6 uA 80 ns after the release while MN carries 0.7 uA. VGN has 0.59 V to climb from VSS, and its last 0.2 V creeps while it charges its Miller capacitor. The Miller charge adds to the push, since VGN rises about 0.59 V and T falls only about 0.32 V (45 mV on OUT at tt). The circuit before this change kicked the other way and harder in the same cases: a 0.1 V rise moved 77 mV the wrong way and then overshot by 192 mV at tt, and 55 and 236 mV at ss_cold (the same commands on a checkout of f02d086 with the present wake deck and measurement).

Three attempts at the kick were run on the schematic in copies of the project (`signoff sim signoff/caebuf.toml wake --schematic --at vstart=0.65, 1.15, 0.85, 0.95`), and none was kept:

| Attempt | Rising 0.5 V, wrong way (mV) | Falling 0.5 V, wrong way (mV) | Rising 0.1 V, overshoot (mV) | Falling 0.1 V, wrong way (mV) |
|---|---|---|---|---|
| kept release, tt / ss_cold | 23.6 / 31.1 | 49.8 / 82.7 | 76.3 / 152.7 | 65.6 / 126.6 |
| 1, VGP held with the other five, tt / ss_cold | 52.1 / 66.9 | 48.5 / 71.0 | not run | not run |
| 2, 1 pF on VABP and on VABN, so that they ramp out of their clamps over about 1 us, tt / ss_cold | 24.7 / 31.1 (overshoot 38.8 / 44.5) | 73.2 / 95.1 | 100.6 / 113.2 | 69.1 / 95.5 |
| 2, the same with 2 pF, tt / ss_cold | 24.7 / 31.1 (overshoot 47.9 / 55.0) | 75.2 / 99.3 | 79.4 / 74.9 | 73.0 / 100.0 |
| 3, a weak keeper on VGP (W 0.42 L 8) held on with the class-AB clamps, tt / ss_cold | 23.3 / 30.8 | 49.4 / 81.7 | 82.5 / 144.3 | 56.8 / 117.9 |

Holding VGP at VDD makes MN turn on first instead, which moves the rising wake the wrong way. Slowing the replica nodes leaves the output devices no better matched and lets the loop overshoot. The keeper at L 8 is too weak against the 1 uA level-shift sink to lift VGP, and the kit has no pfet model at L 30. The kick stays, and the 0.1 V wakes are printed by the stretch rows wake_small_wrong_way and wake_small_overshoot. A fix would start VGN nearer its operating level, a few hundred millivolts under it with MN still off, so that both output devices start equally far from conduction and the two Miller displacements cancel, and this was not built.

## Bias-ready detector that never fired

Seen in the first `signoff sim signoff/caebuf.toml wake --corner tt` with the detector, drawn then as a pmos of W 10 L 4 on VBP against an nmos of W 5 L 8 on VBN (a quarter and an eighth of the units by W/L): the class-AB clamps never let go and the measurement failed with a step of 9.9 mV. RDY settled at 0.14 V. In DC runs of the bias alone at the five corners the two devices carried 0.20 to 0.24 uA and 0.20 to 0.25 uA, because the kit's threshold falls with length and long devices do not scale with W/L. The detector is now one finger of the pmos unit (W 10 L 2, 0.48 to 0.54 uA) against two fingers of the nmos unit in series (W 5 L 2 each, 0.25 to 0.27 uA), a ratio of 1.9 to 2.1 at the five corners.

## Layout of caebuf_pd

Seen in `signoff run signoff/caebuf_core.toml --only drc,lvs` during the drawing of caebuf_pd. A device of the kit's generator with gate contacts on one side only is centred on its whole height, so its channel sat 0.155 um (nfet) or 0.18 um (pfet) from the placed point, which gave 377 metal1 spacing errors until the placements took the offset into account. The p implant of the tap ring reaches 0.125 um past the tap, so a ring on the cell's edge put implant outside the outline that the top cell plans for, and the ring was moved inward. Two VSS wires ran 0.05 um from upper gate contacts and now step outward first, and one via on REL sat 0.105 um from the REL wire of a clamp until the inverter moved 0.3 um. DRC and LVS are clean.

## Top-cell supply spur beside wide metal

Seen in the first `signoff run signoff/caebuf_macro.toml --only drc,lvs`: two met1.3a errors where the middle VSS spur of the top cell met the bottom rail of caebuf_classab. The spur ended 0.06 um short of the block's metal1 that is wider than 3 um at its ring ties, which left a notch under the wide-metal spacing. The spur now lies wholly under the wide metal.

## Model fault with no wire estimate left

Seen when the estimated wire loads left the top cell: the planted model fault typed the wire load on T as 8 pF, and that line no longer exists. A nulling resistor typed with a tenth of its length was tried in its place, but the wiring of the output block does not follow the resistor's length, so its heads came loose and LVS and every row failed at once (pm 28.2 deg at ff_hot), which is an open rather than a slip that the model must catch. The fault is now an open drain on the slew-recovery clamp (tests/faults/clamp_drain_open.patch). With it the model's settling time reads 32.6% from the transistors' at ff_cold (`signoff sim signoff/caebuf.toml model` on a patched copy, blocks extracted), against the 15% of the row.

## Fast step slow with the whole nulling resistor

Seen in the first step runs of the fast mode at the five corners (schematic), with the bias doubled and caebuf_output unchanged: the 0.5 V step settled in 0.84 us at ss_hot and 0.80 us at ss_cold, over the 0.8 us of the fast settling row. The output pole doubles with gm_out while the zero 1 / (Cc (Rz - 1/gm_out)) moves down toward the closed-loop pole, which leaves a slow doublet in the tail. Each nulling resistor was split into two halves of L 12 um, and a switch shorts the second half in the fast mode. The same runs then gave 0.69 us at ss_hot (Hand calculations, Fast mode).

## Pmos units near triode with full copies of the cascode-gate diodes

Seen in the first operating-point run of the fast mode at the five corners (schematic), with XMR7B and XMR4B drawn as copies of XMR7 (W 1.4 um, L 1 um) and XMR5B as a copy of XMR5. Every cascode gate then held its level while the cascodes' own Vgs rose by 25 to 35 mV at 2 uA, and that came out of the units below them: XMLS of caebuf_classab kept 16 mV of saturation margin and XMR3 21 mV at ss_cold. VDD - V(T) is held by the class-AB loop, so the margin can only be moved between the unit and the device above its cascode. The switched parts were made smaller than the diodes they join (XMR7B and XMR4B W 0.42 um, L 1.6 um; XMR5B W 0.5 um, L 3 um), which leaves 37 mV or more on both at ss in the fast mode.

## Offset contacts at the joined resistor heads

Seen in the first KLayout DRC run of caebuf_output with the nulling resistors in halves: 48 errors of ct.1_b and 20 of ct.2 at the ZPM and ZNM joints. The res_high_po_0p69 generator places its head contacts 5 nm off centre, so two overlapping heads of copies in the same orientation merged their contacts into 0.175 um squares. The lower half of each chain is flipped, which makes the contacts of the two heads coincide.

## Via enclosure at the switch wiring

Seen in the same runs: Magic's via.5a and met2.5 and KLayout's m2.5 at the new via1 cuts of caebuf_output, drawn with metal no larger than the cut. The cuts are drawn with both metals extended 0.06 um past them at top and bottom.

## Output block outline too short for the longer resistor chain

Seen in Magic's DRC of caebuf_output: the chain of two halves is 2 um longer than the single resistor, and with the tap ring raised to 60.2 um and 60.6 um Magic reported poly.9 (poly resistor under 0.48 um from diffusion), and poly.5 at 60.2 um. The ring was raised to 60.8 um.

## Replica stack near VDD in the fast mode

Seen in the operating-point runs of the fast mode at the five corners and the crossings (schematic): VDD - V(VABN) is 0.088 V at ss_cold and 0.064 V at fs, 1.62 V, -40 C, against the 0.1 V that the window keeps in the default mode (0.145 V and 0.114 V there), and XMAN of caebuf_classab is 9 mV into triode at fs, 1.62 V, -40 C. The stack of XD4 on XD3 rises by two n UT ln 2 at twice the current, and XD4 carries the body effect. Not fixed. The fix lies in caebuf_classab, which the fast mode leaves as drawn, and it is listed in signoff/pending. The fast rows hold at the five corners all the same, since XMAN in triode only lowers the output idle current a little.

## FAST threshold read from the supply current

Seen in the first runs of the FAST threshold bench at ff_hot (schematic): the supply current crossed half-way between its two levels at 0.812 V on the rising ramp, while the bias switched at 0.882 V. The two mode buffers draw about 20 uA of shoot-through near their threshold at ff_hot, nearly the 26 uA that the mode adds, so the supply current is no measure of where the macro switches. The bench reads the IREF pin voltage instead, which the buffers do not move and which steps by 26 to 37 mV when the reference goes from two fingers to one.

## Bias shorted by a slow edge on FAST

Seen in the review of the fast mode, in scratch decks of the mode bench on the extracted macro at ff_hot: with FAST ramped over 1 ms, OUT holding 1.15 V moved 259 mV, VBN fell to 32 mV, VBNC went below VSS and VBPC rose to VDD while FAST passed 0.88 V. The first stage of the mode buffer was an inverter, so on a slow edge FASTB moved slowly too, and each pass switch and the shunt switch beside it were both half on from the bias net to a rail. The first stage is now a Schmitt trigger in caebuf_bias and in caebuf_output, which turns FASTB over in 2 to 21 ns on a 1 ms ramp at every corner. The mode bench runs 10 us edges too, under the row fast_mode_slow_excursion.
