# Lane bench

The lane bench (`python3 lane/lane.py lane --short-at ss`, bench `lane` in `signoff/alavek.toml`) runs one data lane and the clock lane through the long route with every block of the data path as transistors, at the deskew code that rx_logic chose on the model, and compares the bits recovered with those sent. At ss, the corner of least model margin on the short route, the same run also carries a second transistor lane through the short route at that route's setting (0.6 mA without pre-charge), so the short route needs no characterisation of its own. The bench first does what the `model` bench does (see the link model note) at each route's setting: it characterises the blocks at its own corner, runs the model and hands the model's lane description to rx_logic's training in Icarus (`logic.train.train`). It prints the model's margin, code, pad eye, sampling phases and crossing spread for each route, and the model inputs taken from the corner's runs, and none of the model bench's other figures. signoff runs it once a corner and passes the corner's model header and the cells' netlists in `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The script writes its decks, logs and raw files into `$SIGNOFF_DIR` and exits non-zero if a simulation, a measurement or the training fails.

## Deck

| Part | What the deck holds |
|---|---|
| host side | two `lane_tx` (txser and txdrv), one for data at the route's setting (isel = 11, pce = 1 on the long route, isel = 01, pce = 0 on the short route) and one for the clock lane's 1010 at isel = 11, pce = 1 on both routes, en = 1 |
| host clocks | ck1, ck2 and ck4 with complements for each serializer, 50 ohm sources with 50 ps edges, rising together every 4 ns from 1 ns |
| data | PRBS7 (x^7 + x^6 + 1, seed all ones unless `--data-seed` says otherwise) as bytes on d0..d7 (d0 first on the wire), 50 ohm sources with 50 ps edges, launched 400 ps after each ck4 rising edge |
| routes | `route_long` or `route_short` for each lane, with the 200 fF pads at both ends |
| clock lane receiver | `clock_rx` (rxterm, rxpre, clkrx) driving two spine arms of nine 100 um RC segments (5 ohm, 20 fF), a replica of dly's input stage on every tap but the far one |
| data lane receiver | `lane_rx` (rxterm, rxpre, two slicers, dly, rxdiv, two rxdemux) on the far tap, 0.9 mm from the clock lane |
| loads | every q and ck4 output drives a minimum NMOS gate and 8 fF of wire, for the lane logic's flops |
| bias | 50 uA into each ibias from a supply that is not counted |
| supplies | one source for each block group of the data lane, for the energy figure; the clock lane and spine share one |
| reset | rstn released at 6.3 ns through 50 ohm |

The transient runs for 103 ns with a 10 ps maximum step and `.options klu`. The two routes' lanes are two decks, simulated side by side. Only the nets that the figures need are saved. The code is fixed for the whole run, and the data sent is chosen only after training, so the code does not depend on what is sent.

## Figures

| Figure | Meaning |
|---|---|
| bit_errors, bits | both demuxes are sampled 50 ps before each of 16 ck4e rising edges from 35 ns (see below), where the odd outputs have about 1.3 ns of setup (see `rxdemux.md`); the eight outputs are taken as serial bits 0 to 7 in the order even q0, odd q0, even q1, odd q1, even q2, odd q2, even q3, odd q3, with one word lag common to all eight, and every mismatch with the PRBS7 sent counts (`sim.measure.compare_slots`) |
| eye_height_mv, eye_width_ui | differential voltage at the receiver pads over the compared window, folded at the bit boundary found from its own crossings and labelled with the bits sent; height is the largest inner opening (lowest one less highest zero), width the span of phases around it in which every one lies above 0 V and every zero below |
| eye_height_error_pct, eye_width_error_pct | the model's pad eye at the route's setting (`pad_eye_height_mv`, `pad_eye_width_ui`, the same measure over a whole PRBS7 period) against the transistor pad eye, magnitude in % of the transistor figure |
| deskew_code, sample_phase_even_ui, sample_phase_odd_ui | the code that rx_logic chose and each slicer clock's phase after the mean data crossing at its input, in UI; `model_phase_even_ui` and `model_phase_odd_ui` give the model's own phases at that code |
| sample_phase_error_ui | the model's phase less the lane's for each slicer, brought into -0.5 to 0.5 UI, the one of larger magnitude with its sign |
| crossing_spread_ui | peak-to-peak spread of the zero crossings at the slicer input about their circular mean, in UI; `model_crossing_spread_ui` is the model's |
| energy_pj_per_bit | energy drawn by txser, txdrv, rxpre, both slicers, both demuxes, rxdiv and dly over the compared window, per bit time; energy_BLOCK_pj gives each part |
| clock_duty_error_pct | the duty error of clk or clkb at the slicers (high time over period less 50%), whichever is larger |

