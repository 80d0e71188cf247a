Written by tools/sweeps.py through `make mismatch`. ngspice 45 ran the ac and iq benches of signoff/caebuf.toml through `signoff sim` with 30 fixed-seed mismatch samples at each of the five corners, on the extracted netlists of caebuf_bias, caebuf_classab, caebuf_output, caebuf_rfc and the schematic of every block not drawn.

# Mismatch over corners

The phase margin is that of the unity-gain follower loop into 10 pF, which the ac bench breaks with a loop-gain probe. The quiescent current is the VDD pin current of the application at rest. Nominal is the run without mismatch at that corner.

| Corner | PM nominal (deg) | PM worst (deg) | PM mean (deg) | PM sigma (deg) | Samples under 60 deg | Samples under 55 deg | Iq nominal (uA) | Iq least (uA) | Iq greatest (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 77.6 | 72.2 | 78.4 | 2.22 | 0 | 0 | 27.7 | 24.1 | 30.7 |
| ss_cold | 86.7 | 78.8 | 86.7 | 2.90 | 0 | 0 | 28.0 | 23.2 | 31.9 |
| ss_hot | 77.3 | 71.8 | 78.1 | 2.28 | 0 | 0 | 25.7 | 23.1 | 27.9 |
| ff_hot | 69.9 | 64.7 | 70.7 | 2.19 | 0 | 0 | 28.0 | 24.9 | 30.5 |
| ff_cold | 78.4 | 67.1 | 78.8 | 3.38 | 0 | 0 | 32.1 | 26.1 | 37.2 |
