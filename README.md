# Alavek

Alavek is a die-to-die data slice on SKY130 for the electrical side of an optical module. Sixteen data lanes, one spare lane and a forwarded half-rate clock carry 2 Gb/s NRZ a lane across an organic package, from a host chiplet to the optical engine's driver chiplet, at 1.8 V +/-5% from -40 to 125 C. The transmitter is a pre-charge driver: a current-steering bridge with common-mode feedback, two pulse current sources that are switched into the bridge only for a short pulse at each data edge, and a 1 pF MIM capacitor across the bridge, meant to trade charge with the pad capacitance (it does not yet, see `driver_cp_charge` in the pending list). The receiver samples each lane with two StrongARM slicers on both edges of the forwarded 1 GHz clock, moved to the centre of the lane's eye by a 5-bit delay line with duty correction. The logic trains every lane's delay code, word alignment and repair through the spare, scrambles the payload, and then tracks drift and watches every live lane.

```
host chiplet                                 package                   driver chiplet
tx_logic 16:8 -> txser 8:1 -> txdrv ==== long (30 mm) or short (4 mm) ==== rxterm -> rxpre -> slicer x2 -> rxdemux x2 -> rx_logic 8:16
                                                                                              ^ clk, clkb      ^ ck2, ck4 (rxdiv)
clock lane: txser (1010) -> txdrv ==== route ============================= rxterm -> rxpre -> clkrx -> spine -> dly (one a lane)
                                                                                     dlyring (dly and clkrx's buffers in a ring) -> rx_logic
```

## Results

txdrv is drawn in Magic (`layout/txdrv.py`, 248 x 313 um) and every bench and the lane simulate its extracted netlist (capacitance only, parallel fingers joined by `make extracted`). Every other block is simulated from its schematic with junction areas and estimated wire loads. The figures come from ngspice with the kit's models and from the OpenROAD flow, in the run of `.ci/run` described under Use. The lane bench runs one data lane and the clock lane, every block of the data path as transistors, with PRBS7 at the code that rx_logic chose when it was trained in Icarus on that corner's model: the long route at every corner, and the short route at ss, the corner of least model margin on that route. A run of 128 bits proves no low error rate, and ngspice's devices are silent in transient, so no error rate is claimed from the transistor runs. Model figures are estimates at 1e-12 with the noise and jitter stated in the datasheet.

