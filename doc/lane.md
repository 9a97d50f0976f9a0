# Lane bench

The lane bench (`python3 lane/lane.py lane`, bench `lane` in `signoff/alavek.toml`) runs one data lane and the clock lane through the long route with every block of the data path as transistors, at the deskew code that rx_logic chose on the model, and compares the bits recovered with those sent. It first does everything that the `model` bench does (see `model.md`): it characterises the blocks at its own corner, runs the model and hands the model's lane description to rx_logic's training in Icarus (`logic.train.train`). signoff runs it once a corner and passes the corner's model header and the cells' netlists in `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The script writes its decks, logs and raw files into `$SIGNOFF_DIR` and exits non-zero if a simulation, a measurement or the training fails.

## Deck

| Part | What the deck holds |
|---|---|
| host side | two `lane_tx` (txser and txdrv), one for data and one for the clock lane's 1010, with isel = 11, pce = 1, en = 1 |
| host clocks | ck1, ck2 and ck4 with complements for each serializer, 50 ohm sources with 50 ps edges, rising together every 4 ns from 1 ns |
| data | PRBS7 (x^7 + x^6 + 1, seed all ones unless `--data-seed` says otherwise) as bytes on d0..d7 (d0 first on the wire), 50 ohm sources with 50 ps edges, launched 400 ps after each ck4 rising edge |
| routes | `route_long` for each lane, with the 200 fF pads at both ends |
| clock lane receiver | `clock_rx` (rxterm, rxpre, clkrx) driving two spine arms of nine 100 um RC segments (5 ohm, 20 fF), a replica of dly's input stage on every tap but the far one |
| data lane receiver | `lane_rx` (rxterm, rxpre, two slicers, dly, rxdiv, two rxdemux) on the far tap, 0.9 mm from the clock lane |
| loads | every q and ck4 output drives a minimum NMOS gate and 8 fF of wire, for the lane logic's flops |
| bias | 50 uA into each ibias from a supply that is not counted |
| supplies | one source for each block group of the data lane, for the energy figure; the clock lane and spine share one |
| reset | rstn released at 6.3 ns through 50 ohm |

The transient runs for 88 ns with a 10 ps maximum step and `.options klu`. Only the nets that the figures need are saved. The code is fixed for the whole run, and the data sent is chosen only after training, so the code does not depend on what is sent.

## Figures

| Figure | Meaning |
|---|---|
| bit_errors, bits | both demuxes are sampled 50 ps before each of 16 ck4e rising edges from 60 ns (dly's duty loops settle within 60 ns at ss), where the odd outputs have about 1.3 ns of setup (see `rxdemux.md`); the eight outputs are taken as serial bits 0 to 7 in the order even q0, odd q0, even q1, odd q1, even q2, odd q2, even q3, odd q3, with one word lag common to all eight, and every mismatch with the PRBS7 sent counts (`lane.measure.compare_slots`) |
| eye_height_mv, eye_width_ui | differential voltage at the receiver pads over the compared window, folded at the bit boundary found from its own crossings and labelled with the bits sent; height is the largest inner opening (lowest one less highest zero), width the span of phases around it in which every one lies above 0 V and every zero below |
| eye_height_error_pct, eye_width_error_pct | the model's pad eye on the long route at 3 mA with pre-charge (`pad_eye_height_mv`, `pad_eye_width_ui`, the same measure over a whole PRBS7 period) against the transistor pad eye, magnitude in % of the transistor figure |
| energy_pj_per_bit | energy drawn by txser, txdrv, rxpre, both slicers, both demuxes, rxdiv and dly over the compared window, per bit time; energy_BLOCK_pj gives each part |
| clock_duty_error_pct | the duty error of clk or clkb at the slicers (high time over period less 50%), whichever is larger |
| deskew_code, sample_phase_even_ui, sample_phase_odd_ui | the code that rx_logic chose and each slicer clock's phase after the data crossing at its input, in UI; `model_phase_even_ui` and `model_phase_odd_ui` give the model's own phases at that code |

`tests/test_measure.py` and `tests/test_lane.py` hold known-answer tests of each measurement.

## Results

The tt and ss runs were made with the lane script through signoff sim at each corner, from the schematic with junction areas and estimated wire loads, with the model's own centred code standing in for rx_logic's training (which did not yet reach TRACK when they started). The ff run is the bench itself (`signoff sim signoff/alavek.toml lane --corner ff`), with the code from rx_logic. All three ran with `ALAVEK_SHORT_SWEEP=1`, so the model characterised all six driver settings first. 128 bits were compared at each corner. Given the same model, rx_logic's training later chose code 24 at tt (the code used) and code 13 at ss, one UI (17 codes) from the code 30 used, so the ss run sampled at nearly the same phase (0.487 against 0.464 UI in the model), one bit later.

| Figure | tt | ss | ff |
|---|---|---|---|
| bit_errors / bits | 0 / 128 | 0 / 128 | 0 / 128 |
| eye_height_mv at the pad | 434.7 | 467.3 | 390.1 |
| eye_width_ui at the pad | 0.830 | 0.850 | 0.805 |
| model pad eye (mV, UI) | 501.3, 0.825 | 523.2, 0.855 | 448.1, 0.795 |
| eye_height_error_pct, eye_width_error_pct | 15.3, 0.6 | 12.0, 0.6 | 14.9, 1.2 |
| energy_pj_per_bit | 10.80 | 9.76 | 11.91 |
| txser, txdrv, rxpre (pJ/bit) | 0.45, 5.75, 3.10 | 0.42, 5.13, 2.80 | 0.49, 6.22, 3.53 |
| slicers, demuxes, rxdiv, dly (pJ/bit) | 0.29, 0.08, 0.29, 0.85 | 0.28, 0.08, 0.26, 0.79 | 0.32, 0.09, 0.32, 0.96 |
| clock_duty_error_pct | 0.61 | 2.15 | -0.31 |
| deskew_code | 24 | 30 | 28 |
| sample phase, even and odd (UI) | 0.420, 0.428 | 0.394, 0.391 | 0.441, 0.452 |
| model sample phase at that code, even and odd (UI) | 0.505, 0.520 | 0.487, 0.504 | 0.494, 0.496 |

![Pad eye, long route, tt](eye_long_tt.png)

The eye plot comes from the tt run above, drawn by `lane/plot.py` from its raw file, and the model's bathtubs of the ff run, with the sampling phases at rx_logic's codes, are in `bathtub.png` (drawn by `model/plot.py` from the run's `bathtub.npz`).

![Bathtubs at the slicer, ff, model](bathtub.png)

The model's pad eye is 12 to 15% taller than the transistor eye, with the width within 1.2%. The model takes the driver as an ideal current source (see `model.md`), which is the likely cause; no run has separated it. The duty error at ss (2.15%, 0.043 UI) is still beyond the 0.04 UI that the sampling budget allows between the slicers.

## Run time

Wall times on the 8-core machine while it carried about eight other simulations (load 8 to 9):

| Run | tt | ss | ff |
|---|---|---|---|
| model part, six settings, the two sessions one after the other (s) | 1405 | 1422 | |
| model part, six settings, two sessions side by side (s) | | | 917 |
| whole lane bench of those runs (s) | 1860 | 1876 | 1470 |
| lane transient alone, 88 ns with KLU (s) | about 455 | about 454 | about 553 |

An earlier tt run of the bench as it stands in the configuration (three settings, two sessions side by side, a 4 ns code period) took 574 s for the model and 1098 s in all. In CI the bench characterises three settings, so its model part takes about as long as the receive session (6 to 10 minutes), and the whole bench about 15 to 20 minutes a corner. The ff transient at a 10 ps step is the longest part.

## Design failures

- The behavioural lane did not close. XSPICE stand-ins were written for each block to try the script before the transistor blocks existed. Their flip-flops (d_dff behind adc_bridge) gave the data one clock late, so the behavioural serializer scrambled the byte order and the eye measured shut. The transistor blocks arrived before that was mended, so the behavioural step was dropped; the script's deck building, raw reading, slot compare and eye ran on it and were then tested with known-answer signals instead. All nine transistor blocks went into the lane together, and the first transistor run at tt was error-free.
- The first deskew stand-in characterised all 32 codes in one run of `lane_rx`, which took about a minute a code. A later stand-in ran five codes and interpolated, and ran the whole lane for 20 ns at code 16 to find the sampling phase. Both paid about 80 s of deck load and operating point and repeated 20 ns of the lane, which made the ff run the longest in CI. The code now comes from rx_logic on the model, and the clock path of every code is measured in one 184 ns session that runs beside the driver's.
- Each demux was sampled on its own ck4 edge, and the bit compare let every slot find its own bit position and word lag, so a swapped pair of slots or a slot one word late passed. The slots are now sampled on ck4e alone and compared in one stated order with one common lag.
