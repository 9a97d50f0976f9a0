# txdrv, the pre-charge driver

## Design

txdrv is a current-steering switch bridge. A PMOS source from vdd feeds node `top`, and a set of NMOS sinks takes node `bot` to vss. PMOS switches join `top` to `padp` and `padn`, and NMOS switches join `padp` and `padn` to `bot`. `dp` = 1 drives `padp` high. The tail current I flows through the receiver's 100 ohm termination, and |Vod| = I R.

The bias chain starts at the 50 uA pushed into `ibias`, which the block sinks into a diode-connected NMOS (2 uA/um at l = 1). Three gate-switched NMOS legs copy it into the top reference at I/40 (74, 29 or 15 uA). The top source is 42 copies of that reference at l = 1. The extra 5% over 40 makes up the mirror's loss at the 0.5 V the source sees in operation, and it centres the current on 2.96 and 1.16 mA at all three corners. A PMOS copy of I/40 feeds the bottom reference, from which the fixed bottom sink takes 0.85 I.

| isel1 isel0 | I | Ia (each pulse leg) |
|---|---|---|
| 00 | off, pads high-impedance | off |
| 01 | 0.6 mA | about 0.35 mA |
| 10 | 1.16 mA | about 0.7 mA |
| 11 | 2.96 mA | about 1.7 mA |

`en` = 0 has the same effect as 00: every reference line is pulled to its rail, the trim gate is grounded and the loop amplifier loses its tail. The vdd/2 divider and the reference diode stay on, and the two 20 kohm sense resistors stay across the pads.

### Bridge and switch drivers

The bridge PMOS are 104 um at l = 0.15 in a well tied to `top`, which removes about 0.5 V of back bias from their threshold. The bridge NMOS are 32 um nfet_01v8_lvt. Their gates no longer hang on `dp` and `dn`. Each switch has its own two-stage driver, and the first stage of each side is a 7/14 um inverter fed from the opposite input (`dn` for the `padp` switches), so `dp` and `dn` see only that inverter, the delay lines and the pulse gates.

The second stages are skewed so that the switches make before they break. The PMOS gate drivers pull down with 30 um and up with 16 um, and the NMOS gate drivers pull up with 16 um and down with 8 um. Each switch therefore turns on faster than its partner turns off, and both PMOS and both NMOS conduct for 10 to 40 ps at each change-over. `top` and `bot` never float, so the sources cannot charge `top` up or pull `bot` down between the two states.

### Pre-charge

A 1 pF cap_mim_m3_1 (Cp) sits between `top` and `bot` through a 20 ohm NMOS switch, so at each data edge it is reconnected in reverse across the pads, as described in "Design of high speed LVDS transceiver ICs", section 2.1. At each edge of `dp` a pulse current Ia of about 0.58 I is added to `top` and taken from `bot`, so the bridge carries I + Ia during the pulse.

Each pulse leg is a saturated source whose current is steered by a pair of switches. The top leg is a PMOS copy of the top reference (25 x, l = 1), and the bottom leg an NMOS copy of the bottom reference (24 x, l = 1). During the pulse the top pair sends its current into `top` and the bottom pair takes its current from `bot`. Between pulses both currents flow through a dummy path: from the top pair through about 400 ohm into a dummy node, and from there into the bottom pair. The 400 ohm holds `top_pulse` near the level it has in a pulse, so neither source leaves saturation and no drain charges towards a rail. The dummy node is tied to `bot` through about 1 kohm, so any difference between the two legs flows into `bot` both in and between pulses, and the loop's integral path removes it as a static error. The supply current is I + Ia whether a pulse is running or not.

The top pair sits in a well tied to `top_pulse`. Its switch into `top` is 104 um and its dummy switch 39 um. The bottom pair is nfet_01v8_lvt, 24 um into `bot` and 12 um into the dummy node. `steer_a` (low during a pulse) drives the top switch into `top` and the bottom dummy switch, and `steer_b` (high during a pulse) the other two, so both legs switch on the same two gate signals.