| Figure | tt | ss | ff | Specification | Run, source, bits |
|---|---|---|---|---|---|
| PRBS7 bit errors, long route (3 mA, pce on) | 0 | 0 | 0 | 0 | lane, schematic and extracted txdrv, 128 bits a corner |
| Deskew code chosen by rx_logic, long route | 26 | 15 | 2 | | lane, RTL on the model |
| Eye height at the receiver pad, long route | 460.0 mVppd | 509.6 mVppd | 403.6 mVppd | at least 120 mVppd at ss, extracted driver | lane, schematic and extracted txdrv, 128 bits |
| Eye width at the receiver pad, long route | 0.830 UI | 0.860 UI | 0.800 UI | at least 0.5 UI at ss, extracted driver | lane, schematic and extracted txdrv, 128 bits |
| Model pad eye against transistors, long route, height and width | 1.3%, 0.6% | 0.1%, 0.6% | 1.3%, 1.3% | within 20% | lane, model against schematic and extracted txdrv |
| Model sampling phase less the lane's, long route | +0.003 UI | +0.012 UI | -0.001 UI | within 0.03 UI (project row) | lane, model against schematic and extracted txdrv |
| PRBS7 bit errors, short route (0.6 mA, pce off) | | 0 | | 0 at ss (project row) | lane at ss, schematic and extracted txdrv, 128 bits |
| Deskew code chosen by rx_logic, short route | | 12 | | | lane at ss, RTL on the model |
| Eye at the receiver pad, short route, height and width | | 148.1 mVppd, 0.995 UI | | | lane at ss, schematic and extracted txdrv, 128 bits |
| Model against transistors, short route: pad eye height and width, sampling phase | | 1.2%, 0.0%, -0.019 UI | | within 20%, 20% and 0.03 UI (project rows) | lane at ss, model against schematic and extracted txdrv |
| Energy per data bit, long route | 11.05 pJ/bit | 10.03 pJ/bit | 11.99 pJ/bit | at most 28 pJ/bit at tt (plan 9.0) | lane, schematic and extracted txdrv, 128 bits |
| Slicer clock duty error in the lane | 0.04% | 0.44% | -0.28% | within 1% (project row) | lane, schematic and extracted txdrv |
| Timing margin at 1e-12, long route (3 mA, pce on) | 0.633 UI | 0.598 UI | 0.683 UI | at least 0.3 UI | model bench, model of the schematic blocks and extracted txdrv |
| Timing margin at 1e-12, long route (3 mA, pce off) | 0.735 UI | 0.649 UI | 0.770 UI | | model bench, model of the schematic blocks and extracted txdrv |
| Timing margin at 1e-12, short route (0.6 mA, pce off) | 0.881 UI | 0.902 UI | 0.900 UI | at least 0.3 UI | model bench, model of the schematic blocks and extracted txdrv |
| Receiver at 80 mVppd, 2 Gb/s, input common mode 0.3, 0.9, 1.5 V, -40 and 125 C | 0 errors | 0 errors | 0 errors | 0 errors, 8 mismatch samples at tt | rx, schematic, 128 bits a run |
| Driver \|Vod\| at 3 mA | 288 to 319 mV | 317 to 353 mV | 254 to 279 mV | 230 to 380 mV | driver, extracted txdrv, -40/27/125 C |
| Driver \|Vod\| at 1.2 mA | 118 to 131 mV | 131 to 146 mV | 104 to 114 mV | 90 to 150 mV | driver, extracted txdrv, -40/27/125 C |
| Driver common mode, settled, 3 mA | 0.898 to 0.901 V | 0.854 to 0.857 V | 0.941 to 0.945 V | 0.80 to 1.00 V | driver, extracted txdrv, -40/27/125 C |
| Driver common mode over PRBS7, 3 mA, pce on, lowest and highest | 0.785 to 0.852, 0.902 to 0.964 V | 0.742 to 0.796, 0.876 to 0.930 V | 0.820 to 0.912, 0.945 to 1.007 V | 0.80 to 1.00 V (project rows, not met) | driver, extracted txdrv, -40/27/125 C, 60 bits |
| Far-pad eye gain of pce on over pce off | 33.3 to 34.0 mV | 27.0 to 51.3 mV | 23.3 to 31.5 mV | at least 0 (project row) | driver, extracted txdrv, -40/27/125 C, 60 bits |
| Charge that Cp gives the pads over a transition | -8.1 to -0.9 fC | -22.9 to -5.4 fC | -5.8 to 7.4 fC | at least 10 fC (project row, not met) | driver, extracted txdrv, -40/27/125 C |
| Pulse lead on the near-pad crossing | 156 to 168 ps | 179 to 192 ps | 131 to 149 ps | at least 0 ps (project row) | driver, extracted txdrv, -40/27/125 C |
| Pulse leg charge imbalance | 15.3 to 47.1% | 18.0 to 74.6% | 19.5 to 38.0% | at most 5% (project row, not met) | driver, extracted txdrv, -40/27/125 C |
| Driver power at 3 mA, pce on | 11.1 to 11.7 mW | 9.9 to 10.5 mW | 12.2 to 12.9 mW | at most 9 mW at tt, 27 C (project row, not met) | driver, extracted txdrv, -40/27/125 C |
| txdrv layout: DRC errors, LVS, area | 0, match, 77,711 um² | | | 0 errors and a match | txdrv configuration, layout |
| Deskew range | 1.39 UI | 1.84 UI | 1.07 UI | at least 1.0 UI | deskew, schematic |
| Largest deskew step | 24.6 ps | 33.5 ps | 21.7 ps | at most 42 ps at ss | deskew, schematic |
| Lost divider counts, every code stepped up and down | 0 | 0 | 0 | 0 (project row) | deskew, schematic |
| Logic bench cases failed, of 30 | 0 | | | 0 | logic, RTL on the lane model |
| Bring-up of 17 lanes, clean link | 2407 word clocks | | | at most 4096 (stretch) | logic, RTL on the lane model |
| Placed standard cells, tx_logic and rx_logic (tap, fill and decap cells apart) | 4,526 and 27,857 | | | rx_logic at most 25,000 (project row, not met) | flow, routed layout |
| Core area, tx_logic and rx_logic | 97,278 and 703,685 um² | | | | flow, routed layout |
| Route and antenna violations, both tops | 0 and 0 | | | 0 | flow, routed layout |
| Worst setup and hold slack with 5% derate, slow corner (ss, 1.60 V, 100 C, max RC) | -0.966 ns, 0.160 ns | | | at least 0 (setup not met, rx_logic's clk_word) | flow, extracted layout |
| Worst setup and hold slack with 5% derate, fast corner (ff, 1.95 V, -40 C, min RC) | 2.013 ns, 0.145 ns | | | at least 0 | flow, extracted layout |

Rows that are not met or not yet built are listed in `signoff/pending`, with their reasons. The drawn driver alone (`signoff/txdrv.toml`) passes DRC (KLayout's deck and Magic's full rules) and LVS against `circuits/txdrv.sp`, and meets `vod_3ma_drawn` at the three corners and -40, 27 and 125 C. Its layout is drawn in `doc/txdrv_layout.png`. Four planted faults are caught by sign-off: the de-map shifting lanes (`logic_failures`), two deskew code bits swapped (`deskew_monotonic`), the slicers' input pair drawn far too long for its load (the project row `model_margin_long_slow`, the long route's margin at ss), and one finger of the bridge switch left off in the layout (`lvs` of `signoff/txdrv.toml`).

