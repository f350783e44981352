Crossings
=========

tools/crossings.py generated this page from the runs of ``make crossings``: each block's shortest bench at each crossing of the specification's ranges, every figure judged against the limit of each row that names it, whatever the row's own corners. Doubled wire loads are not a crossing, so each run holds ``wire_scale`` at 1.0 and the rows for doubled wires are left out.

ss_cold: --corner ss --at temp=0 --at wire_scale=1.0
----------------------------------------------------

===========  ============  ===========  =======
Bench        Wall minutes  CPU minutes  Outcome
===========  ============  ===========  =======
divider      30.9          28.2         ran
lock_window  5.6           7.0          ran
ring         6.0           4.5          ran
ldo          1.6           1.4          ran
bias         0.7                        ran
pfd          1.8                        ran
cp           0.3                        ran
model        4.2           6.2          ran
===========  ============  ===========  =======

===========  =================================  ======================  ==========================  =========  =======  =================================================
Bench        Figure                             Row                     Where                       Value      Limit    Verdict
===========  =================================  ======================  ==========================  =========  =======  =================================================
divider      divider.ratio_errors               divider_ratio           ss temp=0.0 wire_scale=1.0  0          max 0    met
divider      divider.periods_checked            divider_periods         ss temp=0.0 wire_scale=1.0  102        min 100  met
divider      divider.restart_errors             divider_restart         ss temp=0.0 wire_scale=1.0  0          max 0    met
divider      divider.restart_cycles_n12         no row                  ss temp=0.0 wire_scale=1.0  12                  no row
divider      divider.restart_cycles_n13         no row                  ss temp=0.0 wire_scale=1.0  13                  no row
divider      divider.restart_cycles_n14         no row                  ss temp=0.0 wire_scale=1.0  14                  no row
divider      divider.restart_cycles_n15         no row                  ss temp=0.0 wire_scale=1.0  15                  no row
divider      divider.restart_cycles_n16         no row                  ss temp=0.0 wire_scale=1.0  16                  no row
divider      divider.fmax_ghz                   no row                  ss temp=0.0 wire_scale=1.0  4.8                 no row
lock_window  lock_window.threshold_max_ps       lock_window             ss temp=0.0 wire_scale=1.0  37.1       max 50   met
lock_window  lock_window.input_skew_ps          no row                  ss temp=0.0 wire_scale=1.0  -12.38              no row
lock_window  lock_window.vreg_b0_3g             no row                  ss temp=0.0 wire_scale=1.0  0.4026              no row
lock_window  lock_window.threshold_b0_3g_up_ps  no row                  ss temp=0.0 wire_scale=1.0  37.1                no row
lock_window  lock_window.ratio_b0_3g_up         no row                  ss temp=0.0 wire_scale=1.0  0.89                no row
lock_window  lock_window.threshold_b0_3g_dn_ps  no row                  ss temp=0.0 wire_scale=1.0  36                  no row
lock_window  lock_window.ratio_b0_3g_dn         no row                  ss temp=0.0 wire_scale=1.0  0.864               no row
lock_window  lock_window.vreg_b0_4g             no row                  ss temp=0.0 wire_scale=1.0  0.4686              no row
lock_window  lock_window.threshold_b0_4g_up_ps  no row                  ss temp=0.0 wire_scale=1.0  26                  no row
lock_window  lock_window.ratio_b0_4g_up         no row                  ss temp=0.0 wire_scale=1.0  0.831               no row
lock_window  lock_window.threshold_b0_4g_dn_ps  no row                  ss temp=0.0 wire_scale=1.0  25                  no row
lock_window  lock_window.ratio_b0_4g_dn         no row                  ss temp=0.0 wire_scale=1.0  0.8                 no row
lock_window  lock_window.vreg_b1_3g             no row                  ss temp=0.0 wire_scale=1.0  0.4298              no row
lock_window  lock_window.threshold_b1_3g_up_ps  no row                  ss temp=0.0 wire_scale=1.0  36.1                no row
lock_window  lock_window.ratio_b1_3g_up         no row                  ss temp=0.0 wire_scale=1.0  0.866               no row
lock_window  lock_window.threshold_b1_3g_dn_ps  no row                  ss temp=0.0 wire_scale=1.0  35                  no row
lock_window  lock_window.ratio_b1_3g_dn         no row                  ss temp=0.0 wire_scale=1.0  0.84                no row
lock_window  lock_window.vreg_b1_4g             no row                  ss temp=0.0 wire_scale=1.0  0.507               no row
lock_window  lock_window.threshold_b1_4g_up_ps  no row                  ss temp=0.0 wire_scale=1.0  25                  no row
lock_window  lock_window.ratio_b1_4g_up         no row                  ss temp=0.0 wire_scale=1.0  0.8                 no row
lock_window  lock_window.threshold_b1_4g_dn_ps  no row                  ss temp=0.0 wire_scale=1.0  24                  no row
lock_window  lock_window.ratio_b1_4g_dn         no row                  ss temp=0.0 wire_scale=1.0  0.768               no row
lock_window  lock_window.vreg_b2_3g             no row                  ss temp=0.0 wire_scale=1.0  0.4584              no row
lock_window  lock_window.threshold_b2_3g_up_ps  no row                  ss temp=0.0 wire_scale=1.0  35.1                no row
lock_window  lock_window.ratio_b2_3g_up         no row                  ss temp=0.0 wire_scale=1.0  0.842               no row
lock_window  lock_window.threshold_b2_3g_dn_ps  no row                  ss temp=0.0 wire_scale=1.0  35                  no row
lock_window  lock_window.ratio_b2_3g_dn         no row                  ss temp=0.0 wire_scale=1.0  0.84                no row
lock_window  lock_window.vreg_b2_4g             no row                  ss temp=0.0 wire_scale=1.0  0.5487              no row
lock_window  lock_window.threshold_b2_4g_up_ps  no row                  ss temp=0.0 wire_scale=1.0  25                  no row
lock_window  lock_window.ratio_b2_4g_up         no row                  ss temp=0.0 wire_scale=1.0  0.8                 no row
lock_window  lock_window.threshold_b2_4g_dn_ps  no row                  ss temp=0.0 wire_scale=1.0  24                  no row
lock_window  lock_window.ratio_b2_4g_dn         no row                  ss temp=0.0 wire_scale=1.0  0.768               no row
lock_window  lock_window.vreg_b3_3g             no row                  ss temp=0.0 wire_scale=1.0  0.4874              no row
lock_window  lock_window.threshold_b3_3g_up_ps  no row                  ss temp=0.0 wire_scale=1.0  35.1                no row
lock_window  lock_window.ratio_b3_3g_up         no row                  ss temp=0.0 wire_scale=1.0  0.842               no row
lock_window  lock_window.threshold_b3_3g_dn_ps  no row                  ss temp=0.0 wire_scale=1.0  34                  no row
lock_window  lock_window.ratio_b3_3g_dn         no row                  ss temp=0.0 wire_scale=1.0  0.816               no row
lock_window  lock_window.vreg_b4_3g             no row                  ss temp=0.0 wire_scale=1.0  0.5192              no row
lock_window  lock_window.threshold_b4_3g_up_ps  no row                  ss temp=0.0 wire_scale=1.0  35.1                no row
lock_window  lock_window.ratio_b4_3g_up         no row                  ss temp=0.0 wire_scale=1.0  0.842               no row
lock_window  lock_window.threshold_b4_3g_dn_ps  no row                  ss temp=0.0 wire_scale=1.0  34                  no row
lock_window  lock_window.ratio_b4_3g_dn         no row                  ss temp=0.0 wire_scale=1.0  0.816               no row
lock_window  lock_window.threshold_min_ps       no row                  ss temp=0.0 wire_scale=1.0  24                  no row
ring         ring.f_low_ghz                     range_low               ss temp=0.0 wire_scale=1.0  0.6954     max 3    met
ring         ring.f_high_ghz                    range_high              ss temp=0.0 wire_scale=1.0  5.0869     min 4    met
ring         ring.overlap_min_pct               band_overlap            ss temp=0.0 wire_scale=1.0  213.07     min 3    met
ring         ring.start_ns                      ring_start              ss temp=0.0 wire_scale=1.0  1.288      max 40   met
ring         ring.f_vlow_ghz_b0                 no row                  ss temp=0.0 wire_scale=1.0  1.4381              no row
ring         ring.f_vhigh_ghz_b0                no row                  ss temp=0.0 wire_scale=1.0  5.0869              no row
ring         ring.f_vlow_ghz_b1                 no row                  ss temp=0.0 wire_scale=1.0  1.251               no row
ring         ring.f_vhigh_ghz_b1                no row                  ss temp=0.0 wire_scale=1.0  4.5023              no row
ring         ring.f_vlow_ghz_b2                 no row                  ss temp=0.0 wire_scale=1.0  1.103               no row
ring         ring.f_vhigh_ghz_b2                no row                  ss temp=0.0 wire_scale=1.0  4.0102              no row
ring         ring.f_vlow_ghz_b3                 no row                  ss temp=0.0 wire_scale=1.0  0.9891              no row
ring         ring.f_vhigh_ghz_b3                no row                  ss temp=0.0 wire_scale=1.0  3.6152              no row
ring         ring.f_vlow_ghz_b4                 no row                  ss temp=0.0 wire_scale=1.0  0.8916              no row
ring         ring.f_vhigh_ghz_b4                no row                  ss temp=0.0 wire_scale=1.0  3.2698              no row
ring         ring.f_vlow_ghz_b5                 no row                  ss temp=0.0 wire_scale=1.0  0.8158              no row
ring         ring.f_vhigh_ghz_b5                no row                  ss temp=0.0 wire_scale=1.0  2.9954              no row
ring         ring.f_vlow_ghz_b6                 no row                  ss temp=0.0 wire_scale=1.0  0.75                no row
ring         ring.f_vhigh_ghz_b6                no row                  ss temp=0.0 wire_scale=1.0  2.7562              no row
ring         ring.f_vlow_ghz_b7                 no row                  ss temp=0.0 wire_scale=1.0  0.6954              no row
ring         ring.f_vhigh_ghz_b7                no row                  ss temp=0.0 wire_scale=1.0  2.5568              no row
ring         ring.regulator_error_max_mv        no row                  ss temp=0.0 wire_scale=1.0  3.25                no row
ring         ring.f_mid_ghz_b0                  no row                  ss temp=0.0 wire_scale=1.0  3.3015              no row
ring         ring.kvco_over_f_b0                no row                  ss temp=0.0 wire_scale=1.0  4.633               no row
ring         ring.kvco_ghz_per_v_b0             no row                  ss temp=0.0 wire_scale=1.0  15.297              no row
ring         ring.band_ratio_b0                 no row                  ss temp=0.0 wire_scale=1.0  0                   no row
ring         ring.f_mid_ghz_b1                  no row                  ss temp=0.0 wire_scale=1.0  2.8929              no row
ring         ring.kvco_over_f_b1                no row                  ss temp=0.0 wire_scale=1.0  4.711               no row
ring         ring.kvco_ghz_per_v_b1             no row                  ss temp=0.0 wire_scale=1.0  13.629              no row
ring         ring.band_ratio_b1                 no row                  ss temp=0.0 wire_scale=1.0  0.1412              no row
ring         ring.f_mid_ghz_b2                  no row                  ss temp=0.0 wire_scale=1.0  2.5614              no row
ring         ring.kvco_over_f_b2                no row                  ss temp=0.0 wire_scale=1.0  4.761               no row
ring         ring.kvco_ghz_per_v_b2             no row                  ss temp=0.0 wire_scale=1.0  12.195              no row
ring         ring.band_ratio_b2                 no row                  ss temp=0.0 wire_scale=1.0  0.2889              no row
ring         ring.f_mid_ghz_b3                  no row                  ss temp=0.0 wire_scale=1.0  2.302               no row
ring         ring.kvco_over_f_b3                no row                  ss temp=0.0 wire_scale=1.0  4.781               no row
ring         ring.kvco_ghz_per_v_b3             no row                  ss temp=0.0 wire_scale=1.0  11.006              no row
ring         ring.band_ratio_b3                 no row                  ss temp=0.0 wire_scale=1.0  0.4341              no row
ring         ring.f_mid_ghz_b4                  no row                  ss temp=0.0 wire_scale=1.0  2.0782              no row
ring         ring.kvco_over_f_b4                no row                  ss temp=0.0 wire_scale=1.0  4.794               no row
ring         ring.kvco_ghz_per_v_b4             no row                  ss temp=0.0 wire_scale=1.0  9.962               no row
ring         ring.band_ratio_b4                 no row                  ss temp=0.0 wire_scale=1.0  0.5886              no row
ring         ring.f_mid_ghz_b5                  no row                  ss temp=0.0 wire_scale=1.0  1.9026              no row
ring         ring.kvco_over_f_b5                no row                  ss temp=0.0 wire_scale=1.0  4.802               no row
ring         ring.kvco_ghz_per_v_b5             no row                  ss temp=0.0 wire_scale=1.0  9.137               no row
ring         ring.band_ratio_b5                 no row                  ss temp=0.0 wire_scale=1.0  0.7353              no row
ring         ring.f_mid_ghz_b6                  no row                  ss temp=0.0 wire_scale=1.0  1.7497              no row
ring         ring.kvco_over_f_b6                no row                  ss temp=0.0 wire_scale=1.0  4.796               no row
ring         ring.kvco_ghz_per_v_b6             no row                  ss temp=0.0 wire_scale=1.0  8.392               no row
ring         ring.band_ratio_b6                 no row                  ss temp=0.0 wire_scale=1.0  0.8868              no row
ring         ring.f_mid_ghz_b7                  no row                  ss temp=0.0 wire_scale=1.0  1.6228              no row
ring         ring.kvco_over_f_b7                no row                  ss temp=0.0 wire_scale=1.0  4.801               no row
ring         ring.kvco_ghz_per_v_b7             no row                  ss temp=0.0 wire_scale=1.0  7.792               no row
ring         ring.band_ratio_b7                 no row                  ss temp=0.0 wire_scale=1.0  1.0344              no row
ring         ring.regulator_pole_mhz            no row                  ss temp=0.0 wire_scale=1.0  925.8               no row
ring         ring.supply_ma                     no row                  ss temp=0.0 wire_scale=1.0  1.805               no row
ring         ring.supply_f_ghz                  no row                  ss temp=0.0 wire_scale=1.0  3.458               no row
ldo          ldo.regulator_phase_margin_deg     regulator_phase_margin  ss temp=0.0 wire_scale=1.0  59.52      min 45   met
ldo          ldo.regulator_offset_mv            regulator_offset        ss temp=0.0 wire_scale=1.0  1.841      max 2    met
ldo          ldo.unity_gain_mhz                 no row                  ss temp=0.0 wire_scale=1.0  1023.6              no row
ldo          ldo.load_ms                        no row                  ss temp=0.0 wire_scale=1.0  3.195               no row
ldo          ldo.worst_n                        no row                  ss temp=0.0 wire_scale=1.0  12                  no row
ldo          ldo.band_n16                       no row                  ss temp=0.0 wire_scale=1.0  0                   no row
ldo          ldo.vreg_v_n16                     no row                  ss temp=0.0 wire_scale=1.0  0.4688              no row
ldo          ldo.vctrl_v_n16                    no row                  ss temp=0.0 wire_scale=1.0  0.4669              no row
ldo          ldo.ring_ma_n16                    no row                  ss temp=0.0 wire_scale=1.0  0.6311              no row
ldo          ldo.load_ms_n16                    no row                  ss temp=0.0 wire_scale=1.0  3.85                no row
ldo          ldo.load_over_iv_n16               no row                  ss temp=0.0 wire_scale=1.0  2.86                no row
ldo          ldo.phase_margin_deg_n16           no row                  ss temp=0.0 wire_scale=1.0  63.49               no row
ldo          ldo.unity_gain_mhz_n16             no row                  ss temp=0.0 wire_scale=1.0  1032.1              no row
ldo          ldo.loop_dc_gain_db_n16            no row                  ss temp=0.0 wire_scale=1.0  34.47               no row
ldo          ldo.closed_pole_mhz_n16            no row                  ss temp=0.0 wire_scale=1.0  1668.7              no row
ldo          ldo.closed_peaking_db_n16          no row                  ss temp=0.0 wire_scale=1.0  0.092               no row
ldo          ldo.band_n12                       no row                  ss temp=0.0 wire_scale=1.0  0                   no row
ldo          ldo.vreg_v_n12                     no row                  ss temp=0.0 wire_scale=1.0  0.403               no row
ldo          ldo.vctrl_v_n12                    no row                  ss temp=0.0 wire_scale=1.0  0.4006              no row
ldo          ldo.ring_ma_n12                    no row                  ss temp=0.0 wire_scale=1.0  0.4007              no row
ldo          ldo.load_ms_n12                    no row                  ss temp=0.0 wire_scale=1.0  3.195               no row
ldo          ldo.load_over_iv_n12               no row                  ss temp=0.0 wire_scale=1.0  3.213               no row
ldo          ldo.phase_margin_deg_n12           no row                  ss temp=0.0 wire_scale=1.0  59.52               no row
ldo          ldo.unity_gain_mhz_n12             no row                  ss temp=0.0 wire_scale=1.0  1023.6              no row
ldo          ldo.loop_dc_gain_db_n12            no row                  ss temp=0.0 wire_scale=1.0  36.39               no row
ldo          ldo.closed_pole_mhz_n12            no row                  ss temp=0.0 wire_scale=1.0  1672.6              no row
ldo          ldo.closed_peaking_db_n12          no row                  ss temp=0.0 wire_scale=1.0  0.39                no row
ldo          ldo.vlow_v                         no row                  ss temp=0.0 wire_scale=1.0  0.2853              no row
ldo          ldo.vreg_at_vlow_v                 no row                  ss temp=0.0 wire_scale=1.0  0.2877              no row
ldo          ldo.vmid_v                         no row                  ss temp=0.0 wire_scale=1.0  0.3992              no row
ldo          ldo.vreg_at_vmid_v                 no row                  ss temp=0.0 wire_scale=1.0  0.4016              no row
ldo          ldo.vhigh_v                        no row                  ss temp=0.0 wire_scale=1.0  0.5226              no row
ldo          ldo.vreg_at_vhigh_v                no row                  ss temp=0.0 wire_scale=1.0  0.5271              no row
ldo          ldo.regulator_offset_mean_mv       no row                  ss temp=0.0 wire_scale=1.0  -0.221              no row
ldo          ldo.offset_worst_n                 no row                  ss temp=0.0 wire_scale=1.0  16                  no row
ldo          ldo.offset_samples                 no row                  ss temp=0.0 wire_scale=1.0  30                  no row
ldo          ldo.offset_devices                 no row                  ss temp=0.0 wire_scale=1.0  14                  no row
ldo          ldo.sigma_mv_at_one_fin            no row                  ss temp=0.0 wire_scale=1.0  15                  no row
ldo          ldo.regulator_offset_mv_n16        no row                  ss temp=0.0 wire_scale=1.0  1.841               no row
ldo          ldo.regulator_offset_mean_mv_n16   no row                  ss temp=0.0 wire_scale=1.0  -0.221              no row
ldo          ldo.regulator_offset_mv_n12        no row                  ss temp=0.0 wire_scale=1.0  1.811               no row
ldo          ldo.regulator_offset_mean_mv_n12   no row                  ss temp=0.0 wire_scale=1.0  -0.236              no row
bias         bias.icp_ua_n12                    no row                  ss_temp_0.0_wire_scale_1.0  3.98637             no row
bias         bias.icp_ua_n13                    no row                  ss_temp_0.0_wire_scale_1.0  4.31626             no row
bias         bias.icp_ua_n14                    no row                  ss_temp_0.0_wire_scale_1.0  4.64583             no row
bias         bias.icp_ua_n15                    no row                  ss_temp_0.0_wire_scale_1.0  4.97509             no row
bias         bias.icp_ua_n16                    no row                  ss_temp_0.0_wire_scale_1.0  5.30405             no row
bias         bias.iu_ua                         no row                  ss_temp_0.0_wire_scale_1.0  0.331845            no row
bias         bias.icp_ua_unit                   no row                  ss_temp_0.0_wire_scale_1.0  0.337039            no row
bias         bias.icode_err_pct                 no row                  ss_temp_0.0_wire_scale_1.0  0.117747            no row
bias         bias.vlow_v                        no row                  ss_temp_0.0_wire_scale_1.0  0.285218            no row
bias         bias.vmid_v                        no row                  ss_temp_0.0_wire_scale_1.0  0.39914             no row
bias         bias.vhigh_v                       no row                  ss_temp_0.0_wire_scale_1.0  0.522572            no row
bias         bias.iref_off_na                   no row                  ss_temp_0.0_wire_scale_1.0  0.0587467           no row
bias         bias.start_ok                      no row                  ss_temp_0.0_wire_scale_1.0  1                   no row
bias         bias.start_ns                      no row                  ss_temp_0.0_wire_scale_1.0  150.639             no row
bias         bias.restart_ns                    no row                  ss_temp_0.0_wire_scale_1.0  45.7015             no row
bias         bias.i0_rb_exponent                no row                  ss_temp_0.0_wire_scale_1.0  1.78966             no row
bias         bias.r_switch_pct                  no row                  ss_temp_0.0_wire_scale_1.0  1.47763             no row
bias         bias.hold_leak_pa                  no row                  ss_temp_0.0_wire_scale_1.0  507.725             no row
bias         bias.vctrl_leak_pa                 no row                  ss_temp_0.0_wire_scale_1.0  805.488             no row
bias         bias.preset_settle_ns              no row                  ss_temp_0.0_wire_scale_1.0  1159.11             no row
pfd          pfd.overlap_max_ps                 pfd_overlap             ss temp=0.0 wire_scale=1.0  138.308    max 160  met
pfd          pfd.input_skew_ps                  no row                  ss temp=0.0 wire_scale=1.0  -12.279             no row
pfd          pfd.pulses_disabled                no row                  ss temp=0.0 wire_scale=1.0  0                   no row
pfd          pfd.overlap_ps                     no row                  ss temp=0.0 wire_scale=1.0  137.682             no row
pfd          pfd.net_m20_ps                     no row                  ss temp=0.0 wire_scale=1.0  -23.126             no row
pfd          pfd.net_m5_ps                      no row                  ss temp=0.0 wire_scale=1.0  -5.356              no row
pfd          pfd.net_m1_ps                      no row                  ss temp=0.0 wire_scale=1.0  -0.559              no row
pfd          pfd.net_p1_ps                      no row                  ss temp=0.0 wire_scale=1.0  1.666               no row
pfd          pfd.net_p5_ps                      no row                  ss temp=0.0 wire_scale=1.0  6.604               no row
pfd          pfd.net_p20_ps                     no row                  ss temp=0.0 wire_scale=1.0  22.892              no row
pfd          pfd.skew_up_rise_ps                no row                  ss temp=0.0 wire_scale=1.0  1.872               no row
pfd          pfd.skew_up_fall_ps                no row                  ss temp=0.0 wire_scale=1.0  2.839               no row
pfd          pfd.skew_dn_rise_ps                no row                  ss temp=0.0 wire_scale=1.0  1.549               no row
pfd          pfd.skew_dn_fall_ps                no row                  ss temp=0.0 wire_scale=1.0  3.535               no row
pfd          pfd.skew_max_ps                    no row                  ss temp=0.0 wire_scale=1.0  3.638               no row
cp           cp.mismatch_max_pct                cp_mismatch             ss temp=0.0 wire_scale=1.0  0.0116     max 1.5  met
cp           cp.iref_ua                         no row                  ss temp=0.0 wire_scale=1.0  4.6456              no row
cp           cp.icp_up_ua                       no row                  ss temp=0.0 wire_scale=1.0  8.5516              no row
cp           cp.icp_dn_ua                       no row                  ss temp=0.0 wire_scale=1.0  8.5512              no row
cp           cp.mismatch_030_pct                no row                  ss temp=0.0 wire_scale=1.0  0.0059              no row
cp           cp.mismatch_042_pct                no row                  ss temp=0.0 wire_scale=1.0  0.0051              no row
cp           cp.mismatch_055_pct                no row                  ss temp=0.0 wire_scale=1.0  0.0116              no row
cp           cp.leak_na                         no row                  ss temp=0.0 wire_scale=1.0  0.0509              no row
model        model.bandwidth_min_mhz            bandwidth_low           ss temp=0.0 wire_scale=1.0  4.50581    min 4    met
model        model.bandwidth_max_mhz            bandwidth_high          ss temp=0.0 wire_scale=1.0  6.05129    max 12   met
model        model.peaking_max_db               peaking                 ss temp=0.0 wire_scale=1.0  0.786589   max 1.5  met
model        model.bandwidth_min_mhz            bandwidth_low_cold      ss temp=0.0 wire_scale=1.0  4.50581    min 4    met
model        model.relock_ns                    relock                                                         max 300  not measured, outside the row's corners
model        model.relock_ns                    relock_stretch                                                 max 150  not measured (stretch), outside the row's corners
model        model.bandwidth_mhz_n12_b0         no row                  ss temp=0.0 wire_scale=1.0  6.05129             no row
model        model.peaking_db_n12_b0            no row                  ss temp=0.0 wire_scale=1.0  0.64524             no row
model        model.kvco_ghz_per_v_n12_b0        no row                  ss temp=0.0 wire_scale=1.0  15.5594             no row
model        model.vlock_v_n12_b0               no row                  ss temp=0.0 wire_scale=1.0  0.400402            no row
model        model.bandwidth_mhz_n12_b1         no row                  ss temp=0.0 wire_scale=1.0  5.20944             no row
model        model.peaking_db_n12_b1            no row                  ss temp=0.0 wire_scale=1.0  0.712816            no row
model        model.kvco_ghz_per_v_n12_b1        no row                  ss temp=0.0 wire_scale=1.0  13.5934             no row
model        model.vlock_v_n12_b1               no row                  ss temp=0.0 wire_scale=1.0  0.4277              no row
model        model.bandwidth_mhz_n13_b0         no row                  ss temp=0.0 wire_scale=1.0  5.96625             no row
model        model.peaking_db_n13_b0            no row                  ss temp=0.0 wire_scale=1.0  0.65129             no row
model        model.kvco_ghz_per_v_n13_b0        no row                  ss temp=0.0 wire_scale=1.0  15.388              no row
model        model.vlock_v_n13_b0               no row                  ss temp=0.0 wire_scale=1.0  0.416552            no row
model        model.bandwidth_mhz_n13_b1         no row                  ss temp=0.0 wire_scale=1.0  5.09136             no row
model        model.peaking_db_n13_b1            no row                  ss temp=0.0 wire_scale=1.0  0.723892            no row
model        model.kvco_ghz_per_v_n13_b1        no row                  ss temp=0.0 wire_scale=1.0  13.3379             no row
model        model.vlock_v_n13_b1               no row                  ss temp=0.0 wire_scale=1.0  0.446257            no row
model        model.bandwidth_mhz_n14_b0         no row                  ss temp=0.0 wire_scale=1.0  5.85115             no row
model        model.peaking_db_n14_b0            no row                  ss temp=0.0 wire_scale=1.0  0.659727            no row
model        model.kvco_ghz_per_v_n14_b0        no row                  ss temp=0.0 wire_scale=1.0  15.1457             no row
model        model.vlock_v_n14_b0               no row                  ss temp=0.0 wire_scale=1.0  0.432922            no row
model        model.bandwidth_mhz_n14_b1         no row                  ss temp=0.0 wire_scale=1.0  4.93703             no row
model        model.peaking_db_n14_b1            no row                  ss temp=0.0 wire_scale=1.0  0.739092            no row
model        model.kvco_ghz_per_v_n14_b1        no row                  ss temp=0.0 wire_scale=1.0  12.9929             no row
model        model.vlock_v_n14_b1               no row                  ss temp=0.0 wire_scale=1.0  0.465236            no row
model        model.bandwidth_mhz_n15_b0         no row                  ss temp=0.0 wire_scale=1.0  5.70458             no row
model        model.peaking_db_n15_b0            no row                  ss temp=0.0 wire_scale=1.0  0.670908            no row
model        model.kvco_ghz_per_v_n15_b0        no row                  ss temp=0.0 wire_scale=1.0  14.8281             no row
model        model.vlock_v_n15_b0               no row                  ss temp=0.0 wire_scale=1.0  0.449596            no row
model        model.bandwidth_mhz_n15_b1         no row                  ss temp=0.0 wire_scale=1.0  4.74338             no row
model        model.peaking_db_n15_b1            no row                  ss temp=0.0 wire_scale=1.0  0.759439            no row
model        model.kvco_ghz_per_v_n15_b1        no row                  ss temp=0.0 wire_scale=1.0  12.5488             no row
model        model.vlock_v_n15_b1               no row                  ss temp=0.0 wire_scale=1.0  0.4848              no row
model        model.bandwidth_mhz_n16_b0         no row                  ss temp=0.0 wire_scale=1.0  5.52434             no row
model        model.peaking_db_n16_b0            no row                  ss temp=0.0 wire_scale=1.0  0.685382            no row
model        model.kvco_ghz_per_v_n16_b0        no row                  ss temp=0.0 wire_scale=1.0  14.4285             no row
model        model.vlock_v_n16_b0               no row                  ss temp=0.0 wire_scale=1.0  0.466679            no row
model        model.bandwidth_mhz_n16_b1         no row                  ss temp=0.0 wire_scale=1.0  4.50581             no row
model        model.peaking_db_n16_b1            no row                  ss temp=0.0 wire_scale=1.0  0.786589            no row
model        model.kvco_ghz_per_v_n16_b1        no row                  ss temp=0.0 wire_scale=1.0  11.9912             no row
model        model.vlock_v_n16_b1               no row                  ss temp=0.0 wire_scale=1.0  0.505162            no row
model        model.band_n12                     no row                  ss temp=0.0 wire_scale=1.0  0                   no row
model        model.icp_ua_n12                   no row                  ss temp=0.0 wire_scale=1.0  7.35483             no row
model        model.icp_dn_ua_n12                no row                  ss temp=0.0 wire_scale=1.0  7.35433             no row
model        model.band_n13                     no row                  ss temp=0.0 wire_scale=1.0  0                   no row
model        model.icp_ua_n13                   no row                  ss temp=0.0 wire_scale=1.0  7.95485             no row
model        model.icp_dn_ua_n13                no row                  ss temp=0.0 wire_scale=1.0  7.95441             no row
model        model.band_n14                     no row                  ss temp=0.0 wire_scale=1.0  0                   no row
model        model.icp_ua_n14                   no row                  ss temp=0.0 wire_scale=1.0  8.55299             no row
model        model.icp_dn_ua_n14                no row                  ss temp=0.0 wire_scale=1.0  8.55261             no row
model        model.band_n15                     no row                  ss temp=0.0 wire_scale=1.0  0                   no row
model        model.icp_ua_n15                   no row                  ss temp=0.0 wire_scale=1.0  9.14951             no row
model        model.icp_dn_ua_n15                no row                  ss temp=0.0 wire_scale=1.0  9.14922             no row
model        model.band_n16                     no row                  ss temp=0.0 wire_scale=1.0  0                   no row
model        model.icp_ua_n16                   no row                  ss temp=0.0 wire_scale=1.0  9.74458             no row
model        model.icp_dn_ua_n16                no row                  ss temp=0.0 wire_scale=1.0  9.74441             no row
model        model.vlow_v                       no row                  ss temp=0.0 wire_scale=1.0  0.285253            no row
model        model.vmid_v                       no row                  ss temp=0.0 wire_scale=1.0  0.399177            no row
model        model.vhigh_v                      no row                  ss temp=0.0 wire_scale=1.0  0.522595            no row
model        model.reg_pole_mhz                 no row                  ss temp=0.0 wire_scale=1.0  1736.73             no row
model        model.div_delay_ps                 no row                  ss temp=0.0 wire_scale=1.0  92.0826             no row
model        model.overlap_ps                   no row                  ss temp=0.0 wire_scale=1.0  132.081             no row
model        model.r_kohm                       no row                  ss temp=0.0 wire_scale=1.0  2.88                no row
model        model.c1_pf                        no row                  ss temp=0.0 wire_scale=1.0  141.36              no row
model        model.c2_pf                        no row                  ss temp=0.0 wire_scale=1.0  3.636               no row
model        model.f_mid_ghz_b0                 no row                  ss temp=0.0 wire_scale=1.0  2.98093             no row
model        model.f_mid_ghz_b1                 no row                  ss temp=0.0 wire_scale=1.0  2.60846             no row
model        model.f_mid_ghz_b2                 no row                  ss temp=0.0 wire_scale=1.0  2.30776             no row
model        model.f_mid_ghz_b3                 no row                  ss temp=0.0 wire_scale=1.0  2.07312             no row
model        model.f_mid_ghz_b4                 no row                  ss temp=0.0 wire_scale=1.0  1.87117             no row
model        model.f_mid_ghz_b5                 no row                  ss temp=0.0 wire_scale=1.0  1.71268             no row
model        model.f_mid_ghz_b6                 no row                  ss temp=0.0 wire_scale=1.0  1.57515             no row
model        model.f_mid_ghz_b7                 no row                  ss temp=0.0 wire_scale=1.0  1.46086             no row
===========  =================================  ======================  ==========================  =========  =======  =================================================

