Written by tools/sweeps.py through `make mismatch`. ngspice 45 ran the ac and iq benches of signoff/caebuf.toml through `signoff sim` with 30 fixed-seed mismatch samples at each of the five corners, on the extracted macro (the flattened netlist that Magic extracts from the layout of the whole macro, capacitance only).

# Mismatch over corners

The phase margin is that of the unity-gain follower loop into 10 pF, which the ac bench breaks with a loop-gain probe. The quiescent current is the VDD pin current of the application at rest. Nominal is the run without mismatch at that corner. The fast columns are the phase margin with FAST high, from the same samples.

| Corner | PM nominal (deg) | PM worst (deg) | PM mean (deg) | PM sigma (deg) | Samples under 60 deg | Samples under 55 deg | Iq nominal (uA) | Iq least (uA) | Iq greatest (uA) | Fast PM nominal (deg) | Fast PM worst (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 78.2 | 73.2 | 77.9 | 3.03 | 0 | 0 | 28.0 | 25.5 | 31.7 | 76.8 | 72.3 |
| ss_cold | 87.5 | 74.6 | 86.6 | 3.65 | 0 | 0 | 28.3 | 24.8 | 33.3 | 88.7 | 83.7 |
| ss_hot | 78.0 | 73.2 | 77.8 | 3.07 | 0 | 0 | 26.0 | 24.2 | 28.7 | 77.3 | 72.7 |
| ff_hot | 70.3 | 65.7 | 70.1 | 2.95 | 0 | 0 | 28.3 | 26.1 | 31.2 | 68.3 | 64.1 |
| ff_cold | 78.6 | 70.9 | 78.1 | 3.50 | 0 | 0 | 32.4 | 28.0 | 38.4 | 77.0 | 72.1 |
