# Hand calculations

The circuit was sized by the equations below and then checked by operating-point and AC runs in ngspice. Each figure quoted from simulation names its run and says whether it comes from the schematic or from the extracted core (the four drawn blocks from their layout, caebuf_pd as a schematic).

## Recycling folded-cascode stage

The NMOS input pair is split into four halves of 1 uA each, so the tail current is I_T = 4 uA. The recycling mirrors M3b:M3a and M4b:M4a have the ratio K = 3.

| Quantity | Equation | Design value |
|---|---|---|
| Transconductance | Gm1 = (1 + K) gm_h | 4 gm_h |
| Slew current | I_slew = K I_T | 12 uA |
| Cascode branch current | K I_T / 4 - I_T / 4 | 2 uA |
| Supply current of the stage | (1 + K) I_T / 2 | 8 uA |
| Unity-gain frequency | fu = Gm1 / (2 pi Cc) | Cc = 2 x 3 pF |
| Slew rate | SR = K I_T / Cc | 2 V/us |

A half of W 16 um and L 1 um (four fingers) at 1 uA sits in weak inversion, with gm_h near 23 uS at tt. Both Miller capacitors load the stage, since T and VGN move together through the class-AB control, so Cc is the 6 pF of the two branches. With the effective mirror ratio below, the block bench of caebuf_rfc gives Gm1 = 78.1 uS at tt, 84.0 uS at ss_cold and 71.8 uS at ff_hot (extracted, `signoff sim signoff/caebuf_core.toml rfc`), and fu = 78.1 uS / (2 pi 6 pF) = 2.1 MHz. The follower loop of the ac bench crosses at 2.00 MHz at tt (extracted, `signoff sim signoff/caebuf.toml ac --corner tt`).

The mirror pole is gm(M3b) / (Cgg(M3b) + Cgg(M3a) + drain capacitance). The L 0.35 um mirrors keep it above 30 MHz, more than ten times fu.

## Effective mirror ratio

M3a runs with 0.1 to 0.2 V across it, while its diode M3b has about 0.65 V. Drain-induced barrier lowering at L 0.35 um in weak inversion makes the current ratio about 2.4 instead of 3, and less when cold. The cascode branch therefore carries 1.29 uA at tt rather than 2 uA, 0.97 uA at ff_cold and 1.53 uA at ss_hot (operating-point runs of the schematic). The class-AB pair is drawn at 3/4 of its replicas d2 and d4, so that it runs near the replicas' current density, and the bottom mirror M9, M10 sets node B near the level of VGN. M9 and M10 are W 5 um, L 1.5 um, 2.5 times the area of the first cut's W 6 um, L 0.5 um for less offset and flicker noise (Offset and noise). Their threshold is lower than that of d3 at L 0.5 um, so they run at W/L 3.3 rather than at d3's density, and B sits 2 mV above VGN at tt.

The floating source MFN, MFP of the summing branch must keep both devices on. B falls against VGN when cold, and with the first cut's bottom mirror it sat up to 37 mV below VGN, where an nmos copied from MABN would take the whole branch. MFN is half of MABN (W 0.75 um) and MFP 14/6 of MABP (W 14 um), so that the pmos keeps a fifth of the branch or more at every corner and level (0.27 at least, doc/operating_points.md) and holds A just under T.

## Slew

In a full step the a-half of the driven side collapses its fold node and the b-half takes nearly the whole 4 uA tail, as planned. The K device does not reach 12 uA, though, because its drain-source voltage shrinks as the cascode above it carries more current: the block bench of caebuf_rfc, with the summing node held at mid-rail and 0.25 V of differential input, gives 9.0 uA at tt, 8.2 uA at ss_cold and 9.4 uA at ff_hot (extracted), for 1.5 V/us into 6 pF at tt. The settling rows keep a wide margin all the same.

## Slew recovery

In a falling slew M5 carries nothing, and node A, which is as high-impedance as T, falls until the floating source leaves saturation. Without a clamp it fell to B, about 1.1 V, and B fell 0.1 to 0.25 V below its rest level, where the bottom mirror sinks almost nothing from VGN. At the end of the slew M5's current had to recharge A (mostly the gate-source capacitance of MFP, W 14 um, L 0.5 um, about 40 fF) and B before the mirror sank its rest current again, and the output went on falling meanwhile.

