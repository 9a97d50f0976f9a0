# txdrv, the pre-charge driver

## Design

txdrv is a current-steering switch bridge. A PMOS source from vdd feeds node `top`, and a set of NMOS sinks takes node `bot` to vss. PMOS switches join `top` to `padp` and `padn`, and NMOS switches join `padp` and `padn` to `bot`. `dp` = 1 drives `padp` high. The tail current I flows through the receiver's 100 ohm termination, and |Vod| = I R.

The bias chain starts at the 50 uA pushed into `ibias`, which the block sinks into a diode-connected NMOS (2 uA/um at l = 1). Three gate-switched NMOS legs copy it into the top reference at I/40 (74, 29 or 15 uA). The top source is 42 copies of that reference at l = 1. The extra 5% over 40 makes up the mirror's loss at the 0.5 V the source sees in operation, and it centres the current on 2.96 and 1.16 mA at all three corners. A PMOS copy of I/40 feeds the bottom reference, from which the fixed bottom sink takes 0.85 I.

| isel1 isel0 | I | Ia (each pulse leg) |
|---|---|---|
| 00 | off, pads high-impedance | off |
| 01 | 0.6 mA | about 0.27 mA |
| 10 | 1.16 mA | about 0.52 mA |
| 11 | 2.96 mA | about 1.3 mA |

`en` = 0 has the same effect as 00: every reference line is pulled to its rail, the trim gate is grounded and the loop amplifier loses its tail. The vdd/2 divider and the reference diode stay on, and the two 20 kohm sense resistors stay across the pads.

### Bridge and switch drivers

The bridge PMOS are 104 um at l = 0.15 in a well tied to `top`, which removes about 0.5 V of back bias from their threshold. The bridge NMOS are 32 um nfet_01v8_lvt. Their gates no longer hang on `dp` and `dn`. Each switch has its own two-stage driver, and the first stage of each side is a 7/14 um inverter fed from the opposite input (`dn` for the `padp` switches), so `dp` and `dn` see only that inverter, the delay lines and the pulse gates.

The second stages are skewed so that the switches make before they break. The PMOS gate drivers pull down with 30 um and up with 16 um, and the NMOS gate drivers pull up with 16 um and down with 8 um. Each switch therefore turns on faster than its partner turns off, and both PMOS and both NMOS conduct for 10 to 40 ps at each change-over. `top` and `bot` never float, so the sources cannot charge `top` up or pull `bot` down between the two states.

### Pre-charge

A 1 pF cap_mim_m3_1 (Cp) sits between `top` and `bot` through a 20 ohm NMOS switch, so at each data edge it is reconnected in reverse across the pads, as described in "Design of high speed LVDS transceiver ICs", section 2.1. At each edge of `dp` an extra source Ia of about 0.45 I is switched into `top` and a sink of similar charge out of `bot`. Both pulse legs are copies of their references at l = 0.5, which halves the drain area that each switch dumps into `top` or `bot` at the start of a pulse. The bottom leg (115 um) is sized so that its charge a pulse, drain dump included, matches that of the top leg (210 um) at ss, -40 C.

The pulse comes from a delayed XOR of `dp`. `dp` and `dn` each drive a two-inverter delay line of about 60 ps. An AOI22 gate pulls `pulse_p` low while a new high input and the late copy of the other input are both high, and `pulse_p` drives the 48 um top pulse switch directly. A smaller copy of that gate, followed by an inverter, drives the 16 um bottom pulse switch from `pulse_n` about 25 ps later. The top pulse starts about 30 ps after the crossing of `dp` and `dn`, while the pads are still moving, so the extra current acts on the edge itself and on the first part of the new bit. `pce` = 0 opens the feet of both pulse gates, holds `pulse_p` high and `pulse_n` low, and opens the Cp switch.

### Common-mode loop

The pads are sensed through 2 x 20 kohm res_high_po onto node `sense` and compared with vdd/2 from a 2 x 200 kohm res_xhigh_po divider, held by 0.9 pF of NMOS gate capacitance. The loop has two paths into `bot`:

