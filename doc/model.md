# Link model

The model predicts the eye at the receiver pad and the timing margin at the slicers of one lane, at one corner, from transistor runs of the blocks made at that same corner. It is built from the driver's measured edge responses, a vector fit of the route, the preamp's small-signal gain and noise, and the clock path's measured delay at every deskew code. The bench `model` runs it (`python3 lane/lane.py model`), and the lane bench runs it first, at the lane's one driver setting (3 mA with pre-charge, long route), and then compares its pad eye with the transistor lane. Both benches characterise on their own, share no results and write no cache.

## Characterisation runs

Two ngspice sessions run side by side in the bench's run folder, each including the corner's model header and the cells' netlists that signoff supplies. `ALAVEK_SPICE_SESSIONS=1` runs them one after the other, and `ALAVEK_SHORT_SWEEP=1` characterises all six driver settings and prints the short route's margin and pad eye for each (`margin_short_SETTING_ui`, `pad_eye_short_SETTING_mv`).

| Session | Circuit | Analyses | Gives |
|---|---|---|---|
| drive | one txser, and a txdrv for each current and pre-charge setting needed, each into its own 200 fF pads and rxterm, with a current probe in each output; the first setting's txdrv (3 mA with pre-charge) loads the serializer, and the others are driven by ideal copies of its outputs | .op, a transient of an edge pattern | differential output current of every edge kind, and a check that the serializer has settled at the operating point |
| clock | clock_rx on a 1 GHz trapezoid (0.9 V +/- 0.17 V a pad, 300 ps edges, 50 ohm), the 0.9 mm spine of both arms with a dly input replica on every tap, and lane_rx without its two rxdemux (`lane_rx_clock`, written by `model/decks.py` from `circuits/lane_rx.sp`) on the far tap with its code stepped from 0 to 31 every 4 ns (tt), 5 ns (ss) or 3 ns (ff), its pads at a small static input | a 140 ns (tt), 172 ns (ss) or 108 ns (ff) transient with `.options klu rshunt=1e12` | delay from clkrx's input to clk at every code, clkb's offset and clk's duty |
| receive | the same circuit with the clock at rest, and a second, idle clock_rx; lane_rx's pads and the idle clock_rx's driven through 50 ohm from one source and its inverted copy | .ac, .noise | preamp gain, pad load, output noise, the clock lane's preamp gain |

The edge pattern sends, after 24 zeros, a rise and a fall that each end a run of 12 equal bits and a rise and a fall that each end a single bit. dly's duty loop integrators (tune and tuneb) and their sense nodes are held at their settled code-0 levels for the corner until 5.5 ns, by B sources whose 10 ohm conductance fades out over 10 ps, because from their diode clamps the loops took up to 60 ns to settle at ss. An `.ic` alone does not serve, because while the clock is stopped the integrators run back to their clamps within a few ns. The code sweep starts at 11.9 ns. Each code holds for 4 ns at tt, 5 ns at ss and 3 ns at ff, so that the clock edge measured at a code, which enters clkrx 0.1 to 1.1 ns after the code changed, leaves dly at least 0.5 ns before the next change: in the last CI run code 31's edge reached the slicers 3.15, 4.06 and 2.50 ns after its change at tt, ss and ff, and `receiver.clock_path` fails a code whose edge leaves late. The demultiplexers hang on the slicers' outputs and rxdiv's outputs, not on clk, so the clock session leaves them out; each q pin keeps 1 Gohm to ground. The idle clock_rx gives the clock lane's preamp gain, because the running one sits at its full input swing at the operating point. The .noise analysis runs without KLU, because KLU breaks it, so it has a session of its own. With KLU the clock session took 441 s of CPU time against 735 s for the default solver on the same 184 ns transient side by side, with every clk edge the same to 0.0015 ps at tt. At most two sessions run at once, the clock session first.

## Driver

The driver is described by its differential output current into the characterisation load,

    i_d = (i_p - i_n) / 2

with i_p and i_n the currents out of its pads, and it is taken as an ideal current source of that current when it drives the route. i_d is cut into step responses s(t) from 1 UI before a bit boundary to 11 UI after it, one for each kind of edge: a rise or a fall that ends a run of several equal bits, and a rise or a fall that ends a single bit. A single-bit step is taken net of the long step one UI before it. Each step's final value is set exactly to the settled swing with a linear correction over its window, so a long pattern does not drift.