The short route's transistor lane prints the same figures with `_short` before the unit (`bit_errors_short`, `bits_short`, `eye_height_short_mv`, `eye_height_error_short_pct`, `sample_phase_error_short_ui`, `energy_pj_per_bit_short` and so on), and its model figures likewise (`margin_short_ui`, `code_short`, `pad_eye_height_short_mv`, `model_phase_even_short_ui`). The rows `prbs_short` and `prbs_short_bits` and the project rows `lane_short_sample_phase` (within 0.03 UI), `lane_short_eye_height_agreement` and `lane_short_eye_width_agreement` (within 20%) read them at ss. The long route is measured and printed first, so a failure on the short route cannot hide its figures.

The bits, the eye and the phases are measured and printed before the energy, so a fault in a supply current cannot hide them. A block that draws almost nothing gives a figure, not a failure: with 1010 data each demux slot sees constant data and vdd_dmx averages -0.02 uA. Only an energy below -5 fJ a bit, a supply that takes energy back, fails as a current of the wrong sign. The compare takes the word lag with the fewest errors. A sent pattern that repeats within the compared bits lets a second lag, less than 64 bits away, do as well, so 1010 or a repeated marker word cannot fix the word lag, and the compare reports such a pattern as not comparable. PRBS7 repeats after 127 bits, so its next equal lag is 127 bits away.

The compared bits are the 128 sent bits that the 16 words sampled from 35 ns hold (one word more is simulated, so the last ck4e edge falls inside the run at any divider phase), from bit 46 of the PRBS7 sent at tt, bit 50 at ss and bit 51 at ff (`first_bit_compared`). The bits sent before them are not compared, because until then the lane is still starting: rstn is released at 6.3 ns, dly's duty loops are held until 13 ns, the first word after the dividers start carries a stale q0, and a window that starts before 33 ns finds a pad eye 2 mV smaller. A bit error there would show in a longer run, not in this one.

`tests/test_measure.py` and `tests/test_lane.py` hold known-answer tests of each measurement.

## Results

The lane bench ran at ss (`signoff sim signoff/alavek.toml lane --corner ss`), with the long and the short route's transistor lanes in the one run. The figures below are from its last run, with each drive case in its own session at a 20 ps maximum step (Run time). txdrv is simulated from its netlist extracted from the Magic layout (capacitance only) with its parallel fingers joined (`make extracted`), and every other block from its schematic with junction areas and estimated wire loads. Each route's code comes from rx_logic trained in Icarus on that route's model, and 128 bits were compared on each route.

| Figure at ss | Long route (3 mA, pre-charge on) | Short route (0.6 mA, pre-charge off) |
|---|---|---|
| bit_errors / bits | 0 / 128 | 0 / 128 |
| first bit compared | 50 | 48 |
| deskew_code (rx_logic) | 15 | 12 |
| eye height and width at the pad | 509.6 mV, 0.860 UI | 148.1 mV, 0.995 UI |
| model pad eye | 510.0 mV, 0.865 UI | 146.4 mV, 0.995 UI |
| eye height and width error | 0.1%, 0.6% | 1.2%, 0.0% |
| sample phase, even and odd (UI) | 0.508, 0.529 | 0.507, 0.528 |
| model sample phase at that code, even and odd (UI) | 0.520, 0.541 | 0.488, 0.509 |
| sample_phase_error_ui | +0.012 | -0.019 |
| crossing spread at the slicer input, lane and model (UI) | 0.336, 0.318 | 0.007, 0.005 |
| model margin at that code (UI) | 0.598 | 0.902 |
| energy_pj_per_bit | 10.03 | 6.33 |
| txser, txdrv, rxpre (pJ/bit) | 0.52, 5.38, 2.79 | 0.51, 1.63, 2.84 |
| slicers, demuxes, rxdiv, dly (pJ/bit) | 0.28, 0.08, 0.26, 0.72 | 0.30, 0.08, 0.27, 0.71 |
| clock_duty_error_pct | 0.44 | 0.43 |

