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
* it and the setting legs are all 2.5 um fingers, so that each ratio is a finger count:
* fingers of unequal width shifted the current by 6% through the narrow-width effect
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=10 ad=0.725 as=0.725 pd=5.58 ps=5.58

* setting legs, 9, 6 and 3 fingers give the 75, 30 and 15 ua references (i/40)
* pass and off switches, minimum size, static
xmidpass gate_mid mid_on ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidoff gate_mid mid_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidleg pbias gate_mid vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=6 ad=0.725 as=0.725 pd=5.58 ps=5.58
xhighpass gate_high high_on ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhighoff gate_high high_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhighleg pbias gate_high vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=9 ad=0.725 as=0.725 pd=5.58 ps=5.58
xlowpass gate_low low_on ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlowoff gate_low low_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlowleg pbias gate_low vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=3 ad=0.725 as=0.725 pd=5.58 ps=5.58

* top reference, 3 ua/um at l = 1 so a copy keeps 90% of its current at 0.25 v
* off switch, minimum size, static
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpoff pbias active vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top source, 42 x the reference, the extra 5% covers the mirror's loss at 0.5 v
xtop top pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=210 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bottom reference, a copy of i/40 at 5 ua/um
* off switch, minimum size, static
xbcopy nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xboff nbias active_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed bottom sink, 0.85 i, the loop trims the rest
xbot bot nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=107 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pulse legs, each a source whose drain is switched into the bridge only while a pulse fires
* the sources run at l = 0.5 from their own diodes at about half the main mirrors' overdrive,
* because the main sources leave only 0.3 to 0.5 v under top and above bot
* drains are shared in pairs, which halves the junction that each pulse charges on turn-on
* low-overdrive references, i/40 each, switched off with pce
xplowsink pbias_low nbias plow_switch vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xplowswitch plow_switch pulse_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow pbias_low pbias_low vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnlowsource nbias_low pbias nlow_switch vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnlowswitch nlow_switch pulse_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow nbias_low nbias_low vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58

* top pulse source, 15 x its reference (0.38 i), sized against the bottom leg for equal charge
* at tt, 27 c and for the common mode over prbs at ss, -40 c and ff, 125 c
* its gate is taken to vdd while pce = 0, through a transmission gate because a lone pmos
* with its body at vdd does not pass the bias at ss, -40 c
xtgpass pbias_pulse pulse_off pbias_low vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtgpassn pbias_pulse pulse_on pbias_low vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtgoff pbias_pulse pulse_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopia top_pulse pbias_pulse vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=152 ad=0.725 as=1.45 pd=5.29 ps=10.58
* top pulse switch, in a well tied to top_pulse
xtopon top steer_a top_pulse top_pulse sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 m=10 ad=1.885 as=1.885 pd=13.58 ps=13.58

* bottom pulse source, 17 x its reference (0.43 i)
* its gate is taken to vss while pce = 0
xbgpass nbias_pulse pulse_on nbias_low vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbgoff nbias_pulse pulse_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotia bot_pulse nbias_pulse vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=102 ad=0.725 as=1.45 pd=5.29 ps=10.58
* bottom pulse switch
xboton bot steer_b bot_pulse vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bridge switches, 74 ohm (pmos) and roughly 30 to 60 ohm (nmos) at 3 ma
* the pmos sit in a well tied to top, which removes 0.5 v of back bias from their threshold
xswpp padp gate_pp top top sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 m=16 ad=1.885 as=1.885 pd=13.58 ps=13.58
xswpn padn gate_pn top top sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 m=16 ad=1.885 as=1.885 pd=13.58 ps=13.58
xswnp padp gate_np bot vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswnn padn gate_nn bot vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* switch drivers, four stages from the opposite input
* the first stage also starts the pulse, and the two inverters after it hold the bridge back
* so that the pulse current reaches the bridge ahead of the near-pad crossing
* the last stages turn each switch on faster than its partner turns off, because a gap lets the
* main current into cp before the pads move
xsdp1n dp_buf dn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsdp1p dp_buf dn vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdpmidn dp_mid dp_buf vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdpmidp dp_mid dp_buf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdpdrvn dp_drive dp_mid vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdpdrvp dp_drive dp_mid vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgppn gate_pp dp_drive vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xgppp gate_pp dp_drive vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgnpn gate_np dp_drive vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgnpp gate_np dp_drive vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsdn1n dn_buf dp vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsdn1p dn_buf dp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdnmidn dn_mid dn_buf vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdnmidp dn_mid dn_buf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdndrvn dn_drive dn_mid vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdndrvp dn_drive dn_mid vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgpnn gate_pn dn_drive vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xgpnp gate_pn dn_drive vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgnnn gate_nn dn_drive vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgnnp gate_nn dn_drive vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cp, 1 pf
xcp top cp_low sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* cp switch, about 20 ohm, static, on its own gate line
xcpgn cp_on pulse_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpgp cp_on pulse_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpsw cp_low cp_on bot vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58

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