The pulse is timed from the reference. A 20 uA copy of `ibias` feeds a 0.5 um diode (`delay_bias`), and each of two delay lines holds an inverter whose pull-down is starved by an 8 um device on that bias. The line for `dp` takes `dn` as its input, so its starved stage falls when `dp` falls, and two plain inverters sharpen the result into `dp_late`. The line for `dn` is the mirror image. Only the falling edge of a late copy ends a pulse, so only that edge passes the starved stage. An AOI22 gate pulls `pulse_x` low while a new high input and the late copy of the other input are both high. One inverter makes `steer_b` from `pulse_x`, and two make `steer_a`, so `steer_b` leads by one stage. The conduction time is taken between the crossings of `steer_a` and `steer_b`, where the pairs split their current equally.

`pce` = 0 opens the foot of the pulse gate and holds `pulse_x` high, which leaves both pairs on the dummy path. It also takes the gate of the top leg to vdd and that of the bottom leg to vss, so neither leg conducts, and it opens the Cp switch. The top leg's gate is passed through a transmission gate, because a lone PMOS with its body at vdd does not pass `pbias` at ss, -40 C.

### Common-mode loop

The pads are sensed through 2 x 20 kohm res_high_po onto node `sense` and compared with vdd/2 from a 2 x 200 kohm res_xhigh_po divider, held by 0.9 pF of NMOS gate capacitance. The loop has two paths into `bot`:

- A proportional path, a pair of 40 um short-channel NMOS with a tail of about 0.13 I from the bottom reference, whose sense side sinks from `bot`. The short devices keep the pole at `sense` near 400 MHz.
- An integral path, a five-transistor amplifier with a tail of about 0.25 uA into 7 pF on `vctl`, which drives the trim sink (about 0.12 I at 0.8 V).

The integral path removes every static error, so the settled common mode sits within 10 mV of vdd/2 (0.855 V at ss, 0.945 V at ff). It is slow (about 36 mV/us on `vctl`), so the common mode needs an estimated 20 us to settle after `en` rises. The proportional path, twice as strong as in the first cut, holds the common mode against the charge that the pulse legs leave on the pads at each edge.

### Sizes and loads

At 3 mA without the pulse the PMOS switches drop 74 ohm at every corner and the NMOS roughly 30 to 60 ohm. Both stay under the 84 ohm that the headroom budget allows with Ia = 0.5 I.

Every internal net carries an estimated 2 fF of wire load, which is to be removed once the block is drawn and extracted. The driver bench probes the internal nets `top`, `bot`, `top_pulse`, `bot_pulse`, `steer_a`, `steer_b` and `sense`, so these must be labelled in the layout.

## Ports

| Port | Direction | Function | Load or drive |
|---|---|---|---|
| dp, dn | in | complementary full-swing data from txser (dp = 1 drives padp high) | 63 to 72 fF each, charge over a transition including the Miller charge of the first gates |
| isel1, isel0 | in | current setting, static | about 17 fF (isel1) and 13 fF (isel0) of minimum logic, estimated |
| pce | in | 1 enables the edge pulse and Cp | about 4 fF, estimated |
| en | in | 1 enables the driver | about 17 fF, estimated |
| ibias | in | 50 uA reference, sunk into a diode-connected NMOS at about 0.7 V | |
| padp, padn | out | to the pads | designed for 100 ohm differential with 2 x 200 fF per pad, and common-mode loads of 2.8 to 10 pF |
| vdd, vss | supply | | |

The pulse starts when the rising one of `dp` and `dn` switches and ends when the late copy of the falling one follows, and each late copy is taken from the opposite input, so skew between `dp` and `dn` adds directly to the pulse width or takes from it. The bridge drivers also take each switch from the opposite input, so txser must keep the pair complementary at every edge.

## Results