ff_hot_low_supply: --corner ff --at temp=105 --at vdd=0.665 --at wire_scale=1.0
-------------------------------------------------------------------------------

===========  ============  ===========  =======
Bench        Wall minutes  CPU minutes  Outcome
===========  ============  ===========  =======
divider      28.9          27.4         ran
lock_window  6.2           9.4          ran
ring         5.3           3.1          ran
ldo          1.8           1.4          ran
bias         0.6                        ran
pfd          1.8                        ran
cp           0.4                        ran
model        4.3           6.7          ran
===========  ============  ===========  =======

===========  =================================  ======================  ======================================  ==========  =======  =======
Bench        Figure                             Row                     Where                                   Value       Limit    Verdict
===========  =================================  ======================  ======================================  ==========  =======  =======
divider      divider.ratio_errors               divider_ratio           ff temp=105.0 vdd=0.665 wire_scale=1.0  0           max 0    met
divider      divider.periods_checked            divider_periods         ff temp=105.0 vdd=0.665 wire_scale=1.0  102         min 100  met
divider      divider.restart_errors             divider_restart         ff temp=105.0 vdd=0.665 wire_scale=1.0  0           max 0    met
divider      divider.restart_cycles_n12         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  12                   no row
divider      divider.restart_cycles_n13         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  13                   no row
divider      divider.restart_cycles_n14         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  14                   no row
divider      divider.restart_cycles_n15         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  15                   no row
divider      divider.restart_cycles_n16         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  16                   no row
divider      divider.fmax_ghz                   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  4.8                  no row
lock_window  lock_window.threshold_max_ps       lock_window             ff temp=105.0 vdd=0.665 wire_scale=1.0  38          max 50   met
lock_window  lock_window.input_skew_ps          no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  -9.48                no row
lock_window  lock_window.vreg_b0_4g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3149               no row
lock_window  lock_window.threshold_b0_4g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  28                   no row
lock_window  lock_window.ratio_b0_4g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.896                no row
lock_window  lock_window.threshold_b0_4g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  27                   no row
lock_window  lock_window.ratio_b0_4g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.864                no row
lock_window  lock_window.vreg_b1_4g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3343               no row
lock_window  lock_window.threshold_b1_4g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  28                   no row
lock_window  lock_window.ratio_b1_4g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.896                no row
lock_window  lock_window.threshold_b1_4g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  26                   no row
lock_window  lock_window.ratio_b1_4g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.832                no row
lock_window  lock_window.vreg_b2_3g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.302                no row
lock_window  lock_window.threshold_b2_3g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  38                   no row
lock_window  lock_window.ratio_b2_3g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.912                no row
lock_window  lock_window.threshold_b2_3g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  37                   no row
lock_window  lock_window.ratio_b2_3g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.888                no row
lock_window  lock_window.vreg_b2_4g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3542               no row
lock_window  lock_window.threshold_b2_4g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  27.1                 no row
lock_window  lock_window.ratio_b2_4g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.866                no row
lock_window  lock_window.threshold_b2_4g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  26                   no row
lock_window  lock_window.ratio_b2_4g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.832                no row
lock_window  lock_window.vreg_b3_3g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3167               no row
lock_window  lock_window.threshold_b3_3g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  38                   no row
lock_window  lock_window.ratio_b3_3g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.912                no row
lock_window  lock_window.threshold_b3_3g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  37                   no row
lock_window  lock_window.ratio_b3_3g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.888                no row
lock_window  lock_window.vreg_b3_4g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3731               no row
lock_window  lock_window.threshold_b3_4g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  27.1                 no row
lock_window  lock_window.ratio_b3_4g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.866                no row
lock_window  lock_window.threshold_b3_4g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  26                   no row
lock_window  lock_window.ratio_b3_4g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.832                no row
lock_window  lock_window.vreg_b4_3g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3322               no row
lock_window  lock_window.threshold_b4_3g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  38                   no row
lock_window  lock_window.ratio_b4_3g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.912                no row
lock_window  lock_window.threshold_b4_3g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  36                   no row
lock_window  lock_window.ratio_b4_3g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.864                no row
lock_window  lock_window.vreg_b4_4g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3938               no row
lock_window  lock_window.threshold_b4_4g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  27.1                 no row
lock_window  lock_window.ratio_b4_4g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.866                no row
lock_window  lock_window.threshold_b4_4g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  26                   no row
lock_window  lock_window.ratio_b4_4g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.832                no row
lock_window  lock_window.vreg_b5_3g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3465               no row
lock_window  lock_window.threshold_b5_3g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  37                   no row
lock_window  lock_window.ratio_b5_3g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.888                no row
lock_window  lock_window.threshold_b5_3g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  36                   no row
lock_window  lock_window.ratio_b5_3g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.864                no row
lock_window  lock_window.vreg_b5_4g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.4129               no row
lock_window  lock_window.threshold_b5_4g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  27.1                 no row
lock_window  lock_window.ratio_b5_4g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.866                no row
lock_window  lock_window.threshold_b5_4g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  25                   no row
lock_window  lock_window.ratio_b5_4g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.8                  no row
lock_window  lock_window.vreg_b6_3g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3612               no row
lock_window  lock_window.threshold_b6_3g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  37                   no row
lock_window  lock_window.ratio_b6_3g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.888                no row
lock_window  lock_window.threshold_b6_3g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  36                   no row
lock_window  lock_window.ratio_b6_3g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.864                no row
lock_window  lock_window.vreg_b6_4g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.4332               no row
lock_window  lock_window.threshold_b6_4g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  26                   no row
lock_window  lock_window.ratio_b6_4g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.833                no row
lock_window  lock_window.threshold_b6_4g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  25                   no row
lock_window  lock_window.ratio_b6_4g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.8                  no row
lock_window  lock_window.vreg_b7_3g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3755               no row
lock_window  lock_window.threshold_b7_3g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  37                   no row
lock_window  lock_window.ratio_b7_3g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.888                no row
lock_window  lock_window.threshold_b7_3g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  35                   no row
lock_window  lock_window.ratio_b7_3g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.84                 no row
lock_window  lock_window.vreg_b7_4g             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.4531               no row
lock_window  lock_window.threshold_b7_4g_up_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  26                   no row
lock_window  lock_window.ratio_b7_4g_up         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.833                no row
lock_window  lock_window.threshold_b7_4g_dn_ps  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  25                   no row
lock_window  lock_window.ratio_b7_4g_dn         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.8                  no row
lock_window  lock_window.threshold_min_ps       no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  25                   no row
ring         ring.f_low_ghz                     range_low               ff temp=105.0 vdd=0.665 wire_scale=1.0  2.0821      max 3    met
ring         ring.f_high_ghz                    range_high              ff temp=105.0 vdd=0.665 wire_scale=1.0  8.8007      min 4    met
ring         ring.overlap_min_pct               band_overlap            ff temp=105.0 vdd=0.665 wire_scale=1.0  110.93      min 3    met
ring         ring.start_ns                      ring_start              ff temp=105.0 vdd=0.665 wire_scale=1.0  1.201       max 40   met
ring         ring.f_vlow_ghz_b0                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.7966               no row
ring         ring.f_vhigh_ghz_b0                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  8.8007               no row
ring         ring.f_vlow_ghz_b1                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.4054               no row
ring         ring.f_vhigh_ghz_b1                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  8.0082               no row
ring         ring.f_vlow_ghz_b2                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.0757               no row
ring         ring.f_vhigh_ghz_b2                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  7.3032               no row
ring         ring.f_vlow_ghz_b3                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.8133               no row
ring         ring.f_vhigh_ghz_b3                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  6.7232               no row
ring         ring.f_vlow_ghz_b4                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.5761               no row
ring         ring.f_vhigh_ghz_b4                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  6.1853               no row
ring         ring.f_vlow_ghz_b5                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.3895               no row
ring         ring.f_vhigh_ghz_b5                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5.7562               no row
ring         ring.f_vlow_ghz_b6                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.2222               no row
ring         ring.f_vhigh_ghz_b6                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5.3659               no row
ring         ring.f_vlow_ghz_b7                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.0821               no row
ring         ring.f_vhigh_ghz_b7                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5.0376               no row
ring         ring.regulator_error_max_mv        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  -7.39                no row
ring         ring.f_mid_ghz_b0                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  6.4605               no row
ring         ring.kvco_over_f_b0                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.28                 no row
ring         ring.kvco_ghz_per_v_b0             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  21.189               no row
ring         ring.band_ratio_b0                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0                    no row
ring         ring.f_mid_ghz_b1                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5.8394               no row
ring         ring.kvco_over_f_b1                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.354                no row
ring         ring.kvco_ghz_per_v_b1             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  19.586               no row
ring         ring.band_ratio_b1                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.1064               no row
ring         ring.f_mid_ghz_b2                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5.3                  no row
ring         ring.kvco_over_f_b2                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.39                 no row
ring         ring.kvco_ghz_per_v_b2             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  17.969               no row
ring         ring.band_ratio_b2                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.219                no row
ring         ring.f_mid_ghz_b3                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  4.8657               no row
ring         ring.kvco_over_f_b3                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.423                no row
ring         ring.kvco_ghz_per_v_b3             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  16.654               no row
ring         ring.band_ratio_b3                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3278               no row
ring         ring.f_mid_ghz_b4                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  4.4648               no row
ring         ring.kvco_over_f_b4                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.429                no row
ring         ring.kvco_ghz_per_v_b4             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  15.308               no row
ring         ring.band_ratio_b4                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.447                no row
ring         ring.f_mid_ghz_b5                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  4.1484               no row
ring         ring.kvco_over_f_b5                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.45                 no row
ring         ring.kvco_ghz_per_v_b5             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  14.311               no row
ring         ring.band_ratio_b5                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.5573               no row
ring         ring.f_mid_ghz_b6                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.8626               no row
ring         ring.kvco_over_f_b6                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.449                no row
ring         ring.kvco_ghz_per_v_b6             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  13.321               no row
ring         ring.band_ratio_b6                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.6726               no row
ring         ring.f_mid_ghz_b7                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.6221               no row
ring         ring.kvco_over_f_b7                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.46                 no row
ring         ring.kvco_ghz_per_v_b7             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  12.534               no row
ring         ring.band_ratio_b7                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.7836               no row
ring         ring.regulator_pole_mhz            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  685.6                no row
ring         ring.supply_ma                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.923                no row
ring         ring.supply_f_ghz                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.9981               no row
ldo          ldo.regulator_phase_margin_deg     regulator_phase_margin  ff temp=105.0 vdd=0.665 wire_scale=1.0  80.04       min 45   met
ldo          ldo.regulator_offset_mv            regulator_offset        ff temp=105.0 vdd=0.665 wire_scale=1.0  1.799       max 2    met
ldo          ldo.unity_gain_mhz                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  637.4                no row
ldo          ldo.load_ms                        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5.008                no row
ldo          ldo.worst_n                        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  16                   no row
ldo          ldo.band_n16                       no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5                    no row
ldo          ldo.vreg_v_n16                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.4133               no row
ldo          ldo.vctrl_v_n16                    no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.4098               no row
ldo          ldo.ring_ma_n16                    no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.8001               no row
ldo          ldo.load_ms_n16                    no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5.008                no row
ldo          ldo.load_over_iv_n16               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.587                no row
ldo          ldo.phase_margin_deg_n16           no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  80.04                no row
ldo          ldo.unity_gain_mhz_n16             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  637.4                no row
ldo          ldo.loop_dc_gain_db_n16            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  29.8                 no row
ldo          ldo.closed_pole_mhz_n16            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  837.9                no row
ldo          ldo.closed_peaking_db_n16          no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0                    no row
ldo          ldo.band_n12                       no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  7                    no row
ldo          ldo.vreg_v_n12                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3756               no row
ldo          ldo.vctrl_v_n12                    no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.3713               no row
ldo          ldo.ring_ma_n12                    no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.6205               no row
ldo          ldo.load_ms_n12                    no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  4.443                no row
ldo          ldo.load_over_iv_n12               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.69                 no row
ldo          ldo.phase_margin_deg_n12           no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  81.44                no row
ldo          ldo.unity_gain_mhz_n12             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  572.6                no row
ldo          ldo.loop_dc_gain_db_n12            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  29.7                 no row
ldo          ldo.closed_pole_mhz_n12            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  730.5                no row
ldo          ldo.closed_peaking_db_n12          no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0                    no row
ldo          ldo.vlow_v                         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.2869               no row
ldo          ldo.vreg_at_vlow_v                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.2915               no row
ldo          ldo.vmid_v                         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.4003               no row
ldo          ldo.vreg_at_vmid_v                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.4041               no row
ldo          ldo.vhigh_v                        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.5232               no row
ldo          ldo.vreg_at_vhigh_v                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.5287               no row
ldo          ldo.regulator_offset_mean_mv       no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  -0.194               no row
ldo          ldo.offset_worst_n                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  16                   no row
ldo          ldo.offset_samples                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  30                   no row
ldo          ldo.offset_devices                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  14                   no row
ldo          ldo.sigma_mv_at_one_fin            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  15                   no row
ldo          ldo.regulator_offset_mv_n16        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  1.799                no row
ldo          ldo.regulator_offset_mean_mv_n16   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  -0.194               no row
ldo          ldo.regulator_offset_mv_n12        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  1.784                no row
ldo          ldo.regulator_offset_mean_mv_n12   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  -0.196               no row
bias         bias.icp_ua_n12                    no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  9.73012              no row
bias         bias.icp_ua_n13                    no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  10.5228              no row
bias         bias.icp_ua_n14                    no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  11.3147              no row
bias         bias.icp_ua_n15                    no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  12.1058              no row
bias         bias.icp_ua_n16                    no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  12.8961              no row
bias         bias.iu_ua                         no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  0.808194             no row
bias         bias.icp_ua_unit                   no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  0.888965             no row
bias         bias.icode_err_pct                 no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  0.713865             no row
bias         bias.vlow_v                        no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  0.286365             no row
bias         bias.vmid_v                        no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  0.399773             no row
bias         bias.vhigh_v                       no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  0.522868             no row
bias         bias.iref_off_na                   no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  2.5387               no row
bias         bias.start_ok                      no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  1                    no row
bias         bias.start_ns                      no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  105.75               no row
bias         bias.restart_ns                    no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  15.3758              no row
bias         bias.i0_rb_exponent                no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  1.71259              no row
bias         bias.r_switch_pct                  no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  1.20934              no row
bias         bias.hold_leak_pa                  no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  4089.43              no row
bias         bias.vctrl_leak_pa                 no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  5650.59              no row
bias         bias.preset_settle_ns              no row                  ff_temp_105.0_vdd_0.665_wire_scale_1.0  515.37               no row
pfd          pfd.overlap_max_ps                 pfd_overlap             ff temp=105.0 vdd=0.665 wire_scale=1.0  98.892      max 160  met
pfd          pfd.input_skew_ps                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  -9.301               no row
pfd          pfd.pulses_disabled                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0                    no row
pfd          pfd.overlap_ps                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  98.252               no row
pfd          pfd.net_m20_ps                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  -23.365              no row
pfd          pfd.net_m5_ps                      no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  -6.259               no row
pfd          pfd.net_m1_ps                      no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  -2.248               no row
pfd          pfd.net_p1_ps                      no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.119                no row
pfd          pfd.net_p5_ps                      no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5.269                no row
pfd          pfd.net_p20_ps                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  21.319               no row
pfd          pfd.skew_up_rise_ps                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.391                no row
pfd          pfd.skew_up_fall_ps                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.915                no row
pfd          pfd.skew_dn_rise_ps                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  1.395                no row
pfd          pfd.skew_dn_fall_ps                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  1.983                no row
pfd          pfd.skew_max_ps                    no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.12                 no row
cp           cp.mismatch_max_pct                cp_mismatch             ff temp=105.0 vdd=0.665 wire_scale=1.0  0.0724      max 1.5  met
cp           cp.iref_ua                         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  11.3114              no row
cp           cp.icp_up_ua                       no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  20.9928              no row
cp           cp.icp_dn_ua                       no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  20.9809              no row
cp           cp.mismatch_030_pct                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.0724               no row
cp           cp.mismatch_042_pct                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.0567               no row
cp           cp.mismatch_055_pct                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.0022               no row
cp           cp.leak_na                         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.6964               no row
model        model.bandwidth_min_mhz            bandwidth_low           ff temp=105.0 vdd=0.665 wire_scale=1.0  7.88536     min 4    met
model        model.bandwidth_max_mhz            bandwidth_high          ff temp=105.0 vdd=0.665 wire_scale=1.0  9.99521     max 12   met
model        model.peaking_max_db               peaking                 ff temp=105.0 vdd=0.665 wire_scale=1.0  0.95773     max 1.5  met
model        model.relock_ns                    relock                  ff temp=105.0 vdd=0.665 wire_scale=1.0  120         max 300  met
model        model.relock_ns                    relock_stretch          ff temp=105.0 vdd=0.665 wire_scale=1.0  120         max 150  met
model        model.bandwidth_mhz_n12_b6         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  8.64691              no row
model        model.peaking_db_n12_b6            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.898514             no row
model        model.kvco_ghz_per_v_n12_b6        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  13.8978              no row
model        model.vlock_v_n12_b6               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.356767             no row
model        model.bandwidth_mhz_n12_b7         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  8.09818              no row
model        model.peaking_db_n12_b7            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.94011              no row
model        model.kvco_ghz_per_v_n12_b7        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  13.0503              no row
model        model.vlock_v_n12_b7               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.371177             no row
model        model.bandwidth_mhz_n13_b6         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  8.62789              no row
model        model.peaking_db_n13_b6            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.899871             no row
model        model.kvco_ghz_per_v_n13_b6        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  13.888               no row
model        model.vlock_v_n13_b6               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.374752             no row
model        model.bandwidth_mhz_n13_b7         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  8.0276               no row
model        model.peaking_db_n13_b7            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.945854             no row
model        model.kvco_ghz_per_v_n13_b7        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  12.9649              no row
model        model.vlock_v_n13_b7               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.390384             no row
model        model.bandwidth_mhz_n14_b5         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  9.27293              no row
model        model.peaking_db_n14_b5            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.856799             no row
model        model.kvco_ghz_per_v_n14_b5        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  14.8866              no row
model        model.vlock_v_n14_b5               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.37528              no row
model        model.bandwidth_mhz_n14_b6         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  8.54147              no row
model        model.peaking_db_n14_b6            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.90611              no row
model        model.kvco_ghz_per_v_n14_b6        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  13.7816              no row
model        model.vlock_v_n14_b6               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.392812             no row
model        model.bandwidth_mhz_n14_b7         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  7.88536              no row
model        model.peaking_db_n14_b7            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.95773              no row
model        model.kvco_ghz_per_v_n14_b7        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  12.7739              no row
model        model.vlock_v_n14_b7               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.409797             no row
model        model.bandwidth_mhz_n15_b4         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  9.99521              no row
model        model.peaking_db_n15_b4            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.814822             no row
model        model.kvco_ghz_per_v_n15_b4        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  15.9831              no row
model        model.vlock_v_n15_b4               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.374139             no row
model        model.bandwidth_mhz_n15_b5         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  9.18264              no row
model        model.peaking_db_n15_b5            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.862483             no row
model        model.kvco_ghz_per_v_n15_b5        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  14.7772              no row
model        model.vlock_v_n15_b5               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.392127             no row
model        model.bandwidth_mhz_n15_b6         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  8.38664              no row
model        model.peaking_db_n15_b6            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.917595             no row
model        model.kvco_ghz_per_v_n15_b6        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  13.5754              no row
model        model.vlock_v_n15_b6               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.411077             no row
model        model.bandwidth_mhz_n16_b4         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  9.90749              no row
model        model.peaking_db_n16_b4            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.819613             no row
model        model.kvco_ghz_per_v_n16_b4        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  15.8797              no row
model        model.vlock_v_n16_b4               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.389824             no row
model        model.bandwidth_mhz_n16_b5         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  9.02713              no row
model        model.peaking_db_n16_b5            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.872524             no row
model        model.kvco_ghz_per_v_n16_b5        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  14.5746              no row
model        model.vlock_v_n16_b5               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.409152             no row
model        model.bandwidth_mhz_n16_b6         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  8.16145              no row
model        model.peaking_db_n16_b6            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.935041             no row
model        model.kvco_ghz_per_v_n16_b6        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  13.2634              no row
model        model.vlock_v_n16_b6               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.429695             no row
model        model.band_n12                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  7                    no row
model        model.icp_ua_n12                   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  18.052               no row
model        model.icp_dn_ua_n12                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  18.0377              no row
model        model.band_n13                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  7                    no row
model        model.icp_ua_n13                   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  19.523               no row
model        model.icp_dn_ua_n13                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  19.5097              no row
model        model.band_n14                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  6                    no row
model        model.icp_ua_n14                   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  20.9568              no row
model        model.icp_dn_ua_n14                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  20.9438              no row
model        model.band_n15                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5                    no row
model        model.icp_ua_n15                   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  22.3812              no row
model        model.icp_dn_ua_n15                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  22.3682              no row
model        model.band_n16                     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5                    no row
model        model.icp_ua_n16                   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  23.8295              no row
model        model.icp_dn_ua_n16                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  23.8172              no row
model        model.vlow_v                       no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.28687              no row
model        model.vmid_v                       no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.400309             no row
model        model.vhigh_v                      no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.523201             no row
model        model.reg_pole_mhz                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  800.865              no row
model        model.div_delay_ps                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  72.4772              no row
model        model.overlap_ps                   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  93.3446              no row
model        model.r_kohm                       no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  1.92                 no row
model        model.c1_pf                        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  94.24                no row
model        model.c2_pf                        no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  2.424                no row
model        model.f_mid_ghz_b0                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  6.04467              no row
model        model.f_mid_ghz_b1                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  5.45799              no row
model        model.f_mid_ghz_b2                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  4.94972              no row
model        model.f_mid_ghz_b3                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  4.54102              no row
model        model.f_mid_ghz_b4                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  4.16591              no row
model        model.f_mid_ghz_b5                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.87057              no row
model        model.f_mid_ghz_b6                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.60306              no row
model        model.f_mid_ghz_b7                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.37828              no row
model        model.relock_locked                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  1                    no row
model        model.hold_ns                      no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  8                    no row
model        model.reg_start_ns                 no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  24                   no row
model        model.release_ns                   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  4                    no row
model        model.wake_ns                      no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  1.14115              no row
model        model.wake_margin_ns               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  22.8589              no row
model        model.wake_frequency_ghz           no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  3.49904              no row
model        model.wake_frequency_error_pct     no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  -0.0274495           no row
model        model.droop_c1_mv                  no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.0301471            no row
model        model.droop_vctrl_mv               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  1.57794              no row
model        model.shared_droop_mv              no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.0689603            no row
model        model.leak_c1_pa                   no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  284.106              no row
model        model.leak_vctrl_pa                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  382.492              no row
model        model.restart_error_ps             no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  34.6029              no row
model        model.first_error_ps               no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  35.71                no row
model        model.restart_clock_offset_ps      no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  6.85376              no row
model        model.settle_ns                    no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  12                   no row
model        model.lock_count_ns                no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  64                   no row
model        model.lock_threshold_ps            no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  29.9974              no row
model        model.lock_threshold_ratio         no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.839928             no row
model        model.relock_droop_max_mv          no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  0.5                  no row
model        model.preset_error_mv              no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  7.49724              no row
model        model.long_standby_cycles          no row                  ff temp=105.0 vdd=0.665 wire_scale=1.0  271796               no row
===========  =================================  ======================  ======================================  ==========  =======  =======