The current for any pattern is the sum of the steps at its edges,

    i_d(t) = i_first + sum over edges k of s_kind(k)(t - k UI)

where the kind of edge k depends on its polarity and on the length of the run that it ends. Rebuilding the edge pattern from its own steps left 4.4 uA rms in an early tt run (3 mA, pre-charge on), so the superposition itself costs nothing that matters. A PRBS7 period (127 bits) is built over three repetitions and the last one is kept, so the pattern is periodic.

## Route

channel/route.py gives the route's four-port with its 200 fF pads at both ends. Its mixed-mode SDD two-port (100 ohm reference) from 10 MHz to 20 GHz, with the line delay tau = length x sqrt(eps_eff) / c taken out of SDD21 and SDD12, is fitted by scikit-rf's VectorFitting with 2 real poles and 14 complex pole pairs. The delay is put back as a matched line behind port 2. A fit more than 0.02 rms away from the S-parameters fails the bench. The long route's delay is 173 ps and its fitted SDD21 at 1 GHz is -7.13 dB with the pads.

With Z from the fitted S, no admittance at port 1 and the receiver's Y_rx at port 2,

    (1 + Z Y) V = Z [i_d, 0]^T,  Y = diag(0, Y_rx)

gives the far-pad voltage V_2 for the driver's current. Y_rx is G + jwC fitted to the receive session's pad current, so it holds rxterm and the preamp's input at the corner. The pad waveform is the periodic current times V_2 / i_d, by FFT.

## Receiver and slicer

The slicer input is the pad voltage times the preamp's measured gain V_out / V_pad, interpolated in log frequency and rolled off as 1/f above the 10 GHz of the sweep. The slicer is taken to average its input over its aperture, so its input is also filtered by sinc(f a).

| Quantity | Value | Source |
|---|---|---|
| aperture a | 44, 55, 36 ps at tt, ss, ff | clk's 20-80% edge at the slicer, from the slicer note; not rerun here |
| voltage noise | the preamp's total output noise, 1 MHz to 10 GHz | .noise of the receive session, with the 50 ohm sources and rxterm |
| slicer offset | +/-3 sigma, sigma = 3.6 mV, both signs tried and the worse kept | slicer note, 30 mismatch samples at tt; not rerun here |
| random jitter | 2.24 ps rms, from 2 ps of clock path and 1 ps of host clock | stated, no run |

The preamp's offset, the slicer's metastability and crosstalk between lanes are not in the model.

## Sampling phase

The data crossing t_d is the circular mean of the zero crossings at the slicer input, measured from the nominal bit boundary, plus the whole UI of latency that labels every bit right. The clock lane's 1010 goes through the same driver steps and route and through the clock lane's own preamp gain, and its rising crossing t_c at clkrx's input (period 2 UI) is taken nearest t_d. With D(c) the receive session's delay from clkrx's input to clk at code c and t_o(c) the time from clk rising to clkb rising,

    phase_even(c) = (t_c + D(c) - t_d) / UI
    phase_odd(c) = phase_even(c) + t_o(c) / UI

each taken modulo 1 for the margin.

## Statistical eye and margin

