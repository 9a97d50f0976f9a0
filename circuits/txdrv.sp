.subckt txdrv dp dn isel1 isel0 pce en ibias padp padn vdd vss

* setting decode, minimum size
xdec1n isel1_n isel1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec1p isel1_n isel1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec2n mid_off en s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec3n s1 isel1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec2p mid_off en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec3p mid_off isel1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec4n mid_on mid_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec4p mid_on mid_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec5n high_off en s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec6n s2 isel1 s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec7n s3 isel0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec5p high_off en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec6p high_off isel1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec7p high_off isel0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec8n high_on high_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec8p high_on high_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec9n low_off en s4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec10n s4 isel1_n s5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec11n s5 isel0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec9p low_off en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec10p low_off isel1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec11p low_off isel0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec12n low_on low_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec12p low_on low_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec13n idle isel1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec14n idle isel0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec13p s6 isel1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec14p idle isel0 s6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec15n chosen idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec15p chosen idle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec16n active_b en s7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec17n s7 chosen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec16p active_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec17p active_b chosen vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec18n active active_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec18p active active_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec19n pulse_off active s8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec20n s8 pce vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec19p pulse_off active vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec20p pulse_off pce vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec21n pulse_on pulse_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec21p pulse_on pulse_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference, 2 ua/um at l = 1
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* setting legs, widths give the 74, 29 and 15 ua references (i/40)
* pass and off switches, minimum size, static
xmidpass gate_mid mid_on ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidoff gate_mid mid_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidleg pbias gate_mid vss vss sky130_fd_pr__nfet_01v8 w=14.5 l=1 ad=4.205 as=4.205 pd=29.58 ps=29.58
xhighpass gate_high high_on ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhighoff gate_high high_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhighleg pbias gate_high vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
xlowpass gate_low low_on ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlowoff gate_low low_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlowleg pbias gate_low vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* top reference, 3 ua/um at l = 1 so a copy keeps 90% of its current at 0.25 v
* off switch, minimum size, static
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpoff pbias active vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top source, 42 x the reference, the extra 5% covers the mirror's loss at 0.5 v
xtop top pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=210 ad=1.45 as=1.45 pd=10.58 ps=10.58

* top pulse source, ia = 0.5 i
xtopia top_pulse pulse_gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=105 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pce switches the pulse source's gate rather than its switch, so the switch drivers stay plain inverters
xpgpass pulse_gate_p pulse_on pbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgoff pulse_gate_p pulse_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulse switch, about 80 ohm, sized against its gate-drive power
xtopsw top pulse_p top_pulse vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=16 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bottom reference, a copy of i/40 at 5 ua/um
* off switch, minimum size, static
xbcopy nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xboff nbias active_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed bottom sink, 0.85 i, the loop trims the rest
xbot bot nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=107 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bottom pulse sink, ia = 0.5 i, gated like the top one
xbotia bot_pulse pulse_gate_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=63 ad=1.45 as=1.45 pd=10.58 ps=10.58
xngpass pulse_gate_n pulse_on nbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xngoff pulse_gate_n pulse_off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulse switch, about 60 ohm
xbotsw bot pulse_n bot_pulse vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bridge switches, 74 ohm (pmos) and roughly 30 to 60 ohm (nmos) at 3 ma, as large as the 150 ff on dp and dn allows
* the pmos sit in a well tied to top, which removes 0.5 v of back bias from their threshold
* lvt nmos turn on near the crossing of dp and dn, which shortens the time with all four switches off
xswpp padp dn top top sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 m=16 ad=1.885 as=1.885 pd=13.58 ps=13.58
xswpn padn dp top top sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 m=16 ad=1.885 as=1.885 pd=13.58 ps=13.58
xswnp padp dn bot vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswnn padn dp bot vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cp, 1 pf
xcp top cp_low sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* cp switch, about 20 ohm, static
xcpsw cp_low pulse_on bot vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58

* common-mode sense, 20 kohm a side
xsensep padp sense vss sky130_fd_pr__res_high_po w=1 l=60.4
xsensen padn sense vss sky130_fd_pr__res_high_po w=1 l=60.4

