# Crossing runs

Written by `make crossings` (tclsh scripts/crossings.tcl), a generated file. Each block's shortest bench is run once at the crossings of process, supply and temperature that the three sign-off corners leave out, with lna_core extracted from its drawing and the other blocks from their schematics. The supply crossing (bench supply) decides the trim at 1.75 V and 0.95 V, each reset threshold less its 50 mV tolerance, then runs the same code at 2.1 V and 1.26 V, at the lock's three corners and at the crossings. The corners are defined in crossings/gurwave_crossings.toml. A row that is missed or a bench that did not run is listed as such.

The last of these runs ended at 2026-12-23 02:52 UTC.

| Corner | Devices | Passives | Temperature | Rails |
|---|---|---|---|---|
| slow_cold | ss, HBT wcs | wcs | -40 C | 1.9 V, 1.14 V |
| fast_hot_low | ff, HBT bcs | bcs | 85 C | 1.9 V, 1.14 V |
| slow_devices_fast_passives | ss, HBT wcs | bcs | -40 C | 1.9 V, 1.14 V |
| fast_devices_slow_passives | ff, HBT bcs | wcs | 85 C | 1.9 V, 1.14 V |
| tt, slow, fast | the lock's corners | | -40, 27 and 85 C | supply bench only |

| Bench | Corner | Verdict | Figures | Rows |
|---|---|---|---|---|
| sparam | slow_cold | met | code=37, dac_node_v=1.1101, q1_vce_v=0.6605, q1_vbc_v=0.23789, q1_ballast_v=0.2077, replica_ballast_v=0.20769, qc1_vce_v=1.0273, qc2_vce_v=1.0345, replica_cascode_vce_v=0.68645, cascode_bias_v=1.7795, s21_min_db=22.494, s11_max_db=-15.439, k_min=8.4842, delta_max=0.97859, s21_centre_db=24.48 | s21, met on the schematic: 22.4936 dB (at least 10) at slow_cold temp=-40.0; s11, met on the schematic: -15.4392 dB (at most -8) at slow_cold temp=-40.0; s11_stretch, met on the schematic: -15.4392 dB (at most -10) at slow_cold temp=-40.0; stability_k, met on the schematic: 8.48422 (at least 1) at slow_cold temp=-40.0; stability_delta, met on the schematic: 0.978588 (at most 1) at slow_cold temp=-40.0 |
| sparam | fast_hot_low | met | code=38, dac_node_v=0.98038, q1_vce_v=0.67122, q1_vbc_v=0.095589, q1_ballast_v=0.2111, replica_ballast_v=0.2111, qc1_vce_v=1.0136, qc2_vce_v=1.0206, replica_cascode_vce_v=0.67555, cascode_bias_v=1.6632, s21_min_db=24.227, s11_max_db=-15.882, k_min=7.0507, delta_max=0.97859, s21_centre_db=25.351 | s21, met on the schematic: 24.2269 dB (at least 10) at fast_hot_low temp=85.0; s11, met on the schematic: -15.8818 dB (at most -8) at fast_hot_low temp=85.0; s11_stretch, met on the schematic: -15.8818 dB (at most -10) at fast_hot_low temp=85.0; stability_k, met on the schematic: 7.05068 (at least 1) at fast_hot_low temp=85.0; stability_delta, met on the schematic: 0.978594 (at most 1) at fast_hot_low temp=85.0 |
| sparam | slow_devices_fast_passives | met | code=39, dac_node_v=1.1244, q1_vce_v=0.64887, q1_vbc_v=0.25991, q1_ballast_v=0.21091, replica_ballast_v=0.2109, qc1_vce_v=1.0343, qc2_vce_v=1.0414, replica_cascode_vce_v=0.69919, cascode_bias_v=1.7828, s21_min_db=22.979, s11_max_db=-14.252, k_min=5.8319, delta_max=0.97859, s21_centre_db=24.865 | s21, met on the schematic: 22.9788 dB (at least 10) at slow_devices_fast_passives temp=-40.0; s11, met on the schematic: -14.2523 dB (at most -8) at slow_devices_fast_passives temp=-40.0; s11_stretch, met on the schematic: -14.2523 dB (at most -10) at slow_devices_fast_passives temp=-40.0; stability_k, met on the schematic: 5.83195 (at least 1) at slow_devices_fast_passives temp=-40.0; stability_delta, met on the schematic: 0.978593 (at most 1) at slow_devices_fast_passives temp=-40.0 |
| sparam | fast_devices_slow_passives | met | code=36, dac_node_v=0.9664, q1_vce_v=0.67879, q1_vbc_v=0.077447, q1_ballast_v=0.20804, replica_ballast_v=0.20804, qc1_vce_v=1.0101, qc2_vce_v=1.017, replica_cascode_vce_v=0.66581, cascode_bias_v=1.6568, s21_min_db=22.691, s11_max_db=-17.51, k_min=12.329, delta_max=0.97859, s21_centre_db=23.85 | s21, met on the schematic: 22.691 dB (at least 10) at fast_devices_slow_passives temp=85.0; s11, met on the schematic: -17.5101 dB (at most -8) at fast_devices_slow_passives temp=85.0; s11_stretch, met on the schematic: -17.5101 dB (at most -10) at fast_devices_slow_passives temp=85.0; stability_k, met on the schematic: 12.3292 (at least 1) at fast_devices_slow_passives temp=85.0; stability_delta, met on the schematic: 0.978588 (at most 1) at fast_devices_slow_passives temp=85.0 |
| noise | slow_cold | met | code=37, dac_node_v=1.1101, q1_vce_v=0.6605, q1_vbc_v=0.23789, q1_ballast_v=0.2077, replica_ballast_v=0.20769, qc1_vce_v=1.0273, qc2_vce_v=1.0345, replica_cascode_vce_v=0.68645, cascode_bias_v=1.7795, nf_max_db=4.9934 | nf, met on the schematic: 4.99341 dB (at most 7.5) at slow_cold temp=-40.0; nf_stretch, met on the schematic: 4.99341 dB (at most 6.5) at slow_cold temp=-40.0 |
| noise | fast_hot_low | met | code=38, dac_node_v=0.98038, q1_vce_v=0.67122, q1_vbc_v=0.095589, q1_ballast_v=0.2111, replica_ballast_v=0.2111, qc1_vce_v=1.0136, qc2_vce_v=1.0206, replica_cascode_vce_v=0.67555, cascode_bias_v=1.6632, nf_max_db=5.4184 | nf, met on the schematic: 5.41843 dB (at most 7.5) at fast_hot_low temp=85.0; nf_stretch, met on the schematic: 5.41843 dB (at most 6.5) at fast_hot_low temp=85.0 |
| noise | slow_devices_fast_passives | met | code=39, dac_node_v=1.1244, q1_vce_v=0.64887, q1_vbc_v=0.25991, q1_ballast_v=0.21091, replica_ballast_v=0.2109, qc1_vce_v=1.0343, qc2_vce_v=1.0414, replica_cascode_vce_v=0.69919, cascode_bias_v=1.7828, nf_max_db=4.7612 | nf, met on the schematic: 4.76123 dB (at most 7.5) at slow_devices_fast_passives temp=-40.0; nf_stretch, met on the schematic: 4.76123 dB (at most 6.5) at slow_devices_fast_passives temp=-40.0 |
| noise | fast_devices_slow_passives | met | code=36, dac_node_v=0.9664, q1_vce_v=0.67879, q1_vbc_v=0.077447, q1_ballast_v=0.20804, replica_ballast_v=0.20804, qc1_vce_v=1.0101, qc2_vce_v=1.017, replica_cascode_vce_v=0.66581, cascode_bias_v=1.6568, nf_max_db=5.8856 | nf, met on the schematic: 5.88555 dB (at most 7.5) at fast_devices_slow_passives temp=85.0; nf_stretch, met on the schematic: 5.88555 dB (at most 6.5) at fast_devices_slow_passives temp=85.0 |
| esd | slow_cold | met | code=37, dac_node_v=1.1101, q1_vce_v=0.6605, q1_vbc_v=0.23789, q1_ballast_v=0.2077, replica_ballast_v=0.20769, qc1_vce_v=1.0273, qc2_vce_v=1.0345, replica_cascode_vce_v=0.68645, cascode_bias_v=1.7795, transfer_max_db=-27.18, pad_voltage_max_db=-13.166 | esd_transfer, met on the schematic: -27.1801 dB (at most -15) at slow_cold temp=-40.0; pad_shunt, met on the schematic: -13.1656 dB (at most -10) at slow_cold temp=-40.0 |
| esd | fast_hot_low | met | code=38, dac_node_v=0.98038, q1_vce_v=0.67122, q1_vbc_v=0.095589, q1_ballast_v=0.2111, replica_ballast_v=0.2111, qc1_vce_v=1.0136, qc2_vce_v=1.0206, replica_cascode_vce_v=0.67555, cascode_bias_v=1.6632, transfer_max_db=-27.216, pad_voltage_max_db=-13.359 | esd_transfer, met on the schematic: -27.2157 dB (at most -15) at fast_hot_low temp=85.0; pad_shunt, met on the schematic: -13.3591 dB (at most -10) at fast_hot_low temp=85.0 |
| esd | slow_devices_fast_passives | met | code=39, dac_node_v=1.1244, q1_vce_v=0.64887, q1_vbc_v=0.25991, q1_ballast_v=0.21091, replica_ballast_v=0.2109, qc1_vce_v=1.0343, qc2_vce_v=1.0414, replica_cascode_vce_v=0.69919, cascode_bias_v=1.7828, transfer_max_db=-27.27, pad_voltage_max_db=-13.359 | esd_transfer, met on the schematic: -27.2701 dB (at most -15) at slow_devices_fast_passives temp=-40.0; pad_shunt, met on the schematic: -13.3594 dB (at most -10) at slow_devices_fast_passives temp=-40.0 |
| esd | fast_devices_slow_passives | met | code=36, dac_node_v=0.9664, q1_vce_v=0.67879, q1_vbc_v=0.077447, q1_ballast_v=0.20804, replica_ballast_v=0.20804, qc1_vce_v=1.0101, qc2_vce_v=1.017, replica_cascode_vce_v=0.66581, cascode_bias_v=1.6568, transfer_max_db=-27.16, pad_voltage_max_db=-13.165 | esd_transfer, met on the schematic: -27.1601 dB (at most -15) at fast_devices_slow_passives temp=85.0; pad_shunt, met on the schematic: -13.1652 dB (at most -10) at fast_devices_slow_passives temp=85.0 |
| refloop | slow_cold | met | dc_gain_db=46.024, unity_hz=1.2444e+07, mirror_dc_gain_db=63.323, mirror_unity_hz=1.2985e+07, phase_margin_deg=64.612, mirror_margin_deg=87.293 | reference_loop, met on the schematic: 64.612 deg (at least 45) at slow_cold temp=-40.0; mirror_loop, met on the schematic: 87.2928 deg (at least 45) at slow_cold temp=-40.0 |
| refloop | fast_hot_low | met | dc_gain_db=42.88, unity_hz=1.8531e+07, mirror_dc_gain_db=61.262, mirror_unity_hz=9.878e+06, phase_margin_deg=59.677, mirror_margin_deg=88.558 | reference_loop, met on the schematic: 59.677 deg (at least 45) at fast_hot_low temp=85.0; mirror_loop, met on the schematic: 88.5578 deg (at least 45) at fast_hot_low temp=85.0 |
| refloop | slow_devices_fast_passives | met | dc_gain_db=41.48, unity_hz=1.8536e+07, mirror_dc_gain_db=59.132, mirror_unity_hz=1.5558e+07, phase_margin_deg=60.607, mirror_margin_deg=87.803 | reference_loop, met on the schematic: 60.6071 deg (at least 45) at slow_devices_fast_passives temp=-40.0; mirror_loop, met on the schematic: 87.8027 deg (at least 45) at slow_devices_fast_passives temp=-40.0 |
| refloop | fast_devices_slow_passives | met | dc_gain_db=45.736, unity_hz=1.2595e+07, mirror_dc_gain_db=64.988, mirror_unity_hz=8.1271e+06, phase_margin_deg=63.944, mirror_margin_deg=88.356 | reference_loop, met on the schematic: 63.9436 deg (at least 45) at fast_devices_slow_passives temp=85.0; mirror_loop, met on the schematic: 88.3557 deg (at least 45) at fast_devices_slow_passives temp=85.0 |
| por | slow_cold | met | vcc_release_fast_v=1.9, vddl_release_fast_v=1.14, vcc_release_slow_v=1.8156, vddl_release_slow_v=1.0096, vref_release_v=1.092 | startup_fast_vcc, met on the schematic: 1.9 V (at least 1.7) at slow_cold temp=-40.0; startup_fast_vddl, met on the schematic: 1.14 V (at least 0.9) at slow_cold temp=-40.0; startup_slow_vcc, met on the schematic: 1.81564 V (at least 1.7) at slow_cold temp=-40.0; startup_slow_vddl, met on the schematic: 1.00963 V (at least 0.9) at slow_cold temp=-40.0; startup_vref, met on the schematic: 1.09198 V (at least 1) at slow_cold temp=-40.0 |
| por | fast_hot_low | met | vcc_release_fast_v=1.9, vddl_release_fast_v=1.14, vcc_release_slow_v=1.8032, vddl_release_slow_v=1.0029, vref_release_v=1.0844 | startup_fast_vcc, met on the schematic: 1.9 V (at least 1.7) at fast_hot_low temp=85.0; startup_fast_vddl, met on the schematic: 1.13999 V (at least 0.9) at fast_hot_low temp=85.0; startup_slow_vcc, met on the schematic: 1.80318 V (at least 1.7) at fast_hot_low temp=85.0; startup_slow_vddl, met on the schematic: 1.0029 V (at least 0.9) at fast_hot_low temp=85.0; startup_vref, met on the schematic: 1.0844 V (at least 1) at fast_hot_low temp=85.0 |
| por | slow_devices_fast_passives | met | vcc_release_fast_v=1.9, vddl_release_fast_v=1.14, vcc_release_slow_v=1.8213, vddl_release_slow_v=1.0136, vref_release_v=1.0952 | startup_fast_vcc, met on the schematic: 1.9 V (at least 1.7) at slow_devices_fast_passives temp=-40.0; startup_fast_vddl, met on the schematic: 1.14 V (at least 0.9) at slow_devices_fast_passives temp=-40.0; startup_slow_vcc, met on the schematic: 1.82125 V (at least 1.7) at slow_devices_fast_passives temp=-40.0; startup_slow_vddl, met on the schematic: 1.01364 V (at least 0.9) at slow_devices_fast_passives temp=-40.0; startup_vref, met on the schematic: 1.09516 V (at least 1) at slow_devices_fast_passives temp=-40.0 |
| por | fast_devices_slow_passives | met | vcc_release_fast_v=1.9, vddl_release_fast_v=1.14, vcc_release_slow_v=1.7939, vddl_release_slow_v=0.99844, vref_release_v=1.0791 | startup_fast_vcc, met on the schematic: 1.9 V (at least 1.7) at fast_devices_slow_passives temp=85.0; startup_fast_vddl, met on the schematic: 1.13999 V (at least 0.9) at fast_devices_slow_passives temp=85.0; startup_slow_vcc, met on the schematic: 1.79391 V (at least 1.7) at fast_devices_slow_passives temp=85.0; startup_slow_vddl, met on the schematic: 0.998442 V (at least 0.9) at fast_devices_slow_passives temp=85.0; startup_vref, met on the schematic: 1.07905 V (at least 1) at fast_devices_slow_passives temp=85.0 |
| cal | slow_cold | met | code_dc=37, transient_retries=0, calib_cycles=81.023, ic_error_pct=0.21133, ic1_ma=4.4165, target_ma=4.4072, settle_ns=19.739, rep_c_min_v=1.5514, replica_vce_v=0.68545, code=37, code_distance_lsb=0; code_dc=37, transient_retries=0, calib_cycles=80.708, ic_error_pct=0.0036121, ic1_ma=4.4074, target_ma=4.4073, settle_ns=21.906, rep_c_min_v=1.4726, replica_vce_v=0.6578, code=37, code_distance_lsb=0 | bias_error, met on the schematic: 0.211333 % (at most 5) at slow_cold temp=-40.0; calib_time, met on the schematic: 81.0232 cycles (at most 100) at slow_cold temp=-40.0; bias_error_low_rails, met on the schematic: 0.00361209 % (at most 5) at slow_cold temp=-40.0 vdd=1.82 vddl=1.02; trim_agreement, met on the schematic: 0 LSB (at most 1) at slow_cold temp=-40.0; replica_cascode_headroom, met on the schematic: 0.685446 V (at least 0.6) at slow_cold temp=-40.0; rep_c_floor, met on the schematic: 1.55145 V (at least 0.9) at slow_cold temp=-40.0 |
| cal | fast_hot_low | met | code_dc=38, transient_retries=0, calib_cycles=81.05, ic_error_pct=0.30732, ic1_ma=3.9063, target_ma=3.8944, settle_ns=16.232, rep_c_min_v=1.5559, replica_vce_v=0.67617, code=38, code_distance_lsb=0; code_dc=38, transient_retries=0, calib_cycles=80.669, ic_error_pct=0.12776, ic1_ma=3.8993, target_ma=3.8944, settle_ns=16.716, rep_c_min_v=1.4769, replica_vce_v=0.6467, code=38, code_distance_lsb=0 | bias_error, met on the schematic: 0.307317 % (at most 5) at fast_hot_low temp=85.0; calib_time, met on the schematic: 81.0499 cycles (at most 100) at fast_hot_low temp=85.0; bias_error_low_rails, met on the schematic: 0.127762 % (at most 5) at fast_hot_low temp=85.0 vdd=1.82 vddl=1.02; trim_agreement, met on the schematic: 0 LSB (at most 1) at fast_hot_low temp=85.0; replica_cascode_headroom, met on the schematic: 0.676167 V (at least 0.6) at fast_hot_low temp=85.0; rep_c_floor, met on the schematic: 1.55587 V (at least 0.9) at fast_hot_low temp=85.0 |
| cal | slow_devices_fast_passives | met | code_dc=39, transient_retries=0, calib_cycles=80.861, ic_error_pct=0.26896, ic1_ma=5.8027, target_ma=5.7871, settle_ns=11.904, rep_c_min_v=1.5553, replica_vce_v=0.69822, code=39, code_distance_lsb=0; code_dc=40, transient_retries=0, calib_cycles=80.939, ic_error_pct=0.92115, ic1_ma=5.8404, target_ma=5.7871, settle_ns=7.7508, rep_c_min_v=1.4776, replica_vce_v=0.67325, code=40, code_distance_lsb=0 | bias_error, met on the schematic: 0.268964 % (at most 5) at slow_devices_fast_passives temp=-40.0; calib_time, met on the schematic: 80.8608 cycles (at most 100) at slow_devices_fast_passives temp=-40.0; bias_error_low_rails, met on the schematic: 0.921149 % (at most 5) at slow_devices_fast_passives temp=-40.0 vdd=1.82 vddl=1.02; trim_agreement, met on the schematic: 0 LSB (at most 1) at slow_devices_fast_passives temp=-40.0; replica_cascode_headroom, met on the schematic: 0.698218 V (at least 0.6) at slow_devices_fast_passives temp=-40.0; rep_c_floor, met on the schematic: 1.5553 V (at least 0.9) at slow_devices_fast_passives temp=-40.0 |
| cal | fast_devices_slow_passives | met | code_dc=36, transient_retries=0, calib_cycles=80.494, ic_error_pct=0.37714, ic1_ma=2.9762, target_ma=2.965, settle_ns=26.027, rep_c_min_v=1.551, replica_vce_v=0.66631, code=36, code_distance_lsb=0; code_dc=36, transient_retries=0, calib_cycles=80.264, ic_error_pct=0.22057, ic1_ma=2.9715, target_ma=2.965, settle_ns=27.154, rep_c_min_v=1.4721, replica_vce_v=0.63671, code=36, code_distance_lsb=0 | bias_error, met on the schematic: 0.377138 % (at most 5) at fast_devices_slow_passives temp=85.0; calib_time, met on the schematic: 80.4937 cycles (at most 100) at fast_devices_slow_passives temp=85.0; bias_error_low_rails, met on the schematic: 0.220571 % (at most 5) at fast_devices_slow_passives temp=85.0 vdd=1.82 vddl=1.02; trim_agreement, met on the schematic: 0 LSB (at most 1) at fast_devices_slow_passives temp=85.0; replica_cascode_headroom, met on the schematic: 0.666313 V (at least 0.6) at fast_devices_slow_passives temp=85.0; rep_c_floor, met on the schematic: 1.55104 V (at least 0.9) at fast_devices_slow_passives temp=85.0 |
| coupler | slow_cold | met | insertion_loss_db=2.0578, rejection_db=-12.166 | coupler_loss, met: 2.05778 dB (at most 2.3) at slow_cold temp=-40.0; coupler_rejection, met: -12.1665 dB (at most -12) at slow_cold temp=-40.0 |
| coupler | fast_hot_low | met | insertion_loss_db=1.8266, rejection_db=-12.221 | coupler_loss, met: 1.82662 dB (at most 2.3) at fast_hot_low temp=85.0; coupler_rejection, met: -12.2207 dB (at most -12) at fast_hot_low temp=85.0 |
| coupler | slow_devices_fast_passives | met | insertion_loss_db=1.8263, rejection_db=-12.221 | coupler_loss, met: 1.82631 dB (at most 2.3) at slow_devices_fast_passives temp=-40.0; coupler_rejection, met: -12.2208 dB (at most -12) at slow_devices_fast_passives temp=-40.0 |
| coupler | fast_devices_slow_passives | met | insertion_loss_db=2.0584, rejection_db=-12.166 | coupler_loss, met: 2.0584 dB (at most 2.3) at fast_devices_slow_passives temp=85.0; coupler_rejection, met: -12.1664 dB (at most -12) at fast_devices_slow_passives temp=85.0 |
| supply | slow_cold | met | code=38, ic1_trim_ma=4.437, ic1_run_ma=4.4777, supply_shift_pct=0.91774 | supply_crossing, met on the schematic: 0.917741 % (at most 1) at slow_cold temp=-40.0 |
| supply | fast_hot_low | met | code=38, ic1_trim_ma=3.8897, ic1_run_ma=3.9191, supply_shift_pct=0.75584 | supply_crossing, met on the schematic: 0.755838 % (at most 1) at fast_hot_low temp=85.0 |
| supply | slow_devices_fast_passives | missed | code=40, ic1_trim_ma=5.8078, ic1_run_ma=5.8834, supply_shift_pct=1.3007 | supply_crossing, missed on the schematic: 1.30066 % (at most 1) at slow_devices_fast_passives temp=-40.0 |
| supply | fast_devices_slow_passives | met | code=36, ic1_trim_ma=2.9656, ic1_run_ma=2.985, supply_shift_pct=0.6535 | supply_crossing, met on the schematic: 0.653496 % (at most 1) at fast_devices_slow_passives temp=85.0 |
| supply | tt | met | code=37, ic1_trim_ma=5.0367, ic1_run_ma=5.0826, supply_shift_pct=0.91251; code=38, ic1_trim_ma=3.9739, ic1_run_ma=4.0057, supply_shift_pct=0.80047; code=40, ic1_trim_ma=3.3877, ic1_run_ma=3.4131, supply_shift_pct=0.7483 | supply_crossing, met on the schematic: 0.912506 % (at most 1) at tt temp=-40; 3 values from 0.7483 to 0.91251 |
| supply | slow | met | code=38, ic1_trim_ma=4.437, ic1_run_ma=4.4777, supply_shift_pct=0.91774; code=41, ic1_trim_ma=3.5303, ic1_run_ma=3.5597, supply_shift_pct=0.83137; code=43, ic1_trim_ma=2.9865, ic1_run_ma=3.0102, supply_shift_pct=0.79289 | supply_crossing, met on the schematic: 0.917741 % (at most 1) at slow temp=-40; 3 values from 0.79289 to 0.91774 |
| supply | fast | met | code=37, ic1_trim_ma=5.83, ic1_run_ma=5.8856, supply_shift_pct=0.95387; code=38, ic1_trim_ma=4.6255, ic1_run_ma=4.6635, supply_shift_pct=0.82111; code=38, ic1_trim_ma=3.8897, ic1_run_ma=3.9191, supply_shift_pct=0.75584 | supply_crossing, met on the schematic: 0.953868 % (at most 1) at fast temp=-40; 3 values from 0.75584 to 0.95387 |

1 of 35 runs missed a row or did not run.
