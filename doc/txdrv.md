# txdrv, the pre-charge driver

## Design

txdrv is a current-steering switch bridge. A PMOS source from vdd feeds node `top`, and a set of NMOS sinks takes node `bot` to vss. PMOS switches join `top` to `padp` and `padn`, and NMOS switches join `padp` and `padn` to `bot`. `dp` = 1 drives `padp` high. The tail current I flows through the receiver's 100 ohm termination, and |Vod| = I R. At each data edge two pulse legs add a current Ia to `top` and take it from `bot`, and a 1 pF cap_mim_m3_1 (Cp) across `top` and `bot` is turned over across the pads by the bridge.

The bias chain starts at the 50 uA pushed into `ibias`, which the block sinks into a diode-connected NMOS (2 uA/um at l = 1). Three gate-switched NMOS legs copy it into the top reference at I/40 (74, 29 or 15 uA). The top source is 42 copies of that reference at l = 1. The extra 5% over 40 makes up the mirror's loss at the 0.5 V the source sees in operation, and it centres the current on 2.96 and 1.16 mA at all three corners. A PMOS copy of I/40 feeds the bottom reference, from which the fixed bottom sink takes 0.85 I.

| isel1 isel0 | I | Ia while a pulse fires (mirror ratio, top and bottom leg) |
|---|---|---|
| 00 | off, pads high-impedance | off |
| 01 | 0.6 mA | about 0.23 and 0.26 mA |
| 10 | 1.16 mA | about 0.44 and 0.49 mA |
| 11 | 2.96 mA | about 1.1 and 1.3 mA |

`en` = 0 has the same effect as 00: every reference line is pulled to its rail, the trim gate is grounded and the loop amplifier loses its tail. The vdd/2 divider and the reference diode stay on, and the two 20 kohm sense resistors stay across the pads.

### Bridge and switch drivers

The bridge PMOS are 104 um at l = 0.15 in a well tied to `top`, which removes about 0.5 V of back bias from their threshold. The bridge NMOS are 32 um nfet_01v8_lvt. Each switch has its own driver chain of four inverters, taken from the opposite input (`dn` for the `padp` switches). The first stage of each side (`dp_buf`, `dn_buf`, 12/24 um) also starts the pulse. Two small inverters (3/6 and 10/20 um) follow it and hold the bridge back, so that the pulse current reaches the bridge 85 to 122 ps before the near-pad crossing. `dp` and `dn` see only the first stage and the delay lines.

The last stages are skewed so that each switch turns on faster than its partner turns off. The PMOS gate drivers pull down with 30 um and up with 16 um, and the NMOS gate drivers pull up with 16 um and down with 8 um. A PMOS switch with its source at `top` (about 1.3 V) conducts only below about 0.8 V on its gate, so balanced drivers leave a gap around the crossing. In that gap the main current charges Cp before the pads move. With balanced drivers the charge that Cp gave up from the data crossing to the near-pad crossing fell from between -24 and +2 fC to between -36 and -65 fC (scratch runs at tt, 27 C).

### Pre-charge

Cp sits between `top` and `bot` through a 20 ohm NMOS switch on its own gate line (`cp_on`). At each data edge the bridge reconnects it in reverse across the pads, where it is to share its charge with the pad capacitance, as described in "Design of high speed LVDS transceiver ICs", section 2.1. Its bottom plate is `cp_low`. The bench measures the charge that it gives up over the near-pad transition (see Results and Open problems).

Each pulse leg is a current source whose drain is switched into the bridge only while a pulse fires, so no current flows between pulses. The top leg is a PMOS source into `top_pulse`, switched into `top` by a 39 um PMOS in a well tied to `top_pulse`. The bottom leg is an NMOS sink from `bot_pulse`, switched to `bot` by a 24 um nfet_01v8_lvt. The gates of both sources are held at their bias during operation, so that the current is set by the mirror and not by the switch. The main source and sink leave only 0.3 to 0.5 V under `top` and above `bot`, which a copy of the main l = 1 mirrors (about 0.4 V of overdrive) cannot work in. The pulse sources are therefore l = 0.5 devices with their own diode references (`pbias_low`, `nbias_low`), each fed with I/40 and switched off with `pce`, at about half the overdrive of the main mirrors. The top source is 15 copies of its reference (0.38 I) and the bottom source 17 (0.43 I). The ratio gave nearly equal charge from both legs at tt, 27 C, and both were then taken down by 15%, which keeps the common mode over the PRBS inside its rows at ss, -40 C and ff, 125 C. Drains are shared in pairs, which halves the junction that each pulse charges on turn-on.

`steer_a` (low during a pulse) drives the top switch and `steer_b` (high during a pulse) the bottom one. They are the complementary outputs of one gate stage, two AOI22 gates fed from `dp_buf` and `dn_buf`. `steer_a` falls on the NMOS stack of the new high input and the late copy of the other input. `steer_b` rises on the PMOS pair of the new low input and the complement of that late copy (`dp_lateb`, `dn_lateb`, one inverter after the late copies). In each pull-up pair the input that changes at the edge sits at the output, so both data polarities see the same stack.

The pulse is timed from the reference. A 20 uA copy of `ibias` feeds a 0.5 um diode (`delay_bias`), and each of two delay lines holds an inverter whose pull-down is starved by a 16 um device on that bias. The line for `dp` takes `dn` as its input, and two plain inverters sharpen its output into `dp_late`. The line for `dn` is the mirror image. The conduction time is taken between the crossings of `steer_a` and `steer_b`.

`pce` = 0 holds both late lines, so that neither AOI22 can fire. It also takes the gate of the top source to vdd and that of the bottom source to vss, switches off their references and opens the Cp switch. The top source's gate is passed through a transmission gate, because a lone PMOS with its body at vdd does not pass the bias at ss, -40 C.

### Common-mode loop

The pads are sensed through 2 x 20 kohm res_high_po onto node `sense` and compared with vdd/2 from a 2 x 200 kohm res_xhigh_po divider, held by 0.9 pF of NMOS gate capacitance. The loop has two paths into `bot`:

- A proportional path, a pair of 40 um short-channel NMOS with a tail of about 0.2 I from the bottom reference, whose sense side sinks from `bot`. The short devices keep the pole at `sense` near 400 MHz.
- An integral path, a five-transistor amplifier with a tail of about 0.25 uA into 7 pF on `vctl`, which drives the trim sink (about 0.12 I at 0.8 V).