All figures come from the schematic with junction areas and estimated wire loads, in the driver bench (`benches/driver.sp`), run with `signoff sim signoff/alavek.toml driver --corner tt,ss,ff -j 2`, which also ran -40, 27 and 125 C. The bench drives the block from a real txser and loads it with both pads (2 x 200 fF each) and rxterm. In two further runs the same txser and txdrv at 3 mA drive the long route into its own rxterm instead of the pads (the outputs are switched between a 1 mohm and a 1 Gohm link by `alter`, with a reset before each run), and the far-pad eye is the best of 100 sampling phases over bits 2 to 61 of the PRBS7 section (60 bits). Two values in a cell are the two polarities, or for the phase margin the 3 and 1.2 mA settings. `pulse_ps` is the conduction time of two pulses in the 1010 section, taken between the crossings of `steer_a` and `steer_b`. The pulse headroom is vdd less `top_pulse` for the top source and `bot_pulse` for the bottom one, over the pulses of the PRBS section, least and mean, with the pads (`pulse_headroom_*`) and with the long route (`*_long_v`) as load. `headroom_top_v` and `headroom_bot_v` are the least headroom of the main source and sink over the whole pad run. `ia_ratio` is Ia/I, from the settled supply current with the pulse on less that with it off, over the settled pad current. `pce_gain_mv` is the far-pad eye with the pulse on less the eye with it off. The table below was made with the earlier deck, which ran a second txser and txdrv into the long route in the same transients. The one-copy deck does about a quarter less work. Run by hand against the earlier deck at tt (-40, 27, 125 C), ss (-40, 27 C) and ff (27 C), it gave the row figures within 0.1% (vcm_prbs_min_v 0.808 against 0.809 V at ss, -40 C), the edges within 0.6 ps and pce_gain_mv within 0.35 mV, but `pulse_headroom_bot_v` 2 to 6% higher. That figure is the least of the sampled points while a pulse fires, and with the 10 ps step the one-copy deck has fewer points there. At 125 C with a 5 ps step it read 0.188 V against 0.187 V from the earlier deck, so the new deck's 10 ps figure is up to about 8 mV optimistic.

