# txdrv, the pre-charge driver

## Design

txdrv is a current-steering switch bridge. A PMOS source from vdd feeds node `top`, and a set of NMOS sinks takes node `bot` to vss. PMOS switches join `top` to `padp` (gate `dn`) and to `padn` (gate `dp`), and NMOS switches join `padp` (gate `dn`) and `padn` (gate `dp`) to `bot`, so `dp` = 1 drives `padp` high. The tail current I flows through the receiver's 100 ohm termination, and |Vod| = I R.

The bias chain starts at the 50 uA pushed into `ibias`, which the block sinks into a diode-connected NMOS (2 uA/um at l = 1). Three gate-switched NMOS legs copy it into the top reference at I/40 (74, 29 or 15 uA). The top source is 42 copies of that reference at l = 1. The extra 5% over 40 makes up the mirror's loss at the 0.5 V the source sees in operation, and it centres the current on 2.96 and 1.16 mA at all three corners (2.97 to 2.99 mA at 3 mA). A PMOS copy of I/40 feeds the bottom reference, from which the fixed bottom sink takes 0.85 I.

| isel1 isel0 | I | Ia (each pulse source) |
|---|---|---|
| 00 | off, pads high-impedance | off |
| 01 | 0.6 mA | 0.3 mA |
| 10 | 1.16 mA | 0.58 mA |
| 11 | 2.96 mA | 1.48 mA |

`en` = 0 has the same effect as 00: every reference line is pulled to its rail, the trim gate is grounded and the loop amplifier, proportional pair and delay-line bias lose their tails. The vdd/2 divider and the reference diode stay on, and the two 20 kohm sense resistors stay across the pads.

### Common-mode loop

The pads are sensed through 2 x 20 kohm res_high_po onto node `sense` and compared with vdd/2 from a 2 x 200 kohm res_xhigh_po divider. The loop has two paths into `bot`:

- A proportional path, an NMOS pair with a tail of about 0.06 I from the bottom reference, whose sense side sinks from `bot` (about 0.03 I at balance).
- An integral path, a five-transistor amplifier with a tail of about 0.25 uA into 7 pF on `vctl`, which drives the trim sink (about 0.12 I at 0.8 V).

The integral path removes every static error, including the mismatch between the PMOS source and the NMOS sinks, so the settled common mode sits within 10 mV of vdd/2. Because the integrator is slow (about 38 mV/us on `vctl`), the common mode needs an estimated 20 us to settle after `en` rises and a few microseconds after `isel` changes.

### Pre-charge

A 1 pF cap_mim_m3_1 (Cp) sits between `top` and `bot` through a 20 ohm NMOS switch, so at each data edge it is reconnected in reverse across the pads, as described in "Design of high speed LVDS transceiver ICs", section 2.1. At each edge of `dp` a pulse switches an extra source Ia = 0.5 I into `top` and an equal sink out of `bot`. Each pulse leg is a copy of its reference at l = 1 behind a short-channel switch. `pce` = 0 pulls the gates of the two pulse sources to their rails and opens the Cp switch.

The pulse comes from a delayed XOR of `dp`. Each of `dp` and `dn` drives a two-stage delay line whose first stage is starved to about 75 uA from `ibias`, so its delay follows the reference rather than the corner. Pass gates controlled by the late copies form the XOR: `xor_hi` follows whichever of `dp` and `dn` is rising until the late copies catch up, and `xor_lo` follows the falling one. Three inverters take `xor_hi` to `pulse_p` (the top switch, low during the pulse) and `xor_lo` to `pulse_n` (the bottom switch, high during the pulse). With three stages every pulse edge passes one rise and one fall of each device type, which keeps the top and bottom pulse widths together across corners.

The pulse starts roughly 100 ps after the crossing of `dp` and `dn` at tt, after the pads have finished their edge into the driver bench's load. It therefore acts as a boost in the first bit after each transition, not as an edge accelerator. At tt the differential swing 250 ps after an isolated transition is 131% of the settled |Vod| with `pce` = 1 and 118% with `pce` = 0, and 500 ps after it is 111% and 101%.