- A proportional path, a pair of 40 um short-channel NMOS with a tail of about 0.13 I from the bottom reference, whose sense side sinks from `bot`. The short devices keep the pole at `sense` near 400 MHz.
- An integral path, a five-transistor amplifier with a tail of about 0.25 uA into 7 pF on `vctl`, which drives the trim sink (about 0.12 I at 0.8 V).

The integral path removes every static error, so the settled common mode sits within 10 mV of vdd/2 (0.855 V at ss, 0.945 V at ff). It is slow (about 36 mV/us on `vctl`), so the common mode needs an estimated 20 us to settle after `en` rises. The proportional path, twice as strong as in the first cut, holds the common mode against the charge that the pulse legs leave on the pads at each edge.

### Sizes and loads

At 3 mA without the pulse the PMOS switches drop 74 ohm at every corner and the NMOS roughly 30 to 60 ohm. Both stay under the 84 ohm that the headroom budget allows with Ia = 0.5 I.

Every internal net carries an estimated 2 fF of wire load, which is to be removed once the block is drawn and extracted. The driver bench probes the internal nets `top`, `bot`, `pulse_n`, `pulse_p` and `sense`, so these must be labelled in the layout.

## Ports

| Port | Direction | Function | Load or drive |
|---|---|---|---|
| dp, dn | in | complementary full-swing data from txser (dp = 1 drives padp high) | 97 to 108 fF each, charge over a transition including the Miller charge of the first gates |
| isel1, isel0 | in | current setting, static | about 17 fF (isel1) and 13 fF (isel0) of minimum logic, estimated |
| pce | in | 1 enables the edge pulse and Cp | about 4 fF, estimated |
| en | in | 1 enables the driver | about 17 fF, estimated |
| ibias | in | 50 uA reference, sunk into a diode-connected NMOS at about 0.7 V | |
| padp, padn | out | to the pads | designed for 100 ohm differential with 2 x 200 fF per pad, and common-mode loads of 2.8 to 10 pF |
| vdd, vss | supply | | |

The pulse starts when the rising one of `dp` and `dn` switches and ends when the late copy of the falling one follows, so skew between `dp` and `dn` adds directly to the pulse width or takes from it. The bridge drivers also take each switch from the opposite input, so txser must keep the pair complementary at every edge.

## Results

All figures come from the schematic with junction areas and estimated wire loads, in the driver bench (`benches/driver.sp`), run with `signoff sim signoff/alavek.toml driver --corner C -j 3` at each corner, which also ran -40, 27 and 125 C. The bench drives the block from a real txser and loads it with both pads (2 x 200 fF each) and rxterm. A second txser and txdrv at 3 mA drive the long route into its own rxterm, and the far-pad eye is the best of 100 sampling phases over bits 2 to 61 of the PRBS7 section (60 bits). Two values in a cell are the two polarities, the two pulse drivers (bottom, then top), or for the phase margin the 3 and 1.2 mA settings.

