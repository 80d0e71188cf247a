Written by tools/sweeps.py through `make mismatch`. ngspice 45 ran the ac and iq benches of signoff/caebuf.toml through `signoff sim` with 30 fixed-seed mismatch samples at each of the five corners, on the extracted netlists of caebuf_bias, caebuf_classab, caebuf_output, caebuf_rfc and the schematic of every block not drawn.

# Mismatch over corners

The phase margin is that of the unity-gain follower loop into 10 pF, which the ac bench breaks with a loop-gain probe. The quiescent current is the VDD pin current of the application at rest. Nominal is the run without mismatch at that corner.

| Corner | PM nominal (deg) | PM worst (deg) | PM mean (deg) | PM sigma (deg) | Samples under 60 deg | Samples under 55 deg | Iq nominal (uA) | Iq least (uA) | Iq greatest (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 78.8 | 72.9 | 77.6 | 3.17 | 0 | 0 | 29.0 | 23.8 | 35.2 |
| ss_cold | 82.8 | 69.3 | 82.7 | 5.18 | 0 | 0 | 29.0 | 22.5 | 36.7 |
| ss_hot | 78.5 | 72.3 | 77.5 | 3.18 | 0 | 0 | 26.9 | 22.9 | 31.6 |
| ff_hot | 71.7 | 65.7 | 70.8 | 3.01 | 0 | 0 | 29.3 | 24.8 | 34.6 |
| ff_cold | 68.8 | 61.4 | 73.3 | 5.65 | 0 | 0 | 33.4 | 25.5 | 42.7 |
