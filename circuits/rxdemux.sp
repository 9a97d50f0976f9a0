.subckt rxdemux d ck2 ck2b ck4 ck4b q3 q2 q1 q0 vdd vss
* Each latch is a pass gate into an inverter, held by a clocked inverter. Near-minimum
* devices serve because every latch has at least 0.9 ns to settle at ss, and the
* holding stacks stay minimum so that the pass gate always overrides them.

* first stage, bit captured on ck2 rising
xrise_1_tn rise_1 ck2b d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrise_1_tp rise_1 ck2 d vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrise_1_p rise_1b rise_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrise_1_n rise_1b rise_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrise_1_fp1 rise_1_fp rise_1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrise_1_fp2 rise_1 ck2b rise_1_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrise_1_fn2 rise_1 ck2 rise_1_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrise_1_fn1 rise_1_fn rise_1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrise_2_tn rise_2 ck2 rise_1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrise_2_tp rise_2 ck2b rise_1b vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrise_2_p rise_2b rise_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrise_2_n rise_2b rise_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrise_2_fp1 rise_2_fp rise_2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrise_2_fp2 rise_2 ck2 rise_2_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrise_2_fn2 rise_2 ck2b rise_2_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrise_2_fn1 rise_2_fn rise_2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first stage, bit captured on ck2 falling and held to ck2 rising
xfall_1_tn fall_1 ck2 d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfall_1_tp fall_1 ck2b d vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xfall_1_p fall_1b fall_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfall_1_n fall_1b fall_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfall_1_fp1 fall_1_fp fall_1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfall_1_fp2 fall_1 ck2 fall_1_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfall_1_fn2 fall_1 ck2b fall_1_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfall_1_fn1 fall_1_fn fall_1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfall_2_tn fall_2 ck2b fall_1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfall_2_tp fall_2 ck2 fall_1b vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xfall_2_p fall_2b fall_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfall_2_n fall_2b fall_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfall_2_fp1 fall_2_fp fall_2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfall_2_fp2 fall_2 ck2b fall_2_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfall_2_fn2 fall_2 ck2 fall_2_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfall_2_fn1 fall_2_fn fall_2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfall_3_tn fall_3 ck2 fall_2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfall_3_tp fall_3 ck2b fall_2b vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xfall_3_p fall_3b fall_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfall_3_n fall_3b fall_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfall_3_fp1 fall_3_fp fall_3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfall_3_fp2 fall_3 ck2 fall_3_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfall_3_fn2 fall_3 ck2b fall_3_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfall_3_fn1 fall_3_fn fall_3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage polarity, minimum inverters
xearly_p early fall_3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xearly_n early fall_3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate_b_p late_b rise_2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlate_b_n late_b rise_2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, older pair captured on ck4 rising and held to ck4 falling
xq0_1_tn q0_1 ck4b early vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0_1_tp q0_1 ck4 early vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xq0_1_p q0_1b q0_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq0_1_n q0_1b q0_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0_1_fp1 q0_1_fp q0_1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0_1_fp2 q0_1 ck4b q0_1_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0_1_fn2 q0_1 ck4 q0_1_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0_1_fn1 q0_1_fn q0_1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0_2_tn q0_2 ck4 q0_1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0_2_tp q0_2 ck4b q0_1b vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xq0_2_p q0_2b q0_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq0_2_n q0_2b q0_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0_2_fp1 q0_2_fp q0_2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0_2_fp2 q0_2 ck4 q0_2_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0_2_fn2 q0_2 ck4b q0_2_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0_2_fn1 q0_2_fn q0_2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0_3_tn q0_3 ck4b q0_2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0_3_tp q0_3 ck4 q0_2b vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xq0_3_p q0_3b q0_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq0_3_n q0_3b q0_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0_3_fp1 q0_3_fp q0_3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0_3_fp2 q0_3 ck4b q0_3_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0_3_fn2 q0_3 ck4 q0_3_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0_3_fn1 q0_3_fn q0_3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1_1_tn q1_1 ck4b rise_2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1_1_tp q1_1 ck4 rise_2b vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xq1_1_p q1_1b q1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq1_1_n q1_1b q1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1_1_fp1 q1_1_fp q1_1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1_1_fp2 q1_1 ck4b q1_1_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1_1_fn2 q1_1 ck4 q1_1_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1_1_fn1 q1_1_fn q1_1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1_2_tn q1_2 ck4 q1_1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1_2_tp q1_2 ck4b q1_1b vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xq1_2_p q1_2b q1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq1_2_n q1_2b q1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1_2_fp1 q1_2_fp q1_2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1_2_fp2 q1_2 ck4 q1_2_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1_2_fn2 q1_2 ck4b q1_2_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1_2_fn1 q1_2_fn q1_2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1_3_tn q1_3 ck4b q1_2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1_3_tp q1_3 ck4 q1_2b vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xq1_3_p q1_3b q1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq1_3_n q1_3b q1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1_3_fp1 q1_3_fp q1_3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1_3_fp2 q1_3 ck4b q1_3_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1_3_fn2 q1_3 ck4 q1_3_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1_3_fn1 q1_3_fn q1_3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, newer pair captured on ck4 falling
xq2_1_tn q2_1 ck4 fall_3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2_1_tp q2_1 ck4b fall_3b vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xq2_1_p q2_1b q2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq2_1_n q2_1b q2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2_1_fp1 q2_1_fp q2_1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2_1_fp2 q2_1 ck4 q2_1_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2_1_fn2 q2_1 ck4b q2_1_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2_1_fn1 q2_1_fn q2_1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2_2_tn q2_2 ck4b q2_1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2_2_tp q2_2 ck4 q2_1b vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xq2_2_p q2_2b q2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq2_2_n q2_2b q2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2_2_fp1 q2_2_fp q2_2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2_2_fp2 q2_2 ck4b q2_2_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2_2_fn2 q2_2 ck4 q2_2_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2_2_fn1 q2_2_fn q2_2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq3_1_tn q3_1 ck4 late_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq3_1_tp q3_1 ck4b late_b vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xq3_1_p q3_1b q3_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq3_1_n q3_1b q3_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq3_1_fp1 q3_1_fp q3_1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq3_1_fp2 q3_1 ck4 q3_1_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq3_1_fn2 q3_1 ck4b q3_1_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq3_1_fn1 q3_1_fn q3_1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq3_2_tn q3_2 ck4b q3_1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq3_2_tp q3_2 ck4 q3_1b vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xq3_2_p q3_2b q3_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq3_2_n q3_2b q3_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq3_2_fp1 q3_2_fp q3_2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq3_2_fp2 q3_2 ck4b q3_2_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq3_2_fn2 q3_2 ck4 q3_2_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq3_2_fn1 q3_2_fn q3_2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs, 2x minimum for 10 fF of flop pin and wire
xq0_p q0 q0_3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xq0_n q0 q0_3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq1_p q1 q1_3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xq1_n q1 q1_3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq2_p q2 q2_2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xq2_n q2 q2_2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq3_p q3 q3_2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xq3_n q3 q3_2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire estimate
cw_rise_1 rise_1 vss 2f
cw_rise_1b rise_1b vss 2f
cw_rise_1_fp rise_1_fp vss 2f
cw_rise_1_fn rise_1_fn vss 2f
cw_rise_2 rise_2 vss 2f
cw_rise_2b rise_2b vss 2f
cw_rise_2_fp rise_2_fp vss 2f
cw_rise_2_fn rise_2_fn vss 2f
cw_fall_1 fall_1 vss 2f
cw_fall_1b fall_1b vss 2f
cw_fall_1_fp fall_1_fp vss 2f
cw_fall_1_fn fall_1_fn vss 2f
cw_fall_2 fall_2 vss 2f
cw_fall_2b fall_2b vss 2f
cw_fall_2_fp fall_2_fp vss 2f
cw_fall_2_fn fall_2_fn vss 2f
cw_fall_3 fall_3 vss 2f
cw_fall_3b fall_3b vss 2f
cw_fall_3_fp fall_3_fp vss 2f
cw_fall_3_fn fall_3_fn vss 2f
cw_early early vss 2f
cw_late_b late_b vss 2f
cw_q0_1 q0_1 vss 2f
cw_q0_1b q0_1b vss 2f
cw_q0_1_fp q0_1_fp vss 2f
cw_q0_1_fn q0_1_fn vss 2f
cw_q0_2 q0_2 vss 2f
cw_q0_2b q0_2b vss 2f
cw_q0_2_fp q0_2_fp vss 2f
cw_q0_2_fn q0_2_fn vss 2f
cw_q0_3 q0_3 vss 2f
cw_q0_3b q0_3b vss 2f
cw_q0_3_fp q0_3_fp vss 2f
cw_q0_3_fn q0_3_fn vss 2f
cw_q1_1 q1_1 vss 2f
cw_q1_1b q1_1b vss 2f
cw_q1_1_fp q1_1_fp vss 2f
cw_q1_1_fn q1_1_fn vss 2f
cw_q1_2 q1_2 vss 2f
cw_q1_2b q1_2b vss 2f
cw_q1_2_fp q1_2_fp vss 2f
cw_q1_2_fn q1_2_fn vss 2f
cw_q1_3 q1_3 vss 2f
cw_q1_3b q1_3b vss 2f
cw_q1_3_fp q1_3_fp vss 2f
cw_q1_3_fn q1_3_fn vss 2f
cw_q2_1 q2_1 vss 2f
cw_q2_1b q2_1b vss 2f
cw_q2_1_fp q2_1_fp vss 2f
cw_q2_1_fn q2_1_fn vss 2f
cw_q2_2 q2_2 vss 2f
cw_q2_2b q2_2b vss 2f
cw_q2_2_fp q2_2_fp vss 2f
cw_q2_2_fn q2_2_fn vss 2f
cw_q3_1 q3_1 vss 2f
cw_q3_1b q3_1b vss 2f
cw_q3_1_fp q3_1_fp vss 2f
cw_q3_1_fn q3_1_fn vss 2f
cw_q3_2 q3_2 vss 2f
cw_q3_2b q3_2b vss 2f
cw_q3_2_fp q3_2_fp vss 2f
cw_q3_2_fn q3_2_fn vss 2f
.ends rxdemux
