Crossings
=========

tools/crossings.py generated this page from the runs of ``make crossings``: each block's shortest bench at each crossing of the specification's ranges, every figure judged against the limit of each row that names it, whatever the row's own corners. Doubled wire loads are not a crossing, so each run holds ``wire_scale`` at 1.0 and the rows for doubled wires are left out.

ss_cold: --corner ss --at temp=0 --at wire_scale=1.0
----------------------------------------------------

===========  ============  ===========  =======
Bench        Wall minutes  CPU minutes  Outcome
===========  ============  ===========  =======
divider      12.6          22.7         ran
lock_window  4.4           7.6          ran
ring         2.7           4.0          ran
ldo          2.9                        ran
bias         1.0                        ran
pfd          2.9                        ran
cp           0.4                        ran
model        3.3           6.4          ran
===========  ============  ===========  =======

===========  =================================  ======================  ==========================  ========  =======  =================================================
Bench        Figure                             Row                     Where                       Value     Limit    Verdict
===========  =================================  ======================  ==========================  ========  =======  =================================================
divider      divider.ratio_errors               divider_ratio           ss temp=0.0 wire_scale=1.0  0         max 0    met
divider      divider.switch_errors              divider_switch          ss temp=0.0 wire_scale=1.0  0         max 0    met
divider      divider.periods_checked            divider_periods         ss temp=0.0 wire_scale=1.0  100       min 100  met
divider      divider.restart_errors             divider_restart         ss temp=0.0 wire_scale=1.0  0         max 0    met
divider      divider.restart_cycles_n12         no row                  ss temp=0.0 wire_scale=1.0  12                 no row
divider      divider.restart_cycles_n13         no row                  ss temp=0.0 wire_scale=1.0  13                 no row
divider      divider.restart_cycles_n14         no row                  ss temp=0.0 wire_scale=1.0  14                 no row
divider      divider.restart_cycles_n15         no row                  ss temp=0.0 wire_scale=1.0  15                 no row
divider      divider.restart_cycles_n16         no row                  ss temp=0.0 wire_scale=1.0  16                 no row
divider      divider.fmax_ghz                   no row                  ss temp=0.0 wire_scale=1.0  4.8                no row
lock_window  lock_window.threshold_max_ps       lock_window             ss temp=0.0 wire_scale=1.0  37.1      max 50   met
lock_window  lock_window.input_skew_ps          no row                  ss temp=0.0 wire_scale=1.0  -12.38             no row
lock_window  lock_window.vreg_b0_3g             no row                  ss temp=0.0 wire_scale=1.0  0.4026             no row
lock_window  lock_window.threshold_b0_3g_up_ps  no row                  ss temp=0.0 wire_scale=1.0  37.1               no row
lock_window  lock_window.ratio_b0_3g_up         no row                  ss temp=0.0 wire_scale=1.0  0.89               no row
lock_window  lock_window.threshold_b0_3g_dn_ps  no row                  ss temp=0.0 wire_scale=1.0  36                 no row
lock_window  lock_window.ratio_b0_3g_dn         no row                  ss temp=0.0 wire_scale=1.0  0.864              no row
lock_window  lock_window.vreg_b0_4g             no row                  ss temp=0.0 wire_scale=1.0  0.4686             no row
lock_window  lock_window.threshold_b0_4g_up_ps  no row                  ss temp=0.0 wire_scale=1.0  26                 no row
lock_window  lock_window.ratio_b0_4g_up         no row                  ss temp=0.0 wire_scale=1.0  0.831              no row
lock_window  lock_window.threshold_b0_4g_dn_ps  no row                  ss temp=0.0 wire_scale=1.0  26                 no row
lock_window  lock_window.ratio_b0_4g_dn         no row                  ss temp=0.0 wire_scale=1.0  0.832              no row
lock_window  lock_window.vreg_b1_3g             no row                  ss temp=0.0 wire_scale=1.0  0.4298             no row
lock_window  lock_window.threshold_b1_3g_up_ps  no row                  ss temp=0.0 wire_scale=1.0  36.1               no row
lock_window  lock_window.ratio_b1_3g_up         no row                  ss temp=0.0 wire_scale=1.0  0.866              no row
lock_window  lock_window.threshold_b1_3g_dn_ps  no row                  ss temp=0.0 wire_scale=1.0  36                 no row
lock_window  lock_window.ratio_b1_3g_dn         no row                  ss temp=0.0 wire_scale=1.0  0.864              no row
lock_window  lock_window.vreg_b1_4g             no row                  ss temp=0.0 wire_scale=1.0  0.507              no row
lock_window  lock_window.threshold_b1_4g_up_ps  no row                  ss temp=0.0 wire_scale=1.0  25                 no row
lock_window  lock_window.ratio_b1_4g_up         no row                  ss temp=0.0 wire_scale=1.0  0.8                no row
lock_window  lock_window.threshold_b1_4g_dn_ps  no row                  ss temp=0.0 wire_scale=1.0  25                 no row
lock_window  lock_window.ratio_b1_4g_dn         no row                  ss temp=0.0 wire_scale=1.0  0.8                no row
lock_window  lock_window.vreg_b2_3g             no row                  ss temp=0.0 wire_scale=1.0  0.4584             no row
lock_window  lock_window.threshold_b2_3g_up_ps  no row                  ss temp=0.0 wire_scale=1.0  36.1               no row
lock_window  lock_window.ratio_b2_3g_up         no row                  ss temp=0.0 wire_scale=1.0  0.866              no row
lock_window  lock_window.threshold_b2_3g_dn_ps  no row                  ss temp=0.0 wire_scale=1.0  36                 no row
lock_window  lock_window.ratio_b2_3g_dn         no row                  ss temp=0.0 wire_scale=1.0  0.864              no row
lock_window  lock_window.vreg_b2_4g             no row                  ss temp=0.0 wire_scale=1.0  0.5487             no row
lock_window  lock_window.threshold_b2_4g_up_ps  no row                  ss temp=0.0 wire_scale=1.0  25                 no row
lock_window  lock_window.ratio_b2_4g_up         no row                  ss temp=0.0 wire_scale=1.0  0.8                no row
lock_window  lock_window.threshold_b2_4g_dn_ps  no row                  ss temp=0.0 wire_scale=1.0  25                 no row
lock_window  lock_window.ratio_b2_4g_dn         no row                  ss temp=0.0 wire_scale=1.0  0.8                no row
lock_window  lock_window.vreg_b3_3g             no row                  ss temp=0.0 wire_scale=1.0  0.4874             no row
lock_window  lock_window.threshold_b3_3g_up_ps  no row                  ss temp=0.0 wire_scale=1.0  35.1               no row
lock_window  lock_window.ratio_b3_3g_up         no row                  ss temp=0.0 wire_scale=1.0  0.842              no row
lock_window  lock_window.threshold_b3_3g_dn_ps  no row                  ss temp=0.0 wire_scale=1.0  35                 no row
lock_window  lock_window.ratio_b3_3g_dn         no row                  ss temp=0.0 wire_scale=1.0  0.84               no row
lock_window  lock_window.vreg_b4_3g             no row                  ss temp=0.0 wire_scale=1.0  0.5192             no row
lock_window  lock_window.threshold_b4_3g_up_ps  no row                  ss temp=0.0 wire_scale=1.0  35.1               no row
lock_window  lock_window.ratio_b4_3g_up         no row                  ss temp=0.0 wire_scale=1.0  0.842              no row
lock_window  lock_window.threshold_b4_3g_dn_ps  no row                  ss temp=0.0 wire_scale=1.0  35                 no row
lock_window  lock_window.ratio_b4_3g_dn         no row                  ss temp=0.0 wire_scale=1.0  0.84               no row
lock_window  lock_window.threshold_min_ps       no row                  ss temp=0.0 wire_scale=1.0  25                 no row
ring         ring.f_low_ghz                     range_low               ss temp=0.0 wire_scale=1.0  0.6862    max 3    met
ring         ring.f_high_ghz                    range_high              ss temp=0.0 wire_scale=1.0  5.0346    min 4    met
ring         ring.overlap_min_pct               band_overlap            ss temp=0.0 wire_scale=1.0  213.96    min 3    met
ring         ring.start_ns                      ring_start              ss temp=0.0 wire_scale=1.0  2.773     max 40   met
ring         ring.f_vlow_ghz_b0                 no row                  ss temp=0.0 wire_scale=1.0  1.4192             no row
ring         ring.f_vhigh_ghz_b0                no row                  ss temp=0.0 wire_scale=1.0  5.0346             no row
ring         ring.f_vlow_ghz_b1                 no row                  ss temp=0.0 wire_scale=1.0  1.2345             no row
ring         ring.f_vhigh_ghz_b1                no row                  ss temp=0.0 wire_scale=1.0  4.4557             no row
ring         ring.f_vlow_ghz_b2                 no row                  ss temp=0.0 wire_scale=1.0  1.0885             no row
ring         ring.f_vhigh_ghz_b2                no row                  ss temp=0.0 wire_scale=1.0  3.9669             no row
ring         ring.f_vlow_ghz_b3                 no row                  ss temp=0.0 wire_scale=1.0  0.976              no row
ring         ring.f_vhigh_ghz_b3                no row                  ss temp=0.0 wire_scale=1.0  3.5777             no row
ring         ring.f_vlow_ghz_b4                 no row                  ss temp=0.0 wire_scale=1.0  0.8798             no row
ring         ring.f_vhigh_ghz_b4                no row                  ss temp=0.0 wire_scale=1.0  3.2358             no row
ring         ring.f_vlow_ghz_b5                 no row                  ss temp=0.0 wire_scale=1.0  0.8049             no row
ring         ring.f_vhigh_ghz_b5                no row                  ss temp=0.0 wire_scale=1.0  2.9641             no row
ring         ring.f_vlow_ghz_b6                 no row                  ss temp=0.0 wire_scale=1.0  0.74               no row
ring         ring.f_vhigh_ghz_b6                no row                  ss temp=0.0 wire_scale=1.0  2.7276             no row
ring         ring.f_vlow_ghz_b7                 no row                  ss temp=0.0 wire_scale=1.0  0.6862             no row
ring         ring.f_vhigh_ghz_b7                no row                  ss temp=0.0 wire_scale=1.0  2.5295             no row
ring         ring.regulator_error_max_mv        no row                  ss temp=0.0 wire_scale=1.0  -4.05              no row
ring         ring.f_mid_ghz_b0                  no row                  ss temp=0.0 wire_scale=1.0  3.2872             no row
ring         ring.kvco_over_f_b0                no row                  ss temp=0.0 wire_scale=1.0  4.633              no row
ring         ring.kvco_ghz_per_v_b0             no row                  ss temp=0.0 wire_scale=1.0  15.23              no row
ring         ring.band_ratio_b0                 no row                  ss temp=0.0 wire_scale=1.0  0                  no row
ring         ring.f_mid_ghz_b1                  no row                  ss temp=0.0 wire_scale=1.0  2.8806             no row
ring         ring.kvco_over_f_b1                no row                  ss temp=0.0 wire_scale=1.0  4.699              no row
ring         ring.kvco_ghz_per_v_b1             no row                  ss temp=0.0 wire_scale=1.0  13.535             no row
ring         ring.band_ratio_b1                 no row                  ss temp=0.0 wire_scale=1.0  0.1412             no row
ring         ring.f_mid_ghz_b2                  no row                  ss temp=0.0 wire_scale=1.0  2.5502             no row
ring         ring.kvco_over_f_b2                no row                  ss temp=0.0 wire_scale=1.0  4.755              no row
ring         ring.kvco_ghz_per_v_b2             no row                  ss temp=0.0 wire_scale=1.0  12.125             no row
ring         ring.band_ratio_b2                 no row                  ss temp=0.0 wire_scale=1.0  0.289              no row
ring         ring.f_mid_ghz_b3                  no row                  ss temp=0.0 wire_scale=1.0  2.2918             no row
ring         ring.kvco_over_f_b3                no row                  ss temp=0.0 wire_scale=1.0  4.772              no row
ring         ring.kvco_ghz_per_v_b3             no row                  ss temp=0.0 wire_scale=1.0  10.936             no row
ring         ring.band_ratio_b3                 no row                  ss temp=0.0 wire_scale=1.0  0.4343             no row
ring         ring.f_mid_ghz_b4                  no row                  ss temp=0.0 wire_scale=1.0  2.0696             no row
ring         ring.kvco_over_f_b4                no row                  ss temp=0.0 wire_scale=1.0  4.769              no row
ring         ring.kvco_ghz_per_v_b4             no row                  ss temp=0.0 wire_scale=1.0  9.869              no row
ring         ring.band_ratio_b4                 no row                  ss temp=0.0 wire_scale=1.0  0.5883             no row
ring         ring.f_mid_ghz_b5                  no row                  ss temp=0.0 wire_scale=1.0  1.894              no row
ring         ring.kvco_over_f_b5                no row                  ss temp=0.0 wire_scale=1.0  4.786              no row
ring         ring.kvco_ghz_per_v_b5             no row                  ss temp=0.0 wire_scale=1.0  9.064              no row
ring         ring.band_ratio_b5                 no row                  ss temp=0.0 wire_scale=1.0  0.7356             no row
ring         ring.f_mid_ghz_b6                  no row                  ss temp=0.0 wire_scale=1.0  1.742              no row
ring         ring.kvco_over_f_b6                no row                  ss temp=0.0 wire_scale=1.0  4.792              no row
ring         ring.kvco_ghz_per_v_b6             no row                  ss temp=0.0 wire_scale=1.0  8.348              no row
ring         ring.band_ratio_b6                 no row                  ss temp=0.0 wire_scale=1.0  0.887              no row
ring         ring.f_mid_ghz_b7                  no row                  ss temp=0.0 wire_scale=1.0  1.6155             no row
ring         ring.kvco_over_f_b7                no row                  ss temp=0.0 wire_scale=1.0  4.79               no row
ring         ring.kvco_ghz_per_v_b7             no row                  ss temp=0.0 wire_scale=1.0  7.739              no row
ring         ring.band_ratio_b7                 no row                  ss temp=0.0 wire_scale=1.0  1.0347             no row
ring         ring.regulator_pole_mhz            no row                  ss temp=0.0 wire_scale=1.0  453.9              no row
ring         ring.supply_ma                     no row                  ss temp=0.0 wire_scale=1.0  1.422              no row
ring         ring.supply_f_ghz                  no row                  ss temp=0.0 wire_scale=1.0  3.4431             no row
ldo          ldo.regulator_phase_margin_deg     regulator_phase_margin  ss temp=0.0 wire_scale=1.0  51.52     min 45   met
ldo          ldo.unity_gain_mhz                 no row                  ss temp=0.0 wire_scale=1.0  422.6              no row
ldo          ldo.load_ms                        no row                  ss temp=0.0 wire_scale=1.0  3.198              no row
ldo          ldo.worst_n                        no row                  ss temp=0.0 wire_scale=1.0  12                 no row
ldo          ldo.band_n16                       no row                  ss temp=0.0 wire_scale=1.0  0                  no row
ldo          ldo.vreg_v_n16                     no row                  ss temp=0.0 wire_scale=1.0  0.4688             no row
ldo          ldo.vctrl_v_n16                    no row                  ss temp=0.0 wire_scale=1.0  0.4683             no row
ldo          ldo.ring_ma_n16                    no row                  ss temp=0.0 wire_scale=1.0  0.631              no row
ldo          ldo.load_ms_n16                    no row                  ss temp=0.0 wire_scale=1.0  3.853              no row
ldo          ldo.load_over_iv_n16               no row                  ss temp=0.0 wire_scale=1.0  2.863              no row
ldo          ldo.phase_margin_deg_n16           no row                  ss temp=0.0 wire_scale=1.0  53.13              no row
ldo          ldo.unity_gain_mhz_n16             no row                  ss temp=0.0 wire_scale=1.0  453.3              no row
ldo          ldo.loop_dc_gain_db_n16            no row                  ss temp=0.0 wire_scale=1.0  31.12              no row
ldo          ldo.closed_pole_mhz_n16            no row                  ss temp=0.0 wire_scale=1.0  741.6              no row
ldo          ldo.closed_peaking_db_n16          no row                  ss temp=0.0 wire_scale=1.0  1.268              no row
ldo          ldo.band_n12                       no row                  ss temp=0.0 wire_scale=1.0  0                  no row
ldo          ldo.vreg_v_n12                     no row                  ss temp=0.0 wire_scale=1.0  0.403              no row
ldo          ldo.vctrl_v_n12                    no row                  ss temp=0.0 wire_scale=1.0  0.4014             no row
ldo          ldo.ring_ma_n12                    no row                  ss temp=0.0 wire_scale=1.0  0.4007             no row
ldo          ldo.load_ms_n12                    no row                  ss temp=0.0 wire_scale=1.0  3.198              no row
ldo          ldo.load_over_iv_n12               no row                  ss temp=0.0 wire_scale=1.0  3.216              no row
ldo          ldo.phase_margin_deg_n12           no row                  ss temp=0.0 wire_scale=1.0  51.52              no row
ldo          ldo.unity_gain_mhz_n12             no row                  ss temp=0.0 wire_scale=1.0  422.6              no row
ldo          ldo.loop_dc_gain_db_n12            no row                  ss temp=0.0 wire_scale=1.0  32.63              no row
ldo          ldo.closed_pole_mhz_n12            no row                  ss temp=0.0 wire_scale=1.0  690.2              no row
ldo          ldo.closed_peaking_db_n12          no row                  ss temp=0.0 wire_scale=1.0  1.465              no row
ldo          ldo.vlow_v                         no row                  ss temp=0.0 wire_scale=1.0  0.2853             no row
ldo          ldo.vreg_at_vlow_v                 no row                  ss temp=0.0 wire_scale=1.0  0.286              no row
ldo          ldo.vmid_v                         no row                  ss temp=0.0 wire_scale=1.0  0.3992             no row
ldo          ldo.vreg_at_vmid_v                 no row                  ss temp=0.0 wire_scale=1.0  0.4008             no row
ldo          ldo.vhigh_v                        no row                  ss temp=0.0 wire_scale=1.0  0.5226             no row
ldo          ldo.vreg_at_vhigh_v                no row                  ss temp=0.0 wire_scale=1.0  0.5239             no row
bias         bias.icp_ua_n12                    no row                  ss_temp_0.0_wire_scale_1.0  3.98637            no row
bias         bias.icp_ua_n13                    no row                  ss_temp_0.0_wire_scale_1.0  4.31626            no row
bias         bias.icp_ua_n14                    no row                  ss_temp_0.0_wire_scale_1.0  4.64583            no row
bias         bias.icp_ua_n15                    no row                  ss_temp_0.0_wire_scale_1.0  4.97509            no row
bias         bias.icp_ua_n16                    no row                  ss_temp_0.0_wire_scale_1.0  5.30405            no row
bias         bias.iu_ua                         no row                  ss_temp_0.0_wire_scale_1.0  0.331845           no row
bias         bias.icp_ua_unit                   no row                  ss_temp_0.0_wire_scale_1.0  0.337039           no row
bias         bias.icode_err_pct                 no row                  ss_temp_0.0_wire_scale_1.0  0.117747           no row
bias         bias.vlow_v                        no row                  ss_temp_0.0_wire_scale_1.0  0.285233           no row
bias         bias.vmid_v                        no row                  ss_temp_0.0_wire_scale_1.0  0.399156           no row
bias         bias.vhigh_v                       no row                  ss_temp_0.0_wire_scale_1.0  0.522582           no row
bias         bias.iref_off_na                   no row                  ss_temp_0.0_wire_scale_1.0  0.055472           no row
bias         bias.start_ok                      no row                  ss_temp_0.0_wire_scale_1.0  1                  no row
bias         bias.start_ns                      no row                  ss_temp_0.0_wire_scale_1.0  150.639            no row
bias         bias.restart_ns                    no row                  ss_temp_0.0_wire_scale_1.0  49.1735            no row
bias         bias.i0_rb_exponent                no row                  ss_temp_0.0_wire_scale_1.0  1.78966            no row
bias         bias.r_switch_pct                  no row                  ss_temp_0.0_wire_scale_1.0  1.55805            no row
bias         bias.hold_leak_pa                  no row                  ss_temp_0.0_wire_scale_1.0  284.444            no row
bias         bias.vctrl_leak_pa                 no row                  ss_temp_0.0_wire_scale_1.0  452.686            no row
bias         bias.preset_settle_ns              no row                  ss_temp_0.0_wire_scale_1.0  762.897            no row
pfd          pfd.overlap_max_ps                 pfd_overlap             ss temp=0.0 wire_scale=1.0  138.554   max 160  met
pfd          pfd.input_skew_ps                  no row                  ss temp=0.0 wire_scale=1.0  -12.375            no row
pfd          pfd.pulses_disabled                no row                  ss temp=0.0 wire_scale=1.0  0                  no row
pfd          pfd.overlap_ps                     no row                  ss temp=0.0 wire_scale=1.0  138.275            no row
pfd          pfd.net_m20_ps                     no row                  ss temp=0.0 wire_scale=1.0  -23.197            no row
pfd          pfd.net_m5_ps                      no row                  ss temp=0.0 wire_scale=1.0  -5.796             no row
pfd          pfd.net_m1_ps                      no row                  ss temp=0.0 wire_scale=1.0  -1.111             no row
pfd          pfd.net_p1_ps                      no row                  ss temp=0.0 wire_scale=1.0  1.114              no row
pfd          pfd.net_p5_ps                      no row                  ss temp=0.0 wire_scale=1.0  5.921              no row
pfd          pfd.net_p20_ps                     no row                  ss temp=0.0 wire_scale=1.0  22.107             no row
pfd          pfd.skew_up_rise_ps                no row                  ss temp=0.0 wire_scale=1.0  1.114              no row
pfd          pfd.skew_up_fall_ps                no row                  ss temp=0.0 wire_scale=1.0  2.991              no row
pfd          pfd.skew_dn_rise_ps                no row                  ss temp=0.0 wire_scale=1.0  0.876              no row
pfd          pfd.skew_dn_fall_ps                no row                  ss temp=0.0 wire_scale=1.0  3.735              no row
pfd          pfd.skew_max_ps                    no row                  ss temp=0.0 wire_scale=1.0  3.814              no row
cp           cp.mismatch_max_pct                cp_mismatch             ss temp=0.0 wire_scale=1.0  0.0127    max 1.5  met
cp           cp.iref_ua                         no row                  ss temp=0.0 wire_scale=1.0  4.6456             no row
cp           cp.icp_up_ua                       no row                  ss temp=0.0 wire_scale=1.0  4.6638             no row
cp           cp.icp_dn_ua                       no row                  ss temp=0.0 wire_scale=1.0  4.6636             no row
cp           cp.mismatch_030_pct                no row                  ss temp=0.0 wire_scale=1.0  0.0055             no row
cp           cp.mismatch_042_pct                no row                  ss temp=0.0 wire_scale=1.0  0.0046             no row
cp           cp.mismatch_055_pct                no row                  ss temp=0.0 wire_scale=1.0  0.0127             no row
cp           cp.leak_na                         no row                  ss temp=0.0 wire_scale=1.0  0.0287             no row
model        model.bandwidth_min_mhz            bandwidth_low           ss temp=0.0 wire_scale=1.0  3.98661   min 4    missed
model        model.bandwidth_max_mhz            bandwidth_high          ss temp=0.0 wire_scale=1.0  5.51395   max 12   met
model        model.peaking_max_db               peaking                 ss temp=0.0 wire_scale=1.0  0.858453  max 1.5  met
model        model.relock_ns                    relock                                                        max 300  not measured, outside the row's corners
model        model.relock_ns                    relock_stretch                                                max 150  not measured (stretch), outside the row's corners
model        model.bandwidth_mhz_n12_b0         no row                  ss temp=0.0 wire_scale=1.0  5.51395            no row
model        model.peaking_db_n12_b0            no row                  ss temp=0.0 wire_scale=1.0  0.68847            no row
model        model.kvco_ghz_per_v_n12_b0        no row                  ss temp=0.0 wire_scale=1.0  15.5136            no row
model        model.vlock_v_n12_b0               no row                  ss temp=0.0 wire_scale=1.0  0.40119            no row
model        model.bandwidth_mhz_n12_b1         no row                  ss temp=0.0 wire_scale=1.0  4.72056            no row
model        model.peaking_db_n12_b1            no row                  ss temp=0.0 wire_scale=1.0  0.764118           no row
model        model.kvco_ghz_per_v_n12_b1        no row                  ss temp=0.0 wire_scale=1.0  13.4778            no row
model        model.vlock_v_n12_b1               no row                  ss temp=0.0 wire_scale=1.0  0.42867            no row
model        model.bandwidth_mhz_n13_b0         no row                  ss temp=0.0 wire_scale=1.0  5.41872            no row
model        model.peaking_db_n13_b0            no row                  ss temp=0.0 wire_scale=1.0  0.696485           no row
model        model.kvco_ghz_per_v_n13_b0        no row                  ss temp=0.0 wire_scale=1.0  15.2978            no row
model        model.vlock_v_n13_b0               no row                  ss temp=0.0 wire_scale=1.0  0.417411           no row
model        model.bandwidth_mhz_n13_b1         no row                  ss temp=0.0 wire_scale=1.0  4.59383            no row
model        model.peaking_db_n13_b1            no row                  ss temp=0.0 wire_scale=1.0  0.778401           no row
model        model.kvco_ghz_per_v_n13_b1        no row                  ss temp=0.0 wire_scale=1.0  13.1704            no row
model        model.vlock_v_n13_b1               no row                  ss temp=0.0 wire_scale=1.0  0.447423           no row
model        model.bandwidth_mhz_n14_b0         no row                  ss temp=0.0 wire_scale=1.0  5.29423            no row
model        model.peaking_db_n14_b0            no row                  ss temp=0.0 wire_scale=1.0  0.707355           no row
model        model.kvco_ghz_per_v_n14_b0        no row                  ss temp=0.0 wire_scale=1.0  15.0057            no row
model        model.vlock_v_n14_b0               no row                  ss temp=0.0 wire_scale=1.0  0.433904           no row
model        model.bandwidth_mhz_n14_b1         no row                  ss temp=0.0 wire_scale=1.0  4.43192            no row
model        model.peaking_db_n14_b1            no row                  ss temp=0.0 wire_scale=1.0  0.797744           no row
model        model.kvco_ghz_per_v_n14_b1        no row                  ss temp=0.0 wire_scale=1.0  12.7661            no row
model        model.vlock_v_n14_b1               no row                  ss temp=0.0 wire_scale=1.0  0.46669            no row
model        model.bandwidth_mhz_n15_b0         no row                  ss temp=0.0 wire_scale=1.0  5.13886            no row
model        model.peaking_db_n15_b0            no row                  ss temp=0.0 wire_scale=1.0  0.721587           no row
model        model.kvco_ghz_per_v_n15_b0        no row                  ss temp=0.0 wire_scale=1.0  14.6316            no row
model        model.vlock_v_n15_b0               no row                  ss temp=0.0 wire_scale=1.0  0.450768           no row
model        model.bandwidth_mhz_n15_b1         no row                  ss temp=0.0 wire_scale=1.0  4.23129            no row
model        model.peaking_db_n15_b1            no row                  ss temp=0.0 wire_scale=1.0  0.823617           no row
model        model.kvco_ghz_per_v_n15_b1        no row                  ss temp=0.0 wire_scale=1.0  12.2522            no row
model        model.vlock_v_n15_b1               no row                  ss temp=0.0 wire_scale=1.0  0.486662           no row
model        model.bandwidth_mhz_n16_b0         no row                  ss temp=0.0 wire_scale=1.0  4.95008            no row
model        model.peaking_db_n16_b0            no row                  ss temp=0.0 wire_scale=1.0  0.739968           no row
model        model.kvco_ghz_per_v_n16_b0        no row                  ss temp=0.0 wire_scale=1.0  14.1668            no row
model        model.vlock_v_n16_b0               no row                  ss temp=0.0 wire_scale=1.0  0.468122           no row
model        model.bandwidth_mhz_n16_b1         no row                  ss temp=0.0 wire_scale=1.0  3.98661            no row
model        model.peaking_db_n16_b1            no row                  ss temp=0.0 wire_scale=1.0  0.858453           no row
model        model.kvco_ghz_per_v_n16_b1        no row                  ss temp=0.0 wire_scale=1.0  11.61              no row
model        model.vlock_v_n16_b1               no row                  ss temp=0.0 wire_scale=1.0  0.5076             no row
model        model.band_n12                     no row                  ss temp=0.0 wire_scale=1.0  0                  no row
model        model.icp_ua_n12                   no row                  ss temp=0.0 wire_scale=1.0  4.0112             no row
model        model.icp_dn_ua_n12                no row                  ss temp=0.0 wire_scale=1.0  4.01095            no row
model        model.band_n13                     no row                  ss temp=0.0 wire_scale=1.0  0                  no row
model        model.icp_ua_n13                   no row                  ss temp=0.0 wire_scale=1.0  4.33842            no row
model        model.icp_dn_ua_n13                no row                  ss temp=0.0 wire_scale=1.0  4.3382             no row
model        model.band_n14                     no row                  ss temp=0.0 wire_scale=1.0  0                  no row
model        model.icp_ua_n14                   no row                  ss temp=0.0 wire_scale=1.0  4.66459            no row
model        model.icp_dn_ua_n14                no row                  ss temp=0.0 wire_scale=1.0  4.66442            no row
model        model.band_n15                     no row                  ss temp=0.0 wire_scale=1.0  0                  no row
model        model.icp_ua_n15                   no row                  ss temp=0.0 wire_scale=1.0  4.98991            no row
model        model.icp_dn_ua_n15                no row                  ss temp=0.0 wire_scale=1.0  4.98978            no row
model        model.band_n16                     no row                  ss temp=0.0 wire_scale=1.0  0                  no row
model        model.icp_ua_n16                   no row                  ss temp=0.0 wire_scale=1.0  5.31444            no row
model        model.icp_dn_ua_n16                no row                  ss temp=0.0 wire_scale=1.0  5.31438            no row
model        model.vlow_v                       no row                  ss temp=0.0 wire_scale=1.0  0.285253           no row
model        model.vmid_v                       no row                  ss temp=0.0 wire_scale=1.0  0.399177           no row
model        model.vhigh_v                      no row                  ss temp=0.0 wire_scale=1.0  0.522595           no row
model        model.reg_pole_mhz                 no row                  ss temp=0.0 wire_scale=1.0  727.853            no row
model        model.div_delay_ps                 no row                  ss temp=0.0 wire_scale=1.0  91.7291            no row
model        model.overlap_ps                   no row                  ss temp=0.0 wire_scale=1.0  132.692            no row
model        model.r_kohm                       no row                  ss temp=0.0 wire_scale=1.0  4.86               no row
model        model.c1_pf                        no row                  ss temp=0.0 wire_scale=1.0  83.76              no row
model        model.c2_pf                        no row                  ss temp=0.0 wire_scale=1.0  2.148              no row
model        model.f_mid_ghz_b0                 no row                  ss temp=0.0 wire_scale=1.0  2.96875            no row
model        model.f_mid_ghz_b1                 no row                  ss temp=0.0 wire_scale=1.0  2.59739            no row
model        model.f_mid_ghz_b2                 no row                  ss temp=0.0 wire_scale=1.0  2.2979             no row
model        model.f_mid_ghz_b3                 no row                  ss temp=0.0 wire_scale=1.0  2.06413            no row
model        model.f_mid_ghz_b4                 no row                  ss temp=0.0 wire_scale=1.0  1.86315            no row
model        model.f_mid_ghz_b5                 no row                  ss temp=0.0 wire_scale=1.0  1.70517            no row
model        model.f_mid_ghz_b6                 no row                  ss temp=0.0 wire_scale=1.0  1.56835            no row
model        model.f_mid_ghz_b7                 no row                  ss temp=0.0 wire_scale=1.0  1.45448            no row
===========  =================================  ======================  ==========================  ========  =======  =================================================

