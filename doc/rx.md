# Receiver bench

The receiver bench (`benches/rx.sp`, bench `rx` in `signoff/alavek.toml`) runs one data lane's receiver (`lane_rx`: rxterm, rxpre, two slicers, dly, rxdiv and two rxdemux) from the pads to the demux outputs. It sends PRBS7 at 80 mVppd and 2 Gb/s at the input common mode `vcm`, clocks the lane through dly and rxdiv as the spine does, and compares every demux output with the bits sent. signoff sets `vcm` from the rows (the deck's default is 0.9 V), and `benches/rx_post.py` takes the figures from the raw file that the deck writes.

## Testbench

| Part | What the deck holds |
|---|---|
| data | two 50 ohm sources, one a pad, sending PRBS7 (x^7 + x^6 + 1, seeded with seven ones) at 2 Gb/s with 100 ps linear edges centred on the bit boundaries, at the common mode `vcm` |
| pads | 200 fF of pad and ESD capacitance on each pad, as at the ends of the routes |
| amplitude | set from the termination's division at the operating point, so that the settled pad amplitude is 79.5 mVppd in every run (see below) |
| clock | a 1 GHz pulse into ckin through 50 ohm, with 20 fF of the spine's last segment on ckin; linear edges of 80, 97 and 67 ps, which are the far-tap edges of the clkrx bench (48, 58 and 40 ps from 20 to 80%) at tt, ss and ff |
| reset | rstn through 50 ohm, released with a 100 ps edge 300 ps after a ckin rising edge, as the DIV_SYNC flop on the spine clock releases it, at 22.3 ns (32.3 ns in a mismatch sample) |
| code | five static sources through 50 ohm, set by the in-deck search below |
| loads | every q drives a 0.84/1.68 um inverter and 7 fF (a lane logic flop pin), ck4e the lane logic's clock pin (a 2.6/5.2 um inverter) and 40 fF for 200 um of wire |
| bias and supplies | 50 uA into ibias; `lane_rx` on one supply and the loads on another |

The clock edge is picked by the supply (1.71 V gets the ss edge and 1.89 V the ff edge), so ff_hot in the crossed corners runs with the slower ss edge.

### Pad amplitude

The deck solves the operating point with a 20 mV differential at the sources, takes the ratio of the pad voltage to the source voltage (the termination against 100 ohm of source resistance), and scales the PRBS7 source so that the settled pad amplitude is 79.5 mVppd. The termination's corner and temperature spread and its mismatch are therefore taken out in every run, and the source amplitude that was needed is printed as `source_mvppd`. The row judges `input_mvppd`, the peak-to-peak differential voltage measured at the pads over the compared bits, which stays at or just under 80 mV because the pads see no inductance and the preamp's kickback is small.

### Deskew code

The code is chosen inside the deck in a bounded search of three steps within one transient. The run starts at code 16 (the code at which DIV_SYNC releases the dividers). dly's duty loops would take about 25 ns at tt and up to 60 ns at ss to settle from their diode clamps, so the deck holds their integrator nodes (tune and tuneb) at their settled code-16 levels until 7 ns and the sense filters at vdd/2 until 4.5 ns, through B sources that carry no current once let go. The levels come from runs that held code 16 for 60 ns at each corner at -40 and 125 C, are picked by the supply and interpolated in temperature, and must be taken again when dly changes. At 12.2 ns the phase of the first two rising edges of clk after 10 ns is taken, the code is set to 24, and at 18.1 ns the same is taken after 16 ns. A mismatch sample's loops settle up to 0.5 V away from the nominal levels, so a sample runs the same steps 10 ns later. The data crossing at the slicer input is the source's crossing plus the mean delay from eight source crossings to the zero crossings of the preamp output. The phase of clk is taken modulo 1 UI after that crossing, the code step is one eighth of its change from code 16 to 24, and the code that moves clk to 0.5 UI is rounded and set at 18.1 ns. The reset is released 4.2 ns later, when the new code has reached clk. Against runs that held each code for 60 ns (code 16) or about 38 ns (code 24), the clk edge at the looks was within 4.7 ps at ss and 1.5 ps at ff; the deck that let the loops go from their clamps and looked at 29 ns was 8.4 ps off at ss, -40 C. In mismatch samples the loops never settle within 60 ns (seeds 3 and 6 still drifted by 0.2 to 0.3 ps/ns at 60 ns), and the looks at 20 ns were 6 and 13 ps from the 60 ns edge, against 13 and 14 ps at 29 ns before.