* proportional path, a tail of about 0.2 i from the bottom reference, sets the crossover
* and holds the common mode against the charge that the two pulse legs leave unequal
* short input devices keep the sense node's pole near 400 mhz
xprops bot sense prop_tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpropr vdd vref prop_tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xproptail prop_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58

* integrator, about 7 pf
xinteg vss vctl vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* off switch, minimum size, static
xctloff vctl active_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim sink, about 0.12 i at 0.8 v
xtrim bot vctl vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* delay bias, 20 ua into a 0.5 um diode, so that the starved devices need little drain area
xdlyn delay_pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdlyp delay_pbias delay_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdlyq delay_bias delay_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdlyd delay_bias delay_bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdlycap vss delay_bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* delay lines for the edge pulse, an inverter with a 64 um starved pull-down fed from the opposite input,
* and two that sharpen it; only the falling edge of a late copy ends a pulse, so only that edge is timed
* the starving device, the 4 um pull-down of the middle stage and the last two stages were widened
* for the drawn lines' 15 to 45 fF of wire, which stretched the pulse to 0.6 to 0.75 ui and, with
* the middle stage at 1 um, left its untimed edge unsettled within a bit at ss
* pce = 0 holds each late line's first node low, so that neither pulse gate can fire
xdps2 dp_s2 delay_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdpd2n dp_d2 dn dp_s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpd2p dp_d2 dn dp_d2h vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdpd2h dp_d2h pulse_off vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdpd2o dp_d2 pulse_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdpd3n dp_d3 dp_d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpd3p dp_d3 dp_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdpd4n dp_late dp_d3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdpd4p dp_late dp_d3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdns2 dn_s2 delay_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdnd2n dn_d2 dp dn_s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnd2p dn_d2 dp dn_d2h vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdnd2h dn_d2h pulse_off vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdnd2o dn_d2 pulse_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnd3n dn_d3 dn_d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnd3p dn_d3 dn_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdnd4n dn_late dn_d3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdnd4p dn_late dn_d3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pulse gates, started by the bridge drivers' first stage and ended by the late copies
* steer_a falls and steer_b rises on the same edge of dp_buf and dn_buf, one gate after it,
* which is where the bridge gates start to move
* pce = 0 holds both late lines, so that neither gate can fire, and no foot device slows them
* steer_a, low during a pulse, drives the top pulse switch
* each pull-up pair has the input that ends the pulse at the output, so both edges see the same stack
xpan1 steer_a dn_buf pan_a vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpan2 pan_a dp_late vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpan3 steer_a dp_buf pan_b vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpan4 pan_b dn_late vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpap1 pap_a dn_buf vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpap2 steer_a dn_late pap_a vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpap3 pap_b dp_buf vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpap4 steer_a dp_late pap_b vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* steer_b, high during a pulse, drives the bottom pulse switch from the late copies' complements
xdplbn dp_lateb dp_late vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdplbp dp_lateb dp_late vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdnlbn dn_lateb dn_late vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnlbp dn_lateb dn_late vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbn1 steer_b dn_lateb pbn_a vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbn2 pbn_a dp_buf vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbn3 steer_b dp_lateb pbn_b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbn4 pbn_b dn_buf vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbp1 pbp_a dp_lateb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbp2 steer_b dp_buf pbp_a vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbp3 pbp_b dn_lateb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbp4 steer_b dn_buf pbp_b vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

.ends txdrv
