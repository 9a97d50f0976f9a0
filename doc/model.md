# Link model

The model predicts the eye at the receiver pad and the timing margin at the slicers of one lane, at one corner, from transistor runs of the blocks made at that same corner. It is built from the driver's edge responses into its own route, a vector fit of the route, the receive path's large-signal edge responses from pad to slicer input, the preamp's noise, the clock lane's pad clock and receive delay, and the clock path's measured delay at every deskew code. The bench `model` runs it (`python3 lane/lane.py model`). The lane bench runs it first at the long route's setting (3 mA with pre-charge), and at ss also at the short route's setting (0.6 mA, pre-charge off), and then compares its pad eye and sampling phase with the transistor lane of each route. Both benches characterise on their own, share no results and write no cache. The waveform measurements and the ngspice runner that both use are in the package `sim`.

## Characterisation runs

The clock session, one drive session for each route and setting, and the receive session run in the bench's run folder, at most two side by side, each including the corner's model header and the cells' netlists that signoff supplies. The clock session is the longest, so it starts first. With `ALAVEK_SPICE_CACHE` set to a folder (`build/spice_cache` in the sign-off configuration), each session's raw files and log are kept there under a digest of its deck with every included file's content in place of its path and comment lines left out, so the lane bench at a corner copies the sessions that the model bench ran there, or waits for one in progress, in place of running them again. In a run of both benches at tt started together, the model bench took 15.8 CPU minutes and the lane bench 9.9, against about 25 for the lane bench alone, with the same figures as before. `ALAVEK_SPICE_SESSIONS=1` runs them one after the other, which the lane bench uses where its own transistor lane must share the machine, and `ALAVEK_SHORT_SWEEP=1` characterises all six driver settings on the short route and prints the short route's margin and pad eye for each (`margin_short_SETTING_ui`, `pad_eye_short_SETTING_mv`).

| Session | Circuit | Analyses | Gives |
|---|---|---|---|
| drive, one a case (four in the model bench: the long route at 3 mA with pre-charge on and off, the short route at 0.6 mA without it, and the short route at the clock lane's 3 mA with pre-charge) | one txser driving a txdrv at the case's setting into that route's ladder, with a current probe in each output and the lane's receive front (`lane_rx_front`: rxterm, rxpre, both slicers and their routed capacitance, written by `model/decks.py` from `circuits/lane_rx.sp`) at the far end | a transient of an edge pattern with a 20 ps maximum step, `.options klu` | the driver's differential current into the route and the slicer input, each for every kind of edge, and a check that the serializer has settled at the transient's operating point, its first point |
| clock | the clock lane (a txdrv at 3 mA with pre-charge on a 1 GHz 1010 from 50 ohm sources with 50 ps edges, its fourth pulse left out, through the long route), clock_rx, the 0.9 mm spine of both arms with a dly input replica on every tap, and lane_rx without its two rxdemux (`lane_rx_clock`) on the far tap with its code stepped from 0 to 31 every 4 ns (tt), 5 ns (ss) or 3 ns (ff) and then held at 31, its pads at a static 25 mV | a 170 ns (tt), 222 ns (ss) or 138 ns (ff) transient with `.options klu rshunt=1e12` | delay from clkrx's input to clk at every code, and clkb's offset and clk's duty once the duty loops have settled after the sweep; the clock lane's pad swing and slope, its receive delay from pad crossing to clkrx's input crossing, the slope at clkrx's input, and clk's 20-80% edge at the slicers |
| receive | the same circuit with the clock at rest, and a second, idle clock_rx; lane_rx's pads and the idle clock_rx's driven through 50 ohm from one source and its inverted copy, at 0 V differential | .ac, two .noise | pad load, preamp gain, the data preamp's and the clock lane preamp's output noise |

The edge pattern sends 24 zeros, 12 ones and 12 zeros, then a rise and a fall that each end a run of 1 to 6 bits after a run of 12, then 12 zeros and 8 ones, and ends with 160 bits of PRBS7, 426 bits in all. Every edge whose response is taken one at a time is followed by 12 equal bits. dly's duty loop integrators (tune and tuneb) and their sense nodes are held at fixed levels for the corner until 9.5 ns, by B sources whose 10 ohm conductance fades out over 10 ps, because from their diode clamps the loops took up to 60 ns to settle at ss. The levels lie 17 to 65 mV from where the loops settle at code 0 in the present deck. This costs little, because a sweep at ss started from the settled code-0 levels gave delays and offsets within 1.8 ps of the committed deck at codes 0 to 8 and within 0.1 ps from code 9 on. The code sweep starts at 11.9 ns. Each code holds for 4 ns at tt, 5 ns at ss and 3 ns at ff, so that the clock edge measured at a code, which enters clkrx 0.1 to 1.1 ns after the code changed, leaves dly before the next change, and `receiver.clock_path` fails a code whose edge leaves late. Every code step lengthens or shortens the clk pulse that straddles it (from 38 ps shorter to 61 ps longer at ss), which kicks the duty loops, and they need about 15 ns (tt, ff) or 35 ns (ss) to settle again. clkb's offset and clk's duty are therefore not taken in the sweep. Code 31 holds for 20 ns (tt, ff) or 40 ns (ss) after it, and both are averaged over the next 10 ns. At tt and ff the offset read from 15 ns after the sweep on lies within 0.2 ps of the offset read 30 ns after it (model bench run at tt and a copy of the clock session at ff, both with a 30 ns hold), while at ss it still moves by up to 0.6 ps after 20 ns (the fault's model bench run at ss, Receive path slips). The measurement fails if the offset over the second half of that window differs from the first half's by more than 1 ps. Settled, clkb's offset is the same at every code within 0.3 ps (see Sampling phase against the transistor lane), so the one figure serves every code. The clock lane's driver inputs lead the host clock by 350 ps, the delay of txdrv and the route, so its edges enter clkrx 0.35 ns after a code change at tt. The demultiplexers hang on the slicers' outputs and rxdiv's outputs, not on clk, so the clock session leaves them out, and each q pin keeps 1 Gohm to ground. The .noise analyses run without KLU, because KLU breaks them, so they have a session of their own.

## Driver

The driver is described by its differential output current into the route that it drives,

    i_d = (i_p - i_n) / 2

with i_p and i_n the currents out of its pads, and it is taken as an ideal source of that current when it drives the route's vector fit. i_d is described by step responses s(t), one for each kind of edge: a rise or a fall that ends a run of 1, 2, 3, 4, 5 or 6 bits, or of more. The steps are fitted by least squares to the whole drive run from bit 30, edge pattern and PRBS7 together, at 64 points a UI over 7 UI from 1 UI ahead of each edge, and each ends at the settled swing and holds it after that. This is the receive path's fit (Receive path) on a grid twice as fine, because the driver's edges are sharper, and with the final value fixed, because the clock lane's 1010 lies outside the fitted run and steps left free drift on it (Design failures). The fit fails the bench if it leaves more than 5% of the swing rms. The settled levels and the latency come from the edges after the long runs of the edge pattern. Taken one edge at a time, each step net of the long step that began its run, the steps put the pad eye at 3 mA with the pre-charge off 8.3% narrower than the transistors (Pad eye agreement).

The current for any pattern is the sum of the steps at its edges,

    i_d(t) = i_first + sum over edges k of s_kind(k)(t - k UI)

where the kind of edge k depends on its polarity and on the length of the run that it ends. A PRBS7 period (127 bits) is built over three repetitions and the last one is kept, so the pattern is periodic.

