Written by tools/sweeps.py through `make crossings`. ngspice 45 ran each block's shortest bench once through `signoff sim` at every crossing below, without mismatch, on the extracted blocks (caebuf_bias, caebuf_classab, caebuf_output, caebuf_pd, caebuf_rfc extracted by Magic) and the extracted macro (the flattened netlist that Magic extracts from the layout of the whole macro, capacitance only). The ac, sleep and wake benches are those of signoff/caebuf.toml (whole macro), the others those of signoff/caebuf_core.toml (one block each).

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

Every one of the 175 row judgements meets its limit.

## Figures

| Crossing | Bench | Figures printed |
|---|---|---|
| sf_cold | ac | ugb_hz=2.0399e+06, phase_deg=-93.23, ugb_mhz=2.0399, pm_deg=86.77 |
| sf_cold | ac fast=1 | ugb_hz=3.916e+06, phase_deg=-92.608, ugb_mhz=3.916, pm_deg=87.392 |
| sf_cold | sleep | ivdd_a=-1.0824e-10, ipd_na=0.10824 |
| sf_cold | sleep fast=1 | ivdd_a=-1.0559e-10, ipd_na=0.10559 |
| sf_cold | wake | wake_us=2.4532, wrong_way_mv=35.299, overshoot_mv=9.8485e-06 |
| sf_cold | wake vstart=1.15 | wake_us=2.6086, wrong_way_mv=65.672, overshoot_mv=0.47463 |
| sf_cold | wake vstart=0.85 | wake_us=2.3014, wrong_way_mv=20.233, overshoot_mv=124.38 |
| sf_cold | wake vstart=0.95 | wake_us=2.3995, wrong_way_mv=92.393, overshoot_mv=0.38539 |
| sf_cold | wake fast=1 | wake_us=1.4458, wrong_way_mv=37.767, overshoot_mv=0.00061739 |
| sf_cold_fastrc | ac | ugb_hz=2.389e+06, phase_deg=-107.09, ugb_mhz=2.3891, pm_deg=72.905 |
| sf_cold_fastrc | ac fast=1 | ugb_hz=4.5774e+06, phase_deg=-106.34, ugb_mhz=4.5774, pm_deg=73.662 |
| sf_cold_fastrc | sleep | ivdd_a=-1.0824e-10, ipd_na=0.10824 |
| sf_cold_fastrc | sleep fast=1 | ivdd_a=-1.0559e-10, ipd_na=0.10559 |
| sf_cold_fastrc | wake | wake_us=2.0997, wrong_way_mv=33.482, overshoot_mv=1.235e-05 |
| sf_cold_fastrc | wake vstart=1.15 | wake_us=2.5133, wrong_way_mv=60.238, overshoot_mv=1.8039 |
| sf_cold_fastrc | wake vstart=0.85 | wake_us=2.4223, wrong_way_mv=19.542, overshoot_mv=135.82 |
| sf_cold_fastrc | wake vstart=0.95 | wake_us=2.462, wrong_way_mv=86.871, overshoot_mv=1.662 |
| sf_cold_fastrc | wake fast=1 | wake_us=1.2715, wrong_way_mv=35.051, overshoot_mv=0.021382 |
| fs_cold | ac | ugb_hz=2.0776e+06, phase_deg=-91.926, ugb_mhz=2.0776, pm_deg=88.074 |
| fs_cold | ac fast=1 | ugb_hz=4.0006e+06, phase_deg=-91.369, ugb_mhz=4.0006, pm_deg=88.631 |
| fs_cold | sleep | ivdd_a=-1.0763e-10, ipd_na=0.10763 |
| fs_cold | sleep fast=1 | ivdd_a=-1.0623e-10, ipd_na=0.10623 |
| fs_cold | wake | wake_us=2.4245, wrong_way_mv=30.837, overshoot_mv=6.0543e-06 |
| fs_cold | wake vstart=1.15 | wake_us=2.6019, wrong_way_mv=68.957, overshoot_mv=1.2707e-05 |
| fs_cold | wake vstart=0.85 | wake_us=2.52, wrong_way_mv=16.451, overshoot_mv=132.98 |
| fs_cold | wake vstart=0.95 | wake_us=2.5412, wrong_way_mv=92.48, overshoot_mv=1.7692e-05 |
| fs_cold | wake fast=1 | wake_us=1.439, wrong_way_mv=36.498, overshoot_mv=0.002353 |
| fs_cold_fastrc | ac | ugb_hz=2.439e+06, phase_deg=-105.7, ugb_mhz=2.439, pm_deg=74.298 |
| fs_cold_fastrc | ac fast=1 | ugb_hz=4.6263e+06, phase_deg=-105.39, ugb_mhz=4.6263, pm_deg=74.607 |
| fs_cold_fastrc | sleep | ivdd_a=-1.0763e-10, ipd_na=0.10763 |
| fs_cold_fastrc | sleep fast=1 | ivdd_a=-1.0622e-10, ipd_na=0.10622 |
| fs_cold_fastrc | wake | wake_us=2.0752, wrong_way_mv=30.087, overshoot_mv=7.3133e-06 |
| fs_cold_fastrc | wake vstart=1.15 | wake_us=2.2577, wrong_way_mv=62.863, overshoot_mv=2.988 |
| fs_cold_fastrc | wake vstart=0.85 | wake_us=2.1088, wrong_way_mv=15.796, overshoot_mv=145.12 |
| fs_cold_fastrc | wake vstart=0.95 | wake_us=2.2537, wrong_way_mv=88.666, overshoot_mv=3.1013 |
| fs_cold_fastrc | wake fast=1 | wake_us=1.2869, wrong_way_mv=33.224, overshoot_mv=0.019829 |
| ss_hot_highvdd | ac | ugb_hz=1.9863e+06, phase_deg=-111.01, ugb_mhz=1.9863, pm_deg=68.987 |
| ss_hot_highvdd | ac fast=1 | ugb_hz=3.7615e+06, phase_deg=-113.06, ugb_mhz=3.7615, pm_deg=66.943 |
| ss_hot_highvdd | sleep | ivdd_a=-4.1712e-10, ipd_na=0.41712 |
| ss_hot_highvdd | sleep fast=1 | ivdd_a=-4.1214e-10, ipd_na=0.41214 |
| ss_hot_highvdd | wake | wake_us=2.0105, wrong_way_mv=25.901, overshoot_mv=3.0052e-05 |
| ss_hot_highvdd | wake vstart=1.15 | wake_us=2.192, wrong_way_mv=51.235, overshoot_mv=7.7351e-09 |
| ss_hot_highvdd | wake vstart=0.85 | wake_us=2.1319, wrong_way_mv=9.853, overshoot_mv=81.674 |
| ss_hot_highvdd | wake vstart=0.95 | wake_us=2.1766, wrong_way_mv=59.926, overshoot_mv=9.114e-09 |
| ss_hot_highvdd | wake fast=1 | wake_us=1.1187, wrong_way_mv=29.975, overshoot_mv=1.6021 |
| ff_cold_lowvdd | ac | ugb_hz=2.0763e+06, phase_deg=-91.392, ugb_mhz=2.0763, pm_deg=88.608 |
| ff_cold_lowvdd | ac fast=1 | ugb_hz=3.9398e+06, phase_deg=-91.856, ugb_mhz=3.9398, pm_deg=88.144 |
| ff_cold_lowvdd | sleep | ivdd_a=-1.0857e-10, ipd_na=0.10857 |
| ff_cold_lowvdd | sleep fast=1 | ivdd_a=-1.066e-10, ipd_na=0.1066 |
| ff_cold_lowvdd | wake | wake_us=2.475, wrong_way_mv=31.186, overshoot_mv=4.3875e-06 |
| ff_cold_lowvdd | wake vstart=1.15 | wake_us=2.5387, wrong_way_mv=51.789, overshoot_mv=1.6423e-05 |
| ff_cold_lowvdd | wake vstart=0.85 | wake_us=2.3795, wrong_way_mv=17.006, overshoot_mv=86.651 |
| ff_cold_lowvdd | wake vstart=0.95 | wake_us=2.4454, wrong_way_mv=60.519, overshoot_mv=8.2557e-05 |
| ff_cold_lowvdd | wake fast=1 | wake_us=1.4936, wrong_way_mv=37.088, overshoot_mv=0.00058822 |
| ff_hot_lowvdd | ac | ugb_hz=1.6467e+06, phase_deg=-100.5, ugb_mhz=1.6467, pm_deg=79.497 |
| ff_hot_lowvdd | ac fast=1 | ugb_hz=3.1307e+06, phase_deg=-101.65, ugb_mhz=3.1307, pm_deg=78.354 |
| ff_hot_lowvdd | sleep | ivdd_a=-5.1371e-10, ipd_na=0.51371 |
| ff_hot_lowvdd | sleep fast=1 | ivdd_a=-5.228e-10, ipd_na=0.5228 |
| ff_hot_lowvdd | wake | wake_us=2.4154, wrong_way_mv=28.709, overshoot_mv=3.0918e-05 |
| ff_hot_lowvdd | wake vstart=1.15 | wake_us=2.5064, wrong_way_mv=35.424, overshoot_mv=1.1564e-05 |
| ff_hot_lowvdd | wake vstart=0.85 | wake_us=2.1844, wrong_way_mv=12.159, overshoot_mv=21.117 |
| ff_hot_lowvdd | wake vstart=0.95 | wake_us=2.3025, wrong_way_mv=23.492, overshoot_mv=4.3312e-05 |
| ff_hot_lowvdd | wake fast=1 | wake_us=1.4364, wrong_way_mv=36.73, overshoot_mv=6.2784e-05 |
| sf_cold | bias | isink_a=9.8072e-07, isource_a=1.0074e-06, vds_sink_v=0.11892, isink_ua=0.98072, isource_ua=1.0074 |
| sf_cold | bias fast=1 | isink_a=1.9405e-06, isource_a=1.9862e-06, vds_sink_v=0.11266, isink_ua=1.9405, isource_ua=1.9862 |
| sf_cold | rfc | gm_us=83.382, islew_ua=8.1145 |
| sf_cold | classab | idle_ua=10.649, vabp_v=0.17181, vdd_t_v=0.27487, tvgn_v=0.73523 |
| sf_cold | output | rzp_kohm=13.636, rzn_kohm=13.138, ccp_pf=3.5646, ccn_pf=3.6208 |
| sf_cold | output fast=1 | rzp_kohm=7.849, rzn_kohm=6.7349, ccp_pf=3.5774, ccn_pf=3.6305 |
| sf_cold | pd | rail=1.62, hbn=0.0017152, hbnc=2.1901e-08, habn=0.00068936, hgn=0.00068936, hb=0.00068936, hbp=1.62, hbpc=1.62, habp=1.6155, ht=1.6155, hgp=1.6155, rbn=0.58455, rbnc=0.71989, rabn=1.6199, rgn=1.6199, rb=1.6199, rbp=0.43491, rbpc=0.37756, rabp=2.5571e-05, rt=2.527e-05, rgp=9.1848e-06, held_mv=4.488, released_v=0.58455 |
| sf_cold | pd fast=1 | rail=1.62, hbn=0.0017152, hbnc=2.8325e-08, habn=0.00068936, hgn=0.00068936, hb=0.00068936, hbp=1.62, hbpc=1.62, habp=1.6155, ht=1.6155, hgp=1.6155, rbn=0.61096, rbnc=0.73838, rabn=1.6201, rgn=1.6201, rb=1.6201, rbp=0.4014, rbpc=0.34726, rabp=-3.8395e-06, rt=-3.2092e-06, rgp=2.6444e-05, held_mv=4.488, released_v=0.61096 |
| sf_cold_fastrc | bias | isink_a=9.8072e-07, isource_a=1.0074e-06, vds_sink_v=0.11892, isink_ua=0.98072, isource_ua=1.0074 |
| sf_cold_fastrc | bias fast=1 | isink_a=1.9405e-06, isource_a=1.9862e-06, vds_sink_v=0.11266, isink_ua=1.9405, isource_ua=1.9862 |
| sf_cold_fastrc | rfc | gm_us=83.382, islew_ua=8.1145 |
| sf_cold_fastrc | classab | idle_ua=10.649, vabp_v=0.17181, vdd_t_v=0.27487, tvgn_v=0.73523 |
| sf_cold_fastrc | output | rzp_kohm=10.229, rzn_kohm=9.764, ccp_pf=2.8394, ccn_pf=2.8996 |
| sf_cold_fastrc | output fast=1 | rzp_kohm=6.0943, rzn_kohm=5.0436, ccp_pf=2.8521, ccn_pf=2.9062 |
| sf_cold_fastrc | pd | rail=1.62, hbn=0.0017152, hbnc=2.1901e-08, habn=0.00068936, hgn=0.00068936, hb=0.00068936, hbp=1.62, hbpc=1.62, habp=1.6155, ht=1.6155, hgp=1.6155, rbn=0.58455, rbnc=0.71989, rabn=1.6199, rgn=1.6199, rb=1.6199, rbp=0.43491, rbpc=0.37756, rabp=2.5441e-05, rt=2.5145e-05, rgp=9.3131e-06, held_mv=4.488, released_v=0.58455 |
| sf_cold_fastrc | pd fast=1 | rail=1.62, hbn=0.0017152, hbnc=2.8325e-08, habn=0.00068936, hgn=0.00068936, hb=0.00068936, hbp=1.62, hbpc=1.62, habp=1.6155, ht=1.6155, hgp=1.6155, rbn=0.61096, rbnc=0.73838, rabn=1.6201, rgn=1.6201, rb=1.6201, rbp=0.4014, rbpc=0.34726, rabp=-3.0775e-06, rt=-2.4686e-06, rgp=2.6136e-05, held_mv=4.488, released_v=0.61096 |
| fs_cold | bias | isink_a=1.0208e-06, isource_a=9.9035e-07, vds_sink_v=0.12674, isink_ua=1.0208, isource_ua=0.99035 |
| fs_cold | bias fast=1 | isink_a=2.0181e-06, isource_a=1.9616e-06, vds_sink_v=0.12466, isink_ua=2.0181, isource_ua=1.9616 |
| fs_cold | rfc | gm_us=84.681, islew_ua=8.2395 |
| fs_cold | classab | idle_ua=10.566, vabp_v=0.21861, vdd_t_v=0.31688, tvgn_v=0.63498 |
| fs_cold | output | rzp_kohm=13.639, rzn_kohm=13.12, ccp_pf=3.5628, ccn_pf=3.6248 |
| fs_cold | output fast=1 | rzp_kohm=7.4285, rzn_kohm=6.7423, ccp_pf=3.5765, ccn_pf=3.6347 |
| fs_cold | pd | rail=1.62, hbn=0.0018868, hbnc=2.4879e-08, habn=0.00078315, hgn=0.00078315, hb=0.00078315, hbp=1.62, hbpc=1.62, habp=1.6165, ht=1.6165, hgp=1.6165, rbn=0.64083, rbnc=0.78773, rabn=1.6197, rgn=1.6197, rb=1.6197, rbp=0.51377, rbpc=0.47427, rabp=0.00010181, rt=0.00010053, rgp=-1.1594e-05, held_mv=3.508, released_v=0.64084 |
| fs_cold | pd fast=1 | rail=1.62, hbn=0.0018868, hbnc=3.2176e-08, habn=0.00078315, hgn=0.00078315, hb=0.00078315, hbp=1.62, hbpc=1.62, habp=1.6165, ht=1.6165, hgp=1.6165, rbn=0.66722, rbnc=0.81141, rabn=1.6204, rgn=1.6203, rb=1.6203, rbp=0.48006, rbpc=0.44849, rabp=-0.00010248, rt=-0.00010087, rgp=5.685e-05, held_mv=3.508, released_v=0.66722 |
| fs_cold_fastrc | bias | isink_a=1.0208e-06, isource_a=9.9035e-07, vds_sink_v=0.12674, isink_ua=1.0208, isource_ua=0.99035 |
| fs_cold_fastrc | bias fast=1 | isink_a=2.0181e-06, isource_a=1.9616e-06, vds_sink_v=0.12466, isink_ua=2.0181, isource_ua=1.9616 |
| fs_cold_fastrc | rfc | gm_us=84.681, islew_ua=8.2395 |
| fs_cold_fastrc | classab | idle_ua=10.566, vabp_v=0.21861, vdd_t_v=0.31688, tvgn_v=0.63498 |
| fs_cold_fastrc | output | rzp_kohm=10.232, rzn_kohm=9.7476, ccp_pf=2.8377, ccn_pf=2.9038 |
| fs_cold_fastrc | output fast=1 | rzp_kohm=5.7059, rzn_kohm=5.0511, ccp_pf=2.8512, ccn_pf=2.9104 |
| fs_cold_fastrc | pd | rail=1.62, hbn=0.0018868, hbnc=2.4879e-08, habn=0.00078315, hgn=0.00078315, hb=0.00078315, hbp=1.62, hbpc=1.62, habp=1.6165, ht=1.6165, hgp=1.6165, rbn=0.64083, rbnc=0.78773, rabn=1.6196, rgn=1.6197, rb=1.6197, rbp=0.51377, rbpc=0.47427, rabp=0.00010749, rt=0.0001061, rgp=-1.3776e-05, held_mv=3.508, released_v=0.64084 |
| fs_cold_fastrc | pd fast=1 | rail=1.62, hbn=0.0018868, hbnc=3.2176e-08, habn=0.00078315, hgn=0.00078315, hb=0.00078315, hbp=1.62, hbpc=1.62, habp=1.6165, ht=1.6165, hgp=1.6165, rbn=0.66722, rbnc=0.81141, rabn=1.6204, rgn=1.6203, rb=1.6203, rbp=0.48006, rbpc=0.44849, rabp=-9.6816e-05, rt=-9.5296e-05, rgp=5.4805e-05, held_mv=3.508, released_v=0.66722 |
| ss_hot_highvdd | bias | isink_a=1.0087e-06, isource_a=1.0026e-06, vds_sink_v=0.16672, isink_ua=1.0087, isource_ua=1.0026 |
| ss_hot_highvdd | bias fast=1 | isink_a=1.9978e-06, isource_a=1.9862e-06, vds_sink_v=0.16299, isink_ua=1.9978, isource_ua=1.9862 |
| ss_hot_highvdd | rfc | gm_us=71.119, islew_ua=9.3669 |
| ss_hot_highvdd | classab | idle_ua=13.363, vabp_v=0.75407, vdd_t_v=0.31717, tvgn_v=1.0924 |
| ss_hot_highvdd | output | rzp_kohm=10.668, rzn_kohm=10.186, ccp_pf=2.8397, ccn_pf=2.9011 |
| ss_hot_highvdd | output fast=1 | rzp_kohm=5.7491, rzn_kohm=5.3101, ccp_pf=2.8541, ccn_pf=2.9078 |
| ss_hot_highvdd | pd | rail=1.98, hbn=0.0027331, hbnc=8.1186e-08, habn=0.0014486, hgn=0.0014486, hb=0.0014486, hbp=1.98, hbpc=1.98, habp=1.9758, ht=1.9758, hgp=1.9758, rbn=0.52758, rbnc=0.72801, rabn=1.98, rgn=1.98, rb=1.98, rbp=1.0441, rbpc=0.95343, rabp=3.2795e-06, rt=3.2982e-06, rgp=4.3494e-05, held_mv=4.22, released_v=0.52758 |
| ss_hot_highvdd | pd fast=1 | rail=1.98, hbn=0.0027331, hbnc=8.582e-08, habn=0.0014486, hgn=0.0014486, hb=0.0014486, hbp=1.98, hbpc=1.98, habp=1.9758, ht=1.9758, hgp=1.9758, rbn=0.5647, rbnc=0.75879, rabn=1.9803, rgn=1.9802, rb=1.9802, rbp=0.99641, rbpc=0.90688, rabp=-0.00022684, rt=-0.00022598, rgp=0.00012905, held_mv=4.22, released_v=0.5647 |
| ff_cold_lowvdd | bias | isink_a=9.8951e-07, isource_a=9.9659e-07, vds_sink_v=0.11789, isink_ua=0.98951, isource_ua=0.99659 |
| ff_cold_lowvdd | bias fast=1 | isink_a=1.956e-06, isource_a=1.9668e-06, vds_sink_v=0.11177, isink_ua=1.956, isource_ua=1.9668 |
| ff_cold_lowvdd | rfc | gm_us=84.107, islew_ua=8.1955 |
| ff_cold_lowvdd | classab | idle_ua=10.546, vabp_v=0.14036, vdd_t_v=0.35548, tvgn_v=0.64257 |
| ff_cold_lowvdd | output | rzp_kohm=13.857, rzn_kohm=13.34, ccp_pf=3.5631, ccn_pf=3.6219 |
| ff_cold_lowvdd | output fast=1 | rzp_kohm=7.5564, rzn_kohm=6.813, ccp_pf=3.5765, ccn_pf=3.6318 |
| ff_cold_lowvdd | pd | rail=1.62, hbn=0.0016451, hbnc=2.015e-08, habn=0.00064193, hgn=0.00064193, hb=0.00064193, hbp=1.62, hbpc=1.62, habp=1.6165, ht=1.6165, hgp=1.6165, rbn=0.59664, rbnc=0.73122, rabn=1.6207, rgn=1.6206, rb=1.6206, rbp=0.48558, rbpc=0.44079, rabp=-9.0731e-05, rt=-8.7733e-05, rgp=0.0001097, held_mv=3.498, released_v=0.59664 |
| ff_cold_lowvdd | pd fast=1 | rail=1.62, hbn=0.0016451, hbnc=2.624e-08, habn=0.00064193, hgn=0.00064193, hb=0.00064193, hbp=1.62, hbpc=1.62, habp=1.6165, ht=1.6165, hgp=1.6165, rbn=0.623, rbnc=0.74985, rabn=1.6199, rgn=1.6199, rb=1.6199, rbp=0.4521, rbpc=0.41299, rabp=2.5363e-05, rt=2.5187e-05, rgp=1.5441e-05, held_mv=3.498, released_v=0.623 |
| ff_hot_lowvdd | bias | isink_a=9.9292e-07, isource_a=9.9876e-07, vds_sink_v=0.14996, isink_ua=0.99292, isource_ua=0.99876 |
| ff_hot_lowvdd | bias fast=1 | isink_a=1.9616e-06, isource_a=1.9716e-06, vds_sink_v=0.14183, isink_ua=1.9616, isource_ua=1.9716 |
| ff_hot_lowvdd | rfc | gm_us=71.592, islew_ua=9.4106 |
| ff_hot_lowvdd | classab | idle_ua=11.345, vabp_v=0.31053, vdd_t_v=0.41689, tvgn_v=0.6747 |
| ff_hot_lowvdd | output | rzp_kohm=14.681, rzn_kohm=14.142, ccp_pf=3.5635, ccn_pf=3.6207 |
| ff_hot_lowvdd | output fast=1 | rzp_kohm=7.8432, rzn_kohm=7.2903, ccp_pf=3.5777, ccn_pf=3.6309 |
| ff_hot_lowvdd | pd | rail=1.62, hbn=0.0028256, hbnc=4.0944e-08, habn=0.0010757, hgn=0.0010757, hb=0.0010757, hbp=1.62, hbpc=1.62, habp=1.6164, ht=1.6164, hgp=1.6164, rbn=0.4952, rbnc=0.67542, rabn=1.6199, rgn=1.6199, rb=1.6199, rbp=0.707, rbpc=0.62833, rabp=4.2258e-05, rt=4.2089e-05, rgp=7.6273e-06, held_mv=3.595, released_v=0.4952 |
| ff_hot_lowvdd | pd fast=1 | rail=1.62, hbn=0.0028256, hbnc=5.2944e-08, habn=0.0010757, hgn=0.0010757, hb=0.0010757, hbp=1.62, hbpc=1.62, habp=1.6164, ht=1.6164, hgp=1.6164, rbn=0.53225, rbnc=0.70054, rabn=1.6197, rgn=1.6197, rb=1.6197, rbp=0.65966, rbpc=0.58739, rabp=0.00010481, rt=0.00010382, rgp=-3.4464e-05, held_mv=3.595, released_v=0.53225 |