| Figure | Corner | -40 C | 27 C | 125 C | Bench | Source |
|---|---|---|---|---|---|---|
| vod_3ma_mv | tt | 286.1, 286.2 | 296.7, 296.8 | 314.4, 314.5 | driver | schematic |
| vod_3ma_mv | ss | 315.4, 315.5 | 328.5, 328.6 | 349.1, 349.2 | driver | schematic |
| vod_3ma_mv | ff | 251.3, 251.4 | 259.9, 259.9 | 274.4, 274.5 | driver | schematic |
| vcm_3ma_v | tt | 0.901, 0.901 | 0.900, 0.900 | 0.899, 0.899 | driver | schematic |
| vcm_3ma_v | ss | 0.857, 0.858 | 0.856, 0.857 | 0.855, 0.855 | driver | schematic |
| vcm_3ma_v | ff | 0.946, 0.945 | 0.944, 0.944 | 0.943, 0.942 | driver | schematic |
| edge_pce_on_ps | tt | 30.4, 30.7 | 30.4, 30.9 | 33.3, 33.6 | driver | schematic |
| edge_pce_on_ps | ss | 38.9, 39.6 | 36.8, 37.4 | 37.7, 38.8 | driver | schematic |
| edge_pce_on_ps | ff | 24.1, 24.6 | 25.6, 26.2 | 29.6, 30.1 | driver | schematic |
| vcm_prbs_min_v | tt | 0.865 | 0.870 | 0.873 | driver | schematic |
| vcm_prbs_min_v | ss | 0.809 | 0.816 | 0.821 | driver | schematic |
| vcm_prbs_min_v | ff | 0.911 | 0.917 | 0.921 | driver | schematic |
| vcm_prbs_max_v | tt | 0.934 | 0.939 | 0.952 | driver | schematic |
| vcm_prbs_max_v | ss | 0.869 | 0.878 | 0.898 | driver | schematic |
| vcm_prbs_max_v | ff | 0.981 | 0.985 | 0.981 | driver | schematic |
| pulse_ps | tt | 131, 142 | 125, 130 | 115, 100 | driver | schematic |
| pulse_ps | ss | 159, 176 | 151, 160 | 116, 137 | driver | schematic |
| pulse_ps | ff | 111, 121 | 105, 109 | 97, 79 | driver | schematic |
| pulse_headroom_top_v | tt | 0.154 | 0.173 | 0.199 | driver | schematic |
| pulse_headroom_top_v | ss | 0.106 | 0.129 | 0.154 | driver | schematic |
| pulse_headroom_top_v | ff | 0.217 | 0.233 | 0.248 | driver | schematic |
| pulse_headroom_top_mean_v | tt | 0.275 | 0.291 | 0.288 | driver | schematic |
| pulse_headroom_top_mean_v | ss | 0.187 | 0.210 | 0.210 | driver | schematic |
| pulse_headroom_top_mean_v | ff | 0.388 | 0.397 | 0.357 | driver | schematic |
| pulse_headroom_bot_v | tt | 0.224 | 0.198 | 0.185 | driver | schematic |
| pulse_headroom_bot_v | ss | 0.157 | 0.146 | 0.136 | driver | schematic |
| pulse_headroom_bot_v | ff | 0.301 | 0.267 | 0.238 | driver | schematic |
| pulse_headroom_bot_mean_v | tt | 0.445 | 0.393 | 0.324 | driver | schematic |
| pulse_headroom_bot_mean_v | ss | 0.344 | 0.297 | 0.234 | driver | schematic |
| pulse_headroom_bot_mean_v | ff | 0.546 | 0.487 | 0.418 | driver | schematic |
| pulse_headroom_top_long_v | tt | 0.158 | 0.180 | 0.204 | driver | schematic |
| pulse_headroom_top_long_v | ss | 0.107 | 0.130 | 0.156 | driver | schematic |
| pulse_headroom_top_long_v | ff | 0.228 | 0.245 | 0.258 | driver | schematic |
| pulse_headroom_top_mean_long_v | tt | 0.250 | 0.266 | 0.271 | driver | schematic |
| pulse_headroom_top_mean_long_v | ss | 0.173 | 0.195 | 0.200 | driver | schematic |
| pulse_headroom_top_mean_long_v | ff | 0.357 | 0.366 | 0.345 | driver | schematic |
| pulse_headroom_bot_long_v | tt | 0.176 | 0.154 | 0.151 | driver | schematic |
| pulse_headroom_bot_long_v | ss | 0.127 | 0.119 | 0.115 | driver | schematic |
| pulse_headroom_bot_long_v | ff | 0.210 | 0.206 | 0.203 | driver | schematic |
| pulse_headroom_bot_mean_long_v | tt | 0.372 | 0.323 | 0.267 | driver | schematic |
| pulse_headroom_bot_mean_long_v | ss | 0.287 | 0.243 | 0.196 | driver | schematic |
| pulse_headroom_bot_mean_long_v | ff | 0.455 | 0.407 | 0.352 | driver | schematic |
| headroom_top_v | tt | 0.408 | 0.438 | 0.471 | driver | schematic |
| headroom_top_v | ss | 0.295 | 0.342 | 0.387 | driver | schematic |
| headroom_top_v | ff | 0.526 | 0.551 | 0.571 | driver | schematic |
| headroom_bot_v | tt | 0.573 | 0.538 | 0.491 | driver | schematic |
| headroom_bot_v | ss | 0.462 | 0.430 | 0.387 | driver | schematic |
| headroom_bot_v | ff | 0.666 | 0.639 | 0.589 | driver | schematic |
| power_3ma_mw | tt | 11.2 | 11.4 | 11.6 | driver | schematic |
| power_3ma_mw | ss | 10.1 | 10.3 | 10.4 | driver | schematic |
| power_3ma_mw | ff | 12.3 | 12.5 | 12.7 | driver | schematic |
| cin_dp_ff | tt | 64.7 | 66.1 | 70.3 | driver | schematic |
| cin_dp_ff | ss | 63.2 | 65.0 | 69.0 | driver | schematic |
| cin_dp_ff | ff | 66.7 | 70.0 | 71.6 | driver | schematic |
| cin_dn_ff | tt | 64.6 | 66.1 | 70.1 | driver | schematic |
| cin_dn_ff | ss | 63.1 | 64.7 | 68.6 | driver | schematic |
| cin_dn_ff | ff | 67.4 | 69.9 | 71.6 | driver | schematic |
| far_eye_pce_on_mv | tt | 455.3 | 455.9 | 461.4 | driver | schematic |
| far_eye_pce_on_mv | ss | 509.2 | 506.4 | 505.1 | driver | schematic |
| far_eye_pce_on_mv | ff | 396.0 | 400.2 | 409.3 | driver | schematic |
| pm_2p8_deg | tt | 141, 126 | 143, 125 | 149, 125 | driver | schematic |
| pm_2p8_deg | ss | 136, 129 | 143, 129 | 156, 127 | driver | schematic |
| pm_2p8_deg | ff | 136, 124 | 138, 123 | 145, 125 | driver | schematic |
| pm_10_deg | tt | 127, 113 | 132, 113 | 141, 115 | driver | schematic |
| pm_10_deg | ss | 128, 114 | 134, 113 | 149, 115 | driver | schematic |
| pm_10_deg | ff | 123, 114 | 128, 114 | 138, 116 | driver | schematic |
| ia_ratio | tt | 0.574 | 0.570 | 0.563 | driver | schematic |
| ia_ratio | ss | 0.554 | 0.550 | 0.537 | driver | schematic |
| ia_ratio | ff | 0.585 | 0.583 | 0.580 | driver | schematic |
| edge_pce_off_ps | tt | 30.6, 30.3 | 29.6, 29.7 | 33.1, 32.9 | driver | schematic |
| edge_pce_off_ps | ss | 38.1, 37.9 | 35.6, 35.7 | 36.7, 36.9 | driver | schematic |
| edge_pce_off_ps | ff | 25.0, 24.9 | 26.1, 26.2 | 30.5, 30.5 | driver | schematic |
| far_eye_pce_off_mv | tt | 444.2 | 448.1 | 447.6 | driver | schematic |
| far_eye_pce_off_mv | ss | 478.2 | 488.6 | 490.3 | driver | schematic |
| far_eye_pce_off_mv | ff | 398.9 | 397.8 | 399.0 | driver | schematic |
| pce_gain_mv | tt | 11.1 | 7.7 | 13.9 | driver | schematic |
| pce_gain_mv | ss | 31.1 | 17.8 | 14.8 | driver | schematic |
| pce_gain_mv | ff | -2.8 | 2.4 | 10.3 | driver | schematic |
| vod_1p2ma_mv | tt | 114.3, 114.3 | 118.6, 118.6 | 125.9, 125.9 | driver | schematic |
| vod_1p2ma_mv | ss | 126.7, 126.7 | 132.0, 132.0 | 140.6, 140.6 | driver | schematic |
| vod_1p2ma_mv | ff | 100.2, 100.2 | 103.7, 103.7 | 109.5, 109.5 | driver | schematic |
| vcm_1p2ma_v | tt | 0.901, 0.901 | 0.900, 0.900 | 0.898, 0.898 | driver | schematic |
| vcm_1p2ma_v | ss | 0.857, 0.857 | 0.856, 0.856 | 0.854, 0.854 | driver | schematic |
| vcm_1p2ma_v | ff | 0.945, 0.945 | 0.944, 0.944 | 0.941, 0.941 | driver | schematic |