Only clk is centred. dly's duty loop keeps moving clkb against clk for 40 ns or more after the clock starts and after a code step (at ss_cold clkb trailed clk by 557 ps at 32 ns and by 506 to 510 ps from 50 ns on), while clk settles within a few edges. Once the loop has settled, clkb lies half a period after clk within the duty error. The search moves the code by more than one step while rxdiv is held in reset, because the lane logic's walk of one step per word clock would cost up to 15 words of simulation; the rxdiv bench shows that single steps of 42 ps lose no count.

### Bit compare

Both demuxes are sampled 50 ps before each rising edge of ck4e, as the lane logic's flops sample them. The first ck4e falling edge after the release delivers a word with a stale q0, so the compare starts at the ck4e rising edge after the second falling edge and takes 16 words (128 bits). Serial bit n of a byte is taken from these outputs, with one word lag common to all eight, by `sim.measure.compare_slots`:

| n | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| output | qe0 | qo0 | qe1 | qo1 | qe2 | qo2 | qe3 | qo3 |

A demux output that lies between 10% and 90% of the supply at a sampling instant fails the run. The post script also checks that the source sent PRBS7 from the all-ones seed, by sampling the source at every bit centre.

## Figures

| Figure | Meaning |
|---|---|
| bit_errors, bits | mismatches against the bits sent over the 16 compared words, and the bits compared |
| input_mvppd | peak-to-peak differential voltage at the pads, from 7 ns before the first sampling edge to the last |
| slicer_input_min_mv | the least magnitude of the preamp's differential output at any rising edge of clk or clkb in that window |
| demux_setup_margin_ui | the least time from a slicer output within 10% of its new level to the ck2 edge (vdd/2 at the demux pin) that captures it, even and odd, in UI |
| demux_hold_margin_ui | the least time from the ck2 edge one bit earlier to the slicer output leaving 10% of its old level, in UI |
| sample_phase_even_ui, sample_phase_odd_ui | the phase of the rising edges of clk and clkb after the zero crossings at the slicer input, averaged over the window, in UI |
| deskew_code, code_step_ps | the code set by the search, and the code step that it measured |
| source_mvppd | the open-circuit source amplitude that the calibration set |

The deck also prints each measure of the search (edge_a, edge_b, source_cross, input_cross), which no row uses. `tests/test_rx.py` holds known-answer tests of each measurement in `rx_post.py`, among them the compare with qe0 and qo0 swapped and qe2 one word late, which must fail.

The transient runs with a 20 ps maximum step, which takes about 40% less time than 10 ps. On 25 ns of the lane receiver at tt the 20 ps step moved the edges of clk, the slicer outputs and ck2e by 5 to 7 ps, all in the same direction, and the preamp's zero crossings by under 1 ps. The code search works on the same simulation, so the clock path's shift is centred out, and the demux margins move by under 1.5 ps.

## Results

The rows below ran with `signoff sim signoff/alavek.toml rx --corner tt,ss,ff --samples 0`, one ngspice process at a time, from the schematic with junction areas and estimated wire loads. Each run compared 128 bits. These runs took the first deck, whose search looked at the clock 4 ns after it started and averaged clk and clkb, the dly before its duty-correcting stage (DR22) and an rxpre in the middle of its re-size for DR19 (top sources, PMOS cascodes and sinks at 32, 16 and 14 fingers, against 28, 14 and 13 in the re-sized preamp), so CI's run is the one that holds the figures for the blocks as committed.

