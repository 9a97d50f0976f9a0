# Lane bench

The lane bench (`lane/lane.py`, bench `lane` in `signoff/alavek.toml`) runs one data lane and the clock lane through a package route with every block of the data path as transistors, and compares the bits recovered with those sent. signoff runs it once a corner and passes the corner's model header and the cells' netlists in `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The script writes its decks, logs and raw files into `$SIGNOFF_DIR` and exits non-zero if a simulation or a measurement fails.

## Deck

| Part | What the deck holds |
|---|---|
| host side | two `lane_tx` (txser and txdrv), one for data and one for the clock lane's 1010, with isel = 11, pce = 1, en = 1 |
| host clocks | ck1, ck2 and ck4 with complements for each serializer, 50 ohm sources with 50 ps edges, rising together every 4 ns from 1 ns |
| data | PRBS7 (x^7 + x^6 + 1, seed all ones) as bytes on d0..d7 (d0 first on the wire), 50 ohm sources with 50 ps edges, launched 400 ps after each ck4 rising edge |
| routes | `route_long` for each lane, with the 200 fF pads at both ends |
| clock lane receiver | `clock_rx` (rxterm, rxpre, clkrx) driving two spine arms of nine 100 um RC segments (5 ohm, 20 fF), a replica of dly's input stage on every tap but the far one |
| data lane receiver | `lane_rx` (rxterm, rxpre, two slicers, dly, rxdiv, two rxdemux) on the far tap, 0.9 mm from the clock lane |
| loads | every q and ck4 output drives a minimum NMOS gate and 8 fF of wire, for the lane logic's flops |
| bias | 50 uA into each ibias from a supply that is not counted |
| supplies | one source for each block group of the data lane, for the energy figure; the clock lane and spine share one |
| reset | rstn released at 6.3 ns through 50 ohm |

The transient runs with a 10 ps maximum step. Only the nets that the figures need are saved.

## Deskew code

rx_logic's deskew loop does not exist yet, so the script picks the code from a transistor measurement of the clock path against the data crossings. It stands in for the loop, which will take over once the logic runs on the model. The stand-in works in three runs:

1. `lane_rx` alone, with a 1 GHz clock into ckin, at codes 0, 8, 16, 24 and 31. The delay from ckin to clk is taken modulo the clock period and interpolated to all 32 codes, because a transistor run of every code costs more than the lane itself.
2. The whole lane at code 16 for 20 ns. The sampling phase of each slicer clock is taken against the zero crossings of the preamp's output over the last 10 ns.
3. The whole lane at the code that puts both sampling phases furthest from the crossings, for 16 ns of start-up and 18 compared words (96 ns).

## Figures

| Figure | Meaning |
|---|---|
| bit_errors, bits | the eight demux outputs are sampled 50 ps before their own ck4 rising edge, 18 words each, and matched to the PRBS7 sent; each output must carry one bit position of the byte (the even demux q0..q3 take bits 0, 2, 4, 6 and the odd demux bits 1, 3, 5, 7, in an order the bench finds), with every bit sent arriving exactly once; every mismatch counts |
| eye_height_mv, eye_width_ui | differential voltage at the receiver pads over the compared window, folded at the bit boundary found from its own crossings and labelled with the bits sent; height is the largest inner opening (lowest one less highest zero), width the span of phases around it in which every one lies above 0 V and every zero below |
| energy_pj_per_bit | energy drawn by txser, txdrv, rxpre, both slicers, both demuxes, rxdiv and dly over the compared window, per bit time; energy_BLOCK_pj gives each part |
| clock_duty_error_pct | the duty error of clk or clkb at the slicers (high time over period less 50%), whichever is larger |
| deskew_code, sample_phase_even_ui, sample_phase_odd_ui | the code chosen and each slicer clock's phase after the data crossing at its input, in UI |

`tests/test_measure.py` and `tests/test_lane.py` hold known-answer tests of each measurement.

## Results

Three corners ran side by side under `signoff sim signoff/alavek.toml lane --corner C`, from the schematic with junction areas and estimated wire loads, with the second cut of txdrv. 144 bits were compared at each corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| bit_errors / bits | 0 / 144 | 0 / 144 | 0 / 144 |
| eye_height_mv at the pad | 450 | 495 | 396 |
| eye_width_ui at the pad | 0.89 | 0.90 | 0.87 |
| energy_pj_per_bit | 8.42 | 7.62 | 9.25 |
| txser, txdrv, rxpre (pJ/bit) | 0.51, 4.31, 2.22 | 0.48, 3.97, 1.93 | 0.56, 4.60, 2.59 |
| slicers, demuxes, rxdiv, dly (pJ/bit) | 0.30, 0.08, 0.29, 0.70 | 0.29, 0.08, 0.27, 0.62 | 0.33, 0.09, 0.32, 0.77 |
| clock_duty_error_pct | 0.81 | 2.29 | -1.21 |
| deskew_code | 13 | 7 | 12 |
| sample phase, even and odd (UI) | 0.496, 0.512 | 0.494, 0.524 | 0.530, 0.507 |

![Pad eye, long route, tt](eye_long_tt.png)

The eye plot comes from the tt run above, drawn by `lane/plot.py` from its raw file.

The pad eye is wide open because the line is resistive in the band (202 ohm differential at 1 GHz, see `channel.md`) and the driver is a current source, so the far end sees most of the low-frequency swing.

With the first cut of txdrv the same bench gave 490, 539 and 436 mV of eye height, 0.91, 0.92 and 0.885 UI of width and 7.61, 6.87 and 8.38 pJ/bit at tt, ss and ff (144 bits at ss and ff, 208 and 144 bits in two tt runs, all error-free). The second cut draws about 1 pJ/bit more in txdrv. Its pulse lands on the edge, while the first cut's came about 100 ps after it and raised the first bit after each transition to 131% of the settled |Vod| at tt (driver bench). That boost acts like transmit pre-emphasis on the long route, which is the likely reason for the first cut's larger far eye; no run has separated the two effects. The second cut was kept because the first one's common mode fell to 0.76 V under continuous 1010, which the clock lane sends at all times.

The duty error at ss (2.29%, or 0.046 UI) is beyond the 0.04 UI that the sampling budget allows between the two slicers, and comes mostly from dly (10.6 ps at ss in its own bench). It is listed in `signoff/pending`.

## Run time

A corner takes 24 to 25 minutes of one core at tt and ss and 41 minutes at ff, most of it in the two whole-lane transients (about 12 s (tt) to 20 s (ff) a simulated nanosecond at a 10 ps step, with about 1,500 transistors) and about 90 s of subcircuit expansion for each of them. A 20 ps step was tried on 12 ns of the lane: it ran 1.5 times faster but moved clk's edges by 8 ps, so the 10 ps step was kept.

## Design failures

- The behavioural lane did not close. XSPICE stand-ins were written for each block to try the script before the transistor blocks existed. Their flip-flops (d_dff behind adc_bridge) gave the data one clock late, so the behavioural serializer scrambled the byte order and the eye measured shut. The transistor blocks arrived before that was mended, so the behavioural step was dropped; the script's deck building, raw reading, slot compare and eye ran on it and were then tested with known-answer signals instead. All nine transistor blocks went into the lane together, and the first transistor run at tt was error-free.
- The first deskew stand-in characterised all 32 codes in one run of `lane_rx`, which took about a minute a code. It now runs five codes and interpolates.
