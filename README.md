# Alavek

Alavek is a die-to-die data slice on SKY130 for the electrical side of an optical module. Sixteen data lanes, one spare lane and a forwarded half-rate clock carry 2 Gb/s NRZ a lane across an organic package, from a host chiplet to the optical engine's driver chiplet, at 1.8 V +/-5% from -40 to 125 C. The transmitter is a pre-charge driver: a current-steering bridge with common-mode feedback, a switched current source that fires a short pulse at each data edge, and a 1 pF MIM capacitor that trades charge with the pad capacitance. The receiver samples each lane with two StrongARM slicers on both edges of the forwarded 1 GHz clock, moved to the centre of the lane's eye by a 5-bit delay line.

```
host chiplet                             package                  driver chiplet
d[7:0] -> txser 8:1 -> txdrv ==== long (30 mm) or short (4 mm) ==== rxterm -> rxpre -> slicer x2 -> rxdemux x2 -> q[3:0] x2
                                                                                         ^ clk, clkb      ^ ck2, ck4 (rxdiv)
1010   -> txser 8:1 -> txdrv ==== route ============================ rxterm -> rxpre -> clkrx -> spine -> dly (one a lane)
```

## Results

Every figure below comes from the schematic (junction areas and estimated wire loads, no layout yet), simulated in ngspice with the kit's models. The lane figures come from the `lane` bench, which runs one data lane and the clock lane, every block of the data path as transistors, through the long route with PRBS7. No error rate is claimed from these runs: a run of a few hundred bits proves no low rate, and ngspice's devices are silent in transient.

| Figure | tt | ss | ff | Specification | Run, source, bits |
|---|---|---|---|---|---|
| PRBS7 bit errors, long route | 0 | 0 | 0 | 0 | lane, schematic, 144 bits a corner |
| Eye height at the receiver pad, long route, pce on | 450 mVppd | 495 mVppd | 396 mVppd | at least 120 mVppd at ss (extracted driver) | lane, schematic, 144 bits |
| Eye width at the receiver pad | 0.89 UI | 0.90 UI | 0.87 UI | at least 0.5 UI at ss (extracted driver) | lane, schematic, 144 bits |
| Energy per data bit | 8.4 pJ/bit | 7.6 pJ/bit | 9.3 pJ/bit | at most 28 pJ/bit at tt | lane, schematic, 144 bits |
| Driver \|Vod\| at 3 mA | 286 to 314 mV | 315 to 349 mV | 251 to 275 mV | 230 to 380 mV | driver, schematic, -40/27/125 C |
| Driver \|Vod\| at 1.2 mA | 114 to 126 mV | 127 to 141 mV | 100 to 110 mV | 90 to 150 mV | driver, schematic, -40/27/125 C |
| Driver common mode, settled | 0.897 to 0.902 V | 0.854 to 0.858 V | 0.941 to 0.946 V | 0.80 to 1.00 V | driver, schematic, -40/27/125 C |
| Driver common mode over PRBS7, 3 mA, pce on | 0.884 to 0.986 V | 0.819 to 0.925 V | 0.929 to 1.042 V | 0.80 to 1.00 V | driver, schematic, -40/27/125 C, 64 bits (not met at ff) |
| Deskew range | 1.40 UI | 1.84 UI | 1.09 UI | at least 1.0 UI | deskew, schematic |
| Largest deskew step | 24.3 ps | 31.7 ps | 19.2 ps | at most 42 ps at ss | deskew, schematic |

Rows that are not met or not yet built are listed in `signoff/pending`, with their reasons.

## Use

The project needs these tools on the path: `signoff` (the sign-off command), `ngspice`, `iverilog` and GNU make, with the SKY130 kit (sky130A) under `$PDK_ROOT`. `.ci/run` installs ngspice, iverilog, make and python3-venv with apt-get where they are missing, and fails if a tool is still missing. Python packages are installed by the Makefile into `build/venv` from `requirements.txt`, at pinned versions.

| Command | What it does |
|---|---|
| `make lane` | runs the lane bench at tt (about 25 minutes on one core) |
| `make test` | runs the Python tests, then `signoff run` on every configuration in `signoff/`; `.ci/run` calls it |

From a fresh clone with an empty HOME, `.ci/run` took 37 and 43 minutes in two runs on eight cores, most of it the lane bench at ff, and ended in SIGNOFF OPEN. `signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one block a file: txser, txdrv, rxterm, rxpre, slicer, rxdemux, rxdiv, dly, clkrx; and the levels above (lane_tx, lane_rx, clock_rx) that the decks include |
| `channel/` | the route generator and the two generated ladders |
| `benches/` | ngspice decks of each block |
| `lane/` | the lane bench: deck builder, bit compare, eye and energy |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes of each block, the design review, and the plots |
| `tests/` | pytest tests of the channel and of the lane measurements |