Every row that reads the lane bench at ss passed in this run, among them `prbs_short`, `prbs_short_bits` and the project rows `lane_short_sample_phase`, `lane_short_eye_height_agreement` and `lane_short_eye_width_agreement`. The short route's sampling phase error (-0.019 UI) is the nearest to its limit. The run before, with the drive runs at a 10 ps step in one session, gave the same transistor figures and codes, and a model pad eye on the long route of 511.2 mV and 0.870 UI (errors 0.3% and 1.2%), model phases of 0.521 and 0.542 UI on the long route and 0.486 and 0.507 UI on the short route (errors +0.013 and -0.021 UI), model crossing spreads of 0.320 and 0.007 UI and model margins of 0.597 and 0.896 UI. The bench was not run at tt or ff.

An earlier run at ss, whose driver steps were left free at their ends, trained code 22 on the long route, where the transistor lane made 25 errors in 128 bits with a sampling phase error of -0.417 UI, while the short route passed (Link model, Design failures).

The figures below come from the lane bench in the `.ci/run` of the drawn driver, before the driver's steps were fitted and before the short route joined the bench, in a fresh clone with an empty HOME, at tt, ss and ff. txdrv is simulated from its netlist extracted from the Magic layout (capacitance only), and every other block from its schematic with junction areas and estimated wire loads. Each corner characterised its blocks, trained rx_logic in Icarus on its model, and ran the transistor lane at the code that rx_logic chose. 128 bits were compared at each corner, from bit 47 (tt), 50 (ss) and 51 (ff) of the sent PRBS7.

| Figure | tt | ss | ff |
|---|---|---|---|
| bit_errors / bits | 0 / 128 | 0 / 128 | 0 / 128 |
| deskew_code (rx_logic) | 26 | 15 | 2 |
| eye_height_mv at the pad | 460.1 | 509.4 | 403.7 |
| eye_width_ui at the pad | 0.830 | 0.860 | 0.800 |
| model pad eye (mV, UI) | 463.2, 0.835 | 516.4, 0.870 | 400.4, 0.795 |
| eye_height_error_pct, eye_width_error_pct | 0.7, 0.6 | 1.4, 1.2 | 0.8, 0.6 |
| sample phase, even and odd (UI) | 0.518, 0.528 | 0.504, 0.525 | 0.524, 0.528 |
| model sample phase at that code, even and odd (UI) | 0.521, 0.531 | 0.522, 0.543 | 0.515, 0.520 |
| sample_phase_error_ui | +0.004 | +0.019 | -0.009 |
| crossing spread at the slicer input, lane and model (UI) | 0.300, 0.285 | 0.336, 0.320 | 0.222, 0.214 |
| model margin_long_ui at that code | 0.643 | 0.595 | 0.700 |
| energy_pj_per_bit | 11.03 | 10.00 | 11.99 |
| txser, txdrv, rxpre (pJ/bit) | 0.57, 5.84, 3.11 | 0.53, 5.34, 2.78 | 0.62, 6.29, 3.54 |
| slicers, demuxes, rxdiv, dly (pJ/bit) | 0.29, 0.08, 0.29, 0.85 | 0.28, 0.08, 0.26, 0.72 | 0.31, 0.09, 0.32, 0.82 |
| clock_duty_error_pct | 0.04 | 0.43 | -0.28 |

The energy per bit at tt is 11.03 pJ against the 9.0 pJ of the plan's energy budget and the specification's 28 pJ. The driver (5.84 pJ against 4.5) and the preamp (3.11 pJ against 2.5) hold the difference. The pulse cost 2.2 mW at 3 mA on the schematic driver, and the drawn driver draws about 1.3 mW more for its wire loads and its longer pulse (`driver_power_3ma` in the pending list). The preamp was re-sized for the slicers' real load (`rxpre_power`). In the CI run on the schematic driver with estimated loads the energy was 10.16 pJ at tt, with 5.12 pJ in the driver and 0.43 pJ in txser.