The integral path removes every static error, so the settled common mode sits within 10 mV of vdd/2 (0.855 V at ss, 0.945 V at ff). It is slow (about 36 mV/us on `vctl`), so the common mode needs an estimated 20 us to settle after `en` rises. The proportional path holds the common mode against the charge that the two pulse legs leave unequal at each edge. Its tail was raised from 0.13 I to 0.2 I for that.

### Sizes

At 3 mA without the pulse the PMOS switches drop 74 ohm at every corner and the NMOS roughly 30 to 60 ohm. The reference and the three setting legs are all 2.5 um fingers at l = 1, so that each leg's current is set by its finger count (9, 6 and 3 against the reference's 10). The mid leg is 15 um against the 14.5 um of the first cut, which raises the 1.2 mA setting by 3%.

## Layout

txdrv is drawn in Magic by `layout/txdrv.py`, which places every device of `circuits/txdrv.sp` and draws every wire, contact, tap and well itself. `make layout` writes `build/gds/txdrv.gds`, and `make layout-plot` draws `doc/txdrv_layout.png` from it. The block is 248 x 313 um (0.078 mm2).

![txdrv layout](txdrv_layout.png)

The devices stand in thirteen rows, from the bottom: the decoder and bias NMOS, the decoder and bias PMOS, the bottom sink, the loop, the two divider resistors, the two sense resistors, the bottom pulse source with the NMOS bridge and the Cp and pulse switches, the NMOS and the PMOS of the switch drivers, delay lines and pulse gates, the PMOS bridge with the top pulse switch, the top pulse source, and the top source in two halves. Each row has a tap strip under it and a routing channel above it. Every device is folded into fingers of the width that the layout table gives, with its sources on a metal1 bar below, its drains on a metal2 strap across the fingers and its gates on a poly bar above. Every terminal leaves upwards on metal2 to a metal3 track of its own net in the channel. A net that is used in more than one channel is carried on a vertical metal4 spine, placed over the net's own terminals. The ports, vdd and vss, and `top` have their spines at the right edge, where the ports are labelled, and Cp stands to the right of `top`'s spine, whose metal4 reaches Cp's top plate. The bridge PMOS sit in one well tied to `top`, the top pulse switch in a well tied to `top_pulse`, and the PMOS bridge and NMOS bridge each have their two switches side by side. The two nets of each differential pair (`padp` and `padn`, the four bridge gates, and the nets of the two driver chains and delay lines) start their tracks at the same place, so that each pair's two nets carry the same length. `padp` and `padn` carry 97.8 and 98.5 fF.

Every net that carries the tail or a pulse current (`top`, `bot`, `top_pulse`, `bot_pulse`, `cp_low`, the pads, vdd and vss) has 2 um metal3 tracks and 3 um metal4 spines, and each device of 10 um or more on such a net reaches its track through a stub of 1 to 1.5 um. The kit's technology LEF allows 6.8 mA/um on metal3 and metal4, 2.8 mA/um on metal1 and metal2, and 0.29 and 0.48 mA a cut for via and via2 (average current at a 90 C junction), so a 1.5 um metal2 stub carries 4.2 mA and each 1.6 um source bar is reached at both ends by a riser with 12 via cuts.

The bench probes the internal nets `top`, `bot`, `top_pulse`, `bot_pulse`, `steer_a`, `steer_b`, `sense`, `cp_on` and `cp_low`, which are labelled in the top cell. Magic's extraction (capacitance only) gives these wire loads, each the total to every other net and to the substrate. The first cut's estimates are given beside them.

| Net | Extracted | First estimate |
|---|---|---|
| top | 384 fF | 81 fF |
| bot | 221 fF | 32 fF |
| top_pulse, bot_pulse | 192, 113 fF | 21, 12 fF |
| steer_a, steer_b | 47, 40 fF | 20 fF each |
| cp_low | 88 fF | 16 fF |
| gate_pp, gate_pn, gate_np, gate_nn | 29, 35, 21, 27 fF | 10 fF each |
| padp, padn | 98, 99 fF | none |
| dp_d2, dn_d2 | 20, 32 fF | 2 fF each |
| dp_late, dn_late | 51, 55 fF | 2 fF each |

Most of the load on `top`, `bot` and the pulse nodes lies inside the folded arrays, between the drain and source columns and between the drain strap and the gate poly. The schematic no longer carries wire loads, and every bench and the lane simulate the extracted netlist.

The driver bench probes no device inside the block, because the extracted netlist renumbers them. The currents of the two pulse switches and of Cp are read from replicas in the bench instead, each the kit device of `xtopon`, `xboton` or `xcp` at the same size, with its terminals held at the driver's nets by unit-gain voltage sources so that it loads nothing.

## Ports

| Port | Direction | Function | Load or drive |
|---|---|---|---|
| dp, dn | in | complementary full-swing data from txser (dp = 1 drives padp high) | 54 to 62 fF each, charge over a transition including the Miller charge of the first gates |
| isel1, isel0 | in | current setting, static | about 17 fF (isel1) and 13 fF (isel0) of minimum logic, estimated |
| pce | in | 1 enables the edge pulse and Cp | about 4 fF, estimated |
| en | in | 1 enables the driver | about 17 fF, estimated |
| ibias | in | 50 uA reference, sunk into a diode-connected NMOS at about 0.7 V | |
| padp, padn | out | to the pads | designed for 100 ohm differential with 2 x 200 fF per pad, and common-mode loads of 2.8 to 10 pF |
| vdd, vss | supply | | |

The pulse starts when the first stage of the rising side switches and ends when the late copy of the falling input follows, and each late copy is taken from the opposite input, so skew between `dp` and `dn` adds directly to the pulse width or takes from it. The bridge drivers also take each switch from the opposite input, so txser must keep the pair complementary at every edge.

## Results

