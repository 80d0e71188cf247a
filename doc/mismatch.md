Written by tools/sweeps.py through `make mismatch`. ngspice 45 ran the ac and iq benches of signoff/caebuf.toml through `signoff sim` with 30 fixed-seed mismatch samples at each of the five corners, on the extracted netlists of caebuf_bias, caebuf_classab, caebuf_output, caebuf_rfc and the schematic of every block not drawn.

# Mismatch over corners

The phase margin is that of the unity-gain follower loop into 10 pF, which the ac bench breaks with a loop-gain probe. The quiescent current is the VDD pin current of the application at rest. Nominal is the run without mismatch at that corner.

| Corner | PM nominal (deg) | PM worst (deg) | PM mean (deg) | PM sigma (deg) | Samples under 60 deg | Samples under 55 deg | Iq nominal (uA) | Iq least (uA) | Iq greatest (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 79.4 | 71.3 | 78.9 | 3.70 | 0 | 0 | 29.0 | 25.7 | 32.9 |
| ss_cold | 88.3 | 79.7 | 87.6 | 3.69 | 0 | 0 | 29.1 | 24.9 | 34.3 |
| ss_hot | 79.0 | 70.8 | 78.4 | 3.70 | 0 | 0 | 26.9 | 24.5 | 29.6 |
| ff_hot | 72.1 | 64.8 | 71.5 | 3.53 | 0 | 0 | 29.4 | 26.5 | 32.5 |
| ff_cold | 80.0 | 69.5 | 78.9 | 4.25 | 0 | 0 | 33.5 | 28.0 | 39.9 |
