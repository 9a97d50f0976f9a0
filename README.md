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

txdrv is drawn in Magic (`layout/txdrv.py`, 248 x 313 um) and every bench and the lane simulate its extracted netlist (capacitance only). Every other block is simulated from its schematic with junction areas and estimated wire loads. The figures come from ngspice with the kit's models, in the run of `.ci/run` described under Use. The lane bench runs one data lane and the clock lane, every block of the data path as transistors, through the long route with PRBS7, at the code that rx_logic chose when it was trained in Icarus on that corner's model. A run of 128 bits proves no low error rate, and ngspice's devices are silent in transient, so no error rate is claimed from the transistor runs. Model figures are estimates at 1e-12 with the noise and jitter stated in the datasheet.

| Figure | tt | ss | ff | Specification | Run, source, bits |
|---|---|---|---|---|---|
| PRBS7 bit errors, long route | 0 | 0 | 0 | 0 | lane, schematic and extracted txdrv, 128 bits a corner |
| Deskew code chosen by rx_logic | 26 | 15 | 2 | | lane, RTL on the model |
| Eye height at the receiver pad, long route, pce on | 460.1 mVppd | 509.4 mVppd | 403.7 mVppd | at least 120 mVppd at ss, extracted driver | lane, schematic and extracted txdrv, 128 bits |
| Eye width at the receiver pad | 0.830 UI | 0.860 UI | 0.800 UI | at least 0.5 UI at ss, extracted driver | lane, schematic and extracted txdrv, 128 bits |
| Model pad eye against transistors, height and width | 0.7%, 0.6% | 1.4%, 1.2% | 0.8%, 0.6% | within 20% | lane, model against schematic and extracted txdrv |
| Model sampling phase less the lane's | +0.004 UI | +0.019 UI | -0.009 UI | within 0.03 UI (project row) | lane, model against schematic and extracted txdrv |
| Energy per data bit | 11.03 pJ/bit | 10.00 pJ/bit | 11.99 pJ/bit | at most 28 pJ/bit at tt (plan 9.0) | lane, schematic and extracted txdrv, 128 bits |
| Slicer clock duty error in the lane | 0.04% | 0.43% | -0.28% | within 1% (project row) | lane, schematic and extracted txdrv |
| Timing margin at 1e-12, long route (3 mA, pce on) | 0.643 UI | 0.595 UI | 0.700 UI | at least 0.3 UI | model bench, model of the schematic blocks and extracted txdrv |
| Timing margin at 1e-12, long route (3 mA, pce off) | 0.728 UI | 0.622 UI | 0.751 UI | | model bench, model of the schematic blocks and extracted txdrv |
| Timing margin at 1e-12, short route (0.6 mA, pce off) | 0.871 UI | 0.857 UI | 0.912 UI | at least 0.3 UI | model bench, model of the schematic blocks and extracted txdrv |
| Receiver at 80 mVppd, 2 Gb/s, input common mode 0.3, 0.9, 1.5 V, -40 and 125 C | 0 errors | 0 errors | 0 errors | 0 errors, 8 mismatch samples at tt | rx, schematic, 128 bits a run |
| Driver \|Vod\| at 3 mA | 288 to 319 mV | 317 to 353 mV | 254 to 279 mV | 230 to 380 mV | driver, extracted txdrv, -40/27/125 C |
| Driver \|Vod\| at 1.2 mA | 118 to 131 mV | 131 to 146 mV | 104 to 114 mV | 90 to 150 mV | driver, extracted txdrv, -40/27/125 C |
| Driver common mode, settled, 3 mA | 0.898 to 0.901 V | 0.854 to 0.857 V | 0.941 to 0.945 V | 0.80 to 1.00 V | driver, extracted txdrv, -40/27/125 C |
| Driver common mode over PRBS7, 3 mA, pce on | 0.785 to 0.964 V | 0.742 to 0.930 V | 0.820 to 1.007 V | 0.80 to 1.00 V (project rows, not met) | driver, extracted txdrv, -40/27/125 C, 60 bits |
| Far-pad eye gain of pce on over pce off | 33.4 to 34.0 mV | 27.0 to 51.5 mV | 23.3 to 31.5 mV | at least 0 (project row) | driver, extracted txdrv, -40/27/125 C, 60 bits |
| Charge that Cp gives the pads over a transition | -8.1 to -0.9 fC | -22.9 to -5.4 fC | -5.8 to 7.4 fC | at least 10 fC (project row, not met) | driver, extracted txdrv, -40/27/125 C |
| Pulse lead on the near-pad crossing, leg imbalance | 156 to 168 ps, 15.3 to 47.1% | 179 to 192 ps, 17.6 to 74.5% | 131 to 149 ps, 19.5 to 38.0% | at least 0 ps, at most 5% (project rows, imbalance not met) | driver, extracted txdrv, -40/27/125 C |
| Driver power at 3 mA, pce on | 11.1 to 11.7 mW | 9.9 to 10.5 mW | 12.2 to 12.9 mW | at most 9 mW at tt (project row, not met) | driver, extracted txdrv, -40/27/125 C |
| Drawn driver alone, \|Vod\| at 3 mA | 288 to 319 mV | 317 to 353 mV | 254 to 279 mV | 230 to 380 mV | txdrv, extracted txdrv, -40/27/125 C |
| txdrv layout: DRC errors, LVS, area | 0, match, 77,711 um² | | | 0 errors and a match | txdrv configuration, layout |
| Deskew range | 1.39 UI | 1.84 UI | 1.07 UI | at least 1.0 UI | deskew, schematic |
| Largest deskew step | 24.7 ps | 33.6 ps | 21.7 ps | at most 42 ps at ss | deskew, schematic |
| Lost divider counts, every code stepped up and down | 0 | 0 | 0 | 0 (project row) | deskew, schematic |
| Logic bench cases failed, of 29 | 0 | | | 0 | logic, RTL on the lane model |
| Bring-up of 17 lanes, clean link | 2425 word clocks | | | at most 4096 (stretch) | logic, RTL on the lane model |
| rx_logic and tx_logic, sky130hd cells | 24,818 and 3,236 | | | rx_logic at most 25,000 (plan) | make cells, Yosys |

