.subckt rxdiv ck ckb rstn ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob vdd vss
* Latches are built as in rxdemux at 1.5x minimum, so the count holds at 1.5 GHz at ss
* with a half period cut by one 42 ps deskew step.

* rstn sampled on ck falling
xsync_m_tn sync_m ck rstn vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsync_m_tp sync_m ckb rstn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsync_m_p sync_mb sync_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xsync_m_n sync_mb sync_m vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsync_m_fp1 sync_m_fp sync_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsync_m_fp2 sync_m ck sync_m_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsync_m_fn2 sync_m ckb sync_m_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsync_m_fn1 sync_m_fn sync_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsync_s_tn sync_s ckb sync_mb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsync_s_tp sync_s ck sync_mb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsync_s_p sync_sb sync_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xsync_s_n sync_sb sync_s vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsync_s_fp1 sync_s_fp sync_sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsync_s_fp2 sync_s ckb sync_s_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsync_s_fn2 sync_s ck sync_s_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsync_s_fn1 sync_s_fn sync_sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* even count on ck falling, cleared while sync_s is high
* slave pass gates and inverters 2x for the count logic and the odd latches
xhalf_d_pa half_d_p sync_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhalf_d_pb half_d half_sb half_d_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhalf_d_na half_d sync_s vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xhalf_d_nb half_d half_sb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xhalf_m_tn half_m ck half_d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xhalf_m_tp half_m ckb half_d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhalf_m_p half_mb half_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xhalf_m_n half_mb half_m vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xhalf_m_fp1 half_m_fp half_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_m_fp2 half_m ck half_m_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_m_fn2 half_m ckb half_m_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_m_fn1 half_m_fn half_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_s_tn half_s ckb half_mb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf_s_tp half_s ck half_mb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhalf_s_p half_sb half_s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhalf_s_n half_sb half_s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf_s_fp1 half_s_fp half_sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_s_fp2 half_s ckb half_s_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_s_fn2 half_s ck half_s_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_s_fn1 half_s_fn half_sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xquarter_x1_tn quarter_x half_sb quarter_sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xquarter_x1_tp quarter_x half_s quarter_sb vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xquarter_x2_tn quarter_x half_s quarter_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xquarter_x2_tp quarter_x half_sb quarter_s vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xquarter_d_pa quarter_d_p sync_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xquarter_d_pb quarter_d quarter_x quarter_d_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xquarter_d_na quarter_d sync_s vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xquarter_d_nb quarter_d quarter_x vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xquarter_m_tn quarter_m ck quarter_d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xquarter_m_tp quarter_m ckb quarter_d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xquarter_m_p quarter_mb quarter_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xquarter_m_n quarter_mb quarter_m vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xquarter_m_fp1 quarter_m_fp quarter_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xquarter_m_fp2 quarter_m ck quarter_m_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xquarter_m_fn2 quarter_m ckb quarter_m_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xquarter_m_fn1 quarter_m_fn quarter_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xquarter_s_tn quarter_s ckb quarter_mb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xquarter_s_tp quarter_s ck quarter_mb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xquarter_s_p quarter_sb quarter_s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xquarter_s_n quarter_sb quarter_s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xquarter_s_fp1 quarter_s_fp quarter_sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xquarter_s_fp2 quarter_s ckb quarter_s_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xquarter_s_fn2 quarter_s ck quarter_s_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xquarter_s_fn1 quarter_s_fn quarter_sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* odd set, the even count passed on while ck is high
* A latch rather than a flop follows the even set half a period later and sets the
* count no setup time to meet inside that half period.
xhalf_o_tn half_o ck half_sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf_o_tp half_o ckb half_sb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhalf_o_p half_ob half_o vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhalf_o_n half_ob half_o vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf_o_fp1 half_o_fp half_ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_o_fp2 half_o ck half_o_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_o_fn2 half_o ckb half_o_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_o_fn1 half_o_fn half_ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xquarter_o_tn quarter_o ck quarter_sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xquarter_o_tp quarter_o ckb quarter_sb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xquarter_o_p quarter_ob quarter_o vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xquarter_o_n quarter_ob quarter_o vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xquarter_o_fp1 quarter_o_fp quarter_ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xquarter_o_fp2 quarter_o ck quarter_o_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xquarter_o_fn2 quarter_o ckb quarter_o_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xquarter_o_fn1 quarter_o_fn quarter_ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs, for the demux pins and 50 um of wire, ck4e also for the lane logic's clock
* Each pair is cross-coupled at its predrivers, which pulls the pair's edges together.
xck2e_pre_p ck2e_pre half_sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xck2e_pre_n ck2e_pre half_sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck2e_p ck2e ck2e_pre vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck2e_n ck2e ck2e_pre vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck2eb_pre_p ck2eb_pre half_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xck2eb_pre_n ck2eb_pre half_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck2eb_p ck2eb ck2eb_pre vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck2eb_n ck2eb ck2eb_pre vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck2e_hold_p ck2eb_pre ck2e_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck2e_hold_n ck2eb_pre ck2e_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck2eb_hold_p ck2e_pre ck2eb_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck2eb_hold_n ck2e_pre ck2eb_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck4e_pre_p ck4e_pre quarter_sb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xck4e_pre_n ck4e_pre quarter_sb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xck4e_p ck4e ck4e_pre vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck4e_n ck4e ck4e_pre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck4eb_pre_p ck4eb_pre quarter_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xck4eb_pre_n ck4eb_pre quarter_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck4eb_p ck4eb ck4eb_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck4eb_n ck4eb ck4eb_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck4e_hold_p ck4eb_pre ck4e_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck4e_hold_n ck4eb_pre ck4e_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck4eb_hold_p ck4e_pre ck4eb_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck4eb_hold_n ck4e_pre ck4eb_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck2ob_pre_p ck2ob_pre half_ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xck2ob_pre_n ck2ob_pre half_ob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck2ob_p ck2ob ck2ob_pre vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck2ob_n ck2ob ck2ob_pre vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck2o_pre_p ck2o_pre half_o vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xck2o_pre_n ck2o_pre half_o vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck2o_p ck2o ck2o_pre vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck2o_n ck2o ck2o_pre vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck2o_hold_p ck2ob_pre ck2o_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck2o_hold_n ck2ob_pre ck2o_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck2ob_hold_p ck2o_pre ck2ob_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck2ob_hold_n ck2o_pre ck2ob_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck4ob_pre_p ck4ob_pre quarter_ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xck4ob_pre_n ck4ob_pre quarter_ob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck4ob_p ck4ob ck4ob_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck4ob_n ck4ob ck4ob_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck4o_pre_p ck4o_pre quarter_o vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xck4o_pre_n ck4o_pre quarter_o vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck4o_p ck4o ck4o_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck4o_n ck4o ck4o_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck4o_hold_p ck4ob_pre ck4o_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck4o_hold_n ck4ob_pre ck4o_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck4ob_hold_p ck4o_pre ck4ob_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck4ob_hold_n ck4o_pre ck4ob_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimate
cw_sync_m sync_m vss 2f
cw_sync_mb sync_mb vss 2f
cw_sync_m_fp sync_m_fp vss 2f
cw_sync_m_fn sync_m_fn vss 2f
cw_sync_s sync_s vss 2f
cw_sync_sb sync_sb vss 2f
cw_sync_s_fp sync_s_fp vss 2f
cw_sync_s_fn sync_s_fn vss 2f
cw_half_d half_d vss 2f
cw_half_d_p half_d_p vss 2f
cw_half_m half_m vss 2f
cw_half_mb half_mb vss 2f
cw_half_m_fp half_m_fp vss 2f
cw_half_m_fn half_m_fn vss 2f
cw_half_s half_s vss 2f
cw_half_sb half_sb vss 2f
cw_half_s_fp half_s_fp vss 2f
cw_half_s_fn half_s_fn vss 2f
cw_quarter_x quarter_x vss 2f
cw_quarter_d quarter_d vss 2f
cw_quarter_d_p quarter_d_p vss 2f
cw_quarter_m quarter_m vss 2f
cw_quarter_mb quarter_mb vss 2f
cw_quarter_m_fp quarter_m_fp vss 2f
cw_quarter_m_fn quarter_m_fn vss 2f
cw_quarter_s quarter_s vss 2f
cw_quarter_sb quarter_sb vss 2f
cw_quarter_s_fp quarter_s_fp vss 2f
cw_quarter_s_fn quarter_s_fn vss 2f
cw_half_o half_o vss 2f
cw_half_ob half_ob vss 2f
cw_half_o_fp half_o_fp vss 2f
cw_half_o_fn half_o_fn vss 2f
cw_quarter_o quarter_o vss 2f
cw_quarter_ob quarter_ob vss 2f
cw_quarter_o_fp quarter_o_fp vss 2f
cw_quarter_o_fn quarter_o_fn vss 2f
cw_ck2e_pre ck2e_pre vss 2f
cw_ck2eb_pre ck2eb_pre vss 2f
cw_ck4e_pre ck4e_pre vss 2f
cw_ck4eb_pre ck4eb_pre vss 2f
cw_ck2ob_pre ck2ob_pre vss 2f
cw_ck2o_pre ck2o_pre vss 2f
cw_ck4ob_pre ck4ob_pre vss 2f
cw_ck4o_pre ck4o_pre vss 2f
.ends rxdiv