XMCA is an nfet follower from VDD with its gate on T. It supplies A as soon as T - V(A) exceeds its threshold, about 0.8 V with the body effect in the step records at tt, ss_hot, ff_hot and ff_cold (benches/step.sp with A and T saved, through `signoff sim` on the extracted core). At ss, -40 C, 1.62 V, T rises only to 1.44 V in the slew, which leaves no room above B, and the clamp does not act. There the floating source is still saturated and passes about the branch's rest current, so the mirror keeps sinking that current from VGN through the slew and the recovery, and A's recharge no longer moves the balance at VGN. The clamp's current is taken from the slew current. It is about the branch's 1.3 uA at tt (schematic operating point) against the 9 uA of the slew (rfc block bench, extracted), which matches the 7 to 15% lower SR- of the model fits on the extracted core. At rest T - V(A) is under 30 mV, and with its source at 1.3 to 1.6 V the follower's threshold is higher still, so it carries no measurable current. The offset, supply current and phase margin rows of the extracted core move by less than 0.1% (`signoff run signoff/caebuf.toml`).

## Level shift and class-AB loops

VDD - V(T) = Vsg(MP) - Vsg(Md). MP carries about 13 uA in ten fingers of W 10 um, L 0.5 um. Md carries 1 uA at W 8 um, L 0.15 um with its body on its source, in its own n-well, which removes the body effect that would otherwise add about 50 mV to Vsg(Md).