All figures come from the extracted layout (Magic, capacitance only) in the driver bench (`benches/driver.sp`), run with `signoff sim signoff/alavek.toml driver --corner tt,ss,ff -j 5`, which also ran -40, 27 and 125 C, and the same netlist and bench ran again in the CI run that the README describes. The bench drives the block from a real txser and loads it with both pads (2 x 200 fF each) and rxterm. In three further runs the same txser and txdrv at 3 mA drive the long route into its own rxterm instead of the pads (the outputs are switched between a 1 mohm and a 1 Gohm link by `alter`, with a reset before each run): with the pulse on, with it off, and with the pulse on and Cp taken out. Cp is taken out by a bench resistor that holds `cp_on` at vss through 1 ohm, so the product keeps no extra port or switch. The far-pad eye is the best of 100 sampling phases over bits 2 to 61 of the PRBS7 section (60 bits).

Two values in a cell are the two polarities, or for the phase margin the 3 and 1.2 mA settings, or for the long-route headroom the runs with Cp in and Cp out. `pce_gain_mv` is the far-pad eye with the pulse on less the eye with it off, and `cp_gain_mv` the eye with Cp in less the eye with Cp out, both with the pulse on. The edge figures come from the pad run with the pulse on, at the two isolated edges (15.8 and 23.8 ns) and at two edges of the 1010 section after 62 ns:

- `cp_charge_fc` is the charge that Cp gives up (the current of its replica, integrated) while the near-pad differential moves from 20% to 80% of the settled step, the least of the two isolated edges and the least of the two 1010 edges.
- `pulse_lead_ps` is the near-pad crossing less the time that each leg's drain current (from its switch's replica) reaches half its peak, the least over both legs and the four edges.
- `pulse_imbalance_pct` is the difference between the charge of the two legs over 250 ps either side of the crossing, over their mean, the largest of the four edges.
- `ia_peak_ratio` is the peak current of the top and the bottom leg in the 1010 section over the settled pad current.

`pulse_ps` is the conduction time of two pulses in the 1010 section, taken between the crossings of `steer_a` and `steer_b`. The pulse headroom is vdd less `top_pulse` for the top source and `bot_pulse` for the bottom one, while `steer_b` is above `steer_a` in the PRBS section, least and mean, into the pads (`pulse_headroom_*`) and into the long route (`*_long_v`). `headroom_top_v` and `headroom_bot_v` are the least headroom of the main source and sink over the same time. `power_3ma_mw` is the block's supply power over the PRBS section with the pulse on. `cin_dp_ff` and `cin_dn_ff` are the charge into `dp` and `dn` over a rising transition, over vdd.