### Sizes and loads

The bridge PMOS are 104 um at l = 0.15 in a well tied to `top`, which removes about 0.5 V of back bias from their threshold. The bridge NMOS are 32 um nfet_01v8_lvt, chosen so that they turn on near the crossing of `dp` and `dn`. These are the largest switches that keep the load on `dp` and `dn` near the 150 fF the pre-driver is sized for. At 3 mA without the pulse the PMOS drop 74 ohm at every corner and the NMOS roughly 30 to 60 ohm, under the 84 ohm that the headroom budget allows with Ia = 0.5 I, and in the driver bench the sources keep at least 0.27 V during the pulse.

Every internal net carries an estimated 2 fF of wire load, which is to be removed once the block is drawn and extracted. The driver bench probes the internal nets `top`, `bot`, `pulse_n`, `pulse_p` and `sense`, so these must be labelled in the layout.

## Ports

| Port | Direction | Function | Load or drive |
|---|---|---|---|
| dp, dn | in | complementary full-swing data from txser (dp = 1 drives padp high) | 159 to 180 fF each, charge over a transition including the switches' Miller charge |
| isel1, isel0 | in | current setting, static | about 17 fF (isel1) and 13 fF (isel0) of minimum logic, estimated |
| pce | in | 1 enables the edge pulse and Cp | about 4 fF, estimated |
| en | in | 1 enables the driver | about 17 fF, estimated |
| ibias | in | 50 uA reference, sunk into a diode-connected NMOS at about 0.7 V | |
| padp, padn | out | to the pads | designed for 100 ohm differential with 2 x 200 fF per pad, and common-mode loads of 2.8 to 10 pF |
| vdd, vss | supply | | |

## Results

All figures come from the schematic with junction areas and estimated wire loads, in the driver bench (`benches/driver.sp`), run with `signoff sim signoff/alavek.toml driver --corner C` at each corner, which also ran -40, 27 and 125 C. Two values in a cell are the two polarities, the two pulse drivers, or for the phase margin the 3 and 1.2 mA settings.

| Figure | Corner | -40 C | 27 C | 125 C | Bench | Source |
|---|---|---|---|---|---|---|
| vod_3ma_mv | tt | 286 | 297 | 314 | driver | schematic |
| vod_3ma_mv | ss | 315 | 328 | 349 | driver | schematic |
| vod_3ma_mv | ff | 251 | 260 | 274 | driver | schematic |
| vod_1p2ma_mv | tt | 114 | 119 | 126 | driver | schematic |
| vod_1p2ma_mv | ss | 127 | 132 | 141 | driver | schematic |
| vod_1p2ma_mv | ff | 100 | 104 | 109 | driver | schematic |
| vcm_3ma_v | tt | 0.896 to 0.901 | 0.897 to 0.900 | 0.897 to 0.899 | driver | schematic |
| vcm_3ma_v | ss | 0.850 to 0.857 | 0.851 to 0.856 | 0.852 to 0.855 | driver | schematic |
| vcm_3ma_v | ff | 0.942 to 0.945 | 0.942 to 0.944 | 0.941 to 0.943 | driver | schematic |
| vcm_1p2ma_v | tt | 0.895 to 0.901 | 0.897 to 0.900 | 0.897 to 0.899 | driver | schematic |
| vcm_1p2ma_v | ss | 0.847 to 0.857 | 0.850 to 0.856 | 0.854 | driver | schematic |
| vcm_1p2ma_v | ff | 0.941 to 0.945 | 0.942 to 0.944 | 0.941 to 0.943 | driver | schematic |
| pulse_ps | tt | 95, 105 | 98, 104 | 97, 105 | driver | schematic |
| pulse_ps | ss | 122, 138 | 126, 134 | 124, 131 | driver | schematic |
| pulse_ps | ff | 80, 86 | 81, 86 | 82, 89 | driver | schematic |
| headroom_top_v | tt, ss, ff | 0.42, 0.32, 0.52 | 0.45, 0.35, 0.53 | 0.45, 0.36, 0.53 | driver | schematic |
| headroom_bot_v | tt, ss, ff | 0.36, 0.27, 0.45 | 0.41, 0.33, 0.49 | 0.41, 0.34, 0.49 | driver | schematic |
| power_3ma_mw | tt, ss, ff | 7.8, 7.0, 8.6 | 8.0, 7.2, 8.7 | 8.1, 7.4, 8.9 | driver | schematic |
| pm_2p8_deg | tt | 122, 116 | 126, 116 | 136, 117 | driver | schematic |
| pm_2p8_deg | ss | 120, 113 | 128, 115 | 149, 117 | driver | schematic |
| pm_2p8_deg | ff | 123, 117 | 125, 116 | 131, 117 | driver | schematic |
| pm_10_deg | tt | 112, 103 | 117, 104 | 127, 106 | driver | schematic |
| pm_10_deg | ss | 112, 101 | 121, 103 | 142, 107 | driver | schematic |
| pm_10_deg | ff | 111, 103 | 115, 104 | 121, 106 | driver | schematic |
| edge_pce_on_ps | tt, ss, ff | 59, 77, 44 | 56, 72, 44 | 52, 65, 44 | driver | schematic |
| edge_pce_off_ps | tt, ss, ff | 46, 60, 34 | 44, 57, 34 | 41, 52, 33 | driver | schematic |
| cin_dp_ff | tt, ss, ff | 161, 159, 164 | 166, 164, 170 | 176, 173, 180 | driver | schematic |

