# Alavek datasheet

Alavek carries sixteen data lanes, one spare lane and a forwarded 1 GHz clock at 2 Gb/s NRZ a lane from a host chiplet to an optical driver chiplet, across a 30 mm (long) or 4 mm (short) route of an organic package. It is built on SKY130 at 1.8 V +/-5% for -40 to 125 C.

A lane's transmitter serializes a byte at 250 Mb/s through an 8:1 CMOS latch-mux tree (txser) into a pre-charge driver (txdrv). The driver steers a current of 0.6, 1.2 or 3 mA through the receiver's 100 ohm termination and holds the common mode at vdd/2. At each data edge a pulse current, switched into the bridge for 130 to 270 ps and off otherwise, boosts the transition. A 1 pF MIM capacitor sits across the bridge. It is meant to share its charge with the pads at each edge, but in the present driver it takes charge over the transition (see Open items). The receiver terminates the route (rxterm), amplifies it in a complementary folded-cascode preamp (rxpre) and samples it with two StrongARM slicers on the two edges of the lane's clock, each followed by a 1:4 latch demux (rxdemux) clocked by a divider (rxdiv). The clock lane is received by the same termination and preamp, turned into CMOS (clkrx) and distributed on a spine. Each lane delays its copy by a 5-bit switched-load line (dly), whose two outputs are held complementary by duty-correcting loops. A replica of the clock path closed into a ring (dlyring) gives the logic the code size in ps.

The host's tx_logic sends PRBS7, seeded PRBS7, a marker word or payload on every lane. Payload is scrambled with each lane's own seeded PRBS7. The driver chiplet's rx_logic trains each lane's code, framing and word alignment, substitutes the spare for one failed lane, verifies the link and then tracks supply and temperature drift. Between tracking intervals the idle spare carries a copy of each live lane in turn and rx_logic compares the two, and every live lane must show a 1, a 0 and a clock edge in each 16-word window. A lane that fails in DATA is repaired through a free spare, or the link ends in LINK_FAIL naming it, within the bounds below. `doc/logic.md` describes both tops.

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
| code4..code0 | driver chiplet | in | deskew code, one step a word clock |
| rstn | driver chiplet | in | synchronous divider reset, sampled on clk falling |
| qe3..qe0, qo3..qo0 | driver chiplet | out | even and odd demux words, 250 Mb/s; serial bit n of a byte is qe0, qo0, qe1, qo1, qe2, qo2, qe3, qo3 for n = 0 to 7 |
| ck4e, ck4o | driver chiplet | out | the lane's 250 MHz clocks; both words are sampled on ck4e rising |

## Logic ports

tx_logic runs on the host's clocks.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_word | in | 1 | host word clock, 125 MHz |
| clk_ser | in | 1 | 250 MHz, rising edges aligned with clk_word |
| rst_n | in | 1 | reset, asserted low asynchronously, released through one synchroniser a clock domain |
| payload | in | 256 | logical lane k at [16k+15:16k] |
| ser_data | out | 136 | physical lane p at [8p+7:8p], 16 is the spare |
| ser_clock | out | 8 | clock lane byte 0x55 (1010 on the wire, bit 0 is 1) |
| addr, wdata, we, re, rdata | bus | 8, 16, 1, 1, 16 | register bus on clk_word, rdata valid the cycle after re |

rx_logic runs on the driver chiplet's clocks.