The settled |Vod| and common mode meet the specification's rows at all nine points, with 21 mV of margin at 3 mA (ff, -40 C) and 9 mV at 1.2 mA (ss, 125 C). The common mode over the PRBS with the pulse on stays within 0.809 V (ss, -40 C) and 0.985 V (ff, 27 C), so `driver_vcm_prbs_low` and `driver_vcm_prbs_high` are met. The phase margin is at least 113 degrees. Ia stays within 0.54 and 0.59 I. The pulse gains 2.4 to 31.1 mV of far-pad eye at eight points and loses 2.8 mV at ff, -40 C.

### Crossed corners

The crossed corners ran once, outside CI, with `signoff sim benches/crossed.toml driver --corner ss_cold,ff_hot,ss_rc_low,ff_rc_high -j 2` (10.4 min for the four) on the final netlist. ss_cold is the same point as ss, -40 C above. Every figure printed at all four corners.

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| vod_3ma_mv | 315.4, 315.5 | 268.9, 268.9 | 265.0, 265.0 | 331.5, 331.6 |
| vod_1p2ma_mv | 126.7, 126.7 | 107.8, 107.8 | 106.4, 106.4 | 132.3, 132.3 |
| vcm_3ma_v | 0.857, 0.858 | 0.854, 0.854 | 0.855, 0.855 | 0.945, 0.945 |
| vcm_prbs_min_v | 0.809 | 0.826 | 0.817 | 0.907 |
| vcm_prbs_max_v | 0.869 | 0.887 | 0.890 | 0.993 |
| pulse_ps | 159, 176 | 107, 86 | 116, 137 | 111, 121 |
| ia_ratio | 0.554 | 0.569 | 0.565 | 0.572 |
| pulse_headroom_top_v | 0.106 | 0.202 | 0.171 | 0.180 |
| pulse_headroom_bot_v | 0.157 | 0.191 | 0.142 | 0.284 |
| pulse_headroom_top_long_v | 0.107 | 0.208 | 0.175 | 0.189 |
| pulse_headroom_bot_long_v | 0.127 | 0.156 | 0.111 | 0.215 |
| far_eye_pce_on_mv | 509.2 | 406.5 | 424.4 | 470.0 |
| far_eye_pce_off_mv | 478.2 | 395.2 | 397.3 | 491.8 |
| pce_gain_mv | 31.1 | 11.3 | 27.1 | -21.9 |
| pm_2p8_deg (3 mA, 1.2 mA) | 136, 129 | 155, 126 | 152, 128 | 138, 124 |
| pm_10_deg (3 mA, 1.2 mA) | 128, 114 | 150, 116 | 142, 114 | 128, 114 |
| power_3ma_mw | 10.1 | 10.9 | 10.6 | 12.2 |