| Figure | Corner | -40 C | 27 C | 125 C | Bench | Source |
|---|---|---|---|---|---|---|
| vod_3ma_mv | tt | 288.1, 288.3 | 299.5, 299.6 | 318.5, 318.7 | driver | extracted |
| vod_3ma_mv | ss | 316.5, 316.7 | 330.6, 330.8 | 352.7, 352.9 | driver | extracted |
| vod_3ma_mv | ff | 253.6, 253.8 | 262.9, 263.0 | 278.8, 278.9 | driver | extracted |
| vcm_3ma_v | tt | 0.901, 0.900 | 0.899, 0.899 | 0.898, 0.898 | driver | extracted |
| vcm_3ma_v | ss | 0.857, 0.855 | 0.855, 0.854 | 0.855, 0.854 | driver | extracted |
| vcm_3ma_v | ff | 0.945, 0.944 | 0.944, 0.943 | 0.942, 0.941 | driver | extracted |
| vod_1p2ma_mv | tt | 118.1, 118.1 | 122.8, 122.9 | 130.9, 130.9 | driver | extracted |
| vod_1p2ma_mv | ss | 130.7, 130.8 | 136.6, 136.7 | 146.1, 146.1 | driver | extracted |
| vod_1p2ma_mv | ff | 103.5, 103.6 | 107.4, 107.5 | 114.0, 114.1 | driver | extracted |
| vcm_1p2ma_v | tt | 0.901, 0.898 | 0.898, 0.896 | 0.897, 0.896 | driver | extracted |
| vcm_1p2ma_v | ss | 0.854, 0.852 | 0.855, 0.853 | 0.853, 0.852 | driver | extracted |
| vcm_1p2ma_v | ff | 0.945, 0.943 | 0.943, 0.942 | 0.941, 0.940 | driver | extracted |
| vcm_prbs_min_v | tt | 0.785 | 0.818 | 0.852 | driver | extracted |
| vcm_prbs_min_v | ss | 0.742 | 0.771 | 0.797 | driver | extracted |
| vcm_prbs_min_v | ff | 0.820 | 0.846 | 0.912 | driver | extracted |
| vcm_prbs_max_v | tt | 0.902 | 0.925 | 0.964 | driver | extracted |
| vcm_prbs_max_v | ss | 0.876 | 0.888 | 0.930 | driver | extracted |
| vcm_prbs_max_v | ff | 0.946 | 0.945 | 1.007 | driver | extracted |
| far_eye_pce_on_mv | tt | 464.5 | 472.1 | 488.1 | driver | extracted |
| far_eye_pce_on_mv | ss | 513.2 | 518.4 | 523.2 | driver | extracted |
| far_eye_pce_on_mv | ff | 411.7 | 421.0 | 437.1 | driver | extracted |
| far_eye_pce_off_mv | tt | 430.5 | 438.6 | 454.7 | driver | extracted |
| far_eye_pce_off_mv | ss | 461.6 | 474.8 | 496.2 | driver | extracted |
| far_eye_pce_off_mv | ff | 388.4 | 393.1 | 405.6 | driver | extracted |
| pce_gain_mv | tt | 34.0 | 33.5 | 33.4 | driver | extracted |
| pce_gain_mv | ss | 51.5 | 43.7 | 27.0 | driver | extracted |
| pce_gain_mv | ff | 23.3 | 27.9 | 31.5 | driver | extracted |
| far_eye_cp_out_mv | tt | 481.0 | 497.4 | 519.8 | driver | extracted |
| far_eye_cp_out_mv | ss | 516.5 | 528.9 | 540.5 | driver | extracted |
| far_eye_cp_out_mv | ff | 431.8 | 444.6 | 466.2 | driver | extracted |
| cp_gain_mv | tt | -16.5 | -25.3 | -31.6 | driver | extracted |
| cp_gain_mv | ss | -3.4 | -10.5 | -17.3 | driver | extracted |
| cp_gain_mv | ff | -20.1 | -23.6 | -29.1 | driver | extracted |
| cp_charge_fc | tt | -7.0, -1.8 | -8.1, -3.1 | -5.6, -0.9 | driver | extracted |
| cp_charge_fc | ss | -22.9, -16.8 | -18.5, -12.0 | -10.9, -5.4 | driver | extracted |
| cp_charge_fc | ff | 5.2, 7.4 | 0.5, 3.8 | -5.8, -1.8 | driver | extracted |
| pulse_lead_ps | tt | 156 | 160 | 168 | driver | extracted |
| pulse_lead_ps | ss | 179 | 186 | 192 | driver | extracted |
| pulse_lead_ps | ff | 131 | 136 | 149 | driver | extracted |
| pulse_imbalance_pct | tt | 47.1 | 33.4 | 15.3 | driver | extracted |
| pulse_imbalance_pct | ss | 74.5 | 44.2 | 17.6 | driver | extracted |
| pulse_imbalance_pct | ff | 38.0 | 29.1 | 19.5 | driver | extracted |
| ia_peak_ratio | tt | 1.386, 1.469 | 1.345, 1.372 | 1.229, 1.163 | driver | extracted |
| ia_peak_ratio | ss | 0.943, 1.229 | 0.967, 1.120 | 0.909, 0.919 | driver | extracted |
| ia_peak_ratio | ff | 2.016, 1.742 | 1.888, 1.610 | 1.632, 1.403 | driver | extracted |
| pulse_ps | tt | 172, 206 | 179, 213 | 186, 221 | driver | extracted |
| pulse_ps | ss | 223, 256 | 229, 264 | 233, 270 | driver | extracted |
| pulse_ps | ff | 131, 158 | 143, 172 | 153, 186 | driver | extracted |
| power_3ma_mw | tt | 11.1 | 11.4 | 11.7 | driver | extracted |
| power_3ma_mw | ss | 9.9 | 10.2 | 10.5 | driver | extracted |
| power_3ma_mw | ff | 12.2 | 12.5 | 12.9 | driver | extracted |
| edge_pce_on_ps | tt | 28, 29 | 28, 29 | 28, 32 | driver | extracted |
| edge_pce_on_ps | ss | 37, 41 | 36, 38 | 34, 38 | driver | extracted |
| edge_pce_on_ps | ff | 23, 20 | 23, 21 | 24, 29 | driver | extracted |
| edge_pce_off_ps | tt | 35, 39 | 35, 39 | 38, 44 | driver | extracted |
| edge_pce_off_ps | ss | 42, 51 | 42, 49 | 43, 50 | driver | extracted |
| edge_pce_off_ps | ff | 31, 29 | 31, 31 | 35, 42 | driver | extracted |
| pulse_headroom_top_v | tt | 0.050 | 0.045 | 0.055 | driver | extracted |
| pulse_headroom_top_v | ss | 0.031 | 0.037 | 0.035 | driver | extracted |
| pulse_headroom_top_v | ff | 0.053 | 0.076 | 0.070 | driver | extracted |
| pulse_headroom_top_mean_v | tt | 0.189 | 0.216 | 0.243 | driver | extracted |
| pulse_headroom_top_mean_v | ss | 0.126 | 0.159 | 0.186 | driver | extracted |
| pulse_headroom_top_mean_v | ff | 0.247 | 0.280 | 0.288 | driver | extracted |
| pulse_headroom_bot_v | tt | 0.012 | 0.012 | 0.015 | driver | extracted |
| pulse_headroom_bot_v | ss | 0.005 | 0.007 | 0.007 | driver | extracted |
| pulse_headroom_bot_v | ff | 0.021 | 0.039 | 0.030 | driver | extracted |
| pulse_headroom_bot_mean_v | tt | 0.327 | 0.301 | 0.257 | driver | extracted |
| pulse_headroom_bot_mean_v | ss | 0.248 | 0.238 | 0.198 | driver | extracted |
| pulse_headroom_bot_mean_v | ff | 0.380 | 0.379 | 0.315 | driver | extracted |
| pulse_headroom_top_long_v | tt | 0.035, 0.035 | 0.041, 0.041 | 0.047, 0.046 | driver | extracted |
| pulse_headroom_top_long_v | ss | 0.031, 0.031 | 0.035, 0.035 | 0.034, 0.035 | driver | extracted |
| pulse_headroom_top_long_v | ff | 0.049, 0.044 | 0.062, 0.047 | 0.056, 0.056 | driver | extracted |
| pulse_headroom_top_mean_long_v | tt | 0.147, 0.134 | 0.159, 0.147 | 0.176, 0.163 | driver | extracted |
| pulse_headroom_top_mean_long_v | ss | 0.105, 0.098 | 0.125, 0.117 | 0.142, 0.134 | driver | extracted |
| pulse_headroom_top_mean_long_v | ff | 0.187, 0.170 | 0.201, 0.184 | 0.203, 0.189 | driver | extracted |
| pulse_headroom_bot_long_v | tt | 0.012, 0.012 | 0.011, 0.011 | 0.014, 0.014 | driver | extracted |
| pulse_headroom_bot_long_v | ss | 0.005, 0.005 | 0.007, 0.007 | 0.007, 0.007 | driver | extracted |
| pulse_headroom_bot_long_v | ff | 0.019, 0.019 | 0.033, 0.020 | 0.024, 0.024 | driver | extracted |
| pulse_headroom_bot_mean_long_v | tt | 0.244, 0.216 | 0.218, 0.192 | 0.183, 0.161 | driver | extracted |
| pulse_headroom_bot_mean_long_v | ss | 0.187, 0.165 | 0.172, 0.152 | 0.141, 0.126 | driver | extracted |
| pulse_headroom_bot_mean_long_v | ff | 0.288, 0.255 | 0.280, 0.248 | 0.226, 0.200 | driver | extracted |
| headroom_top_v | tt | 0.403 | 0.438 | 0.449 | driver | extracted |
| headroom_top_v | ss | 0.311 | 0.338 | 0.356 | driver | extracted |
| headroom_top_v | ff | 0.491 | 0.520 | 0.540 | driver | extracted |
| headroom_bot_v | tt | 0.434 | 0.398 | 0.355 | driver | extracted |
| headroom_bot_v | ss | 0.324 | 0.311 | 0.279 | driver | extracted |
| headroom_bot_v | ff | 0.532 | 0.499 | 0.400 | driver | extracted |
| cin_dp_ff | tt | 132.3 | 134.4 | 136.6 | driver | extracted |
| cin_dp_ff | ss | 132.1 | 133.7 | 136.1 | driver | extracted |
| cin_dp_ff | ff | 134.5 | 135.7 | 138.4 | driver | extracted |
| cin_dn_ff | tt | 139.0 | 140.9 | 142.7 | driver | extracted |
| cin_dn_ff | ss | 137.7 | 139.6 | 142.4 | driver | extracted |
| cin_dn_ff | ff | 141.3 | 142.7 | 145.3 | driver | extracted |
| pm_2p8_deg | tt | 113, 118 | 119, 119 | 125, 118 | driver | extracted |
| pm_2p8_deg | ss | 108, 109 | 116, 116 | 127, 119 | driver | extracted |
| pm_2p8_deg | ff | 119, 121 | 122, 120 | 125, 119 | driver | extracted |
| pm_10_deg | tt | 108, 106 | 110, 106 | 114, 106 | driver | extracted |
| pm_10_deg | ss | 108, 106 | 111, 106 | 118, 107 | driver | extracted |
| pm_10_deg | ff | 108, 106 | 110, 107 | 115, 108 | driver | extracted |