| Port | Direction | Width | Description |
|---|---|---|---|
| refclk | in | 1 | free-running 50 MHz |
| por_n | in | 1 | power-on reset, asserted low asynchronously |
| clk_core | in | 1 | 250 MHz from the reference rxdiv |
| clk_word | in | 1 | 125 MHz from the reference rxdiv, rising edges aligned with clk_core |
| lane_clk | in | 17 | each lane's 250 MHz clock |
| lane_q | in | 136 | lane p's byte at [8p+7:8p] on lane_clk[p], bit 0 first |
| lane_code | out | 85 | deskew code of lane p at [5p+4:5p], 16 after reset |
| lane_div_rst_n | out | 17 | rxdiv resets, all 17 bits from one flop |
| ring_en, ring_code | out | 1, 5 | dlyring enable and code, refclk domain |
| ring_clk | in | 1 | dlyring's divided output |
| host_req | out | 1 | held high until host_ack or the time-out |
| host_addr, host_wdata | out | 8, 16 | host register and value, stable while host_req is high |
| host_ack | in | 1 | one clk_word cycle when the write is done |
| addr, wdata, we, re, rdata | bus | 8, 16, 1, 1, 16 | register bus on refclk, rdata valid the cycle after re |
| payload | out | 256 | logical lane k at [16k+15:16k] after the de-map and the descrambler |
| payload_valid | out | 1 | high in TRACK once the host sends DATA |
| link_up | out | 1 | high in TRACK |

## Registers

tx_logic's registers are written on clk_word. Other addresses read 0.

| Address | Name | Access | Reset | Description |
|---|---|---|---|---|
| 0x00 | TXMODE | RW | 0 | [1:0] 0 TRAIN, 1 SEEDED, 2 MARK, 3 DATA |
| 0x01 | REMAP | RW | 0 | [4:0] logical lane on the spare, [5] substitute, [6] duplicate |

rx_logic's registers are read and written on refclk. Other addresses read 0. Word-domain registers reach refclk through the status handshake, a few hundred nanoseconds late.

| Address | Name | Access | Description |
|---|---|---|---|
| 0x00 | STATE | RO | [3:0] 0 IDLE, 1 CLOCK_WAIT, 2 DIV_SYNC, 3 SWEEP, 4 FRAME, 5 MARK, 6 REPAIR, 7 VERIFY, 8 TRACK, 9 LINK_FAIL, 10 CLOCK_FAIL |
| 0x01 | CAUSE | RO | [0] CLOCK, [1] DESKEW, [2] SKEW, [3] MARK, [4] REPAIR, [5] VERIFY, [6] HOST, [7] DRIFT, [8] SHADOW, [9] STUCK |
| 0x02 | FAILED_LO | RO | physical lanes 0 to 15 that failed |
| 0x03 | FAILED_HI | RO | [0] the spare failed |
| 0x04 | CONTROL | RW | [0] start: each write with [0] = 1 starts a bring-up; reads back the last value written |
| 0x05 | MIN_RUN | RW | shortest complete run of passing codes, default 4 (values above 63 act as 63) |
| 0x06 | SPARE | RO | [4:0] logical lane on the spare, [5] substitute, [6] duplicate |
| 0x07 | BRINGUP_WORDS | RO | word clocks from the start of CLOCK_WAIT to TRACK, saturating |
| 0x08 | ALIGN | RO | [3:0] word alignment chosen by MARK |
| 0x09 | TRACK_COUNT | RO | tracking intervals completed, saturating |
| 0x0A | RECENTRED | RO | lanes re-centred through the spare, saturating |
| 0x0B | SHADOW | RO | [3:0] logical lane that the spare shadows, [4] shadowing |
| 0x10 + p | LANE p | RO | [4:0] code, [6:5] slip (0: 0, 1: +1, 2: -1, 3: beyond one UI), [11:8] cause (0 none, 1 DESKEW, 2 SKEW, 3 MARK, 4 VERIFY, 5 DRIFT, 6 SHADOW, 7 STUCK), p = 0 to 16 |
| 0x21 | UI_CODES | RO | [5:0] codes in one UI from dlyring, counted in SWEEP; sets the ends of the line at which TRACK re-centres a lane |
| 0x22 | CODE_SIZE | RO | code size in 1/64 ps from dlyring |
| 0x23 | RING_COUNT0 | RO | dlyring count at code 0 over 200 refclk cycles |
| 0x24 | RING_COUNT31 | RO | dlyring count at code 31 over 200 refclk cycles |
| 0x30 + p | SLIP p | RO | lane p's slip in UI, two's complement, p = 0 to 16 |