The block works at every crossed corner and keeps every specification row there. At ff_rc_high (ff, 1.89 V, -40 C, high resistors and capacitors) the pulse costs 21.9 mV of far-pad eye, the largest loss seen, and the common mode over the PRBS comes within 7 mV of 1.00 V. Before the steered legs, the same bench at ss_cold and ff_hot (4.8 min for both) gave a common mode over the PRBS of 0.819 to 0.867 V and 0.853 to 0.935 V and a pulse gain of 32.4 and 7.7 mV.

## Open problems

- At ff, -40 C the far-pad eye with the pulse on is 2.8 mV below the eye with it off, so `driver_pce_gain` fails there, and at the crossed corner ff_rc_high the loss is 21.9 mV. The gain follows the pulse's width and timing. In scratch runs the pulse started 116 to 177 ps after the crossing of `dp` and `dn`, after the pads had crossed, and it is shortest at ff. A scratch run of the same netlist with 12 um starving devices (pulses of 65 to 148 ps) lost 4.9 mV at ff, 125 C, where the final netlist gains 10.3 mV. Four extra inverters ahead of the bridge drivers, which delay the bridge towards the pulse, left the eye with the pulse at tt, 27 C unchanged (445.5 mV in a scratch run against 446.2 mV in a signoff run, both with 12 um starving devices). The gain is probably limited by the charge that Cp and the capacitance of `top` and `bot` take from each pulse, which was not run as a separate case. Scratch runs with both pulse legs at about 0.7 I (150 and 86 fingers) gained 9.5 mV at ff, -40 C and 14.0 mV at ff, 27 C, but the common mode over the PRBS then reached 1.005 and 1.010 V, so that sizing was not taken.
- The conduction time spreads from 79 ps (ff, 125 C) to 176 ps (ss, -40 C), beyond the budget's 150 ps at ss, -40 C and 27 C. The late copies follow the reference, but the AOI22 gate and the steering drivers add a part that grows when the devices are slow.
- The pulse sources keep less than the budget's 0.25 V at their least: 0.106 V (top) and 0.136 V (bottom) at ss into the pads, and 0.107 V and 0.115 V with the long route. Their means over a pulse are 0.17 to 0.40 V (top) and 0.20 to 0.55 V (bottom).
- At 3 mA the block draws 10.1 to 12.7 mW against the plan's 7 mW. A steered pulse current flows at all times, so I + Ia alone is about 8.4 mW at 1.8 V with Ia = 0.58 I, and the plan's figure cannot hold with steered legs.

