.subckt dlyring en code4 code3 code2 code1 code0 ringout vdd vss

* enable
* The gate opens about 8 ns after the line's supply comes up. Opened together, the
* line's power-up edges started the ring with three pulses in flight, which ran at
* three times the rate for 50 ns.
xrdelay en en_slow vss sky130_fd_pr__res_high_po w=0.35 l=66
xcdelay vss en_slow vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnstartb startb en_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpstartb startb en_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnstart start startb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpstart start startb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND of start and the ring's clkb, so a stopped ring parks high
xngate1 ring start gate_mid vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xngate2 gate_mid clkb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpgate1 ring start vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=4.88 ps=4.88
xpgate2 ring clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=4.88 ps=4.88
* complement for the second side of the buffer chain
xnringb ringb ring vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpringb ringb ring vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

* clkrx buffer chain at a quarter of its widths, with a quarter of the spine as its load
* first inverters and their cross-coupled pair
xnfirstp firstp ringb vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xpfirstp firstp ringb vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xnfirstn firstn ring vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xpfirstn firstn ring vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xnholdp1 firstn firstp vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xpholdp1 firstn firstp vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xnholdn1 firstp firstn vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xpholdn1 firstp firstn vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
* pre-drivers and their cross-coupled pair
xnprep prep firstp vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xpprep prep firstp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnpren pren firstn vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xppren pren firstn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnholdp2 pren prep vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpholdp2 pren prep vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
xnholdn2 prep pren vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpholdn2 prep pren vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
* spine driver and its dummy
xndrive spine pren vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xpdrive spine pren vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
xndummy dummy prep vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xpdummy dummy prep vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
* a quarter of the spine: 0.45 mm of met4 and four dly inputs
rspine1 spine spine_mid 11
cspine1 spine vss 45f
cspine2 spine_mid vss 45f
xnload1 load1 spine_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload1 load1 spine_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18

* the deskew line on a gated supply
* 40 um header, under 20 mV of drop at the ring's rate; the decoupling holds the edges
xheader vdd_line enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
xdecap vss vdd_line vss vss sky130_fd_pr__nfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnenb enb en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpenb enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xline spine code4 code3 code2 code1 code0 clk clkb vdd_line vss dly
* lane loads: a slicer clock input and the divider's clock pins on each side
xnslce vss clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpslce vdd_line clk vdd_line vdd_line sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xndivc vss clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdivc vdd_line clk vdd_line vdd_line sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnslco vss clkb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpslco vdd_line clkb vdd_line vdd_line sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xndivo vss clkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdivo vdd_line clkb vdd_line vdd_line sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cclk clk vss 20f
cclkb clkb vss 20f

* divide by four
* two toggle flops, each a master-slave pair of pass gates with the slave's inverse fed back
xncka cka ring vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcka cka ring vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnckab ckab cka vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpckab ckab cka vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* first flop, clocked on cka rising
xna_in ma cka slavea vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa_in ma ckab slavea vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna_m mab ma vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa_m mab ma vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna_mf mafb mab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa_mf mafb mab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna_mh ma ckab mafb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa_mh ma cka mafb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna_out slavea ckab mab vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa_out slavea cka mab vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna_q qa slavea vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa_q qa slavea vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna_sf safb qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa_sf safb qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna_sh slavea cka safb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa_sh slavea ckab safb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnqab qab qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpqab qab qa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second flop, clocked on qa rising
xnb_in mb qa slaveb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb_in mb qab slaveb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb_m mbb mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb_m mbb mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb_mf mbfb mbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb_mf mbfb mbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb_mh mb qab mbfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb_mh mb qa mbfb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb_out slaveb qab mbb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb_out slaveb qa mbb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb_q qb slaveb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb_q qb slaveb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb_sf sbfb qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb_sf sbfb qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb_sh slaveb qa sbfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb_sh slaveb qab sbfb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output buffer, 30 fF of counter clock pin and 100 um of wire
xnout ringout slaveb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpout ringout slaveb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* wire estimates
cw_en_slow en_slow vss 2f
cw_startb startb vss 2f
cw_start start vss 2f
cw_ring ring vss 2f
cw_gate_mid gate_mid vss 2f
cw_ringb ringb vss 2f
cw_firstp firstp vss 2f
cw_firstn firstn vss 2f
cw_prep prep vss 2f
cw_pren pren vss 2f
cw_dummy dummy vss 2f
cw_load1 load1 vss 2f
cw_enb enb vss 2f
cw_cka cka vss 2f
cw_ckab ckab vss 2f
cw_ma ma vss 2f
cw_mab mab vss 2f
cw_mafb mafb vss 2f
cw_slavea slavea vss 2f
cw_qa qa vss 2f
cw_safb safb vss 2f
cw_qab qab vss 2f
cw_mb mb vss 2f
cw_mbb mbb vss 2f
cw_mbfb mbfb vss 2f
cw_slaveb slaveb vss 2f
cw_qb qb vss 2f
cw_sbfb sbfb vss 2f
.ends dlyring