## Settings

| Route | isel | pce | Chosen by |
|---|---|---|---|
| long, 30 mm, 7.0 dB at 1 GHz | 11 (2.96 mA) | 1 | the specification |
| short, 4 mm, 2.0 dB at 1 GHz | 01 (0.6 mA) | 0 | the model: the lowest current whose margin holds 0.3 UI at tt, ss and ff and whose worst pad eye stays 20% above 80 mVppd |

## Electrical characteristics

txdrv is simulated from its extracted layout (drawn in Magic, capacitance only) in every bench and in the lane, and every other block from its schematic with junction areas and estimated wire loads. The source column says which. Every figure is simulated with ngspice and the kit's models at the corners tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low). Rows marked with temperatures, and every driver row, also ran at -40, 27 and 125 C at each corner. The lane, driver, rx, rxpre gain and bandwidth, deskew and dlyring figures are from the CI run that the README describes. The termination, preamp noise and power, slicer and clkrx figures are from the runs in their block notes. Lane and receiver figures come from one transistor run a corner with the stated number of bits; a run of that length proves no low error rate, and no error rate is estimated from it.

| Parameter | tt | ss | ff | Limit | Run | Source, bits |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, long route, 3 mA, pce on | 0 | 0 | 0 | 0 | lane | schematic and extracted txdrv, 128 bits a corner |
| Deskew code, chosen by rx_logic on the corner's model | 26 | 15 | 2 | | lane | RTL in Icarus on the model |
| Eye height at the receiver pad, long route | 460.0 mVppd | 509.6 mVppd | 403.6 mVppd | at least 120 mVppd at ss, extracted driver | lane | schematic and extracted txdrv, 128 bits |
| Eye width at the receiver pad, long route | 0.830 UI | 0.860 UI | 0.800 UI | at least 0.5 UI at ss, extracted driver | lane | schematic and extracted txdrv, 128 bits |
| Energy per data bit, long route | 11.05 pJ | 10.03 pJ | 11.99 pJ | at most 28 pJ at tt (plan 9.0 pJ) | lane | schematic and extracted txdrv, 128 bits |
| txser, txdrv, rxpre energy | 0.56, 5.86, 3.11 pJ | 0.52, 5.38, 2.79 pJ | 0.62, 6.30, 3.54 pJ | | lane | schematic and extracted txdrv, 128 bits |
| slicers, demuxes, rxdiv, dly energy | 0.29, 0.08, 0.29, 0.85 pJ | 0.28, 0.07, 0.26, 0.72 pJ | 0.31, 0.09, 0.32, 0.82 pJ | | lane | schematic and extracted txdrv, 128 bits |
| Slicer clock duty error, lane | 0.04% | 0.44% | -0.28% | within 1% (project row) | lane | schematic and extracted txdrv, 128 bits |
| Sampling phase after the data crossing, even and odd | 0.522, 0.532 UI | 0.508, 0.529 UI | 0.526, 0.530 UI | | lane | schematic and extracted txdrv |
| PRBS7 bit errors, short route, 0.6 mA, pce off | | 0 | | 0 at ss (project row) | lane at ss | schematic and extracted txdrv, 128 bits |
| Deskew code, short route | | 12 | | | lane at ss | RTL in Icarus on the model |
| Eye height and width at the receiver pad, short route | | 148.1 mVppd, 0.995 UI | | | lane at ss | schematic and extracted txdrv, 128 bits |
| Energy per data bit, short route | | 6.33 pJ | | | lane at ss | schematic and extracted txdrv, 128 bits |
| Slicer clock duty error, short route lane | | 0.43% | | | lane at ss | schematic and extracted txdrv, 128 bits |
| \|Vod\| at 3 mA, -40/27/125 C | 288 to 319 mV | 317 to 353 mV | 254 to 279 mV | 230 to 380 mV | driver | extracted txdrv |
| \|Vod\| at 1.2 mA, -40/27/125 C | 118 to 131 mV | 131 to 146 mV | 104 to 114 mV | 90 to 150 mV | driver | extracted txdrv |
| Driver common mode, settled, 3 mA | 0.898 to 0.901 V | 0.854 to 0.857 V | 0.941 to 0.945 V | 0.80 to 1.00 V | driver | extracted txdrv |
| Driver common mode over PRBS7, 3 mA, pce on, lowest | 0.785 to 0.852 V | 0.742 to 0.796 V | 0.820 to 0.912 V | at least 0.80 V (project row, not met) | driver | extracted txdrv, 60 bits |
| Driver common mode over PRBS7, 3 mA, pce on, highest | 0.902 to 0.964 V | 0.876 to 0.930 V | 0.945 to 1.007 V | at most 1.00 V (project row, not met) | driver | extracted txdrv, 60 bits |
| Far-pad eye gain, pce on over off, long route | 33.3 to 34.0 mV | 27.0 to 51.3 mV | 23.3 to 31.5 mV | at least 0 (project row) | driver | extracted txdrv, 60 bits |
| Charge that Cp gives the pads over the near-pad 20-80% transition, least | -8.1 to -0.9 fC | -22.9 to -5.4 fC | -5.8 to 7.4 fC | at least 10 fC (project row, not met) | driver | extracted txdrv |
| Pulse lead: near-pad crossing less the pulse current's half height | 156 to 168 ps | 179 to 192 ps | 131 to 149 ps | at least 0 ps (project row) | driver | extracted txdrv |
| Charge imbalance of the two pulse legs | 15.3 to 47.1% | 18.0 to 74.6% | 19.5 to 38.0% | at most 5% (project row, not met) | driver | extracted txdrv |
| Far-pad eye gain of Cp, Cp in over Cp held out | -31.2 to -16.5 mV | -17.7 to -3.0 mV | -29.1 to -20.1 mV | | driver | extracted txdrv, 60 bits |
| Pulse conduction time | 172 to 221 ps | 223 to 270 ps | 131 to 186 ps | | driver | extracted txdrv |
| Peak pulse leg current over I | 1.16 to 1.47 | 0.91 to 1.23 | 1.40 to 2.02 | | driver | extracted txdrv |
| Driver power at 3 mA, pce on | 11.1 to 11.7 mW | 9.9 to 10.5 mW | 12.2 to 12.9 mW | at most 9 mW at tt, 27 C (project row, not met) | driver | extracted txdrv |
| CMFB phase margin, 2.8 and 10 pF | at least 106 degrees | | | 60 degrees | driver | extracted txdrv |
| Termination | 99.8 ohm | 118.0 ohm | 84.2 ohm | | rxterm | schematic |
| Preamp gain, input common mode 0.3 to 1.5 V, -40/27/125 C | at least 3.78 | at least 4.28 | at least 3.32 | at least 3 (project row) | rxpre | schematic |
| Preamp -3 dB bandwidth with both slicers, least | 1.75 GHz | 1.54 GHz | 2.03 GHz | at least 1.4 GHz (project row) | rxpre | schematic |
| Preamp input noise, worst | 441 uV rms | 477 uV rms | 436 uV rms | under 1 mV rms | rxpre | schematic |
| Preamp power | 6.46 mW | 5.82 mW | 7.28 mW | | rxpre | schematic |
| Receiver, 80 mVppd at 2 Gb/s, input common mode 0.3, 0.9, 1.5 V, -40 and 125 C | 0 errors | 0 errors | 0 errors | 0 errors | rx | schematic, 128 bits a run |
| Receiver, same with mismatch, 8 samples at each common mode | 0 errors | | | 0 errors | rx | schematic, 128 bits a sample |
| Measured pad amplitude in the receiver bench | 79.50 to 79.55 mVppd | | | at most 80 mVppd | rx | schematic |
| Slicer offset sigma, 30 samples | 3.58 mV | | | under 6 mV | slicer | schematic |
| Deskew range | 1.39 UI | 1.84 UI | 1.07 UI | at least 1.0 UI | deskew | schematic |
| Deskew step, largest and smallest | 24.7, 19.5 ps | 33.6, 26.1 ps | 21.7, 13.7 ps | at most 42 ps at ss, monotonic | deskew | schematic |
| Lost divider counts, every code stepped up and down | 0 | 0 | 0 | 0 (project row) | deskew | schematic |
| Slicer clock duty error, 48% input at lane loads | 0.43% | 0.78% | 0.64% | within 1% (project row) | deskew | schematic |
| clkrx duty at the spine ends, worst | 0.14% | 0.21% | 0.14% | within 1% | clkrx | schematic |
| dlyring code size (line's LSB) | 22.68 (22.39) ps | 30.18 (29.75) ps | 17.65 (17.27) ps | | dlyring, deskew | schematic |
| dlyring stopped current | 0.09 uA | 0.22 uA | 0.09 uA | at most 10 uA (project row) | dlyring | schematic |

## Model estimates

The link model (`doc/model.md`) builds the pad eye from the driver's output current for each run length, taken from transistor runs of txser and the extracted txdrv into the route at the corner, through scikit-rf vector fits of the routes. The slicer input comes from the receive path's responses by kind of edge, fitted to a large-signal transistor run of rxterm, rxpre and the slicers at the corner, and the sampling phase from the clock path's delay at every code, measured with a clock lane of transistors. Its error rates are estimates at 1e-12. The margin is twice the smaller distance from either slicer's sampling phase to the walls of the 1e-12 bathtub, at the code that rx_logic picks when it is trained on the same model, over one PRBS7 period (127 bits) of the model's periodic waveform.

| Estimate at 1e-12 | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Timing margin, long route, 3 mA, pce on | 0.633 UI | 0.598 UI | 0.683 UI | at least 0.3 UI | model |
| Timing margin, long route, 3 mA, pce off | 0.735 UI | 0.649 UI | 0.770 UI | | model |
| 1e-12 eye width at the slicer, long route, pce on and off | 0.655, 0.750 UI | 0.624, 0.672 UI | 0.726, 0.827 UI | | model |
| Timing margin, short route, 0.6 mA, pce off | 0.881 UI | 0.902 UI | 0.900 UI | at least 0.3 UI | model |
| Pad eye, long route, pce on and off | 453.9, 421.9 mV | 510.0, 485.0 mV | 398.3, 367.5 mV | | model |
| Pad eye, short route, 0.6 mA, pce off | 123.3 mV | 146.4 mV | 104.1 mV | at least 96 mV (20% above 80 mVppd) | model |
| Pad eye height and width against the transistor lane (extracted txdrv), long route | 1.3%, 0.6% | 0.1%, 0.6% | 1.3%, 1.3% | within 20% | lane |
| Pad eye height and width against the transistor lane, short route | | 1.2%, 0.0% | | within 20% (project rows) | lane at ss |
| Sampling phase, model less transistor lane, long route | +0.003 UI | +0.012 UI | -0.001 UI | within 0.03 UI (project row) | lane |
| Sampling phase, model less transistor lane, short route | | -0.019 UI | | within 0.03 UI (project row) | lane at ss |
| Preamp small-signal gain and output noise | 7.82, 1.205 mV | 7.73, 1.409 mV | 7.36, 1.034 mV | | model |

Every figure of the table is from the CI run that the README describes, the model figures from its model bench and the agreement from its lane bench. With the pulse on, the model's pad eye is larger but its eye at the slicer narrower than with the pulse off, at every corner (`model_pce_margin` in the pending list).

The estimates rest on these noise and jitter figures, derived from the corner's runs or assumed:

| Input | tt | ss | ff | Derived or assumed |
|---|---|---|---|---|
| voltage noise at the slicer input, at 0 V input, 1 MHz to 10 GHz | 1.205 mV rms | 1.409 mV rms | 1.034 mV rms | derived, .noise of the receive path, stationary and Gaussian |
| clock path jitter from the clock lane preamp's noise over its slope | 0.118 ps rms | 0.151 ps rms | 0.117 ps rms | derived |
| jitter of clkrx's comparator, the spine, dly and the slicer clock buffers | 2 ps rms | 2 ps rms | 2 ps rms | assumed, the sampling budget's figure, because ngspice's transient is noiseless |
| host clock jitter | 1 ps rms | 1 ps rms | 1 ps rms | assumed, the host's clock is outside the slice |
| total random jitter | 2.24 ps rms | 2.24 ps rms | 2.24 ps rms | root sum of squares |
| slicer offset | +/-3 sigma, sigma = 3.6 mV | same | same | assumed from the slicer bench's 30 mismatch samples at tt |
| slicer aperture, uniform over clk's 20-80% edge | 74.4 ps | 89.3 ps | 62.9 ps | edge derived from the clock session, uniform window assumed |

The preamp's offset, the slicer's metastability and crosstalk between lanes are not in the model.

![Bathtubs at the slicer, model](bathtub.png)

## Logic

| Figure | Value | Run | Source |
|---|---|---|---|
| logic bench cases, failed | 30, 0 | logic bench | RTL in Icarus on the lane model |
| warming at ff and 1.89 V from -40 C to 125 C over six tracking intervals, UI_CODES 29, a lane trained at code 1 | TRACK, no failed lane, 3 lanes re-centred, no wrong payload word | logic bench, warming_fast | RTL in Icarus on the lane model, clock path from the clkrx, dly and dlyring benches (schematic) |
| bring-up of all 17 lanes, clean link at tt | 2407 word clocks (limit 4096, stretch) | logic bench | RTL in Icarus on the lane model |
| a lane stuck or with its clock stopped in DATA, to FAILED or LINK_FAIL | within 59 word clocks, 60 to 65 measured | logic notes, logic bench | RTL in Icarus on the lane model |
| the same, repaired through a free spare | within 2R + 90 word clocks (R + 187 during a re-centre), 150 at R = 30; 104 to 105 measured (175 during a re-centre) | logic notes, logic bench | RTL in Icarus on the lane model |
| a lane failing with transitions, found by the spare's copy | within 18R + 3,178 word clocks, 3,718 at R = 30; 1,710 measured | logic notes, logic bench | RTL in Icarus on the lane model |
| tx_logic, rx_logic placed standard cells, tap, fill and decap cells apart | 4,526 and 27,857, budget 25,000 for rx_logic (not met) | flow bench | routed layout, sky130hd |
| tx_logic, rx_logic core area | 97,278 and 703,685 um² | flow bench | routed layout, sky130hd |
| route and antenna violations, both tops | 0 and 0 | flow bench | routed layout |
| worst setup and hold slack with 5% derate, slow corner (ss, 1.60 V, 100 C, max RC) | -0.966 and 0.160 ns (setup not met, rx_logic's clk_word) | flow bench | extracted layout, OpenSTA |
| worst setup and hold slack with 5% derate, fast corner (ff, 1.95 V, -40 C, min RC) | 2.013 and 0.145 ns | flow bench | extracted layout, OpenSTA |
| tx_logic, rx_logic sky130hd cells of Yosys's own mapping | 3,236 and 22,626 | make cells | Yosys on the kit's tt 1.80 V library |

R is the management path's round trip from host_req to host_ack plus 10 words (30 with the bench's 16-word path). A lane that returns random bits while the spare carries another lane is not detected.

![Training trace, all 17 lanes](training_trace.png)

## Plots

![Channel loss](channel_loss.png)

![Pad eye, long route, tt](eye_long_tt.png)

## Crossed corners

Each block's bench was run once outside CI at crossings that the specification's ranges allow, with `benches/crossed.toml`: ss_cold (ss, 1.71 V, -40 C, passives high), ff_hot (ff, 1.71 V, 125 C, passives low), ss_rc_low (ss, 1.71 V, 125 C, passives low) and ff_rc_high (ff, 1.89 V, -40 C, passives high). Every figure is from the schematic, txdrv's from its schematic with estimated loads before it was drawn, and the crossings were not run on the extracted driver.

| Block | Result | Note |
|---|---|---|
| txser | 0 errors in 144 bits, duty error at most 0.98 ps at every crossing | `txser.md` |
| txdrv | \|Vod\| and every common-mode row met; common mode over PRBS7 0.805 to 0.950 V; far-pad eye gain of the pulse 26.3 to 44.8 mV, and -0.9 mV at ff_rc_high | `txdrv.md`, listed with `txdrv_pulse` |
| rxterm | 89.3 to 111.2 ohm | `rxterm.md` |
| rxpre | gain 3.13 to 5.97, bandwidth 1.70 to 1.96 GHz; the earlier sizing missed gain at ss_rc_low (2.49) and ff_hot (2.93) and was mended, kept as two rows of the crossed configuration | `rxpre.md` |
| slicer | 0 decision errors, resolves 20 mV in 155 to 258 ps, kickback at most 4.9 mV | `slicer.md` |
| rxdemux | 0 errors in 256 bits, setup at least 275 ps | `rxdemux.md` |
| rxdiv | every check held, no lost count | `rxdiv.md` |
| dly | range 1.07 to 1.84 UI, largest step 33.9 ps, no lost count; duty error 1.67% at ss_cold | `dly.md`, listed as `deskew_duty_ss_cold` |
| clkrx | duty error at most 0.21%, edge at most 59 ps | `clkrx.md` |
| dlyring | runs at every code; stopped current 5.4 uA at ff_hot | `dlyring.md` |
| rx bench | 0 errors in 128 bits, demux setup margin 0.92 to 1.01 UI | `rx.md` |

## Open items

Every figure that is not met is listed in `signoff/pending` with its reason and its attempts:

| Item | State |
|---|---|
| rx_logic's setup at the slow corner | misses by 0.966 ns on clk_word (the code step's rounding add); 0.387 ns at best over five flow attempts on the staged sequencer (7.98 ns before staging) |
| rx_logic's placed cells | 27,857 against the budget of 25,000 |
| the driver's common mode over PRBS7 | 0.742 V at ss, -40 C and 1.007 V at ff, 125 C on the extracted driver |
| the charge that Cp gives the pads at an edge | it takes charge over the transition in the present driver |
| the pulse legs' charge balance, the pulse's width and its sources' headroom | 15 to 75% apart, 0.26 to 0.54 UI, 0.005 V of headroom at worst |
| the driver's and the preamp's power against the plan | 11.1 to 11.7 mW against 9 mW, and 6.46 mW against 5 mW at tt |
| the pulse's effect at the slicer in the model | the long route's 1e-12 eye at the slicer is narrower with the pulse on than off at every corner |
| a lane that returns random bits while the spare carries another | not detected, because the slice sends no check in the data |
| the receiver's sweep of every input common mode, and the deskew duty at ss, -40 C | not run, and 1.67% outside CI |
| the CI run's time | above the aim of 30 minutes and 200 CPU minutes (README, Use) |

Not yet built: the pre-charge as an edge tap that gives a defined charge after each flip with main sources that hold their current on the route (DR44, DR52, DR53, DR57 and DR58 in the design review), and a runtime check on every live lane (DR51 and DR55).