| Figure | Corner | -40 C | 27 C | 125 C | Bench | Source |
|---|---|---|---|---|---|---|
| vod_3ma_mv | tt | 286 | 297 | 314 | driver | schematic |
| vod_3ma_mv | ss | 315 | 328 | 349 | driver | schematic |
| vod_3ma_mv | ff | 251 | 260 | 275 | driver | schematic |
| vod_1p2ma_mv | tt | 114 | 119 | 126 | driver | schematic |
| vod_1p2ma_mv | ss | 127 | 132 | 141 | driver | schematic |
| vod_1p2ma_mv | ff | 100 | 104 | 110 | driver | schematic |
| vcm_3ma_v | tt | 0.901 to 0.902 | 0.900 to 0.901 | 0.899 | driver | schematic |
| vcm_3ma_v | ss | 0.857 | 0.856 | 0.855 | driver | schematic |
| vcm_3ma_v | ff | 0.945 to 0.946 | 0.944 to 0.945 | 0.943 to 0.944 | driver | schematic |
| vcm_1p2ma_v | tt | 0.901 to 0.902 | 0.900 to 0.901 | 0.897 to 0.900 | driver | schematic |
| vcm_1p2ma_v | ss | 0.857 to 0.858 | 0.856 to 0.857 | 0.854 to 0.856 | driver | schematic |
| vcm_1p2ma_v | ff | 0.945 to 0.946 | 0.943 to 0.946 | 0.941 to 0.944 | driver | schematic |
| vcm_prbs_min_v | tt | 0.884 | 0.899 | 0.897 | driver | schematic |
| vcm_prbs_min_v | ss | 0.819 | 0.851 | 0.852 | driver | schematic |
| vcm_prbs_min_v | ff | 0.929 | 0.944 | 0.941 | driver | schematic |
| vcm_prbs_max_v | tt | 0.931 | 0.944 | 0.986 | driver | schematic |
| vcm_prbs_max_v | ss | 0.867 | 0.872 | 0.925 | driver | schematic |
| vcm_prbs_max_v | ff | 0.988 | 1.006 | 1.042 | driver | schematic |
| edge_pce_on_ps | tt | 25.5, 26.1 | 26.2, 26.7 | 29.2, 30.3 | driver | schematic |
| edge_pce_on_ps | ss | 33.1, 33.6 | 32.3, 33.2 | 34.4, 35.8 | driver | schematic |
| edge_pce_on_ps | ff | 19.9, 19.5 | 21.2, 21.8 | 24.4, 25.9 | driver | schematic |
| edge_pce_off_ps | tt | 29.0, 29.3 | 30.0, 30.2 | 32.6, 33.1 | driver | schematic |
| edge_pce_off_ps | ss | 36.8, 37.6 | 35.1, 35.5 | 37.2, 37.0 | driver | schematic |
| edge_pce_off_ps | ff | 24.7, 24.9 | 25.8, 26.1 | 29.3, 30.6 | driver | schematic |
| far_eye_pce_on_mv | tt | 457.2 | 462.2 | 474.6 | driver | schematic |
| far_eye_pce_on_mv | ss | 499.3 | 503.8 | 510.6 | driver | schematic |
| far_eye_pce_on_mv | ff | 408.9 | 416.6 | 429.6 | driver | schematic |
| far_eye_pce_off_mv | tt | 454.5 | 461.4 | 474.8 | driver | schematic |
| far_eye_pce_off_mv | ss | 485.8 | 495.5 | 512.3 | driver | schematic |
| far_eye_pce_off_mv | ff | 414.2 | 419.4 | 429.8 | driver | schematic |
| pulse_ps | tt | 127, 154 | 118, 139 | 108, 120 | driver | schematic |
| pulse_ps | ss | 173, 210 | 155, 184 | 134, 148 | driver | schematic |
| pulse_ps | ff | 94, 117 | 90, 110 | 89, 99 | driver | schematic |
| headroom_top_v | tt | 0.408 | 0.444 | 0.466 | driver | schematic |
| headroom_top_v | ss | 0.305 | 0.358 | 0.399 | driver | schematic |
| headroom_top_v | ff | 0.505 | 0.523 | 0.529 | driver | schematic |
| headroom_bot_v | tt | 0.558 | 0.520 | 0.458 | driver | schematic |
| headroom_bot_v | ss | 0.474 | 0.435 | 0.377 | driver | schematic |
| headroom_bot_v | ff | 0.633 | 0.596 | 0.536 | driver | schematic |
| power_3ma_mw | tt | 8.3 | 8.4 | 8.6 | driver | schematic |
| power_3ma_mw | ss | 7.6 | 7.7 | 7.8 | driver | schematic |
| power_3ma_mw | ff | 9.0 | 9.1 | 9.3 | driver | schematic |
| cin_dp_ff | tt | 98 | 101 | 105 | driver | schematic |
| cin_dp_ff | ss | 97 | 100 | 104 | driver | schematic |
| cin_dp_ff | ff | 101 | 104 | 108 | driver | schematic |
| cin_dn_ff | tt | 98 | 101 | 105 | driver | schematic |
| cin_dn_ff | ss | 97 | 100 | 104 | driver | schematic |
| cin_dn_ff | ff | 101 | 103 | 108 | driver | schematic |
| pm_2p8_deg | tt | 120, 117 | 123, 117 | 127, 117 | driver | schematic |
| pm_2p8_deg | ss | 117, 115 | 122, 115 | 130, 116 | driver | schematic |
| pm_2p8_deg | ff | 121, 119 | 123, 118 | 127, 119 | driver | schematic |
| pm_10_deg | tt | 110, 105 | 112, 105 | 117, 107 | driver | schematic |
| pm_10_deg | ss | 110, 103 | 113, 104 | 121, 106 | driver | schematic |
| pm_10_deg | ff | 109, 106 | 112, 107 | 117, 109 | driver | schematic |