## Design failures

The first pulse generator used static complex-gate XORs and a NAND with `pce` as the last stage. Its pulse width was set mostly by the slow, unequal rise and fall of those gates, so the top and bottom widths drifted apart with the P to N strength ratio. After the delay line was starved from `ibias`, the widths still spread from 75 to 166 ps over corners and temperature, because one driver's pulse grew when PMOS were weak (ss, -40 C) and the other's when NMOS were weak (ss, 125 C). The fix took `pulse_p` from `xor_hi` and `pulse_n` from `xor_lo` through three inverters each. Every pulse edge then passed one rise and one fall of each device type, and the widths stayed within 80 to 138 ps at all nine points.

In the first cut the pre-charge slowed the pad edge (52 to 59 ps with `pce` = 1 against 41 to 46 ps with `pce` = 0 at tt). The bridge switches were driven straight from `dp` and `dn`, so near their crossing all four switches were off. Cp held `top` and `bot` together through that gap, so they moved less and the new switches turned on later, and the pulse came about 100 ps after the crossing, too late to help. The fix gives each switch a skewed local driver, so the switches make before they break and `top` and `bot` never float, and lets the pulse gate drive the pulse switches directly, so the extra current starts about 30 ps after the crossing. The edge with `pce` = 1 is now faster than with `pce` = 0 at every point (25.5 to 30.3 ps against 29.0 to 33.1 ps at tt).

Under continuous 1010 data at 3 mA the first cut's common mode fell from 0.900 to 0.762 V within 40 ns. The bottom pulse leg removed more charge a pulse than the top one delivered, the proportional path (a tail of 0.06 I) could not hold the difference, and the integral path needs about 1 us. The fix sizes both pulse legs at l = 0.5 for about equal charge a pulse at ss, -40 C, where the bottom leg is strongest, and doubles the proportional tail with short input devices. The lowest common mode over the PRBS was then 0.819 V (ss, -40 C), but the balance did not hold at ff and at 125 C, where the common mode rose to 1.042 V, which led to the steered legs below.

The first cut loaded `dp` and `dn` with 160 to 180 fF against the 150 fF that txser is sized for, because the 104 um PMOS and 32 um NMOS bridge gates, with their Miller charge, sat directly on those nets. With the local switch drivers `dp` and `dn` see only small gates, and the charge over a transition was 97 to 108 fF (63 to 72 fF with the present pulse gate).