| Corner | Temperature (C) | vcm (V) | bit_errors / bits | input_mvppd | slicer_input_min_mv | deskew_code | code_step_ps | demux setup, hold (UI) | sample phase even, odd (UI) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.3 | 0 / 128 | 79.51 | 189 | 11 | 21.9 | 0.98, 0.65 | 0.500, 0.504 |
| tt | -40 | 0.9 | 0 / 128 | 79.52 | 307 | 12 | 21.9 | 1.00, 0.64 | 0.515, 0.516 |
| tt | -40 | 1.5 | 0 / 128 | 79.55 | 194 | 12 | 21.9 | 0.98, 0.65 | 0.474, 0.475 |
| tt | 125 | 0.3 | 0 / 128 | 79.51 | 140 | 10 | 23.6 | 0.93, 0.66 | 0.501, 0.512 |
| tt | 125 | 0.9 | 0 / 128 | 79.52 | 240 | 10 | 23.6 | 0.95, 0.64 | 0.487, 0.498 |
| tt | 125 | 1.5 | 0 / 128 | 79.53 | 151 | 12 | 23.6 | 0.93, 0.66 | 0.517, 0.530 |
| ss | -40 | 0.3 | 0 / 128 | 79.51 | 220 | 24 | 28.3 | 0.99, 0.53 | 0.477, 0.478 |
| ss | -40 | 0.9 | 0 / 128 | 79.52 | 225 | 8 | 28.3 | 0.99, 0.52 | 0.495, 0.496 |
| ss | -40 | 1.5 | 0 / 128 | 79.53 | 220 | 8 | 28.3 | 0.99, 0.53 | 0.496, 0.497 |
| ss | 125 | 0.3 | 0 / 128 | 79.51 | 158 | 8 | 29.9 | 0.92, 0.56 | 0.497, 0.515 |
| ss | 125 | 0.9 | 0 / 128 | 79.53 | 274 | 8 | 29.9 | 0.96, 0.54 | 0.479, 0.496 |
| ss | 125 | 1.5 | 0 / 128 | 79.54 | 151 | 9 | 29.9 | 0.92, 0.56 | 0.468, 0.487 |
| ff | -40 | 0.3 | 0 / 128 | 79.50 | 154 | 4 | 17.6 | 0.99, 0.72 | 0.508, 0.510 |
| ff | -40 | 0.9 | 0 / 128 | 79.50 | 270 | 4 | 17.6 | 1.00, 0.71 | 0.498, 0.499 |
| ff | -40 | 1.5 | 0 / 128 | 79.53 | 161 | 5 | 17.6 | 0.99, 0.71 | 0.478, 0.482 |
| ff | 125 | 0.3 | 0 / 128 | 79.50 | 123 | 28 | 19.1 | 0.94, 0.72 | 0.482, 0.492 |
| ff | 125 | 0.9 | 0 / 128 | 79.50 | 187 | 29 | 19.1 | 0.95, 0.71 | 0.514, 0.524 |
| ff | 125 | 1.5 | 0 / 128 | 79.52 | 171 | 29 | 19.1 | 0.95, 0.72 | 0.501, 0.511 |

Every run was error-free and the pad amplitude stayed between 79.50 and 79.55 mVppd, under the 80 mVppd at which the row is judged. The source needed 147 mVppd at ss and 125 C (termination high) and 174 mVppd at ff and -40 C (termination low). The least slicer input at a sampling instant was 123 mV (ff, 125 C, 0.3 V), where the preamp's gain is lowest, so the slicer decided at least 6 times the 20 mV at which its resolution time is specified. Both sampling phases lay within 0.035 UI of the eye centre in every run, which is within one code step and the duty error of clk against clkb.

The demux setup margin at ss was 0.92 UI (0.92 at 125 C and 1.5 V, 0.99 at -40 C), against the 0.2 UI that the plan budgets (DR1). It is larger than the rxdemux bench's 0.63 UI at ss because at 80 mVppd the slicers see more than 120 mV and decide in about 200 ps, while the rxdemux bench holds its data back 370 ps, the slicer's resolution time for 20 mV. The hold margin was 0.52 UI at least (ss, -40 C).

### Deck as it stands

After the search was moved (see Design failures), the deck ran at 0.9 V and 125 C at each corner with `signoff sim signoff/alavek.toml rx --corner tt,ss,ff --at vcm=0.9 --at temp=125 --samples 0`, with the re-sized rxpre and dly with its duty-correcting stage as it stood then.

