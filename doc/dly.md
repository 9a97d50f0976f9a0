# dly

dly delays a lane's copy of the spine clock by a 5-bit code and drives the lane's clk and clkb. A small input stage takes ckin, a line of 16 loaded inverters (0.5/1.2 um) sets the delay, a duty correction stage and a phase split follow, and two output drivers make clk and clkb. Two integrating loops hold the high time of clk and of clkb each at half the period, whatever duty cycle arrives on the spine. clk is in phase with ckin, and the delay rises with the code.

Each line stage drives switched NMOS gate capacitors. A load unit is a 0.42 x 0.8 um NMOS whose gate is the stage output and whose source and drain are tied together. When its bit is 1, a 0.42 um NMOS switch holds the channel at vss, so the gate capacitance loads the stage above threshold. When its bit is 0, a 0.42 um PMOS holds the channel at vdd, so no channel can form and only the overlap and depletion capacitance is left. The stages work in pairs. Both stages of a pair carry the same units, and one unit on both stages of a pair is one LSB.

Every bit's load is spread along the whole line rather than placed on its own stages.

| Bit | Units on each pair (pairs 1 to 8) |
|---|---|
| code4 | 2 2 2 2 2 2 2 2 |
| code3 | 1 1 1 1 1 1 1 1 |
| code2 | 0 1 0 1 0 1 0 1 |
| code1 | 0 0 1 0 0 0 1 0 |
| code0 | 0 0 0 0 1 0 0 0 |

An edge that is already in the line when the code changes sees the new code only on the stages ahead of it. With this placement, for every one-step code change and every position in the line, the load still ahead of the edge changes by at most one LSB. With bit 4 on the first stages and the smaller bits behind it, the change from 15 to 16 can move such an edge by 14 LSB. Skew between the code bits only lets an edge see an intermediate code for the length of the skew, so it moves the edge by a fraction of the skew.

The line is split into two halves of four pairs. A stage driven by a sharp edge and a stage driven by a slow, loaded node distort the pulse width differently, so each half adds a code-dependent duty error at its entry. A three-stage restore between the halves makes the second half carry the inverted clock, and its entry error then cancels the first half's. The end restore repeats the middle restore, followed by a stage of the input stage's size.

Each code pin drives one minimum inverter. That inverter drives a switch driver with one finger for every four loads of its bit, so all five switch gates switch with about the same edge and add almost no skew of their own.

## Duty correction