The settled |Vod| and common mode meet the specification's rows at all nine points, with 23.6 mV of margin at 3 mA (253.6 mV at ff, -40 C, against 230 mV) and 3.9 mV at 1.2 mA (146.1 mV at ss, 125 C, against 150 mV). The pulse gains 23.3 to 51.5 mV of far-pad eye, so `driver_pce_gain` is met at every point, and its current reaches half its height 131 to 192 ps ahead of the near-pad crossing (`driver_pulse_lead`). The phase margin is at least 106 degrees.

Five of the driver's own rows are missed. The common mode over the PRBS with the pulse on falls to 0.742 V (ss, -40 C) and rises to 1.007 V (ff, 125 C), so `driver_vcm_prbs_low` fails at ss and at tt, -40 C and `driver_vcm_prbs_high` at ff, 125 C (DR61, and the attempts under Drawing and extraction). Cp gives up between -22.9 and 7.4 fC over the near-pad transition, positive only at ff, -40 and 27 C, against the 10 fC of `driver_cp_charge`, and taking it out raises the far-pad eye by 3.4 to 31.6 mV. The two legs' charge differs by 15.3 to 74.5% against the 5% of `driver_pulse_imbalance`. The block draws 11.1 to 11.7 mW at tt with the pulse on against the 9 mW of `driver_power_3ma`, about 1.3 mW more than the schematic with estimated loads, for the drawn wire loads and the longer pulse. Of the figures reported against the plan, the conduction time is 131 to 270 ps (0.26 to 0.54 UI) and exceeds 0.3 UI for at least one polarity at every point, and the least headroom across a pulse source while it fires is 0.005 to 0.076 V against the budget's 0.25 V. The mean over a pulse is 0.13 to 0.29 V (top) and 0.20 to 0.38 V (bottom) into the pads. `dp` and `dn` now take 132 to 145 fF over a transition, against 54 to 62 fF with estimated loads and the 150 fF that txser is sized for, because their spines run the height of the drive rows to the block's edge.

### Crossed corners

The crossed corners ran once, outside CI, with `signoff sim benches/crossed.toml driver --corner ss_cold,ff_hot,ss_rc_low,ff_rc_high -j 1` (8.2 min for the four, one at a time) on the schematic with estimated loads, before the block was drawn. They were not run again on the extracted layout. ss_cold is the same point as ss, -40 C above. Every figure printed at all four corners.

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| vod_3ma_mv | 315.4, 315.5 | 269.1, 269.2 | 265.1, 265.1 | 331.5, 331.6 |
| vod_1p2ma_mv | 126.7, 126.7 | 108.1, 108.1 | 106.5, 106.5 | 132.3, 132.3 |
| vcm_3ma_v | 0.857, 0.857 | 0.854, 0.855 | 0.855, 0.855 | 0.945, 0.945 |
| vcm_prbs_min_v | 0.805 | 0.848 | 0.854 | 0.875 |
| vcm_prbs_max_v | 0.858 | 0.906 | 0.925 | 0.950 |
| far_eye_pce_on_mv | 519.1 | 435.4 | 449.3 | 488.5 |
| far_eye_pce_off_mv | 474.4 | 409.1 | 410.7 | 489.4 |
| pce_gain_mv | 44.8 | 26.3 | 38.6 | -0.9 |
| far_eye_cp_out_mv | 529.9 | 469.9 | 473.8 | 547.0 |
| cp_gain_mv | -10.8 | -34.4 | -24.5 | -58.6 |
| cp_charge_fc | -18.6, -11.3 | -9.0, -4.0 | -18.8, -13.1 | 0.5, 7.8 |
| pulse_lead_ps | 115 | 107 | 118 | 88 |
| pulse_imbalance_pct | 13.2 | 12.0 | 18.3 | 6.5 |
| pulse_ps | 192, 192 | 175, 174 | 220, 219 | 121, 121 |
| pulse_headroom_top_v | 0.028 | 0.079 | 0.057 | 0.086 |
| pulse_headroom_bot_v | 0.006 | 0.030 | 0.010 | 0.040 |
| pulse_headroom_top_long_v | 0.027, 0.026 | 0.054, 0.062 | 0.049, 0.049 | 0.076, 0.055 |
| pulse_headroom_bot_long_v | 0.006, 0.006 | 0.017, 0.024 | 0.009, 0.009 | 0.036, 0.019 |
| pm_2p8_deg (3 mA, 1.2 mA) | 108, 109 | 129, 121 | 120, 118 | 116, 118 |
| pm_10_deg (3 mA, 1.2 mA) | 108, 105 | 117, 108 | 115, 106 | 108, 106 |
| power_3ma_mw | 8.8 | 9.7 | 9.4 | 10.7 |