ff_hot_low_supply: --corner ff --at temp=105 --at vdd=0.665 --at wire_scale=1.0
-------------------------------------------------------------------------------

===========  ============  ===========  ============================================================================================================================================================================================================================================================================================================================================================================================================================
Bench        Wall minutes  CPU minutes  Outcome
===========  ============  ===========  ============================================================================================================================================================================================================================================================================================================================================================================================================================
divider      12.1          21.9         ran
lock_window  6.4           11.5         ran
ring         2.1           2.8          ran
ldo          1.0                        ran
bias         0.9                        ran
pfd          2.7                        ran
cp           0.4                        ran
model        3.4           6.0          failed: 1 of 1 runs gave no value: at ff temp=105.0 vdd=0.665 wire_scale=1.0, no line 'bandwidth_min_mhz = number' was printed (only: bandwidth_mhz_n14_b5, peaking_db_n14_b5, kvco_ghz_per_v_n14_b5, vlock_v_n14_b5, bandwidth_mhz_n14_b6, peaking_db_n14_b6, kvco_ghz_per_v_n14_b6, vlock_v_n14_b6 and 61 more); see build/crossings/ff_hot_low_supply/model/spec/model/ff_temp_105.0_vdd_0.665_wire_scale_1.0/command.log
===========  ============  ===========  ============================================================================================================================================================================================================================================================================================================================================================================================================================

