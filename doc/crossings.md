# Crossing runs

Written by `make crossings` (tclsh scripts/crossings.tcl), a generated file. Each block's shortest bench is run once at the crossings of process, supply and temperature that the three sign-off corners leave out, with lna_core extracted from its drawing and the other blocks from their schematics. The supply crossing (bench supply) decides the trim at 1.75 V and 0.95 V, each reset threshold less its 50 mV tolerance, then runs the same code at 2.1 V and 1.26 V, at the lock's three corners and at the crossings. The rf bench with every wiring estimate of the drawn core doubled (bench sparam_doubled) runs at the lock's three corners, at -40, 27 and 85 C, and is judged on K from 1 to 120 GHz and S11 in band. The corners are defined in crossings/gurwave_crossings.toml. A row that is missed or a bench that did not run is listed as such.

The last of these runs ended at 2026-12-23 09:56 UTC.

| Corner | Devices | Passives | Temperature | Rails |
|---|---|---|---|---|
| slow_cold | ss, HBT wcs | wcs | -40 C | 1.9 V, 1.14 V |
| fast_hot_low | ff, HBT bcs | bcs | 85 C | 1.9 V, 1.14 V |
| slow_devices_fast_passives | ss, HBT wcs | bcs | -40 C | 1.9 V, 1.14 V |
| fast_devices_slow_passives | ff, HBT bcs | wcs | 85 C | 1.9 V, 1.14 V |
| tt, slow, fast | the lock's corners | | -40, 27 and 85 C | supply bench only |