* vdd/2, 200 kohm a side, with 0.9 pf to hold it
xrefhi vdd vref vss sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xreflo vref vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xrefcap vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loop amplifier
* a tail of about 0.25 ua keeps the integrator's zero well below every crossover
xpairs ota_d sense tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpairr vctl vref tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadd ota_d ota_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloado vctl ota_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail tail ibias tail_sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtailsw tail_sw active vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* proportional path, a tail of about 0.06 i from the bottom reference, sets the crossover
* its sense side sinks about 0.03 i from bot, which the fixed sink leaves room for
xprops bot sense prop_tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpropr vdd vref prop_tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xproptail prop_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* integrator, about 7 pf
xinteg vss vctl vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* off switch, minimum size, static
xctloff vctl active_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim sink, about 0.12 i at 0.8 v
xtrim bot vctl vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* delay line bias, 17 ua, off with the driver
xslowbias slow_p ibias slow_sw vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xslowsw slow_sw active vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xslowref slow_p slow_p vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* delay lines for the edge pulse
* the first stage is starved to about 75 ua from ibias, so its delay follows the reference rather than the corner
* the second stage drives the four pass gates of the edge detect
xdps1 dp_sp slow_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdps2 dp_d1 dp dp_sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdps3 dp_d1 dp dp_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdps4 dp_sn ibias vss vss sky130_fd_pr__nfet_01v8 w=37 l=1 ad=10.73 as=10.73 pd=74.58 ps=74.58
xdpd2n dp_late dp_d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpd2p dp_late dp_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdns1 dn_sp slow_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdns2 dn_d1 dn dn_sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdns3 dn_d1 dn dn_sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdns4 dn_sn ibias vss vss sky130_fd_pr__nfet_01v8 w=37 l=1 ad=10.73 as=10.73 pd=74.58 ps=74.58
xdnd2n dn_late dn_d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnd2p dn_late dn_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* edge detect, pass gates sized for 10 ps on the detect node
* xor_hi follows whichever of dp and dn is rising until the late copies catch up, and xor_lo the falling one
xhi1n xor_hi dn_late dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhi1p xor_hi dp_late dp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xhi2n xor_hi dp_late dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhi2p xor_hi dn_late dn vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlo1n xor_lo dn_late dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo1p xor_lo dp_late dn vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlo2n xor_lo dp_late dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo2p xor_lo dn_late dp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pulse drivers, three stages so every pulse edge passes one rise and one fall of each device type
* a light first stage keeps the load on dp and dn near 150 ff
xdrvp1n p1 xor_hi vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrvp1p p1 xor_hi vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrvp2n p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvp2p p2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvp3n pulse_p p2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvp3p pulse_p p2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrvn1n n1 xor_lo vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrvn1p n1 xor_lo vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrvn2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrvn2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrvn3n pulse_n n2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdrvn3p pulse_n n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

* wire load
cw1 isel1_n vss 2f
cw2 mid_off vss 2f
cw3 s1 vss 2f
cw4 mid_on vss 2f
cw5 high_off vss 2f
cw6 s2 vss 2f
cw7 s3 vss 2f
cw8 high_on vss 2f
cw9 low_off vss 2f
cw10 s4 vss 2f
cw11 s5 vss 2f
cw12 low_on vss 2f
cw13 idle vss 2f
cw14 s6 vss 2f
cw15 chosen vss 2f
cw16 active_b vss 2f
cw17 s7 vss 2f
cw18 active vss 2f
cw19 pulse_off vss 2f
cw20 s8 vss 2f
cw21 pulse_on vss 2f
cw22 gate_mid vss 2f
cw23 pbias vss 2f
cw24 gate_high vss 2f
cw25 gate_low vss 2f
cw26 top vss 2f
cw27 top_pulse vss 2f
cw28 pulse_gate_p vss 2f
cw29 pulse_p vss 2f
cw30 nbias vss 2f
cw31 bot vss 2f
cw32 bot_pulse vss 2f
cw33 pulse_gate_n vss 2f
cw34 pulse_n vss 2f
cw35 cp_low vss 2f
cw36 sense vss 2f
cw37 vref vss 2f
cw38 ota_d vss 2f
cw39 tail vss 2f
cw40 vctl vss 2f
cw41 tail_sw vss 2f
cw42 prop_tail vss 2f
cw43 slow_p vss 2f
cw44 slow_sw vss 2f
cw45 dp_sp vss 2f
cw46 dp_d1 vss 2f
cw47 dp_sn vss 2f
cw48 dp_late vss 2f
cw49 dn_sp vss 2f
cw50 dn_d1 vss 2f
cw51 dn_sn vss 2f
cw52 dn_late vss 2f
cw53 xor_hi vss 2f
cw54 xor_lo vss 2f
cw55 p1 vss 2f
cw56 p2 vss 2f
cw57 n1 vss 2f
cw58 n2 vss 2f
.ends txdrv