ss_small_passives: --corner ss --at res_scale=0.8 --at cap_scale=0.8 --at wire_scale=1.0
----------------------------------------------------------------------------------------

===========  ============  ===========  =======
Bench        Wall minutes  CPU minutes  Outcome
===========  ============  ===========  =======
divider      34.9          24.4         ran
lock_window  7.2           10.3         ran
ring         4.2           6.1          ran
ldo          4.0           2.6          ran
bias         0.5                        ran
pfd          1.8                        ran
cp           0.4                        ran
model        7.5           14.1         ran
===========  ============  ===========  =======

===========  =================================  ======================  ======================================================  ========  =======  =================================================
Bench        Figure                             Row                     Where                                                   Value     Limit    Verdict
===========  =================================  ======================  ======================================================  ========  =======  =================================================
divider      divider.ratio_errors               divider_ratio           ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0         max 0    met
divider      divider.periods_checked            divider_periods         ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           102       min 100  met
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
lock_window  lock_window.threshold_b0_3g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           36                 no row
lock_window  lock_window.ratio_b0_3g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.864              no row
lock_window  lock_window.vreg_b0_4g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.4023             no row
lock_window  lock_window.threshold_b0_4g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           26                 no row
lock_window  lock_window.ratio_b0_4g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.831              no row
lock_window  lock_window.threshold_b0_4g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           24                 no row
lock_window  lock_window.ratio_b0_4g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.768              no row
lock_window  lock_window.vreg_b1_3g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.3622             no row
lock_window  lock_window.threshold_b1_3g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           36                 no row
lock_window  lock_window.ratio_b1_3g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.864              no row
lock_window  lock_window.threshold_b1_3g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           35                 no row
lock_window  lock_window.ratio_b1_3g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.84               no row
lock_window  lock_window.vreg_b1_4g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.4328             no row
lock_window  lock_window.threshold_b1_4g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           25                 no row
lock_window  lock_window.ratio_b1_4g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.799              no row
lock_window  lock_window.threshold_b1_4g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           24                 no row
lock_window  lock_window.ratio_b1_4g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.768              no row
lock_window  lock_window.vreg_b2_3g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.3856             no row
lock_window  lock_window.threshold_b2_3g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           36                 no row
lock_window  lock_window.ratio_b2_3g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.864              no row
lock_window  lock_window.threshold_b2_3g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           34                 no row
lock_window  lock_window.ratio_b2_3g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.816              no row
lock_window  lock_window.vreg_b2_4g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.4653             no row
lock_window  lock_window.threshold_b2_4g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           23.9               no row
lock_window  lock_window.ratio_b2_4g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.766              no row
lock_window  lock_window.threshold_b2_4g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           23                 no row
lock_window  lock_window.ratio_b2_4g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.736              no row
lock_window  lock_window.vreg_b3_3g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.4084             no row
lock_window  lock_window.threshold_b3_3g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           35                 no row
lock_window  lock_window.ratio_b3_3g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.84               no row
lock_window  lock_window.threshold_b3_3g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           34                 no row
lock_window  lock_window.ratio_b3_3g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.816              no row
lock_window  lock_window.vreg_b3_4g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.4978             no row
lock_window  lock_window.threshold_b3_4g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           23.9               no row
lock_window  lock_window.ratio_b3_4g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.766              no row
lock_window  lock_window.threshold_b3_4g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           23                 no row
lock_window  lock_window.ratio_b3_4g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.736              no row
lock_window  lock_window.vreg_b4_3g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.4333             no row
lock_window  lock_window.threshold_b4_3g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           35                 no row
lock_window  lock_window.ratio_b4_3g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.84               no row
lock_window  lock_window.threshold_b4_3g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           33                 no row
lock_window  lock_window.ratio_b4_3g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.792              no row
lock_window  lock_window.vreg_b4_4g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.5352             no row
lock_window  lock_window.threshold_b4_4g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           23                 no row
lock_window  lock_window.ratio_b4_4g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.736              no row
lock_window  lock_window.threshold_b4_4g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           22                 no row
lock_window  lock_window.ratio_b4_4g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.704              no row
lock_window  lock_window.vreg_b5_3g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.4568             no row
lock_window  lock_window.threshold_b5_3g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           34                 no row
lock_window  lock_window.ratio_b5_3g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.815              no row
lock_window  lock_window.threshold_b5_3g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           33                 no row
lock_window  lock_window.ratio_b5_3g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.792              no row
lock_window  lock_window.vreg_b6_3g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.482              no row
lock_window  lock_window.threshold_b6_3g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           34                 no row
lock_window  lock_window.ratio_b6_3g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.815              no row
lock_window  lock_window.threshold_b6_3g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           33                 no row
lock_window  lock_window.ratio_b6_3g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.792              no row
lock_window  lock_window.vreg_b7_3g             no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.5069             no row
lock_window  lock_window.threshold_b7_3g_up_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           34                 no row
lock_window  lock_window.ratio_b7_3g_up         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.815              no row
lock_window  lock_window.threshold_b7_3g_dn_ps  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           32                 no row
lock_window  lock_window.ratio_b7_3g_dn         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.769              no row
lock_window  lock_window.threshold_min_ps       no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           22                 no row
ring         ring.f_low_ghz                     range_low               ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.9746    max 3    met
ring         ring.f_low_ghz                     range_low               ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  1.2966    max 3    met
ring         ring.f_high_ghz                    range_high              ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    6.5902    min 4    met
ring         ring.f_high_ghz                    range_high              ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  6.0291    min 4    met
ring         ring.overlap_min_pct               band_overlap            ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    217.15    min 3    met
ring         ring.overlap_min_pct               band_overlap            ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  120.8     min 3    met
ring         ring.start_ns                      ring_start              ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.125     max 40   met
ring         ring.start_ns                      ring_start              ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  1.442     max 40   met
ring         ring.f_vlow_ghz_b0                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.8686             no row
ring         ring.f_vhigh_ghz_b0                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    6.5902             no row
ring         ring.f_vlow_ghz_b1                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.6566             no row
ring         ring.f_vhigh_ghz_b1                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    5.9262             no row
ring         ring.f_vlow_ghz_b2                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.4816             no row
ring         ring.f_vhigh_ghz_b2                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    5.3456             no row
ring         ring.f_vlow_ghz_b3                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.3449             no row
ring         ring.f_vhigh_ghz_b3                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.8808             no row
ring         ring.f_vlow_ghz_b4                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.2229             no row
ring         ring.f_vhigh_ghz_b4                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.4541             no row
ring         ring.f_vlow_ghz_b5                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.1284             no row
ring         ring.f_vhigh_ghz_b5                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.119              no row
ring         ring.f_vlow_ghz_b6                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.0443             no row
ring         ring.f_vhigh_ghz_b6                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.8183             no row
ring         ring.f_vlow_ghz_b7                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.9746             no row
ring         ring.f_vhigh_ghz_b7                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.5666             no row
ring         ring.regulator_error_max_mv        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.34               no row
ring         ring.f_mid_ghz_b0                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.2822             no row
ring         ring.kvco_over_f_b0                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.617              no row
ring         ring.kvco_ghz_per_v_b0             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    19.772             no row
ring         ring.band_ratio_b0                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0                  no row
ring         ring.f_mid_ghz_b1                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.8189             no row
ring         ring.kvco_over_f_b1                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.672              no row
ring         ring.kvco_ghz_per_v_b1             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    17.84              no row
ring         ring.band_ratio_b1                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.1213             no row
ring         ring.f_mid_ghz_b2                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.4282             no row
ring         ring.kvco_over_f_b2                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.72               no row
ring         ring.kvco_ghz_per_v_b2             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    16.181             no row
ring         ring.band_ratio_b2                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.2491             no row
ring         ring.f_mid_ghz_b3                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.1195             no row
ring         ring.kvco_over_f_b3                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.739              no row
ring         ring.kvco_ghz_per_v_b3             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    14.782             no row
ring         ring.band_ratio_b3                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.3727             no row
ring         ring.f_mid_ghz_b4                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2.8408             no row
ring         ring.kvco_over_f_b4                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.745              no row
ring         ring.kvco_ghz_per_v_b4             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    13.481             no row
ring         ring.band_ratio_b4                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.5074             no row
ring         ring.f_mid_ghz_b5                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2.6236             no row
ring         ring.kvco_over_f_b5                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.76               no row
ring         ring.kvco_ghz_per_v_b5             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    12.488             no row
ring         ring.band_ratio_b5                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.6322             no row
ring         ring.f_mid_ghz_b6                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2.4299             no row
ring         ring.kvco_over_f_b6                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.761              no row
ring         ring.kvco_ghz_per_v_b6             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    11.568             no row
ring         ring.band_ratio_b6                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.7623             no row
ring         ring.f_mid_ghz_b7                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2.2685             no row
ring         ring.kvco_over_f_b7                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.767              no row
ring         ring.kvco_ghz_per_v_b7             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    10.814             no row
ring         ring.band_ratio_b7                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.8877             no row
ring         ring.regulator_pole_mhz            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    957                no row
ring         ring.supply_ma                     no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2.151              no row
ring         ring.supply_f_ghz                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    4.0015             no row
ring         ring.f_vlow_ghz_b0                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.4596             no row
ring         ring.f_vhigh_ghz_b0                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  6.0291             no row
ring         ring.f_vlow_ghz_b1                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.1866             no row
ring         ring.f_vhigh_ghz_b1                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  5.4309             no row
ring         ring.f_vlow_ghz_b2                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  1.9598             no row
ring         ring.f_vhigh_ghz_b2                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  4.909              no row
ring         ring.f_vlow_ghz_b3                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  1.782              no row
ring         ring.f_vhigh_ghz_b3                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  4.4848             no row
ring         ring.f_vlow_ghz_b4                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  1.6228             no row
ring         ring.f_vhigh_ghz_b4                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  4.0978             no row
ring         ring.f_vlow_ghz_b5                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  1.4988             no row
ring         ring.f_vhigh_ghz_b5                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.7918             no row
ring         ring.f_vlow_ghz_b6                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  1.3885             no row
ring         ring.f_vhigh_ghz_b6                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.5169             no row
ring         ring.f_vlow_ghz_b7                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  1.2966             no row
ring         ring.f_vhigh_ghz_b7                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.2871             no row
ring         ring.regulator_error_max_mv        no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  5.66               no row
ring         ring.f_mid_ghz_b0                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  4.3264             no row
ring         ring.kvco_over_f_b0                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.47               no row
ring         ring.kvco_ghz_per_v_b0             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  15.011             no row
ring         ring.band_ratio_b0                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0                  no row
ring         ring.f_mid_ghz_b1                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.872              no row
ring         ring.kvco_over_f_b1                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.54               no row
ring         ring.kvco_ghz_per_v_b1             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  13.706             no row
ring         ring.band_ratio_b1                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.1173             no row
ring         ring.f_mid_ghz_b2                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.4846             no row
ring         ring.kvco_over_f_b2                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.565              no row
ring         ring.kvco_ghz_per_v_b2             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  12.423             no row
ring         ring.band_ratio_b2                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.2416             no row
ring         ring.f_mid_ghz_b3                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.1769             no row
ring         ring.kvco_over_f_b3                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.59               no row
ring         ring.kvco_ghz_per_v_b3             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  11.406             no row
ring         ring.band_ratio_b3                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.3618             no row
ring         ring.f_mid_ghz_b4                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.8969             no row
ring         ring.kvco_over_f_b4                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.587              no row
ring         ring.kvco_ghz_per_v_b4             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  10.391             no row
ring         ring.band_ratio_b4                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.4934             no row
ring         ring.f_mid_ghz_b5                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.6783             no row
ring         ring.kvco_over_f_b5                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.604              no row
ring         ring.kvco_ghz_per_v_b5             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  9.653              no row
ring         ring.band_ratio_b5                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.6153             no row
ring         ring.f_mid_ghz_b6                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.4825             no row
ring         ring.kvco_over_f_b6                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.607              no row
ring         ring.kvco_ghz_per_v_b6             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  8.953              no row
ring         ring.band_ratio_b6                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.7428             no row
ring         ring.f_mid_ghz_b7                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.3192             no row
ring         ring.kvco_over_f_b7                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.608              no row
ring         ring.kvco_ghz_per_v_b7             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  8.367              no row
ring         ring.band_ratio_b7                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.8655             no row
ring         ring.regulator_pole_mhz            no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  668.6              no row
ring         ring.supply_ma                     no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.263              no row
ring         ring.supply_f_ghz                  no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  4.0115             no row
ldo          ldo.regulator_phase_margin_deg     regulator_phase_margin  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    63.04     min 45   met
ldo          ldo.regulator_phase_margin_deg     regulator_phase_margin  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  78.47     min 45   met
ldo          ldo.regulator_offset_mv            regulator_offset        ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.808     max 2    met
ldo          ldo.regulator_offset_mv            regulator_offset        ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  1.753     max 2    met
ldo          ldo.unity_gain_mhz                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1087               no row
ldo          ldo.load_ms                        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.142              no row
ldo          ldo.worst_n                        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    12                 no row
ldo          ldo.band_n16                       no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0                  no row
ldo          ldo.vreg_v_n16                     no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.4086             no row
ldo          ldo.vctrl_v_n16                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.4059             no row
ldo          ldo.ring_ma_n16                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.4219             no row
ldo          ldo.load_ms_n16                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.278              no row
ldo          ldo.load_over_iv_n16               no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.176              no row
ldo          ldo.phase_margin_deg_n16           no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    63.08              no row
ldo          ldo.unity_gain_mhz_n16             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1104.2             no row
ldo          ldo.loop_dc_gain_db_n16            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    36.02              no row
ldo          ldo.closed_pole_mhz_n16            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1783.6             no row
ldo          ldo.closed_peaking_db_n16          no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.105              no row
ldo          ldo.band_n12                       no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2                  no row
ldo          ldo.vreg_v_n12                     no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.3966             no row
ldo          ldo.vctrl_v_n12                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.3938             no row
ldo          ldo.ring_ma_n12                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.3841             no row
ldo          ldo.load_ms_n12                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.142              no row
ldo          ldo.load_over_iv_n12               no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.244              no row
ldo          ldo.phase_margin_deg_n12           no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    63.04              no row
ldo          ldo.unity_gain_mhz_n12             no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1087               no row
ldo          ldo.loop_dc_gain_db_n12            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    36.18              no row
ldo          ldo.closed_pole_mhz_n12            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1756               no row
ldo          ldo.closed_peaking_db_n12          no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.106              no row
ldo          ldo.vlow_v                         no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.289              no row
ldo          ldo.vreg_at_vlow_v                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.2916             no row
ldo          ldo.vmid_v                         no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.4018             no row
ldo          ldo.vreg_at_vmid_v                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.4046             no row
ldo          ldo.vhigh_v                        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.524              no row
ldo          ldo.vreg_at_vhigh_v                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.5302             no row
ldo          ldo.regulator_offset_mean_mv       no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    -0.237             no row
ldo          ldo.offset_worst_n                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    16                 no row
ldo          ldo.offset_samples                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    30                 no row
ldo          ldo.offset_devices                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    14                 no row
ldo          ldo.sigma_mv_at_one_fin            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    15                 no row
ldo          ldo.regulator_offset_mv_n16        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.808              no row
ldo          ldo.regulator_offset_mean_mv_n16   no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    -0.237             no row
ldo          ldo.regulator_offset_mv_n12        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.804              no row
ldo          ldo.regulator_offset_mean_mv_n12   no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    -0.239             no row
ldo          ldo.unity_gain_mhz                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  618.3              no row
ldo          ldo.load_ms                        no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.03               no row
ldo          ldo.worst_n                        no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  12                 no row
ldo          ldo.band_n16                       no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0                  no row
ldo          ldo.vreg_v_n16                     no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.4026             no row
ldo          ldo.vctrl_v_n16                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.3986             no row
ldo          ldo.ring_ma_n16                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.447              no row
ldo          ldo.load_ms_n16                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.916              no row
ldo          ldo.load_over_iv_n16               no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.627              no row
ldo          ldo.phase_margin_deg_n16           no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  78.68              no row
ldo          ldo.unity_gain_mhz_n16             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  607.9              no row
ldo          ldo.loop_dc_gain_db_n16            no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  30.59              no row
ldo          ldo.closed_pole_mhz_n16            no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  817.7              no row
ldo          ldo.closed_peaking_db_n16          no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0                  no row
ldo          ldo.band_n12                       no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3                  no row
ldo          ldo.vreg_v_n12                     no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.4086             no row
ldo          ldo.vctrl_v_n12                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.4047             no row
ldo          ldo.ring_ma_n12                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.4678             no row
ldo          ldo.load_ms_n12                    no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  3.03               no row
ldo          ldo.load_over_iv_n12               no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  2.646              no row
ldo          ldo.phase_margin_deg_n12           no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  78.47              no row
ldo          ldo.unity_gain_mhz_n12             no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  618.3              no row
ldo          ldo.loop_dc_gain_db_n12            no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  30.46              no row
ldo          ldo.closed_pole_mhz_n12            no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  836.4              no row
ldo          ldo.closed_peaking_db_n12          no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0                  no row
ldo          ldo.vlow_v                         no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.2908             no row
ldo          ldo.vreg_at_vlow_v                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.2951             no row
ldo          ldo.vmid_v                         no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.403              no row
ldo          ldo.vreg_at_vmid_v                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.4071             no row
ldo          ldo.vhigh_v                        no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.5247             no row
ldo          ldo.vreg_at_vhigh_v                no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  0.5308             no row
ldo          ldo.regulator_offset_mean_mv       no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  -0.199             no row
ldo          ldo.offset_worst_n                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  12                 no row
ldo          ldo.offset_samples                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  30                 no row
ldo          ldo.offset_devices                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  14                 no row
ldo          ldo.sigma_mv_at_one_fin            no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  15                 no row
ldo          ldo.regulator_offset_mv_n16        no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  1.751              no row
ldo          ldo.regulator_offset_mean_mv_n16   no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  -0.199             no row
ldo          ldo.regulator_offset_mv_n12        no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  1.753              no row
ldo          ldo.regulator_offset_mean_mv_n12   no row                  ss cap_scale=0.8 res_scale=0.8 temp=105 wire_scale=1.0  -0.199             no row
bias         bias.icp_ua_n12                    no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           11.2952            no row
bias         bias.icp_ua_n13                    no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           12.2058            no row
bias         bias.icp_ua_n14                    no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           13.1122            no row
bias         bias.icp_ua_n15                    no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           14.0141            no row
bias         bias.icp_ua_n16                    no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           14.9108            no row
bias         bias.iu_ua                         no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           0.936586           no row
bias         bias.icp_ua_unit                   no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           1.01783            no row
bias         bias.icode_err_pct                 no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           0.6196             no row
bias         bias.vlow_v                        no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           0.290398           no row
bias         bias.vmid_v                        no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           0.402648           no row
bias         bias.vhigh_v                       no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           0.524422           no row
bias         bias.iref_off_na                   no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           1.63057            no row
bias         bias.start_ok                      no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           1                  no row
bias         bias.start_ns                      no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           104.75             no row
bias         bias.restart_ns                    no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           18.7606            no row
bias         bias.i0_rb_exponent                no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           1.16268            no row
bias         bias.r_switch_pct                  no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           2.07991            no row
bias         bias.hold_leak_pa                  no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           2399.13            no row
bias         bias.vctrl_leak_pa                 no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           3287.82            no row
bias         bias.preset_settle_ns              no row                  ss_cap_scale_0.8_res_scale_0.8_wire_scale_1.0           561.105            no row
pfd          pfd.overlap_max_ps                 pfd_overlap             ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           146.277   max 160  met
pfd          pfd.input_skew_ps                  no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           -13.071            no row
pfd          pfd.pulses_disabled                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0                  no row
pfd          pfd.overlap_ps                     no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           145.32             no row
pfd          pfd.net_m20_ps                     no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           -23.389            no row
pfd          pfd.net_m5_ps                      no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           -5.418             no row
pfd          pfd.net_m1_ps                      no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           -1.537             no row
pfd          pfd.net_p1_ps                      no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.856              no row
pfd          pfd.net_p5_ps                      no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           6.07               no row
pfd          pfd.net_p20_ps                     no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           22.447             no row
pfd          pfd.skew_up_rise_ps                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           3.072              no row
pfd          pfd.skew_up_fall_ps                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           1.626              no row
pfd          pfd.skew_dn_rise_ps                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           2.41               no row
pfd          pfd.skew_dn_fall_ps                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           2.632              no row
pfd          pfd.skew_max_ps                    no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           3.901              no row
cp           cp.mismatch_max_pct                cp_mismatch             ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.0893    max 1.5  met
cp           cp.iref_ua                         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           13.0733            no row
cp           cp.icp_up_ua                       no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           23.7833            no row
cp           cp.icp_dn_ua                       no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           23.7785            no row
cp           cp.mismatch_030_pct                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.0079             no row
cp           cp.mismatch_042_pct                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.0202             no row
cp           cp.mismatch_055_pct                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.0893             no row
cp           cp.leak_na                         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           1.7434             no row
model        model.bandwidth_min_mhz            bandwidth_low           ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           7.30861   min 4    met
model        model.bandwidth_max_mhz            bandwidth_high          ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           11.3748   max 12   met
model        model.peaking_max_db               peaking                 ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           1.01136   max 1.5  met
model        model.bandwidth_min_mhz            bandwidth_low_cold      ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    8.29044   min 4    met
model        model.relock_ns                    relock                                                                                    max 300  not measured, outside the row's corners
model        model.relock_ns                    relock_stretch                                                                            max 150  not measured (stretch), outside the row's corners
model        model.bandwidth_mhz_n12_b1         no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    10.4925            no row
model        model.peaking_db_n12_b1            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.785655           no row
model        model.kvco_ghz_per_v_n12_b1        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    18.2181            no row
model        model.vlock_v_n12_b1               no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.374645           no row
model        model.bandwidth_mhz_n12_b2         no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    9.33796            no row
model        model.peaking_db_n12_b2            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.849348           no row
model        model.kvco_ghz_per_v_n12_b2        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    16.3924            no row
model        model.vlock_v_n12_b2               no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.393636           no row
model        model.bandwidth_mhz_n12_b3         no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    8.40501            no row
model        model.peaking_db_n12_b3            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.912793           no row
model        model.kvco_ghz_per_v_n12_b3        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    14.873             no row
model        model.vlock_v_n12_b3               no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.411832           no row
model        model.bandwidth_mhz_n13_b1         no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    10.4423            no row
model        model.peaking_db_n13_b1            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.78815            no row
model        model.kvco_ghz_per_v_n13_b1        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    18.1771            no row
model        model.vlock_v_n13_b1               no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.38838            no row
model        model.bandwidth_mhz_n13_b2         no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    9.25727            no row
model        model.peaking_db_n13_b2            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.854356           no row
model        model.kvco_ghz_per_v_n13_b2        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    16.2983            no row
model        model.vlock_v_n13_b2               no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.408926           no row
model        model.bandwidth_mhz_n13_b3         no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    8.29044            no row
model        model.peaking_db_n13_b3            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.921519           no row
model        model.kvco_ghz_per_v_n13_b3        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    14.7166            no row
model        model.vlock_v_n13_b3               no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.428723           no row
model        model.bandwidth_mhz_n14_b0         no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    11.7642            no row
model        model.peaking_db_n14_b0            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.729054           no row
model        model.kvco_ghz_per_v_n14_b0        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    20.2521            no row
model        model.vlock_v_n14_b0               no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.380944           no row
model        model.bandwidth_mhz_n14_b1         no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    10.3578            no row
model        model.peaking_db_n14_b1            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.792402           no row
model        model.kvco_ghz_per_v_n14_b1        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    18.0833            no row
model        model.vlock_v_n14_b1               no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.402166           no row
model        model.bandwidth_mhz_n14_b2         no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    9.13937            no row
model        model.peaking_db_n14_b2            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.861824           no row
model        model.kvco_ghz_per_v_n14_b2        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    16.1434            no row
model        model.vlock_v_n14_b2               no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.424333           no row
model        model.bandwidth_mhz_n15_b0         no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    11.6738            no row
model        model.peaking_db_n15_b0            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.732702           no row
model        model.kvco_ghz_per_v_n15_b0        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    20.1559            no row
model        model.vlock_v_n15_b0               no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.393316           no row
model        model.bandwidth_mhz_n15_b1         no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    10.2391            no row
model        model.peaking_db_n15_b1            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.798483           no row
model        model.kvco_ghz_per_v_n15_b1        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    17.9356            no row
model        model.vlock_v_n15_b1               no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.416044           no row
model        model.bandwidth_mhz_n16_b0         no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    11.5517            no row
model        model.peaking_db_n16_b0            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.737713           no row
model        model.kvco_ghz_per_v_n16_b0        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    20.0117            no row
model        model.vlock_v_n16_b0               no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.405761           no row
model        model.bandwidth_mhz_n16_b1         no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    10.0858            no row
model        model.peaking_db_n16_b1            no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.806536           no row
model        model.kvco_ghz_per_v_n16_b1        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    17.7322            no row
model        model.vlock_v_n16_b1               no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.430059           no row
model        model.band_n12                     no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2                  no row
model        model.icp_ua_n12                   no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    16.4273            no row
model        model.icp_dn_ua_n12                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    16.4272            no row
model        model.band_n13                     no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2                  no row
model        model.icp_ua_n13                   no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    17.7578            no row
model        model.icp_dn_ua_n13                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    17.7577            no row
model        model.band_n14                     no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1                  no row
model        model.icp_ua_n14                   no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    19.0769            no row
model        model.icp_dn_ua_n14                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    19.0768            no row
model        model.band_n15                     no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0                  no row
model        model.icp_ua_n15                   no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    20.3891            no row
model        model.icp_dn_ua_n15                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    20.3891            no row
model        model.band_n16                     no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0                  no row
model        model.icp_ua_n16                   no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    21.7033            no row
model        model.icp_dn_ua_n16                no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    21.7033            no row
model        model.vlow_v                       no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.289009           no row
model        model.vmid_v                       no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.401806           no row
model        model.vhigh_v                      no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    0.524003           no row
model        model.reg_pole_mhz                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1781.76            no row
model        model.div_delay_ps                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    92.0826            no row
model        model.overlap_ps                   no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    132.597            no row
model        model.r_kohm                       no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    1.92               no row
model        model.c1_pf                        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    94.24              no row
model        model.c2_pf                        no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2.424              no row
model        model.f_mid_ghz_b0                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.92076            no row
model        model.f_mid_ghz_b1                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.4935             no row
model        model.f_mid_ghz_b2                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    3.13377            no row
model        model.f_mid_ghz_b3                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2.85056            no row
model        model.f_mid_ghz_b4                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2.59533            no row
model        model.f_mid_ghz_b5                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2.39663            no row
model        model.f_mid_ghz_b6                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2.21943            no row
model        model.f_mid_ghz_b7                 no row                  ss cap_scale=0.8 res_scale=0.8 temp=0 wire_scale=1.0    2.07211            no row
model        model.bandwidth_mhz_n12_b2         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  9.16422            no row
model        model.peaking_db_n12_b2            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.86458            no row
model        model.kvco_ghz_per_v_n12_b2        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  12.8411            no row
model        model.vlock_v_n12_b2               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.38136            no row
model        model.bandwidth_mhz_n12_b3         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  8.23338            no row
model        model.peaking_db_n12_b3            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.930294           no row
model        model.kvco_ghz_per_v_n12_b3        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  11.6187            no row
model        model.vlock_v_n12_b3               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.404213           no row
model        model.bandwidth_mhz_n12_b4         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  7.30861            no row
model        model.peaking_db_n12_b4            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  1.01136            no row
model        model.kvco_ghz_per_v_n12_b4        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  10.3708            no row
model        model.vlock_v_n12_b4               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.429402           no row
model        model.bandwidth_mhz_n13_b1         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  10.1911            no row
model        model.peaking_db_n13_b1            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.805327           no row
model        model.kvco_ghz_per_v_n13_b1        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  14.2095            no row
model        model.vlock_v_n13_b1               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.375156           no row
model        model.bandwidth_mhz_n13_b2         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  9.01979            no row
model        model.peaking_db_n13_b2            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.873931           no row
model        model.kvco_ghz_per_v_n13_b2        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  12.7046            no row
model        model.vlock_v_n13_b2               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.400922           no row
model        model.bandwidth_mhz_n13_b3         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  8.01507            no row
model        model.peaking_db_n13_b3            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.947808           no row
model        model.kvco_ghz_per_v_n13_b3        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  11.3772            no row
model        model.vlock_v_n13_b3               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.425939           no row
model        model.bandwidth_mhz_n14_b0         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  11.3748            no row
model        model.peaking_db_n14_b0            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.749494           no row
model        model.kvco_ghz_per_v_n14_b0        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  15.7512            no row
model        model.vlock_v_n14_b0               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.366222           no row
model        model.bandwidth_mhz_n14_b1         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  10.0523            no row
model        model.peaking_db_n14_b1            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.812673           no row
model        model.kvco_ghz_per_v_n14_b1        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  14.0883            no row
model        model.vlock_v_n14_b1               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.392817           no row
model        model.bandwidth_mhz_n14_b2         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  8.80174            no row
model        model.peaking_db_n14_b2            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.888597           no row
model        model.kvco_ghz_per_v_n14_b2        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  12.4737            no row
model        model.vlock_v_n14_b2               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.420768           no row
model        model.bandwidth_mhz_n15_b0         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  11.2395            no row
model        model.peaking_db_n15_b0            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.755324           no row
model        model.kvco_ghz_per_v_n15_b0        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  15.6433            no row
model        model.vlock_v_n15_b0               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.382142           no row
model        model.bandwidth_mhz_n15_b1         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  9.84495            no row
model        model.peaking_db_n15_b1            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.824003           no row
model        model.kvco_ghz_per_v_n15_b1        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  13.8834            no row
model        model.vlock_v_n15_b1               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.410683           no row
model        model.bandwidth_mhz_n15_b2         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  8.50787            no row
model        model.peaking_db_n15_b2            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.909494           no row
model        model.kvco_ghz_per_v_n15_b2        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  12.1412            no row
model        model.vlock_v_n15_b2               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.441067           no row
model        model.bandwidth_mhz_n16_b0         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  11.0426            no row
model        model.peaking_db_n16_b0            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.764042           no row
model        model.kvco_ghz_per_v_n16_b0        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  15.4635            no row
model        model.vlock_v_n16_b0               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.39821            no row
model        model.bandwidth_mhz_n16_b1         no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  9.5679             no row
model        model.peaking_db_n16_b1            no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.839861           no row
model        model.kvco_ghz_per_v_n16_b1        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  13.5896            no row
model        model.vlock_v_n16_b1               no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.428873           no row
model        model.band_n12                     no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  3                  no row
model        model.icp_ua_n12                   no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  20.5737            no row
model        model.icp_dn_ua_n12                no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  20.5695            no row
model        model.band_n13                     no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  2                  no row
model        model.icp_ua_n13                   no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  22.176             no row
model        model.icp_dn_ua_n13                no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  22.1719            no row
model        model.band_n14                     no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  1                  no row
model        model.icp_ua_n14                   no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  23.7568            no row
model        model.icp_dn_ua_n14                no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  23.7531            no row
model        model.band_n15                     no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  1                  no row
model        model.icp_ua_n15                   no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  25.3505            no row
model        model.icp_dn_ua_n15                no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  25.3465            no row
model        model.band_n16                     no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0                  no row
model        model.icp_ua_n16                   no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  26.8929            no row
model        model.icp_dn_ua_n16                no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  26.8894            no row
model        model.vlow_v                       no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.290766           no row
model        model.vmid_v                       no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.403037           no row
model        model.vhigh_v                      no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  0.524662           no row
model        model.reg_pole_mhz                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  807.637            no row
model        model.div_delay_ps                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  98.9574            no row
model        model.overlap_ps                   no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  139.064            no row
model        model.r_kohm                       no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  1.92               no row
model        model.c1_pf                        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  94.24              no row
model        model.c2_pf                        no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  2.424              no row
model        model.f_mid_ghz_b0                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  4.07448            no row
model        model.f_mid_ghz_b1                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  3.64346            no row
model        model.f_mid_ghz_b2                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  3.27685            no row
model        model.f_mid_ghz_b3                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  2.98633            no row
model        model.f_mid_ghz_b4                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  2.72273            no row
model        model.f_mid_ghz_b5                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  2.51715            no row
model        model.f_mid_ghz_b6                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  2.33293            no row
model        model.f_mid_ghz_b7                 no row                  ss_cap_scale_0.8_res_scale_0.8_temp_105_wire_scale_1.0  2.17951            no row
model        model.bandwidth_mhz_n12_b2         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           9.16422            no row
model        model.peaking_db_n12_b2            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.86458            no row
model        model.kvco_ghz_per_v_n12_b2        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           12.8411            no row
model        model.vlock_v_n12_b2               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.38136            no row
model        model.bandwidth_mhz_n12_b3         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           8.23338            no row
model        model.peaking_db_n12_b3            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.930294           no row
model        model.kvco_ghz_per_v_n12_b3        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           11.6187            no row
model        model.vlock_v_n12_b3               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.404213           no row
model        model.bandwidth_mhz_n12_b4         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           7.30861            no row
model        model.peaking_db_n12_b4            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           1.01136            no row
model        model.kvco_ghz_per_v_n12_b4        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           10.3708            no row
model        model.vlock_v_n12_b4               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.429402           no row
model        model.bandwidth_mhz_n13_b1         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           10.1911            no row
model        model.peaking_db_n13_b1            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.805327           no row
model        model.kvco_ghz_per_v_n13_b1        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           14.2095            no row
model        model.vlock_v_n13_b1               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.375156           no row
model        model.bandwidth_mhz_n13_b2         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           9.01979            no row
model        model.peaking_db_n13_b2            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.873931           no row
model        model.kvco_ghz_per_v_n13_b2        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           12.7046            no row
model        model.vlock_v_n13_b2               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.400922           no row
model        model.bandwidth_mhz_n13_b3         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           8.01507            no row
model        model.peaking_db_n13_b3            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.947808           no row
model        model.kvco_ghz_per_v_n13_b3        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           11.3772            no row
model        model.vlock_v_n13_b3               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.425939           no row
model        model.bandwidth_mhz_n14_b0         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           11.3748            no row
model        model.peaking_db_n14_b0            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.749494           no row
model        model.kvco_ghz_per_v_n14_b0        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           15.7512            no row
model        model.vlock_v_n14_b0               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.366222           no row
model        model.bandwidth_mhz_n14_b1         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           10.0523            no row
model        model.peaking_db_n14_b1            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.812673           no row
model        model.kvco_ghz_per_v_n14_b1        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           14.0883            no row
model        model.vlock_v_n14_b1               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.392817           no row
model        model.bandwidth_mhz_n14_b2         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           8.80174            no row
model        model.peaking_db_n14_b2            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.888597           no row
model        model.kvco_ghz_per_v_n14_b2        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           12.4737            no row
model        model.vlock_v_n14_b2               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.420768           no row
model        model.bandwidth_mhz_n15_b0         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           11.2395            no row
model        model.peaking_db_n15_b0            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.755324           no row
model        model.kvco_ghz_per_v_n15_b0        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           15.6433            no row
model        model.vlock_v_n15_b0               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.382142           no row
model        model.bandwidth_mhz_n15_b1         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           9.84495            no row
model        model.peaking_db_n15_b1            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.824003           no row
model        model.kvco_ghz_per_v_n15_b1        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           13.8834            no row
model        model.vlock_v_n15_b1               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.410683           no row
model        model.bandwidth_mhz_n15_b2         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           8.50787            no row
model        model.peaking_db_n15_b2            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.909494           no row
model        model.kvco_ghz_per_v_n15_b2        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           12.1412            no row
model        model.vlock_v_n15_b2               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.441067           no row
model        model.bandwidth_mhz_n16_b0         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           11.0426            no row
model        model.peaking_db_n16_b0            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.764042           no row
model        model.kvco_ghz_per_v_n16_b0        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           15.4635            no row
model        model.vlock_v_n16_b0               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.39821            no row
model        model.bandwidth_mhz_n16_b1         no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           9.5679             no row
model        model.peaking_db_n16_b1            no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.839861           no row
model        model.kvco_ghz_per_v_n16_b1        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           13.5896            no row
model        model.vlock_v_n16_b1               no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.428873           no row
model        model.band_n12                     no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           3                  no row
model        model.icp_ua_n12                   no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           20.5737            no row
model        model.icp_dn_ua_n12                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           20.5695            no row
model        model.band_n13                     no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           2                  no row
model        model.icp_ua_n13                   no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           22.176             no row
model        model.icp_dn_ua_n13                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           22.1719            no row
model        model.band_n14                     no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           1                  no row
model        model.icp_ua_n14                   no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           23.7568            no row
model        model.icp_dn_ua_n14                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           23.7531            no row
model        model.band_n15                     no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           1                  no row
model        model.icp_ua_n15                   no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           25.3505            no row
model        model.icp_dn_ua_n15                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           25.3465            no row
model        model.band_n16                     no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0                  no row
model        model.icp_ua_n16                   no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           26.8929            no row
model        model.icp_dn_ua_n16                no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           26.8894            no row
model        model.vlow_v                       no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.290766           no row
model        model.vmid_v                       no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.403037           no row
model        model.vhigh_v                      no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           0.524662           no row
model        model.reg_pole_mhz                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           807.637            no row
model        model.div_delay_ps                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           98.9574            no row
model        model.overlap_ps                   no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           139.064            no row
model        model.r_kohm                       no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           1.92               no row
model        model.c1_pf                        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           94.24              no row
model        model.c2_pf                        no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           2.424              no row
model        model.f_mid_ghz_b0                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           4.07448            no row
model        model.f_mid_ghz_b1                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           3.64346            no row
model        model.f_mid_ghz_b2                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           3.27685            no row
model        model.f_mid_ghz_b3                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           2.98633            no row
model        model.f_mid_ghz_b4                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           2.72273            no row
model        model.f_mid_ghz_b5                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           2.51715            no row
model        model.f_mid_ghz_b6                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           2.33293            no row
model        model.f_mid_ghz_b7                 no row                  ss cap_scale=0.8 res_scale=0.8 wire_scale=1.0           2.17951            no row
===========  =================================  ======================  ======================================================  ========  =======  =================================================