| Figure | tt | ss | ff |
|---|---|---|---|
| bit_errors / bits | 0 / 128 | 0 / 128 | 0 / 128 |
| input_mvppd | 79.52 | 79.53 | 79.50 |
| slicer_input_min_mv | 240 | 272 | 185 |
| deskew_code, code_step_ps | 22, 23.1 | 15, 29.5 | 19, 18.9 |
| demux setup, hold (UI) | 0.95, 0.64 | 0.94, 0.54 | 0.95, 0.72 |
| sample phase even, odd (UI) | 0.503, 0.517 | 0.488, 0.511 | 0.492, 0.502 |
| wall time (minutes) | 3.2 | 3.0 | 3.0 |

### Mismatch

The mismatch row's 8 samples ran at tt, 27 C, with the deck as it stands and the same blocks as the table above, at 0.3 V (`signoff sim signoff/alavek.toml rx --corner tt --at vcm=0.3 --at temp=27 --samples 8`) and at 1.5 V. The 0.9 V samples were not run here for lack of time; CI runs them. The 1.5 V run was stopped after its eighth sample, before signoff had run the post script on sample 7, so sample 7's figures come from `benches/rx_post.py` run on its raw file.

| vcm (V) | Sample | bit_errors / bits | input_mvppd | slicer_input_min_mv | deskew_code | demux setup (UI) | sample phase even, odd (UI) |
|---|---|---|---|---|---|---|---|
| 0.3 | nominal | 0 / 128 | 79.51 | 162 | 22 | 0.95 | 0.491, 0.504 |
| 0.3 | 1 | 0 / 128 | 79.51 | 132 | 24 | 0.92 | 0.505, 0.546 |
| 0.3 | 2 | 0 / 128 | 79.51 | 162 | 21 | 0.96 | 0.488, 0.502 |
| 0.3 | 3 | 0 / 128 | 79.51 | 116 | 23 | 0.96 | 0.485, 0.494 |
| 0.3 | 4 | 0 / 128 | 79.51 | 134 | 23 | 0.95 | 0.499, 0.524 |
| 0.3 | 5 | 0 / 128 | 79.51 | 161 | 21 | 0.95 | 0.450, 0.457 |
| 0.3 | 6 | 0 / 128 | 79.51 | 106 | 21 | 0.96 | 0.450, 0.453 |
| 0.3 | 7 | 0 / 128 | 79.50 | 144 | 22 | 0.92 | 0.502, 0.529 |
| 0.3 | 8 | 0 / 128 | 79.51 | 163 | 22 | 0.96 | 0.502, 0.505 |
| 1.5 | 1 | 0 / 128 | 79.54 | 141 | 26 | 0.92 | 0.513, 0.555 |
| 1.5 | 2 | 0 / 128 | 79.53 | 153 | 23 | 0.96 | 0.499, 0.514 |
| 1.5 | 3 | 0 / 128 | 79.52 | 139 | 25 | 0.97 | 0.495, 0.504 |
| 1.5 | 4 | 0 / 128 | 79.53 | 93 | 25 | 0.95 | 0.493, 0.518 |
| 1.5 | 5 | 0 / 128 | 79.53 | 148 | 23 | 0.94 | 0.458, 0.465 |
| 1.5 | 6 | 0 / 128 | 79.53 | 144 | 23 | 0.94 | 0.469, 0.471 |
| 1.5 | 7 | 0 / 128 | 79.52 | 113 | 24 | 0.94 | 0.503, 0.529 |
| 1.5 | 8 | 0 / 128 | 79.53 | 127 | 24 | 0.96 | 0.510, 0.512 |

Every sample was error-free. The least slicer input at a sampling instant moved from 93 to 163 mV between samples, against 162 mV without mismatch at 0.3 V, which is the preamp's offset acting on the eye. The sampling phase moved by up to 0.05 UI from the centre, because the search takes the crossings at the slicer input in a short window early in the run.

### Crossed corners

