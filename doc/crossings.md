Made by `make crossings` (`bash crossings/run.sh clamp lshift rail`) on commit 35118ce,
in 10 min 40 s of wall time with two runs at a time.

# Crossed corners

Each block's shortest bench runs once at corners that cross the conditions of ss_cold and
ff_hot. signoff runs each bench and judges its rows at the crossed corner. The figures are
from the schematic with junction areas and estimated wire loads.

| Corner | Process | Logic supply (V) | Temperature (C) | R and C | Source (V) |
|---|---|---|---|---|---|
| ss_hot | ss | 1.62 | 70 | high | 0.12 |
| ff_cold | ff | 1.98 | 0 | low | 0.3 |
| ff_low_supply | ff | 1.62 | 70 | low | 0.3 |
| ss_high_supply | ss | 1.98 | 0 | high | 0.12 |
| ss_low_rc | ss | 1.62 | 0 | low | 0.12 |
| ff_high_rc | ff | 1.98 | 70 | high | 0.3 |

A row that sets its own source or temperature keeps it, and the Rows column shows where it ran.

## Results

| Bench | Corner | Exit | Rows | Figures |
|---|---|---|---|---|
| clamp | ss_hot | 0 | clamp_hold, met on the schematic: 0.2778057 nA (at most 10) at ss_hot | ss_hot: g_op_v=0.044382, i_hold=-2.7781e-10, g_v=0.044382, clamp_na=0.27781 |
| clamp | ff_cold | 0 | clamp_hold, met on the schematic: 0.005535371 nA (at most 10) at ff_cold | ff_cold: g_op_v=0.0074362, i_hold=-5.5354e-12, g_v=0.0074362, clamp_na=0.0055354 |
| clamp | ff_low_supply | 0 | clamp_hold, met on the schematic: 0.6595866 nA (at most 10) at ff_low_supply | ff_low_supply: g_op_v=0.024647, i_hold=-6.5959e-10, g_v=0.024647, clamp_na=0.65959 |
| clamp | ss_high_supply | 0 | clamp_hold, met on the schematic: 0.003013006 nA (at most 10) at ss_high_supply | ss_high_supply: g_op_v=0.017889, i_hold=-3.013e-12, g_v=0.017889, clamp_na=0.003013 |
| clamp | ss_low_rc | 0 | clamp_hold, met on the schematic: 0.003013006 nA (at most 10) at ss_low_rc | ss_low_rc: g_op_v=0.017889, i_hold=-3.013e-12, g_v=0.017889, clamp_na=0.003013 |
| clamp | ff_high_rc | 0 | clamp_hold, met on the schematic: 0.6595866 nA (at most 10) at ff_high_rc | ff_high_rc: g_op_v=0.024647, i_hold=-6.5959e-10, g_v=0.024647, clamp_na=0.65959 |
| lshift | ss_hot | 0 | pg18_without_source, met on the schematic: 1.079693e-06 V (at most 0.2) at ss_hot | ss_hot: out_noaux=1.0797e-06, out_low=1.067e-06, out_high=1.62, dd_low=-3.3483e-10, dd_high=-7.7121e-07, dd_max=-7.7369e-07, up_at=4.0055e-05, down_at=6.1413e-05, noaux_v=1.0797e-06, low_v=1.067e-06, high_v=1.62, idd_low_ua=0.00033483, idd_high_ua=0.77121, idd_max_ua=0.77369, rise_ns=45.02, fall_ns=1403.4 |
| lshift | ff_cold | 0 | pg18_without_source, met on the schematic: 1.227487e-06 V (at most 0.2) at ff_cold | ff_cold: out_noaux=1.2275e-06, out_low=1.2037e-06, out_high=1.98, dd_low=-7.6273e-10, dd_high=-2.1657e-06, dd_max=-2.1876e-06, up_at=4.0043e-05, down_at=6.0555e-05, noaux_v=1.2275e-06, low_v=1.2037e-06, high_v=1.98, idd_low_ua=0.00076273, idd_high_ua=2.1657, idd_max_ua=2.1876, rise_ns=33.2, fall_ns=544.97 |
| lshift | ff_low_supply | 0 | pg18_without_source, met on the schematic: 2.522466e-05 V (at most 0.2) at ff_low_supply | ff_low_supply: out_noaux=2.5225e-05, out_low=2.5186e-05, out_high=1.62, dd_low=-1.0855e-08, dd_high=-9.9107e-07, dd_max=-9.9348e-07, up_at=4.0029e-05, down_at=6.0935e-05, noaux_v=2.5225e-05, low_v=2.5186e-05, high_v=1.62, idd_low_ua=0.010855, idd_high_ua=0.99107, idd_max_ua=0.99348, rise_ns=19.34, fall_ns=925.14 |
| lshift | ss_high_supply | 0 | pg18_without_source, met on the schematic: 3.317622e-08 V (at most 0.2) at ss_high_supply | ss_high_supply: out_noaux=3.3176e-08, out_low=2.012e-08, out_high=1.98, dd_low=-7.4136e-11, dd_high=-1.4862e-06, dd_max=-1.7468e-06, up_at=4.0105e-05, down_at=6.0785e-05, noaux_v=3.3176e-08, low_v=2.012e-08, high_v=1.98, idd_low_ua=7.4136e-05, idd_high_ua=1.4862, idd_max_ua=1.7468, rise_ns=95.02, fall_ns=775.09 |
| lshift | ss_low_rc | 0 | pg18_without_source, met on the schematic: 1.366356e-08 V (at most 0.2) at ss_low_rc | ss_low_rc: out_noaux=1.3664e-08, out_low=9.6798e-09, out_high=1.62, dd_low=-3.4113e-11, dd_high=-8.8364e-07, dd_max=-8.9085e-07, up_at=4.009e-05, down_at=6.0944e-05, noaux_v=1.3664e-08, low_v=9.6798e-09, high_v=1.62, idd_low_ua=3.4113e-05, idd_high_ua=0.88364, idd_max_ua=0.89085, rise_ns=80.03, fall_ns=933.66 |
| lshift | ff_high_rc | 0 | pg18_without_source, met on the schematic: 4.243001e-05 V (at most 0.2) at ff_high_rc | ff_high_rc: out_noaux=4.243e-05, out_low=4.2403e-05, out_high=1.98, dd_low=-2.0934e-08, dd_high=-1.8149e-06, dd_max=-1.8241e-06, up_at=4.0034e-05, down_at=6.0875e-05, noaux_v=4.243e-05, low_v=4.2403e-05, high_v=1.98, idd_low_ua=0.020934, idd_high_ua=1.8149, idd_max_ua=1.8241, rise_ns=23.86, fall_ns=864.75 |
| rail | ss_hot | 0 | rail_limit, met on the schematic: 1.775455 V (at most 1.98) at ss_hot vsrc=0.3 | ss_hot vsrc=0.3: vaux_max_v=1.7755, vaux_end_v=1.6932, vaux_6us_v=1.703, vaux_drift_mv=-9.809, cpu_s=205 |
| rail | ff_cold | 0 | rail_limit, met on the schematic: 1.658345 V (at most 1.98) at ff_cold vsrc=0.3 | ff_cold vsrc=0.3: vaux_max_v=1.6583, vaux_end_v=1.6571, vaux_6us_v=1.6565, vaux_drift_mv=0.598, cpu_s=209 |
| rail | ff_low_supply | 0 | rail_limit, met on the schematic: 1.690633 V (at most 1.98) at ff_low_supply vsrc=0.3 | ff_low_supply vsrc=0.3: vaux_max_v=1.6906, vaux_end_v=1.6641, vaux_6us_v=1.665, vaux_drift_mv=-0.905, cpu_s=205 |
| rail | ss_high_supply | 0 | rail_limit, met on the schematic: 1.781907 V (at most 1.98) at ss_high_supply vsrc=0.3 | ss_high_supply vsrc=0.3: vaux_max_v=1.7819, vaux_end_v=1.781, vaux_6us_v=1.7811, vaux_drift_mv=-0.069, cpu_s=211 |
| rail | ss_low_rc | 0 | rail_limit, met on the schematic: 1.760696 V (at most 1.98) at ss_low_rc vsrc=0.3 | ss_low_rc vsrc=0.3: vaux_max_v=1.7607, vaux_end_v=1.7599, vaux_6us_v=1.7598, vaux_drift_mv=0.06, cpu_s=196 |
| rail | ff_high_rc | 0 | rail_limit, met on the schematic: 1.709041 V (at most 1.98) at ff_high_rc vsrc=0.3 | ff_high_rc vsrc=0.3: vaux_max_v=1.709, vaux_end_v=1.6723, vaux_6us_v=1.676, vaux_drift_mv=-3.781, cpu_s=197 |

## Cases not expressed

- ss_cold already runs the logic supply at 1.62 V, so the slow corner crosses to 1.98 V instead.
- Rows that the configuration limits to tt (source_power, startup_80mv) are judged here too, against their tt limits.
- The sequencer is timed at its own slow and fast library corners by the flow, not here.