===========  =================================  ======================  ======================================  ===========  =======  ============
Bench        Figure                             Row                     Where                                   Value        Limit    Verdict
===========  =================================  ======================  ======================================  ===========  =======  ============
divider      divider.ratio_errors               divider_ratio           ff temp=105.0 vdd=0.665 wire_scale=1.0  0            max 0    met
divider      divider.switch_errors              divider_switch          ff temp=105.0 vdd=0.665 wire_scale=1.0  0            max 0    met
divider      divider.periods_checked            divider_periods         ff temp=105.0 vdd=0.665 wire_scale=1.0  100          min 100  met
divider      divider.restart_errors             divider_restart         ff temp=105.0 vdd=0.665 wire_scale=1.0  0            max 0    met
divider      divider.restart_cycles_n12         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  12                    no row
divider      divider.restart_cycles_n13         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  13                    no row
divider      divider.restart_cycles_n14         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  14                    no row
divider      divider.restart_cycles_n15         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  15                    no row
divider      divider.restart_cycles_n16         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  16                    no row
divider      divider.fmax_ghz                   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  4.8                   no row
lock_window  lock_window.threshold_max_ps       lock_window             ff temp=105.0 vdd=0.665 wire_scale=1.0  38           max 50   met
lock_window  lock_window.input_skew_ps          no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  -9.48                 no row
lock_window  lock_window.vreg_b0_4g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3149                no row
lock_window  lock_window.threshold_b0_4g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  28                    no row
lock_window  lock_window.ratio_b0_4g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.896                 no row
lock_window  lock_window.threshold_b0_4g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  28                    no row
lock_window  lock_window.ratio_b0_4g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.896                 no row
lock_window  lock_window.vreg_b1_4g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3343                no row
lock_window  lock_window.threshold_b1_4g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  28                    no row
lock_window  lock_window.ratio_b1_4g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.896                 no row
lock_window  lock_window.threshold_b1_4g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  27                    no row
lock_window  lock_window.ratio_b1_4g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.864                 no row
lock_window  lock_window.vreg_b2_3g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.302                 no row
lock_window  lock_window.threshold_b2_3g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  38                    no row
lock_window  lock_window.ratio_b2_3g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.912                 no row
lock_window  lock_window.threshold_b2_3g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  38                    no row
lock_window  lock_window.ratio_b2_3g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.912                 no row
lock_window  lock_window.vreg_b2_4g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3542                no row
lock_window  lock_window.threshold_b2_4g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  27.1                  no row
lock_window  lock_window.ratio_b2_4g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.866                 no row
lock_window  lock_window.threshold_b2_4g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  27                    no row
lock_window  lock_window.ratio_b2_4g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.864                 no row
lock_window  lock_window.vreg_b3_3g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3167                no row
lock_window  lock_window.threshold_b3_3g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  38                    no row
lock_window  lock_window.ratio_b3_3g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.912                 no row
lock_window  lock_window.threshold_b3_3g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  37                    no row
lock_window  lock_window.ratio_b3_3g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.888                 no row
lock_window  lock_window.vreg_b3_4g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3731                no row
lock_window  lock_window.threshold_b3_4g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  27.1                  no row
lock_window  lock_window.ratio_b3_4g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.866                 no row
lock_window  lock_window.threshold_b3_4g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  27                    no row
lock_window  lock_window.ratio_b3_4g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.864                 no row
lock_window  lock_window.vreg_b4_3g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3322                no row
lock_window  lock_window.threshold_b4_3g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  38                    no row
lock_window  lock_window.ratio_b4_3g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.912                 no row
lock_window  lock_window.threshold_b4_3g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  37                    no row
lock_window  lock_window.ratio_b4_3g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.888                 no row
lock_window  lock_window.vreg_b4_4g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3938                no row
lock_window  lock_window.threshold_b4_4g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  27.1                  no row
lock_window  lock_window.ratio_b4_4g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.866                 no row
lock_window  lock_window.threshold_b4_4g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  26                    no row
lock_window  lock_window.ratio_b4_4g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.832                 no row
lock_window  lock_window.vreg_b5_3g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3465                no row
lock_window  lock_window.threshold_b5_3g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  38                    no row
lock_window  lock_window.ratio_b5_3g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.912                 no row
lock_window  lock_window.threshold_b5_3g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  37                    no row
lock_window  lock_window.ratio_b5_3g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.888                 no row
lock_window  lock_window.vreg_b5_4g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.4129                no row
lock_window  lock_window.threshold_b5_4g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  27.1                  no row
lock_window  lock_window.ratio_b5_4g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.866                 no row
lock_window  lock_window.threshold_b5_4g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  26                    no row
lock_window  lock_window.ratio_b5_4g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.832                 no row
lock_window  lock_window.vreg_b6_3g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3612                no row
lock_window  lock_window.threshold_b6_3g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  37                    no row
lock_window  lock_window.ratio_b6_3g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.888                 no row
lock_window  lock_window.threshold_b6_3g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  36                    no row
lock_window  lock_window.ratio_b6_3g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.864                 no row
lock_window  lock_window.vreg_b6_4g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.4332                no row
lock_window  lock_window.threshold_b6_4g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  26                    no row
lock_window  lock_window.ratio_b6_4g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.833                 no row
lock_window  lock_window.threshold_b6_4g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  26                    no row
lock_window  lock_window.ratio_b6_4g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.832                 no row
lock_window  lock_window.vreg_b7_3g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3755                no row
lock_window  lock_window.threshold_b7_3g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  37                    no row
lock_window  lock_window.ratio_b7_3g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.888                 no row
lock_window  lock_window.threshold_b7_3g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  36                    no row
lock_window  lock_window.ratio_b7_3g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.864                 no row
lock_window  lock_window.vreg_b7_4g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.4531                no row
lock_window  lock_window.threshold_b7_4g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  26                    no row
lock_window  lock_window.ratio_b7_4g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.833                 no row
lock_window  lock_window.threshold_b7_4g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  25                    no row
lock_window  lock_window.ratio_b7_4g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.8                   no row
lock_window  lock_window.threshold_min_ps       no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  25                    no row
ring         ring.f_low_ghz                     range_low               ff temp=105.0 vdd=0.665 wire_scale=1.0  2.08         max 3    met
ring         ring.f_high_ghz                    range_high              ff temp=105.0 vdd=0.665 wire_scale=1.0  8.7825       min 4    met
ring         ring.overlap_min_pct               band_overlap            ff temp=105.0 vdd=0.665 wire_scale=1.0  110.88       min 3    met
ring         ring.start_ns                      ring_start              ff temp=105.0 vdd=0.665 wire_scale=1.0  1.498        max 40   met
ring         ring.f_vlow_ghz_b0                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.7923                no row
ring         ring.f_vhigh_ghz_b0                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  8.7825                no row
ring         ring.f_vlow_ghz_b1                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.4021                no row
ring         ring.f_vhigh_ghz_b1                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  7.9972                no row
ring         ring.f_vlow_ghz_b2                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.0724                no row
ring         ring.f_vhigh_ghz_b2                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  7.2914                no row
ring         ring.f_vlow_ghz_b3                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.8104                no row
ring         ring.f_vhigh_ghz_b3                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  6.7129                no row
ring         ring.f_vlow_ghz_b4                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.5734                no row
ring         ring.f_vhigh_ghz_b4                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  6.1769                no row
ring         ring.f_vlow_ghz_b5                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.3872                no row
ring         ring.f_vhigh_ghz_b5                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5.7483                no row
ring         ring.f_vlow_ghz_b6                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.22                  no row
ring         ring.f_vhigh_ghz_b6                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5.3587                no row
ring         ring.f_vlow_ghz_b7                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.08                  no row
ring         ring.f_vhigh_ghz_b7                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5.0303                no row
ring         ring.regulator_error_max_mv        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  -8.07                 no row
ring         ring.f_mid_ghz_b0                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  6.4537                no row
ring         ring.kvco_over_f_b0                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.245                 no row
ring         ring.kvco_ghz_per_v_b0             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  20.945                no row
ring         ring.band_ratio_b0                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0                     no row
ring         ring.f_mid_ghz_b1                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5.8317                no row
ring         ring.kvco_over_f_b1                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.305                 no row
ring         ring.kvco_ghz_per_v_b1             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  19.273                no row
ring         ring.band_ratio_b1                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.1067                no row
ring         ring.f_mid_ghz_b2                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5.2934                no row
ring         ring.kvco_over_f_b2                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.34                  no row
ring         ring.kvco_ghz_per_v_b2             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  17.682                no row
ring         ring.band_ratio_b2                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.2192                no row
ring         ring.f_mid_ghz_b3                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  4.859                 no row
ring         ring.kvco_over_f_b3                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.364                 no row
ring         ring.kvco_ghz_per_v_b3             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  16.347                no row
ring         ring.band_ratio_b3                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3282                no row
ring         ring.f_mid_ghz_b4                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  4.4589                no row
ring         ring.kvco_over_f_b4                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.371                 no row
ring         ring.kvco_ghz_per_v_b4             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  15.03                 no row
ring         ring.band_ratio_b4                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.4474                no row
ring         ring.f_mid_ghz_b5                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  4.1428                no row
ring         ring.kvco_over_f_b5                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.394                 no row
ring         ring.kvco_ghz_per_v_b5             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  14.061                no row
ring         ring.band_ratio_b5                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.5578                no row
ring         ring.f_mid_ghz_b6                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.8573                no row
ring         ring.kvco_over_f_b6                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.39                  no row
ring         ring.kvco_ghz_per_v_b6             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  13.077                no row
ring         ring.band_ratio_b6                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.6731                no row
ring         ring.f_mid_ghz_b7                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.6174                no row
ring         ring.kvco_over_f_b7                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.408                 no row
ring         ring.kvco_ghz_per_v_b7             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  12.329                no row
ring         ring.band_ratio_b7                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.7841                no row
ring         ring.regulator_pole_mhz            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  564                   no row
ring         ring.supply_ma                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.179                 no row
ring         ring.supply_f_ghz                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  4.0046                no row
ldo          ldo.regulator_phase_margin_deg     regulator_phase_margin  ff temp=105.0 vdd=0.665 wire_scale=1.0  66.41        min 45   met
ldo          ldo.unity_gain_mhz                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  512.6                 no row
ldo          ldo.load_ms                        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5.008                 no row
ldo          ldo.worst_n                        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  16                    no row
ldo          ldo.band_n16                       no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5                     no row
ldo          ldo.vreg_v_n16                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.4132                no row
ldo          ldo.vctrl_v_n16                    no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.41                  no row
ldo          ldo.ring_ma_n16                    no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.8001                no row
ldo          ldo.load_ms_n16                    no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5.008                 no row
ldo          ldo.load_over_iv_n16               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.587                 no row
ldo          ldo.phase_margin_deg_n16           no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  66.41                 no row
ldo          ldo.unity_gain_mhz_n16             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  512.6                 no row
ldo          ldo.loop_dc_gain_db_n16            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  25.24                 no row
ldo          ldo.closed_pole_mhz_n16            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  834.7                 no row
ldo          ldo.closed_peaking_db_n16          no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.063                 no row
ldo          ldo.band_n12                       no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  7                     no row
ldo          ldo.vreg_v_n12                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3756                no row
ldo          ldo.vctrl_v_n12                    no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3712                no row
ldo          ldo.ring_ma_n12                    no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.6205                no row
ldo          ldo.load_ms_n12                    no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  4.443                 no row
ldo          ldo.load_over_iv_n12               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.69                  no row
ldo          ldo.phase_margin_deg_n12           no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  70.11                 no row
ldo          ldo.unity_gain_mhz_n12             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  449.6                 no row
ldo          ldo.loop_dc_gain_db_n12            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  24.96                 no row
ldo          ldo.closed_pole_mhz_n12            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  716.9                 no row
ldo          ldo.closed_peaking_db_n12          no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0                     no row
ldo          ldo.vlow_v                         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.2869                no row
ldo          ldo.vreg_at_vlow_v                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.2901                no row
ldo          ldo.vmid_v                         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.4003                no row
ldo          ldo.vreg_at_vmid_v                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.4041                no row
ldo          ldo.vhigh_v                        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.5232                no row
ldo          ldo.vreg_at_vhigh_v                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.5249                no row
bias         bias.icp_ua_n12                    no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  9.73012               no row
bias         bias.icp_ua_n13                    no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  10.5228               no row
bias         bias.icp_ua_n14                    no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  11.3147               no row
bias         bias.icp_ua_n15                    no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  12.1058               no row
bias         bias.icp_ua_n16                    no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  12.8961               no row
bias         bias.iu_ua                         no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  0.808194              no row
bias         bias.icp_ua_unit                   no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  0.888965              no row
bias         bias.icode_err_pct                 no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  0.713865              no row
bias         bias.vlow_v                        no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  0.286575              no row
bias         bias.vmid_v                        no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  0.399995              no row
bias         bias.vhigh_v                       no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  0.523006              no row
bias         bias.iref_off_na                   no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  2.52889               no row
bias         bias.start_ok                      no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  1                     no row
bias         bias.start_ns                      no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  105.75                no row
bias         bias.restart_ns                    no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  15.1499               no row
bias         bias.i0_rb_exponent                no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  1.71259               no row
bias         bias.r_switch_pct                  no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  1.27361               no row
bias         bias.hold_leak_pa                  no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  2296.47               no row
bias         bias.vctrl_leak_pa                 no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  3175.62               no row
bias         bias.preset_settle_ns              no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  339.201               no row
pfd          pfd.overlap_max_ps                 pfd_overlap             ff temp=105.0 vdd=0.665 wire_scale=1.0  99.08        max 160  met
pfd          pfd.input_skew_ps                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  -9.478                no row
pfd          pfd.pulses_disabled                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0                     no row
pfd          pfd.overlap_ps                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  98.753                no row
pfd          pfd.net_m20_ps                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  -23.279               no row
pfd          pfd.net_m5_ps                      no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  -6.315                no row
pfd          pfd.net_m1_ps                      no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  -2.007                no row
pfd          pfd.net_p1_ps                      no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.347                 no row
pfd          pfd.net_p5_ps                      no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5.37                  no row
pfd          pfd.net_p20_ps                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  21.369                no row
pfd          pfd.skew_up_rise_ps                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  1.446                 no row
pfd          pfd.skew_up_fall_ps                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  1.245                 no row
pfd          pfd.skew_dn_rise_ps                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.819                 no row
pfd          pfd.skew_dn_fall_ps                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.002                 no row
pfd          pfd.skew_max_ps                    no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.118                 no row
cp           cp.mismatch_max_pct                cp_mismatch             ff temp=105.0 vdd=0.665 wire_scale=1.0  0.0701       max 1.5  met
cp           cp.iref_ua                         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  11.3114               no row
cp           cp.icp_up_ua                       no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  11.4483               no row
cp           cp.icp_dn_ua                       no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  11.4421               no row
cp           cp.mismatch_030_pct                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.0701                no row
cp           cp.mismatch_042_pct                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.0543                no row
cp           cp.mismatch_055_pct                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.0044                no row
cp           cp.leak_na                         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.3936                no row
model        model.relock_ns                    relock                  ff temp=105.0 vdd=0.665 wire_scale=1.0  108          max 300  met
model        model.relock_ns                    relock_stretch          ff temp=105.0 vdd=0.665 wire_scale=1.0  108          max 150  met
model        model.bandwidth_min_mhz            bandwidth_low                                                                min 4    not measured
model        model.bandwidth_max_mhz            bandwidth_high                                                               max 12   not measured
model        model.peaking_max_db               peaking                                                                      max 1.5  not measured
model        model.bandwidth_mhz_n14_b5         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  8.35167               no row
model        model.peaking_db_n14_b5            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.919835              no row
model        model.kvco_ghz_per_v_n14_b5        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  14.6941               no row
model        model.vlock_v_n14_b5               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.375065              no row
model        model.bandwidth_mhz_n14_b6         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  7.66573               no row
model        model.peaking_db_n14_b6            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.976488              no row
model        model.kvco_ghz_per_v_n14_b6        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  13.5338               no row
model        model.vlock_v_n14_b6               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.392861              no row
model        model.bandwidth_mhz_n14_b7         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  7.07248               no row
model        model.peaking_db_n14_b7            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  1.034                 no row
model        model.kvco_ghz_per_v_n14_b7        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  12.5124               no row
model        model.vlock_v_n14_b7               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.410168              no row
model        model.band_n12                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  7                     no row
model        model.icp_ua_n12                   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  9.84465               no row
model        model.icp_dn_ua_n12                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  9.83713               no row
model        model.band_n13                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  7                     no row
model        model.icp_ua_n13                   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  10.647                no row
model        model.icp_dn_ua_n13                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  10.64                 no row
model        model.band_n14                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  6                     no row
model        model.icp_ua_n14                   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  11.4289               no row
model        model.icp_dn_ua_n14                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  11.4221               no row
model        model.band_n15                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5                     no row
model        model.icp_ua_n15                   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  12.2057               no row
model        model.icp_dn_ua_n15                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  12.1988               no row
model        model.band_n16                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5                     no row
model        model.icp_ua_n16                   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  12.9955               no row
model        model.icp_dn_ua_n16                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  12.9891               no row
model        model.vlow_v                       no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.28687               no row
model        model.vmid_v                       no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.400309              no row
model        model.vhigh_v                      no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.523201              no row
model        model.reg_pole_mhz                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  788.274               no row
model        model.div_delay_ps                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  72.1947               no row
model        model.overlap_ps                   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  94.2252               no row
model        model.r_kohm                       no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.24                  no row
model        model.c1_pf                        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  55.84                 no row
model        model.c2_pf                        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  1.432                 no row
model        model.f_mid_ghz_b0                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  6.04222               no row
model        model.f_mid_ghz_b1                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5.45424               no row
model        model.f_mid_ghz_b2                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  4.94647               no row
model        model.f_mid_ghz_b3                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  4.53821               no row
model        model.f_mid_ghz_b4                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  4.16324               no row
model        model.f_mid_ghz_b5                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.86768               no row
model        model.f_mid_ghz_b6                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.60048               no row
model        model.f_mid_ghz_b7                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.37601               no row
model        model.relock_locked                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  1                     no row
model        model.hold_ns                      no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  8                     no row
model        model.reg_start_ns                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  24                    no row
model        model.release_ns                   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  4                     no row
model        model.wake_ns                      no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  1.98606               no row
model        model.wake_margin_ns               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  22.0139               no row
model        model.wake_frequency_ghz           no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.49977               no row
model        model.wake_frequency_error_pct     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  -0.00667883           no row
model        model.droop_c1_mv                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.0285509             no row
model        model.droop_vctrl_mv               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  1.55323               no row
model        model.shared_droop_mv              no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.0666731             no row
model        model.leak_c1_pa                   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  159.428               no row
model        model.leak_vctrl_pa                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  222.422               no row
model        model.restart_error_ps             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  18.5138               no row
model        model.first_error_ps               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  19.5648               no row
model        model.restart_clock_offset_ps      no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  6.85376               no row
model        model.settle_ns                    no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0                     no row
model        model.lock_count_ns                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  64                    no row
model        model.lock_threshold_ps            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  29.9974               no row
model        model.lock_threshold_ratio         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.839928              no row
model        model.relock_droop_max_mv          no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.5                   no row
model        model.preset_error_mv              no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  7.44828               no row
model        model.long_standby_cycles          no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  279284                no row
===========  =================================  ======================  ======================================  ===========  =======  ============