For bit k of the 127 (value s_k = +/-1) sampled at phase phi, with the slicer input y, threshold v_th, noise sigma_v and Gaussian jitter bins tau_j of weight w_j (9 sigma each way, 8 bins a sigma, each bin's own share of the distribution),

    BER(phi) = (1 / 127) sum over k, j of w_j Phi(-s_k (y(t_d + (k + phi) UI + tau_j) - v_th) / sigma_v)

The walls are the phases on either side of the best phase where BER rises through 1e-12, interpolated in log BER. The timing margin is twice the smallest distance from either slicer's sampling phase to a wall, at v_th = +3 sigma and -3 sigma of the offset, the worse kept. A shut eye gives 0.

The lane description handed to rx_logic's training (`logic.train.train`) holds D(c) for every code as `code_delay_ps`, t_d - t_c as `data_delay_ps`, the mean t_o as `odd_offset_ps` and the open window at 1e-6 with v_th = 0 as `open_ui`. The phase is the same as above, and rx_logic's ring model, which takes `code_delay_ps` as the delay that dlyring copies, sees the clock path alone. At 1e-6 a dwell of 256 bits errs with a probability under 3e-4. The code rx_logic settles on for lane 0 is the code at which the margin is taken. An error rate from the model is an estimate, with the noise, offset and jitter above.

## Results

In the last CI run (`.ci/run` in a fresh clone, the model bench at each corner with rx_logic's training in the bench, rx_logic counting dlyring over 200 refclk cycles) the model gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| margin_long_ui at rx_logic's code | 0.717 (code 24) | 0.746 (code 13) | 0.703 (code 28) |
| margin_long_pce_off_ui at rx_logic's code | 0.724 (code 24) | 0.682 (code 14) | 0.658 (code 28) |
| margin_short_ui at rx_logic's code | 0.878 (code 23) | 0.871 (code 13) | 0.928 (code 28) |
| pad eye, long route, pce on (mV, UI) | 521.2, 0.830 | 563.2, 0.860 | 448.2, 0.795 |
| pad eye, long route, pce off (mV) | 441.9 | 480.0 | 387.7 |
| pad eye, short route (mV) | 121.7 | 143.1 | 103.8 |

Against the CI run before (clock path codes held 5 ns at every corner with the demultiplexers in, one serializer a driver setting, rx_logic counting dlyring over 100 refclk cycles), margin_long_ui moved from 0.715 to 0.717 at tt and from 0.702 to 0.703 at ff, margin_short_ui from 0.883 to 0.878, 0.872 to 0.871 and 0.926 to 0.928, and the pce-off margin from 0.728 to 0.724 at tt, from 0.709 at code 13 to 0.682 at code 14 at ss and from 0.681 at code 29 to 0.658 at code 28 at ff. The pad eyes stayed within 0.2 mV. The clock path's delay at every code at tt stayed within 1.3 ps and clkb's offset within 2.2 ps, with code 0 the same to 0.01 ps; at ss, where the code period stayed 5 ns, every code step was the same to 0.1 ps, so leaving the demultiplexers out moved nothing that the model reads.

The tables below come from the earlier runs that set up the model, before the driver's final netlist and the lane's later start of comparison.

Every figure below is from the model (schematic blocks, estimated wire loads), at an estimated 1e-12 with the noise, offset and jitter stated above. The tt and ss columns come from one run of the lane script at each corner with `ALAVEK_SHORT_SWEEP=1` (all six driver settings characterised), in which the model's own centred code stood in for the training, because rx_logic's training did not yet reach TRACK when they started. The rx_logic rows were then computed from the same runs' raw files with `logic.train.train`. The ff column is `signoff sim signoff/alavek.toml lane --corner ff` with `ALAVEK_SHORT_SWEEP=1`, with rx_logic's training in the bench.

| Figure | tt | ss | ff |
|---|---|---|---|
| margin_long_ui (3 mA, pre-charge on) at rx_logic's code | 0.719 (code 24) | 0.692 (code 13) | 0.702 (code 28) |
| margin_long_pce_off_ui at rx_logic's code | 0.716 (code 24) | 0.690 (code 14) | 0.681 (code 29) |
| margin_short_ui (0.6 mA, pre-charge off) at rx_logic's code | 0.867 (code 24) | 0.887 (code 13) | 0.926 (code 28) |
| margin_long_ui at the centred code | 0.719 (code 24) | 0.738 (code 30) | 0.702 (code 28) |
| margin_long_pce_off_ui at the centred code | 0.707 | 0.727 | 0.704 (code 0) |
| margin_short_ui (0.6 mA, pre-charge off) at the centred code | 0.881 | 0.887 | 0.926 |
| open window at 1e-6, long route (UI) | 0.115 to 0.892 | 0.104 to 0.908 | 0.129 to 0.879 |
| pad eye, long route, pre-charge on (mV, UI) | 501.3, 0.825 | 523.2, 0.855 | 448.1, 0.795 |
| pad eye, long route, pre-charge off (mV) | 441.9 | 480.1 | 387.5 |
| preamp gain (V/V), output noise (mV rms) | 7.75, 1.20 | 7.67, 1.40 | 7.30, 1.03 |
| code step, least and largest (ps) | 21.5, 23.6 | 24.2, 38.5 | 14.7, 21.2 |

With the pre-charge on, the long route's pad eye is 59, 43 and 61 mV larger (tt, ss, ff) than with it off, and the margin at rx_logic's code 0.003, 0.002 and 0.021 UI wider, so in the model the pulse pays on the long route at all three corners.

At tt the 31 steps span more than a UI, so both passing runs touch an end of the code range (codes 0 to 10 and 16 to 31 on the long route), and rx_logic places the code 8 codes in from code 16, at the eye centre. At ss the passing run 7 to 19 is complete and rx_logic takes its centre.

The model's sampling phase at the code used is later than the transistor lane's by 0.085 UI at tt (0.505 against 0.420), 0.093 UI at ss (0.487 against 0.394) and 0.053 UI at ff (0.494 against 0.441). The clock lane's own preamp gain is in the model, and the cause of the remaining 27 to 47 ps is not found, so the margins above carry that error in the sampling phase; at the transistor lane's phase the long route's margin would be about 0.1 to 0.2 UI smaller.

## Short-route setting

`make short-setting` runs the model bench at tt, ss and ff with every setting (`ALAVEK_SHORT_SWEEP=1`) and takes the lowest current, pre-charge off ahead of on, whose short-route margin holds 0.3 UI at all three corners and whose worst pad eye stays at least 96 mVppd (20% above the receiver's tested 80 mVppd). `make short-setting` ran the three corners side by side in 17 minutes on the schematic blocks as committed, and printed:

| Setting | Worst margin over tt, ss, ff (UI) | Worst pad eye (mV) |
|---|---|---|
| 0.6 mA, pre-charge off | 0.873 | 103.8 |
| 0.6 mA, pre-charge on | 0.868 | 102.2 |
| 1.2 mA, pre-charge off | 0.876 | 199.5 |
| 1.2 mA, pre-charge on | 0.872 | 199.1 |
| 3 mA, pre-charge off | 0.879 | 500.5 |
| 3 mA, pre-charge on | 0.873 | 501.1 |

It chose 0.6 mA with the pre-charge off. The earlier runs that set up the model gave:

| Setting | Margin at the centred code, tt, ss (UI) | Margin at rx_logic's code, tt, ss, ff (UI) | Pad eye, tt, ss, ff (mV) |
|---|---|---|---|
| 0.6 mA, pre-charge off | 0.881, 0.887 | 0.867, 0.887, 0.926 | 121.7, 143.1, 103.8 |
| 0.6 mA, pre-charge on | 0.881, 0.885 | 0.864, 0.885, 0.924 | 120.6, 142.0, 102.2 |
| 1.2 mA, pre-charge off | 0.886, 0.890 | 0.869, 0.890, 0.932 | 235.4, 277.5, 199.5 |
| 1.2 mA, pre-charge on | 0.886, 0.886 | 0.867, 0.886, 0.930 | 235.1, 276.7, 199.1 |
| 3 mA, pre-charge off | 0.888, 0.893 | 0.872, 0.893, 0.933 | 588.2, 674.5, 500.5 |
| 3 mA, pre-charge on | 0.889, 0.889 | 0.869, 0.889, 0.933 | 589.2, 686.0, 501.1 |

The short route therefore takes 0.6 mA with the pre-charge off (isel = 01, pce = 0) at every corner. Its worst margin is 0.867 UI (tt) and its worst pad eye 103.8 mVppd (ff), 8 mV above the 96 mVppd floor. `model.link.SHORT` holds the setting for both benches, and the margins are nearly equal across settings because the short route's eye is wide open in time at every current. No transistor lane has run on the short route at this setting.

## Run time

The bench's time is set by the two characterisation sessions, which run side by side, plus about 15 s for the two vector fits and 10 to 20 s for each training run in Icarus. Measured on the 8-core machine with about eight other simulations running:

| Session or run | tt | ss | ff |
|---|---|---|---|
| drive, three settings, alone (s) | 229 | 233 | 260 |
| receive, 4 ns code period, alone (s) | 284 | 265 | 345 |
| receive, 5 ns code period from 23.9 ns, alone (s) | | 396 | |
| model part of a lane run, six settings, sessions one after the other (s) | 1405 | 1422 | |
| model part of a lane run, six settings, sessions side by side (s) | | | 917 |
| model part, three settings, sessions side by side, 4 ns code period (s) | 574 | | |

The first two rows were single sessions while two or three others ran; the receive session with the 5 ns code period is about 20% longer than with the 4 ns period. These rows were measured before the clock path had a session of its own. Split, and with the sweep 12 ns earlier, the clock session at tt made 19,482 time points and 74,039 Newton iterations against the receive session's 20,814 and 79,095, and with KLU it cost about 40% less CPU time. The drive session stops at 55.4 ns instead of 69 ns, 20% fewer time points, with the edge responses unchanged at tt and ss. The README gives the CI run's times.

With one serializer for the three settings, clock path codes held 4, 5 and 3 ns at tt, ss and ff and no demultiplexers in the clock session, the model bench took 299 s (tt), 334 s (ss) and 308 s (ff) with one to three other benches running beside it, and 487, 522 and 536 s in the last CI run. The drive session with one driver setting, as the lane bench runs it, took 76 s at tt with three other sessions running.

## Design failures

- The first step windows ran 14 UI over 12-bit runs, so each window held the next edge and the forced final value bent every step. The window is now 12 UI.
- The code sources changed one code period early, and the delay of each code was paired with the first clk edge after the input edge, which is the edge of the previous code still in the line. The code now changes at the stated time and each input edge is paired with the clk edge nearest the previous code's delay, which the 0.1 ns settle keeps unique. With a 4 ns code period the edge at codes 30 and 31 left dly after the next code change at ss, so the period is now 5 ns.
- An inverted driver current gave a latency from the wrong edge and a valid-looking model. The latency search now rejects an output that first moves against the data.
- The driver was first taken as a Norton source with its output admittance from an .ac at the operating point (I_N = i_d + Y_d v_d, Y_d at the near end of the route). Y_d grows from 0.13 mS at 10 MHz to 6 mS at 10 GHz with the pre-charge on, mostly through Cp and the bridge switches, and with it the model's pad eye at tt was 272 mV and 0.67 UI against 440 mV and 0.83 UI on transistors. A single G + jwC fit (1.6 mS, 190 fF) gave 449 mV and 0.935 UI, but only because a long-run level about 15% low cancelled a crossing spread about half the transistor's. Taken as an ideal current source, the driver gave 504 mV and 0.825 UI on the same run, and that is the model now. The small-signal admittance of the static bridge evidently does not hold while it switches; the model's agreement rows measure what this costs at each corner.
- The clock lane's crossing was first taken through the data lane's preamp, which carries two slicers, while the clock lane's preamp drives clkrx's smaller inputs. The model's sampling phase came out 0.09 UI later than the transistor lane's at tt. The receive session now gives the clock lane's own preamp gain, which did not remove the offset (0.085 UI at tt in the next run), so its cause is still open. The first try took that gain from the running clock_rx, whose operating point has the whole clock swing at its input, and read 0.42 V/V; an idle copy on the small-signal source now gives it.
- The first code sweep started at 3.9 ns. With the duty-correcting stage in dly the first three codes were measured while the clock path was still settling from start (odd offset 624 ps and duty error 12% at code 0 at ss, against 500 ps and under 1% later), so the sweep now starts at 23.9 ns and the model rejects a delay that does not rise with the code.
- The lane description first counted both delays from the host's bit boundary (t_c + D(c) and t_d). rx_logic's ring model takes `code_delay_ps` as the clock path that dlyring copies, so it saw 0.9 ns too much, and with that description it settled on code 31 at tt on both routes, the cut end of the upper passing run, where the model left 0.077 UI on the long route. Counted from the clock crossing, the same run gives code 24 and 0.719 UI.
- `.options klu` on the receive session, which then held .ac and .noise as well, ran about twice as slow as the default solver at ff. The clock path's transient now has its own session with KLU.
- With the demultiplexers left out of the clock session, its operating point failed under KLU at ff (timestep too small at the initial point, on a body node of clkrx's preamp), while the default solver and the whole lane_rx converged. 1e12 ohm from every node to ground (`.options rshunt=1e12`) lets it converge; at tt every figure of the model bench was the same with and without it.
- With the code sweep from 23.9 ns and the loops started at their clamps, codes 0 to 3 at ss and code 0 at ff were still measured before the loops had settled: against a run that held code 0 for 36 ns, the delay was off by up to 11 ps and clkb's offset by 32 ps. With the loops held at their settled levels until 5.5 ns and the sweep from 11.9 ns, code 0 is within 1.5 ps and 4 ps of that run. The ss model moved with it: margin_long_ui 0.744 to 0.746, margin_long_pce_off_ui 0.678 to 0.709 (its code 14 to 13), and code_step_min_ps at ff 14.7 to 15.7.
- An `.ic` on dly's duty loop integrators did not shorten the settling, because while the clock is stopped they run back to their clamps within 3 to 11 ns. A hysteretic switch that held them instead broke the operating point at ff under KLU, and the ff model bench ran into its 30-minute limit. A B source whose 10 ohm conductance fades out over 10 ps holds them now, and converges at every corner.