ff_large_passives: --corner ff --at res_scale=1.2 --at cap_scale=1.2 --at wire_scale=1.0
----------------------------------------------------------------------------------------

===========  ============  ===========  =======
Bench        Wall minutes  CPU minutes  Outcome
===========  ============  ===========  =======
divider      37.0          28.6         ran
lock_window  9.0           13.1         ran
ring         3.9           5.8          ran
ldo          3.8           2.6          ran
bias         0.5                        ran
pfd          2.0                        ran
cp           0.3                        ran
model        8.7           16.0         ran
===========  ============  ===========  =======

===========  =================================  ======================  ======================================================  =========  =======  =======
Bench        Figure                             Row                     Where                                                   Value      Limit    Verdict
===========  =================================  ======================  ======================================================  =========  =======  =======
divider      divider.ratio_errors               divider_ratio           ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0          max 0    met
divider      divider.periods_checked            divider_periods         ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           102        min 100  met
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
lock_window  lock_window.threshold_b0_3g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           37                  no row
lock_window  lock_window.ratio_b0_3g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.888               no row
lock_window  lock_window.vreg_b0_4g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.3778              no row
lock_window  lock_window.threshold_b0_4g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           29.1                no row
lock_window  lock_window.ratio_b0_4g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.93                no row
lock_window  lock_window.threshold_b0_4g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           27                  no row
lock_window  lock_window.ratio_b0_4g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.864               no row
lock_window  lock_window.vreg_b1_3g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.3526              no row
lock_window  lock_window.threshold_b1_3g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           39                  no row
lock_window  lock_window.ratio_b1_3g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.936               no row
lock_window  lock_window.threshold_b1_3g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           37                  no row
lock_window  lock_window.ratio_b1_3g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.888               no row
lock_window  lock_window.vreg_b1_4g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.4006              no row
lock_window  lock_window.threshold_b1_4g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           28.1                no row
lock_window  lock_window.ratio_b1_4g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.9                 no row
lock_window  lock_window.threshold_b1_4g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           27                  no row
lock_window  lock_window.ratio_b1_4g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.864               no row
lock_window  lock_window.vreg_b2_3g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.3702              no row
lock_window  lock_window.threshold_b2_3g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           39                  no row
lock_window  lock_window.ratio_b2_3g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.936               no row
lock_window  lock_window.threshold_b2_3g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           37                  no row
lock_window  lock_window.ratio_b2_3g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.888               no row
lock_window  lock_window.vreg_b2_4g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.4242              no row
lock_window  lock_window.threshold_b2_4g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           28.1                no row
lock_window  lock_window.ratio_b2_4g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.9                 no row
lock_window  lock_window.threshold_b2_4g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           27                  no row
lock_window  lock_window.ratio_b2_4g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.864               no row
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
lock_window  lock_window.ratio_b4_4g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.864               no row
lock_window  lock_window.vreg_b5_3g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.4225              no row
lock_window  lock_window.threshold_b5_3g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           38                  no row
lock_window  lock_window.ratio_b5_3g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.912               no row
lock_window  lock_window.threshold_b5_3g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           37                  no row
lock_window  lock_window.ratio_b5_3g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.888               no row
lock_window  lock_window.vreg_b5_4g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.4981              no row
lock_window  lock_window.threshold_b5_4g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           28.1                no row
lock_window  lock_window.ratio_b5_4g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.9                 no row
lock_window  lock_window.threshold_b5_4g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           26                  no row
lock_window  lock_window.ratio_b5_4g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.833               no row
lock_window  lock_window.vreg_b6_3g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.4406              no row
lock_window  lock_window.threshold_b6_3g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           38                  no row
lock_window  lock_window.ratio_b6_3g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.912               no row
lock_window  lock_window.threshold_b6_3g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           37                  no row
lock_window  lock_window.ratio_b6_3g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.888               no row
lock_window  lock_window.vreg_b6_4g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.5249              no row
lock_window  lock_window.threshold_b6_4g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           28.1                no row
lock_window  lock_window.ratio_b6_4g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.9                 no row
lock_window  lock_window.threshold_b6_4g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           26                  no row
lock_window  lock_window.ratio_b6_4g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.833               no row
lock_window  lock_window.vreg_b7_3g             no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.4588              no row
lock_window  lock_window.threshold_b7_3g_up_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           38                  no row
lock_window  lock_window.ratio_b7_3g_up         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.912               no row
lock_window  lock_window.threshold_b7_3g_dn_ps  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           36                  no row
lock_window  lock_window.ratio_b7_3g_dn         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.865               no row
lock_window  lock_window.threshold_min_ps       no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           26                  no row
ring         ring.f_low_ghz                     range_low               ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1.1475     max 3    met
ring         ring.f_low_ghz                     range_low               ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1.5065     max 3    met
ring         ring.f_high_ghz                    range_high              ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    7.5615     min 4    met
ring         ring.f_high_ghz                    range_high              ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  7.0348     min 4    met
ring         ring.overlap_min_pct               band_overlap            ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    195.33     min 3    met
ring         ring.overlap_min_pct               band_overlap            ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  112.23     min 3    met
ring         ring.start_ns                      ring_start              ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1.037      max 40   met
ring         ring.start_ns                      ring_start              ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.888      max 40   met
ring         ring.f_vlow_ghz_b0                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.2875              no row
ring         ring.f_vhigh_ghz_b0                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    7.5615              no row
ring         ring.f_vlow_ghz_b1                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.0078              no row
ring         ring.f_vhigh_ghz_b1                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    6.7559              no row
ring         ring.f_vlow_ghz_b2                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1.7833              no row
ring         ring.f_vhigh_ghz_b2                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    6.07                no row
ring         ring.f_vlow_ghz_b3                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1.608               no row
ring         ring.f_vhigh_ghz_b3                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    5.514               no row
ring         ring.f_vlow_ghz_b4                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1.4568              no row
ring         ring.f_vhigh_ghz_b4                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    5.0171              no row
ring         ring.f_vlow_ghz_b5                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1.3378              no row
ring         ring.f_vhigh_ghz_b5                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.6219              no row
ring         ring.f_vlow_ghz_b6                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1.234               no row
ring         ring.f_vhigh_ghz_b6                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.2715              no row
ring         ring.f_vlow_ghz_b7                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1.1475              no row
ring         ring.f_vhigh_ghz_b7                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    3.9777              no row
ring         ring.regulator_error_max_mv        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.03                no row
ring         ring.f_mid_ghz_b0                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    5.0168              no row
ring         ring.kvco_over_f_b0                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.378               no row
ring         ring.kvco_ghz_per_v_b0             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    21.963              no row
ring         ring.band_ratio_b0                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0                   no row
ring         ring.f_mid_ghz_b1                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.4391              no row
ring         ring.kvco_over_f_b1                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.465               no row
ring         ring.kvco_ghz_per_v_b1             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    19.822              no row
ring         ring.band_ratio_b1                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.1301              no row
ring         ring.f_mid_ghz_b2                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    3.9629              no row
ring         ring.kvco_over_f_b2                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.534               no row
ring         ring.kvco_ghz_per_v_b2             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    17.966              no row
ring         ring.band_ratio_b2                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.2659              no row
ring         ring.f_mid_ghz_b3                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    3.5851              no row
ring         ring.kvco_over_f_b3                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.557               no row
ring         ring.kvco_ghz_per_v_b3             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    16.338              no row
ring         ring.band_ratio_b3                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.3994              no row
ring         ring.f_mid_ghz_b4                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    3.2551              no row
ring         ring.kvco_over_f_b4                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.559               no row
ring         ring.kvco_ghz_per_v_b4             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    14.84               no row
ring         ring.band_ratio_b4                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.5412              no row
ring         ring.f_mid_ghz_b5                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.9934              no row
ring         ring.kvco_over_f_b5                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.578               no row
ring         ring.kvco_ghz_per_v_b5             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    13.705              no row
ring         ring.band_ratio_b5                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.676               no row
ring         ring.f_mid_ghz_b6                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.7641              no row
ring         ring.kvco_over_f_b6                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.58                no row
ring         ring.kvco_ghz_per_v_b6             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    12.66               no row
ring         ring.band_ratio_b6                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.815               no row
ring         ring.f_mid_ghz_b7                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.572               no row
ring         ring.kvco_over_f_b7                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.589               no row
ring         ring.kvco_ghz_per_v_b7             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    11.802              no row
ring         ring.band_ratio_b7                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.9505              no row
ring         ring.regulator_pole_mhz            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1089.9              no row
ring         ring.supply_ma                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.702               no row
ring         ring.supply_f_ghz                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.1467              no row
ring         ring.f_vlow_ghz_b0                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.9699              no row
ring         ring.f_vhigh_ghz_b0                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  7.0348              no row
ring         ring.f_vlow_ghz_b1                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.6149              no row
ring         ring.f_vhigh_ghz_b1                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  6.3032              no row
ring         ring.f_vlow_ghz_b2                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.328               no row
ring         ring.f_vhigh_ghz_b2                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5.6702              no row
ring         ring.f_vlow_ghz_b3                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.1025              no row
ring         ring.f_vhigh_ghz_b3                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5.1589              no row
ring         ring.f_vlow_ghz_b4                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1.9082              no row
ring         ring.f_vhigh_ghz_b4                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  4.6971              no row
ring         ring.f_vlow_ghz_b5                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1.7537              no row
ring         ring.f_vhigh_ghz_b5                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  4.3296              no row
ring         ring.f_vlow_ghz_b6                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1.6192              no row
ring         ring.f_vhigh_ghz_b6                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  4.004               no row
ring         ring.f_vlow_ghz_b7                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1.5065              no row
ring         ring.f_vhigh_ghz_b7                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.7292              no row
ring         ring.regulator_error_max_mv        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  6.15                no row
ring         ring.f_mid_ghz_b0                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5.0651              no row
ring         ring.kvco_over_f_b0                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.316               no row
ring         ring.kvco_ghz_per_v_b0             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  16.797              no row
ring         ring.band_ratio_b0                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0                   no row
ring         ring.f_mid_ghz_b1                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  4.4983              no row
ring         ring.kvco_over_f_b1                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.402               no row
ring         ring.kvco_ghz_per_v_b1             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  15.303              no row
ring         ring.band_ratio_b1                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.126               no row
ring         ring.f_mid_ghz_b2                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  4.0256              no row
ring         ring.kvco_over_f_b2                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.435               no row
ring         ring.kvco_ghz_per_v_b2             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  13.829              no row
ring         ring.band_ratio_b2                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.2582              no row
ring         ring.f_mid_ghz_b3                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.6489              no row
ring         ring.kvco_over_f_b3                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.477               no row
ring         ring.kvco_ghz_per_v_b3             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  12.687              no row
ring         ring.band_ratio_b3                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.3881              no row
ring         ring.f_mid_ghz_b4                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.3169              no row
ring         ring.kvco_over_f_b4                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.464               no row
ring         ring.kvco_ghz_per_v_b4             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  11.491              no row
ring         ring.band_ratio_b4                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.527               no row
ring         ring.f_mid_ghz_b5                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.053               no row
ring         ring.kvco_over_f_b5                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.481               no row
ring         ring.kvco_ghz_per_v_b5             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  10.628              no row
ring         ring.band_ratio_b5                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.6591              no row
ring         ring.f_mid_ghz_b6                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.8211              no row
ring         ring.kvco_over_f_b6                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.48                no row
ring         ring.kvco_ghz_per_v_b6             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  9.816               no row
ring         ring.band_ratio_b6                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.7954              no row
ring         ring.f_mid_ghz_b7                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.6265              no row
ring         ring.kvco_over_f_b7                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.492               no row
ring         ring.kvco_ghz_per_v_b7             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  9.171               no row
ring         ring.band_ratio_b7                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.9285              no row
ring         ring.regulator_pole_mhz            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  823.6               no row
ring         ring.supply_ma                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.721               no row
ring         ring.supply_f_ghz                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.8896              no row
ldo          ldo.regulator_phase_margin_deg     regulator_phase_margin  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    63.82      min 45   met
ldo          ldo.regulator_phase_margin_deg     regulator_phase_margin  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  75.78      min 45   met
ldo          ldo.regulator_offset_mv            regulator_offset        ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1.836      max 2    met
ldo          ldo.regulator_offset_mv            regulator_offset        ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1.799      max 2    met
ldo          ldo.unity_gain_mhz                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1162.2              no row
ldo          ldo.load_ms                        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    6.033               no row
ldo          ldo.worst_n                        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    16                  no row
ldo          ldo.band_n16                       no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    3                   no row
ldo          ldo.vreg_v_n16                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.4479              no row
ldo          ldo.vctrl_v_n16                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.4458              no row
ldo          ldo.ring_ma_n16                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.9269              no row
ldo          ldo.load_ms_n16                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    6.033               no row
ldo          ldo.load_over_iv_n16               no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.915               no row
ldo          ldo.phase_margin_deg_n16           no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    63.82               no row
ldo          ldo.unity_gain_mhz_n16             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1162.2              no row
ldo          ldo.loop_dc_gain_db_n16            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    35.19               no row
ldo          ldo.closed_pole_mhz_n16            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1871.7              no row
ldo          ldo.closed_peaking_db_n16          no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.07                no row
ldo          ldo.band_n12                       no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    6                   no row
ldo          ldo.vreg_v_n12                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.4409              no row
ldo          ldo.vctrl_v_n12                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.4388              no row
ldo          ldo.ring_ma_n12                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.8845              no row
ldo          ldo.load_ms_n12                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    5.938               no row
ldo          ldo.load_over_iv_n12               no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.96                no row
ldo          ldo.phase_margin_deg_n12           no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    63.99               no row
ldo          ldo.unity_gain_mhz_n12             no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1148.9              no row
ldo          ldo.loop_dc_gain_db_n12            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    35.19               no row
ldo          ldo.closed_pole_mhz_n12            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1848.4              no row
ldo          ldo.closed_peaking_db_n12          no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.062               no row
ldo          ldo.vlow_v                         no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.3125              no row
ldo          ldo.vreg_at_vlow_v                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.3152              no row
ldo          ldo.vmid_v                         no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.4393              no row
ldo          ldo.vreg_at_vmid_v                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.4414              no row
ldo          ldo.vhigh_v                        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.5766              no row
ldo          ldo.vreg_at_vhigh_v                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.5794              no row
ldo          ldo.regulator_offset_mean_mv       no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    -0.231              no row
ldo          ldo.offset_worst_n                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    16                  no row
ldo          ldo.offset_samples                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    30                  no row
ldo          ldo.offset_devices                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    14                  no row
ldo          ldo.sigma_mv_at_one_fin            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    15                  no row
ldo          ldo.regulator_offset_mv_n16        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1.836               no row
ldo          ldo.regulator_offset_mean_mv_n16   no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    -0.231              no row
ldo          ldo.regulator_offset_mv_n12        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1.834               no row
ldo          ldo.regulator_offset_mean_mv_n12   no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    -0.232              no row
ldo          ldo.unity_gain_mhz                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  733.3               no row
ldo          ldo.load_ms                        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5.508               no row
ldo          ldo.worst_n                        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  16                  no row
ldo          ldo.band_n16                       no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3                   no row
ldo          ldo.vreg_v_n16                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.4507              no row
ldo          ldo.vctrl_v_n16                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.4484              no row
ldo          ldo.ring_ma_n16                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.9982              no row
ldo          ldo.load_ms_n16                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5.508               no row
ldo          ldo.load_over_iv_n16               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.487               no row
ldo          ldo.phase_margin_deg_n16           no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  75.78               no row
ldo          ldo.unity_gain_mhz_n16             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  733.3               no row
ldo          ldo.loop_dc_gain_db_n16            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  30.98               no row
ldo          ldo.closed_pole_mhz_n16            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1043                no row
ldo          ldo.closed_peaking_db_n16          no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0                   no row
ldo          ldo.band_n12                       no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  6                   no row
ldo          ldo.vreg_v_n12                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.441               no row
ldo          ldo.vctrl_v_n12                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.4384              no row
ldo          ldo.ring_ma_n12                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.9452              no row
ldo          ldo.load_ms_n12                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5.433               no row
ldo          ldo.load_over_iv_n12               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.535               no row
ldo          ldo.phase_margin_deg_n12           no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  76.15               no row
ldo          ldo.unity_gain_mhz_n12             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  718.1               no row
ldo          ldo.loop_dc_gain_db_n12            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  30.91               no row
ldo          ldo.closed_pole_mhz_n12            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1014.6              no row
ldo          ldo.closed_peaking_db_n12          no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0                   no row
ldo          ldo.vlow_v                         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.3134              no row
ldo          ldo.vreg_at_vlow_v                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.3172              no row
ldo          ldo.vmid_v                         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.4399              no row
ldo          ldo.vreg_at_vmid_v                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.4425              no row
ldo          ldo.vhigh_v                        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.5769              no row
ldo          ldo.vreg_at_vhigh_v                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.5788              no row
ldo          ldo.regulator_offset_mean_mv       no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  -0.199              no row
ldo          ldo.offset_worst_n                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  16                  no row
ldo          ldo.offset_samples                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  30                  no row
ldo          ldo.offset_devices                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  14                  no row
ldo          ldo.sigma_mv_at_one_fin            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  15                  no row
ldo          ldo.regulator_offset_mv_n16        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1.799               no row
ldo          ldo.regulator_offset_mean_mv_n16   no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  -0.199              no row
ldo          ldo.regulator_offset_mv_n12        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1.796               no row
ldo          ldo.regulator_offset_mean_mv_n12   no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  -0.198              no row
bias         bias.icp_ua_n12                    no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           3.66435             no row
bias         bias.icp_ua_n13                    no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           3.96762             no row
bias         bias.icp_ua_n14                    no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           4.27066             no row
bias         bias.icp_ua_n15                    no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           4.57348             no row
bias         bias.icp_ua_n16                    no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           4.87609             no row
bias         bias.iu_ua                         no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           0.305047            no row
bias         bias.icp_ua_unit                   no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           0.309471            no row
bias         bias.icode_err_pct                 no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           0.109352            no row
bias         bias.vlow_v                        no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           0.312439            no row
bias         bias.vmid_v                        no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           0.439174            no row
bias         bias.vhigh_v                       no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           0.576513            no row
bias         bias.iref_off_na                   no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           0.0588946           no row
bias         bias.start_ok                      no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           1                   no row
bias         bias.start_ns                      no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           138.25              no row
bias         bias.restart_ns                    no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           41.2995             no row
bias         bias.i0_rb_exponent                no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           1.48529             no row
bias         bias.r_switch_pct                  no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           0.638159            no row
bias         bias.hold_leak_pa                  no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           982.368             no row
bias         bias.vctrl_leak_pa                 no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           1557.72             no row
bias         bias.preset_settle_ns              no row                  ff_cap_scale_1.2_res_scale_1.2_wire_scale_1.0           1091.26             no row
pfd          pfd.overlap_max_ps                 pfd_overlap             ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           78.918     max 160  met
pfd          pfd.input_skew_ps                  no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           -7.506              no row
pfd          pfd.pulses_disabled                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0                   no row
pfd          pfd.overlap_ps                     no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           78.666              no row
pfd          pfd.net_m20_ps                     no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           -22.878             no row
pfd          pfd.net_m5_ps                      no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           -6.165              no row
pfd          pfd.net_m1_ps                      no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           -1.534              no row
pfd          pfd.net_p1_ps                      no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.707               no row
pfd          pfd.net_p5_ps                      no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           5.795               no row
pfd          pfd.net_p20_ps                     no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           21.795              no row
pfd          pfd.skew_up_rise_ps                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.891               no row
pfd          pfd.skew_up_fall_ps                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           1.45                no row
pfd          pfd.skew_dn_rise_ps                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.078               no row
pfd          pfd.skew_dn_fall_ps                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           2.033               no row
pfd          pfd.skew_max_ps                    no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           2.14                no row
cp           cp.mismatch_max_pct                cp_mismatch             ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.0367     max 1.5  met
cp           cp.iref_ua                         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           4.2704              no row
cp           cp.icp_up_ua                       no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           8.082               no row
cp           cp.icp_dn_ua                       no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           8.0795              no row
cp           cp.mismatch_030_pct                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.0367              no row
cp           cp.mismatch_042_pct                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.0309              no row
cp           cp.mismatch_055_pct                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.0064              no row
cp           cp.leak_na                         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.1103              no row
model        model.bandwidth_min_mhz            bandwidth_low           ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           4.05899    min 4    met
model        model.bandwidth_max_mhz            bandwidth_high          ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           6.65357    max 12   met
model        model.peaking_max_db               peaking                 ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.844828   max 1.5  met
model        model.relock_ns                    relock                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  108        max 300  met
model        model.relock_ns                    relock_stretch          ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  108        max 150  met
model        model.bandwidth_min_mhz            bandwidth_low_cold      ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.05899    min 4    met
model        model.bandwidth_mhz_n12_b5         no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.9374              no row
model        model.peaking_db_n12_b5            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.738277            no row
model        model.kvco_ghz_per_v_n12_b5        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    13.7111             no row
model        model.vlock_v_n12_b5               no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.420432            no row
model        model.bandwidth_mhz_n12_b6         no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.46873             no row
model        model.peaking_db_n12_b6            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.790295            no row
model        model.kvco_ghz_per_v_n12_b6        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    12.4864             no row
model        model.vlock_v_n12_b6               no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.438704            no row
model        model.bandwidth_mhz_n12_b7         no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.05899             no row
model        model.peaking_db_n12_b7            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.844828            no row
model        model.kvco_ghz_per_v_n12_b7        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    11.4014             no row
model        model.vlock_v_n12_b7               no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.45676             no row
model        model.bandwidth_mhz_n13_b4         no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    5.39209             no row
model        model.peaking_db_n13_b4            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.695769            no row
model        model.kvco_ghz_per_v_n13_b4        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    14.8802             no row
model        model.vlock_v_n13_b4               no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.419606            no row
model        model.bandwidth_mhz_n13_b5         no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.85571             no row
model        model.peaking_db_n13_b5            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.746679            no row
model        model.kvco_ghz_per_v_n13_b5        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    13.5006             no row
model        model.vlock_v_n13_b5               no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.438798            no row
model        model.bandwidth_mhz_n13_b6         no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.3577              no row
model        model.peaking_db_n13_b6            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.804127            no row
model        model.kvco_ghz_per_v_n13_b6        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    12.2038             no row
model        model.vlock_v_n13_b6               no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.458945            no row
model        model.bandwidth_mhz_n14_b3         no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    5.98195             no row
model        model.peaking_db_n14_b3            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.649375            no row
model        model.kvco_ghz_per_v_n14_b3        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    16.3782             no row
model        model.vlock_v_n14_b3               no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.414759            no row
model        model.bandwidth_mhz_n14_b4         no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    5.30842             no row
model        model.peaking_db_n14_b4            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.703095            no row
model        model.kvco_ghz_per_v_n14_b4        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    14.6689             no row
model        model.vlock_v_n14_b4               no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.436521            no row
model        model.bandwidth_mhz_n14_b5         no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.74173             no row
model        model.peaking_db_n14_b5            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.758843            no row
model        model.kvco_ghz_per_v_n14_b5        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    13.2163             no row
model        model.vlock_v_n14_b5               no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.457505            no row
model        model.bandwidth_mhz_n15_b2         no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    6.65357             no row
model        model.peaking_db_n15_b2            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.605536            no row
model        model.kvco_ghz_per_v_n15_b2        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    18.0704             no row
model        model.vlock_v_n15_b2               no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.408132            no row
model        model.bandwidth_mhz_n15_b3         no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    5.90256             no row
model        model.peaking_db_n15_b3            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.655136            no row
model        model.kvco_ghz_per_v_n15_b3        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    16.1792             no row
model        model.vlock_v_n15_b3               no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.430112            no row
model        model.bandwidth_mhz_n15_b4         no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    5.19476             no row
model        model.peaking_db_n15_b4            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.713389            no row
model        model.kvco_ghz_per_v_n15_b4        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    14.3896             no row
model        model.vlock_v_n15_b4               no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.453721            no row
model        model.bandwidth_mhz_n16_b2         no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    6.57797             no row
model        model.peaking_db_n16_b2            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.610076            no row
model        model.kvco_ghz_per_v_n16_b2        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    17.8815             no row
model        model.vlock_v_n16_b2               no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.422036            no row
model        model.bandwidth_mhz_n16_b3         no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    5.79578             no row
model        model.peaking_db_n16_b3            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.663106            no row
model        model.kvco_ghz_per_v_n16_b3        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    15.9196             no row
model        model.vlock_v_n16_b3               no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.445684            no row
model        model.bandwidth_mhz_n16_b4         no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    5.04882             no row
model        model.peaking_db_n16_b4            no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.727219            no row
model        model.kvco_ghz_per_v_n16_b4        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    14.0368             no row
model        model.vlock_v_n16_b4               no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.471304            no row
model        model.band_n12                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    6                   no row
model        model.icp_ua_n12                   no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    6.97269             no row
model        model.icp_dn_ua_n12                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    6.97067             no row
model        model.band_n13                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    5                   no row
model        model.icp_ua_n13                   no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    7.53748             no row
model        model.icp_dn_ua_n13                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    7.53537             no row
model        model.band_n14                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4                   no row
model        model.icp_ua_n14                   no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    8.09868             no row
model        model.icp_dn_ua_n14                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    8.09647             no row
model        model.band_n15                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    3                   no row
model        model.icp_ua_n15                   no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    8.65459             no row
model        model.icp_dn_ua_n15                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    8.65219             no row
model        model.band_n16                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    3                   no row
model        model.icp_ua_n16                   no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    9.22941             no row
model        model.icp_dn_ua_n16                no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    9.22723             no row
model        model.vlow_v                       no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.312529            no row
model        model.vmid_v                       no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.439271            no row
model        model.vhigh_v                      no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    0.576574            no row
model        model.reg_pole_mhz                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    1843.84             no row
model        model.div_delay_ps                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    60.3624             no row
model        model.overlap_ps                   no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    75.0421             no row
model        model.r_kohm                       no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.88                no row
model        model.c1_pf                        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    141.36              no row
model        model.c2_pf                        no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    3.636               no row
model        model.f_mid_ghz_b0                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    5.43642             no row
model        model.f_mid_ghz_b1                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.81838             no row
model        model.f_mid_ghz_b2                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    4.30567             no row
model        model.f_mid_ghz_b3                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    3.89753             no row
model        model.f_mid_ghz_b4                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    3.54028             no row
model        model.f_mid_ghz_b5                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    3.25637             no row
model        model.f_mid_ghz_b6                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    3.00707             no row
model        model.f_mid_ghz_b7                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=0 wire_scale=1.0    2.79856             no row
model        model.bandwidth_mhz_n12_b5         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5.88043             no row
model        model.peaking_db_n12_b5            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.65842             no row
model        model.kvco_ghz_per_v_n12_b5        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  10.6716             no row
model        model.vlock_v_n12_b5               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.414914            no row
model        model.bandwidth_mhz_n12_b6         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5.30639             no row
model        model.peaking_db_n12_b6            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.704918            no row
model        model.kvco_ghz_per_v_n12_b6        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  9.69742             no row
model        model.vlock_v_n12_b6               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.438189            no row
model        model.bandwidth_mhz_n12_b7         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  4.79489             no row
model        model.peaking_db_n12_b7            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.754734            no row
model        model.kvco_ghz_per_v_n12_b7        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  8.8223              no row
model        model.vlock_v_n12_b7               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.46132             no row
model        model.bandwidth_mhz_n13_b4         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  6.40905             no row
model        model.peaking_db_n13_b4            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.622221            no row
model        model.kvco_ghz_per_v_n13_b4        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  11.5659             no row
model        model.vlock_v_n13_b4               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.414099            no row
model        model.bandwidth_mhz_n13_b5         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5.75902             no row
model        model.peaking_db_n13_b5            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.667561            no row
model        model.kvco_ghz_per_v_n13_b5        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  10.4714             no row
model        model.vlock_v_n13_b5               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.438551            no row
model        model.bandwidth_mhz_n13_b6         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5.14327             no row
model        model.peaking_db_n13_b6            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.719825            no row
model        model.kvco_ghz_per_v_n13_b6        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  9.43043             no row
model        model.vlock_v_n13_b6               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.464314            no row
model        model.bandwidth_mhz_n14_b3         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  7.09132             no row
model        model.peaking_db_n14_b3            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.582609            no row
model        model.kvco_ghz_per_v_n14_b3        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  12.7164             no row
model        model.vlock_v_n14_b3               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.408178            no row
model        model.bandwidth_mhz_n14_b4         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  6.28634             no row
model        model.peaking_db_n14_b4            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.630144            no row
model        model.kvco_ghz_per_v_n14_b4        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  11.3647             no row
model        model.vlock_v_n14_b4               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.435895            no row
model        model.bandwidth_mhz_n14_b5         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5.59375             no row
model        model.peaking_db_n14_b5            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.680572            no row
model        model.kvco_ghz_per_v_n14_b5        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  10.2038             no row
model        model.vlock_v_n14_b5               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.462722            no row
model        model.bandwidth_mhz_n15_b2         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  7.85329             no row
model        model.peaking_db_n15_b2            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.545644            no row
model        model.kvco_ghz_per_v_n15_b2        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  14.0081             no row
model        model.vlock_v_n15_b2               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.400105            no row
model        model.bandwidth_mhz_n15_b3         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  6.97705             no row
model        model.peaking_db_n15_b3            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.588767            no row
model        model.kvco_ghz_per_v_n15_b3        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  12.5278             no row
model        model.vlock_v_n15_b3               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.427978            no row
model        model.bandwidth_mhz_n15_b4         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  6.1227              no row
model        model.peaking_db_n15_b4            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.641144            no row
model        model.kvco_ghz_per_v_n15_b4        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  11.1009             no row
model        model.vlock_v_n15_b4               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.458142            no row
model        model.bandwidth_mhz_n16_b2         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  7.74741             no row
model        model.peaking_db_n16_b2            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.55039             no row
model        model.kvco_ghz_per_v_n16_b2        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  13.8306             no row
model        model.vlock_v_n16_b2               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.418061            no row
model        model.bandwidth_mhz_n16_b3         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  6.82653             no row
model        model.peaking_db_n16_b3            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.597155            no row
model        model.kvco_ghz_per_v_n16_b3        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  12.2842             no row
model        model.vlock_v_n16_b3               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.448122            no row
model        model.bandwidth_mhz_n16_b4         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5.91399             no row
model        model.peaking_db_n16_b4            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.655952            no row
model        model.kvco_ghz_per_v_n16_b4        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  10.7686             no row
model        model.vlock_v_n16_b4               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.480994            no row
model        model.band_n12                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  6                   no row
model        model.icp_ua_n12                   no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  10.4863             no row
model        model.icp_dn_ua_n12                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  10.4693             no row
model        model.band_n13                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5                   no row
model        model.icp_ua_n13                   no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  11.3224             no row
model        model.icp_dn_ua_n13                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  11.3058             no row
model        model.band_n14                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  4                   no row
model        model.icp_ua_n14                   no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  12.1519             no row
model        model.icp_dn_ua_n14                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  12.1354             no row
model        model.band_n15                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3                   no row
model        model.icp_ua_n15                   no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  12.9705             no row
model        model.icp_dn_ua_n15                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  12.9536             no row
model        model.band_n16                     no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3                   no row
model        model.icp_ua_n16                   no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  13.8336             no row
model        model.icp_dn_ua_n16                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  13.8183             no row
model        model.vlow_v                       no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.313362            no row
model        model.vmid_v                       no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.439853            no row
model        model.vhigh_v                      no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.576886            no row
model        model.reg_pole_mhz                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1005.11             no row
model        model.div_delay_ps                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  65.2629             no row
model        model.overlap_ps                   no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  79.8477             no row
model        model.r_kohm                       no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.88                no row
model        model.c1_pf                        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  141.36              no row
model        model.c2_pf                        no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.636               no row
model        model.f_mid_ghz_b0                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  5.39611             no row
model        model.f_mid_ghz_b1                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  4.79966             no row
model        model.f_mid_ghz_b2                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  4.29851             no row
model        model.f_mid_ghz_b3                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.89797             no row
model        model.f_mid_ghz_b4                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.54489             no row
model        model.f_mid_ghz_b5                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.26362             no row
model        model.f_mid_ghz_b6                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.01612             no row
model        model.f_mid_ghz_b7                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  2.80837             no row
model        model.relock_locked                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1                   no row
model        model.hold_ns                      no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  8                   no row
model        model.reg_start_ns                 no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  24                  no row
model        model.release_ns                   no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  4                   no row
model        model.wake_ns                      no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1.40421             no row
model        model.wake_margin_ns               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  22.5958             no row
model        model.wake_frequency_ghz           no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.50022             no row
model        model.wake_frequency_error_pct     no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.0063518           no row
model        model.droop_c1_mv                  no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.0307793           no row
model        model.droop_vctrl_mv               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1.75191             no row
model        model.shared_droop_mv              no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.0739393           no row
model        model.leak_c1_pa                   no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  435.096             no row
model        model.leak_vctrl_pa                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  636.995             no row
model        model.restart_error_ps             no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  -0.224971           no row
model        model.first_error_ps               no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  1.68495             no row
model        model.restart_clock_offset_ps      no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  4.7723              no row
model        model.settle_ns                    no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0                   no row
model        model.lock_count_ns                no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  64                  no row
model        model.lock_threshold_ps            no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  30.0147             no row
model        model.lock_threshold_ratio         no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.84041             no row
model        model.relock_droop_max_mv          no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  0.25                no row
model        model.preset_error_mv              no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  3.95772             no row
model        model.long_standby_cycles          no row                  ff cap_scale=1.2 res_scale=1.2 temp=105 wire_scale=1.0  133817              no row
model        model.bandwidth_mhz_n12_b5         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           4.9374              no row
model        model.peaking_db_n12_b5            no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.738277            no row
model        model.kvco_ghz_per_v_n12_b5        no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           13.7111             no row
model        model.vlock_v_n12_b5               no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.420432            no row
model        model.bandwidth_mhz_n12_b6         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           4.46873             no row
model        model.peaking_db_n12_b6            no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.790295            no row
model        model.kvco_ghz_per_v_n12_b6        no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           12.4864             no row
model        model.vlock_v_n12_b6               no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.438704            no row
model        model.bandwidth_mhz_n12_b7         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           4.05899             no row
model        model.peaking_db_n12_b7            no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.844828            no row
model        model.kvco_ghz_per_v_n12_b7        no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           11.4014             no row
model        model.vlock_v_n12_b7               no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.45676             no row
model        model.bandwidth_mhz_n13_b4         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           5.39209             no row
model        model.peaking_db_n13_b4            no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.695769            no row
model        model.kvco_ghz_per_v_n13_b4        no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           14.8802             no row
model        model.vlock_v_n13_b4               no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.419606            no row
model        model.bandwidth_mhz_n13_b5         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           4.85571             no row
model        model.peaking_db_n13_b5            no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.746679            no row
model        model.kvco_ghz_per_v_n13_b5        no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           13.5006             no row
model        model.vlock_v_n13_b5               no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.438798            no row
model        model.bandwidth_mhz_n13_b6         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           4.3577              no row
model        model.peaking_db_n13_b6            no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.804127            no row
model        model.kvco_ghz_per_v_n13_b6        no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           12.2038             no row
model        model.vlock_v_n13_b6               no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.458945            no row
model        model.bandwidth_mhz_n14_b3         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           5.98195             no row
model        model.peaking_db_n14_b3            no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.649375            no row
model        model.kvco_ghz_per_v_n14_b3        no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           16.3782             no row
model        model.vlock_v_n14_b3               no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.414759            no row
model        model.bandwidth_mhz_n14_b4         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           5.30842             no row
model        model.peaking_db_n14_b4            no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.703095            no row
model        model.kvco_ghz_per_v_n14_b4        no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           14.6689             no row
model        model.vlock_v_n14_b4               no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.436521            no row
model        model.bandwidth_mhz_n14_b5         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           4.74173             no row
model        model.peaking_db_n14_b5            no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.758843            no row
model        model.kvco_ghz_per_v_n14_b5        no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           13.2163             no row
model        model.vlock_v_n14_b5               no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.457505            no row
model        model.bandwidth_mhz_n15_b2         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           6.65357             no row
model        model.peaking_db_n15_b2            no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.605536            no row
model        model.kvco_ghz_per_v_n15_b2        no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           18.0704             no row
model        model.vlock_v_n15_b2               no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.408132            no row
model        model.bandwidth_mhz_n15_b3         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           5.90256             no row
model        model.peaking_db_n15_b3            no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.655136            no row
model        model.kvco_ghz_per_v_n15_b3        no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           16.1792             no row
model        model.vlock_v_n15_b3               no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.430112            no row
model        model.bandwidth_mhz_n15_b4         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           5.19476             no row
model        model.peaking_db_n15_b4            no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.713389            no row
model        model.kvco_ghz_per_v_n15_b4        no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           14.3896             no row
model        model.vlock_v_n15_b4               no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.453721            no row
model        model.bandwidth_mhz_n16_b2         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           6.57797             no row
model        model.peaking_db_n16_b2            no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.610076            no row
model        model.kvco_ghz_per_v_n16_b2        no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           17.8815             no row
model        model.vlock_v_n16_b2               no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.422036            no row
model        model.bandwidth_mhz_n16_b3         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           5.79578             no row
model        model.peaking_db_n16_b3            no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.663106            no row
model        model.kvco_ghz_per_v_n16_b3        no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           15.9196             no row
model        model.vlock_v_n16_b3               no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.445684            no row
model        model.bandwidth_mhz_n16_b4         no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           5.04882             no row
model        model.peaking_db_n16_b4            no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.727219            no row
model        model.kvco_ghz_per_v_n16_b4        no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           14.0368             no row
model        model.vlock_v_n16_b4               no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.471304            no row
model        model.band_n12                     no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           6                   no row
model        model.icp_ua_n12                   no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           6.97269             no row
model        model.icp_dn_ua_n12                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           6.97067             no row
model        model.band_n13                     no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           5                   no row
model        model.icp_ua_n13                   no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           7.53748             no row
model        model.icp_dn_ua_n13                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           7.53537             no row
model        model.band_n14                     no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           4                   no row
model        model.icp_ua_n14                   no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           8.09868             no row
model        model.icp_dn_ua_n14                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           8.09647             no row
model        model.band_n15                     no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           3                   no row
model        model.icp_ua_n15                   no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           8.65459             no row
model        model.icp_dn_ua_n15                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           8.65219             no row
model        model.band_n16                     no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           3                   no row
model        model.icp_ua_n16                   no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           9.22941             no row
model        model.icp_dn_ua_n16                no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           9.22723             no row
model        model.vlow_v                       no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.312529            no row
model        model.vmid_v                       no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.439271            no row
model        model.vhigh_v                      no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           0.576574            no row
model        model.reg_pole_mhz                 no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           1843.84             no row
model        model.div_delay_ps                 no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           60.3624             no row
model        model.overlap_ps                   no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           75.0421             no row
model        model.r_kohm                       no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           2.88                no row
model        model.c1_pf                        no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           141.36              no row
model        model.c2_pf                        no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           3.636               no row
model        model.f_mid_ghz_b0                 no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           5.43642             no row
model        model.f_mid_ghz_b1                 no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           4.81838             no row
model        model.f_mid_ghz_b2                 no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           4.30567             no row
model        model.f_mid_ghz_b3                 no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           3.89753             no row
model        model.f_mid_ghz_b4                 no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           3.54028             no row
model        model.f_mid_ghz_b5                 no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           3.25637             no row
model        model.f_mid_ghz_b6                 no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           3.00707             no row
model        model.f_mid_ghz_b7                 no row                  ff cap_scale=1.2 res_scale=1.2 wire_scale=1.0           2.79856             no row
===========  =================================  ======================  ======================================================  =========  =======  =======
