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

Seen in the operating-point table (`make doc/operating_points.md`, schematic). At ss_cold, V(P2) - V(S) of M2b is 0.081 V with INN at 1.15 V and INP at 0.9 V, the first instant of a step when the whole tail current flows in M2a and M2b, and 0.0996 V with both inputs at 1.15 V, against the 0.1 V it needs, and the tail device XMT is 7 mV out of saturation with both inputs at 0.65 V. The diode-connected recycling devices M3b and M4b have a source-gate voltage near 1.0 V at that corner, which leaves little room above the input pair's source. Not fixed in the first cut; both items stand in signoff/pending. Wider M3b and M4b lower that voltage, at the cost of the mirror pole.

## Mismatch samples outside the final-value rule

Seen in the first `signoff run signoff/caebuf.toml`. Samples 5 and 9 of the step bench end 17.4 and 21.0 mV from the ideal 0.65 V, beyond the 13 mV that the 2% final-value rule of the settling measurement allows, so settle_mismatch has no figure. The input offset (3.26 mV sigma over 30 samples at tt, and 1.72 mV in the offset bench at tt without mismatch, largely from the 0.18 uA by which the level-shift sink exceeds its source in an operating-point run) appears twice over at the output of the gain -1 network, and the 1 kohm source resistance adds 2.5 mV. Not fixed in the first cut; the row stands in signoff/pending.

## Systematic input offset from the level-shift current

Found in the review of the first cut and confirmed in an operating-point run of the follower at tt (schematic). The level-shift sink MLK has 0.86 V across it while its reference diode has 0.57 V, so it takes 2.14 uA from VGP, and the cascoded source gives only 1.96 uA into T. The difference of 0.18 uA is supplied by the input stage, which gives +2.3 mV of offset at tt. Not fixed in the first cut. A cascode on MLK, gated by VBNC, brings the offset to about -1.1 mV, and needs VBNC at the class-AB block.