The settled |Vod| and common mode and the PRBS common mode stay inside their rows at all four. At ff_rc_high (ff, 1.89 V, -40 C, high resistors and capacitors) the pulse loses 0.9 mV of far-pad eye (the earlier design lost 21.9 mV there), so `driver_pce_gain` would miss at that corner, while Cp costs 58.6 mV there. It is the one point where Cp gives up charge (0.5 and 7.8 fC), still under 10 fC.

### Lane

In the CI run the lane bench ran at tt, ss and ff with the extracted driver, the model characterised from the same netlist. It carried 128 PRBS7 bits through the long route with 0 bit errors at each corner, at deskew codes 26, 15 and 2. The transistor pad eye was 460.1 mV and 0.83 UI at tt, 509.4 mV and 0.86 UI at ss and 403.7 mV and 0.80 UI at ff, within 1.4% of the model's in height and 1.2% in width. The energy was 11.03 pJ/bit at tt, of which txdrv took 5.84 pJ/bit (5.12 pJ/bit on the schematic with estimated loads).

### Driver alone

`signoff/txdrv.toml` holds txdrv alone with the locked row `vod_3ma_drawn`, which judges |Vod| at 3 mA on the extracted layout. Its bench, `benches/txdrv.sp`, drives `dp` and `dn` from 100 ohm sources with 50 ps edges and loads each pad with 2 x 200 fF and rxterm, which it includes from `circuits/rxterm.sp`. It sets 3 mA with the pulse on and takes |Vod| over the 600 ps that end 200 ps before the next edge, 7.2 ns after the last one, as the driver bench does. The configuration also runs signoff's DRC (KLayout's deck and Magic's full rules) and LVS against `circuits/txdrv.sp`, and one planted fault, a bridge switch drawn with one finger left off (`tests/faults/txdrv_bridge_finger.patch`), which LVS catches. `signoff run signoff/txdrv.toml -j 3` ended in SIGNOFF PASS, with the nine points at about 2 s a run.

| Figure | Corner | -40 C | 27 C | 125 C | Bench | Source |
|---|---|---|---|---|---|---|
| vod_3ma_mv | tt | 288.1, 288.3 | 299.5, 299.6 | 318.5, 318.7 | txdrv | extracted |
| vod_3ma_mv | ss | 316.5, 316.7 | 330.6, 330.8 | 352.8, 352.9 | txdrv | extracted |
| vod_3ma_mv | ff | 253.6, 253.8 | 262.9, 263.0 | 278.8, 279.0 | txdrv | extracted |

The txdrv bench and the driver bench agree within 0.05 mV at every point on the extracted netlist, as they did on the schematic.

## Open problems

- On the extracted driver Cp takes charge over the near-pad transition at seven of the nine points (-22.9 to 7.4 fC), and the far-pad eye is 3.4 to 31.6 mV larger without it. The analysis below was made on the schematic with estimated loads. In the waveforms at tt, 27 C the pulse current reaches half its height about 100 ps before the crossing and the legs still carry 1.4 and 1.7 mA at the crossing. `top` less `bot` rises from 0.66 to 0.82 V before the bridge turns, so Cp stores about 160 fC of the pulse and returns it to the pads over the following bit, which is the tail that costs the eye. Over the 20% to 80% transition each pad takes about 71 fC (0.18 V on its 400 fF of pad and ESD capacitance), while the main current alone delivers 67 fC in the 22.6 ps that the transition lasts. Cp can therefore give charge over that window only if the bridge moves the pads faster than I alone would, that is a 20% to 80% time under about 61 fC / I (about 20 ps at 2.96 mA) with no pulse current flowing in it. At ss the transition takes 28 to 29 ps. Every variant tried so far gave a negative figure unless the make-before-break overlap discharged Cp or the pulse stretched the transition beyond 100 ps (see Design failures), and only the crossed corner ff_rc_high gave a positive figure with the present design (0.5 and 7.8 fC). A Cp that is charged by the pulse legs while cut off from the bridge and then switched across it was not tried.
- The legs' charge differs by up to 74.5% on the extracted driver (ss, -40 C; 18.9% on the schematic with estimated loads), and the PRBS common mode leaves its rows at both ends (DR61). Both sources still leave their saturation at the turn-on and turn-off of each pulse, and the headroom that remains to each one moves differently with corner and temperature.
- At tt the block draws 11.1 to 11.7 mW with the pulse on (extracted; 9.8 to 10.3 mW on the schematic with estimated loads). A scratch run of the pad transient at tt, 27 C gave 7.8 mW over the PRBS with the pulse off and 10.0 mW with it on, so the pulse costs 2.2 mW. That share was not broken down further between the top leg's charge, the pulse sources' two references (I/40 each), the pulse gates and the late lines. The pulse-off figure is 0.4 mW over the first design's 7.4 mW. The changes that add to it are the proportional tail of 0.2 I, about half of which flows from vdd, and the two inverters added to each driver chain, and they were not measured apart.
- The conduction time is 131 to 270 ps (0.26 to 0.54 UI) on the extracted driver, over 0.3 UI for at least one polarity at every point (121 to 220 ps on the schematic with estimated loads). Widening the starved devices from 12 to 20 um shortened it only from 171 to 157 ps at tt, 27 C (scratch), so the fixed stages of the late lines and the AOI22 gates set most of it.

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

The dummy path of the steered legs drew Ia at all times, so the block took 11.4 mW at 3 mA with the pulse on (tt, 27 C), and Cp gave up -5.5 to 27 fC over a transition while it took a large share of the pulse charge. The legs are now switched on only while a pulse fires (see Pre-charge).

In the first switched cut the AOI22 gates sat on `dp_buf` and `dn_buf`, the same depth as the bridge's gate drivers, and drove the heavier pulse switch gates through a three-high stack with a `pce` foot. `steer_a` crossed mid-supply 1 to 11 ps after the near-pad crossing (tt, 27 C, scratch). Without the foot (`pce` now holds the late lines) the pulse current still reached half its height up to 16 ps after the crossing (`pulse_lead_ps` = -15.8). Two small inverters were then added ahead of the bridge gate drivers, which put the pulse 85 to 125 ps ahead of the crossing.

`steer_b` first took the late lines' third stage (`dp_d3`, `dn_d3`) as the complement of the late copies. That stage leads the late copy by one inverter and rose before the pulse had started at the falling edges of `dp`, so the bottom leg fired at rising edges only. An inverter on each late copy (`dp_lateb`, `dn_lateb`) now gives the complement one stage after it.

