# Alavek datasheet

Alavek carries sixteen data lanes, one spare lane and a forwarded 1 GHz clock at 2 Gb/s NRZ a lane from a host chiplet to an optical driver chiplet, across a 30 mm (long) or 4 mm (short) route of an organic package. It is built on SKY130 at 1.8 V +/-5% for -40 to 125 C.

A lane's transmitter serializes a byte at 250 Mb/s through an 8:1 CMOS latch-mux tree (txser) into a pre-charge driver (txdrv). The driver steers a current of 0.6, 1.2 or 3 mA through the receiver's 100 ohm termination, holds the common mode at vdd/2, and at each data edge fires a short pulse of extra current while a 1 pF MIM capacitor shares its charge with the pads. The receiver terminates the route (rxterm), amplifies it in a complementary folded-cascode preamp (rxpre) and samples it with two StrongARM slicers on the two edges of the lane's clock, each followed by a 1:4 latch demux (rxdemux) clocked by a divider (rxdiv). The clock lane is received by the same termination and preamp, turned into CMOS (clkrx) and distributed on a spine, and each lane delays its copy by a 5-bit switched-load line (dly) to centre its sampling point.

## Lane ports

| Port | Side | Direction | Description |
|---|---|---|---|
| d0..d7 | host | in | byte at 250 Mb/s, d0 first on the wire, launched from ck4's rising edge |
| ck1, ck2, ck4 and complements | host | in | 1 GHz, 500 MHz and 250 MHz, rising together every 4 ns |
| isel1, isel0 | host | in | drive current: 01 = 0.6 mA, 10 = 1.16 mA, 11 = 2.96 mA, 00 = off |
| pce | host | in | 1 enables the edge pulse and the pre-charge capacitor |
| en | host | in | 1 enables the driver; 0 leaves the pads high-impedance |
| ibias | both | in | 50 uA reference into each analog block |
| padp, padn | both | analog | route pads |
| code4..code0 | driver chiplet | in | deskew code, one step at a time |
| rstn | driver chiplet | in | synchronous divider reset, sampled on clk falling |
| qe3..qe0, qo3..qo0 | driver chiplet | out | even and odd demux words, 250 Mb/s |
| ck4e, ck4o | driver chiplet | out | the lane's 250 MHz clocks for the two words |

## Electrical characteristics

Every figure is from the schematic (junction areas and estimated wire loads, no extracted layout), simulated with ngspice and the kit's models at the corners tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low). Driver rows also ran at -40, 27 and 125 C at each corner. Lane figures come from one transistor run a corner with the stated number of bits; no error rate is estimated from them.

| Parameter | tt | ss | ff | Limit | Run | Source |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, long route, 3 mA, pce on | 0 of 144 | 0 of 144 | 0 of 144 | 0 | lane | schematic |
| Eye height at the receiver pad, long route | 450 mVppd | 495 mVppd | 396 mVppd | at least 120 mVppd at ss, extracted driver | lane | schematic |
| Eye width at the receiver pad, long route | 0.89 UI | 0.90 UI | 0.87 UI | at least 0.5 UI at ss, extracted driver | lane | schematic |
| Energy per data bit | 8.42 pJ | 7.62 pJ | 9.25 pJ | at most 28 pJ at tt | lane | schematic |
| Slicer clock duty error | 0.8% | 2.3% | -1.2% | | lane | schematic |
| \|Vod\| at 3 mA | 286 to 314 mV | 315 to 349 mV | 251 to 275 mV | 230 to 380 mV | driver | schematic |
| \|Vod\| at 1.2 mA | 114 to 126 mV | 127 to 141 mV | 100 to 110 mV | 90 to 150 mV | driver | schematic |
| Driver common mode, settled | 0.897 to 0.902 V | 0.854 to 0.858 V | 0.941 to 0.946 V | 0.80 to 1.00 V | driver | schematic |
| Driver common mode over PRBS7, 3 mA, pce on | 0.884 to 0.986 V | 0.819 to 0.925 V | 0.929 to 1.042 V | 0.80 to 1.00 V | driver | schematic |
| Driver 20-80% edge at 3 mA, pce on and off | 25.5 to 30.3, 29.0 to 33.1 ps | 32.3 to 35.8, 35.1 to 37.6 ps | 19.5 to 25.9, 24.7 to 30.6 ps | | driver | schematic |
| Driver power at 3 mA, pce on | 8.3 to 8.6 mW | 7.6 to 7.8 mW | 9.0 to 9.3 mW | | driver | schematic |
| Termination | 99.8 ohm | 117.9 ohm | 84.2 ohm | | rxterm | schematic |
| Preamp gain, input common mode 0.3 to 1.5 V | 3.58 to 7.22 | 3.38 to 7.02 | 3.59 to 6.94 | | rxpre | schematic |
| Preamp -3 dB bandwidth, least | 1.97 GHz | 1.60 GHz | 2.47 GHz | | rxpre | schematic |
| Slicer offset sigma, 30 samples | 3.58 mV | | | | slicer | schematic |
| Deskew range | 1.40 UI | 1.84 UI | 1.09 UI | at least 1.0 UI | deskew | schematic |
| Deskew step, largest and smallest | 24.3, 21.5 ps | 31.7, 27.1 ps | 19.2, 16.2 ps | at most 42 ps at ss, monotonic | deskew | schematic |
| clkrx duty at the spine ends, worst | 50.14% | 50.21% | 50.14% | | clkrx | schematic |

What is not yet met or not yet run is listed in `signoff/pending`: the driver's common mode over PRBS7 at ff, the slicer clocks' duty error at ss, the receiver bench with mismatch, the deskew bench's stepping with the divider running, the model and its timing margin and eye agreement, the logic and its flow, and the drawn driver. No error-rate estimate is given yet, because the model that would make it is not built.