| Bench | Corner | Verdict | Figures | Rows |
|---|---|---|---|---|
| sparam | slow_cold | met | code=37, dac_node_v=1.1095, rsense_rise_k=0.49833, q1_vce_v=0.6571, q1_vbc_v=0.24122, q1_ballast_v=0.20719, replica_ballast_v=0.20583, qc1_vce_v=1.0277, qc2_vce_v=1.0347, replica_cascode_vce_v=0.68739, cascode_bias_v=1.7795, s21_min_db=23.366, s11_max_db=-10.957, k_min=12.284, delta_max=0.97859, s21_centre_db=25.722 | s21, met on the schematic: 23.3656 dB (at least 10) at slow_cold temp=-40.0; s11, met on the schematic: -10.9573 dB (at most -8) at slow_cold temp=-40.0; s11_stretch, met on the schematic: -10.9573 dB (at most -10) at slow_cold temp=-40.0; stability_k, met on the schematic: 12.2839 (at least 1) at slow_cold temp=-40.0; stability_delta, met on the schematic: 0.978588 (at most 1) at slow_cold temp=-40.0 |
| sparam | fast_hot_low | met | code=39, dac_node_v=0.98351, rsense_rise_k=0.44986, q1_vce_v=0.66264, q1_vbc_v=0.10467, q1_ballast_v=0.21364, replica_ballast_v=0.21174, qc1_vce_v=1.0146, qc2_vce_v=1.0215, replica_cascode_vce_v=0.67508, cascode_bias_v=1.6631, s21_min_db=25.015, s11_max_db=-10.558, k_min=13.07, delta_max=0.97859, s21_centre_db=26.745 | s21, met on the schematic: 25.0147 dB (at least 10) at fast_hot_low temp=85.0; s11, met on the schematic: -10.5583 dB (at most -8) at fast_hot_low temp=85.0; s11_stretch, met on the schematic: -10.5583 dB (at most -10) at fast_hot_low temp=85.0; stability_k, met on the schematic: 13.0698 (at least 1) at fast_hot_low temp=85.0; stability_delta, met on the schematic: 0.978594 (at most 1) at fast_hot_low temp=85.0 |
| sparam | slow_devices_fast_passives | missed | code=40, dac_node_v=1.1276, rsense_rise_k=0.67797, q1_vce_v=0.64036, q1_vbc_v=0.26894, q1_ballast_v=0.21346, replica_ballast_v=0.21168, qc1_vce_v=1.0355, qc2_vce_v=1.0425, replica_cascode_vce_v=0.69893, cascode_bias_v=1.7827, s21_min_db=24.194, s11_max_db=-9.6093, k_min=14.3, delta_max=0.97859, s21_centre_db=26.172 | s21, met on the schematic: 24.1944 dB (at least 10) at slow_devices_fast_passives temp=-40.0; s11, met on the schematic: -9.60935 dB (at most -8) at slow_devices_fast_passives temp=-40.0; s11_stretch, missed on the schematic: -9.60935 dB (at most -10) at slow_devices_fast_passives temp=-40.0; stability_k, met on the schematic: 14.3004 (at least 1) at slow_devices_fast_passives temp=-40.0; stability_delta, met on the schematic: 0.978593 (at most 1) at slow_devices_fast_passives temp=-40.0 |
| sparam | fast_devices_slow_passives | met | code=36, dac_node_v=0.96581, rsense_rise_k=0.34286, q1_vce_v=0.67528, q1_vbc_v=0.08087, q1_ballast_v=0.2075, replica_ballast_v=0.20606, qc1_vce_v=1.0104, qc2_vce_v=1.0171, replica_cascode_vce_v=0.66665, cascode_bias_v=1.6569, s21_min_db=22.613, s11_max_db=-12.571, k_min=15.616, delta_max=0.97859, s21_centre_db=24.749 | s21, met on the schematic: 22.613 dB (at least 10) at fast_devices_slow_passives temp=85.0; s11, met on the schematic: -12.5711 dB (at most -8) at fast_devices_slow_passives temp=85.0; s11_stretch, met on the schematic: -12.5711 dB (at most -10) at fast_devices_slow_passives temp=85.0; stability_k, met on the schematic: 15.6157 (at least 1) at fast_devices_slow_passives temp=85.0; stability_delta, met on the schematic: 0.978588 (at most 1) at fast_devices_slow_passives temp=85.0 |
| noise | slow_cold | met | code=37, dac_node_v=1.1095, rsense_rise_k=0.49833, q1_vce_v=0.6571, q1_vbc_v=0.24122, q1_ballast_v=0.20719, replica_ballast_v=0.20583, qc1_vce_v=1.0277, qc2_vce_v=1.0347, replica_cascode_vce_v=0.68739, cascode_bias_v=1.7795, nf_max_db=5.0381 | nf, met on the schematic: 5.03812 dB (at most 7.5) at slow_cold temp=-40.0; nf_stretch, met on the schematic: 5.03812 dB (at most 6.5) at slow_cold temp=-40.0 |
| noise | fast_hot_low | met | code=39, dac_node_v=0.98351, rsense_rise_k=0.44986, q1_vce_v=0.66264, q1_vbc_v=0.10467, q1_ballast_v=0.21364, replica_ballast_v=0.21174, qc1_vce_v=1.0146, qc2_vce_v=1.0215, replica_cascode_vce_v=0.67508, cascode_bias_v=1.6631, nf_max_db=5.5189 | nf, met on the schematic: 5.51891 dB (at most 7.5) at fast_hot_low temp=85.0; nf_stretch, met on the schematic: 5.51891 dB (at most 6.5) at fast_hot_low temp=85.0 |
| noise | slow_devices_fast_passives | met | code=40, dac_node_v=1.1276, rsense_rise_k=0.67797, q1_vce_v=0.64036, q1_vbc_v=0.26894, q1_ballast_v=0.21346, replica_ballast_v=0.21168, qc1_vce_v=1.0355, qc2_vce_v=1.0425, replica_cascode_vce_v=0.69893, cascode_bias_v=1.7827, nf_max_db=4.779 | nf, met on the schematic: 4.77905 dB (at most 7.5) at slow_devices_fast_passives temp=-40.0; nf_stretch, met on the schematic: 4.77905 dB (at most 6.5) at slow_devices_fast_passives temp=-40.0 |
| noise | fast_devices_slow_passives | met | code=36, dac_node_v=0.96581, rsense_rise_k=0.34286, q1_vce_v=0.67528, q1_vbc_v=0.08087, q1_ballast_v=0.2075, replica_ballast_v=0.20606, qc1_vce_v=1.0104, qc2_vce_v=1.0171, replica_cascode_vce_v=0.66665, cascode_bias_v=1.6569, nf_max_db=6.0438 | nf, met on the schematic: 6.04377 dB (at most 7.5) at fast_devices_slow_passives temp=85.0; nf_stretch, met on the schematic: 6.04377 dB (at most 6.5) at fast_devices_slow_passives temp=85.0 |
| esd | slow_cold | met | code=37, dac_node_v=1.1095, rsense_rise_k=0.49833, q1_vce_v=0.6571, q1_vbc_v=0.24122, q1_ballast_v=0.20719, replica_ballast_v=0.20583, qc1_vce_v=1.0277, qc2_vce_v=1.0347, replica_cascode_vce_v=0.68739, cascode_bias_v=1.7795, transfer_max_db=-27.165, pad_voltage_max_db=-13.166 | esd_transfer, met on the schematic: -27.165 dB (at most -15) at slow_cold temp=-40.0; pad_shunt, met on the schematic: -13.1656 dB (at most -10) at slow_cold temp=-40.0 |
| esd | fast_hot_low | met | code=39, dac_node_v=0.98351, rsense_rise_k=0.44986, q1_vce_v=0.66264, q1_vbc_v=0.10467, q1_ballast_v=0.21364, replica_ballast_v=0.21174, qc1_vce_v=1.0146, qc2_vce_v=1.0215, replica_cascode_vce_v=0.67508, cascode_bias_v=1.6631, transfer_max_db=-27.201, pad_voltage_max_db=-13.359 | esd_transfer, met on the schematic: -27.2014 dB (at most -15) at fast_hot_low temp=85.0; pad_shunt, met on the schematic: -13.3591 dB (at most -10) at fast_hot_low temp=85.0 |
| esd | slow_devices_fast_passives | met | code=40, dac_node_v=1.1276, rsense_rise_k=0.67797, q1_vce_v=0.64036, q1_vbc_v=0.26894, q1_ballast_v=0.21346, replica_ballast_v=0.21168, qc1_vce_v=1.0355, qc2_vce_v=1.0425, replica_cascode_vce_v=0.69893, cascode_bias_v=1.7827, transfer_max_db=-27.257, pad_voltage_max_db=-13.359 | esd_transfer, met on the schematic: -27.2573 dB (at most -15) at slow_devices_fast_passives temp=-40.0; pad_shunt, met on the schematic: -13.3594 dB (at most -10) at slow_devices_fast_passives temp=-40.0 |
| esd | fast_devices_slow_passives | met | code=36, dac_node_v=0.96581, rsense_rise_k=0.34286, q1_vce_v=0.67528, q1_vbc_v=0.08087, q1_ballast_v=0.2075, replica_ballast_v=0.20606, qc1_vce_v=1.0104, qc2_vce_v=1.0171, replica_cascode_vce_v=0.66665, cascode_bias_v=1.6569, transfer_max_db=-27.143, pad_voltage_max_db=-13.165 | esd_transfer, met on the schematic: -27.1428 dB (at most -15) at fast_devices_slow_passives temp=85.0; pad_shunt, met on the schematic: -13.1652 dB (at most -10) at fast_devices_slow_passives temp=85.0 |
| refloop | slow_cold | met | dc_gain_db=46.03, unity_hz=1.2441e+07, mirror_dc_gain_db=63.366, mirror_unity_hz=1.2975e+07, phase_margin_deg=64.182, mirror_margin_deg=87.274 | reference_loop, met on the schematic: 64.1817 deg (at least 45) at slow_cold temp=-40.0; mirror_loop, met on the schematic: 87.2736 deg (at least 45) at slow_cold temp=-40.0 |
| refloop | fast_hot_low | met | dc_gain_db=42.872, unity_hz=1.8505e+07, mirror_dc_gain_db=61.411, mirror_unity_hz=9.9188e+06, phase_margin_deg=58.85, mirror_margin_deg=88.511 | reference_loop, met on the schematic: 58.8503 deg (at least 45) at fast_hot_low temp=85.0; mirror_loop, met on the schematic: 88.5107 deg (at least 45) at fast_hot_low temp=85.0 |
| refloop | slow_devices_fast_passives | met | dc_gain_db=41.463, unity_hz=1.852e+07, mirror_dc_gain_db=59.295, mirror_unity_hz=1.5625e+07, phase_margin_deg=60.078, mirror_margin_deg=87.75 | reference_loop, met on the schematic: 60.0781 deg (at least 45) at slow_devices_fast_passives temp=-40.0; mirror_loop, met on the schematic: 87.7504 deg (at least 45) at slow_devices_fast_passives temp=-40.0 |
| refloop | fast_devices_slow_passives | met | dc_gain_db=45.738, unity_hz=1.2584e+07, mirror_dc_gain_db=65.022, mirror_unity_hz=8.1184e+06, phase_margin_deg=63.253, mirror_margin_deg=88.349 | reference_loop, met on the schematic: 63.2526 deg (at least 45) at fast_devices_slow_passives temp=85.0; mirror_loop, met on the schematic: 88.3492 deg (at least 45) at fast_devices_slow_passives temp=85.0 |
| por | slow_cold | met | vcc_release_fast_v=1.9, vddl_release_fast_v=1.14, vcc_release_slow_v=1.8156, vddl_release_slow_v=1.0096, vref_release_v=1.092 | startup_fast_vcc, met on the schematic: 1.9 V (at least 1.7) at slow_cold temp=-40.0; startup_fast_vddl, met on the schematic: 1.14 V (at least 0.9) at slow_cold temp=-40.0; startup_slow_vcc, met on the schematic: 1.81564 V (at least 1.7) at slow_cold temp=-40.0; startup_slow_vddl, met on the schematic: 1.00963 V (at least 0.9) at slow_cold temp=-40.0; startup_vref, met on the schematic: 1.09198 V (at least 1) at slow_cold temp=-40.0 |
| por | fast_hot_low | met | vcc_release_fast_v=1.9, vddl_release_fast_v=1.14, vcc_release_slow_v=1.8032, vddl_release_slow_v=1.0029, vref_release_v=1.0844 | startup_fast_vcc, met on the schematic: 1.9 V (at least 1.7) at fast_hot_low temp=85.0; startup_fast_vddl, met on the schematic: 1.13999 V (at least 0.9) at fast_hot_low temp=85.0; startup_slow_vcc, met on the schematic: 1.80318 V (at least 1.7) at fast_hot_low temp=85.0; startup_slow_vddl, met on the schematic: 1.0029 V (at least 0.9) at fast_hot_low temp=85.0; startup_vref, met on the schematic: 1.0844 V (at least 1) at fast_hot_low temp=85.0 |
| por | slow_devices_fast_passives | met | vcc_release_fast_v=1.9, vddl_release_fast_v=1.14, vcc_release_slow_v=1.8213, vddl_release_slow_v=1.0136, vref_release_v=1.0952 | startup_fast_vcc, met on the schematic: 1.9 V (at least 1.7) at slow_devices_fast_passives temp=-40.0; startup_fast_vddl, met on the schematic: 1.14 V (at least 0.9) at slow_devices_fast_passives temp=-40.0; startup_slow_vcc, met on the schematic: 1.82125 V (at least 1.7) at slow_devices_fast_passives temp=-40.0; startup_slow_vddl, met on the schematic: 1.01364 V (at least 0.9) at slow_devices_fast_passives temp=-40.0; startup_vref, met on the schematic: 1.09516 V (at least 1) at slow_devices_fast_passives temp=-40.0 |
| por | fast_devices_slow_passives | met | vcc_release_fast_v=1.9, vddl_release_fast_v=1.14, vcc_release_slow_v=1.7939, vddl_release_slow_v=0.99844, vref_release_v=1.0791 | startup_fast_vcc, met on the schematic: 1.9 V (at least 1.7) at fast_devices_slow_passives temp=85.0; startup_fast_vddl, met on the schematic: 1.13999 V (at least 0.9) at fast_devices_slow_passives temp=85.0; startup_slow_vcc, met on the schematic: 1.79391 V (at least 1.7) at fast_devices_slow_passives temp=85.0; startup_slow_vddl, met on the schematic: 0.998442 V (at least 0.9) at fast_devices_slow_passives temp=85.0; startup_vref, met on the schematic: 1.07905 V (at least 1) at fast_devices_slow_passives temp=85.0 |
| cal | slow_cold | met | code_dc=37, transient_retries=0, calib_cycles=81.023, ic_error_pct=1.1981, ic1_ma=4.449, target_ma=4.3964, settle_ns=18.347, rep_c_min_v=1.5535, replica_vce_v=0.68846, code=38, rsense_rise_k=0.51401, code_distance_lsb=1, search_vcc_peak_ma=19.728, vcc_ma=13.129, vref_load_ma=0.36392; code_dc=38, transient_retries=0, calib_cycles=80.708, ic_error_pct=0.98504, ic1_ma=4.4397, target_ma=4.3964, settle_ns=18.551, rep_c_min_v=1.4746, replica_vce_v=0.66077, code=38, rsense_rise_k=0.51182, code_distance_lsb=0, search_vcc_peak_ma=19.661, vcc_ma=13.06, vref_load_ma=0.36392 | bias_error, met on the schematic: 1.19813 % (at most 5) at slow_cold temp=-40.0; calib_time, met on the schematic: 81.0231 cycles (at most 100) at slow_cold temp=-40.0; bias_error_low_rails, met on the schematic: 0.985037 % (at most 5) at slow_cold temp=-40.0 vdd=1.82 vddl=1.02; trim_agreement, met on the schematic: 1 LSB (at most 1) at slow_cold temp=-40.0; replica_cascode_headroom, met on the schematic: 0.688461 V (at least 0.6) at slow_cold temp=-40.0; rep_c_floor, met on the schematic: 1.55346 V (at least 0.9) at slow_cold temp=-40.0 |
| cal | fast_hot_low | met | code_dc=39, transient_retries=0, calib_cycles=81.049, ic_error_pct=1.1089, ic1_ma=3.9502, target_ma=3.9068, settle_ns=3.2901, rep_c_min_v=1.5537, replica_vce_v=0.67414, code=39, rsense_rise_k=0.44829, code_distance_lsb=0, search_vcc_peak_ma=17.432, vcc_ma=11.826, vref_load_ma=0.33298; code_dc=39, transient_retries=0, calib_cycles=80.668, ic_error_pct=0.915, ic1_ma=3.9426, target_ma=3.9068, settle_ns=2.6376, rep_c_min_v=1.4747, replica_vce_v=0.64466, code=39, rsense_rise_k=0.44625, code_distance_lsb=0, search_vcc_peak_ma=17.357, vcc_ma=11.764, vref_load_ma=0.33298 | bias_error, met on the schematic: 1.10891 % (at most 5) at fast_hot_low temp=85.0; calib_time, met on the schematic: 81.0495 cycles (at most 100) at fast_hot_low temp=85.0; bias_error_low_rails, met on the schematic: 0.915004 % (at most 5) at fast_hot_low temp=85.0 vdd=1.82 vddl=1.02; trim_agreement, met on the schematic: 0 LSB (at most 1) at fast_hot_low temp=85.0; replica_cascode_headroom, met on the schematic: 0.67414 V (at least 0.6) at fast_hot_low temp=85.0; rep_c_floor, met on the schematic: 1.55366 V (at least 0.9) at fast_hot_low temp=85.0 |
| cal | slow_devices_fast_passives | met | code_dc=40, transient_retries=0, calib_cycles=80.86, ic_error_pct=1.2004, ic1_ma=5.8753, target_ma=5.8056, settle_ns=8.1929, rep_c_min_v=1.5553, replica_vce_v=0.69973, code=40, rsense_rise_k=0.68057, code_distance_lsb=0, search_vcc_peak_ma=25.456, vcc_ma=17.221, vref_load_ma=0.47825; code_dc=40, transient_retries=0, calib_cycles=80.939, ic_error_pct=0.9151, ic1_ma=5.8588, target_ma=5.8056, settle_ns=7.7902, rep_c_min_v=1.4766, replica_vce_v=0.67248, code=40, rsense_rise_k=0.67583, code_distance_lsb=0, search_vcc_peak_ma=25.338, vcc_ma=17.118, vref_load_ma=0.47825 | bias_error, met on the schematic: 1.2004 % (at most 5) at slow_devices_fast_passives temp=-40.0; calib_time, met on the schematic: 80.8597 cycles (at most 100) at slow_devices_fast_passives temp=-40.0; bias_error_low_rails, met on the schematic: 0.9151 % (at most 5) at slow_devices_fast_passives temp=-40.0 vdd=1.82 vddl=1.02; trim_agreement, met on the schematic: 0 LSB (at most 1) at slow_devices_fast_passives temp=-40.0; replica_cascode_headroom, met on the schematic: 0.699729 V (at least 0.6) at slow_devices_fast_passives temp=-40.0; rep_c_floor, met on the schematic: 1.55532 V (at least 0.9) at slow_devices_fast_passives temp=-40.0 |
| cal | fast_devices_slow_passives | met | code_dc=36, transient_retries=0, calib_cycles=80.494, ic_error_pct=0.36391, ic1_ma=2.9684, target_ma=2.9576, settle_ns=26.432, rep_c_min_v=1.5519, replica_vce_v=0.66715, code=36, rsense_rise_k=0.3441, code_distance_lsb=0, search_vcc_peak_ma=13.506, vcc_ma=8.9241, vref_load_ma=0.25396; code_dc=37, transient_retries=1, calib_cycles=80.259, ic_error_pct=0.20908, ic1_ma=2.9638, target_ma=2.9576, settle_ns=27.037, rep_c_min_v=1.4729, replica_vce_v=0.63754, code=36, rsense_rise_k=0.34308, code_distance_lsb=1, search_vcc_peak_ma=13.452, vcc_ma=8.8807, vref_load_ma=0.25396 | bias_error, met on the schematic: 0.363912 % (at most 5) at fast_devices_slow_passives temp=85.0; calib_time, met on the schematic: 80.4937 cycles (at most 100) at fast_devices_slow_passives temp=85.0; bias_error_low_rails, met on the schematic: 0.209078 % (at most 5) at fast_devices_slow_passives temp=85.0 vdd=1.82 vddl=1.02; trim_agreement, met on the schematic: 0 LSB (at most 1) at fast_devices_slow_passives temp=85.0; replica_cascode_headroom, met on the schematic: 0.667151 V (at least 0.6) at fast_devices_slow_passives temp=85.0; rep_c_floor, met on the schematic: 1.55192 V (at least 0.9) at fast_devices_slow_passives temp=85.0 |
| coupler | slow_cold | met | insertion_loss_db=2.0578, rejection_db=-12.166 | coupler_loss, met: 2.05778 dB (at most 2.3) at slow_cold temp=-40.0; coupler_rejection, met: -12.1665 dB (at most -12) at slow_cold temp=-40.0 |
| coupler | fast_hot_low | met | insertion_loss_db=1.8266, rejection_db=-12.221 | coupler_loss, met: 1.82662 dB (at most 2.3) at fast_hot_low temp=85.0; coupler_rejection, met: -12.2207 dB (at most -12) at fast_hot_low temp=85.0 |
| coupler | slow_devices_fast_passives | met | insertion_loss_db=1.8263, rejection_db=-12.221 | coupler_loss, met: 1.82631 dB (at most 2.3) at slow_devices_fast_passives temp=-40.0; coupler_rejection, met: -12.2208 dB (at most -12) at slow_devices_fast_passives temp=-40.0 |
| coupler | fast_devices_slow_passives | met | insertion_loss_db=2.0584, rejection_db=-12.166 | coupler_loss, met: 2.0584 dB (at most 2.3) at fast_devices_slow_passives temp=85.0; coupler_rejection, met: -12.1664 dB (at most -12) at fast_devices_slow_passives temp=85.0 |
| supply | slow_cold | met | code=38, ic1_trim_ma=4.4261, ic1_run_ma=4.4668, supply_shift_pct=0.9175 | supply_crossing, met on the schematic: 0.917502 % (at most 1) at slow_cold temp=-40.0 |
| supply | fast_hot_low | met | code=39, ic1_trim_ma=3.9364, ic1_run_ma=3.9662, supply_shift_pct=0.75704 | supply_crossing, met on the schematic: 0.757045 % (at most 1) at fast_hot_low temp=85.0 |
| supply | slow_devices_fast_passives | missed | code=41, ic1_trim_ma=5.8775, ic1_run_ma=5.9541, supply_shift_pct=1.3043 | supply_crossing, missed on the schematic: 1.3043 % (at most 1) at slow_devices_fast_passives temp=-40.0 |
| supply | fast_devices_slow_passives | met | code=37, ic1_trim_ma=2.9852, ic1_run_ma=3.0047, supply_shift_pct=0.65389 | supply_crossing, met on the schematic: 0.653888 % (at most 1) at fast_devices_slow_passives temp=85.0 |
| supply | tt | met | code=37, ic1_trim_ma=5.0363, ic1_run_ma=5.0822, supply_shift_pct=0.91258; code=39, ic1_trim_ma=4.0093, ic1_run_ma=4.0415, supply_shift_pct=0.80113; code=40, ic1_trim_ma=3.3871, ic1_run_ma=3.4125, supply_shift_pct=0.74842 | supply_crossing, met on the schematic: 0.912578 % (at most 1) at tt temp=-40; 3 values from 0.74842 to 0.91258 |
| supply | slow | met | code=38, ic1_trim_ma=4.4261, ic1_run_ma=4.4668, supply_shift_pct=0.9175; code=41, ic1_trim_ma=3.5216, ic1_run_ma=3.5509, supply_shift_pct=0.83087; code=43, ic1_trim_ma=2.9792, ic1_run_ma=3.0028, supply_shift_pct=0.7925 | supply_crossing, met on the schematic: 0.917502 % (at most 1) at slow temp=-40; 3 values from 0.7925 to 0.9175 |
| supply | fast | met | code=37, ic1_trim_ma=5.8478, ic1_run_ma=5.9036, supply_shift_pct=0.95438; code=38, ic1_trim_ma=4.6392, ic1_run_ma=4.6773, supply_shift_pct=0.82148; code=39, ic1_trim_ma=3.9364, ic1_run_ma=3.9662, supply_shift_pct=0.75704 | supply_crossing, met on the schematic: 0.954383 % (at most 1) at fast temp=-40; 3 values from 0.75704 to 0.95438 |
| sparam_doubled | tt | met | code=36, dac_node_v=1.1049, rsense_rise_k=0.5797, q1_vce_v=0.72339, q1_vbc_v=0.16967, q1_ballast_v=0.20932, replica_ballast_v=0.20775, qc1_vce_v=1.0581, qc2_vce_v=1.0655, replica_cascode_vce_v=0.71732, cascode_bias_v=1.8418, s21_min_db=28.079, s11_max_db=-10.62, k_min=5.4984, delta_max=0.97859, s21_centre_db=30.812; code=38, dac_node_v=1.043, rsense_rise_k=0.46152, q1_vce_v=0.72187, q1_vbc_v=0.10758, q1_ballast_v=0.20997, replica_ballast_v=0.20836, qc1_vce_v=1.0598, qc2_vce_v=1.0667, replica_cascode_vce_v=0.71812, cascode_bias_v=1.7792, s21_min_db=23.182, s11_max_db=-10.613, k_min=9.7095, delta_max=0.97859, s21_centre_db=25.573; code=40, dac_node_v=0.98641, rsense_rise_k=0.39524, q1_vce_v=0.71965, q1_vbc_v=0.051131, q1_ballast_v=0.2114, replica_ballast_v=0.20977, qc1_vce_v=1.0611, qc2_vce_v=1.0676, replica_cascode_vce_v=0.71904, cascode_bias_v=1.7218, s21_min_db=18.862, s11_max_db=-10.659, k_min=17.211, delta_max=0.97859, s21_centre_db=20.986 | doubled_wiring_k, met on the schematic: 5.49837 (at least 1) at tt temp=-40; 3 values from 5.4984 to 17.211; doubled_wiring_s11, met on the schematic: -10.6133 dB (at most -8) at tt temp=27; 3 values from -10.659 to -10.613 |
| sparam_doubled | slow | met | code=37, dac_node_v=1.1095, rsense_rise_k=0.49833, q1_vce_v=0.6571, q1_vbc_v=0.24122, q1_ballast_v=0.20719, replica_ballast_v=0.20583, qc1_vce_v=1.0277, qc2_vce_v=1.0347, replica_cascode_vce_v=0.68739, cascode_bias_v=1.7795, s21_min_db=22.699, s11_max_db=-10.54, k_min=8.1157, delta_max=0.97859, s21_centre_db=25.228; code=40, dac_node_v=1.0489, rsense_rise_k=0.40364, q1_vce_v=0.65389, q1_vbc_v=0.18134, q1_ballast_v=0.20794, replica_ballast_v=0.20654, qc1_vce_v=1.0309, qc2_vce_v=1.0373, replica_cascode_vce_v=0.68961, cascode_bias_v=1.7157, s21_min_db=17.646, s11_max_db=-10.504, k_min=16.57, delta_max=0.97859, s21_centre_db=19.773; code=43, dac_node_v=0.99386, rsense_rise_k=0.34062, q1_vce_v=0.64927, q1_vbc_v=0.12798, q1_ballast_v=0.20975, replica_ballast_v=0.20833, qc1_vce_v=1.0341, qc2_vce_v=1.0399, replica_cascode_vce_v=0.69237, cascode_bias_v=1.6569, s21_min_db=13.08, s11_max_db=-10.574, k_min=31.745, delta_max=0.97859, s21_centre_db=14.969 | doubled_wiring_k, met on the schematic: 8.11567 (at least 1) at slow temp=-40; 3 values from 8.1157 to 31.745; doubled_wiring_s11, met on the schematic: -10.5037 dB (at most -8) at slow temp=27; 3 values from -10.574 to -10.504 |
| sparam_doubled | fast | met | code=36, dac_node_v=1.1032, rsense_rise_k=0.67658, q1_vce_v=0.78619, q1_vbc_v=0.10292, q1_ballast_v=0.21244, replica_ballast_v=0.2106, qc1_vce_v=1.0906, qc2_vce_v=1.0983, replica_cascode_vce_v=0.74994, cascode_bias_v=1.9028, s21_min_db=33.822, s11_max_db=-10.706, k_min=1.8021, delta_max=0.97859, s21_centre_db=35.422; code=37, dac_node_v=1.04, rsense_rise_k=0.52511, q1_vce_v=0.78629, q1_vbc_v=0.039298, q1_ballast_v=0.21216, replica_ballast_v=0.21028, qc1_vce_v=1.0918, qc2_vce_v=1.0991, replica_cascode_vce_v=0.75035, cascode_bias_v=1.8413, s21_min_db=29.133, s11_max_db=-10.537, k_min=4.8149, delta_max=0.97859, s21_centre_db=31.191; code=38, dac_node_v=0.98173, rsense_rise_k=0.45367, q1_vce_v=0.78629, q1_vbc_v=-0.019627, q1_ballast_v=0.21252, replica_ballast_v=0.21063, qc1_vce_v=1.0921, qc2_vce_v=1.099, replica_cascode_vce_v=0.7504, cascode_bias_v=1.7849, s21_min_db=24.997, s11_max_db=-10.484, k_min=9.8942, delta_max=0.97859, s21_centre_db=27.116 | doubled_wiring_k, met on the schematic: 1.80213 (at least 1) at fast temp=-40; 3 values from 1.8021 to 9.8942; doubled_wiring_s11, met on the schematic: -10.4842 dB (at most -8) at fast temp=85; 3 values from -10.706 to -10.484 |

2 of 38 runs missed a row or did not run.