The driver is characterised into its route, not into 100 ohm, because it is not a current source at the near end of the long route. There the near-end voltage reaches 1.04 V in the second bit of a run, against 0.30 V into 100 ohm and the pads, and the current after an edge is 4.9 mA for the first UI where it is 6.6 mA into 100 ohm (tt, 3 mA with pre-charge). The run that showed it is described under Pad eye agreement.

## Route

channel/route.py gives the route's four-port with its 200 fF pads at both ends. Its mixed-mode SDD two-port (100 ohm reference) from 10 MHz to 20 GHz, with the line delay tau = length x sqrt(eps_eff) / c taken out of SDD21 and SDD12, is fitted by scikit-rf's VectorFitting with 2 real poles and 14 complex pole pairs. The delay is put back as a matched line behind port 2. A fit more than 0.02 rms away from the S-parameters fails the bench. The long route's delay is 173 ps and its fitted SDD21 at 1 GHz is -7.13 dB with the pads.

With Z from the fitted S, no admittance at port 1 and the receiver's Y_rx at port 2,

    (1 + Z Y) V = Z [i_d, 0]^T,  Y = diag(0, Y_rx)

gives the far-pad voltage V_2 for the driver's current. Y_rx is G + jwC fitted to the receive session's pad current, so it holds rxterm and the preamp's input at the corner. The pad waveform is the periodic current times V_2 / i_d, by FFT.

## Receive path

On the long route the preamp limits. Its output settles at +/-0.71 V after a long run at tt where its small-signal gain of 7.8 would take the 0.60 V pad swing to +/-2.3 V, and its delay from pad crossing to slicer crossing depends on how long it sat in limiting before the edge: 163 ps after a single bit, 211 ps after two bits, 219 to 221 ps after three to six bits and 228 ps after a long run (tt). A linear gain from .ac therefore gives the wrong swing, delay and crossing spread at the slicer input. The receive path (rxterm, rxpre and the slicers' load) is characterised at large signal instead, in the drive session, where each driver drives its route into `lane_rx_front`. The slicers are held during the run, the even one evaluating and the odd one precharging, which is the load that the running clock presents on average (the preamp's gain with the slicers clocked is within 10% of its gain with them held, as the rxpre notes show).

The slicer input (outp less outn) is described by a step response for each kind of edge, as the driver current is, and the slicer input for a pattern is their sum. Taken one edge at a time, as the driver's are, these responses superpose badly for a stage that limits: on PRBS7 their sum crossed 0.040 UI later than the transistors at tt and 0.096 UI later at ss (see Receive path accuracy). The responses are therefore fitted by least squares to the whole run from bit 30, edge pattern and PRBS7 together, at 32 points a UI over 7 UI from 1 UI ahead of each edge, each held at its last value after that, and the fit fails the bench if it leaves more than 5% of the swing rms. Because the input of the receive path is the route's own pad waveform, the responses hold the route and the receive path together, and each route has its own.

Both waveforms are counted from the driver current's bit latency, so the slicer input keeps the receive path's delay. The slicer is taken to average its input over its aperture, so its input is also filtered by sinc(f a).

## Clock lane

The clock lane's 1010 is the pad clock of the clock session, so its swing and edge come from the clock lane's transistors at the corner (+/-0.26 V at 1.81 V/ns at tt, where the trapezoid that it replaced had +/-0.17 V at 1.12 V/ns). The clock lane's receive delay, from the rising pad crossing to the rising crossing at clkrx's input, is measured in the same run at large signal and averaged over the code sweep (116.7 ps at tt). In the model, the clock lane's pad crossing comes from the driver's steps at the clock lane's own setting (3 mA with pre-charge) into the route of the lane, through the same route fit as the data's pad, and the receive delay is added to it. On the long route that is the data lane's own setting. On the short route the drive session holds a driver at 3 mA with pre-charge into the short route for the clock lane alone, because the transistor lane drives its clock lane there at that setting and not at the data lane's 0.6 mA without pre-charge.

The clock lane leaves out its fourth pulse. The clock path loses edges after a pause (the first two or three at start, and at ss the first edge after the gap as well) but never the last edge before one, so the last edge ahead of the gap at clkrx's input and the last clk edge ahead of the gap at the slicers belong together. The clock path's whole periods are counted from that pair, and a clock with no edge ahead of a gap fails the bench. At ss clk passes no clock lane edge that enters clkrx before 4.4 ns, so the gap comes after that, and the duty loops are held until the edge after it has left dly at every corner.

## Noise, jitter and slicer

| Quantity | tt | Source |
|---|---|---|
| voltage noise at the slicer input | 1.205 mV rms | .noise of the receive session at 0 V differential input, the threshold where the eye's walls are, 1 MHz to 10 GHz, with the 50 ohm sources and rxterm |
| clock lane preamp noise at clkrx's input | 1.312 mV rms | second .noise of the receive session, on the idle clock_rx |
| slope at clkrx's input at the rising crossing | 10.99 V/ns | clock session |
| clock jitter from the clock lane's preamp | 0.119 ps rms | noise over slope |
| slicer aperture a | 74.4 ps | clk's 20-80% edge at the slicers in the clock session |
| total jitter | 2.24 ps rms | root sum of squares of the derived term and the assumed host and buffer terms below |

The slicer's threshold is tried at +3 sigma and -3 sigma of its offset, and the worse is kept.

### Assumptions

Every other input of the model is an assumption:

| Assumption | Value | Reason |
|---|---|---|
| host clock jitter | 1 ps rms | the host's clock is outside the slice; the sampling budget's figure |
| jitter of clkrx's comparator, the spine, dly and the slicer clock buffers | 2 ps rms | ngspice's transient is noiseless and has no phase-noise analysis, so no run derives it; the sampling budget's figure for the whole clock path, kept in full beside the derived preamp term |
| slicer offset sigma | 3.6 mV at every corner, tried at +/-3 sigma | the slicer bench's 30 mismatch samples at tt; signoff draws mismatch at the typical corner only, and the nominal offset at each corner is under 0.1 mV |
| slicer aperture | the slicer averages its input uniformly over clk's 20-80% edge | the edge is measured at the corner; the uniform window is the model's |
| voltage noise | stationary and Gaussian at the slicer input, at its value for 0 V input | the walls lie where the input is near the threshold |
| slicer load in the receive path's run | even slicer evaluating, odd precharging | the running clock's average load |
| edge history | the driver's current and the receive path's responses depend on the run that an edge ends, up to 6 bits, and are fitted over the edge pattern and 160 bits of PRBS7 | PRBS7 runs are at most 7 bits long, and the model is run on PRBS7; another pattern would lie outside the fit |
| clock lane driver inputs | 50 ohm sources with 50 ps edges, no txser | the clock lane's txser adds its duty error, which the sampling budget carries |
| short route clock | the clock path and the clock lane's receive delay from pad to clkrx taken with the long route's pad clock at 3 mA with pre-charge, the pad crossing from the short route's own | the clock session runs the long route's clock lane alone |
| clock path deck's data pads | static 25 mV | the slicers decide the same way every cycle, so their load on clk is the same |

The preamp's offset, the slicer's metastability and crosstalk between lanes are not in the model.

## Sampling phase

The data crossing t_d is the circular mean of the zero crossings at the slicer input, measured from the nominal bit boundary, plus the whole UI of latency that labels every bit right. The clock lane's rising pad crossing (period 2 UI) plus its receive delay gives the crossing t_c at clkrx's input, taken nearest t_d. With D(c) the clock session's delay from clkrx's input to clk at code c and t_o the time from clk rising to clkb rising with the duty loops settled,

    phase_even(c) = (t_c + D(c) - t_d) / UI
    phase_odd(c) = phase_even(c) + t_o / UI