ss_small_passives: --corner ss --at res_scale=0.8 --at cap_scale=0.8 --at wire_scale=1.0
----------------------------------------------------------------------------------------

===========  ============  ===========  =======
Bench        Wall minutes  CPU minutes  Outcome
===========  ============  ===========  =======
divider      11.4          20.8         ran
lock_window  6.2           11.0         ran
ring         4.9           7.0          ran
ldo          3.5                        ran
bias         0.9                        ran
pfd          2.9                        ran
cp           0.3                        ran
model        5.7           10.7         ran
===========  ============  ===========  =======

===========  =================================  ======================  ======================================================  ========  =======  =================================================
Bench        Figure                             Row                     Where                                                   Value     Limit    Verdict
===========  =================================  ======================  ======================================================  ========  =======  =================================================
divider      divider.ratio_errors               divider_ratio           ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0         max 0    met
divider      divider.switch_errors              divider_switch          ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0         max 0    met
divider      divider.periods_checked            divider_periods         ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           100       min 100  met
divider      divider.restart_errors             divider_restart         ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0         max 0    met
divider      divider.restart_cycles_n12         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           12                 no row
divider      divider.restart_cycles_n13         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           13                 no row
divider      divider.restart_cycles_n14         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           14                 no row
divider      divider.restart_cycles_n15         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           15                 no row
divider      divider.restart_cycles_n16         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           16                 no row
divider      divider.fmax_ghz                   no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           4.8                no row
lock_window  lock_window.threshold_max_ps       lock_window             ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           37        max 50   met
lock_window  lock_window.input_skew_ps          no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           -13.13             no row
lock_window  lock_window.vreg_b0_3g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.3394             no row
lock_window  lock_window.threshold_b0_3g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           37                 no row
lock_window  lock_window.ratio_b0_3g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.889              no row
lock_window  lock_window.threshold_b0_3g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           37                 no row
lock_window  lock_window.ratio_b0_3g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.888              no row
lock_window  lock_window.vreg_b0_4g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.4023             no row
lock_window  lock_window.threshold_b0_4g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           26                 no row
lock_window  lock_window.ratio_b0_4g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.831              no row
lock_window  lock_window.threshold_b0_4g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           26                 no row
lock_window  lock_window.ratio_b0_4g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.832              no row
lock_window  lock_window.vreg_b1_3g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.3622             no row
lock_window  lock_window.threshold_b1_3g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           36                 no row
lock_window  lock_window.ratio_b1_3g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.864              no row
lock_window  lock_window.threshold_b1_3g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           36                 no row
lock_window  lock_window.ratio_b1_3g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.864              no row
lock_window  lock_window.vreg_b1_4g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.4328             no row
lock_window  lock_window.threshold_b1_4g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           25                 no row
lock_window  lock_window.ratio_b1_4g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.799              no row
lock_window  lock_window.threshold_b1_4g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           25                 no row
lock_window  lock_window.ratio_b1_4g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.8                no row
lock_window  lock_window.vreg_b2_3g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.3856             no row
lock_window  lock_window.threshold_b2_3g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           36                 no row
lock_window  lock_window.ratio_b2_3g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.864              no row
lock_window  lock_window.threshold_b2_3g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           35                 no row
lock_window  lock_window.ratio_b2_3g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.84               no row
lock_window  lock_window.vreg_b2_4g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.4653             no row
lock_window  lock_window.threshold_b2_4g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           25                 no row
lock_window  lock_window.ratio_b2_4g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.799              no row
lock_window  lock_window.threshold_b2_4g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           24                 no row
lock_window  lock_window.ratio_b2_4g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.768              no row
lock_window  lock_window.vreg_b3_3g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.4084             no row
lock_window  lock_window.threshold_b3_3g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           35                 no row
lock_window  lock_window.ratio_b3_3g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.84               no row
lock_window  lock_window.threshold_b3_3g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           35                 no row
lock_window  lock_window.ratio_b3_3g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.84               no row
lock_window  lock_window.vreg_b3_4g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.4978             no row
lock_window  lock_window.threshold_b3_4g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           23.9               no row
lock_window  lock_window.ratio_b3_4g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.766              no row
lock_window  lock_window.threshold_b3_4g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           24                 no row
lock_window  lock_window.ratio_b3_4g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.768              no row
lock_window  lock_window.vreg_b4_3g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.4333             no row
lock_window  lock_window.threshold_b4_3g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           35                 no row
lock_window  lock_window.ratio_b4_3g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.84               no row
lock_window  lock_window.threshold_b4_3g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           34                 no row
lock_window  lock_window.ratio_b4_3g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.816              no row
lock_window  lock_window.vreg_b4_4g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.5352             no row
lock_window  lock_window.threshold_b4_4g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           23.9               no row
lock_window  lock_window.ratio_b4_4g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.766              no row
lock_window  lock_window.threshold_b4_4g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           23                 no row
lock_window  lock_window.ratio_b4_4g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.736              no row
lock_window  lock_window.vreg_b5_3g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.4568             no row
lock_window  lock_window.threshold_b5_3g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           35                 no row
lock_window  lock_window.ratio_b5_3g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.84               no row
lock_window  lock_window.threshold_b5_3g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           34                 no row
lock_window  lock_window.ratio_b5_3g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.816              no row
lock_window  lock_window.vreg_b6_3g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.482              no row
lock_window  lock_window.threshold_b6_3g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           34                 no row
lock_window  lock_window.ratio_b6_3g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.815              no row
lock_window  lock_window.threshold_b6_3g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           34                 no row
lock_window  lock_window.ratio_b6_3g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.816              no row
lock_window  lock_window.vreg_b7_3g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.5069             no row
lock_window  lock_window.threshold_b7_3g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           34                 no row
lock_window  lock_window.ratio_b7_3g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.815              no row
lock_window  lock_window.threshold_b7_3g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           33                 no row
lock_window  lock_window.ratio_b7_3g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.792              no row
lock_window  lock_window.threshold_min_ps       no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           23                 no row
ring         ring.f_low_ghz                     range_low               ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.9595    max 3    met
ring         ring.f_low_ghz                     range_low               ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  1.2906    max 3    met
ring         ring.f_high_ghz                    range_high              ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    6.5082    min 4    met
ring         ring.f_high_ghz                    range_high              ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  6.0143    min 4    met
ring         ring.overlap_min_pct               band_overlap            ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    218.03    min 3    met
ring         ring.overlap_min_pct               band_overlap            ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  121.33    min 3    met
ring         ring.start_ns                      ring_start              ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2.033     max 40   met
ring         ring.start_ns                      ring_start              ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.066     max 40   met
ring         ring.f_vlow_ghz_b0                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.8398             no row
ring         ring.f_vhigh_ghz_b0                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    6.5082             no row
ring         ring.f_vlow_ghz_b1                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.6311             no row
ring         ring.f_vhigh_ghz_b1                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    5.8511             no row
ring         ring.f_vlow_ghz_b2                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.4587             no row
ring         ring.f_vhigh_ghz_b2                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    5.2789             no row
ring         ring.f_vlow_ghz_b3                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.3242             no row
ring         ring.f_vhigh_ghz_b3                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.8194             no row
ring         ring.f_vlow_ghz_b4                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.204              no row
ring         ring.f_vhigh_ghz_b4                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.3967             no row
ring         ring.f_vlow_ghz_b5                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.111              no row
ring         ring.f_vhigh_ghz_b5                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.0661             no row
ring         ring.f_vlow_ghz_b6                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.0282             no row
ring         ring.f_vhigh_ghz_b6                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.7685             no row
ring         ring.f_vlow_ghz_b7                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.9595             no row
ring         ring.f_vhigh_ghz_b7                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.5202             no row
ring         ring.regulator_error_max_mv        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    -3.13              no row
ring         ring.f_mid_ghz_b0                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.2687             no row
ring         ring.kvco_over_f_b0                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.598              no row
ring         ring.kvco_ghz_per_v_b0             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    19.627             no row
ring         ring.band_ratio_b0                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0                  no row
ring         ring.f_mid_ghz_b1                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.807              no row
ring         ring.kvco_over_f_b1                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.67               no row
ring         ring.kvco_ghz_per_v_b1             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    17.777             no row
ring         ring.band_ratio_b1                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.1213             no row
ring         ring.f_mid_ghz_b2                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.4173             no row
ring         ring.kvco_over_f_b2                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.712              no row
ring         ring.kvco_ghz_per_v_b2             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    16.104             no row
ring         ring.band_ratio_b2                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.2491             no row
ring         ring.f_mid_ghz_b3                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.1095             no row
ring         ring.kvco_over_f_b3                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.73               no row
ring         ring.kvco_ghz_per_v_b3             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    14.706             no row
ring         ring.band_ratio_b3                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.3728             no row
ring         ring.f_mid_ghz_b4                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2.8315             no row
ring         ring.kvco_over_f_b4                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.748              no row
ring         ring.kvco_ghz_per_v_b4             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    13.445             no row
ring         ring.band_ratio_b4                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.5075             no row
ring         ring.f_mid_ghz_b5                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2.6153             no row
ring         ring.kvco_over_f_b5                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.755              no row
ring         ring.kvco_ghz_per_v_b5             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    12.435             no row
ring         ring.band_ratio_b5                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.6322             no row
ring         ring.f_mid_ghz_b6                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2.4221             no row
ring         ring.kvco_over_f_b6                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.753              no row
ring         ring.kvco_ghz_per_v_b6             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    11.513             no row
ring         ring.band_ratio_b6                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.7624             no row
ring         ring.f_mid_ghz_b7                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2.2614             no row
ring         ring.kvco_over_f_b7                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.761              no row
ring         ring.kvco_ghz_per_v_b7             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    10.767             no row
ring         ring.band_ratio_b7                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.8876             no row
ring         ring.regulator_pole_mhz            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    587.3              no row
ring         ring.supply_ma                     no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.652              no row
ring         ring.supply_f_ghz                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.989              no row
ring         ring.f_vlow_ghz_b0                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.4484             no row
ring         ring.f_vhigh_ghz_b0                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  6.0143             no row
ring         ring.f_vlow_ghz_b1                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.1765             no row
ring         ring.f_vhigh_ghz_b1                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  5.4189             no row
ring         ring.f_vlow_ghz_b2                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  1.9509             no row
ring         ring.f_vhigh_ghz_b2                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  4.8967             no row
ring         ring.f_vlow_ghz_b3                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  1.7738             no row
ring         ring.f_vhigh_ghz_b3                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  4.4754             no row
ring         ring.f_vlow_ghz_b4                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  1.6155             no row
ring         ring.f_vhigh_ghz_b4                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  4.0893             no row
ring         ring.f_vlow_ghz_b5                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  1.4919             no row
ring         ring.f_vhigh_ghz_b5                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.7836             no row
ring         ring.f_vlow_ghz_b6                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  1.3821             no row
ring         ring.f_vhigh_ghz_b6                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.5095             no row
ring         ring.f_vlow_ghz_b7                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  1.2906             no row
ring         ring.f_vhigh_ghz_b7                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.28               no row
ring         ring.regulator_error_max_mv        no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  -5.44              no row
ring         ring.f_mid_ghz_b0                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  4.3328             no row
ring         ring.kvco_over_f_b0                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.433              no row
ring         ring.kvco_ghz_per_v_b0             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  14.873             no row
ring         ring.band_ratio_b0                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0                  no row
ring         ring.f_mid_ghz_b1                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.8777             no row
ring         ring.kvco_over_f_b1                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.502              no row
ring         ring.kvco_ghz_per_v_b1             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  13.579             no row
ring         ring.band_ratio_b1                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.1174             no row
ring         ring.f_mid_ghz_b2                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.4898             no row
ring         ring.kvco_over_f_b2                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.522              no row
ring         ring.kvco_ghz_per_v_b2             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  12.291             no row
ring         ring.band_ratio_b2                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.2416             no row
ring         ring.f_mid_ghz_b3                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.1814             no row
ring         ring.kvco_over_f_b3                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.55               no row
ring         ring.kvco_ghz_per_v_b3             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  11.293             no row
ring         ring.band_ratio_b3                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.3619             no row
ring         ring.f_mid_ghz_b4                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.901              no row
ring         ring.kvco_over_f_b4                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.542              no row
ring         ring.kvco_ghz_per_v_b4             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  10.274             no row
ring         ring.band_ratio_b4                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.4935             no row
ring         ring.f_mid_ghz_b5                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.682              no row
ring         ring.kvco_over_f_b5                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.559              no row
ring         ring.kvco_ghz_per_v_b5             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  9.545              no row
ring         ring.band_ratio_b5                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.6155             no row
ring         ring.f_mid_ghz_b6                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.4861             no row
ring         ring.kvco_over_f_b6                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.561              no row
ring         ring.kvco_ghz_per_v_b6             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  8.853              no row
ring         ring.band_ratio_b6                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.7428             no row
ring         ring.f_mid_ghz_b7                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.3225             no row
ring         ring.kvco_over_f_b7                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.565              no row
ring         ring.kvco_ghz_per_v_b7             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  8.28               no row
ring         ring.band_ratio_b7                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.8655             no row
ring         ring.regulator_pole_mhz            no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  413                no row
ring         ring.supply_ma                     no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  1.754              no row
ring         ring.supply_f_ghz                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  4.0159             no row
ldo          ldo.regulator_phase_margin_deg     regulator_phase_margin  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    47.85     min 45   met
ldo          ldo.regulator_phase_margin_deg     regulator_phase_margin  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  72.06     min 45   met
ldo          ldo.unity_gain_mhz                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    574.6              no row
ldo          ldo.load_ms                        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.144              no row
ldo          ldo.worst_n                        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    12                 no row
ldo          ldo.band_n16                       no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0                  no row
ldo          ldo.vreg_v_n16                     no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.4086             no row
ldo          ldo.vctrl_v_n16                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.4065             no row
ldo          ldo.ring_ma_n16                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.4218             no row
ldo          ldo.load_ms_n16                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.281              no row
ldo          ldo.load_over_iv_n16               no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.178              no row
ldo          ldo.phase_margin_deg_n16           no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    48.13              no row
ldo          ldo.unity_gain_mhz_n16             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    585.7              no row
ldo          ldo.loop_dc_gain_db_n16            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    31.73              no row
ldo          ldo.closed_pole_mhz_n16            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    955                no row
ldo          ldo.closed_peaking_db_n16          no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2.016              no row
ldo          ldo.band_n12                       no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2                  no row
ldo          ldo.vreg_v_n12                     no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.3966             no row
ldo          ldo.vctrl_v_n12                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.3944             no row
ldo          ldo.ring_ma_n12                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.3841             no row
ldo          ldo.load_ms_n12                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.144              no row
ldo          ldo.load_over_iv_n12               no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.246              no row
ldo          ldo.phase_margin_deg_n12           no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    47.85              no row
ldo          ldo.unity_gain_mhz_n12             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    574.6              no row
ldo          ldo.loop_dc_gain_db_n12            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    31.96              no row
ldo          ldo.closed_pole_mhz_n12            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    936.3              no row
ldo          ldo.closed_peaking_db_n12          no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2.059              no row
ldo          ldo.vlow_v                         no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.289              no row
ldo          ldo.vreg_at_vlow_v                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.2897             no row
ldo          ldo.vmid_v                         no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.4018             no row
ldo          ldo.vreg_at_vmid_v                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.404              no row
ldo          ldo.vhigh_v                        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.524              no row
ldo          ldo.vreg_at_vhigh_v                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.5264             no row
ldo          ldo.unity_gain_mhz                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  343.1              no row
ldo          ldo.load_ms                        no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.03               no row
ldo          ldo.worst_n                        no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  12                 no row
ldo          ldo.band_n16                       no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0                  no row
ldo          ldo.vreg_v_n16                     no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.4026             no row
ldo          ldo.vctrl_v_n16                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.3981             no row
ldo          ldo.ring_ma_n16                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.447              no row
ldo          ldo.load_ms_n16                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.917              no row
ldo          ldo.load_over_iv_n16               no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.627              no row
ldo          ldo.phase_margin_deg_n16           no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  72.39              no row
ldo          ldo.unity_gain_mhz_n16             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  336.6              no row
ldo          ldo.loop_dc_gain_db_n16            no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  25.31              no row
ldo          ldo.closed_pole_mhz_n16            no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  523.9              no row
ldo          ldo.closed_peaking_db_n16          no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0                  no row
ldo          ldo.band_n12                       no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3                  no row
ldo          ldo.vreg_v_n12                     no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.4086             no row
ldo          ldo.vctrl_v_n12                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.4042             no row
ldo          ldo.ring_ma_n12                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.4678             no row
ldo          ldo.load_ms_n12                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.03               no row
ldo          ldo.load_over_iv_n12               no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.647              no row
ldo          ldo.phase_margin_deg_n12           no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  72.06              no row
ldo          ldo.unity_gain_mhz_n12             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  343.1              no row
ldo          ldo.loop_dc_gain_db_n12            no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  25.19              no row
ldo          ldo.closed_pole_mhz_n12            no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  536.1              no row
ldo          ldo.closed_peaking_db_n12          no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0                  no row
ldo          ldo.vlow_v                         no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.2908             no row
ldo          ldo.vreg_at_vlow_v                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.2934             no row
ldo          ldo.vmid_v                         no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.403              no row
ldo          ldo.vreg_at_vmid_v                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.4077             no row
ldo          ldo.vhigh_v                        no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.5247             no row
ldo          ldo.vreg_at_vhigh_v                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.5282             no row
bias         bias.icp_ua_n12                    no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           11.2952            no row
bias         bias.icp_ua_n13                    no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           12.2058            no row
bias         bias.icp_ua_n14                    no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           13.1122            no row
bias         bias.icp_ua_n15                    no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           14.0141            no row
bias         bias.icp_ua_n16                    no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           14.9108            no row
bias         bias.iu_ua                         no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           0.936586           no row
bias         bias.icp_ua_unit                   no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           1.01783            no row
bias         bias.icode_err_pct                 no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           0.6196             no row
bias         bias.vlow_v                        no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           0.290553           no row
bias         bias.vmid_v                        no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           0.402812           no row
bias         bias.vhigh_v                       no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           0.524523           no row
bias         bias.iref_off_na                   no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           1.63432            no row
bias         bias.start_ok                      no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           1                  no row
bias         bias.start_ns                      no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           104.75             no row
bias         bias.restart_ns                    no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           18.5939            no row
bias         bias.i0_rb_exponent                no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           1.16268            no row
bias         bias.r_switch_pct                  no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           2.19225            no row
bias         bias.hold_leak_pa                  no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           1347.98            no row
bias         bias.vctrl_leak_pa                 no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           1848.51            no row
bias         bias.preset_settle_ns              no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           383.789            no row
pfd          pfd.overlap_max_ps                 pfd_overlap             ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           146.496   max 160  met
pfd          pfd.input_skew_ps                  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           -13.126            no row
pfd          pfd.pulses_disabled                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0                  no row
pfd          pfd.overlap_ps                     no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           146.054            no row
pfd          pfd.net_m20_ps                     no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           -23.682            no row
pfd          pfd.net_m5_ps                      no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           -5.96              no row
pfd          pfd.net_m1_ps                      no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           -1.77              no row
pfd          pfd.net_p1_ps                      no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.578              no row
pfd          pfd.net_p5_ps                      no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           5.597              no row
pfd          pfd.net_p20_ps                     no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           21.935             no row
pfd          pfd.skew_up_rise_ps                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           1.855              no row
pfd          pfd.skew_up_fall_ps                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           2.05               no row
pfd          pfd.skew_dn_rise_ps                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           1.357              no row
pfd          pfd.skew_dn_fall_ps                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           2.897              no row
pfd          pfd.skew_max_ps                    no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           2.99               no row
cp           cp.mismatch_max_pct                cp_mismatch             ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.0973    max 1.5  met
cp           cp.iref_ua                         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           13.0733            no row
cp           cp.icp_up_ua                       no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           12.9693            no row
cp           cp.icp_dn_ua                       no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           12.9669            no row
cp           cp.mismatch_030_pct                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.0067             no row
cp           cp.mismatch_042_pct                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.0186             no row
cp           cp.mismatch_055_pct                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.0973             no row
cp           cp.leak_na                         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           1.0845             no row
model        model.bandwidth_min_mhz            bandwidth_low           ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           6.62645   min 4    met
model        model.bandwidth_max_mhz            bandwidth_high          ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           10.4336   max 12   met
model        model.peaking_max_db               peaking                 ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           1.089     max 1.5  met
model        model.relock_ns                    relock                                                                                    max 300  not measured, outside the row's corners
model        model.relock_ns                    relock_stretch                                                                            max 150  not measured (stretch), outside the row's corners
model        model.bandwidth_mhz_n12_b2         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  8.37               no row
model        model.peaking_db_n12_b2            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.923662           no row
model        model.kvco_ghz_per_v_n12_b2        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  12.8007            no row
model        model.vlock_v_n12_b2               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.38082            no row
model        model.bandwidth_mhz_n12_b3         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  7.48288            no row
model        model.peaking_db_n12_b3            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.998482           no row
model        model.kvco_ghz_per_v_n12_b3        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  11.5074            no row
model        model.vlock_v_n12_b3               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.403824           no row
model        model.bandwidth_mhz_n12_b4         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  6.62645            no row
model        model.peaking_db_n12_b4            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  1.089              no row
model        model.kvco_ghz_per_v_n12_b4        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  10.2226            no row
model        model.vlock_v_n12_b4               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.429311           no row
model        model.bandwidth_mhz_n13_b1         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  9.31752            no row
model        model.peaking_db_n13_b1            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.858852           no row
model        model.kvco_ghz_per_v_n13_b1        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  14.1994            no row
model        model.vlock_v_n13_b1               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.374599           no row
model        model.bandwidth_mhz_n13_b2         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  8.18959            no row
model        model.peaking_db_n13_b2            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.937616           no row
model        model.kvco_ghz_per_v_n13_b2        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  12.592             no row
model        model.vlock_v_n13_b2               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.400502           no row
model        model.bandwidth_mhz_n13_b3         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  7.25594            no row
model        model.peaking_db_n13_b3            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  1.02045            no row
model        model.kvco_ghz_per_v_n13_b3        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  11.2201            no row
model        model.vlock_v_n13_b3               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.425811           no row
model        model.bandwidth_mhz_n14_b0         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  10.4336            no row
model        model.peaking_db_n14_b0            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.796845           no row
model        model.kvco_ghz_per_v_n14_b0        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  15.8046            no row
model        model.vlock_v_n14_b0               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.365675           no row
model        model.bandwidth_mhz_n14_b1         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  9.13543            no row
model        model.peaking_db_n14_b1            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.870315           no row
model        model.kvco_ghz_per_v_n14_b1        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  13.9991            no row
model        model.vlock_v_n14_b1               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.392325           no row
model        model.bandwidth_mhz_n14_b2         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  7.95883            no row
model        model.peaking_db_n14_b2            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.956348           no row
model        model.kvco_ghz_per_v_n14_b2        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  12.3104            no row
model        model.vlock_v_n14_b2               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.420571           no row
model        model.bandwidth_mhz_n15_b0         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  10.2454            no row
model        model.peaking_db_n15_b0            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.806414           no row
model        model.kvco_ghz_per_v_n15_b0        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  15.6077            no row
model        model.vlock_v_n15_b0               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.381587           no row
model        model.bandwidth_mhz_n15_b1         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  8.90594            no row
model        model.peaking_db_n15_b1            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.885395           no row
model        model.kvco_ghz_per_v_n15_b1        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  13.7335            no row
model        model.vlock_v_n15_b1               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.410347           no row
model        model.bandwidth_mhz_n15_b2         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  7.67566            no row
model        model.peaking_db_n15_b2            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.980809           no row
model        model.kvco_ghz_per_v_n15_b2        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  11.9491            no row
model        model.vlock_v_n15_b2               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.441171           no row
model        model.bandwidth_mhz_n16_b0         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  10.0142            no row
model        model.peaking_db_n16_b0            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.818626           no row
model        model.kvco_ghz_per_v_n16_b0        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  15.3548            no row
model        model.vlock_v_n16_b0               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.397731           no row
model        model.bandwidth_mhz_n16_b1         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  8.62774            no row
model        model.peaking_db_n16_b1            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.904694           no row
model        model.kvco_ghz_per_v_n16_b1        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  13.3974            no row
model        model.vlock_v_n16_b1               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.428769           no row
model        model.band_n12                     no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  3                  no row
model        model.icp_ua_n12                   no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  11.2193            no row
model        model.icp_dn_ua_n12                no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  11.2171            no row
model        model.band_n13                     no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  2                  no row
model        model.icp_ua_n13                   no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  12.0928            no row
model        model.icp_dn_ua_n13                no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  12.0908            no row
model        model.band_n14                     no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  1                  no row
model        model.icp_ua_n14                   no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  12.9547            no row
model        model.icp_dn_ua_n14                no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  12.9528            no row
model        model.band_n15                     no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  1                  no row
model        model.icp_ua_n15                   no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  13.8236            no row
model        model.icp_dn_ua_n15                no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  13.8217            no row
model        model.band_n16                     no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0                  no row
model        model.icp_ua_n16                   no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  14.6643            no row
model        model.icp_dn_ua_n16                no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  14.6626            no row
model        model.vlow_v                       no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.290766           no row
model        model.vmid_v                       no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.403037           no row
model        model.vhigh_v                      no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.524662           no row
model        model.reg_pole_mhz                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  516.714            no row
model        model.div_delay_ps                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  98.6095            no row
model        model.overlap_ps                   no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  139.94             no row
model        model.r_kohm                       no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  3.24               no row
model        model.c1_pf                        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  55.84              no row
model        model.c2_pf                        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  1.432              no row
model        model.f_mid_ghz_b0                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  4.08121            no row
model        model.f_mid_ghz_b1                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  3.64917            no row
model        model.f_mid_ghz_b2                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  3.28187            no row
model        model.f_mid_ghz_b3                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  2.99093            no row
model        model.f_mid_ghz_b4                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  2.72707            no row
model        model.f_mid_ghz_b5                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  2.52115            no row
model        model.f_mid_ghz_b6                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  2.3366             no row
model        model.f_mid_ghz_b7                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  2.18292            no row
model        model.bandwidth_mhz_n12_b2         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           8.37               no row
model        model.peaking_db_n12_b2            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.923662           no row
model        model.kvco_ghz_per_v_n12_b2        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           12.8007            no row
model        model.vlock_v_n12_b2               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.38082            no row
model        model.bandwidth_mhz_n12_b3         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           7.48288            no row
model        model.peaking_db_n12_b3            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.998482           no row
model        model.kvco_ghz_per_v_n12_b3        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           11.5074            no row
model        model.vlock_v_n12_b3               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.403824           no row
model        model.bandwidth_mhz_n12_b4         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           6.62645            no row
model        model.peaking_db_n12_b4            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           1.089              no row
model        model.kvco_ghz_per_v_n12_b4        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           10.2226            no row
model        model.vlock_v_n12_b4               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.429311           no row
model        model.bandwidth_mhz_n13_b1         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           9.31752            no row
model        model.peaking_db_n13_b1            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.858852           no row
model        model.kvco_ghz_per_v_n13_b1        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           14.1994            no row
model        model.vlock_v_n13_b1               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.374599           no row
model        model.bandwidth_mhz_n13_b2         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           8.18959            no row
model        model.peaking_db_n13_b2            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.937616           no row
model        model.kvco_ghz_per_v_n13_b2        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           12.592             no row
model        model.vlock_v_n13_b2               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.400502           no row
model        model.bandwidth_mhz_n13_b3         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           7.25594            no row
model        model.peaking_db_n13_b3            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           1.02045            no row
model        model.kvco_ghz_per_v_n13_b3        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           11.2201            no row
model        model.vlock_v_n13_b3               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.425811           no row
model        model.bandwidth_mhz_n14_b0         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           10.4336            no row
model        model.peaking_db_n14_b0            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.796845           no row
model        model.kvco_ghz_per_v_n14_b0        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           15.8046            no row
model        model.vlock_v_n14_b0               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.365675           no row
model        model.bandwidth_mhz_n14_b1         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           9.13543            no row
model        model.peaking_db_n14_b1            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.870315           no row
model        model.kvco_ghz_per_v_n14_b1        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           13.9991            no row
model        model.vlock_v_n14_b1               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.392325           no row
model        model.bandwidth_mhz_n14_b2         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           7.95883            no row
model        model.peaking_db_n14_b2            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.956348           no row
model        model.kvco_ghz_per_v_n14_b2        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           12.3104            no row
model        model.vlock_v_n14_b2               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.420571           no row
model        model.bandwidth_mhz_n15_b0         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           10.2454            no row
model        model.peaking_db_n15_b0            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.806414           no row
model        model.kvco_ghz_per_v_n15_b0        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           15.6077            no row
model        model.vlock_v_n15_b0               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.381587           no row
model        model.bandwidth_mhz_n15_b1         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           8.90594            no row
model        model.peaking_db_n15_b1            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.885395           no row
model        model.kvco_ghz_per_v_n15_b1        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           13.7335            no row
model        model.vlock_v_n15_b1               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.410347           no row
model        model.bandwidth_mhz_n15_b2         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           7.67566            no row
model        model.peaking_db_n15_b2            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.980809           no row
model        model.kvco_ghz_per_v_n15_b2        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           11.9491            no row
model        model.vlock_v_n15_b2               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.441171           no row
model        model.bandwidth_mhz_n16_b0         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           10.0142            no row
model        model.peaking_db_n16_b0            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.818626           no row
model        model.kvco_ghz_per_v_n16_b0        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           15.3548            no row
model        model.vlock_v_n16_b0               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.397731           no row
model        model.bandwidth_mhz_n16_b1         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           8.62774            no row
model        model.peaking_db_n16_b1            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.904694           no row
model        model.kvco_ghz_per_v_n16_b1        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           13.3974            no row
model        model.vlock_v_n16_b1               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.428769           no row
model        model.band_n12                     no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           3                  no row
model        model.icp_ua_n12                   no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           11.2193            no row
model        model.icp_dn_ua_n12                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           11.2171            no row
model        model.band_n13                     no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           2                  no row
model        model.icp_ua_n13                   no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           12.0928            no row
model        model.icp_dn_ua_n13                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           12.0908            no row
model        model.band_n14                     no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           1                  no row
model        model.icp_ua_n14                   no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           12.9547            no row
model        model.icp_dn_ua_n14                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           12.9528            no row
model        model.band_n15                     no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           1                  no row
model        model.icp_ua_n15                   no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           13.8236            no row
model        model.icp_dn_ua_n15                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           13.8217            no row
model        model.band_n16                     no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0                  no row
model        model.icp_ua_n16                   no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           14.6643            no row
model        model.icp_dn_ua_n16                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           14.6626            no row
model        model.vlow_v                       no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.290766           no row
model        model.vmid_v                       no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.403037           no row
model        model.vhigh_v                      no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.524662           no row
model        model.reg_pole_mhz                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           516.714            no row
model        model.div_delay_ps                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           98.6095            no row
model        model.overlap_ps                   no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           139.94             no row
model        model.r_kohm                       no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           3.24               no row
model        model.c1_pf                        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           55.84              no row
model        model.c2_pf                        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           1.432              no row
model        model.f_mid_ghz_b0                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           4.08121            no row
model        model.f_mid_ghz_b1                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           3.64917            no row
model        model.f_mid_ghz_b2                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           3.28187            no row
model        model.f_mid_ghz_b3                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           2.99093            no row
model        model.f_mid_ghz_b4                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           2.72707            no row
model        model.f_mid_ghz_b5                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           2.52115            no row
model        model.f_mid_ghz_b6                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           2.3366             no row
model        model.f_mid_ghz_b7                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           2.18292            no row
===========  =================================  ======================  ======================================================  ========  =======  =================================================