The settled |Vod| and common mode meet the specification's rows at all nine points, with at least 21 mV of margin at 3 mA (ff, -40 C) and 9 mV at 1.2 mA (ss, 125 C).

The phase margin is that of the loop broken at the amplifier inputs. The bench injects a common-mode voltage in series with both pads and takes the driver's port admittance twice, once as it is and once with `sense` held at ac ground. The second is corrected for the current of the sense resistors, so that they load the pads as in the closed loop, and the loop gain is the difference of the two over the load's admittance plus the passive one. Margins above 90 degrees are real: near crossover the loop is dominated by the proportional path against the driver's own output resistance, which leaves little phase lag.

The 20-80% edge is slower with `pce` = 1 than with `pce` = 0 at every point. The edge is set by the interval near the crossing of `dp` and `dn` in which all four bridge switches are off. In that interval the sources lift `top` and pull down `bot`, which gives the new switches more drive once they turn on. Cp holds `top` and `bot` together, so they move less and the new switches turn on later. The pulse arrives after the edge and does not change the 20-80% time.

Under continuous 1010 data at 3 mA (tt, scratch run of the same deck) the common mode moves from 0.900 V to 0.762 V within 40 ns, because the bottom pulse leg removes more charge than the top one delivers. The proportional path cannot hold this, and the integral path needs an estimated 1 us to trim it out.

## Design failures

The first pulse generator used static complex-gate XORs and a NAND with `pce` as the last stage. Its pulse width was set mostly by the slow, unequal rise and fall of those gates, so the top and bottom widths drifted apart with the P to N strength ratio. After the delay line was starved from `ibias`, the widths still spread from 75 to 166 ps over corners and temperature, because one driver's pulse grew when PMOS were weak (ss, -40 C) and the other's when NMOS were weak (ss, 125 C). The fix takes `pulse_p` from `xor_hi` and `pulse_n` from `xor_lo` through three inverters each. Every pulse edge then passes one rise and one fall of each device type, and the widths stay within 80 to 138 ps at all nine points.

## What was run

The driver bench ran at tt, ss and ff, each at -40, 27 and 125 C, on the final netlist. The 0.6 mA setting (61 mV at tt), the off state (pads undriven, 70 uA from the driver's supply including `ibias`) and the common mode under continuous toggling ran only as scratch runs at tt, and the first two of these ran on an earlier revision with the same top source and reference legs. No mismatch samples were run, so the amplifier's offset, which moves the common mode directly, is not known. No layout exists, so every figure is schematic. The loop margin was not run at 0.6 mA.
