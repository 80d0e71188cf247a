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
| sf_cold | ac | ugb_hz=1.9885e+06, phase_deg=-93.642, ugb_mhz=1.9885, pm_deg=86.358 |
| sf_cold | sleep | ivdd_a=-6.331e-11, ipd_na=0.06331 |
| sf_cold_fastrc | ac | ugb_hz=2.3381e+06, phase_deg=-106.87, ugb_mhz=2.3381, pm_deg=73.126 |
| sf_cold_fastrc | sleep | ivdd_a=-6.3306e-11, ipd_na=0.063306 |
| fs_cold | ac | ugb_hz=2.0304e+06, phase_deg=-91.202, ugb_mhz=2.0304, pm_deg=88.798 |
| fs_cold | sleep | ivdd_a=-6.343e-11, ipd_na=0.06343 |
| fs_cold_fastrc | ac | ugb_hz=2.3938e+06, phase_deg=-104.16, ugb_mhz=2.3938, pm_deg=75.844 |
| fs_cold_fastrc | sleep | ivdd_a=-6.343e-11, ipd_na=0.06343 |
| ss_hot_highvdd | ac | ugb_hz=1.9574e+06, phase_deg=-109.06, ugb_mhz=1.9574, pm_deg=70.94 |
| ss_hot_highvdd | sleep | ivdd_a=-2.5242e-10, ipd_na=0.25242 |
| ff_cold_lowvdd | ac | ugb_hz=2.0337e+06, phase_deg=-90.775, ugb_mhz=2.0337, pm_deg=89.225 |
| ff_cold_lowvdd | sleep | ivdd_a=-6.3907e-11, ipd_na=0.063907 |
| ff_hot_lowvdd | ac | ugb_hz=1.6179e+06, phase_deg=-99.741, ugb_mhz=1.6179, pm_deg=80.259 |
| ff_hot_lowvdd | sleep | ivdd_a=-3.1064e-10, ipd_na=0.31064 |
| sf_cold | bias | isink_a=1.0007e-06, isource_a=9.9855e-07, vds_sink_v=0.11881, isink_ua=1.0007, isource_ua=0.99855 |
| sf_cold | rfc | gm_us=83.882, islew_ua=8.1619 |
| sf_cold | classab | idle_ua=10.72, vabp_v=0.17171, vdd_t_v=0.27518, tvgn_v=0.73465 |
| sf_cold | output | rzp_kohm=13.077, rzn_kohm=12.59, ccp_pf=3.5489, ccn_pf=3.6115 |
| sf_cold_fastrc | bias | isink_a=1.0007e-06, isource_a=9.9855e-07, vds_sink_v=0.11881, isink_ua=1.0007, isource_ua=0.99855 |
| sf_cold_fastrc | rfc | gm_us=83.882, islew_ua=8.1619 |
| sf_cold_fastrc | classab | idle_ua=10.72, vabp_v=0.17171, vdd_t_v=0.27518, tvgn_v=0.73465 |
| sf_cold_fastrc | output | rzp_kohm=9.8034, rzn_kohm=9.3478, ccp_pf=2.8237, ccn_pf=2.8899 |
| fs_cold | bias | isink_a=1.0004e-06, isource_a=9.9896e-07, vds_sink_v=0.12792, isink_ua=1.0004, isource_ua=0.99896 |
| fs_cold | rfc | gm_us=85.052, islew_ua=8.274 |
| fs_cold | classab | idle_ua=10.56, vabp_v=0.2186, vdd_t_v=0.31686, tvgn_v=0.63502 |
| fs_cold | output | rzp_kohm=13.077, rzn_kohm=12.577, ccp_pf=3.5489, ccn_pf=3.6132 |
| fs_cold_fastrc | bias | isink_a=1.0004e-06, isource_a=9.9896e-07, vds_sink_v=0.12792, isink_ua=1.0004, isource_ua=0.99896 |
| fs_cold_fastrc | rfc | gm_us=85.052, islew_ua=8.274 |
| fs_cold_fastrc | classab | idle_ua=10.56, vabp_v=0.2186, vdd_t_v=0.31686, tvgn_v=0.63502 |
| fs_cold_fastrc | output | rzp_kohm=9.8034, rzn_kohm=9.3355, ccp_pf=2.8237, ccn_pf=2.8918 |
| ss_hot_highvdd | bias | isink_a=1.0009e-06, isource_a=1.0011e-06, vds_sink_v=0.16805, isink_ua=1.0009, isource_ua=1.0011 |
| ss_hot_highvdd | rfc | gm_us=71.455, islew_ua=9.4085 |
| ss_hot_highvdd | classab | idle_ua=13.772, vabp_v=0.75138, vdd_t_v=0.31915, tvgn_v=1.0888 |
| ss_hot_highvdd | output | rzp_kohm=10.244, rzn_kohm=9.773, ccp_pf=2.8237, ccn_pf=2.8891 |
| ff_cold_lowvdd | bias | isink_a=1.0007e-06, isource_a=9.9888e-07, vds_sink_v=0.11812, isink_ua=1.0007, isource_ua=0.99888 |
| ff_cold_lowvdd | rfc | gm_us=84.608, islew_ua=8.2437 |
| ff_cold_lowvdd | classab | idle_ua=10.55, vabp_v=0.1409, vdd_t_v=0.3555, tvgn_v=0.64253 |
| ff_cold_lowvdd | output | rzp_kohm=13.288, rzn_kohm=12.786, ccp_pf=3.5488, ccn_pf=3.6122 |
| ff_hot_lowvdd | bias | isink_a=1.0008e-06, isource_a=1.0005e-06, vds_sink_v=0.15042, isink_ua=1.0008, isource_ua=1.0005 |
| ff_hot_lowvdd | rfc | gm_us=72.015, islew_ua=9.4625 |
| ff_hot_lowvdd | classab | idle_ua=11.467, vabp_v=0.31008, vdd_t_v=0.41759, tvgn_v=0.67344 |
| ff_hot_lowvdd | output | rzp_kohm=14.107, rzn_kohm=13.58, ccp_pf=3.5488, ccn_pf=3.6106 |
