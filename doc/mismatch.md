Written by tools/sweeps.py through `make mismatch`. ngspice 45 ran the ac and iq benches of signoff/caebuf.toml through `signoff sim` with 30 fixed-seed mismatch samples at each of the five corners, on the extracted netlists of caebuf_bias, caebuf_classab, caebuf_output, caebuf_rfc and the schematic of every block not drawn.

# Mismatch over corners

The phase margin is that of the unity-gain follower loop into 10 pF, which the ac bench breaks with a loop-gain probe. The quiescent current is the VDD pin current of the application at rest. Nominal is the run without mismatch at that corner.

| Corner | PM nominal (deg) | PM worst (deg) | PM mean (deg) | PM sigma (deg) | Samples under 60 deg | Samples under 55 deg | Iq nominal (uA) | Iq least (uA) | Iq greatest (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 77.7 | 68.2 | 78.1 | 3.02 | 0 | 0 | 27.7 | 24.6 | 31.2 |
| ss_cold | 86.8 | 77.6 | 86.7 | 2.47 | 0 | 0 | 28.0 | 23.8 | 33.2 |
| ss_hot | 77.3 | 67.8 | 77.8 | 3.15 | 0 | 0 | 25.7 | 23.5 | 28.2 |
| ff_hot | 70.0 | 60.9 | 70.4 | 3.00 | 0 | 0 | 28.0 | 25.4 | 30.8 |
| ff_cold | 78.5 | 64.4 | 77.2 | 3.84 | 0 | 0 | 32.1 | 26.9 | 38.3 |
