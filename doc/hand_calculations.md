# Hand calculations

The first cut was sized by the equations below and then checked by operating-point and AC runs of the schematic in ngspice. Device figures quoted from simulation are from operating-point runs of the schematic in the unity-gain follower at tt, 27 C, 1.8 V, unless another run or corner is named.

## Recycling folded-cascode stage

The NMOS input pair is split into four halves of 1 uA each, so the tail current is I_T = 4 uA. The recycling mirrors M3b:M3a and M4b:M4a have the ratio K = 3.

| Quantity | Equation | Design value |
|---|---|---|
| Transconductance | Gm1 = (1 + K) gm_h | 4 gm_h |
| Slew current | I_slew = K I_T | 12 uA |
| Cascode branch current | K I_T / 4 - I_T / 4 | 2 uA |
| Supply current of the stage | (1 + K) I_T / 2 | 8 uA |
| Unity-gain frequency | fu = Gm1 / (2 pi Cc) | Cc = 4 pF |
| Slew rate | SR = K I_T / Cc | 3 V/us |

A half of W 8 um and L 1 um at 1 uA sits in weak inversion. The operating point of the schematic gives gm_h = 23 uS (gm/I = 23 per volt) at tt and 20 uS at ss, 85 C. With K = 3, Gm1 = 92 uS and fu = 3.7 MHz against 4 pF. The follower loop of the ac bench crosses at 2.9 MHz at tt, because the fold-node headroom leaves an effective mirror ratio of 2.7 rather than 3 (see below) and the doublet of the recycling path takes some gain near fu.

The mirror pole is gm(M3b) / (Cgg(M3b) + Cgg(M3a) + drain capacitance). At tt that is 15.6 uS over about 80 fF, or 31 MHz, ten times fu.

## Effective mirror ratio

M3a runs with 0.13 to 0.19 V across it, while its diode M3b has about 0.9 V. Channel-length modulation at L 0.5 um makes the current ratio 2.7 instead of 3. The b-halves also carry less than the a-halves (0.92 and 0.96 uA against 1.01 and 1.06 uA at tt), because their drains sit near 0.87 V rather than 1.56 V. The cascode branch therefore carries 2.7 x 0.92 - 1.06 = 1.45 uA rather than 2 uA. The class-AB pair and its floating copy in the summing branch are therefore drawn at 3/4 of their replicas d2 and d4, so that the pair runs at the replicas' current density, and the bottom mirror M9, M10 is drawn at the density of d3, so that node B sits at the level of VGN.

## Slew

In a full step the a-half of the driven side collapses its fold node (its current falls to about 70 nA at tt) and the b-half takes 3.7 to 3.9 uA of the 4 uA tail, as planned. The K device does not reach 12 uA, though. It gives 8.4 uA (rising output) and 9.1 uA (falling output) at tt, because its drain-source voltage shrinks as the cascode above it carries more current. Transient runs of the application step (scratch decks with the same circuit as the step bench) give a 20 to 80% slew rate of 1.7 to 1.8 V/us at tt and 1.45 V/us at ss, 85 C, against the 3 V/us of the hand equation. The settling rows keep a wide margin all the same.

## Level shift and class-AB loops

VDD - V(T) = Vsg(MP) - Vsg(Md). MP carries 12 uA in ten fingers of W 10 um, L 0.5 um. Md carries 2 uA at L 0.15 um with its body on its source, in its own n-well, which removes the body effect that would otherwise add about 50 mV to Vsg(Md).

The translinear loops are

    VDD - Vsg(d1) + Vsg(Md') - Vsg(d2) = VDD - Vsg(MP) + Vsg(Md) - Vsg(MABP)
    Vgs(d3) + Vgs(d4) = Vgs(MN) + Vgs(MABN)

With Md' at the current density of Md and d2 at that of MABP, Vsg(MP) = Vsg(d1), so the idle current of MP is ten times the 1 uA of d1. The NMOS loop gives the same for MN and d3. The operating-point tables (Operating points, schematic) gives 12.7 uA at tt, 11.3 uA at ss, 85 C and 15.4 uA at ff, -40 C.

## Output stage and compensation

| Quantity | Equation | Value at tt |
|---|---|---|
| Output transconductance | gm_out = gm(MP) + gm(MN) | 228 + 288 = 516 uS |
| Right half-plane zero | gm_out / (2 pi Cc) | 20 MHz, moved by Rz |
| Nulling resistor | Rz > 1 / gm_out = 1.9 kohm | 11 kohm |
| Output pole | gm_out / (2 pi (CL + C1 + C1 CL / Cc)) | about 7 MHz |

Each Miller branch is a 2 pF cap_mim_m3_1 (32 um by 31 um at 2 fF/um^2) in series with a res_high_po of W 0.69 um and L 24 um (325 ohm per square, about 11 kohm with its heads). A nulling resistor above 1/gm_out puts the zero in the left half-plane near p2. AC runs of the follower loop at tt with L of 4, 8, 24 and 40 um (about 2, 4, 11 and 19 kohm) gave a phase margin of 51, 55, 69 and 80 degrees. L 24 um was kept because a larger value lifts fu more than the margin needs.

## Bias

Every current source is a multiple of one unit: nfet W 5 um, L 1 um at VBN, and pfet W 10 um, L 1 um at VBP, each 1 uA. The cascode gates come from diodes of W/L 1/16 (NMOS) and 1/32 (PMOS) of their cascodes' unit, which leave 0.1 to 0.2 V across the source below each cascode at the five corners.

## Supply current

| Branch | Design |
|---|---|
| Bias (three branches) | 3 uA |
| RFC stage | 8 uA |
| Level shift, PMOS replica chain, NMOS stack | 6 uA |
| Output idle | 12 uA |
| Total | 29 uA |

The iq bench gives 28.4 uA at tt on the schematic (`signoff run signoff/caebuf.toml`, row iq).