![Pad eye, long route, tt](eye_long_tt.png)

The eye plot comes from the tt run above, drawn by `lane/plot.py` from its raw file, and the model's bathtubs with the sampling phases at rx_logic's codes are in `bathtub.png` (drawn by `model/plot.py` from the same CI run's model bench at tt).

![Bathtubs at the slicer, model](bathtub.png)

The model's pad eye agrees within 1.4% in height and 1.2% in width at every corner, against 14.5 to 16.7% too tall before the driver was characterised into its route (Link model, Pad eye agreement). The model's sampling phase lies within 0.019 UI of the transistor lane's at every corner. It sampled 0.051 to 0.102 UI late before the receive path was characterised at large signal, and 0.030 UI late at ss while the clock session took clkb's offset during its code sweep (Link model, Sampling phase against the transistor lane). The crossing spreads at the slicer input agree within 0.016 UI.

## Run time

In the sign-off configuration the lane and model benches share their characterisation sessions through `build/spice_cache` (Link model, Characterisation runs): every session of the lane bench's model part is also one of the model bench's at the same corner, so the lane bench copies them, or waits for the one in progress, and runs only its transistor lanes. A run of both at tt started together (`signoff sim ... lane` and `... model --corner tt`, `/usr/bin/time -v` around each) took 9.9 CPU minutes for the lane bench, of which 339 s of wall time were spent waiting for the model bench's sessions, and 15.8 for the model bench, with the lane's figures as in the CI run of the drawn driver (code 26, 0 errors in 128 bits, 460.0 mV and 0.830 UI at the pad).

The bench's model part runs the sessions of the link model (Link model, Characterisation runs and Run time), with one drive session for each route's setting (at ss also one for the clock lane's setting on the short route), and then the transistor lanes. Every transient deck ends with ngspice's `rusage all`, so each session's log gives its time points, Newton iterations and analysis time. The CPU time of a run is the user and system time of every process that `signoff sim` started, from `/usr/bin/time -v` around it.

The bench at ss was run before and after the drive runs took a 20 ps maximum step in a session a case, both at once and each with `ALAVEK_SPICE_SESSIONS=1`, so that they shared the machine's load alike. The transistor lanes did not change.

| Lane bench at ss, one session at a time | Before | Now |
|---|---|---|
| CPU time (minutes) | 39.9 | 35.0 |
| wall time (minutes) | 39.9 | 35.0 |
| drive runs: sessions, time points, Newton iterations, analysis time | one of three cases, 25,101, 83,504, 696 s | three, 13,894 to 14,076 and 48,656 to 49,966 each, 414 s in all |
| clock session: time points, Newton iterations, analysis time | 25,093, 93,155, 430 s | the same, 443 s |
| transistor lanes, long and short route: time points, Newton iterations, analysis time | 11,692, 44,287 and 44,459, 613 s and 585 s | the same, 614 s and 565 s |

With two sessions side by side the bench took 37.0 CPU minutes and 19.4 minutes of wall time now, and 31.3 CPU minutes and 18.1 minutes in the earlier run before the change, under a lighter load on the machine (the same two transistor lanes took 494 s then and 588 to 593 s now). The transistor figures and the codes did not move, and the model's figures moved as Results gives.

Each transistor lane takes 11,692 time points over 103 ns, where its 10 ps maximum step alone gives 10,300, so the step sets its time. A copy of the long route's deck at ss and code 15 at a 20 ps maximum step took 7,606 time points and 30,880 iterations, 30% fewer, and still made no error in 128 bits, with the energy per bit unchanged (10.03 pJ). But its pad eye came out 503.9 mV and 0.855 UI against 509.6 mV and 0.860 UI, its sampling phases 0.518 and 0.539 UI against 0.508 and 0.529 UI, and clk's duty error 0.42% against 0.44%, so the lanes keep 10 ps. The 35 ns before the compared window were not cut either, because a window that starts before 33 ns finds a pad eye 2 mV smaller.

The earlier run at ss, before the change, had its model part (the drive session with three cases, the clock and the receive sessions, the fits and two trainings) in 576 s of wall time, and the two transistor lanes in 494 s side by side. A run before that took 40.0 CPU minutes while scripts outside the project read its raw files beside it. The bench was not measured at tt or ff. Before the short route joined it, the short route's own bench repeated the characterisation at ss, and the single runs then recorded (one ngspice session, wall time about CPU time) were 13.5 minutes for the lane at tt and 13.1 minutes for the short lane at ss. With the separate bench, the short route's characterisation would also have had to hold the clock lane's own setting, so the single run saves one clock session, one receive session and one drive case, about 9 CPU minutes at ss (in that run the clock session took 350 s, the receive session 10 s and the drive session 551 s for three cases, one core each). One word less is simulated than before (103 ns against 107 ns), because the sixteenth ck4e edge after 35 ns always falls before 99 ns.

In the `.ci/run` above, with up to eight simulations side by side on eight cores, the bench took 1473 s at tt, 1585 s at ss and 1646 s at ff, of which the model part (one driver setting into the long route, the clock path with the clock lane and the receive session, the vector fit, the fit of the receive path and one training) took 752, 884 and 768 s. In the CI run on the schematic driver it took 574 s, 599 s and 661 s, with 225, 238 and 228 s in the model part. The extracted driver holds about 975 devices (each finger a device) and 1,045 capacitors against the schematic's 162 devices, which is the likely cause of the longer runs, but its share was not measured apart. In the CI run before the repair the bench took 1173 s (tt), 1188 s (ss) and 1368 s (ff), with 366, 412 and 328 s in the model part, on a machine that ran the unchanged deskew and rx benches about twice as slowly. The transistor lane then simulated 107 ns with `.options klu` at a 10 ps maximum step. dly's duty loops would take up to 60 ns to settle from their clamps at ss, so the deck holds their integrators at the levels where they settled in a 132 ns run at the trained code for the corner, until 13 ns, when the clock has reached dly at every corner. Comparing and measuring start at 35 ns, because a window that started before 33 ns found a pad eye 2 mV smaller. The codes that rx_logic now chooses (26, 15 and 2) differ from those for which the held levels were found (24, 13 and 28). In runs of the bench at codes 5, 15 and 2 on the driver before its repair, the duty error and pad eye came out within 0.01% and 0.1 mV of the earlier runs at the codes of the held levels.

## Design failures

- The behavioural lane did not close. XSPICE stand-ins were written for each block to try the script before the transistor blocks existed. Their flip-flops (d_dff behind adc_bridge) gave the data one clock late, so the behavioural serializer scrambled the byte order and the eye measured shut. The transistor blocks arrived before that was mended, so the behavioural step was dropped; the script's deck building, raw reading, slot compare and eye ran on it and were then tested with known-answer signals instead. All nine transistor blocks went into the lane together, and the first transistor run at tt was error-free.
- The first deskew stand-in characterised all 32 codes in one run of `lane_rx`, which took about a minute a code. A later stand-in ran five codes and interpolated, and ran the whole lane for 20 ns at code 16 to find the sampling phase. Both paid about 80 s of deck load and operating point and repeated 20 ns of the lane, which made the ff run the longest in CI. The code now comes from rx_logic on the model, and the clock path of every code is measured in one 184 ns session that runs beside the driver's.
- A block whose supply averaged a slightly negative current failed the whole bench. With 1010 data vdd_dmx averaged -0.02 uA, and the energy measure took it for a current of the wrong sign, so the ss run printed nothing although its 128 bits were error-free. Bits, eye and phases are now measured and printed before the energy, and an energy within 5 fJ a bit of zero is a figure.
- The compare searched every word lag and took the one with the fewest errors, so a periodic pattern passed at any lag that its period allowed (every even lag for 1010). A pattern whose second-best lag within 64 bits does as well is now reported as not comparable.
- Each demux was sampled on its own ck4 edge, and the bit compare let every slot find its own bit position and word lag, so a swapped pair of slots or a slot one word late passed. The slots are now sampled on ck4e alone and compared in one stated order with one common lag.
