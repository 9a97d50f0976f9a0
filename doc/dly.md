# dly

dly delays a lane's copy of the spine clock by a 5-bit code and drives the lane's clk and clkb. A small input stage takes ckin, a line of 16 loaded inverters (0.5/1.2 um) sets the delay, and a phase split with two output drivers makes clk and clkb. clk is in phase with ckin, and the delay rises with the code.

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

The line is split into two halves of four pairs. A stage driven by a sharp edge and a stage driven by a slow, loaded node distort the pulse width differently, so each half adds a code-dependent duty error at its entry. A three-stage restore between the halves makes the second half carry the inverted clock, and its entry error then cancels the first half's. The end restore repeats the middle restore, followed by a stage of the input stage's size, so those distortions cancel as well. The phase split takes the restored line output through two inverters on the true side and a pass gate and one inverter on the complement side, with a cross-coupled pair between the sides. The output drivers (2.5/7.3 um) have their own cross-coupled pair. The split and driver sizes were set at tt for zero duty error and skew.

Each code pin drives one minimum inverter. That inverter drives a switch driver with one finger for every four loads of its bit, so all five switch gates switch with about the same edge and add almost no skew of their own.

## Ports

| Port | Direction | Description |
|---|---|---|
| ckin | in | spine clock tap, about 2 fF (tt, 1 GHz) |
| code4 .. code0 | in | static CMOS code from registered logic, about 1.2 fF each, 1 adds delay |
| clk | out | even slicer clk and rxdiv ck, designed for 35 fF (15 fF of gates and 100 um of wire) |
| clkb | out | odd slicer clk and rxdiv ckb, designed for 35 fF |
| vdd, vss | supply | 1.8 V |

## Results

The deskew bench (`benches/dly.sp`) feeds ckin from a 1 GHz, 50 ohm source through two kit inverters and each code bit through 50 ohm with 50 ps edges. Each output is loaded with a 5/13 um kit inverter (about 15 fF of gates) and 20 fF of wire. The code is stepped from 0 to 31 one step every 7 ns, and the delay from ckin to clk is taken at each code. Duty error, skew and power are taken at code 16. The stepping run then moves the code 24 to 23, 16 to 15, 8 to 7 and 1 to 0 and back, at eight phases 125 ps apart, with the five bits arriving 12.5 ps apart (50 ps in all) in both orders. It records the shortest and longest clk pulse. Edges are taken at vdd/2. Every figure below comes from the schematic, with junction areas and 2 fF on every internal net.

| Figure | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|
| range_ui (code 31 minus code 0) | 1.40 | 1.84 | 1.09 | deskew | schematic |
| lsb_ps (range over 31) | 22.6 | 29.7 | 17.6 | deskew | schematic |
| step_max_ps | 24.3 | 31.7 | 19.2 | deskew | schematic |
| step_min_ps | 21.5 | 27.1 | 16.2 | deskew | schematic |
| codes | 32 | 32 | 32 | deskew | schematic |
| delay0_ps (code 0, ckin to clk) | 1609 | 2133 | 1262 | deskew | schematic |
| duty_error_ps (clk high time minus 500 ps) | 1.5 | 10.6 | -1.2 | deskew | schematic |
| skew_ps (clk against clkb crossing, worse edge) | 1.4 | 4.5 | 1.9 | deskew | schematic |
| power_mw at code 16 | 1.35 | 1.25 | 1.50 | deskew | schematic |
| min_pulse_ps under code steps | 460 | 442 | 464 | deskew | schematic |
| max_pulse_ps under code steps | 544 | 571 | 532 | deskew | schematic |

The 31 steps span 700 ps at tt, 920 ps at ss and 547 ps at ff, so the range is above 1.0 UI at every corner and the largest step at ss is 31.7 ps. The slow-to-fast LSB ratio is 1.68. Power at tt is within the 1.6 mW budget.

The stepping run was also made at ss on a line with the same units placed in binary order (bit 4 on pairs 1 to 5, bit 3 behind it, bits 2, 1 and 0 on the last pairs). There a step lost a clk pulse, which shows as a 1226 ps pulse, and cut another to 253 ps.

| Line | min_pulse_ps | max_pulse_ps | Corner |
|---|---|---|---|
| binary order, bit 4 first | 253 | 1226 | ss |
| bits spread along the line | 442 | 571 | ss |

The bench was run at tt, ss and ff with signoff sim, and the binary-order line at ss only. Not run: mismatch, temperatures other than the corners' own, multi-step code jumps (the loop never makes them), and the real slicer and rxdiv loads. A short run with an output load of the slicer's and rxdiv's present gate widths (29 um, about 24 fF, with the 20 fF of wire) moved the duty error and the skew by about 1 ps at each corner.

## Timing for neighbours

The delay from ckin to clk is 1.6 to 2.3 ns at tt, 2.1 to 3.1 ns at ss and 1.3 to 1.8 ns at ff, more than one clock period, so the sampling phase must be taken modulo 1 UI. A code step reaches clk within one line delay (3.1 ns at most), well inside SETTLE. Code bits may arrive up to 50 ps apart in either order. The code must move one step at a time.

## Design failures

- Idle load channels were first left floating. Their charge followed the duty cycle, and at code 0 the line grew an input duty error by about 3 ps a pair (539 ps high time at the line end). The PMOS that holds an idle channel at vdd removed the growth.
- A 12-stage line with five units a stage lost swing at ss and code 31 (stage outputs from 0 to 1.53 V), and the clock died. The line was made 16 stages with at most four units a stage.
- With the line in one piece, the high time at the restored line output moved by 13 ps between code 0 and code 31 at tt. The entry of the sharp input edge into the loaded stages caused it. Splitting the line into two halves around an inverting three-stage restore cancelled it (within 3 ps across codes at ss).
- Long-channel switch drivers took more than 5 ns to turn bit 4 on, so codes 8, 16 and 24 read at the code-0 delay at ss. The drivers were given one finger for every four loads.
- Gate-side switches (a switch in series with the capacitor's gate) left the capacitor floating when off. The first edge after start differed from the steady state by 180 ps, and the clock died at code 31. They were dropped for channel-side switches.
- With the binary placement a code step lost a clk pulse at ss. Spreading every bit along the line keeps every pulse between 442 and 571 ps.
- The duty error at ss is 10.6 ps against 1.5 ps at tt. The input stage drives one line stage while the last restore stage drives the phase split, so their distortions cancel only at tt. A buffer after the end restore made the line output flat within 2 ps across corners, but the pass-gate split then varied by 15 ps between ss and ff. A dummy split load on the input stage did the same. Neither was kept. The fix needs a phase split that tracks the corners better than a pass gate against an inverter.