The AOI22 pull-ups first had the input that changes at the edge at the supply side for one data polarity and at the output for the other. `steer_b` then started 117 ps after the data crossing at falling edges and 90 ps after it at rising ones, and the bottom leg put 331 and 462 fC into the pads at the two isolated edges (32% apart). The pull-ups are now two pairs each, with the changing input at the output.

Balanced bridge gate drivers (PMOS drivers 20/30 um) left a gap around the crossing in which the main current charged Cp. Cp then gave up -36 to -65 fC from the data crossing to the near-pad crossing, against -24 to +2 fC with the skewed drivers (scratch runs, tt, 27 C), so the skew was kept.

The first switched legs were copies of the main l = 1 mirrors (about 0.4 V of overdrive). Under the main source and above the main sink they kept 0.02 to 0.07 V (top) and 0.006 to 0.04 V (bottom) at their least, so Ia followed the switch and the headroom. The charge of the two legs then differed by 2.3% at tt, 27 C and by 30% at ss, -40 C, and the PRBS common mode reached 0.704 V (ss, -40 C) and 1.018 V (ff, 125 C) in a signoff run of the nine points. The pulse sources now run at l = 0.5 from their own references at about half that overdrive.

The same run had the loop's proportional tail halved (0.13 I to 0.07 I) to save power. With the l = 0.5 legs, scratch runs at ss, -40 C gave a PRBS common mode of 0.784 V with that tail and 0.799 V with a tail of 0.2 I, which was kept. A signoff sweep with legs sized for equal charge at tt, 27 C still gave 0.799 V (ss, -40 C) and 1.006 V (ff, 125 C), so both legs were taken down by 15%.

The bench first saved the device currents of the pulse switches and Cp once, ahead of its loop of runs. Each `reset` drops such saves, so every leg current read zero and the new figures were not printed. The saves now follow each reset.

The charge that Cp gives over the near-pad transition was worked on in a further round of scratch runs at tt, 27 C, checked at ss, -40 C and ff, 125 C. None of the variants kept `driver_pce_gain` and both common-mode rows, so the driver was left as it is. Unless stated otherwise, the figures below are Cp's charge at the two isolated edges from the pad transient. The present driver gives -10.6 and -10.8 fC in the same scratch run.

A shorter pulse left less pulse current in the transition. With the starving devices at 64 um and the starved inverters at 12 um Cp gave +1.2 and +0.7 fC at tt, 27 C, but at ss, -40 C the top leg no longer turned on fully (1.4 mA peak and 85 fC against 4.0 mA and 269 fC from the bottom leg).

Faster, lower-resistance switching made Cp give charge. The bridge PMOS were widened to 156 um and the NMOS to 48 um, the gate drivers were made three times as strong (PMOS gate drivers 90 um down and 48 um up, NMOS gate drivers 48 um up and 24 um down) and the Cp switch three times as wide, `top` was given 99 fF for the larger wells, and the starving devices and starved inverters were set to 24 and 6 um. Cp then gave 14.0 and 14.1 fC at tt, 27 C, 10.4 and 11.4 fC at ss, -40 C and 15.4 and 15.3 fC at ff, 125 C. The charge came with the make-before-break overlap rather than from a faster trade with the pads. The new NMOS switches turned on while the old ones still conducted, so both pads were pulled toward `bot` at the crossing, and the common mode over the PRBS fell to 0.847 V at tt, 27 C and 0.735 V at ss, -40 C. With the NMOS gate drivers back at 16 and 8 um, Cp gave -4.6 and 0.0 fC at tt, 27 C and -2.2 and -1.5 fC at ss, -40 C, and the dip at the isolated edges shrank to 0.868 and 0.797 V. In the bench's own transients at tt, 27 C (scratch) the far-pad eye was 436.3 mV with the pulse, 444.4 mV without it and 496.3 mV with Cp out, so the pulse cost 8.1 mV and Cp cost 60.0 mV. The pulse lead was 141.7 ps, the leg imbalance 2.6% and the power 10.9 mW. With the gate drivers rebalanced to centre the common mode (PMOS gate drivers 120 um down and 32 um up, NMOS gate drivers 24 um each way, starving devices and starved inverters back at 16 and 4 um) the bench gave 4.8 fC at the isolated edges and 4.7 fC in the 1010 section, a pulse that cost 6.1 mV (442.7 against 448.8 mV) and Cp that cost 61.2 mV, a lead of 147.2 ps, an imbalance of 6.5%, 11.0 mW, and a common mode of 0.880 to 0.961 V. At ff, 125 C that common mode reached 1.039 V.

The pulse legs were also switched straight into the pads, so that the pulse current no longer passes `top`, `bot` or Cp. Each leg got a switch to each pad, driven by four NAND and NOR gates from `dp_buf`, `dn_buf` and the late copies, and the legs were cut to 80 and 48 copies because they left triode. With the bridge still held back by two inverters the pulse moved the pads about 100 ps ahead of the bridge. Cp then gave 16.7 fC at the isolated edges and 6.0 fC in the 1010 section, but the 20% to 80% edge took 114 ps and the pulse cost 77.6 mV of far-pad eye. With the bridge driven from `dp_buf` and `dn_buf` the pulse lead fell to 3.6 ps, the edge to 21 ps and the power to 8.99 mW, but Cp again took charge (-8.2 and -6.3 fC), the pulse gained only 0.9 mV, Cp still cost 28.9 mV and the legs differed by 52%.

The driver bench first started its search for the least of Cp's charge at 9 fC, so a design in which every edge gave more than that printed 9 fC and could never meet the row's 10 fC. This was found with the stronger bridge above. The search now starts far above any charge. The nine-point sweep of the unchanged driver with the corrected bench printed the figures of Results.

### Drawing and extraction

The first drawn cut carried every spine at the right edge of the block, so each net that crossed a channel ran a metal3 track from its devices to the edge. Extraction gave 5 to 50 times the estimated wire loads (70 fF on `dp_d2`, 82 to 104 fF on the bridge gates, 134 and 147 fF on the pads). In the pad transient at tt, 27 C the pulse fired at the first edges of the 1010 section and then no more, because the late lines no longer settled within a bit (`steer_b` less `steer_a` stayed below -1.5 V from 62 to 63.5 ns). The bench's measure of the pulse then found nothing and signoff voided every run. Each spine now stands over its own net's terminals and tracks are 0.8 um apart, which brought `dp_d2` to 20 fF and the bridge gates to 21 to 35 fF.