The settled |Vod| and common mode meet the specification's rows at all nine points, with at least 21 mV of margin at 3 mA (ff, -40 C) and 9 mV at 1.2 mA (ss, 125 C). The phase margin is at least 103 degrees, and the sources keep at least 0.30 V (top, ss, -40 C) and 0.37 V (bottom, ss, 125 C) during the pulse, against the 0.25 V of the headroom budget.

The phase margin is that of the loop broken at the amplifier inputs. The bench injects a common-mode voltage in series with both pads and takes the driver's port admittance twice, once as it is and once with `sense` held at ac ground. The second is corrected for the current of the sense resistors, and the loop gain is the difference of the two over the load's admittance plus the passive one. Near crossover the loop is dominated by the proportional path against the driver's own output resistance, which leaves little phase lag.

The 20-80% edge is faster with `pce` = 1 than with `pce` = 0 at every point, by 1.1 ps (ss, 125 C) to 4.8 ps (ff, -40 C) between the slower polarity with the pulse and the faster one without it.

## Open problems

Two of the design's own checks still fail on this netlist, and three figures lie outside the driver budget:

- The common mode over the PRBS rises above 1.00 V at ff, 27 C (1.006 V) and ff, 125 C (1.042 V). Under continuous 1010, the clock lane's pattern, it stays between 1.016 and 1.065 V from 20 to 200 ns at ff, 125 C, and is 1.028 V over the last 20 ns.
- The far-pad eye with `pce` = 1 is below the eye with `pce` = 0 at tt, 125 C (0.2 mV), ss, 125 C (1.7 mV), and at ff at every temperature (5.3, 2.8 and 0.2 mV).
- The pulse is 89 to 210 ps wide, so it is longer than 0.3 UI at ss and at tt, -40 C. At 3 mA the block draws 7.6 to 9.3 mW against 7 mW, and Ia is about 0.45 I by sizing, below the budget's 0.5 I to I.

The pulse legs balance only near ss, -40 C, where the top source has the least headroom (0.30 V) and the pulses are 175 to 210 ps long, and there the bottom leg delivers more charge. At ff and at 125 C the pulses are short and the top leg delivers more, probably because the charge that `top_pulse` collects at vdd between pulses and dumps into `top` at each pulse start does not shrink with the pulse. Doubling the proportional path removed only 23 of the 98 mV at ff, 125 C, so the peak is mostly the immediate step that each pulse's imbalance makes on the 2.8 pF common-mode load. Pulse-on runs of single points showed these sensitivities:

| Change to the netlist | vcm_prbs_max_v, ff, 125 C | vcm_prbs_min_v, ss, -40 C | far_eye_pce_on_mv, ff, 125 C |
|---|---|---|---|
| none | 1.042 | 0.819 | 429.6 |
| bottom pulse leg 28 x 5 um | 1.019 | not run | 431.2 |
| bottom pulse leg at l = 1, 46 x 5 um | 0.966 | 0.559 | 442.0 |
| 150 fF cap_mim_m3_1 on `bot_pulse` | 0.997 | 0.741 | 433.1 |
| 300 fF cap_mim_m3_1 on `bot_pulse` | 0.969 | not run | 435.8 |
| proportional pair and tail doubled, fixed sink 99 x 5 um | 1.019 | 0.823 | 429.8 |
| proportional tail alone doubled, fixed sink 99 x 5 um | 1.020 | not run | 430.0 |
| proportional path doubled, top pulse leg 34 x 5 um | 1.003 | 0.810 | 427.5 |
| proportional path doubled, top pulse leg 30 x 5 um | 0.993 | not run | 426.2 |

Every uniform resizing moves both ends of the range the same way, and ss, -40 C is about 1.7 times as sensitive as ff, 125 C, so none of these was taken. The eye benefit of the pulse follows its width: 13 mV at ss, -40 C with 210 ps pulses, none or negative at ff with 90 to 117 ps. Both problems point at the unstarved delay line, whose width spreads 2.4 to 1 over corners and temperature, and at the top leg's drain dump. A pulse width held by the reference and a top leg that keeps `top_pulse` near `top` between pulses are the likely fixes.