The translinear loops are

    VDD - Vsg(d1) + Vsg(Md') - Vsg(d2) = VDD - Vsg(MP) + Vsg(Md) - Vsg(MABP)
    Vgs(d3) + Vgs(d4) = Vgs(MN) + Vgs(MABN)

With Md' at the current density of Md and d2 at that of MABP, Vsg(MP) = Vsg(d1), so the idle current of MP is its width ratio to d1, 100/14, times the 1 uA of d1, about 7 uA per uA. The NMOS loop gives the same for MN and d3. The operating-point tables (schematic) give 12.5 uA at tt, 10.4 uA at ss, 85 C and 17.1 uA at ff, -40 C, and the block bench of caebuf_classab gives 12.2 uA at tt (extracted).

## Output stage and compensation

| Quantity | Equation | Value at tt |
|---|---|---|
| Output transconductance | gm_out = gm(MP) + gm(MN) | about 500 uS (228 + 288 uS at 12 uA in the first cut's operating point) |
| Right half-plane zero | gm_out / (2 pi Cc) | near 26 MHz with 3 pF, moved by Rz |
| Nulling resistor | Rz > 1 / gm_out = 2 kohm | 11 kohm |
| Output pole | gm_out / (2 pi (CL + C1 + C1 CL / Cc)) | about 7 MHz |

Each Miller branch is two cap_mim_m3_1 plates of 30 um by 25 um (1.5 pF each at 2 fF/um^2, 3 pF in all) with their bottom plates on OUT, in series with a res_high_po of W 0.69 um and L 24 um (325 ohm per square, about 11 kohm with its heads). A nulling resistor above 1/gm_out puts the zero in the left half-plane near p2. AC runs of the follower loop at tt with 2 pF branches and L of 4, 8, 24 and 40 um (about 2, 4, 11 and 19 kohm) gave a phase margin of 51, 55, 69 and 80 degrees. L 24 um was kept because a larger value lifts fu more than the margin needs. The capacitors went from 2 to 3 pF for the phase margin under mismatch at ff_hot (Design failures). The block bench of caebuf_output reads 3.18 pF and 11.8 kohm at tt (extracted).

## Bias

Every current source is a multiple of one unit: nfet W 10 um, L 2 um (two fingers of W 5 um) at VBN, and pfet W 20 um, L 2 um (two fingers of W 10 um) at VBP, each 1 uA, and the three reference devices are cascoded like the sources that they set. The units have four times the area of the first cut's W 5 um, L 1 um and W 10 um, L 1 um, which halves the offset and flicker noise that the level-shift path injects into T (Offset and noise). Every copy keeps the finger width of its reference, because the kit's threshold depends on the finger width. The cascode gates come from diodes of W/L 1/24 (NMOS, XMR5 at W 1 um, L 3 um) and 1/23 (PMOS, XMR7 at W 1.4 um, L 1 um) of their cascodes' unit, which leave 50 mV or more of saturation margin on each source below a cascode at the five corners (doc/operating_points.md).

## Fast mode

With FAST high the gate of XMR1B, the second finger of the reference diode, is switched from VBN to VSS, so XMR1A carries IREF at half the width and VBN rises until every copy of the unit carries 2 uA. No copy is redrawn, and caebuf_rfc and caebuf_classab are the same layout in both modes. The switches act on gates only and carry no DC current. VBN moves by about n UT ln 2, some 25 mV, and settles within a few tens of nanoseconds, because IREF charges the gates of every unit, about 1.2 pF, through that step.

In weak inversion Gm1, the slew current K I_T, the output idle current, fu = Gm1 / (2 pi Cc) and the output pole gm_out / C_L all scale by two. The supply current doubles to about 55 uA at tt (54.4 uA in the iq bench, schematic).

The cascode-gate diodes run far denser than the cascodes they bias (W/L 1/24 and 1/23 of the unit), so at twice the current their gate voltage would rise by about 0.4 of their overdrive, two to three times the rise of the cascodes' own Vgs. XMR5B (W 0.5 um, L 3 um) is switched in parallel with XMR5 and XMR7B (W 0.42 um, L 1.6 um) with XMR7, and XMR4B, equal to XMR7B, with the copy XMR4, so that XMR4 and XMR4B still feed XMR5 and XMR5B their 2 uA. The parts are smaller than the diodes they join, because VDD - V(T) is held by the class-AB loop and the cascodes' extra 25 to 35 mV of Vgs must come out of either the source below the cascode or the device above it. Operating-point runs of the schematic in the fast mode at the five corners gave these least margins (mV) for the PMOS side:

| XMR7B and XMR4B | Pmos unit (XMLS) | Device above the cascode (XM6) |
|---|---|---|
| none | 62 | 15 |
| W 0.42 um, L 1.6 um | 39 | 37 |
| W 0.42 um, L 1 um | 31 | 49 |
| W 0.7 um, L 1 um | 25 | 63 |
| W 1.4 um, L 1 um, a copy of XMR7 | 16 | 75 |

W 0.42 um, L 1.6 um balances the two at 37 to 39 mV, under the 50 mV that the default mode keeps. The NMOS side with XMR5B at half of XMR5 keeps 59 mV on the units and 51 mV above the cascodes at the five corners (doc/operating_points_fast.md).

The switches act on gates, which need no strength, so they are minimum devices. A pass switch and the shunt switch beside it take opposite phases, FASTB and FASTI, and both conduct while the buffer turns over, so the buffer must turn over fast however slowly the pin moves. Its first stage is a Schmitt trigger of six devices (series stacks of W 0.42 um and W 2 um at L 0.5 um, feedback devices of W 0.42 um at L 0.5 um and L 1 um). On a 1 ms ramp it switches at 0.97 to 1.22 V rising and 0.45 to 0.81 V falling, and turns FASTB over in 2 to 21 ns, at the five corners and the crossings sf and fs, 1.62 V, -40 C (a scratch deck of the buffer alone, schematic). The same buffer drives the resistor switches in caebuf_output, so both blocks switch at the same levels.

The nulling resistors and Miller capacitors do not scale. With the output pole doubled and the zero 1 / (Cc (Rz - 1/gm_out)) falling as gm_out rises, the zero lands near the closed-loop pole and leaves a slow doublet in the step. Each nulling resistor is two halves of L 12 um, and in the fast mode a switch (a pfet of W 10 um on the branch from T, an nfet of W 4 um on the branch from VGN) shorts the second half. At tt the two branches read 6.6 and 6.1 kohm with FAST high, against 12.3 and 11.8 kohm with FAST low (the output block's bench deck run with FAST tied high and low, extracted block). Step runs of the schematic at ss_hot in the fast mode gave 0.84 us with the whole resistor, 0.74 us with 2/3 of it, 0.69 us with half and 0.63 us with a third, and a phase margin of 75, 70 and 64 degrees at ff_hot for the last three. Half was kept. The default mode keeps the whole resistor, since half of it there lowers the phase margin at ff_hot from 72 to 62 degrees.

## Power-down and wake-up

The clamps of caebuf_pd hold only leakage in sleep, except the one on VBN, which takes a reference left running (1 uA within 4 mV at W 1 um, L 0.5 um, row pd_held of `signoff run signoff/caebuf_core.toml` on the extracted block), so every other clamp is a minimum device at L 0.5 um. When EN rises the bias comes up in the order of its references: VBN charges from IREF through XMR1 in about 0.3 us, VBPC follows through XMR6, VBNC through XMR4 and VBP last through XMR2C, about 0.5 us after the edge at tt (inner nodes saved in a copy of the tt run of the wake bench, extracted blocks). The class-AB clamps hold until VBP is within a few tens of millivolts of its level. The detector compares one finger of the PMOS unit on VBP (W 10 um, L 2 um, 0.48 to 0.54 uA once VBP is up) with two fingers of the NMOS unit in series on VBN (0.25 to 0.27 uA), in DC runs of the bias references with the two detector devices at the five corners (schematic). In weak inversion the PMOS finger reaches half its current, and so outweighs the pair, when VBP is n UT ln 2, about 25 mV, above its level, so RDY rises as the bias settles at every corner. Unit fingers are used because longer devices of the same W/L do not carry the same current in this kit (Design failures, Bias-ready detector that never fired). Awake, the pair draws about 0.26 uA, and by the triode law of the PMOS finger RDY sits about 18 mV under VDD, where the NAND that it drives carries no current.

## Supply current

| Branch | Design | With the effective ratio of 2.4 and 12.5 uA idle | Fast mode, every unit at 2 uA |
|---|---|---|---|
| Bias (three branches from VDD; IREF comes from outside) | 3 uA | 3 uA | 6 uA |
| RFC stage, 2 (1 + K) I_T / 4 | 8 uA | 6.8 uA | 13.6 uA |
| Level shift, PMOS replica chain, NMOS stack | 5 uA | 5 uA | 10 uA |
| Output idle | 13 uA | 12.5 uA | 25 uA |
| Bias-ready detector | 0.26 uA | 0.26 uA | 0.52 uA |
| Total | 29.3 uA | 27.6 uA | 55.1 uA |

The iq row gives 28.0 uA at tt on the extracted macro, and the fast_iq row 54.4 uA (`signoff run signoff/caebuf.toml`).

## Design values of the block benches

Each block of the core has a bench of its own in signoff/caebuf_core.toml, loaded by its next stage, at tt, ss_cold, ff_hot and the crossing ff_cold_lowvdd. Its limits are the project's own, set from the design values above with room for the corners.

| Row | Design value | Limit | Reason for the limit |
|---|---|---|---|
| bias_sink, bias_source | 1 uA a unit | 0.9 to 1.1 uA | a unit 10% off moves every branch and the idle current with it |
| bias_sink_fast, bias_source_fast | 2 uA a unit, FAST high | 1.8 to 2.2 uA | the same 10% about the doubled unit |
| rfc_gm | (1 + K) gm_h, about 80 uS | 40 uS or more | half the design value still gives fu above 1 MHz into 6 pF |
| rfc_slew | K I_T, 12 uA (9 uA with the effective ratio) | 6 uA or more | 6 uA into 6 pF slews 0.5 V in 0.5 us, an eighth of the settling limit |
| classab_vabp | 0.23 V or more | 0.1 V or more | the saturation voltage of the VABP sink |
| classab_idle | 7 uA per uA of d1, about 13 uA | 8 to 22 uA | the output pole falls with gm_out below 8 uA; 22 uA of idle current and the 15.3 uA of the other branches stay under the 40 uA supply limit |
| classab_headroom | VDD - V(T) of 0.25 V or more | 0.2 V or more | the fold source and its cascode above T each need about 0.1 V |
| output_cc | 3 pF | 2.5 to 3.8 pF | 2 pF gave 53.6 degrees in the worst mismatch sample at ff_hot; the high capacitor corner reads 3.55 pF |
| output_rz | 11 kohm | 8 to 15 kohm | about 4 kohm gave 55 degrees at tt and 19 kohm lifted fu more than the margin needs; the resistor corners read 9.8 and 13.3 kohm |
| output_rz_fast | half of output_rz and the switch, 6.6 kohm at tt | 4 to 8.2 kohm | a third of the resistor (L 8 um) still held 64 degrees at ff_hot and two thirds (L 16 um) still settled the fast step in 0.74 us at ss_hot (schematic); the switch adds 0.9 kohm at ss_cold |
| pd_held | 4 mV on VBN with a running reference, microvolts elsewhere | 10 mV or less | a net held 10 mV from its rail leaves the devices on it more than 0.4 V under their threshold |
| pd_held_fast | the same with FAST high | 10 mV or less | FAST must change nothing in sleep |
| pd_released | VBN at its bias level, about 0.5 V, every other net beyond it | 0.4 V or more | the least bias level of a released net, VBN at ff_hot, with room for the corners |

signoff/caebuf_macro.toml runs the offset bench, the macro alone as a unity-gain follower at 0.9 V into 10 pF, at tt, ss_cold and ff_hot. Its output must follow the input within 10 mV either way, about three times the offset sigma, since the bench runs without mismatch.