The first pulse legs were switched in series with their sources. Between pulses the top leg's drain charged to vdd and the bottom leg's to vss, and each dumped that charge into `top` or `bot` when its pulse started. During the pulse the sources sat in triode (at ss, 1.71 V, -40 C the top source kept 10 mV at its least and 0.10 V on average), so Ia was set by the switches and the dumped charge, the two legs balanced only near ss, -40 C, and the common mode over the PRBS rose to 1.042 V at ff, 125 C. The pulse width, set by unstarved inverters, spread from 89 to 210 ps. The fix steers each leg's current between the bridge and a common dummy path and times the pulse from the reference (see Pre-charge).

In the first steered cut, `steer_b` came from an OAI22 gate, the complement of the AOI22. Its output rose over about 80 ps and 60 ps behind `pulse_x`, because it carried the inner node of its series NMOS groups and a three-high PMOS stack, and a cross-coupled pair between the two driver chains held both back until the slower one switched. `steer_b` now takes one inverter from `pulse_x` and `steer_a` two.

The first starved delay lines put 50 um starving devices on `ibias` at 2 uA/um. Their drain junctions held enough charge that each output fell quickly until that node had charged, so the starving hardly acted and the plain minimum stages set most of the delay. The slow ramp of the late copy also ended the pulse at the AOI22's threshold deep in the ramp's tail, and `pulse_x` stayed low for 240 ps at tt. The delay bias now runs at about 40 uA/um into a 0.5 um diode, so a 12 um starving device suffices, each line has one starved stage fed from the opposite input, and two inverters sharpen its output.

The top leg's gate was first passed by a PMOS alone. At ss, -40 C, with its body at vdd and its source at `pbias` (about 0.85 V), that PMOS did not conduct, the top leg carried 0.36 mA in place of about 1.6 mA, and the bottom leg pulled the common mode down to 0.34 V. A transmission gate now passes `pbias`.

The one-copy driver bench first switched the driver between the pads and the long route with `alter` alone. The operating point then put the driver outputs at -0.35 and 2.37 V and the far eye with the pulse on read 529 mV against 456 mV, so every run after the first now starts with a reset. Dropping the unused copy with `.if` blocks failed instead, because ngspice then keeps kit models whose parameters are never defined.

## What was run

The driver bench ran through signoff at tt, ss and ff, each at -40, 27 and 125 C, on the final netlist, with two ngspice processes (`signoff sim signoff/alavek.toml driver --corner tt,ss,ff -j 2`). The nine runs took 24.2 min of wall time, and one temperature takes 4.5 to 5 min, so a corner with its three temperatures side by side takes about 5 min. At tt alone, with two processes, the three temperatures took 10.3 min. The pulse-on and pulse-off transients run in one ngspice session, as before. A first signoff run at tt, on the same netlist with 12 um starving devices, printed `pce_gain_mv` with its sign reversed (the eye with the pulse off less the eye with it on), which was then corrected. Its eyes gave a gain of 3.1, -1.7 and -2.6 mV at -40, 27 and 125 C, and one of its pulses at 125 C conducted for only 30 ps, so the starving devices were narrowed to 8 um.

The crossed corners (`benches/crossed.toml`) ran the driver bench once on the netlist before the steered legs, at ss_cold and ff_hot (4.8 min for both), and again on the final netlist at all four (see Crossed corners). The txser bench ran at all four crossed corners on the final netlist.

Scratch runs in plain ngspice, with the kit's corner files and the simulator settings that signoff uses, took a copy of the bench's first part (PRBS at 3 mA, pulse on or off, with the long route) to 62 ns, or only its first 25 ns for the pulse timing. They sized the delay lines and steering drivers at tt, 27 C, ss, -40 C, ss, 125 C, ff, -40 C and ff, 125 C, and gave the figures quoted under Open problems and Design failures. They are not signoff runs.

The 0.6 mA setting, the off state, the loop margin at 0.6 mA and the common mode after a change of `isel`, `en` or `pce` were not run on this netlist. No mismatch samples were run, so the offset of the loop amplifier and the mismatch of the two pulse legs, which moves the dummy node, are not known. No layout exists, so every figure is schematic. The lane bench was not run with this netlist.