One code serves both slicers, and the even slicer fires on clk rising while the odd slicer fires on clkb rising, so any difference between the high times of clk and clkb is a sampling error that deskew cannot remove. It arrives from the spine (clkrx and the clock lane's txser) and is added by the line and the phase split at the slow corner. dly therefore corrects each output's duty cycle after the line.

The line output drives an adjusting stage. It is a fixed inverter (0.42/0.6 um) in parallel with a steered one, whose pull-down (1.68 um) is in series with an NMOS gated by tune and whose pull-up (3.36 um) is in series with a PMOS gated by tune, both 0.5 um long. Raising tune speeds the fall and slows the rise of the stage, so it lengthens clk's high time. The fixed half keeps the clock alive at either end of tune. A 1 um gate load on the stage output slows its edges, so a change of tune moves them further. A restoring inverter follows, then the phase split. The first inverter on the split's true side is built the same way on tuneb, and sets the high time of clkb apart from clk's. The complement side of the split is a pass gate (0.42/0.7 um) standing in for one inverter delay. Cross-coupled pairs between the split's two sides and between the two outputs pull the crossings together.

Each output is averaged by a res_high_po (about 50 kohm, 0.35 x 55 um) into a 40 fF MOS capacitor, a time constant of about 2 ns. The reference is vdd/2 from two equal res_high_po (0.35 x 110 um, 9 uA). Each loop is a mirror-loaded NMOS pair (0.42/1 um, PMOS mirror 4/2 um) on a triode tail (0.42/0.5 um, gate at vdd), 4 to 13 uA over corners, integrating into its output node with a 2 x 2 um MOS capacitor and the 0.5 um steering gates. A diode from the output to the mirror node keeps the loop output within about 0.8 V of its balance while the clock is stopped, which shortens the settling after the clock starts. The loops hold the high times against the reference to within the offset that the sensed waveforms' edge shapes leave, about 0.7% at ss. In scratch runs they settled within 1% about 25 ns after the clock started at tt and ff, and within 40 to 60 ns at ss, where they overshoot once. With mismatch (rx bench samples 3 and 6 at tt) the loops settle up to 0.5 V away from their nominal levels and still moved the clk edge by 0.2 to 0.3 ps/ns 60 ns after the clock started, so a bench that looks at the clock soon after it starts must allow for that tail. The fixed halves were sized so that the loops sit near the middle of their range with a 48% duty cycle at ckin at tt, ss and ff.

Correction of the duty cycle leaves the skew between the two outputs. clkb crosses 5 to 12 ps after clk on each edge, so the even-to-odd sampling spacing is 505 to 512 ps.

## Ports

| Port | Direction | Description |
|---|---|---|
| ckin | in | spine clock tap, about 2 fF (tt, 1 GHz) |
| code4 .. code0 | in | static CMOS code from registered logic, about 1.2 fF each, 1 adds delay |
| clk | out | even slicer clk and rxdiv ck, designed for a slicer clock input, rxdiv's ck pin and 100 um of wire |
| clkb | out | odd slicer clk and rxdiv ckb, the same load |
| vdd, vss | supply | 1.8 V |

## Results

The deskew testbench (`benches/dly.sp`) feeds ckin from a 1 GHz, 50 ohm source through two kit inverters. The source pulse is set so that ckin's duty cycle is about 48%, the 2% that the sampling budget allows for clkrx and the clock lane's txser together. Each code bit comes through 50 ohm with 50 ps edges. Each output carries the lane's loads: a slicer (inputs at 1.15 and 1.05 V through 50 ohm), rxdiv's clock pin and 20 fF of wire. rxdiv runs on clk and clkb, its reset released at 10 ns, and each of its outputs carries 15 to 19 fF for a demux pin and 50 um of wire. Code 0 is held for 50 ns while the duty loops settle. The code then climbs to 31 one step every 6.125 ns, holds for 12 ns, and falls back to 0 one step every 4.125 ns. Both rates are faster than the logic's one step a word clock (8 ns), and each step lands 125 ps later in the clock period than the one before, so the steps meet every phase of the clock. The five bits arrive 12.5 ps apart (50 ps in all), bit 0 first going up and bit 4 first going down. The code sources are written by `benches/deskew_codes.py`. Edges are taken at vdd/2.

- Delay at each code: on the way up, for the first ckin edges 0.6 ns after the step, the mean of the rising and falling edge delays from ckin to clk. range_ui is code 31 less code 0 over 500 ps, lsb_ps that range over 31, step_max_ps and step_min_ps the largest and smallest of the 31 steps.
- duty_error_pct: the largest distance of the high time over the period from 50%, of clk and of clkb, each over eight periods at code 0 (from 41.6 ns), at code 31 (the hold at the top) and at code 0 after the run.
- skew_ps: clkb's crossing against clk's at code 0, the worse edge.
- power_mw: dly's supply over the stepping run (56 to 376 ns), driving the loads above.
- min_pulse_ps, max_pulse_ps: the shortest and longest clk pulse from 50 ns to the end.
- lost_counts: over 90 periods each of ck4e and ck4o from 20 ns, each period's distance from four clock periods in whole periods, summed.

Every figure below comes from the schematic, with junction areas and 2 fF on every internal net, run by `signoff sim signoff/alavek.toml deskew --corner tt,ss,ff`.

| Figure | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|
| range_ui | 1.39 | 1.84 | 1.07 | deskew | schematic |
| lsb_ps | 22.4 | 29.8 | 17.3 | deskew | schematic |
| step_max_ps | 24.7 | 33.6 | 21.7 | deskew | schematic |
| step_min_ps | 19.5 | 26.1 | 13.7 | deskew | schematic |
| codes | 32 | 32 | 32 | deskew | schematic |
| delay0_ps (code 0, ckin to clk) | 1867 | 2451 | 1460 | deskew | schematic |
| delay16_ps | 2227 | 2931 | 1735 | deskew | schematic |
| delay31_ps | 2561 | 3373 | 1995 | deskew | schematic |
| input_duty_pct (ckin) | 48.1 | 48.0 | 48.3 | deskew | schematic |
| duty_error_pct (clk and clkb, worst) | 0.43 | 0.78 | 0.64 | deskew | schematic |
| skew_ps | 9.3 | 12.0 | 6.5 | deskew | schematic |
| power_mw | 1.63 | 1.47 | 1.82 | deskew | schematic |
| min_pulse_ps under code steps | 473 | 452 | 474 | deskew | schematic |
| max_pulse_ps under code steps | 530 | 549 | 530 | deskew | schematic |
| lost_counts | 0 | 0 | 0 | deskew | schematic |

The range is above 1.0 UI at every corner (7% to spare at ff) and the largest step at ss is 33.6 ps. With ckin 2% short, both outputs stay within 0.8% of 50%. A scratch copy of the testbench with the earlier line (no duty correction) measured 10.6 ps (1.06%) of duty error at ss with a 50% input and the lighter loads of that time. Scratch runs of an earlier sizing of the loops (res_xhigh_po sense resistors, 0.5 um loop pair) at ss with 47% and 53% at ckin, at the lane's loads and code 16, settled within 0.55%. The power includes the slicer and rxdiv clock pins, which the earlier testbench's 15 fF loads did not have (1.35 mW at tt). From its bias currents at tt, the duty correction's static share is estimated at about 70 uW (two loops, the reference divider and the sense resistors), about 0.04 pJ/bit.

The earlier stepping run, on a line with the units placed in binary order (bit 4 on pairs 1 to 5, bit 3 behind it, bits 2, 1 and 0 on the last pairs), lost a clk pulse at ss, which showed as a 1226 ps pulse and cut another to 253 ps. Spreading every bit along the line removed it.

The testbench took about 4 minutes of wall time at each corner. Crossed corners and supply and temperature points are listed below. Not run: mismatch, multi-step code jumps (the loop never makes them), and a lane run with the corrected line.

## Crossed corners and supply points

The deskew testbench was run once, outside CI, at the crossed corners of `benches/crossed.toml` (`signoff sim benches/crossed.toml deskew --corner ss_cold,ff_hot,ss_rc_low,ff_rc_high`). Every figure comes from the schematic.

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| range_ui | 1.75 | 1.30 | 1.84 | 1.07 |
| lsb_ps | 28.2 | 20.9 | 29.7 | 17.3 |
| step_max_ps | 33.5 | 24.5 | 33.9 | 20.7 |
| step_min_ps | 24.6 | 15.7 | 25.7 | 13.7 |
| codes | 32 | 32 | 32 | 32 |
| delay0_ps | 2480 | 1725 | 2450 | 1457 |
| duty_error_pct | 1.67 | 0.36 | 0.49 | 0.71 |
| skew_ps | 15.2 | 9.2 | 12.1 | 5.2 |
| power_mw | 1.37 | 1.57 | 1.48 | 1.81 |
| min_pulse_ps | 463 | 473 | 454 | 476 |
| max_pulse_ps | 542 | 528 | 550 | 526 |
| lost_counts | 0 | 0 | 0 | 0 |

Range, steps, codes and lost counts hold at every crossed corner. The duty error misses 1% at ss_cold (1.67%). There the triode tails of the duty loops carry the least current (1.71 V with the slow corner's thresholds at -40 C), so the loops are at their slowest. Whether the miss is the code-0 window at 41.6 ns, before the loops have settled, or a steady offset was not separated, because no waveform of that run was kept. The case is listed as open.

At tt the testbench was also run with 1.89 V and -40 C and with 1.71 V and 125 C (`signoff sim signoff/alavek.toml deskew --corner tt --at vdd=1.89 --at temp=-40`, and the same with 1.71 and 125), and at ff with 1.89 V at 27 and 125 C (`signoff sim signoff/alavek.toml deskew --corner ff --at temp=27`, and the same with 125), from the schematic. With clkrx's delay at the same points (see clkrx), the lane's clock path from the clkrx input to clk moves as below, which is the drift the logic tracks with dlyring.

| Figure | tt, 1.89 V, -40 C | tt, 1.71 V, 125 C | ff, 1.89 V, 27 C | ff, 1.89 V, 125 C |
|---|---|---|---|---|
| range_ui | 1.26 | 1.54 | 1.13 | 1.17 |
| lsb_ps | 20.3 | 24.8 | 18.2 | 18.9 |
| step_max_ps | 24.3 | 26.9 | 21.0 | 23.0 |
| delay0_ps, delay16_ps, delay31_ps | 1697, 2016, 2326 | 2025, 2419, 2792 | 1486, 1775, 2049 | 1520, 1818, 2106 |
| clkrx and dly at codes 0, 16, 31 (ps) | 2066, 2385, 2695 | 2463, 2857, 3230 | 1845, 2134, 2408 | 1908, 2207, 2495 |
| duty_error_pct | 0.54 | 0.53 | 0.31 | 0.51 |
| skew_ps | 7.8 | 8.7 | 6.4 | 8.6 |
| lost_counts | 0 | 0 | 0 | 0 |

At ff and 1.89 V the clock path at code 0 grows by 110 ps from -40 C (1,798 ps, the ff corner) to 125 C, and the LSB from 17.3 to 18.9 ps, so 500 ps over the LSB falls from 29 codes to 26. The line spans one UI and two codes at -40 C, which sets the ends at which rx_logic re-centres a lane (logic notes, TRACK). The logic bench's warming_fast ramps the lane model between the two points.

## Timing for neighbours

The delay from ckin to clk is 1.87 to 2.56 ns at tt, 2.45 to 3.37 ns at ss and 1.46 to 2.00 ns at ff, more than one clock period, so the sampling phase must be taken modulo 1 UI. A code step reaches clk within one line delay (3.4 ns at most). Code bits may arrive up to 50 ps apart in either order. The code must move one step at a time. After the clock starts, the duty loops need up to 60 ns at ss (25 ns at tt and ff) from their clamps before the duty cycle is within 1%, and a measurement of the slicer clocks' duty cycle or phase must begin after that. The lane deck and the rx bench hold the loops at their settled levels until the clock runs, which shortens that wait (see `lane.md` and `rx.md`). The model's clock session holds them at fixed start levels, 17 to 65 mV from where they settle, and reads clkb's offset and clk's duty only after code 31 has held for 30 ns (40 ns at ss), because each code step kicks the loops for 15 to 35 ns (see `model.md`).

## Planted faults

The fault `deskew_code_bits_swapped` in `signoff/alavek.toml` applies `tests/faults/dly_code_bits_swapped.patch` to a copy of the project. The patch names code0 before code1 in dly's port list. Every instance connects dly by position, so code bit 1 then switches the bit-0 loads (one LSB) and code bit 0 the bit-1 loads (two LSB). The step from code 1 to code 2, and every step from a code ending in binary 01 to the next, then falls by one LSB. The row `deskew_monotonic` catches it at every corner.

The figures below come from the schematic. The clean row is from `signoff run` on a scratch configuration that held the deskew bench, the row `deskew_monotonic` and this fault (`--only spec,faults`), and the fault row from the patched copy that the same run made and reported as caught.

| step_min_ps | tt | ss | ff |
|---|---|---|---|
| clean | 19.45 | 26.05 | 13.65 |
| with the fault | -24.9 | -33.2 | -20.6 |

The patched copy also printed step_max_ps of 47.3, 62.4 and 38.4 ps at tt, ss and ff (the step from code 0 to code 1, two LSB), so `deskew_step_slow` fails at ss as well. range_ui, lost_counts and duty_error_pct stayed within their rows at every corner. Each run of the bench took about 2 minutes.

## Design failures

- Idle load channels were first left floating. Their charge followed the duty cycle, and at code 0 the line grew an input duty error by about 3 ps a pair (539 ps high time at the line end). The PMOS that holds an idle channel at vdd removed the growth.
- A 12-stage line with five units a stage lost swing at ss and code 31 (stage outputs from 0 to 1.53 V), and the clock died. The line was made 16 stages with at most four units a stage.
- With the line in one piece, the high time at the restored line output moved by 13 ps between code 0 and code 31 at tt. The entry of the sharp input edge into the loaded stages caused it. Splitting the line into two halves around an inverting three-stage restore cancelled it (within 3 ps across codes at ss).
- Long-channel switch drivers took more than 5 ns to turn bit 4 on, so codes 8, 16 and 24 read at the code-0 delay at ss. The drivers were given one finger for every four loads.
- Gate-side switches (a switch in series with the capacitor's gate) left the capacitor floating when off. The first edge after start differed from the steady state by 180 ps, and the clock died at code 31. They were dropped for channel-side switches.
- With the binary placement a code step lost a clk pulse at ss. Spreading every bit along the line keeps every pulse between 442 and 571 ps.
- The duty error at ss was 10.6 ps against 1.5 ps at tt, and 2.29% at the slicers in the lane run at ss. The input stage drives one line stage while the last restore stage drives the phase split, so their distortions cancel only at tt. A buffer after the end restore made the line output flat within 2 ps across corners, but the pass-gate split then varied by 15 ps between ss and ff, and a dummy split load on the input stage did the same. The spine's own error adds to it, and no sizing removes that, so the duty correction loops were added.
- The first duty loop nulled the difference between the averages of clk and clkb. With the slicer and rxdiv loads at ss, clk and clkb crossed about 0.1 V above vdd/2, so both stayed high about 1% too long and the loop could not see it. Each output now has its own loop against vdd/2, clk's on the adjusting stage and clkb's on the split's first inverter.
- A steered stage twice the fixed one, steered on both sides by 0.15 um devices, changed the duty cycle by about 25% a volt near the middle of tune, and the loop still rang 40 ns after the clock started. The steering devices were made 0.5 um long and the same widths, which gives about 9% a volt at tt and a wider, smoother range.
- A narrow pair (0.42/1 um) on a 1 um triode tail left the tail near 0 V and gave a gain of about 8. The loop stalled at -1.7% with a 47% duty cycle at ckin. Resistive degeneration with the sense level shifted up by a divider put the pair into triode under the 0.6 V PMOS mirror. The pair became 0.42/1 um on a 0.5 um tail with a 4/2 um mirror, a gain of about 100 near balance.
- The sense resistors were first res_xhigh_po. Its voltage-dependent body model overflowed (`out of range for ^`) in the operating point at ff, which voids a run. Every resistor in the block is now res_high_po.
- With a 48% duty cycle at ckin the clk loop reached its clamp (1.2 V) at ff and left -1.05%. The fixed pull-up of the adjusting stage was cut from 1.0 to 0.6 um and that of the split's first inverter from 1.16 to 0.9 um, so the loops sit near the middle of their range at every corner.
- Taken on clk's rising edge alone, each code step's kick to the duty loops showed in the delay, and the largest step at ss read 40.6 ps. The deskew step is the move of both sampling edges together, so the testbench takes the mean of the rising and falling edge delays (33.9 ps at ss).