ff_large_passives: --corner ff --at res_scale=1.2 --at cap_scale=1.2 --at wire_scale=1.0
----------------------------------------------------------------------------------------

===========  ============  ===========  ============================================================================
Bench        Wall minutes  CPU minutes  Outcome
===========  ============  ===========  ============================================================================
divider      15.3          25.6         ran
lock_window  8.1           13.4         ran
ring         4.8           6.7          ran
ldo          2.1                        ran
bias         0.8                        ran
pfd          2.9                        ran
cp           0.3                        ran
model        6.6                        failed: ff_large_passives/model/spec/values.csv is missing; the log is empty
===========  ============  ===========  ============================================================================

===========  =================================  ======================  ======================================================  =========  =======  =======
Bench        Figure                             Row                     Where                                                   Value      Limit    Verdict
===========  =================================  ======================  ======================================================  =========  =======  =======
divider      divider.ratio_errors               divider_ratio           ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0          max 0    met
divider      divider.switch_errors              divider_switch          ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0          max 0    met
divider      divider.periods_checked            divider_periods         ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           100        min 100  met
divider      divider.restart_errors             divider_restart         ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0          max 0    met
divider      divider.restart_cycles_n12         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           12                  no row
divider      divider.restart_cycles_n13         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           13                  no row
divider      divider.restart_cycles_n14         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           14                  no row
divider      divider.restart_cycles_n15         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           15                  no row
divider      divider.restart_cycles_n16         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           16                  no row
divider      divider.fmax_ghz                   no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           4.8                 no row
lock_window  lock_window.threshold_max_ps       lock_window             ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           39         max 50   met
lock_window  lock_window.input_skew_ps          no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           -7.62               no row
lock_window  lock_window.vreg_b0_3g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.3352              no row
lock_window  lock_window.threshold_b0_3g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           39                  no row
lock_window  lock_window.ratio_b0_3g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.936               no row
lock_window  lock_window.threshold_b0_3g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           38                  no row
lock_window  lock_window.ratio_b0_3g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.912               no row
lock_window  lock_window.vreg_b0_4g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.3778              no row
lock_window  lock_window.threshold_b0_4g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           28.1                no row
lock_window  lock_window.ratio_b0_4g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.9                 no row
lock_window  lock_window.threshold_b0_4g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           28                  no row
lock_window  lock_window.ratio_b0_4g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.897               no row
lock_window  lock_window.vreg_b1_3g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.3526              no row
lock_window  lock_window.threshold_b1_3g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           39                  no row
lock_window  lock_window.ratio_b1_3g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.936               no row
lock_window  lock_window.threshold_b1_3g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           38                  no row
lock_window  lock_window.ratio_b1_3g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.912               no row
lock_window  lock_window.vreg_b1_4g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.4006              no row
lock_window  lock_window.threshold_b1_4g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           28.1                no row
lock_window  lock_window.ratio_b1_4g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.9                 no row
lock_window  lock_window.threshold_b1_4g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           28                  no row
lock_window  lock_window.ratio_b1_4g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.897               no row
lock_window  lock_window.vreg_b2_3g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.3702              no row
lock_window  lock_window.threshold_b2_3g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           39                  no row
lock_window  lock_window.ratio_b2_3g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.936               no row
lock_window  lock_window.threshold_b2_3g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           38                  no row
lock_window  lock_window.ratio_b2_3g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.912               no row
lock_window  lock_window.vreg_b2_4g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.4242              no row
lock_window  lock_window.threshold_b2_4g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           28.1                no row
lock_window  lock_window.ratio_b2_4g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.9                 no row
lock_window  lock_window.threshold_b2_4g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           27                  no row
lock_window  lock_window.ratio_b2_4g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.865               no row
lock_window  lock_window.vreg_b3_3g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.3872              no row
lock_window  lock_window.threshold_b3_3g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           38                  no row
lock_window  lock_window.ratio_b3_3g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.912               no row
lock_window  lock_window.threshold_b3_3g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           37                  no row
lock_window  lock_window.ratio_b3_3g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.888               no row
lock_window  lock_window.vreg_b3_4g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.4476              no row
lock_window  lock_window.threshold_b3_4g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           28.1                no row
lock_window  lock_window.ratio_b3_4g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.9                 no row
lock_window  lock_window.threshold_b3_4g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           27                  no row
lock_window  lock_window.ratio_b3_4g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.864               no row
lock_window  lock_window.vreg_b4_3g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.4052              no row
lock_window  lock_window.threshold_b4_3g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           38                  no row
lock_window  lock_window.ratio_b4_3g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.912               no row
lock_window  lock_window.threshold_b4_3g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           37                  no row
lock_window  lock_window.ratio_b4_3g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.888               no row
lock_window  lock_window.vreg_b4_4g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.4732              no row
lock_window  lock_window.threshold_b4_4g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           28.1                no row
lock_window  lock_window.ratio_b4_4g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.9                 no row
lock_window  lock_window.threshold_b4_4g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           27                  no row
lock_window  lock_window.ratio_b4_4g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.865               no row
lock_window  lock_window.vreg_b5_3g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.4225              no row
lock_window  lock_window.threshold_b5_3g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           38                  no row
lock_window  lock_window.ratio_b5_3g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.912               no row
lock_window  lock_window.threshold_b5_3g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           37                  no row
lock_window  lock_window.ratio_b5_3g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.888               no row
lock_window  lock_window.vreg_b5_4g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.4981              no row
lock_window  lock_window.threshold_b5_4g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           28.1                no row
lock_window  lock_window.ratio_b5_4g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.9                 no row
lock_window  lock_window.threshold_b5_4g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           27                  no row
lock_window  lock_window.ratio_b5_4g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.864               no row
lock_window  lock_window.vreg_b6_3g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.4406              no row
lock_window  lock_window.threshold_b6_3g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           38                  no row
lock_window  lock_window.ratio_b6_3g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.912               no row
lock_window  lock_window.threshold_b6_3g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           37                  no row
lock_window  lock_window.ratio_b6_3g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.888               no row
lock_window  lock_window.vreg_b6_4g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.5249              no row
lock_window  lock_window.threshold_b6_4g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           28.1                no row
lock_window  lock_window.ratio_b6_4g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.9                 no row
lock_window  lock_window.threshold_b6_4g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           27                  no row
lock_window  lock_window.ratio_b6_4g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.864               no row
lock_window  lock_window.vreg_b7_3g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.4588              no row
lock_window  lock_window.threshold_b7_3g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           38                  no row
lock_window  lock_window.ratio_b7_3g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.912               no row
lock_window  lock_window.threshold_b7_3g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           37                  no row
lock_window  lock_window.ratio_b7_3g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.888               no row
lock_window  lock_window.threshold_min_ps       no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           27                  no row
ring         ring.f_low_ghz                     range_low               ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1.1346     max 3    met
ring         ring.f_low_ghz                     range_low               ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1.5089     max 3    met
ring         ring.f_high_ghz                    range_high              ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    7.5158     min 4    met
ring         ring.f_high_ghz                    range_high              ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  7.0048     min 4    met
ring         ring.overlap_min_pct               band_overlap            ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    196.79     min 3    met
ring         ring.overlap_min_pct               band_overlap            ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  110.91     min 3    met
ring         ring.start_ns                      ring_start              ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.038      max 40   met
ring         ring.start_ns                      ring_start              ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.052      max 40   met
ring         ring.f_vlow_ghz_b0                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.2622              no row
ring         ring.f_vhigh_ghz_b0                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    7.5158              no row
ring         ring.f_vlow_ghz_b1                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1.9856              no row
ring         ring.f_vhigh_ghz_b1                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    6.714               no row
ring         ring.f_vlow_ghz_b2                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1.7633              no row
ring         ring.f_vhigh_ghz_b2                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    6.0326              no row
ring         ring.f_vlow_ghz_b3                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1.5902              no row
ring         ring.f_vhigh_ghz_b3                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    5.4787              no row
ring         ring.f_vlow_ghz_b4                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1.4405              no row
ring         ring.f_vhigh_ghz_b4                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.9864              no row
ring         ring.f_vlow_ghz_b5                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1.3228              no row
ring         ring.f_vhigh_ghz_b5                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.5919              no row
ring         ring.f_vlow_ghz_b6                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1.2202              no row
ring         ring.f_vhigh_ghz_b6                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.2439              no row
ring         ring.f_vlow_ghz_b7                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1.1346              no row
ring         ring.f_vhigh_ghz_b7                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    3.9514              no row
ring         ring.regulator_error_max_mv        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.9                 no row
ring         ring.f_mid_ghz_b0                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.9937              no row
ring         ring.kvco_over_f_b0                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.391               no row
ring         ring.kvco_ghz_per_v_b0             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    21.928              no row
ring         ring.band_ratio_b0                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0                   no row
ring         ring.f_mid_ghz_b1                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.4183              no row
ring         ring.kvco_over_f_b1                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.478               no row
ring         ring.kvco_ghz_per_v_b1             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    19.784              no row
ring         ring.band_ratio_b1                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.1302              no row
ring         ring.f_mid_ghz_b2                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    3.9437              no row
ring         ring.kvco_over_f_b2                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.523               no row
ring         ring.kvco_ghz_per_v_b2             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    17.838              no row
ring         ring.band_ratio_b2                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.2663              no row
ring         ring.f_mid_ghz_b3                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    3.568               no row
ring         ring.kvco_over_f_b3                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.556               no row
ring         ring.kvco_ghz_per_v_b3             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    16.257              no row
ring         ring.band_ratio_b3                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.3996              no row
ring         ring.f_mid_ghz_b4                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    3.2394              no row
ring         ring.kvco_over_f_b4                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.557               no row
ring         ring.kvco_ghz_per_v_b4             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    14.762              no row
ring         ring.band_ratio_b4                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.5416              no row
ring         ring.f_mid_ghz_b5                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.9788              no row
ring         ring.kvco_over_f_b5                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.577               no row
ring         ring.kvco_ghz_per_v_b5             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    13.634              no row
ring         ring.band_ratio_b5                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.6764              no row
ring         ring.f_mid_ghz_b6                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.7505              no row
ring         ring.kvco_over_f_b6                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.575               no row
ring         ring.kvco_ghz_per_v_b6             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    12.584              no row
ring         ring.band_ratio_b6                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.8156              no row
ring         ring.f_mid_ghz_b7                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.5592              no row
ring         ring.kvco_over_f_b7                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.58                no row
ring         ring.kvco_ghz_per_v_b7             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    11.722              no row
ring         ring.band_ratio_b7                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.9513              no row
ring         ring.regulator_pole_mhz            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    638.3               no row
ring         ring.supply_ma                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.173               no row
ring         ring.supply_f_ghz                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.1261              no row
ring         ring.f_vlow_ghz_b0                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.9745              no row
ring         ring.f_vhigh_ghz_b0                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  7.0048              no row
ring         ring.f_vlow_ghz_b1                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.6191              no row
ring         ring.f_vhigh_ghz_b1                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  6.2737              no row
ring         ring.f_vlow_ghz_b2                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.3318              no row
ring         ring.f_vhigh_ghz_b2                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5.6435              no row
ring         ring.f_vlow_ghz_b3                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.1059              no row
ring         ring.f_vhigh_ghz_b3                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5.1332              no row
ring         ring.f_vlow_ghz_b4                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1.9113              no row
ring         ring.f_vhigh_ghz_b4                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  4.6737              no row
ring         ring.f_vlow_ghz_b5                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1.7565              no row
ring         ring.f_vhigh_ghz_b5                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  4.3083              no row
ring         ring.f_vlow_ghz_b6                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1.6218              no row
ring         ring.f_vhigh_ghz_b6                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.9836              no row
ring         ring.f_vlow_ghz_b7                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1.5089              no row
ring         ring.f_vhigh_ghz_b7                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.7107              no row
ring         ring.regulator_error_max_mv        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  6.42                no row
ring         ring.f_mid_ghz_b0                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5.0615              no row
ring         ring.kvco_over_f_b0                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.282               no row
ring         ring.kvco_ghz_per_v_b0             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  16.611              no row
ring         ring.band_ratio_b0                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0                   no row
ring         ring.f_mid_ghz_b1                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  4.4947              no row
ring         ring.kvco_over_f_b1                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.367               no row
ring         ring.kvco_ghz_per_v_b1             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  15.132              no row
ring         ring.band_ratio_b1                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.1261              no row
ring         ring.f_mid_ghz_b2                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  4.0223              no row
ring         ring.kvco_over_f_b2                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.398               no row
ring         ring.kvco_ghz_per_v_b2             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  13.666              no row
ring         ring.band_ratio_b2                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.2584              no row
ring         ring.f_mid_ghz_b3                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.6452              no row
ring         ring.kvco_over_f_b3                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.432               no row
ring         ring.kvco_ghz_per_v_b3             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  12.51               no row
ring         ring.band_ratio_b3                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.3885              no row
ring         ring.f_mid_ghz_b4                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.3144              no row
ring         ring.kvco_over_f_b4                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.416               no row
ring         ring.kvco_ghz_per_v_b4             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  11.322              no row
ring         ring.band_ratio_b4                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.5271              no row
ring         ring.f_mid_ghz_b5                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.0504              no row
ring         ring.kvco_over_f_b5                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.442               no row
ring         ring.kvco_ghz_per_v_b5             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  10.5                no row
ring         ring.band_ratio_b5                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.6593              no row
ring         ring.f_mid_ghz_b6                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.8185              no row
ring         ring.kvco_over_f_b6                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.435               no row
ring         ring.kvco_ghz_per_v_b6             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  9.683               no row
ring         ring.band_ratio_b6                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.7958              no row
ring         ring.f_mid_ghz_b7                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.6241              no row
ring         ring.kvco_over_f_b7                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.446               no row
ring         ring.kvco_ghz_per_v_b7             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  9.043               no row
ring         ring.band_ratio_b7                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.9288              no row
ring         ring.regulator_pole_mhz            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  467.6               no row
ring         ring.supply_ma                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.176               no row
ring         ring.supply_f_ghz                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.8879              no row
ldo          ldo.regulator_phase_margin_deg     regulator_phase_margin  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    46.94      min 45   met
ldo          ldo.regulator_phase_margin_deg     regulator_phase_margin  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  66.45      min 45   met
ldo          ldo.unity_gain_mhz                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    652                 no row
ldo          ldo.load_ms                        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    6.032               no row
ldo          ldo.worst_n                        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    16                  no row
ldo          ldo.band_n16                       no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    3                   no row
ldo          ldo.vreg_v_n16                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.4478              no row
ldo          ldo.vctrl_v_n16                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.4471              no row
ldo          ldo.ring_ma_n16                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.9269              no row
ldo          ldo.load_ms_n16                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    6.032               no row
ldo          ldo.load_over_iv_n16               no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.915               no row
ldo          ldo.phase_margin_deg_n16           no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    46.94               no row
ldo          ldo.unity_gain_mhz_n16             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    652                 no row
ldo          ldo.loop_dc_gain_db_n16            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    31.87               no row
ldo          ldo.closed_pole_mhz_n16            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1060.8              no row
ldo          ldo.closed_peaking_db_n16          no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.215               no row
ldo          ldo.band_n12                       no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    6                   no row
ldo          ldo.vreg_v_n12                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.4409              no row
ldo          ldo.vctrl_v_n12                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.44                no row
ldo          ldo.ring_ma_n12                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.8845              no row
ldo          ldo.load_ms_n12                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    5.938               no row
ldo          ldo.load_over_iv_n12               no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.96                no row
ldo          ldo.phase_margin_deg_n12           no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    47.25               no row
ldo          ldo.unity_gain_mhz_n12             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    643.6               no row
ldo          ldo.loop_dc_gain_db_n12            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    31.87               no row
ldo          ldo.closed_pole_mhz_n12            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1047.8              no row
ldo          ldo.closed_peaking_db_n12          no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.157               no row
ldo          ldo.vlow_v                         no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.3125              no row
ldo          ldo.vreg_at_vlow_v                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.3137              no row
ldo          ldo.vmid_v                         no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.4393              no row
ldo          ldo.vreg_at_vmid_v                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.4402              no row
ldo          ldo.vhigh_v                        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.5766              no row
ldo          ldo.vreg_at_vhigh_v                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.5761              no row
ldo          ldo.unity_gain_mhz                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  425.7               no row
ldo          ldo.load_ms                        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5.507               no row
ldo          ldo.worst_n                        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  16                  no row
ldo          ldo.band_n16                       no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3                   no row
ldo          ldo.vreg_v_n16                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.4507              no row
ldo          ldo.vctrl_v_n16                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.4491              no row
ldo          ldo.ring_ma_n16                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.9982              no row
ldo          ldo.load_ms_n16                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5.507               no row
ldo          ldo.load_over_iv_n16               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.487               no row
ldo          ldo.phase_margin_deg_n16           no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  66.45               no row
ldo          ldo.unity_gain_mhz_n16             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  425.7               no row
ldo          ldo.loop_dc_gain_db_n16            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  26.68               no row
ldo          ldo.closed_pole_mhz_n16            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  687.8               no row
ldo          ldo.closed_peaking_db_n16          no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.04                no row
ldo          ldo.band_n12                       no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  6                   no row
ldo          ldo.vreg_v_n12                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.441               no row
ldo          ldo.vctrl_v_n12                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.439               no row
ldo          ldo.ring_ma_n12                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.9451              no row
ldo          ldo.load_ms_n12                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5.432               no row
ldo          ldo.load_over_iv_n12               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.534               no row
ldo          ldo.phase_margin_deg_n12           no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  67.45               no row
ldo          ldo.unity_gain_mhz_n12             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  413.3               no row
ldo          ldo.loop_dc_gain_db_n12            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  26.53               no row
ldo          ldo.closed_pole_mhz_n12            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  664.7               no row
ldo          ldo.closed_peaking_db_n12          no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.011               no row
ldo          ldo.vlow_v                         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.3134              no row
ldo          ldo.vreg_at_vlow_v                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.3164              no row
ldo          ldo.vmid_v                         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.4399              no row
ldo          ldo.vreg_at_vmid_v                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.442               no row
ldo          ldo.vhigh_v                        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.5769              no row
ldo          ldo.vreg_at_vhigh_v                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.5761              no row
bias         bias.icp_ua_n12                    no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           3.66435             no row
bias         bias.icp_ua_n13                    no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           3.96762             no row
bias         bias.icp_ua_n14                    no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           4.27066             no row
bias         bias.icp_ua_n15                    no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           4.57348             no row
bias         bias.icp_ua_n16                    no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           4.87609             no row
bias         bias.iu_ua                         no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           0.305047            no row
bias         bias.icp_ua_unit                   no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           0.309471            no row
bias         bias.icode_err_pct                 no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           0.109352            no row
bias         bias.vlow_v                        no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           0.312478            no row
bias         bias.vmid_v                        no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           0.439215            no row
bias         bias.vhigh_v                       no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           0.576539            no row
bias         bias.iref_off_na                   no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           0.0577147           no row
bias         bias.start_ok                      no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           1                   no row
bias         bias.start_ns                      no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           138.25              no row
bias         bias.restart_ns                    no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           42.2534             no row
bias         bias.i0_rb_exponent                no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           1.48529             no row
bias         bias.r_switch_pct                  no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           0.670755            no row
bias         bias.hold_leak_pa                  no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           550.472             no row
bias         bias.vctrl_leak_pa                 no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           875.462             no row
bias         bias.preset_settle_ns              no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           690.819             no row
pfd          pfd.overlap_max_ps                 pfd_overlap             ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           79.121     max 160  met
pfd          pfd.input_skew_ps                  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           -7.625              no row
pfd          pfd.pulses_disabled                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0                   no row
pfd          pfd.overlap_ps                     no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           78.964              no row
pfd          pfd.net_m20_ps                     no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           -22.902             no row
pfd          pfd.net_m5_ps                      no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           -6.302              no row
pfd          pfd.net_m1_ps                      no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           -1.583              no row
pfd          pfd.net_p1_ps                      no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.678               no row
pfd          pfd.net_p5_ps                      no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           5.611               no row
pfd          pfd.net_p20_ps                     no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           21.521              no row
pfd          pfd.skew_up_rise_ps                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.433               no row
pfd          pfd.skew_up_fall_ps                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           1.408               no row
pfd          pfd.skew_dn_rise_ps                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           -0.038              no row
pfd          pfd.skew_dn_fall_ps                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           1.848               no row
pfd          pfd.skew_max_ps                    no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           1.958               no row
cp           cp.mismatch_max_pct                cp_mismatch             ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.0359     max 1.5  met
cp           cp.iref_ua                         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           4.2704              no row
cp           cp.icp_up_ua                       no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           4.4079              no row
cp           cp.icp_dn_ua                       no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           4.4066              no row
cp           cp.mismatch_030_pct                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.0359              no row
cp           cp.mismatch_042_pct                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.03                no row
cp           cp.mismatch_055_pct                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.0056              no row
cp           cp.leak_na                         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.0604              no row
===========  =================================  ======================  ======================================================  =========  =======  =======