## Use

The project needs these tools on the path: `signoff` (the sign-off command), `ngspice`, `iverilog`, Yosys and OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Magic (`magic`) and GNU make, with the SKY130 kit (sky130A) under `$PDK_ROOT`. `.ci/run` installs ngspice, iverilog, make, magic and python3-venv with apt-get where they are missing, and fails if a tool is still missing. Python packages (numpy, scipy, scikit-rf, matplotlib, pillow, pytest and cocotb) are installed by the Makefile into `build/venv` from `requirements.txt`, at pinned versions.

| Command | What it does |
|---|---|
| `make lane` | characterises the blocks at `CORNER` (tt by default), runs the model, trains rx_logic on it and runs the transistor lane at the code it found (about 15 minutes at tt alone; the characterisation sessions come from `build/spice_cache` where an earlier lane or model run at the corner left them) |
| `make test` | runs the Python tests, then `signoff run` on every configuration in `signoff/`; `.ci/run` calls it |

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

From a fresh clone with an empty HOME, `bash .ci/run` at commit f0af581 took 39.1 minutes of wall time and 276.9 CPU minutes on eight cores (its last line, from bash's `times` after `make test`), against the aim of 30 minutes and 200 CPU minutes (`ci_time` in the pending list). At 277 CPU minutes a two-core machine would need at least 139 minutes, past CI's 120, so the run does not fit a two-core machine and fits CI only on a machine of more cores. The 419 Python tests passed, the lane configuration (`signoff/alavek.toml`) ended in SIGNOFF OPEN with only listed rows open (49 of its 56 spec items passed, and its three faults were caught), and the drawn driver's configuration (`signoff/txdrv.toml`) in SIGNOFF PASS. `make test` starts the flow ahead of the tests, and signoff runs up to eight simulations beside it. The flow finished 29.5 minutes into the run, shortly before signoff asked for its bench, and the simulations ended after 33.6 minutes; the faults took the next 4.8 minutes and the drawn driver's configuration the last 0.6.

| Bench | Runs | Minutes |
|---|---|---|
| flow, both tops side by side, started ahead of the tests | 1 | 85.9 CPU minutes: rx_logic 71.2 on four threads (29.1 minutes of wall time), tx_logic 14.7 on one |
| rx | 18 corner runs and 24 mismatch samples | 97.1 |
| lane | 3 corners | 65.7 |
| driver | 3 corners x 3 temperatures | 58.2 |
| model | 3 corners | 10.1, its sessions shared with the lane bench |
| deskew | 3 corners | 9.1 |
| dlyring | 3 corners | 4.3 |
| rxpre | 3 corners x 3 temperatures | 3.2 |
| logic (30 cases, four side by side) | 1 | 2.5 |
| fault slicer_pair_long (the model bench at ss on the fault's copy) | 1 | 4.8 |
| fault deskew_code_bits_swapped (the deskew bench) | 3 | 3.8 |
| fault demap_shifts_lanes (the logic bench) | 1 | 1.4 |
| txdrv configuration (extraction, DRC, LVS, its bench and its fault) | | 0.6 |

Apart from the flow's and the txdrv configuration's, the minutes are the wall time of each run from its command file to its log's last line, summed over the bench's runs (the faults' from their first command file to their last log). The runs add up to 260 minutes, and the whole CI run used 277 CPU minutes, 86 of them in the flow. The three largest items are the receiver's 42 runs, the lane at three corners and the driver at nine points, each of which a locked row asks for. A run at f44ec3b, whose code differs from f0af581 only in where two constants of the logic bench stand (the rest is docs and a stray file removed), took 35.9 minutes and 252.1 CPU minutes with the same verdicts and figures. The whole run before this one, at 544920d, took 101.3 minutes and 608.4 CPU minutes. Since then the logic bench runs its cases side by side and the slicer pair fault runs one model bench, but the receiver, lane and driver runs also took about half their time of then, which those changes do not explain; what else loaded the machine during that run was not recorded.

`signoff run --release` was run once on commit 969f5c0 in the same clone, after that CI run (`signoff run signoff/alavek.toml --release` and the same for `signoff/txdrv.toml`, 55.2 minutes of wall time). The flow bench read the flow that the CI run had finished, and the lane and model benches took the characterisation sessions that it had left in `build/spice_cache`. The lane configuration ended in SIGNOFF FAIL, because a release admits nothing open: 49 of its 56 spec items passed, and its three faults were caught in 12.5 minutes (the slicer pair fault's one model bench at ss among them). The rows that stand in its way are the seven listed in `signoff/pending`, none of them out of reach yet. The table gives their figures in the CI run at f0af581, which holds the same seven open; the release run at 969f5c0 read -0.387 ns and 27,832 cells for the two flow rows and the same driver figures. No release run was made at f0af581.

| Row | Figure | Limit |
|---|---|---|
| flow_setup_slack_slow | -0.966 ns (rx_logic, clk_word) | at least 0 |
| flow_rx_logic_cells | 27,857 | at most 25,000 |
| driver_vcm_prbs_low | 0.742 V at ss, -40 C | at least 0.80 V |
| driver_vcm_prbs_high | 1.007 V at ff, 125 C | at most 1.00 V |
| driver_cp_charge | -22.9 fC at ss, -40 C | at least 10 fC |
| driver_pulse_imbalance | 74.6% at ss, -40 C | at most 5% |
| driver_power_3ma | 11.4 mW at tt, 27 C | at most 9 mW |

The drawn driver's configuration ended in SIGNOFF PASS at the release too, with its layout fault caught.

Further make targets, whose results are recorded in the notes named:

| Target | What it runs | Recorded in |
|---|---|---|
| `make flow` | tx_logic and rx_logic side by side through the OpenROAD flow (tx_logic on one thread, rx_logic on half of the cores; rx_logic took 28.8 minutes and 73.7 CPU minutes on four threads at f44ec3b, with the logic bench and the tests running beside it for part of the time) | `doc/logic.md` |
| `make extracted` | draws txdrv, extracts it with signoff and joins its parallel fingers (970 fingers into 157 transistors) into the netlist that every bench simulates (`make test` runs it first) | `doc/txdrv.md` |
| `make blocks` | every block bench at `CORNER` (tt by default) | the block notes |
| `make logic` | the logic bench alone, its cases side by side on half of the cores (about 2 minutes on eight) | `doc/logic_bench.md` |
| `make cells` | synthesises tx_logic and rx_logic with Yosys against the kit's sky130hd tt library and prints cells and area (about 2 minutes) | `doc/logic.md` |
| `make training-trace` | one bring-up of all 17 lanes on the tt lane model, drawn as `doc/training_trace.png` | `doc/logic_bench.md` |
| `make crossings` | every block bench at the crossed corners of `benches/crossed.toml` (slow and cold, fast and hot at 1.71 V, passives against transistors) | the block notes |
| `make clock-path-points` | the clock path's benches at the crossed corners, at tt with 1.89 V, -40 C and 1.71 V, 125 C, and at ff with 1.89 V at 27 and 125 C | `doc/dly.md`, `doc/clkrx.md`, `doc/dlyring.md` |
| `make short-setting` | the model at tt, ss and ff with every driver setting, to choose the short route's setting | `doc/model.md` |
| `make rx-sweep` | the rx bench from 0.3 to 1.5 V in 0.1 V steps, every corner, -40 and 125 C, with mismatch (about 14 CPU hours) | `doc/rx.md` |
| `make channel` | regenerates the two route ladders and the loss plot | `doc/channel.md` |
| `make layout` | draws txdrv in Magic and writes `build/gds/txdrv.gds` | `doc/txdrv.md` |
| `make layout-plot` | draws `doc/txdrv_layout.png` from that GDS with KLayout (needs a Python with the klayout module, `PYTHON_EXE`) | `doc/txdrv.md` |
| `make plots RUN=...` | the pad eyes at each corner and the bathtub from a signoff run folder | `doc/datasheet.md` |

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one block a file: txser, txdrv, rxterm, rxpre, slicer, rxdemux, rxdiv, dly, clkrx, dlyring; and the levels above (lane_tx, lane_rx, clock_rx) that the decks include |
| `layout/` | the script that draws txdrv in Magic, and the script that plots it |
| `rtl/` | tx_logic and rx_logic, one module a file |
| `flow/` | the OpenROAD flow's configuration and constraints for both logic tops, the script of the `flow` bench and its report reader |
| `channel/` | the route generator and the two generated ladders |
| `benches/` | ngspice decks of each block, the rx bench, and the crossed corners' configuration |
| `model/` | the link model: driver edge responses, vector-fitted routes, receiver and clock path, statistical eye and margin |
| `lane/` | the script of the `model` and `lane` benches |
| `sim/` | the waveform measurements (crossings, bit compare, pad eye, energy, duty, crossing spread), the ngspice runner with its cache of shared sessions, and the raw-file reader, used by the model and the lane bench |
| `logic/` | the cocotb bench of the logic on the lane model, and the training that the lane bench uses |
| `signoff/` | the sign-off configurations (`alavek.toml` for the lane and its blocks, `txdrv.toml` for the drawn driver alone), the locked limits and the pending list |
| `doc/` | the datasheet, design notes of each block, the design review, and the plots |
| `tests/` | pytest tests of the channel, the model, the measurements and the logic bench's own pieces, and the planted faults (`tests/faults/`) |