## Design failures

The first pulse generator used static complex-gate XORs and a NAND with `pce` as the last stage. Its pulse width was set mostly by the slow, unequal rise and fall of those gates, so the top and bottom widths drifted apart with the P to N strength ratio. After the delay line was starved from `ibias`, the widths still spread from 75 to 166 ps over corners and temperature, because one driver's pulse grew when PMOS were weak (ss, -40 C) and the other's when NMOS were weak (ss, 125 C). The fix took `pulse_p` from `xor_hi` and `pulse_n` from `xor_lo` through three inverters each. Every pulse edge then passed one rise and one fall of each device type, and the widths stayed within 80 to 138 ps at all nine points.

In the first cut the pre-charge slowed the pad edge (52 to 59 ps with `pce` = 1 against 41 to 46 ps with `pce` = 0 at tt). The bridge switches were driven straight from `dp` and `dn`, so near their crossing all four switches were off. Cp held `top` and `bot` together through that gap, so they moved less and the new switches turned on later, and the pulse came about 100 ps after the crossing, too late to help. The fix gives each switch a skewed local driver, so the switches make before they break and `top` and `bot` never float, and lets the pulse gate drive the pulse switches directly, so the extra current starts about 30 ps after the crossing. The edge with `pce` = 1 is now faster than with `pce` = 0 at every point (25.5 to 30.3 ps against 29.0 to 33.1 ps at tt).

Under continuous 1010 data at 3 mA the first cut's common mode fell from 0.900 to 0.762 V within 40 ns. The bottom pulse leg removed more charge a pulse than the top one delivered, the proportional path (a tail of 0.06 I) could not hold the difference, and the integral path needs about 1 us. The fix sizes both pulse legs at l = 0.5 for about equal charge a pulse at ss, -40 C, where the bottom leg is strongest, and doubles the proportional tail with short input devices. The lowest common mode over the PRBS is now 0.819 V (ss, -40 C), but the balance does not hold at ff and at 125 C, where the common mode now rises (see Open problems).

The first cut loaded `dp` and `dn` with 160 to 180 fF against the 150 fF that txser is sized for, because the 104 um PMOS and 32 um NMOS bridge gates, with their Miller charge, sat directly on those nets. With the local switch drivers `dp` and `dn` see only small gates, and the charge over a transition is 97 to 108 fF.

## What was run

The driver bench ran through signoff at tt, ss and ff, each at -40, 27 and 125 C with three ngspice processes, on the final netlist. A corner took 8.7 min (tt), 8.2 min (ss) and 7.9 min (ff) of wall time, set by its slowest temperature. With a 5 ps step limit a temperature took 13 to 16 min, so the three transient runs of the bench now limit the step to 10 ps (20 ps for the 1.2 mA run, which takes only settled levels), and linearize and the eye still use a 5 ps grid. On a 17 ns run at ss the 10 ps limit moved the 20-80% edge from 32.2 to 32.9 ps and left |Vod| unchanged. The long-route section keeps its 60 measured bits. The first tt run printed no eye figures, because the eye's check for a complete transient read a vector that is missing from the new plot that linearize makes, and it was run again after the eye section was made conditional as a whole. At ss, 27 C the ac operating points needed true gmin stepping.

The sensitivities in the table above come from twelve pulse-on runs of the same deck at single points (ff, 125 C and ss, -40 C), with the 3 mA transient and its figures only. The 0.6 mA setting, the off state, the loop margin at 0.6 mA and the common mode after a change of `isel` or `en` were not run on this netlist. No mismatch samples were run, so the amplifier's offset, which moves the common mode directly, is not known. No layout exists, so every figure is schematic. Three scratch runs of the same deck sent continuous 1010 at 3 mA with the pulse on for 200 ns, at tt, 27 C, ss, -40 C and ff, 125 C. The common mode from 20 to 200 ns stayed within 0.937 to 0.958 V, 0.818 to 0.865 V and 1.016 to 1.065 V, so only the hot fast point leaves the window. Whether the integral path brings it back within a few microseconds was not run. The lane bench ran with this block at tt, ss and ff (see `lane.md`).