Rows that are not met or not yet built are listed in `signoff/pending`, with their reasons. The drawn driver alone (`signoff/txdrv.toml`) passes DRC (KLayout's deck and Magic's full rules) and LVS against `circuits/txdrv.sp`, and meets `vod_3ma_drawn` at the three corners and -40, 27 and 125 C. Its layout is drawn in `doc/txdrv_layout.png`.

## Use

The project needs these tools on the path: `signoff` (the sign-off command), `ngspice`, `iverilog`, Magic (`magic`) and GNU make, with the SKY130 kit (sky130A) under `$PDK_ROOT`. `.ci/run` installs ngspice, iverilog, make, magic and python3-venv with apt-get where they are missing, and fails if a tool is still missing. Python packages (numpy, scipy, scikit-rf, matplotlib, pillow, pytest and cocotb) are installed by the Makefile into `build/venv` from `requirements.txt`, at pinned versions.

| Command | What it does |
|---|---|
| `make lane` | characterises the blocks at tt, runs the model, trains rx_logic on it and runs the transistor lane at the code it found (about 25 minutes a corner in the CI run above, with other simulations running beside it) |
| `make test` | runs the Python tests, then `signoff run` on every configuration in `signoff/`; `.ci/run` calls it |

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

From a fresh clone with an empty HOME, `.ci/run` took 56 minutes on eight cores, with only small scripts running beside it. The Python tests (331) passed, the lane configuration (`signoff/alavek.toml`) ended in SIGNOFF OPEN with every failing row listed, and the drawn driver's configuration (`signoff/txdrv.toml`) in SIGNOFF PASS. signoff runs up to eight simulations side by side. The wall time of each run, against the 19-minute CI run before txdrv was drawn, was:

| Bench | Runs | Wall time a run | Before the layout |
|---|---|---|---|
| lane (characterisation at its one driver setting, model, training, transistor lane) | 3 corners | 24.6 to 27.4 minutes | 9.6 to 11 minutes |
| model | 3 corners | 23.4 to 24.8 minutes | 5.8 to 6 minutes |
| driver | 3 corners x 3 temperatures, and tt once for the power row | 9.8 to 15.6 minutes | 2.3 to 3.3 minutes |
| logic (29 cases) | 1, at tt | 5.7 minutes | 5.4 minutes |
| rx | 18 corner runs and 24 mismatch samples | 0.8 to 1.4 minutes | 0.8 to 1.6 minutes |
| deskew | 3 corners | 2.0 to 2.8 minutes | 2.3 to 2.8 minutes |
| dlyring | 3 corners | 1.9 to 2.5 minutes | 1.8 to 2.2 minutes |
| rxpre | 3 corners x 3 temperatures | under 0.5 minute | under 0.5 minute |
| txdrv (drawn driver alone, with DRC, LVS, extraction and the layout fault) | 3 corners x 3 temperatures | about 2 s, under 1 minute in all | |

Every bench that holds txdrv now takes 3 to 4 times as long. The extracted netlist holds 975 devices, one for each finger, and 1,045 capacitors, against 162 devices in the schematic, which is the likely cause, but it was not measured apart. The CI run misses the 30 minutes it aims at (`ci_time` in the pending list). A netlist of the project's own with the parallel fingers merged, which signoff accepts with its `extracted` key, was not tried.

Further make targets, whose results are recorded in the notes named:

| Target | What it runs | Recorded in |
|---|---|---|
| `make blocks` | every block bench at `CORNER` (tt by default) | the block notes |
| `make logic` | the logic bench alone (about 4 minutes) | `doc/logic_bench.md` |
| `make cells` | synthesises tx_logic and rx_logic with Yosys against the kit's sky130hd tt library and prints cells and area (about 2 minutes) | `doc/logic.md` |
| `make training-trace` | one bring-up of all 17 lanes on the tt lane model, drawn as `doc/training_trace.png` | `doc/logic_bench.md` |
| `make crossings` | every block bench at the crossed corners of `benches/crossed.toml` (slow and cold, fast and hot at 1.71 V, passives against transistors) | the block notes |
| `make clock-path-points` | the clock path's benches at the crossed corners and at 1.89 V, -40 C and 1.71 V, 125 C | `doc/dly.md`, `doc/dlyring.md` |
| `make short-setting` | the model at tt, ss and ff with every driver setting, to choose the short route's setting | `doc/model.md` |
| `make rx-sweep` | the rx bench from 0.3 to 1.5 V in 0.1 V steps, every corner, -40 and 125 C, with mismatch (about 14 CPU hours) | `doc/rx.md` |
| `make channel` | regenerates the two route ladders and the loss plot | `doc/channel.md` |
| `make layout` | draws txdrv in Magic and writes `build/gds/txdrv.gds` (`make test` runs it first) | `doc/txdrv.md` |
| `make layout-plot` | draws `doc/txdrv_layout.png` from that GDS with KLayout (needs a Python with the klayout module, `PYTHON_EXE`) | `doc/txdrv.md` |

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one block a file: txser, txdrv, rxterm, rxpre, slicer, rxdemux, rxdiv, dly, clkrx, dlyring; and the levels above (lane_tx, lane_rx, clock_rx) that the decks include |
| `layout/` | the script that draws txdrv in Magic, and the script that plots it |
| `rtl/` | tx_logic and rx_logic, one module a file |
| `channel/` | the route generator and the two generated ladders |
| `benches/` | ngspice decks of each block, the rx bench, and the crossed corners' configuration |
| `model/` | the link model: driver edge responses, vector-fitted routes, receiver and clock path, statistical eye and margin |
| `lane/` | the script of the `model` and `lane` benches |
| `sim/` | the waveform measurements (crossings, bit compare, pad eye, energy, duty, crossing spread) and the ngspice runner and raw-file reader, used by the model and the lane bench |
| `logic/` | the cocotb bench of the logic on the lane model, and the training that the lane bench uses |
| `signoff/` | the sign-off configurations (`alavek.toml` for the lane and its blocks, `txdrv.toml` for the drawn driver alone), the locked limits and the pending list |
| `doc/` | the datasheet, design notes of each block, the design review, and the plots |
| `tests/` | pytest tests of the channel, the model, the measurements and the logic bench's own pieces, and the planted faults (`tests/faults/`) |