In that cut `padp` carried 94 fF and `padn` 81 fF, because the `padp` switch stood left of the `padn` switch in both bridge rows and its track ran further to the edge. The two nets of each pair now start their tracks at the same place, and the pads carry 97.8 and 98.5 fF.

The first cut reached each source bar with one riser of about six via cuts and a 0.8 um metal1 bar, which allow about 1.7 and 2.2 mA, while the bottom sink carries 2.5 mA and each bridge switch 3 mA. Each wide source bar is now 1.6 um with a riser of 12 cuts at each end.

The layout folded the reference into 5 um fingers and the setting legs into 7.25 and 7.5 um fingers. Through the narrow-width effect |Vod| at 3 mA rose by 6%, to 314.5 mV at tt, 27 C against the schematic's 296.8 mV. A schematic folded the same way gave 314.7 mV, so the layout itself was not at fault. All of them are now 2.5 um fingers (DR59).

With the drawn wire loads the pulse lasted 293 and 341 ps at tt, 27 C in a 1010 bench of txdrv alone into the pads, against 158 ps on the schematic. Removing the wire load of one net pair at a time from the extracted netlist shortened it by 63 to 88 ps for the late copies or for `dp_d2` and `dn_d2`, by 49 to 66 ps for `dp_d3` and `dn_d3` and by 13 ps for the steering lines. Widening the starving devices to 64 um and the last two stages gave 158 and 161 ps at tt, 27 C, but lost every other pulse at ss, -40 C and every pulse at ss, 125 C, because the middle stage's 1 um pull-down could not finish its untimed edge within a bit. With that pull-down at 4 um every pulse fired at tt, ss and ff (DR60).

On the extracted driver the common mode over the PRBS reached 0.742 V at ss, -40 C and 1.007 V at ff, 125 C (driver sweep of the nine points), against 0.805 and 0.995 V on the schematic with estimated loads, and the two legs' charge differed by 15 to 74%. Three changes were each run with the driver bench at those two points (extracted layout, `signoff sim` with the candidate's schematic and GDS):

| Change | Lowest, ss, -40 C | Highest, ff, 125 C | pce gain, ss, -40 C |
|---|---|---|---|
| none | 0.742 V | 1.007 V | 51.5 mV |
| hold-back stages at 2/4 um, from 3/6 | 0.773 V | 1.014 V | 11.2 mV |
| the same, bottom pulse source at 96 copies, from 102 | 0.784 V | 1.028 V | 10.7 mV |
| hold-back stages at 1.5/3 um, bottom source at 92 copies | 0.796 V | 1.053 V | -14.4 mV |

Each change that raised the low end raised the high end as well and cost most of the pulse's eye gain, so none was kept, and both PRBS rows are listed as pending (DR61).

## What was run

The driver bench ran through signoff at tt, ss and ff, each at -40, 27 and 125 C, on the final netlist, with three ngspice processes (`signoff sim signoff/alavek.toml driver --corner tt,ss,ff -j 3`). It ran again on the same netlist after the correction to Cp's charge search and printed the same figures. The twelve runs (the nine points and the three corners at their own temperature) took 8.7 min of wall time and 25 min of CPU time (9.3 and 25.8 min in the second sweep), about 2.1 CPU minutes a run, so a corner with its three temperatures side by side takes about 3 min. The five transients (three into the long route, two into the pads) and the loop runs share one ngspice session. Two earlier signoff sweeps of the nine points gave the figures quoted under Design failures: one of the first switched legs at l = 1, and one of the l = 0.5 legs sized for equal charge at tt, 27 C, before both were taken down by 15%.

The crossed corners and the lane ran once on the final netlist (see above).

A copy of the driver bench that read the pulse-leg and Cp currents both from the replicas and from the devices in the block ran on the schematic at tt, 27 C, ff, -40 C and ss, 125 C (`signoff sim` with `--corner` and `--at temp`, one run each). The replicas' currents differed from the devices' by under 2e-17 A over the whole pad run, and at tt, 27 C the bench with replicas alone gave `cp_charge_fc`, `pulse_lead_ps` and `pulse_imbalance_pct` within 0.003% of the bench before the change (-12.062 and -6.256 fC, 102.04 ps, 6.126%).

Scratch runs in plain ngspice, with the corner headers and cells that signoff wrote and with one thread, ran the bench's transients alone (about 2 min each) or the pad run to 63.5 ns with its waveforms written out. They sized the pulse gates, the gate drivers, the delay lines, the legs and the proportional tail at tt, 27 C, and the legs and the tail also at ss, -40 C and ff, 125 C. The last round of them, on the bridge switches, gate drivers, pulse length and pulse legs switched into the pads, ran the pad transient to 25 or 63.5 ns (about 10 and 30 s) at tt, 27 C, ss, -40 C and ff, 125 C, and the bench's four transients at tt, 27 C for seven of the variants. They gave the scratch figures quoted under Design failures and Open problems, and they are not signoff runs.

The extracted driver ran in the driver sweep (`signoff sim signoff/alavek.toml driver --corner tt,ss,ff -j 5`, 28 minutes of wall time for the twelve runs beside a lane run), in the lane bench at ss and in the CI run. The retiming of the delay lines and the common-mode attempts ran in scratch benches of txdrv alone: a 1010 pattern of 8 to 30 ns into the pads and rxterm, at one corner and temperature a run, on the extracted netlist of a copy of the schematic and layout script (about 3 s a run), and the attempts' driver bench at ss, -40 C and ff, 125 C through `signoff sim` on such a copy. They are not signoff runs of the final netlist.

The 0.6 mA setting, the off state, the power with the pulse off (other than the scratch run quoted above), the loop margin at 0.6 mA and the common mode after a change of `isel`, `en` or `pce` were not run on this netlist. No mismatch samples were run, so the offset of the loop amplifier and the mismatch of the two pulse legs and their references are not known. The txser bench was not run again, although `dp` and `dn` now carry 132 to 145 fF on the extracted driver, near the 150 fF that txser is sized for.
