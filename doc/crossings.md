Made by `make crossings` (`bash crossings/run.sh BENCH...`). The last run,
`bash crossings/run.sh pgood`, took 6 min 41 s of wall time with 2 runs at a time
on commit bfe8ae3. Each row names the commit that it ran on.

# Crossed corners

Each block's shortest bench runs once at corners that cross the conditions of ss_cold and
ff_hot. signoff runs each bench and judges its rows at the crossed corner. The figures are
from the netlists that the configuration names at that commit: schematics with junction areas
and estimated wire loads, and the drawn blocks' extractions once they have layout keys.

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

| Bench | Corner | Commit | Exit | Rows | Figures |
|---|---|---|---|---|---|
| startup | ss_hot | 62a1340 | 0 | startup_conductance, met on the schematic: -0.6796977 mS (at most -0.3) at ss_hot vsrc=0.12<br>startup_conductance_mismatch, met on the schematic: -0.6671271 mS (at most 0) at ss_hot vsrc=0.12 sample 15<br> 20 values from -0.69303 to -0.66713 | ss_hot vsrc=0.12: bias_mv=34.962, drain_mv=113.15, f0=6.0874e+08, g0=-0.0006797, f0_mhz=608.74, g_start_ms=-0.6797<br>ss_hot vsrc=0.12 mismatch: bias_mv=34.139..36.452(sigma 0.574), drain_mv=112.98..113.3(sigma 0.0836), f0=6.0808e+08..6.0927e+08(sigma 3.67e+05), g0=-0.00069303..-0.00066713(sigma 7.79e-06), f0_mhz=608.08..609.27(sigma 0.367), g_start_ms=-0.69303..-0.66713(sigma 0.00779) |
| startup | ff_cold | 62a1340 | 0 | startup_conductance, met on the schematic: -1.062061 mS (at most -0.3) at ff_cold vsrc=0.12<br>startup_conductance_mismatch, met on the schematic: -1.040803 mS (at most 0) at ff_cold vsrc=0.12 sample 15<br> 20 values from -1.088 to -1.0408 | ff_cold vsrc=0.12: bias_mv=42.811, drain_mv=112.49, f0=6.1386e+08, g0=-0.0010621, f0_mhz=613.86, g_start_ms=-1.0621<br>ff_cold vsrc=0.12 mismatch: bias_mv=41.878..44.444(sigma 0.619), drain_mv=112.27..112.68(sigma 0.109), f0=6.1313e+08..6.1445e+08(sigma 4.02e+05), g0=-0.001088..-0.0010408(sigma 1.37e-05), f0_mhz=613.13..614.45(sigma 0.402), g_start_ms=-1.088..-1.0408(sigma 0.0137) |
| startup | ff_low_supply | 62a1340 | 0 | startup_conductance, met on the schematic: -0.6126531 mS (at most -0.3) at ff_low_supply vsrc=0.12<br>startup_conductance_mismatch, met on the schematic: -0.6010928 mS (at most 0) at ff_low_supply vsrc=0.12 sample 19<br> 20 values from -0.62718 to -0.60109 | ff_low_supply vsrc=0.12: bias_mv=23.392, drain_mv=106.81, f0=5.6884e+08, g0=-0.00061265, f0_mhz=568.84, g_start_ms=-0.61265<br>ff_low_supply vsrc=0.12 mismatch: bias_mv=22.79..24.528(sigma 0.447), drain_mv=106.57..107.01(sigma 0.114), f0=5.6804e+08..5.6979e+08(sigma 5.43e+05), g0=-0.00062718..-0.00060109(sigma 8.23e-06), f0_mhz=568.04..569.79(sigma 0.543), g_start_ms=-0.62718..-0.60109(sigma 0.00823) |
| startup | ss_high_supply | 62a1340 | 0 | startup_conductance, met on the schematic: -0.614166 mS (at most -0.3) at ss_high_supply vsrc=0.12<br>startup_conductance_mismatch, met on the schematic: -0.5976905 mS (at most 0) at ss_high_supply vsrc=0.12 sample 15<br> 20 values from -0.63514 to -0.59769 | ss_high_supply vsrc=0.12: bias_mv=66.55, drain_mv=116.16, f0=6.3295e+08, g0=-0.00061417, f0_mhz=632.95, g_start_ms=-0.61417<br>ss_high_supply vsrc=0.12 mismatch: bias_mv=65.513..68.278(sigma 0.647), drain_mv=116.04..116.27(sigma 0.0649), f0=6.3228e+08..6.3348e+08(sigma 3.59e+05), g0=-0.00063514..-0.00059769(sigma 1.13e-05), f0_mhz=632.28..633.48(sigma 0.359), g_start_ms=-0.63514..-0.59769(sigma 0.0113) |
| startup | ss_low_rc | 62a1340 | 0 | startup_conductance, met on the schematic: -0.6758965 mS (at most -0.3) at ss_low_rc vsrc=0.12<br>startup_conductance_mismatch, met on the schematic: -0.659328 mS (at most 0) at ss_low_rc vsrc=0.12 sample 15<br> 20 values from -0.69565 to -0.65933 | ss_low_rc vsrc=0.12: bias_mv=73.061, drain_mv=115.62, f0=6.3326e+08, g0=-0.0006759, f0_mhz=633.26, g_start_ms=-0.6759<br>ss_low_rc vsrc=0.12 mismatch: bias_mv=72.099..74.653(sigma 0.598), drain_mv=115.49..115.75(sigma 0.0686), f0=6.3263e+08..6.3377e+08(sigma 3.45e+05), g0=-0.00069565..-0.00065933(sigma 1.08e-05), f0_mhz=632.63..633.77(sigma 0.345), g_start_ms=-0.69565..-0.65933(sigma 0.0108) |
| startup | ff_high_rc | 62a1340 | 0 | startup_conductance, met on the schematic: -0.6429028 mS (at most -0.3) at ff_high_rc vsrc=0.12<br>startup_conductance_mismatch, met on the schematic: -0.6301437 mS (at most 0) at ff_high_rc vsrc=0.12 sample 19<br> 20 values from -0.65647 to -0.63014 | ff_high_rc vsrc=0.12: bias_mv=18.814, drain_mv=107.56, f0=5.6928e+08, g0=-0.0006429, f0_mhz=569.28, g_start_ms=-0.6429<br>ff_high_rc vsrc=0.12 mismatch: bias_mv=18.292..19.806(sigma 0.389), drain_mv=107.33..107.75(sigma 0.107), f0=5.685e+08..5.7016e+08(sigma 5.15e+05), g0=-0.00065647..-0.00063014(sigma 7.85e-06), f0_mhz=568.5..570.16(sigma 0.515), g_start_ms=-0.65647..-0.63014(sigma 0.00785) |
| osc | ss_hot | 62a1340 | 0 | oscillation, met on the schematic: 397.3388 mV (at least 30) at ss_hot vsrc=0.12<br>startup_80mv, missed on the schematic: 3.688438 mV (at least 30) at ss_hot vsrc=0.08<br>bias_settling, met on the schematic: 0.41 us (at most 0.5) at ss_hot vsrc=0.12 | ss_hot vsrc=0.12: cm_final=0.040251, cm_window=0.040232..0.092398, swing_pp=0.39734, t1=2.8517e-06, t2=2.919e-06, vin_avg=0.11816, drain_avg=0.11439, src_avg=0.004615, open_avg=0.12, swing_mv=397.34, freq_mhz=594.27, source_drop_mv=1.8396, inductor_drop_mv=3.7703, footer_drop_mv=4.615, headroom_mv=109.78, bias_settle_us=0.41, gate_bias_mv=40.251, tran_cpu_s=98.09<br>ss_hot vsrc=0.08: cm_final=0.028283, cm_window=0.028282..0.06228, swing_pp=0.0036884, t1=2.8509e-06, t2=2.9147e-06, vin_avg=0.078403, drain_avg=0.075267, src_avg=0.0047687, open_avg=0.08, swing_mv=3.6884, freq_mhz=626.66, source_drop_mv=1.5975, inductor_drop_mv=3.1356, footer_drop_mv=4.7687, headroom_mv=70.498, bias_settle_us=0.36, gate_bias_mv=28.283, tran_cpu_s=69.61 |
| osc | ff_cold | 62a1340 | 0 | oscillation, met on the schematic: 472.7578 mV (at least 30) at ff_cold vsrc=0.12<br>startup_80mv, met on the schematic: 192.4984 mV (at least 30) at ff_cold vsrc=0.08<br>bias_settling, met on the schematic: 0.21 us (at most 0.5) at ff_cold vsrc=0.12 | ff_cold vsrc=0.12: cm_final=0.046631, cm_window=0.046567..0.086882, swing_pp=0.47276, t1=2.8513e-06, t2=2.9186e-06, vin_avg=0.11821, drain_avg=0.1151, src_avg=0.0027793, open_avg=0.12, swing_mv=472.76, freq_mhz=593.78, source_drop_mv=1.7897, inductor_drop_mv=3.1056, footer_drop_mv=2.7793, headroom_mv=112.33, bias_settle_us=0.21, gate_bias_mv=46.631, tran_cpu_s=99.76<br>ff_cold vsrc=0.08: cm_final=0.032509, cm_window=0.032477..0.058613, swing_pp=0.1925, t1=2.8504e-06, t2=2.9186e-06, vin_avg=0.078484, drain_avg=0.075585, src_avg=0.002776, open_avg=0.08, swing_mv=192.5, freq_mhz=586.84, source_drop_mv=1.5161, inductor_drop_mv=2.8994, footer_drop_mv=2.776, headroom_mv=72.809, bias_settle_us=0.21, gate_bias_mv=32.509, tran_cpu_s=92.28 |
| osc | ff_low_supply | 62a1340 | 0 | oscillation, met on the schematic: 329.4318 mV (at least 30) at ff_low_supply vsrc=0.12<br>startup_80mv, missed on the schematic: 1.434752 mV (at least 30) at ff_low_supply vsrc=0.08<br>bias_settling, met on the schematic: 0.26 us (at most 0.5) at ff_low_supply vsrc=0.12 | ff_low_supply vsrc=0.12: cm_final=0.030158, cm_window=0.030051..0.075278, swing_pp=0.32943, t1=2.8513e-06, t2=2.9209e-06, vin_avg=0.11643, drain_avg=0.10985, src_avg=0.0058633, open_avg=0.12, swing_mv=329.43, freq_mhz=574.28, source_drop_mv=3.5744, inductor_drop_mv=6.5712, footer_drop_mv=5.8633, headroom_mv=103.99, bias_settle_us=0.26, gate_bias_mv=30.158, tran_cpu_s=96.92<br>ff_low_supply vsrc=0.08: cm_final=0.021197, cm_window=0.021197..0.050879, swing_pp=0.0014348, t1=2.851e-06, t2=2.9148e-06, vin_avg=0.076832, drain_avg=0.070608, src_avg=0.0057821, open_avg=0.08, swing_mv=1.4348, freq_mhz=626.69, source_drop_mv=3.1676, inductor_drop_mv=6.2243, footer_drop_mv=5.7821, headroom_mv=64.826, bias_settle_us=0.21, gate_bias_mv=21.197, tran_cpu_s=71.48 |
| osc | ss_high_supply | 62a1340 | 0 | oscillation, met on the schematic: 441.5429 mV (at least 30) at ss_high_supply vsrc=0.12<br>startup_80mv, met on the schematic: 152.3031 mV (at least 30) at ss_high_supply vsrc=0.08<br>bias_settling, met on the schematic: 0.26 us (at most 0.5) at ss_high_supply vsrc=0.12 | ss_high_supply vsrc=0.12: cm_final=0.070121, cm_window=0.070107..0.10311, swing_pp=0.44154, t1=2.8503e-06, t2=2.9162e-06, vin_avg=0.11883, drain_avg=0.1165, src_avg=0.0031147, open_avg=0.12, swing_mv=441.54, freq_mhz=607.02, source_drop_mv=1.1682, inductor_drop_mv=2.332, footer_drop_mv=3.1147, headroom_mv=113.39, bias_settle_us=0.26, gate_bias_mv=70.121, tran_cpu_s=95.54<br>ss_high_supply vsrc=0.08: cm_final=0.049448, cm_window=0.049419..0.070182, swing_pp=0.1523, t1=2.8505e-06, t2=2.9163e-06, vin_avg=0.079269, drain_avg=0.07785, src_avg=0.0025266, open_avg=0.08, swing_mv=152.3, freq_mhz=608.16, source_drop_mv=0.7308, inductor_drop_mv=1.4192, footer_drop_mv=2.5266, headroom_mv=75.323, bias_settle_us=0.26, gate_bias_mv=49.448, tran_cpu_s=88.61 |
| osc | ss_low_rc | 62a1340 | 0 | oscillation, met on the schematic: 442.125 mV (at least 30) at ss_low_rc vsrc=0.12<br>startup_80mv, met on the schematic: 148.4374 mV (at least 30) at ss_low_rc vsrc=0.08<br>bias_settling, met on the schematic: 0.11 us (at most 0.5) at ss_low_rc vsrc=0.12 | ss_low_rc vsrc=0.12: cm_final=0.077095, cm_window=0.077074..0.10068, swing_pp=0.44212, t1=2.8508e-06, t2=2.9166e-06, vin_avg=0.11873, drain_avg=0.11658, src_avg=0.0034678, open_avg=0.12, swing_mv=442.12, freq_mhz=607.66, source_drop_mv=1.2728, inductor_drop_mv=2.1458, footer_drop_mv=3.4678, headroom_mv=113.11, bias_settle_us=0.11, gate_bias_mv=77.095, tran_cpu_s=98.36<br>ss_low_rc vsrc=0.08: cm_final=0.054062, cm_window=0.053941..0.068765, swing_pp=0.14844, t1=2.8507e-06, t2=2.9163e-06, vin_avg=0.079203, drain_avg=0.077633, src_avg=0.0027958, open_avg=0.08, swing_mv=148.44, freq_mhz=609.53, source_drop_mv=0.79748, inductor_drop_mv=1.5695, footer_drop_mv=2.7958, headroom_mv=74.837, bias_settle_us=0.11, gate_bias_mv=54.062, tran_cpu_s=89.4 |
| osc | ff_high_rc | 62a1340 | 0 | oscillation, met on the schematic: 340.8354 mV (at least 30) at ff_high_rc vsrc=0.12<br>startup_80mv, missed on the schematic: 1.472461 mV (at least 30) at ff_high_rc vsrc=0.08<br>bias_settling, met on the schematic: 0.46 us (at most 0.5) at ff_high_rc vsrc=0.12 | ff_high_rc vsrc=0.12: cm_final=0.02503, cm_window=0.02496..0.081251, swing_pp=0.34084, t1=2.8502e-06, t2=2.9201e-06, vin_avg=0.11666, drain_avg=0.10982, src_avg=0.0054232, open_avg=0.12, swing_mv=340.84, freq_mhz=572.57, source_drop_mv=3.3418, inductor_drop_mv=6.8347, footer_drop_mv=5.4232, headroom_mv=104.4, bias_settle_us=0.46, gate_bias_mv=25.03, tran_cpu_s=100.19<br>ff_high_rc vsrc=0.08: cm_final=0.017874, cm_window=0.017873..0.055009, swing_pp=0.0014725, t1=2.851e-06, t2=2.9148e-06, vin_avg=0.076948, drain_avg=0.070953, src_avg=0.00553, open_avg=0.08, swing_mv=1.4725, freq_mhz=626.72, source_drop_mv=3.0515, inductor_drop_mv=5.9957, footer_drop_mv=5.53, headroom_mv=65.423, bias_settle_us=0.41, gate_bias_mv=17.874, tran_cpu_s=77.99 |
| rise | ss_hot | bfe8ae3 | 0 | aux_rise, met on the schematic: 4.458597 us (at most 8) at ss_hot vsrc=0.15<br>source_power, met on the schematic: 0.06758682 mW (at most 0.6) at ss_hot vsrc=0.15<br>en_rise, met on the schematic: 0.6927238 V (at most 0.75) at ss_hot vsrc=0.15 | ss_hot vsrc=0.15: t_cross=4.4586e-06, i_rise=-0.00045058, t_aux_us=4.4586, p_src_mw=0.067587, vaux_end_v=0.81003, t_en=3.0616e-06, en_at=0.69272, en_rise_v=0.69272, cm_final=0.048881, cm_window=0.048878..0.11562, bias_settle_us=0.41, tran_cpu_s=181.01 |
| rise | ff_cold | bfe8ae3 | 0 | aux_rise, met on the schematic: 2.477945 us (at most 8) at ff_cold vsrc=0.15<br>source_power, met on the schematic: 0.07343964 mW (at most 0.6) at ff_cold vsrc=0.15<br>en_rise, met on the schematic: 0.7385141 V (at most 0.75) at ff_cold vsrc=0.15 | ff_cold vsrc=0.15: t_cross=2.4779e-06, i_rise=-0.0004896, t_aux_us=2.4779, p_src_mw=0.07344, vaux_end_v=0.81001, t_en=1.9996e-06, en_at=0.73851, en_rise_v=0.73851, cm_final=0.056679, cm_window=0.056555..0.1084, bias_settle_us=0.21, tran_cpu_s=100.6 |
| rise | ff_low_supply | bfe8ae3 | 0 | aux_rise, met on the schematic: 3.376883 us (at most 8) at ff_low_supply vsrc=0.15<br>source_power, met on the schematic: 0.1143638 mW (at most 0.6) at ff_low_supply vsrc=0.15<br>en_rise, met on the schematic: 0.6717189 V (at most 0.75) at ff_low_supply vsrc=0.15 | ff_low_supply vsrc=0.15: t_cross=3.3769e-06, i_rise=-0.00076243, t_aux_us=3.3769, p_src_mw=0.11436, vaux_end_v=0.81004, t_en=2.1072e-06, en_at=0.67172, en_rise_v=0.67172, cm_final=0.036181, cm_window=0.036113..0.095156, bias_settle_us=0.26, tran_cpu_s=149.52 |
| rise | ss_high_supply | bfe8ae3 | 0 | aux_rise, met on the schematic: 6.785992 us (at most 8) at ss_high_supply vsrc=0.15<br>source_power, met on the schematic: 0.04745163 mW (at most 0.6) at ss_high_supply vsrc=0.15<br>en_rise, met on the schematic: 0.731177 V (at most 0.75) at ss_high_supply vsrc=0.15 | ss_high_supply vsrc=0.15: t_cross=6.786e-06, i_rise=-0.00031634, t_aux_us=6.786, p_src_mw=0.047452, vaux_end_v=0.81001, t_en=5.0103e-06, en_at=0.73118, en_rise_v=0.73118, cm_final=0.0847, cm_window=0.084564..0.12755, bias_settle_us=0.26, tran_cpu_s=264.52 |
| rise | ss_low_rc | bfe8ae3 | 0 | aux_rise, met on the schematic: 6.312921 us (at most 8) at ss_low_rc vsrc=0.15<br>source_power, met on the schematic: 0.05136645 mW (at most 0.6) at ss_low_rc vsrc=0.15<br>en_rise, met on the schematic: 0.732447 V (at most 0.75) at ss_low_rc vsrc=0.15 | ss_low_rc vsrc=0.15: t_cross=6.3129e-06, i_rise=-0.00034244, t_aux_us=6.3129, p_src_mw=0.051366, vaux_end_v=0.81001, t_en=4.6135e-06, en_at=0.73245, en_rise_v=0.73245, cm_final=0.093299, cm_window=0.093167..0.12435, bias_settle_us=0.16, tran_cpu_s=233.77 |
| rise | ff_high_rc | bfe8ae3 | 0 | aux_rise, met on the schematic: 3.388021 us (at most 8) at ff_high_rc vsrc=0.15<br>source_power, met on the schematic: 0.1102441 mW (at most 0.6) at ff_high_rc vsrc=0.15<br>en_rise, met on the schematic: 0.6736653 V (at most 0.75) at ff_high_rc vsrc=0.15 | ff_high_rc vsrc=0.15: t_cross=3.388e-06, i_rise=-0.00073496, t_aux_us=3.388, p_src_mw=0.11024, vaux_end_v=0.81002, t_en=2.2609e-06, en_at=0.67367, en_rise_v=0.67367, cm_final=0.029719, cm_window=0.029591..0.10184, bias_settle_us=0.51, tran_cpu_s=130.98 |
| pump | ss_hot | 62a1340 | 0 | pump_load, met on the schematic: 1.538466 uA (at least 0.2) at ss_hot vsrc=0.15 | ss_hot vsrc=0.15: i_hold=1.5385e-06, swing_pp=0.59547, pump_ua_at_800mv=1.5385, swing_mv=595.47, tran_cpu_s=62.08 |
| pump | ff_cold | 62a1340 | 0 | pump_load, met on the schematic: 2.252081 uA (at least 0.2) at ff_cold vsrc=0.15 | ff_cold vsrc=0.15: i_hold=2.2521e-06, swing_pp=0.64166, pump_ua_at_800mv=2.2521, swing_mv=641.66, tran_cpu_s=66.35 |
| pump | ff_low_supply | 62a1340 | 0 | pump_load, met on the schematic: 1.299753 uA (at least 0.2) at ff_low_supply vsrc=0.15 | ff_low_supply vsrc=0.15: i_hold=1.2998e-06, swing_pp=0.57034, pump_ua_at_800mv=1.2998, swing_mv=570.34, tran_cpu_s=60.71 |
| pump | ss_high_supply | 62a1340 | 0 | pump_load, met on the schematic: 0.8100363 uA (at least 0.2) at ss_high_supply vsrc=0.15 | ss_high_supply vsrc=0.15: i_hold=8.1004e-07, swing_pp=0.6318, pump_ua_at_800mv=0.81004, swing_mv=631.8, tran_cpu_s=63.97 |
| pump | ss_low_rc | 62a1340 | 0 | pump_load, met on the schematic: 0.6144037 uA (at least 0.2) at ss_low_rc vsrc=0.15 | ss_low_rc vsrc=0.15: i_hold=6.144e-07, swing_pp=0.62899, pump_ua_at_800mv=0.6144, swing_mv=628.99, tran_cpu_s=67.28 |
| pump | ff_high_rc | 62a1340 | 0 | pump_load, met on the schematic: 2.105781 uA (at least 0.2) at ff_high_rc vsrc=0.15 | ff_high_rc vsrc=0.15: i_hold=2.1058e-06, swing_pp=0.57875, pump_ua_at_800mv=2.1058, swing_mv=578.75, tran_cpu_s=64.4 |
| pgood | ss_hot | bfe8ae3 | 0 | pg_trip, met on the schematic: 0.5866104 V (at least 0.55, at most 0.75) at ss_hot<br>pg_trip_mismatch, met on the schematic: 0.560574 V (at least 0.55, at most 0.75) at ss_hot sample 19<br> 20 values from 0.56057 to 0.59784<br>pg_startup, met on the schematic: 0.07798711 V (at most 0.15) at ss_hot<br>pg_fall, met on the schematic: 0.3576594 V (at least 0.3) at ss_hot<br>pg_hysteresis, met on the schematic: 228.951 mV (at least 50) at ss_hot<br>pg_hysteresis_mismatch, met on the schematic: 190.1588 mV (at least 50) at ss_hot sample 9<br> 20 values from 190.16 to 287.36<br>pg_trip_mismatch_hot, met on the schematic: 0.560574 V (at least 0.55, at most 0.75) at ss_hot temp=70 sample 19<br> 20 values from 0.56057 to 0.59784<br>pg_single_rise, met on the schematic: 0 (at most 0) at ss_hot<br>pg_single_rise_mismatch, met on the schematic: 0 (at most 0) at ss_hot sample 1<br> 20 values from 0 to 0<br>pg_low_hold, met on the schematic: -1.488165e-10 V (at most 0) at ss_hot<br>pg_quiescent, met on the schematic: 0.08226796 uA (at most 0.2) at ss_hot | ss_hot: trip_at=0.58661, vaux_current=-8.2268e-08, trip_v=0.58661, iq_ua=0.082268, fall_at=0.35766, fall_v=0.35766, hysteresis_mv=228.95, half_at=5.2035e-07, glitch_max=0.077987, glitch_v=0.077987, open_at=6.6007e-07..1.3153e-06, dyn_fast_at=0.72575, dyn_trip_fast_v=0.72575, dyn_slow_at=0.68873, dyn_trip_slow_v=0.68873, dyn_trip_v=0.72575, first_rise=0.0012167, en_edges=0, low_end=0.0010117, low_hold_v=-1.4882e-10, tran_cpu_s=8.9<br>ss_hot mismatch: trip_at=0.56057..0.59784(sigma 0.0121), vaux_current=-8.294e-08..-8.1106e-08(sigma 4.98e-10), trip_v=0.56057..0.59784(sigma 0.0121), iq_ua=0.081106..0.08294(sigma 0.000498), fall_at=0.27357..0.40555(sigma 0.0361), fall_v=0.27357..0.40555(sigma 0.0361), hysteresis_mv=190.16..287.36(sigma 29.5), half_at=5.2035e-07..5.2035e-07(sigma 1.75e-12), glitch_max=0.07654..0.082385(sigma 0.00144), glitch_v=0.07654..0.082385(sigma 0.00144), open_at=6.6006e-07..1.3153e-06(sigma 3.32e-07), dyn_fast_at=0.71834..0.73007(sigma 0.00327), dyn_trip_fast_v=0.71834..0.73007(sigma 0.00327), dyn_slow_at=0.67949..0.69362(sigma 0.0041), dyn_trip_slow_v=0.67949..0.69362(sigma 0.0041), dyn_trip_v=0.71834..0.73007(sigma 0.00327), first_rise=0.0011541..0.001245(sigma 2.98e-05), en_edges=0, low_end=0.0010113..0.0010124(sigma 3.08e-07), low_hold_v=-1.578e-10..-1.0042e-10(sigma 1.94e-11), tran_cpu_s=8.56..22.43(sigma 4.01)<br>ss_hot temp=70 mismatch: trip_at=0.56057..0.59784(sigma 0.0121), vaux_current=-8.294e-08..-8.1106e-08(sigma 4.98e-10), trip_v=0.56057..0.59784(sigma 0.0121), iq_ua=0.081106..0.08294(sigma 0.000498), fall_at=0.27357..0.40555(sigma 0.0361), fall_v=0.27357..0.40555(sigma 0.0361), hysteresis_mv=190.16..287.36(sigma 29.5), half_at=5.2035e-07..5.2035e-07(sigma 1.75e-12), glitch_max=0.07654..0.082385(sigma 0.00144), glitch_v=0.07654..0.082385(sigma 0.00144), open_at=6.6006e-07..1.3153e-06(sigma 3.32e-07), dyn_fast_at=0.71834..0.73007(sigma 0.00327), dyn_trip_fast_v=0.71834..0.73007(sigma 0.00327), dyn_slow_at=0.67949..0.69362(sigma 0.0041), dyn_trip_slow_v=0.67949..0.69362(sigma 0.0041), dyn_trip_v=0.71834..0.73007(sigma 0.00327), first_rise=0.0011541..0.001245(sigma 2.98e-05), en_edges=0, low_end=0.0010113..0.0010124(sigma 3.08e-07), low_hold_v=-1.578e-10..-1.0042e-10(sigma 1.94e-11), tran_cpu_s=8.8..21.2(sigma 3.68) |
| pgood | ff_cold | bfe8ae3 | 0 | pg_trip, met on the schematic: 0.6469742 V (at least 0.55, at most 0.75) at ff_cold<br>pg_trip_mismatch, met on the schematic: 0.6255774 V (at least 0.55, at most 0.75) at ff_cold sample 12<br> 20 values from 0.62558 to 0.65654<br>pg_startup, met on the schematic: 0.08354711 V (at most 0.15) at ff_cold<br>pg_fall, met on the schematic: 0.5556399 V (at least 0.3) at ff_cold<br>pg_hysteresis, met on the schematic: 91.3343 mV (at least 50) at ff_cold<br>pg_hysteresis_mismatch, met on the schematic: 85.0199 mV (at least 50) at ff_cold sample 5<br> 20 values from 85.02 to 98.834<br>pg_trip_mismatch_hot, met on the schematic: 0.5609284 V (at least 0.55, at most 0.75) at ff_cold temp=70 sample 12<br> 20 values from 0.56093 to 0.59464<br>pg_single_rise, met on the schematic: 0 (at most 0) at ff_cold<br>pg_single_rise_mismatch, met on the schematic: 0 (at most 0) at ff_cold sample 1<br> 20 values from 0 to 0<br>pg_low_hold, met on the schematic: -1.454163e-10 V (at most 0) at ff_cold<br>pg_quiescent, met on the schematic: 0.1270716 uA (at most 0.2) at ff_cold | ff_cold: trip_at=0.64697, vaux_current=-1.2707e-07, trip_v=0.64697, iq_ua=0.12707, fall_at=0.55564, fall_v=0.55564, hysteresis_mv=91.334, half_at=5.2036e-07, glitch_max=0.083547, glitch_v=0.083547, open_at=6.5974e-07..1.3145e-06, dyn_fast_at=0.73757, dyn_trip_fast_v=0.73757, dyn_slow_at=0.7037, dyn_trip_slow_v=0.7037, dyn_trip_v=0.73757, first_rise=0.0014074, en_edges=0, low_end=0.0010097, low_hold_v=-1.4542e-10, tran_cpu_s=9.04<br>ff_cold mismatch: trip_at=0.62558..0.65654(sigma 0.0103), vaux_current=-1.2825e-07..-1.2526e-07(sigma 7.88e-10), trip_v=0.62558..0.65654(sigma 0.0103), iq_ua=0.12526..0.12825(sigma 0.000788), fall_at=0.52674..0.56751(sigma 0.0107), fall_v=0.52674..0.56751(sigma 0.0107), hysteresis_mv=85.02..98.834(sigma 3.68), half_at=5.2036e-07..5.2037e-07(sigma 1.69e-12), glitch_max=0.082226..0.087845(sigma 0.00134), glitch_v=0.082226..0.087845(sigma 0.00134), open_at=6.5972e-07..1.3146e-06(sigma 3.32e-07), dyn_fast_at=0.72984..0.74129(sigma 0.0033), dyn_trip_fast_v=0.72984..0.74129(sigma 0.0033), dyn_slow_at=0.69641..0.70759(sigma 0.00331), dyn_trip_slow_v=0.69641..0.70759(sigma 0.00331), dyn_trip_v=0.72984..0.74129(sigma 0.0033), first_rise=0.0013385..0.0014418(sigma 3.36e-05), en_edges=0, low_end=0.0010094..0.0010103(sigma 2.74e-07), low_hold_v=-1.5086e-10..-1.2467e-10(sigma 1.07e-11), tran_cpu_s=8.99..11.69(sigma 0.778)<br>ff_cold temp=70 mismatch: trip_at=0.56093..0.59464(sigma 0.0104), vaux_current=-1.8269e-07..-1.531e-07(sigma 6.87e-09), trip_v=0.56093..0.59464(sigma 0.0104), iq_ua=0.1531..0.18269(sigma 0.00687), fall_at=0.42453..0.49432(sigma 0.0179), fall_v=0.42453..0.49432(sigma 0.0179), hysteresis_mv=86.212..141.85(sigma 15.7), half_at=5.204e-07..5.2041e-07(sigma 1.87e-12), glitch_max=0.058579..0.063166(sigma 0.00107), glitch_v=0.058579..0.063166(sigma 0.00107), open_at=6.601e-07..1.3156e-06(sigma 3.32e-07), dyn_fast_at=0.67319..0.69271(sigma 0.00595), dyn_trip_fast_v=0.67319..0.69271(sigma 0.00595), dyn_slow_at=0.64306..0.65917(sigma 0.00478), dyn_trip_slow_v=0.64306..0.65917(sigma 0.00478), dyn_trip_v=0.67319..0.69271(sigma 0.00595), first_rise=0.0011877..0.0012859(sigma 3.04e-05), en_edges=0, low_end=0.0010213..0.0010237(sigma 6.86e-07), low_hold_v=-1.6816e-10..-1.0237e-10(sigma 1.89e-11), tran_cpu_s=9.33..53.93(sigma 9.91) |
| pgood | ff_low_supply | bfe8ae3 | 0 | pg_trip, met on the schematic: 0.5845656 V (at least 0.55, at most 0.75) at ff_low_supply<br>pg_trip_mismatch, met on the schematic: 0.5609665 V (at least 0.55, at most 0.75) at ff_low_supply sample 12<br> 20 values from 0.56097 to 0.5946<br>pg_startup, met on the schematic: 0.05849293 V (at most 0.15) at ff_low_supply<br>pg_fall, met on the schematic: 0.4665109 V (at least 0.3) at ff_low_supply<br>pg_hysteresis, met on the schematic: 118.0547 mV (at least 50) at ff_low_supply<br>pg_hysteresis_mismatch, met on the schematic: 85.8588 mV (at least 50) at ff_low_supply sample 17<br> 20 values from 85.859 to 142.26<br>pg_trip_mismatch_hot, met on the schematic: 0.5609665 V (at least 0.55, at most 0.75) at ff_low_supply temp=70 sample 12<br> 20 values from 0.56097 to 0.5946<br>pg_single_rise, met on the schematic: 0 (at most 0) at ff_low_supply<br>pg_single_rise_mismatch, met on the schematic: 0 (at most 0) at ff_low_supply sample 1<br> 20 values from 0 to 0<br>pg_low_hold, met on the schematic: -1.093796e-10 V (at most 0) at ff_low_supply<br>pg_quiescent, met on the schematic: 0.1606313 uA (at most 0.2) at ff_low_supply | ff_low_supply: trip_at=0.58457, vaux_current=-1.6063e-07, trip_v=0.58457, iq_ua=0.16063, fall_at=0.46651, fall_v=0.46651, hysteresis_mv=118.05, half_at=5.204e-07, glitch_max=0.058493, glitch_v=0.058493, open_at=6.6013e-07..1.3156e-06, dyn_fast_at=0.68641, dyn_trip_fast_v=0.68641, dyn_slow_at=0.654, dyn_trip_slow_v=0.654, dyn_trip_v=0.68641, first_rise=0.001256, en_edges=0, low_end=0.0010221, low_hold_v=-1.0938e-10, tran_cpu_s=10.39<br>ff_low_supply mismatch: trip_at=0.56097..0.5946(sigma 0.0104), vaux_current=-1.8269e-07..-1.531e-07(sigma 6.87e-09), trip_v=0.56097..0.5946(sigma 0.0104), iq_ua=0.1531..0.18269(sigma 0.00687), fall_at=0.42453..0.49473(sigma 0.0179), fall_v=0.42453..0.49473(sigma 0.0179), hysteresis_mv=85.859..142.26(sigma 15.7), half_at=5.204e-07..5.2041e-07(sigma 1.87e-12), glitch_max=0.057088..0.061534(sigma 0.00104), glitch_v=0.057088..0.061534(sigma 0.00104), open_at=6.601e-07..1.3156e-06(sigma 3.32e-07), dyn_fast_at=0.67323..0.69269(sigma 0.00595), dyn_trip_fast_v=0.67323..0.69269(sigma 0.00595), dyn_slow_at=0.64306..0.65918(sigma 0.00478), dyn_trip_slow_v=0.64306..0.65918(sigma 0.00478), dyn_trip_v=0.67323..0.69269(sigma 0.00595), first_rise=0.0011877..0.0012858(sigma 3.04e-05), en_edges=0, low_end=0.0010213..0.0010237(sigma 6.86e-07), low_hold_v=-1.6816e-10..-1.0237e-10(sigma 1.89e-11), tran_cpu_s=9.27..56.14(sigma 10.4)<br>ff_low_supply temp=70 mismatch: trip_at=0.56097..0.5946(sigma 0.0104), vaux_current=-1.8269e-07..-1.531e-07(sigma 6.87e-09), trip_v=0.56097..0.5946(sigma 0.0104), iq_ua=0.1531..0.18269(sigma 0.00687), fall_at=0.42453..0.49473(sigma 0.0179), fall_v=0.42453..0.49473(sigma 0.0179), hysteresis_mv=85.859..142.26(sigma 15.7), half_at=5.204e-07..5.2041e-07(sigma 1.87e-12), glitch_max=0.057088..0.061534(sigma 0.00104), glitch_v=0.057088..0.061534(sigma 0.00104), open_at=6.601e-07..1.3156e-06(sigma 3.32e-07), dyn_fast_at=0.67323..0.69269(sigma 0.00595), dyn_trip_fast_v=0.67323..0.69269(sigma 0.00595), dyn_slow_at=0.64306..0.65918(sigma 0.00478), dyn_trip_slow_v=0.64306..0.65918(sigma 0.00478), dyn_trip_v=0.67323..0.69269(sigma 0.00595), first_rise=0.0011877..0.0012858(sigma 3.04e-05), en_edges=0, low_end=0.0010213..0.0010237(sigma 6.86e-07), low_hold_v=-1.6816e-10..-1.0237e-10(sigma 1.89e-11), tran_cpu_s=10..57.04(sigma 10.4) |
| pgood | ss_high_supply | bfe8ae3 | 0 | pg_trip, met on the schematic: 0.6598523 V (at least 0.55, at most 0.75) at ss_high_supply<br>pg_trip_mismatch, met on the schematic: 0.6696179 V (at least 0.55, at most 0.75) at ss_high_supply sample 7<br> 20 values from 0.63749 to 0.66962<br>pg_startup, met on the schematic: 0.1046073 V (at most 0.15) at ss_high_supply<br>pg_fall, met on the schematic: 0.5484795 V (at least 0.3) at ss_high_supply<br>pg_hysteresis, met on the schematic: 111.3728 mV (at least 50) at ss_high_supply<br>pg_hysteresis_mismatch, met on the schematic: 104.7646 mV (at least 50) at ss_high_supply sample 9<br> 20 values from 104.76 to 140.09<br>pg_trip_mismatch_hot, met on the schematic: 0.5605644 V (at least 0.55, at most 0.75) at ss_high_supply temp=70 sample 19<br> 20 values from 0.56056 to 0.5977<br>pg_single_rise, met on the schematic: 0 (at most 0) at ss_high_supply<br>pg_single_rise_mismatch, met on the schematic: 0 (at most 0) at ss_high_supply sample 1<br> 20 values from 0 to 0<br>pg_low_hold, met on the schematic: -1.230729e-10 V (at most 0) at ss_high_supply<br>pg_quiescent, met on the schematic: 0.07553548 uA (at most 0.2) at ss_high_supply | ss_high_supply: trip_at=0.65985, vaux_current=-7.5535e-08, trip_v=0.65985, iq_ua=0.075535, fall_at=0.54848, fall_v=0.54848, hysteresis_mv=111.37, half_at=5.2032e-07, glitch_max=0.10461, glitch_v=0.10461, open_at=6.5985e-07..1.3147e-06, dyn_fast_at=0.78094, dyn_trip_fast_v=0.78094, dyn_slow_at=0.74616, dyn_trip_slow_v=0.74616, dyn_trip_v=0.78094, first_rise=0.0013903, en_edges=0, low_end=0.001006, low_hold_v=-1.2307e-10, tran_cpu_s=8.61<br>ss_high_supply mismatch: trip_at=0.63749..0.66962(sigma 0.0107), vaux_current=-7.6336e-08..-7.4247e-08(sigma 5.47e-10), trip_v=0.63749..0.66962(sigma 0.0107), iq_ua=0.074247..0.076336(sigma 0.000547), fall_at=0.49795..0.56471(sigma 0.017), fall_v=0.49795..0.56471(sigma 0.017), hysteresis_mv=104.76..140.09(sigma 8.49), half_at=5.2031e-07..5.2032e-07(sigma 1.08e-12), glitch_max=0.10267..0.10969(sigma 0.00172), glitch_v=0.10267..0.10969(sigma 0.00172), open_at=6.5984e-07..1.3147e-06(sigma 3.32e-07), dyn_fast_at=0.77544..0.78398(sigma 0.00226), dyn_trip_fast_v=0.77544..0.78398(sigma 0.00226), dyn_slow_at=0.7405..0.74942(sigma 0.00241), dyn_trip_slow_v=0.7405..0.74942(sigma 0.00241), dyn_trip_v=0.77544..0.78398(sigma 0.00226), first_rise=0.0013293..0.0014199(sigma 2.96e-05), en_edges=0, low_end=0.0010059..0.0010063(sigma 9.99e-08), low_hold_v=-1.4118e-10..-1.2189e-10(sigma 7.5e-12), tran_cpu_s=8.56..10.68(sigma 0.569)<br>ss_high_supply temp=70 mismatch: trip_at=0.56056..0.5977(sigma 0.0121), vaux_current=-8.294e-08..-8.1106e-08(sigma 4.98e-10), trip_v=0.56056..0.5977(sigma 0.0121), iq_ua=0.081106..0.08294(sigma 0.000498), fall_at=0.2736..0.40564(sigma 0.0361), fall_v=0.2736..0.40564(sigma 0.0361), hysteresis_mv=190.16..287.32(sigma 29.5), half_at=5.2035e-07..5.2035e-07(sigma 1.75e-12), glitch_max=0.078352..0.084363(sigma 0.00148), glitch_v=0.078352..0.084363(sigma 0.00148), open_at=6.6006e-07..1.3153e-06(sigma 3.32e-07), dyn_fast_at=0.71834..0.73009(sigma 0.00327), dyn_trip_fast_v=0.71834..0.73009(sigma 0.00327), dyn_slow_at=0.67948..0.69362(sigma 0.0041), dyn_trip_slow_v=0.67948..0.69362(sigma 0.0041), dyn_trip_v=0.71834..0.73009(sigma 0.00327), first_rise=0.0011541..0.001245(sigma 2.98e-05), en_edges=0, low_end=0.0010113..0.0010124(sigma 3.08e-07), low_hold_v=-1.578e-10..-1.0042e-10(sigma 1.97e-11), tran_cpu_s=9.06..24.2(sigma 4.16) |
| pgood | ss_low_rc | bfe8ae3 | 0 | pg_trip, met on the schematic: 0.659854 V (at least 0.55, at most 0.75) at ss_low_rc<br>pg_trip_mismatch, met on the schematic: 0.6696164 V (at least 0.55, at most 0.75) at ss_low_rc sample 7<br> 20 values from 0.63741 to 0.66962<br>pg_startup, met on the schematic: 0.1020218 V (at most 0.15) at ss_low_rc<br>pg_fall, met on the schematic: 0.5481696 V (at least 0.3) at ss_low_rc<br>pg_hysteresis, met on the schematic: 111.6844 mV (at least 50) at ss_low_rc<br>pg_hysteresis_mismatch, met on the schematic: 104.4602 mV (at least 50) at ss_low_rc sample 9<br> 20 values from 104.46 to 140.14<br>pg_trip_mismatch_hot, met on the schematic: 0.5605281 V (at least 0.55, at most 0.75) at ss_low_rc temp=70 sample 19<br> 20 values from 0.56053 to 0.59783<br>pg_single_rise, met on the schematic: 0 (at most 0) at ss_low_rc<br>pg_single_rise_mismatch, met on the schematic: 0 (at most 0) at ss_low_rc sample 1<br> 20 values from 0 to 0<br>pg_low_hold, met on the schematic: -1.230729e-10 V (at most 0) at ss_low_rc<br>pg_quiescent, met on the schematic: 0.07553548 uA (at most 0.2) at ss_low_rc | ss_low_rc: trip_at=0.65985, vaux_current=-7.5535e-08, trip_v=0.65985, iq_ua=0.075535, fall_at=0.54817, fall_v=0.54817, hysteresis_mv=111.68, half_at=5.2032e-07, glitch_max=0.10202, glitch_v=0.10202, open_at=6.5986e-07..1.3147e-06, dyn_fast_at=0.78094, dyn_trip_fast_v=0.78094, dyn_slow_at=0.74616, dyn_trip_slow_v=0.74616, dyn_trip_v=0.78094, first_rise=0.0013903, en_edges=0, low_end=0.001006, low_hold_v=-1.2307e-10, tran_cpu_s=8.4<br>ss_low_rc mismatch: trip_at=0.63741..0.66962(sigma 0.0106), vaux_current=-7.6336e-08..-7.4247e-08(sigma 5.47e-10), trip_v=0.63741..0.66962(sigma 0.0106), iq_ua=0.074247..0.076336(sigma 0.000547), fall_at=0.49795..0.56498(sigma 0.0171), fall_v=0.49795..0.56498(sigma 0.0171), hysteresis_mv=104.46..140.14(sigma 8.49), half_at=5.2031e-07..5.2032e-07(sigma 1.07e-12), glitch_max=0.10013..0.10699(sigma 0.00168), glitch_v=0.10013..0.10699(sigma 0.00168), open_at=6.5985e-07..1.3147e-06(sigma 3.32e-07), dyn_fast_at=0.77544..0.78398(sigma 0.00226), dyn_trip_fast_v=0.77544..0.78398(sigma 0.00226), dyn_slow_at=0.7405..0.74942(sigma 0.00241), dyn_trip_slow_v=0.7405..0.74942(sigma 0.00241), dyn_trip_v=0.77544..0.78398(sigma 0.00226), first_rise=0.0013293..0.0014199(sigma 2.96e-05), en_edges=0, low_end=0.0010059..0.0010063(sigma 9.99e-08), low_hold_v=-1.4118e-10..-1.2189e-10(sigma 7.53e-12), tran_cpu_s=7.89..9.14(sigma 0.318)<br>ss_low_rc temp=70 mismatch: trip_at=0.56053..0.59783(sigma 0.0122), vaux_current=-8.294e-08..-8.1106e-08(sigma 4.98e-10), trip_v=0.56053..0.59783(sigma 0.0122), iq_ua=0.081106..0.08294(sigma 0.000498), fall_at=0.27357..0.40585(sigma 0.0362), fall_v=0.27357..0.40585(sigma 0.0362), hysteresis_mv=189.82..287.34(sigma 29.6), half_at=5.2035e-07..5.2035e-07(sigma 1.76e-12), glitch_max=0.076541..0.082387(sigma 0.00144), glitch_v=0.076541..0.082387(sigma 0.00144), open_at=6.6006e-07..1.3153e-06(sigma 3.32e-07), dyn_fast_at=0.71834..0.73009(sigma 0.00327), dyn_trip_fast_v=0.71834..0.73009(sigma 0.00327), dyn_slow_at=0.67949..0.69362(sigma 0.0041), dyn_trip_slow_v=0.67949..0.69362(sigma 0.0041), dyn_trip_v=0.71834..0.73009(sigma 0.00327), first_rise=0.0011541..0.001245(sigma 2.98e-05), en_edges=0, low_end=0.0010113..0.0010124(sigma 3.08e-07), low_hold_v=-1.578e-10..-1.0042e-10(sigma 1.94e-11), tran_cpu_s=8.71..24.22(sigma 4.73) |
| pgood | ff_high_rc | bfe8ae3 | 0 | pg_trip, met on the schematic: 0.5845899 V (at least 0.55, at most 0.75) at ff_high_rc<br>pg_trip_mismatch, met on the schematic: 0.5610254 V (at least 0.55, at most 0.75) at ff_high_rc sample 12<br> 20 values from 0.56103 to 0.5946<br>pg_startup, met on the schematic: 0.06003289 V (at most 0.15) at ff_high_rc<br>pg_fall, met on the schematic: 0.4669755 V (at least 0.3) at ff_high_rc<br>pg_hysteresis, met on the schematic: 117.6144 mV (at least 50) at ff_high_rc<br>pg_hysteresis_mismatch, met on the schematic: 85.9445 mV (at least 50) at ff_high_rc sample 17<br> 20 values from 85.945 to 141.97<br>pg_trip_mismatch_hot, met on the schematic: 0.5610254 V (at least 0.55, at most 0.75) at ff_high_rc temp=70 sample 12<br> 20 values from 0.56103 to 0.5946<br>pg_single_rise, met on the schematic: 0 (at most 0) at ff_high_rc<br>pg_single_rise_mismatch, met on the schematic: 0 (at most 0) at ff_high_rc sample 1<br> 20 values from 0 to 0<br>pg_low_hold, met on the schematic: -1.093796e-10 V (at most 0) at ff_high_rc<br>pg_quiescent, met on the schematic: 0.1606313 uA (at most 0.2) at ff_high_rc | ff_high_rc: trip_at=0.58459, vaux_current=-1.6063e-07, trip_v=0.58459, iq_ua=0.16063, fall_at=0.46698, fall_v=0.46698, hysteresis_mv=117.61, half_at=5.204e-07, glitch_max=0.060033, glitch_v=0.060033, open_at=6.6013e-07..1.3156e-06, dyn_fast_at=0.68641, dyn_trip_fast_v=0.68641, dyn_slow_at=0.654, dyn_trip_slow_v=0.654, dyn_trip_v=0.68641, first_rise=0.0012561, en_edges=0, low_end=0.0010221, low_hold_v=-1.0938e-10, tran_cpu_s=9.79<br>ff_high_rc mismatch: trip_at=0.56103..0.5946(sigma 0.0104), vaux_current=-1.8269e-07..-1.531e-07(sigma 6.87e-09), trip_v=0.56103..0.5946(sigma 0.0104), iq_ua=0.1531..0.18269(sigma 0.00687), fall_at=0.42499..0.49464(sigma 0.0178), fall_v=0.42499..0.49464(sigma 0.0178), hysteresis_mv=85.945..141.97(sigma 15.7), half_at=5.204e-07..5.2041e-07(sigma 1.87e-12), glitch_max=0.058578..0.063164(sigma 0.00107), glitch_v=0.058578..0.063164(sigma 0.00107), open_at=6.601e-07..1.3156e-06(sigma 3.32e-07), dyn_fast_at=0.67322..0.69271(sigma 0.00595), dyn_trip_fast_v=0.67322..0.69271(sigma 0.00595), dyn_slow_at=0.64306..0.65918(sigma 0.00478), dyn_trip_slow_v=0.64306..0.65918(sigma 0.00478), dyn_trip_v=0.67322..0.69271(sigma 0.00595), first_rise=0.0011877..0.0012858(sigma 3.04e-05), en_edges=0, low_end=0.0010213..0.0010237(sigma 6.86e-07), low_hold_v=-1.6816e-10..-1.0237e-10(sigma 1.89e-11), tran_cpu_s=9.06..43.59(sigma 7.8)<br>ff_high_rc temp=70 mismatch: trip_at=0.56103..0.5946(sigma 0.0104), vaux_current=-1.8269e-07..-1.531e-07(sigma 6.87e-09), trip_v=0.56103..0.5946(sigma 0.0104), iq_ua=0.1531..0.18269(sigma 0.00687), fall_at=0.42499..0.49464(sigma 0.0178), fall_v=0.42499..0.49464(sigma 0.0178), hysteresis_mv=85.945..141.97(sigma 15.7), half_at=5.204e-07..5.2041e-07(sigma 1.87e-12), glitch_max=0.058578..0.063164(sigma 0.00107), glitch_v=0.058578..0.063164(sigma 0.00107), open_at=6.601e-07..1.3156e-06(sigma 3.32e-07), dyn_fast_at=0.67322..0.69271(sigma 0.00595), dyn_trip_fast_v=0.67322..0.69271(sigma 0.00595), dyn_slow_at=0.64306..0.65918(sigma 0.00478), dyn_trip_slow_v=0.64306..0.65918(sigma 0.00478), dyn_trip_v=0.67322..0.69271(sigma 0.00595), first_rise=0.0011877..0.0012858(sigma 3.04e-05), en_edges=0, low_end=0.0010213..0.0010237(sigma 6.86e-07), low_hold_v=-1.6816e-10..-1.0237e-10(sigma 1.89e-11), tran_cpu_s=9.35..43.36(sigma 7.72) |
| lshift | ss_hot | 62a1340 | 0 | pg18_without_source, met on the schematic: 1.079693e-06 V (at most 0.2) at ss_hot | ss_hot: out_noaux=1.0797e-06, out_low=1.067e-06, out_high=1.62, dd_low=-3.3483e-10, dd_high=-7.7121e-07, dd_max=-7.7369e-07, up_at=4.0055e-05, down_at=6.1413e-05, noaux_v=1.0797e-06, low_v=1.067e-06, high_v=1.62, idd_low_ua=0.00033483, idd_high_ua=0.77121, idd_max_ua=0.77369, rise_ns=45.02, fall_ns=1403.4 |
| lshift | ff_cold | 62a1340 | 0 | pg18_without_source, met on the schematic: 1.227487e-06 V (at most 0.2) at ff_cold | ff_cold: out_noaux=1.2275e-06, out_low=1.2037e-06, out_high=1.98, dd_low=-7.6273e-10, dd_high=-2.1657e-06, dd_max=-2.1876e-06, up_at=4.0043e-05, down_at=6.0555e-05, noaux_v=1.2275e-06, low_v=1.2037e-06, high_v=1.98, idd_low_ua=0.00076273, idd_high_ua=2.1657, idd_max_ua=2.1876, rise_ns=33.2, fall_ns=544.97 |
| lshift | ff_low_supply | 62a1340 | 0 | pg18_without_source, met on the schematic: 2.522466e-05 V (at most 0.2) at ff_low_supply | ff_low_supply: out_noaux=2.5225e-05, out_low=2.5186e-05, out_high=1.62, dd_low=-1.0855e-08, dd_high=-9.9107e-07, dd_max=-9.9348e-07, up_at=4.0029e-05, down_at=6.0935e-05, noaux_v=2.5225e-05, low_v=2.5186e-05, high_v=1.62, idd_low_ua=0.010855, idd_high_ua=0.99107, idd_max_ua=0.99348, rise_ns=19.34, fall_ns=925.14 |
| lshift | ss_high_supply | 62a1340 | 0 | pg18_without_source, met on the schematic: 3.317622e-08 V (at most 0.2) at ss_high_supply | ss_high_supply: out_noaux=3.3176e-08, out_low=2.012e-08, out_high=1.98, dd_low=-7.4136e-11, dd_high=-1.4862e-06, dd_max=-1.7468e-06, up_at=4.0105e-05, down_at=6.0785e-05, noaux_v=3.3176e-08, low_v=2.012e-08, high_v=1.98, idd_low_ua=7.4136e-05, idd_high_ua=1.4862, idd_max_ua=1.7468, rise_ns=95.02, fall_ns=775.09 |
| lshift | ss_low_rc | 62a1340 | 0 | pg18_without_source, met on the schematic: 1.366356e-08 V (at most 0.2) at ss_low_rc | ss_low_rc: out_noaux=1.3664e-08, out_low=9.6798e-09, out_high=1.62, dd_low=-3.4113e-11, dd_high=-8.8364e-07, dd_max=-8.9085e-07, up_at=4.009e-05, down_at=6.0944e-05, noaux_v=1.3664e-08, low_v=9.6798e-09, high_v=1.62, idd_low_ua=3.4113e-05, idd_high_ua=0.88364, idd_max_ua=0.89085, rise_ns=80.03, fall_ns=933.66 |
| lshift | ff_high_rc | 62a1340 | 0 | pg18_without_source, met on the schematic: 4.243001e-05 V (at most 0.2) at ff_high_rc | ff_high_rc: out_noaux=4.243e-05, out_low=4.2403e-05, out_high=1.98, dd_low=-2.0934e-08, dd_high=-1.8149e-06, dd_max=-1.8241e-06, up_at=4.0034e-05, down_at=6.0875e-05, noaux_v=4.243e-05, low_v=4.2403e-05, high_v=1.98, idd_low_ua=0.020934, idd_high_ua=1.8149, idd_max_ua=1.8241, rise_ns=23.86, fall_ns=864.75 |
| off | ss_hot | 62a1340 | 0 | off_current, met on the schematic: 0.09574636 uA (at most 5) at ss_hot temp=70 vsrc=0.3<br>off_gate, met on the schematic: -1.123196 V (at least -2.5, at most -0.6) at ss_hot temp=70 vsrc=0.3<br>off_current_slow_clock, met on the schematic: 0.3099779 uA (at most 5) at ss_hot temp=70 tphi=2e-06 vsrc=0.3 | ss_hot temp=70 vsrc=0.3: run_max=0.62867, run_min=-0.62757, phi_first=6.0048e-07, vg_low=1.3835e-06, isrc_avg=-9.5746e-08, vg_v=-1.1232, vg_early=-1.1226, off_max=2.9791e-06, off_min=-3.5936e-06, swing_run_mv=1256.2, vneg_time_us=0.783, iin_ua=0.095746, vg_drift_mv=-0.598, swing_off_mv=0.0065727, tran_cpu_s=145.15<br>ss_hot temp=70 tphi=2e-06 vsrc=0.3: vg_low=none, run_max=0.62867, run_min=-0.62757, phi_first=6.0048e-07, isrc_avg=-3.0998e-07, vg_v=-0.54021, vg_early=-0.51113, off_max=2.3835e-06, off_min=-2.9607e-06, swing_run_mv=1256.2, vneg_time_us=23.4, iin_ua=0.30998, vg_drift_mv=-29.076, swing_off_mv=0.0053442, tran_cpu_s=60.86 |
| off | ff_cold | 62a1340 | 0 | off_current, met on the schematic: 0.201601 uA (at most 5) at ff_cold temp=70 vsrc=0.3<br>off_gate, met on the schematic: -1.917261 V (at least -2.5, at most -0.6) at ff_cold temp=70 vsrc=0.3<br>off_current_slow_clock, met on the schematic: 0.1279422 uA (at most 5) at ff_cold temp=70 tphi=2e-06 vsrc=0.3 | ff_cold temp=70 vsrc=0.3: run_max=0.63143, run_min=-0.63004, phi_first=6.0023e-07, vg_low=8.2449e-07, isrc_avg=-2.016e-07, vg_v=-1.9173, vg_early=-1.9173, off_max=4.6277e-06, off_min=-3.9727e-06, swing_run_mv=1261.5, vneg_time_us=0.22426, iin_ua=0.2016, vg_drift_mv=0.034, swing_off_mv=0.0086004, tran_cpu_s=156.43<br>ff_cold temp=70 tphi=2e-06 vsrc=0.3: run_max=0.63143, run_min=-0.63004, phi_first=6.0023e-07, vg_low=5.634e-06, isrc_avg=-1.2794e-07, vg_v=-0.87169, vg_early=-0.85017, off_max=4.3028e-06, off_min=-3.7088e-06, swing_run_mv=1261.5, vneg_time_us=5.0337, iin_ua=0.12794, vg_drift_mv=-21.527, swing_off_mv=0.0080116, tran_cpu_s=61.09 |
| off | ff_low_supply | 62a1340 | 0 | off_current, met on the schematic: 0.1434445 uA (at most 5) at ff_low_supply temp=70 vsrc=0.3<br>off_gate, met on the schematic: -1.273638 V (at least -2.5, at most -0.6) at ff_low_supply temp=70 vsrc=0.3<br>off_current_slow_clock, met on the schematic: 1.221584 uA (at most 5) at ff_low_supply temp=70 tphi=2e-06 vsrc=0.3 | ff_low_supply temp=70 vsrc=0.3: run_max=0.63135, run_min=-0.6301, phi_first=6.0032e-07, vg_low=1.0695e-06, isrc_avg=-1.4344e-07, vg_v=-1.2736, vg_early=-1.2736, off_max=3.7604e-06, off_min=-3.255e-06, swing_run_mv=1261.5, vneg_time_us=0.46921, iin_ua=0.14344, vg_drift_mv=-0.044, swing_off_mv=0.0070155, tran_cpu_s=148.13<br>ff_low_supply temp=70 tphi=2e-06 vsrc=0.3: vg_low=none, run_max=0.63135, run_min=-0.6301, phi_first=6.0032e-07, isrc_avg=-1.2216e-06, vg_v=-0.57107, vg_early=-0.55451, off_max=3.1491e-06, off_min=-2.9357e-06, swing_run_mv=1261.5, vneg_time_us=23.4, iin_ua=1.2216, vg_drift_mv=-16.556, swing_off_mv=0.0060848, tran_cpu_s=62.82 |
| off | ss_high_supply | 62a1340 | 0 | off_current, met on the schematic: 0.1394422 uA (at most 5) at ss_high_supply temp=70 vsrc=0.3<br>off_gate, met on the schematic: -1.783148 V (at least -2.5, at most -0.6) at ss_high_supply temp=70 vsrc=0.3<br>off_current_slow_clock, met on the schematic: 0.1240674 uA (at most 5) at ss_high_supply temp=70 tphi=2e-06 vsrc=0.3 | ss_high_supply temp=70 vsrc=0.3: run_max=0.62751, run_min=-0.62813, phi_first=6.0031e-07, vg_low=9.0729e-07, isrc_avg=-1.3944e-07, vg_v=-1.7831, vg_early=-1.7829, off_max=4.037e-06, off_min=-4.4769e-06, swing_run_mv=1255.6, vneg_time_us=0.30699, iin_ua=0.13944, vg_drift_mv=-0.259, swing_off_mv=0.008514, tran_cpu_s=151.72<br>ss_high_supply temp=70 tphi=2e-06 vsrc=0.3: run_max=0.62751, run_min=-0.62813, phi_first=6.0031e-07, vg_low=7.6212e-06, isrc_avg=-1.2407e-07, vg_v=-0.87901, vg_early=-0.84277, off_max=3.777e-06, off_min=-4.5447e-06, swing_run_mv=1255.6, vneg_time_us=7.0209, iin_ua=0.12407, vg_drift_mv=-36.236, swing_off_mv=0.0083216, tran_cpu_s=59.9 |
| off | ss_low_rc | 62a1340 | 0 | off_current, met on the schematic: 0.1213308 uA (at most 5) at ss_low_rc temp=70 vsrc=0.3<br>off_gate, met on the schematic: -1.031084 V (at least -2.5, at most -0.6) at ss_low_rc temp=70 vsrc=0.3<br>off_current_slow_clock, met on the schematic: 1.088866 uA (at most 5) at ss_low_rc temp=70 tphi=2e-06 vsrc=0.3 | ss_low_rc temp=70 vsrc=0.3: run_max=0.63342, run_min=-0.63214, phi_first=6.0048e-07, vg_low=1.3437e-06, isrc_avg=-1.2133e-07, vg_v=-1.0311, vg_early=-1.031, off_max=3.3689e-06, off_min=-3.7816e-06, swing_run_mv=1265.6, vneg_time_us=0.74319, iin_ua=0.12133, vg_drift_mv=-0.102, swing_off_mv=0.0071506, tran_cpu_s=149.5<br>ss_low_rc temp=70 tphi=2e-06 vsrc=0.3: vg_low=none, run_max=0.63342, run_min=-0.63214, phi_first=6.0048e-07, isrc_avg=-1.0889e-06, vg_v=-0.47229, vg_early=-0.4577, off_max=2.6916e-06, off_min=-2.9725e-06, swing_run_mv=1265.6, vneg_time_us=23.4, iin_ua=1.0889, vg_drift_mv=-14.59, swing_off_mv=0.0056641, tran_cpu_s=62.72 |
| off | ff_high_rc | 62a1340 | 0 | off_current, met on the schematic: 0.1562827 uA (at most 5) at ff_high_rc temp=70 vsrc=0.3<br>off_gate, met on the schematic: -2.026643 V (at least -2.5, at most -0.6) at ff_high_rc temp=70 vsrc=0.3<br>off_current_slow_clock, met on the schematic: 0.1418546 uA (at most 5) at ff_high_rc temp=70 tphi=2e-06 vsrc=0.3 | ff_high_rc temp=70 vsrc=0.3: run_max=0.62335, run_min=-0.62346, phi_first=6.0023e-07, vg_low=8.2834e-07, isrc_avg=-1.5628e-07, vg_v=-2.0266, vg_early=-2.0265, off_max=4.0121e-06, off_min=-3.7182e-06, swing_run_mv=1246.8, vneg_time_us=0.22811, iin_ua=0.15628, vg_drift_mv=-0.147, swing_off_mv=0.0077302, tran_cpu_s=154.15<br>ff_high_rc temp=70 tphi=2e-06 vsrc=0.3: run_max=0.62335, run_min=-0.62346, phi_first=6.0023e-07, vg_low=5.6602e-06, isrc_avg=-1.4185e-07, vg_v=-0.98935, vg_early=-0.9463, off_max=3.8523e-06, off_min=-3.74e-06, swing_run_mv=1246.8, vneg_time_us=5.06, iin_ua=0.14185, vg_drift_mv=-43.048, swing_off_mv=0.0075923, tran_cpu_s=61.62 |
| clamp | ss_hot | 62a1340 | 0 | clamp_hold, met on the schematic: 0.2778057 nA (at most 10) at ss_hot | ss_hot: g_op_v=0.044382, i_hold=-2.7781e-10, g_v=0.044382, clamp_na=0.27781 |
| clamp | ff_cold | 62a1340 | 0 | clamp_hold, met on the schematic: 0.005535371 nA (at most 10) at ff_cold | ff_cold: g_op_v=0.0074362, i_hold=-5.5354e-12, g_v=0.0074362, clamp_na=0.0055354 |
| clamp | ff_low_supply | 62a1340 | 0 | clamp_hold, met on the schematic: 0.6595866 nA (at most 10) at ff_low_supply | ff_low_supply: g_op_v=0.024647, i_hold=-6.5959e-10, g_v=0.024647, clamp_na=0.65959 |
| clamp | ss_high_supply | 62a1340 | 0 | clamp_hold, met on the schematic: 0.003013006 nA (at most 10) at ss_high_supply | ss_high_supply: g_op_v=0.017889, i_hold=-3.013e-12, g_v=0.017889, clamp_na=0.003013 |
| clamp | ss_low_rc | 62a1340 | 0 | clamp_hold, met on the schematic: 0.003013006 nA (at most 10) at ss_low_rc | ss_low_rc: g_op_v=0.017889, i_hold=-3.013e-12, g_v=0.017889, clamp_na=0.003013 |
| clamp | ff_high_rc | 62a1340 | 0 | clamp_hold, met on the schematic: 0.6595866 nA (at most 10) at ff_high_rc | ff_high_rc: g_op_v=0.024647, i_hold=-6.5959e-10, g_v=0.024647, clamp_na=0.65959 |
| rail | ss_hot | 62a1340 | 0 | rail_limit, met on the schematic: 1.7523 V (at most 1.98) at ss_hot vsrc=0.3 | ss_hot vsrc=0.3: vaux_max_v=1.7523, vaux_end_v=1.6864, vaux_6us_v=1.6958, vaux_drift_mv=-9.4, tran_cpu_s=240.06 |
| rail | ff_cold | 62a1340 | 0 | rail_limit, met on the schematic: 1.639896 V (at most 1.98) at ff_cold vsrc=0.3 | ff_cold vsrc=0.3: vaux_max_v=1.6399, vaux_end_v=1.6392, vaux_6us_v=1.6381, vaux_drift_mv=1.049, tran_cpu_s=233.2 |
| rail | ff_low_supply | 62a1340 | 0 | rail_limit, met on the schematic: 1.674762 V (at most 1.98) at ff_low_supply vsrc=0.3 | ff_low_supply vsrc=0.3: vaux_max_v=1.6748, vaux_end_v=1.6556, vaux_6us_v=1.6577, vaux_drift_mv=-2.073, tran_cpu_s=242.54 |
| rail | ss_high_supply | 62a1340 | 0 | rail_limit, met on the schematic: 1.748742 V (at most 1.98) at ss_high_supply vsrc=0.3 | ss_high_supply vsrc=0.3: vaux_max_v=1.7487, vaux_end_v=1.7484, vaux_6us_v=1.7479, vaux_drift_mv=0.455, tran_cpu_s=238.91 |
| rail | ss_low_rc | 62a1340 | 0 | rail_limit, met on the schematic: 1.724687 V (at most 1.98) at ss_low_rc vsrc=0.3 | ss_low_rc vsrc=0.3: vaux_max_v=1.7247, vaux_end_v=1.7247, vaux_6us_v=1.7242, vaux_drift_mv=0.459, tran_cpu_s=246.72 |
| rail | ff_high_rc | 62a1340 | 0 | rail_limit, met on the schematic: 1.694281 V (at most 1.98) at ff_high_rc vsrc=0.3 | ff_high_rc vsrc=0.3: vaux_max_v=1.6943, vaux_end_v=1.6659, vaux_6us_v=1.6692, vaux_drift_mv=-3.233, tran_cpu_s=239.04 |

## Cases not expressed

- ss_cold already runs the logic supply at 1.62 V, so the slow corner crosses to 1.98 V instead.
- Rows that the configuration limits to tt (source_power, startup_80mv) are judged here too, against their tt limits.
- The sequencer is timed at its own slow and fast library corners by the flow, not here.
- The mismatch rows of pgood run their 20 samples at each crossed corner.
- The off rows pin 70 C and a 300 mV source, so at ff_cold, ss_high_supply and ss_low_rc they run at 70 C.