each taken modulo 1 for the margin. The crossing spread is the peak-to-peak spread of the zero crossings at the slicer input about their circular mean, in UI.

## Statistical eye and margin

For bit k of the 127 (value s_k = +/-1) sampled at phase phi, with the slicer input y, threshold v_th, noise sigma_v and Gaussian jitter bins tau_j of weight w_j (9 sigma each way, 8 bins a sigma, each bin's own share of the distribution),

    BER(phi) = (1 / 127) sum over k, j of w_j Phi(-s_k (y(t_d + (k + phi) UI + tau_j) - v_th) / sigma_v)

The walls are the phases on either side of the best phase where BER rises through 1e-12, interpolated in log BER. The timing margin is twice the smallest distance from either slicer's sampling phase to a wall, at v_th = +3 sigma and -3 sigma of the offset, the worse kept.

A shut eye is a figure. Where no whole UI of latency labels every bit of the noise-free slicer input (it crosses too seldom, or a bit is misread at every phase), or no phase reaches 1e-6, the width and the margin are 0, no code is trained, and the bench prints no code or sampling phase for that setting. A slicer input that is missing, holds a value that is not finite or does not hold one period of the bits still fails the bench. The lane bench fails where the model's eye at a route's setting is shut, because rx_logic then has no code for that transistor lane. `tests/test_model.py` holds the known answers: an ideal NRZ slicer input with 2 or 4 ps rms of jitter gives a width of 1 - 2 x 6.93 sigma / UI, and an inverted, a flat or a slow input (a 3 UI moving average) gives width and margin 0, also through the whole model with a route fit and ideal edge responses.

The lane description handed to rx_logic's training (`logic.train.train`) holds D(c) for every code as `code_delay_ps`, t_d - t_c as `data_delay_ps`, t_o as `odd_offset_ps` and the open window at 1e-6 with v_th = 0 as `open_ui`. rx_logic's ring model, which takes `code_delay_ps` as the delay that dlyring copies, sees the clock path alone. At 1e-6 a dwell of 256 bits errs with a probability under 3e-4. The code rx_logic settles on for lane 0 is the code at which the margin is taken. An error rate from the model is an estimate, with the noise, offset and jitter above.

Driver settings are compared by their 1e-12 eye width (the distance between the walls, the narrower over the two offsets, `width_1e12_SETTING_ui`) and by the margin at each setting's own best code, the code of largest margin (`margin_best_SETTING_ui`, `code_best_SETTING`). A comparison at one setting's trained code measures the code as much as the setting, because the 22 ps code step at tt misplaces a setting by up to 0.022 UI.

## Results

The present model (the driver's steps fitted, the clock lane at its own setting on both routes, each drive case in its own session at a 20 ps maximum step) was run once at tt and once at ss by the model bench (`signoff sim signoff/alavek.toml model --corner tt`, and `ss`). The lane bench at ss, whose model part gives the long route at 3 mA with pre-charge and the short route at its setting, gave the same figures for those two. It was not run at ff. txdrv is characterised from its netlist extracted from the Magic layout (capacitance only) with its parallel fingers joined (`make extracted`), and every other block from its schematic with junction areas and estimated wire loads. Every figure is from the model, at an estimated 1e-12 with the noise, offset and jitter above, over one PRBS7 period (127 bits) of the model's periodic waveform.

| Figure | tt | ss |
|---|---|---|
| margin_long_ui (3 mA, pre-charge on) at rx_logic's code | 0.633 (code 26) | 0.598 (code 15) |
| margin_long_pce_off_ui at rx_logic's code | 0.735 (code 26) | 0.649 (code 15) |
| width_1e12_long_ui, pre-charge on and off | 0.655, 0.750 | 0.624, 0.672 |
| margin at the setting's own best code, pre-charge on and off | 0.636 (code 4), 0.735 (code 26) | 0.598 (code 15), 0.649 (code 15) |
| margin_short_ui (0.6 mA, pre-charge off) at rx_logic's code | 0.881 (code 23) | 0.902 (code 12) |
| pad eye, long route, pre-charge on (mV, UI) | 453.9, 0.835 | 510.0, 0.865 |
| pad eye, long route, pre-charge off (mV, UI) | 421.9, 0.870 | 485.0, 0.885 |
| pad eye, short route (mV, UI) | 123.3, 0.995 | 146.4, 0.995 |
| slicer input after a long run, long route (mV) | +/-737.3 | +/-710.8 |
| crossing spread at the slicer input, long route (UI) | 0.284 | 0.318 |
| clock lane pad swing (mV), slope (V/ns), receive delay (ps) | +/-263.4, 1.78, 118.3 | +/-293.4, 1.97, 165.5 |
| slicer aperture (ps) | 74.4 | 89.3 |
| data preamp noise (mV rms), small-signal gain (V/V), bandwidth (GHz) | 1.205, 7.82, 1.95 | 1.409, 7.73, 1.55 |
| code step, least and largest (ps) | 19.4, 24.8 | 24.7, 34.1 |
| bring-up word clocks, long route | 3059 | 2425 |

With the drive runs at a 10 ps step in one session (Run time), the same bench gave margins within 0.008 UI and pad eyes within 1.2 mV of these, and the tables under Pad eye agreement and Receive path accuracy come from such runs. Against the CI run below, the fitted steps lower the long route's pad eye with pre-charge by 9.3 mV at tt and 6.4 mV at ss, which brings it within 0.9% of the transistor far pad (Pad eye agreement), and widen the eye without it from 0.825 to 0.870 UI at tt. rx_logic trained the same codes as in that run on the long route (26 at tt, 15 at ss), and the long route's margins moved by 0.010 UI or less. The short route's margin rose from 0.871 to 0.881 UI at tt and from 0.857 to 0.902 UI at ss with its clock lane at 3 mA with pre-charge, and the short route's codes moved from 22 to 23 (tt) and from 11 to 12 (ss).

The figures below come from the model bench in the `.ci/run` of the drawn driver, in a fresh clone with an empty HOME, at tt, ss and ff, with the driver's steps taken one edge at a time and the short route's clock lane at the data lane's setting. txdrv was characterised from its netlist extracted from the Magic layout (capacitance only) with one device a finger.

| Figure | tt | ss | ff |
|---|---|---|---|
| margin_long_ui (3 mA, pre-charge on) at rx_logic's code | 0.643 (code 26) | 0.595 (code 15) | 0.700 (code 2) |
| margin_long_pce_off_ui at rx_logic's code | 0.728 (code 26) | 0.622 (code 15) | 0.751 (code 3) |
| width_1e12_long_ui, pre-charge on and off | 0.656, 0.748 | 0.623, 0.669 | 0.724, 0.826 |
| margin at the setting's own best code, pre-charge on | 0.646 (code 4) | 0.595 (code 15) | 0.716 (code 30) |
| margin at the setting's own best code, pre-charge off | 0.728 (code 26) | 0.622 (code 15) | 0.821 (code 2) |
| margin_short_ui (0.6 mA, pre-charge off) at rx_logic's code | 0.871 (code 22) | 0.857 (code 11) | 0.912 (code 28) |
| pad eye, long route, pre-charge on (mV, UI) | 463.2, 0.835 | 516.4, 0.870 | 400.4, 0.795 |
| pad eye, long route, pre-charge off (mV) | 418.8 | 482.5 | 362.6 |
| pad eye, short route (mV) | 123.1 | 146.2 | 103.9 |
| slicer input after a long run, long route (mV) | +/-737 | +/-711 | +/-763 |
| crossing spread at the slicer input, long route (UI) | 0.285 | 0.320 | 0.214 |
| clock lane pad swing (mV), slope (V/ns) | +/-263.4, 1.78 | +/-293.4, 1.97 | +/-228.7, 1.65 |
| clock lane receive delay (ps) | 118.3 | 165.5 | 79.9 |
| clock lane preamp noise (mV rms), slope at clkrx (V/ns), jitter (ps rms) | 1.312, 11.11, 0.118 | 1.535, 10.17, 0.151 | 1.124, 9.60, 0.117 |
| slicer aperture (ps) | 74.4 | 89.3 | 62.9 |
| total jitter (ps rms) | 2.24 | 2.24 | 2.24 |
| data preamp noise (mV rms), small-signal gain (V/V), bandwidth (GHz) | 1.205, 7.82, 1.95 | 1.409, 7.73, 1.55 | 1.034, 7.36, 2.48 |
| code step, least and largest (ps) | 19.4, 24.8 | 24.7, 34.1 | 15.9, 20.7 |
| bring-up word clocks, long route | 3059 | 2425 | 3083 |

rx_logic's training on the model took 3,059 word clocks at tt and 3,083 at ff, against 2,425 at ss, the same counts as on the schematic driver, and against 1,932 to 1,942 on the model before the repair. The logic bench, which has its own lane model, brings the clean link up in 2,425. Why the training on this model takes longer at tt and ff was not looked into.

With the receive path at large signal the pulse does not pay at the slicers on the long route. Its pad eye is 34 to 44 mV larger, but its 1e-12 eye at the slicer input is 0.05 to 0.10 UI narrower than with the pulse off, and its margin at its own best code 0.03 to 0.11 UI smaller, at every corner. The model shows the effect but not its cause. The pulse's overshoot could hold the limiting preamp deeper after a transition and so delay the next crossing, and no run has separated that.

The short route's setting comes from `make short-setting` (Short-route setting below), which was last run on the schematic driver with estimated loads and kept 0.6 mA with the pre-charge off. It was not rerun on the extracted driver. At that setting the CI run's worst short-route margin is 0.857 UI (ss) and its worst short-route pad eye 103.9 mV (ff), above the 96 mVppd floor.

## Pad eye agreement

The model's pad eye was 15 to 17% above the transistor lane's at every corner (521.2 against 446.7 mVppd at tt) while the widths agreed within 1.2%. The term was found by a tt run of the drive deck with its driver into the long route and the receive front, and two PRBS7 periods appended to the edge pattern (`model/decks.py` with 3 mA and pre-charge, a hand run of the committed deck on the corner's header that signoff wrote):

| Driver current taken | Model pad eye (mV, UI) |
|---|---|
| into 100 ohm and the pads (the former characterisation), as an ideal source into the route's fit | 521.2, 0.830 |
| into the long route, the same run's PRBS7 current as it is, into the route's fit | 450.1, 0.835 |
| into the long route, superposed from edges after a single bit or a long run | 260.8, 0.605 |
| into the long route, superposed from edges after runs of 1 to 6 bits or a long run | 448.0, 0.840 |
| transistor far pad of the same run | 446.6 |
| transistor lane at tt (lane bench) | 446.7, 0.835 |

The term is the characterisation load. Into 100 ohm and the pads the driver's near end swings +/-0.30 V. Into the long route it reaches 1.04 V in the second bit of a run, and the driver delivers 4.9 mA in the first UI after an edge where it delivers 6.6 mA into 100 ohm. The headroom of the driver's sources was not measured in this run. The route's fit reproduces the transistor pad from the route's own current within 0.8%, so neither the fit nor the receiver's input admittance holds the error. Because the driver's current then depends on the pattern, a step taken after a run of 12 bits does not serve for an edge after a run of 2 to 6, and the edge pattern holds every run length from 1 to 6 bits.

With the driver characterised into its route, its steps taken one edge at a time still put the pad eye at 3 mA without pre-charge 4.2% low and 8.3% narrow at tt, while the eye with pre-charge agreed within 1.1%, and the model compares those two settings. The steps are therefore fitted over the edge pattern and PRBS7 as the receive path's are. Each drive run holds its own transistor far pad (the lane's receive front at the end of the route), and its eye over the run's PRBS7 bits is the reference below. The model's eye is taken over one PRBS7 period of the model's periodic waveform. Both kinds of step were taken by a script outside the project from the drive sessions of two runs (extracted txdrv with its fingers joined): the model bench at tt and the lane bench at ss, which drives the long route at 3 mA with pre-charge and the short route at 0.6 mA and at the clock lane's setting.

| Corner, route, setting | Transistor far pad (mV, UI) | Steps taken one edge at a time | Steps fitted (the model) |
|---|---|---|---|
| tt, long, 3 mA, pre-charge on | 458.1, 0.830 | 463.2 (+1.1%), 0.835 (+0.6%) | 454.6 (-0.8%), 0.835 (+0.6%) |
| tt, long, 3 mA, pre-charge off | 437.0, 0.900 | 418.8 (-4.2%), 0.825 (-8.3%) | 422.8 (-3.3%), 0.875 (-2.8%) |
| tt, short, 0.6 mA, pre-charge off | 124.2, 0.995 | 123.1 (-0.9%), 0.995 (0.0%) | 123.3 (-0.7%), 0.995 (0.0%) |
| tt, short, 3 mA, pre-charge on (clock lane) | 601.0, 0.995 | 592.5 (-1.4%), 0.985 (-1.0%) | 596.6 (-0.7%), 0.990 (-0.5%) |
| ss, long, 3 mA, pre-charge on | 506.8, 0.860 | 516.4 (+1.9%), 0.870 (+1.2%) | 511.2 (+0.9%), 0.870 (+1.2%) |
| ss, short, 0.6 mA, pre-charge off | 147.9, 0.995 | 146.2 (-1.2%), 0.990 (-0.5%) | 146.4 (-1.1%), 0.995 (0.0%) |
| ss, short, 3 mA, pre-charge on (clock lane) | 708.9, 0.995 | 695.8 (-1.8%), 0.990 (-0.5%) | 700.5 (-1.2%), 0.990 (-0.5%) |

The fit narrows the width error without the pre-charge from 8.3% to 2.8% and brings every other height and width within 1.2%. Grids of 32, 64 and 128 points a UI and windows of 7, 9 and 12 UI gave heights within 1.2% of each other at tt and widths within 0.010 UI, so the fit is not limited by its grid. What holds the remaining 3.3% of height and 2.8% of width without the pre-charge was not found. With the final values left free, the fit gave 448.8 mV (-2.0%) with the pre-charge and 422.4 mV, 0.875 UI without it at tt, much as the settled fit does on PRBS7, but it drifted on 1010 (Design failures).

## Receive path accuracy

The drive deck was also run by hand at tt and at ss (the corner's header from the lane bench's run at that corner) with its long-route case alone and two PRBS7 periods after the edge pattern, and the model's slicer input was compared with the transistor slicer input over the second period. The settled swing agrees (+/-0.71 V in both). Crossings are given as their circular mean after the bit boundary and their spread, in UI:

| Slicer input | tt mean, spread | ss mean, spread |
|---|---|---|
| transistors | 0.811, 0.329 | 0.151, 0.348 |
| responses taken one edge at a time | 0.850, 0.278 | 0.247, 0.272 |
| responses fitted over the edge pattern and 158 bits of PRBS7 | 0.811, 0.317 | 0.146, 0.338 |

Responses taken one edge at a time cross late after every run length (0.03 to 0.08 UI at tt, except a single bit after a single bit at -0.005 UI), so the edges' interaction in a limiting stage reaches further back than the run before them. Three other compositions of the taken responses did not remove the offset at tt: each response moved by the change of its pad crossing (0.049 UI late), the responses superposed behind an inverse limiter and limited again (0.039 to 0.046 UI late), and each stretch between edges taken from the measured waveform of its own kind (0.031 UI late). A Wiener-Hammerstein fit (a pole, a tanh limiter and two poles) put the mean crossing within 0.002 UI, but its crossing spread was 0.215 UI against 0.303 UI. The least-squares fit holds the mean crossing within 0.005 UI at both corners and the spread within 0.012 UI, and it is the model now.

## Sampling phase against the transistor lane

The lane bench (Lane bench, Results) runs the model at its one setting and compares its sampling phase at rx_logic's code with the transistor lane's at that code. The project row `lane_sample_phase` holds the model's phase less the lane's, for the slicer of larger magnitude, within -0.03 to +0.03 UI at every corner. In the `.ci/run` of the drawn driver it is +0.004 UI at tt (code 26), +0.019 UI at ss (code 15) and -0.009 UI at ff (code 2). In the CI run on the schematic driver with estimated loads it was +0.001, +0.013 and -0.018 UI at the same codes, and on the driver before its repair +0.001, +0.015 and -0.013 UI (codes 5, 15 and 2), against 0.086, 0.102 and 0.051 UI late before the receive path was characterised at large signal. The crossing spread at the slicer input is 0.285, 0.320 and 0.214 UI in the model against 0.300, 0.336 and 0.222 UI in the lane.

With the driver's steps fitted and the clock lane at its own setting, the lane bench at ss gave +0.012 UI on the long route at code 15 and -0.019 UI on the short route at code 12 (+0.013 and -0.021 UI with the drive runs at a 10 ps step in one session), where the project row `lane_short_sample_phase` holds the same limits. The short route's error was not separated into its data crossing, its clock lane's pad crossing and the clock lane's receive delay, which the model takes from the long route's clock lane (Assumptions).

While the clock session took clkb's offset at every code in its sweep, the error was +0.006 UI at tt, -0.013 UI at ff and +0.030 UI at ss, at the row's limit. At ss the even slicer was 0.014 UI off and the odd slicer 0.030 UI, because clkb followed clk by 517.7 ps at code 15 in the clock session and by 510.2 ps in the lane. Scratch copies of the clock session deck, on the header of the lane bench's run at the corner, separated the cause. A run that holds a code held it from the start for 100 ns at ss and 80 ns at tt and ff, and its offset is the mean over its last 20 ns:

| Run (ss unless stated) | clkb's offset (ps) |
|---|---|
| clock session's sweep, code 15, 3.8 ns after its step | 517.7 |
| clock session's sweep, all codes | 502.2 to 517.7 |
| code 15 held, loops held at the session's levels until 9.5 ns | 510.2 |
| code 15 held, loops held at the lane's levels | 510.2 |
| code 0, 13 or 31 held | 510.2, 510.2, 510.0 |
| sweep with the loops held at their settled code-0 levels | 517.7 at code 15, within 0.1 ps of the committed sweep from code 9 on |
| transistor lane at code 15, from 35 ns | 510.2 |
| tt: code 0, 5 or 31 held; lane at code 5 | 505.0, 505.0, 505.0; 504.8 |
| ff: code 0, 2 or 30 held; lane at code 2 | 502.2, 502.2, 502.2; 502.2 |

Held at one code, the clock session settles to the lane's offset at every corner, so its load and spine are not the difference, and the level at which the loops start does not matter past the first codes. The sweep is the cause. Each code step lengthens or shortens the clk pulse that straddles it, which kicks the duty loops, and the edge measured at a code leaves dly 3.3 to 4.2 ns after its step at ss, while the loops still move. Within one code the offset drifted by up to 7 ps. The sweep had put the offset at 507.3 ps at tt (code 5) and 507.7 ps at ff (code 2). With the offset taken after the sweep (Characterisation runs), the clock session gives 504.9 ps at tt, 510.0 ps at ss and 502.2 ps at ff against the lane's 504.8, 510.2 and 502.2 ps, and clk's duty error 0.06%, 0.35% and -0.21% against the lane's 0.06%, 0.39% and -0.23%.

clk's rising edge moves much less with the loops. The sweep's delay lies within 3 ps of the settled delay at codes 0, 13, 15 and 31 at ss (2.9 ps short at code 15) and within 0.4 ps at tt code 5 and ff code 2, so the delay is still taken in the sweep. What remains at ss is common to both slicers (0.014 UI late at code 15), and no run has yet found its cause.

## Run time

The CPU time of a run is the user and system time of every process that `signoff sim` started, from `/usr/bin/time -v` around it. Each session's time is ngspice's own analysis time from `rusage all`, which every transient deck runs after its analysis. Other jobs shared the machine in every run, so the same session's time moved by up to 8% between runs (the clock session at ss took 448 s and 486 s with the same 93,155 Newton iterations). Iterations and time points do not depend on that load, and the table gives both. The runs below were made with the extracted txdrv and its fingers joined, two sessions side by side.

| Model bench run | tt before | tt now | ss before | ss now |
|---|---|---|---|---|
| CPU time (minutes) | 20.3 | 15.3 | 23.4 | 18.0 |
| wall time (minutes) | 14.9 | 8.6 | 15.8 | 10.3 |
| drive runs, analysis time (s) | 846 | 533 | 891 | 573 |
| drive runs, time points and Newton iterations | 25,217 and 85,402 in one session of four cases | 14,316 to 14,708 and 52,151 to 53,961 in each of four sessions | 25,101 and 83,619 in one session | 13,894 to 14,076 and 48,656 to 49,966 in each of four sessions |
| clock session, analysis time (s) | 311 | 315 | 448 | 486 |
| clock session, time points and Newton iterations | 19,270 and 74,355 | the same | 25,093 and 93,155 | the same |

In every session the device load takes about three quarters of the analysis time (606 s load, 72 s factor, 21 s solve and 56 s truncation error of 836 s in the drive run at tt before, and 231, 30, 9 and 13 s of 310 s in the clock session at tt), and both transients took 10 ps steps, their maximum, through most of the run: 25,217 time points over 221 ns in the drive run, where 10 ps steps alone give 22,140, and 19,270 over 170 ns in the clock session. The time of each session therefore goes with its device count, its simulated time and its maximum step. The drive run held four cases of 228 transistors (txdrv, rxpre and both slicers) behind one txser of 250, the clock session about 960 transistors, among them dly's 512. The rest of a run (the receive session's 9 s, three trainings in Icarus of about 9 s each, the fits and the route's vector fits) comes to about a minute.

Two changes were kept:

- The drive runs take a 20 ps maximum step. A copy of the four-case drive deck at tt took 14,936 time points and 55,424 iterations at 20 ps against 25,217 and 85,402 at 10 ps. At 40 ps it took 11,719 and 46,112, but moved the short route's pad eye width by 0.010 UI and the long route's pad eye by 1.6 mV, against 0.3 mV and no width at 20 ps.
- Each drive case runs in a session of its own with its own txser, and the clock session starts first. The four single-case decks and the four-case deck, run side by side over their first 60 ns at 20 ps, took 150 s and 145 s of CPU time, so the split costs about as much as it balances: the drive runs now share the second core with the clock session, and the bench's wall time fell by 35 to 42%. Before, the first case's txdrv loaded the serializer and the others were driven by ideal copies of its outputs. Now every txdrv loads its own serializer. The transient's first point gives the serializer's operating point, so the separate `.op` (about 9 s) is gone.

Against the runs before them, the two changes together moved the model bench's figures by:

| Figure | tt before | tt now | ss before | ss now |
|---|---|---|---|---|
| margin_long_ui (code) | 0.633 (26) | 0.633 (26) | 0.597 (15) | 0.598 (15) |
| margin_long_pce_off_ui (code) | 0.732 (26) | 0.735 (26) | 0.641 (15) | 0.649 (15) |
| margin_short_ui (code) | 0.879 (23) | 0.881 (23) | 0.896 (12) | 0.902 (12) |
| width_1e12_long_ui, pre-charge on and off | 0.656, 0.749 | 0.655, 0.750 | 0.623, 0.669 | 0.624, 0.672 |
| margin at the setting's own best code, pre-charge on (code) and off (code) | 0.635 (4), 0.732 (26) | 0.636 (4), 0.735 (26) | 0.597 (15), 0.641 (15) | 0.598 (15), 0.649 (15) |
| pad eye, long route, pre-charge on (mV, UI) | 454.6, 0.835 | 453.9, 0.835 | 511.2, 0.870 | 510.0, 0.865 |
| pad eye, long route, pre-charge off (mV, UI) | 422.8, 0.875 | 421.9, 0.870 | 485.7, 0.885 | 485.0, 0.885 |
| pad eye, short route (mV, UI) | 123.3, 0.995 | 123.3, 0.995 | 146.4, 0.995 | 146.4, 0.995 |
| model sampling phase, even and odd (UI) | 0.526, 0.536 | 0.525, 0.535 | 0.521, 0.542 | 0.520, 0.541 |
| crossing spread at the slicer input, long route (UI) | 0.285 | 0.284 | 0.320 | 0.318 |
| slicer input after a long run, long route (mV) | +/-737.3 | +/-737.3 | +/-710.8 | +/-710.8 |

Every other figure of the bench (the clock lane's, the receive session's, the code steps and the bring-up word clocks) stayed the same, because the clock and receive sessions did not change. The largest moves are 0.008 UI in the margin without the pre-charge at ss and one 0.005 UI step of the pad eye's width.

Tried and not kept, each on a copy of a deck from these runs with the other sessions' results unchanged:

| Change | Work saved | What it moved | Why not kept |
|---|---|---|---|
| clock session at a 20 ps maximum step (tt) | 20% of its iterations (59,360) | model sampling phase +0.013 UI, margin_long_ui -0.027 UI, clock pad swing -2.1 mV, slicer aperture +0.9 ps, code steps up to +0.5 ps, best code without the pre-charge from 26 to 4 | the sampling phase is held against the transistor lane within 0.03 UI |
| 3 ns a code at tt, the sweep moved 0.35 ns later so that the clock edge enters clkrx 0.17 ns after each change | 32 ns of the 170 ns session | the clock path failed at code 27, whose edge reached the slicers 3.016 ns after its change | the clock lane's 1 GHz puts each code's edge at the same phase only for a whole number of ns a code, and 4 ns (tt) and 5 ns (ss) are the least that hold code 31's edge (2.94 ns from clkrx's input at tt, 3.81 ns at ss) |
| shorter hold after the sweep, read from the clock session's raw file | 5 to 15 ns of the session | clkb's offset at tt 504.54, 504.80 and 505.00 ps after holds of 10, 15 and 20 ns; at ss 510.27, 510.84, 510.54 and 510.41 ps after 20, 25, 30 and 40 ns, its two half windows 0.90 ps apart after 20 ns against the 1 ps that fails the run | under 0.001 UI of phase, but at most 2% of the bench, and at ss the drift check would sit near its limit |
| `reltol=2e-3` in the drive runs (tt, long route) | 5% of their iterations (49,522 against 52,240 without the pre-charge) | margins by up to 0.002 UI, pad eyes by up to 0.5 mV | too little for a looser tolerance |
| the serializer's output from the first case's run copied into the other cases as a PWL source, in place of a txser in each | the txser in three of four sessions | every PWL corner became a breakpoint: 17,948 time points over 60 ns against 3,753, and 40% more CPU time | costs more than it saves |
| the fit over 127 bits of PRBS7 in place of 160, tried by fitting the runs' first 393 bits | 16.5 ns of each drive run | margin_long_pce_off_ui -0.086 UI (its code 26 to 5), crossing spread +0.022 UI, width_1e12 -0.017 and -0.030 UI | the fit needs the bits it has, so the edge pattern was not shortened either |

Only the drive runs' maximum step was found to trade time for little accuracy. The clock session is now the longest session at every corner, and its sweep of 32 codes at a whole number of ns a code sets its length. A sweep whose codes each hold the least whole number of ns that passes their own edge (3 ns for codes 0 to about 16 at tt, with the sweep moved later) would save about 10% of it, and was not tried, because the spare before the next code change would shrink from 0.5 ns to 0.3 ns and the clock path at ff was not measured.

The model bench on the fault's copy at ss took 20.1 CPU minutes and 14.1 minutes of wall time before these changes (Receive path slips), and was not rerun. A fault reruns its row at every corner, so in CI the fault costs about what three model bench runs cost.

Before the driver's steps were fitted, the model bench ran once at each corner with `ALAVEK_SPICE_SESSIONS=1` (sessions one after the other) while two to six other ngspice runs shared the machine: 397 s at tt, 403 s at ss and 492 s at ff, so its CPU time is about its wall time. Before the clock session held code 31 after its sweep it took 356, 382 and 404 s. The hold adds 40 ns (tt, ff) or 50 ns (ss) to that session, which took 140 to 180 s in these runs and in the lane bench's against 96 to 138 s before. With the former characterisation the bench took 299 to 334 s with one to three other benches beside it, and 487 to 536 s in the last CI run, with two sessions side by side. The drive session with three cases (long route with pre-charge on and off, short route) and the 426-bit pattern is the longest session, and with two sessions side by side the bench's wall time is set by it. The fit of each case's receive path takes about 3 s. In the `.ci/run` of the drawn driver, with two sessions side by side and up to eight simulations on eight cores, the bench took 1421 s at tt, 1402 s at ss and 1486 s at ff, against 356 s, 348 s and 361 s in the CI run on the schematic driver. The extracted driver holds about 975 devices (each finger a device) and 1,045 capacitors against the schematic's 162 devices, which is the likely cause, but its share was not measured apart.

## Short-route setting

`make short-setting` runs the model bench at tt, ss and ff with every setting (`ALAVEK_SHORT_SWEEP=1`) and takes the lowest current, pre-charge off ahead of on, whose short-route margin holds 0.3 UI at all three corners and whose worst pad eye stays at least 96 mVppd (20% above the receiver's tested 80 mVppd). It was rerun on this model with the repaired driver, before the clock session read clkb's offset with the loops settled, with `ALAVEK_SPICE_SESSIONS=1` and the three corners side by side (18 minutes, with up to six other ngspice runs on the machine), and printed:

| Setting | Worst margin over tt, ss, ff (UI) | Worst pad eye (mV) |
|---|---|---|
| 0.6 mA, pre-charge off | 0.858 | 103.7 |
| 0.6 mA, pre-charge on | 0.833 | 103.6 |
| 1.2 mA, pre-charge off | 0.806 | 199.5 |
| 1.2 mA, pre-charge on | 0.833 | 199.4 |
| 3 mA, pre-charge off | 0.765 | 500.4 |
| 3 mA, pre-charge on | 0.771 | 500.8 |

It chose 0.6 mA with the pre-charge off, as the linear model had. On the linear model, with the driver before its repair, the same sweep gave a worst margin of 0.873 UI and a worst pad eye of 103.8 mV for that setting, and the earlier runs that set up the model gave:

| Setting | Margin at the centred code, tt, ss (UI) | Margin at rx_logic's code, tt, ss, ff (UI) | Pad eye, tt, ss, ff (mV) |
|---|---|---|---|
| 0.6 mA, pre-charge off | 0.881, 0.887 | 0.867, 0.887, 0.926 | 121.7, 143.1, 103.8 |
| 0.6 mA, pre-charge on | 0.881, 0.885 | 0.864, 0.885, 0.924 | 120.6, 142.0, 102.2 |
| 1.2 mA, pre-charge off | 0.886, 0.890 | 0.869, 0.890, 0.932 | 235.4, 277.5, 199.5 |
| 1.2 mA, pre-charge on | 0.886, 0.886 | 0.867, 0.886, 0.930 | 235.1, 276.7, 199.1 |
| 3 mA, pre-charge off | 0.888, 0.893 | 0.872, 0.893, 0.933 | 588.2, 674.5, 500.5 |
| 3 mA, pre-charge on | 0.889, 0.889 | 0.869, 0.889, 0.933 | 589.2, 686.0, 501.1 |

The short route therefore takes 0.6 mA with the pre-charge off (isel = 01, pce = 0) at every corner. On the model of that sweep its worst margin is 0.858 UI and its worst pad eye 103.7 mVppd, 8 mV above the 96 mVppd floor. `model.link.SHORT` holds the setting for both benches, and the margins are nearly equal across settings because the short route's eye is wide open in time at every current. In the CI run of commit 544920d the lane bench's run at ss carried the short route's transistor lane at this setting, with its clock lane at 3 mA with pre-charge: 0 errors in 128 bits at code 12, a pad eye of 148.1 mV and 0.995 UI against the model's 146.4 mV and 0.995 UI, and a sampling phase error of -0.019 UI (Lane bench, Results). The setting sweep has not been rerun since the driver's steps were fitted and the short route's clock lane took its own setting. The model's short-route margin at that setting is 0.902 UI at ss, against 0.857 UI in the CI run, where the clock lane ran at 0.6 mA.

## Receive path slips

The model's circuit fault is the slicer's input pair and its kickback cancellers drawn 3 um long in place of 0.3 um (`slicer_pair_long`, patch `tests/faults/slicer_pair_long.patch`, which must fail `model_margin_long`). It shuts the long route's eye at the slicer at ss, which the bench now gives as width and margin 0 (Statistical eye and margin). Applied to a copy of the project and run through the model bench at ss (extracted txdrv with its fingers joined, two sessions side by side, 20.1 CPU minutes and 14.1 minutes of wall time), it gave:

| Figure at ss | Slip | Without the slip |
|---|---|---|
| margin_long_ui (3 mA, pre-charge on) | 0.000 | 0.597 (lane bench at ss) |
| width_1e12_long_ui, pre-charge on and off | 0.000, 0.123 | 0.623, 0.669 (CI run of the drawn driver) |
| margin_long_pce_off_ui | 0.019 | 0.622 (CI run of the drawn driver) |
| margin_short_ui (0.6 mA, pre-charge off) | 0.635 | 0.896 (lane bench at ss) |
| crossing spread at the slicer input, long route (UI) | 0.898 | 0.320 (lane bench at ss) |
| slicer input after a long run, long route (mV) | +/-604.8 | +/-710.8 (lane bench at ss) |
| preamp_bandwidth_ghz, from the receive session's .ac | 0.43 | 1.55 (CI run of the drawn driver) |
| pad eye, long route, pre-charge on (mV, UI) | 511.2, 0.870 | 511.2, 0.870 (lane bench at ss) |

The row is caught at ss, and the bench ran to its end and printed every figure. The slip was not run at tt or ff, where the faster devices may leave an open eye, and signoff's own run of the fault (`signoff run` with `--only faults`, three model bench runs) was not made. A fault reruns its row at every corner of the row, so in CI it costs about 60 CPU minutes (the model bench's 19.8 CPU minutes at tt, and 20.1 at ss with the slip, ff taken as tt). The model bench is the shortest bench that prints a model row. An earlier run of the slip at ss, with the driver's steps left free at their ends (Design failures), gave the same 0.000 UI on the long route, 0.053 UI without the pre-charge and 0.706 UI on the short route, in 25.2 CPU minutes.

Before a shut eye was a figure, the slips below were tried, and none served, because a slip that slows the receive path moves `model_margin_long` at ss by less than 0.3 UI until the slicer eye closes completely, and a shut eye stopped the bench. Each slip below was applied to a copy of the project and run through the model bench at ss with txdrv's schematic (`signoff sim signoff/alavek.toml model --corner ss --schematic`, one ngspice session, about 12 minutes a run). The bandwidth is the preamp's -3 dB point from a scratch .ac deck of rxterm, rxpre and both held slicers with their 20 fF routes, on the same ss header, at 0.9 V input common mode.

| Slip | Preamp bandwidth (GHz) | margin_long_ui | width_1e12_long_ui | Crossing spread (UI) |
|---|---|---|---|---|
| none | 1.54 | 0.593 | 0.623 | 0.319 |
| slicer input pair 10/3 um in place of 10/0.3 um | 0.49 | 0.357 | 0.378 | 0.519 |
| slicer input pair 100/0.3 um | 0.45 | eye shut | | 0.645 |
| slicer input pair and kickback devices 3 um long | 0.43 | eye shut | | 0.663 |
| 2 pF in place of 2 fF on both fold nodes of rxpre | | fit failed | | |

In the row without a slip, the margin, width and spread are the CI run's on the schematic driver before txdrv was drawn. On the extracted driver the bench gave 0.595 UI at ss in a scratch `signoff run` with one ngspice session, which took 2048 s. Where the eye is shut the bench stopped with "the slicer input is shut: no latency labels every bit", and the noise-free slicer input of the model, read at every phase of the UI and every latency, misread at least one of the 127 bits. With the fold-node capacitors the fit of the receive path's edge responses left 0.144 V rms, more than the 5% of the swing that the bench allows. The long route's eye therefore goes from 0.378 UI to none between 0.49 and 0.45 GHz of preamp bandwidth, and a slip must land in that band at ss to fail the row without stopping the bench. Not run: the same slips at tt and ff, and any of them on the extracted driver except the 10/3 um pair, whose run with one session passed the bench's 30-minute limit at ss and was stopped by signoff.

Slips in dly's duty loops were run the same way, on the extracted driver with its fingers joined, at ss with two sessions. With the clkb integrator's inputs crossed, the loop rails. The deskew bench at tt then gave a duty error of 3.15%, and the model bench at ss gave `model_margin_long` 0.467 UI, with the even and odd sampling phases at 0.456 and 0.502 UI and code 15 trained against a best code of 16 (0.556 UI). With the clk integrator's inputs crossed, the deskew bench at tt gave 4.90%. The model bench at ss then stopped with "clock path delay does not rise at code 4", and with both loops crossed at code 3. Neither serves as the fault.

## Design failures

- The first step windows ran 14 UI over 12-bit runs, so each window held the next edge and the forced final value bent every step. The window is now 12 UI.
- The code sources changed one code period early, and the delay of each code was paired with the first clk edge after the input edge, which is the edge of the previous code still in the line. The code now changes at the stated time and each input edge is paired with the clk edge nearest the previous code's delay, which the 0.1 ns settle keeps unique. With a 4 ns code period the edge at codes 30 and 31 left dly after the next code change at ss, so the period is now 5 ns.
- An inverted driver current gave a latency from the wrong edge and a valid-looking model. The latency search now rejects an output that first moves against the data.
- The driver was first taken as a Norton source with its output admittance from an .ac at the operating point (I_N = i_d + Y_d v_d, Y_d at the near end of the route). Y_d grows from 0.13 mS at 10 MHz to 6 mS at 10 GHz with the pre-charge on, mostly through Cp and the bridge switches, and with it the model's pad eye at tt was 272 mV and 0.67 UI against 440 mV and 0.83 UI on transistors. A single G + jwC fit (1.6 mS, 190 fF) gave 449 mV and 0.935 UI, but only because a long-run level about 15% low cancelled a crossing spread about half the transistor's. Taken as an ideal current source, the driver gave 504 mV and 0.825 UI on the same run, and that was the model until the driver was characterised into its route. The small-signal admittance of the static bridge evidently does not hold while it switches.
- The clock lane's crossing was first taken through the data lane's preamp, which carries two slicers, while the clock lane's preamp drives clkrx's smaller inputs. The model's sampling phase came out 0.09 UI later than the transistor lane's at tt. The receive session now gives the clock lane's own preamp gain, which did not remove the offset (0.085 UI at tt in the next run), so its cause is still open. The first try took that gain from the running clock_rx, whose operating point has the whole clock swing at its input, and read 0.42 V/V; an idle copy on the small-signal source now gives it.
- The first code sweep started at 3.9 ns. With the duty-correcting stage in dly the first three codes were measured while the clock path was still settling from start (odd offset 624 ps and duty error 12% at code 0 at ss, against 500 ps and under 1% later), so the sweep now starts at 23.9 ns and the model rejects a delay that does not rise with the code.
- The lane description first counted both delays from the host's bit boundary (t_c + D(c) and t_d). rx_logic's ring model takes `code_delay_ps` as the clock path that dlyring copies, so it saw 0.9 ns too much, and with that description it settled on code 31 at tt on both routes, the cut end of the upper passing run, where the model left 0.077 UI on the long route. Counted from the clock crossing, the same run gives code 24 and 0.719 UI.
- `.options klu` on the receive session, which then held .ac and .noise as well, ran about twice as slow as the default solver at ff. The clock path's transient now has its own session with KLU.
- With the demultiplexers left out of the clock session, its operating point failed under KLU at ff (timestep too small at the initial point, on a body node of clkrx's preamp), while the default solver and the whole lane_rx converged. 1e12 ohm from every node to ground (`.options rshunt=1e12`) lets it converge; at tt every figure of the model bench was the same with and without it.
- With the code sweep from 23.9 ns and the loops started at their clamps, codes 0 to 3 at ss and code 0 at ff were still measured before the loops had settled: against a run that held code 0 for 36 ns, the delay was off by up to 11 ps and clkb's offset by 32 ps. With the loops held at their settled levels until 5.5 ns and the sweep from 11.9 ns, code 0 is within 1.5 ps and 4 ps of that run. The ss model moved with it: margin_long_ui 0.744 to 0.746, margin_long_pce_off_ui 0.678 to 0.709 (its code 14 to 13), and code_step_min_ps at ff 14.7 to 15.7.
- An `.ic` on dly's duty loop integrators did not shorten the settling, because while the clock is stopped they run back to their clamps within 3 to 11 ns. A hysteretic switch that held them instead broke the operating point at ff under KLU, and the ff model bench ran into its 30-minute limit. A B source whose 10 ohm conductance fades out over 10 ps holds them now, and converges at every corner.
- The model's pad eye was 15 to 17% above the transistor lane's at every corner, because the driver was characterised into 100 ohm and its pads while the long route's near end swings to 1.04 V. It is now characterised into its route (see Pad eye agreement).
- With the driver into its route and only four kinds of edge (after a single bit or a long run), the model's pad eye at tt was 260.8 mV against 446.6 mV on transistors, because the driver's current after an edge depends on the run before it. Edges after runs of 1 to 6 bits each have a response now, which gives 448.0 mV.
- The first edge pattern with every run length began each short run right after a long edge, so the long edges taken were followed by a single bit and their windows held the next edge. Every edge taken is now followed by 12 bits.
- The slicer input was first counted from its own bit latency while the clock lane's pad was counted from the driver current's, so the data crossing came out two UI early against the clock and no latency labelled every bit. Both are now counted from the driver current's latency.
- With the clock lane in the clock session, the clock path's whole periods were first counted from the first edge at clkrx's input, which clkrx does not pass, so every delay was one period long and code 19's edge left dly after the next code change at tt. A missing clock lane pulse now marks the edges. At ss the clock path also loses the first edge after the gap, and passes no edge that enters clkrx before 4.4 ns, so the edges ahead of the gap are paired, the missing pulse is the fourth, and the duty loops are held until 9.5 ns.
- clkb's offset was first taken at every code in the sweep, 3.3 to 4.2 ns after the code step at ss, while the duty loops still moved from the step's kick. It lay up to 8 ps from where the loops settle (517.7 against 510.2 ps at code 15 at ss), and the model's sampling phase at ss sat at the limit of `lane_sample_phase` (+0.030 UI). Code 31 now holds after the sweep, and the offset and clk's duty are taken with the loops settled (see Sampling phase against the transistor lane).
- The receive path's responses were first taken one edge at a time, as the driver's then were. Their sum crossed later on PRBS7 than the transistor receive path, 0.040 UI at tt and 0.096 UI at ss, and the lane bench found the model's sampling phase 0.032 UI (tt) and 0.080 UI (ss) early against the transistor lane, with 0.014 UI at ff. Moving each response by its pad crossing, superposing behind an inverse limiter, and taking each stretch from its own kind's waveform did not remove it. The responses are now fitted by least squares over the edge pattern and 160 bits of PRBS7 (see Receive path accuracy).
- A slicer input that never opened stopped the model bench (the data crossing raised where no latency labelled every bit, and the evaluation raised where the eye was shut at 1e-6), although the width already gave 0 for a shut eye. A circuit slip that shut the eye therefore stopped the bench instead of failing a model row, and no slip could serve as the model's circuit fault. A shut eye now gives width and margin 0 (Statistical eye and margin).
- The model drove the short route's clock lane at the data lane's setting (0.6 mA without pre-charge), while the transistor lane drives the clock lane at 3 mA with pre-charge on both routes. The clock lane's pad crossing now comes from a driver at its own setting into the route of the lane (Clock lane).
- The driver's steps were taken one edge at a time while the receive path's were fitted over the pattern, and the model's pad eye at 3 mA without pre-charge was 8.3% narrower than the transistors' at tt (0.825 against 0.900 UI), on the figures by which the model compares settings. The driver's steps are now fitted as well (Pad eye agreement).
- The driver's fitted steps were first left free at their ends, as the receive path's are. On PRBS7 they agreed with the transistor far pad, but their final values did not cancel on 1010, which the clock lane sends and the fitted run does not hold: over the three periods that the model builds, the 1010 current drifted to -8.2 to 2.2 mA against -5.0 to 4.8 mA from the steps taken one edge at a time, and the long route's clock crossing at ss moved by 285 ps. The lane bench at ss then gave rx_logic code 22, where the transistor lane sampled 0.07 UI ahead of the data crossing (sample_phase_even_ui 0.929, sample_phase_error_ui -0.417 UI) and made 25 errors in 128 bits, while the short route's lane, whose clock lane drifted less, passed with 0 errors and +0.010 UI. Each step now ends at the settled swing, and the 1010 crossing lies within 0.6 ps of the one from the steps taken one edge at a time.