The crossed corners ran once at 0.9 V common mode with `signoff sim benches/crossed.toml rx --corner C`, with the deck as it stood then (search after 28 ns from the loops' clamps, clk alone), the re-sized rxpre (DR19) and dly with its duty-correcting stage (DR22) as it stood when the runs were made. Each compared 128 bits.

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| bit_errors / bits | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 |
| input_mvppd | 79.52 | 79.50 | 79.51 | 79.51 |
| source_mvppd | 151.3 | 168.2 | 168.6 | 151.0 |
| slicer_input_min_mv | 222 | 180 | 211 | 329 |
| deskew_code, code_step_ps | 15, 29.0 | 7, 21.2 | 15, 29.7 | 23, 17.6 |
| demux setup, hold (UI) | 0.97, 0.50 | 0.94, 0.68 | 0.92, 0.56 | 1.01, 0.70 |
| sample phase even, odd (UI) | 0.496, 0.516 | 0.478, 0.490 | 0.533, 0.556 | 0.496, 0.501 |
| wall time (minutes) | 3.0 | 3.4 | 3.1 | 3.2 |

No block stopped working or missed a row at the crossed corners, so nothing was mended. The rxdemux bench's crossed-corner runs are in the rxdemux note.

### Common-mode sweep

`make rx-sweep` runs the bench at every input common mode from 0.3 to 1.5 V in 0.1 V steps at tt, ss and ff, at -40 and 125 C, with the mismatch row's 8 samples at tt, on two cores, and leaves the results in `build/signoff/rx-sweep/spec/values.csv` and `table.md`. It holds 78 nominal runs and 208 samples, about 14 CPU hours at the run times below, so it has not been run. The rows above cover 0.3, 0.9 and 1.5 V. The rxpre bench covers the preamp's gain and bandwidth at every 0.1 V step, where the gain is least at the ends of the range (DR17).

## Run time

One corner run simulates 95 ns (18 ns of code search, 4 ns for the code to settle and the reset, 9 ns until the first complete word and 64 ns of compared words) and a mismatch sample 105 ns, with `.options klu`. Against the deck that waited 29 ns for the duty loops and ran 114 ns without KLU, this is 17% fewer time points and Newton iterations in a corner run and 8% fewer in a sample, and KLU cut the factor and solve time of a run at ss, 125 C from 63 to 18 s at the same time points and figures. Every figure of 11 runs (five corner runs and six samples) was the same before and after (0 bit errors, 128 bits, 79.50 to 79.54 mVppd at the pads), except that sample 5 at 0.3 V chose code 22 instead of 21: at 60 ns its clk edge stood at 231 to 237 ps, the new look read 232.7 ps and the old 243.4 ps. The code step moved by up to 0.8 ps and the demux setup margin by up to 0.017 UI. The locked rows hold 18 runs at the three corners and 24 mismatch samples at tt, which CI spreads over its cores.

A corner run at tt, 125 C and 0.9 V took 128 s alone: 21 s to read and expand the netlist and the kit's models, and 110 s of analysis over 6,830 time points and 26,375 Newton iterations, 74 s of it in device evaluation. Saving only the 24 vectors that the deck writes gave the same 6,830 points and 107 s of analysis, so it was not kept. Gear integration (`method=gear`) ran slower, about 39 ns in the time that the trapezoidal run took to reach 68 ns, and was stopped.

## Design failures

- The first search took the clock's phase 4 ns after the clock started. That was enough for dly as first drawn, but with its duty-correcting stage (DR22) the loop needs about 25 ns, and in the crossed corners the bench centred clk up to 0.105 UI late (ss_rc_low), although no bit was lost. The first look then waited 28 ns, which cost 24 ns of simulation a run (see the last entry).
- The search then averaged the phases of clk and clkb. With the duty loop still moving clkb, the average placed both slicers 0.04 to 0.06 UI early at ss_cold. The search now centres clk alone.
- The first deck measured the data crossings with `meas` on `v(a,b)`, which ngspice's `meas` does not accept. Every measure of the search failed, the deck printed no figures, and the whole transient had run first. The differences are now formed with `let` before they are measured.
- The demux margins first counted slicer output changes from the reset release, before ck2o toggled, and the hold margin read -5 UI. The margins now start 7 ns before the first sampling edge, where the first compared bit leaves its slicer.
- With the duty loops let go from their diode clamps, the first look had to wait 28 ns and a run simulated 114 ns. Holding tune, tuneb and the sense filters at every node at once until 6 ns moved the clk edge by 7 ps at ss, 125 C after the release, so the sense filters are now let go 2.5 ns before the integrators, which brought that to 4 ps or less.
