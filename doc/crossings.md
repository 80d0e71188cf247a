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
| sf_cold | ac | ugb_hz=1.6704e+06, phase_deg=-105.12, ugb_mhz=1.6704, pm_deg=74.882 |
| sf_cold | sleep | ivdd_a=-6.2933e-11, ipd_na=0.062933 |
| sf_cold_fastrc | ac | ugb_hz=1.9326e+06, phase_deg=-116.76, ugb_mhz=1.9326, pm_deg=63.245 |
| sf_cold_fastrc | sleep | ivdd_a=-6.2933e-11, ipd_na=0.062933 |
| fs_cold | ac | ugb_hz=2.0279e+06, phase_deg=-93.077, ugb_mhz=2.0279, pm_deg=86.923 |
| fs_cold | sleep | ivdd_a=-6.3056e-11, ipd_na=0.063056 |
| fs_cold_fastrc | ac | ugb_hz=2.3887e+06, phase_deg=-106.33, ugb_mhz=2.3887, pm_deg=73.672 |
| fs_cold_fastrc | sleep | ivdd_a=-6.3058e-11, ipd_na=0.063058 |
| ss_hot_highvdd | ac | ugb_hz=1.9639e+06, phase_deg=-109.62, ugb_mhz=1.9639, pm_deg=70.384 |
| ss_hot_highvdd | sleep | ivdd_a=-2.4713e-10, ipd_na=0.24713 |
| ff_cold_lowvdd | ac | ugb_hz=1.6797e+06, phase_deg=-105.1, ugb_mhz=1.6797, pm_deg=74.899 |
| ff_cold_lowvdd | sleep | ivdd_a=-6.3478e-11, ipd_na=0.063478 |
| ff_hot_lowvdd | ac | ugb_hz=1.6238e+06, phase_deg=-99.987, ugb_mhz=1.6238, pm_deg=80.013 |
| ff_hot_lowvdd | sleep | ivdd_a=-3.0853e-10, ipd_na=0.30853 |
| sf_cold | bias | isink_a=1.0007e-06, isource_a=9.9874e-07, vds_sink_v=0.11874, isink_ua=1.0007, isource_ua=0.99874 |
| sf_cold | rfc | gm_us=84.405, islew_ua=8.3802 |
| sf_cold | classab | idle_ua=10.747, vabp_v=0.17091, vdd_t_v=0.2753, tvgn_v=0.73443 |
| sf_cold | output | rzp_kohm=13.077, rzn_kohm=12.59, ccp_pf=3.5489, ccn_pf=3.6115 |
| sf_cold_fastrc | bias | isink_a=1.0007e-06, isource_a=9.9874e-07, vds_sink_v=0.11874, isink_ua=1.0007, isource_ua=0.99874 |
| sf_cold_fastrc | rfc | gm_us=84.405, islew_ua=8.3802 |
| sf_cold_fastrc | classab | idle_ua=10.747, vabp_v=0.17091, vdd_t_v=0.2753, tvgn_v=0.73443 |
| sf_cold_fastrc | output | rzp_kohm=9.8034, rzn_kohm=9.3478, ccp_pf=2.8237, ccn_pf=2.8899 |
| fs_cold | bias | isink_a=1.0004e-06, isource_a=9.9903e-07, vds_sink_v=0.12793, isink_ua=1.0004, isource_ua=0.99903 |
| fs_cold | rfc | gm_us=85.32, islew_ua=8.3896 |
| fs_cold | classab | idle_ua=10.577, vabp_v=0.2182, vdd_t_v=0.31693, tvgn_v=0.63488 |
| fs_cold | output | rzp_kohm=13.077, rzn_kohm=12.577, ccp_pf=3.5489, ccn_pf=3.6132 |
| fs_cold_fastrc | bias | isink_a=1.0004e-06, isource_a=9.9903e-07, vds_sink_v=0.12793, isink_ua=1.0004, isource_ua=0.99903 |
| fs_cold_fastrc | rfc | gm_us=85.32, islew_ua=8.3896 |
| fs_cold_fastrc | classab | idle_ua=10.577, vabp_v=0.2182, vdd_t_v=0.31693, tvgn_v=0.63488 |
| fs_cold_fastrc | output | rzp_kohm=9.8034, rzn_kohm=9.3355, ccp_pf=2.8237, ccn_pf=2.8918 |
| ss_hot_highvdd | bias | isink_a=1.0009e-06, isource_a=1.0011e-06, vds_sink_v=0.16782, isink_ua=1.0009, isource_ua=1.0011 |
| ss_hot_highvdd | rfc | gm_us=71.787, islew_ua=9.5494 |
| ss_hot_highvdd | classab | idle_ua=13.806, vabp_v=0.75073, vdd_t_v=0.31932, tvgn_v=1.0885 |
| ss_hot_highvdd | output | rzp_kohm=10.244, rzn_kohm=9.773, ccp_pf=2.8237, ccn_pf=2.8891 |
| ff_cold_lowvdd | bias | isink_a=1.0007e-06, isource_a=9.9898e-07, vds_sink_v=0.11809, isink_ua=1.0007, isource_ua=0.99898 |
| ff_cold_lowvdd | rfc | gm_us=84.975, islew_ua=8.3931 |
| ff_cold_lowvdd | classab | idle_ua=10.566, vabp_v=0.14038, vdd_t_v=0.35557, tvgn_v=0.64241 |
| ff_cold_lowvdd | output | rzp_kohm=13.288, rzn_kohm=12.786, ccp_pf=3.5488, ccn_pf=3.6122 |
| ff_hot_lowvdd | bias | isink_a=1.0008e-06, isource_a=1.0005e-06, vds_sink_v=0.15031, isink_ua=1.0008, isource_ua=1.0005 |
| ff_hot_lowvdd | rfc | gm_us=72.29, islew_ua=9.579 |
| ff_hot_lowvdd | classab | idle_ua=11.483, vabp_v=0.3096, vdd_t_v=0.41767, tvgn_v=0.67328 |
| ff_hot_lowvdd | output | rzp_kohm=14.107, rzn_kohm=13.58, ccp_pf=3.5488, ccn_pf=3.6106 |
