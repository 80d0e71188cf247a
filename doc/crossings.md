Written by tools/sweeps.py through `make crossings`. ngspice 45 ran each block's shortest bench once through `signoff sim` at every crossing below, without mismatch, on the extracted netlists of caebuf_bias, caebuf_classab, caebuf_output, caebuf_rfc and the schematic of every block not drawn. The ac and sleep benches are those of signoff/caebuf.toml (whole macro), the others those of signoff/caebuf_core.toml (one block each).

# Corner crossings

The crossings combine ends of the specification's ranges that the five locked corners do not: skewed processes cold at low supply, slow devices hot at high supply, fast devices at low supply at both temperatures, and resistors and capacitors set against the transistors.

| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| sf_cold | sf | 1.62 | -40 | high |
| sf_cold_fastrc | sf | 1.62 | -40 | low |
| fs_cold | fs | 1.62 | -40 | high |
| fs_cold_fastrc | fs | 1.62 | -40 | low |
| ss_hot_highvdd | ss | 1.98 | 85 | low |
| ff_cold_lowvdd | ff | 1.62 | -40 | high |
| ff_hot_lowvdd | ff | 1.62 | 85 | high |

## Result

Every one of the 84 row judgements meets its limit.

## Figures

| Crossing | Bench | Figures printed |
|---|---|---|
| sf_cold | ac | ugb_hz=2.0144e+06, phase_deg=-93.638, ugb_mhz=2.0144, pm_deg=86.362 |
| sf_cold | sleep | ivdd_a=-7.3863e-11, ipd_na=0.073863 |
| sf_cold_fastrc | ac | ugb_hz=2.3775e+06, phase_deg=-107.1, ugb_mhz=2.3775, pm_deg=72.897 |
| sf_cold_fastrc | sleep | ivdd_a=-7.3862e-11, ipd_na=0.073862 |
| fs_cold | ac | ugb_hz=2.0497e+06, phase_deg=-92.709, ugb_mhz=2.0497, pm_deg=87.291 |
| fs_cold | sleep | ivdd_a=-7.3852e-11, ipd_na=0.073852 |
| fs_cold_fastrc | ac | ugb_hz=2.4231e+06, phase_deg=-106.1, ugb_mhz=2.4231, pm_deg=73.902 |
| fs_cold_fastrc | sleep | ivdd_a=-7.3852e-11, ipd_na=0.073852 |
| ss_hot_highvdd | ac | ugb_hz=1.9794e+06, phase_deg=-111.42, ugb_mhz=1.9794, pm_deg=68.585 |
| ss_hot_highvdd | sleep | ivdd_a=-3.4325e-10, ipd_na=0.34325 |
| ff_cold_lowvdd | ac | ugb_hz=2.0473e+06, phase_deg=-92.01, ugb_mhz=2.0473, pm_deg=87.99 |
| ff_cold_lowvdd | sleep | ivdd_a=-7.4526e-11, ipd_na=0.074526 |
| ff_hot_lowvdd | ac | ugb_hz=1.6343e+06, phase_deg=-101.24, ugb_mhz=1.6343, pm_deg=78.759 |
| ff_hot_lowvdd | sleep | ivdd_a=-4.5921e-10, ipd_na=0.45921 |
| sf_cold | bias | isink_a=9.8072e-07, isource_a=1.0074e-06, vds_sink_v=0.11892, isink_ua=0.98072, isource_ua=1.0074 |
| sf_cold | rfc | gm_us=83.382, islew_ua=8.1145 |
| sf_cold | classab | idle_ua=10.649, vabp_v=0.17181, vdd_t_v=0.27487, tvgn_v=0.73523 |
| sf_cold | output | rzp_kohm=13.077, rzn_kohm=12.59, ccp_pf=3.5489, ccn_pf=3.6115 |
| sf_cold_fastrc | bias | isink_a=9.8072e-07, isource_a=1.0074e-06, vds_sink_v=0.11892, isink_ua=0.98072, isource_ua=1.0074 |
| sf_cold_fastrc | rfc | gm_us=83.382, islew_ua=8.1145 |
| sf_cold_fastrc | classab | idle_ua=10.649, vabp_v=0.17181, vdd_t_v=0.27487, tvgn_v=0.73523 |
| sf_cold_fastrc | output | rzp_kohm=9.8034, rzn_kohm=9.3478, ccp_pf=2.8237, ccn_pf=2.8899 |
| fs_cold | bias | isink_a=1.0208e-06, isource_a=9.9035e-07, vds_sink_v=0.12674, isink_ua=1.0208, isource_ua=0.99035 |
| fs_cold | rfc | gm_us=84.681, islew_ua=8.2395 |
| fs_cold | classab | idle_ua=10.566, vabp_v=0.21861, vdd_t_v=0.31688, tvgn_v=0.63498 |
| fs_cold | output | rzp_kohm=13.077, rzn_kohm=12.577, ccp_pf=3.5489, ccn_pf=3.6132 |
| fs_cold_fastrc | bias | isink_a=1.0208e-06, isource_a=9.9035e-07, vds_sink_v=0.12674, isink_ua=1.0208, isource_ua=0.99035 |
| fs_cold_fastrc | rfc | gm_us=84.681, islew_ua=8.2395 |
| fs_cold_fastrc | classab | idle_ua=10.566, vabp_v=0.21861, vdd_t_v=0.31688, tvgn_v=0.63498 |
| fs_cold_fastrc | output | rzp_kohm=9.8034, rzn_kohm=9.3355, ccp_pf=2.8237, ccn_pf=2.8918 |
| ss_hot_highvdd | bias | isink_a=1.0087e-06, isource_a=1.0026e-06, vds_sink_v=0.16672, isink_ua=1.0087, isource_ua=1.0026 |
| ss_hot_highvdd | rfc | gm_us=71.119, islew_ua=9.367 |
| ss_hot_highvdd | classab | idle_ua=13.363, vabp_v=0.75407, vdd_t_v=0.31717, tvgn_v=1.0924 |
| ss_hot_highvdd | output | rzp_kohm=10.244, rzn_kohm=9.773, ccp_pf=2.8237, ccn_pf=2.8891 |
| ff_cold_lowvdd | bias | isink_a=9.8951e-07, isource_a=9.9659e-07, vds_sink_v=0.11789, isink_ua=0.98951, isource_ua=0.99659 |
| ff_cold_lowvdd | rfc | gm_us=84.107, islew_ua=8.1955 |
| ff_cold_lowvdd | classab | idle_ua=10.546, vabp_v=0.14036, vdd_t_v=0.35548, tvgn_v=0.64257 |
| ff_cold_lowvdd | output | rzp_kohm=13.288, rzn_kohm=12.786, ccp_pf=3.5488, ccn_pf=3.6122 |
| ff_hot_lowvdd | bias | isink_a=9.9293e-07, isource_a=9.9876e-07, vds_sink_v=0.14996, isink_ua=0.99293, isource_ua=0.99876 |
| ff_hot_lowvdd | rfc | gm_us=71.592, islew_ua=9.4106 |
| ff_hot_lowvdd | classab | idle_ua=11.345, vabp_v=0.31053, vdd_t_v=0.41689, tvgn_v=0.6747 |
| ff_hot_lowvdd | output | rzp_kohm=14.107, rzn_kohm=13.58, ccp_pf=3.5488, ccn_pf=3.6106 |
