# txser: 8:1 serializer and pre-driver

## Design

txser turns one byte at 250 Mb/s into 2 Gb/s NRZ on a complementary CMOS pair, dp and dn, which drive the switch bridge of txdrv. Bit d0 leaves first. The tree is built from static clocked-inverter latches and 2:1 clocked-inverter muxes, with every clock taken from the host through the ports.

| Stage | Clock | Contents |
|---|---|---|
| capture | ck4 | eight latches, transparent while ck4 is high, so the byte is taken on ck4 falling |
| 4:2 | ck4 | four latches hold d4 to d7 through ck4 high. Four muxes send the early bit (d0, d2, d1, d3) while ck4 is low and the late bit (d4, d6, d5, d7) while ck4 is high |
| 2:1 | ck2 | two latches hold the pairs (d2, d6) and (d3, d7) through ck2 high. One mux makes the even stream (d0 d2 d4 d6), the other the odd stream (d1 d3 d5 d7) |
| final 2:1 | ck1 | a latch holds the odd stream through ck1 high. Two identical muxes, one fed by the true streams and one by their complements, send the even bit while ck1 is low and the odd bit while ck1 is high |
| pre-driver | | three inverters a side, with cross-coupled inverter pairs between the dp and dn chains at the first and second inverters |

In every mux the input shown while the clock is high comes through a latch that is opaque while the clock is high, and the input shown while the clock is low changes only at the rising edge, so each input is stable for the whole time it is selected. The tree is the one planned (four muxes on ck4, two on ck2, one on ck1). The ck1 stage is built twice so that dp and dn each have their own mux switched by the same ck1 and ck1b edges, and the capture latches are added so that the byte needs to be valid only around ck4 falling.

Every output edge is launched by a ck1 edge through the final mux, so the width of each UI is set by ck1's high and low times and by the match between the rising and falling delays of the output path. The final muxes have their clock devices at the rails. The cross-coupled pairs make the dp and dn chains switch together, which keeps the rising and falling delays of dp within 4 ps of each other at every corner and aligns the crossings of dp and dn.

Devices are sized with junction areas from the drawn fingers, and every internal net carries 2 fF of estimated wire load, including the nets between stacked devices.

## Ports

| Port | Direction | Function | Load or drive |
|---|---|---|---|
| d0 to d7 | in | byte, d0 first on the wire | about 1.4 fF each (1.26 um of gate) |
| ck1, ck1b | in | 1 GHz, complementary | about 17 and 16 fF (15.4 and 14.4 um of gate) |
| ck2, ck2b | in | 500 MHz, complementary | about 7 and 6 fF |
| ck4, ck4b | in | 250 MHz, complementary | about 20 and 21 fF |
| dp | out | serial data, 1 makes padp high | designed for 150 fF |
| dn | out | complement of dp | designed for 150 fF |
| vdd, vss | supply | | |

Input capacitances are gate widths at 1.1 fF/um, the figure measured on the load transistors. The clock inputs are driven by the host, so their power (about 0.16 mW at 1.8 V) is not in the block's supply power.

## Timing

The rising edges of ck1, ck2 and ck4 coincide at every multiple of 4 ns, and ck1b, ck2b and ck4b are their complements. A byte is captured on ck4 falling, 2 ns after the rising edge that launches it, so d0 to d7 must not change between 1.7 ns and 2.3 ns after a ck4 rising edge. With the data changing 400 ps after ck4 rises, the capture has 1.6 ns of setup and 2.4 ns of hold.

The serial latency is 3766 ps at tt (3712 ps at ff, 3847 ps at ss), from the ck4 rising edge that launches a byte to the crossing of dp that opens the UI of its d0. Of this, 3.5 ns is clock time: d0 is sent in the ck1 low phase that starts 3.5 ns after the launching edge, and the remaining 266 ps is the final mux and pre-driver delay at tt.

The outputs of each stage change 81 ps or more after the clock edge that launches them at ff. Each faster clock may therefore lag the slower ones by up to 50 ps (ck2 after ck4, ck1 after ck2), and ck1 may lead ck2 and ck4 by 150 ps. Even UIs are the ck1 low phases and odd UIs the high phases, so the duty error of ck1 passes to dp one for one. ck1 must be within 50 +/- 0.5%, so that its high and low times differ by less than 10 ps, and any skew between the ck1 and ck1b crossings adds to this.

## Testbench

`benches/txser.sp` drives all inputs through 50 ohm with 50 ps edges. It sends 20 PRBS7 bytes (x^7 + x^6 + 1, seed all ones) and then five bytes of 10101010, the clock-lane pattern. dp and dn each drive a 55 um PMOS and a 15 um NMOS, as in the bridge, plus a second gate pair that stands for the pulse logic and the switches' Miller charge, and 10 fF of route. The bench measures this load at 152 fF at tt. It stands for the first cut of txdrv, whose bridge gates sat on dp and dn; the present txdrv loads each with 63 to 72 fF in the driver bench, so the load here is on the heavy side.

dp is sampled at the centre of every UI on a grid taken from its crossings. The latency in whole UIs is the shift of the sent bits with the fewest errors over 144 bits (bytes 2 to 19), and the fine latency is the mean offset of the crossings. rise_ps and fall_ps are the slowest 20-80% edges among the PRBS transitions. duty_error_ps is the mean width of even UIs minus odd UIs, from dp's crossings at vdd/2. A figure whose measurement failed is not printed.

## Results

All figures come from the schematic with junction areas and wire loads, through `signoff sim` on the bench txser.

| Figure | tt | ss | ff | tt, -40 C | tt, 125 C |
|---|---|---|---|---|---|
| bits compared | 144 | 144 | 144 | 144 | 144 |
| bit_errors | 0 | 0 | 0 | 0 | 0 |
| latency_ps | 3766 | 3847 | 3712 | 3754 | 3785 |
| rise_ps (20-80%) | 50.1 | 61.3 | 41.9 | 47.9 | 54.1 |
| fall_ps (20-80%) | 50.8 | 69.6 | 40.1 | 43.9 | 61.1 |
| duty_error_ps | 0.32 | 0.26 | 0.18 | 0.28 | 0.69 |
| clock_duty_pct | 50.21 | 50.20 | 50.14 | 50.22 | 50.34 |
| crossing_skew_ps (dp against dn) | 2.5 | 2.6 | 1.6 | 2.5 | 3.9 |
| power_mw (PRBS) | 1.17 | 1.09 | 1.28 | 1.12 | 1.25 |
| clock_power_mw (1010) | 1.95 | 1.81 | 2.13 | 1.87 | 2.08 |
| load_ff | 152 | 154 | 152 | 147 | 160 |

The budget holds at tt for the edges (under 60 ps), the duty error (under 10 ps) and the clock-lane duty (50 +/- 1%). Power is 1.17 mW (0.58 pJ/bit) against about 1 mW. Of this, 0.49 mW charges the two 150 fF loads, about 0.25 mW is the tree and its clocked nodes, and the rest is the pre-driver's own capacitance and short-circuit current. Edges are slower than 60 ps at ss (fall 69.6 ps) and at 125 C (fall 61.1 ps).

Four timing checks ran the same deck in plain ngspice with the kit's corner files, outside signoff, each with all 144 bits error-free:

| Check | Corner | Change to the bench |
|---|---|---|
| capture setup | ss | data changes 1.7 ns after ck4 rises |
| capture hold | ff | data changes 2.3 ns after ck4 rises |
| late clocks | ff | ck2 50 ps after ck4, ck1 100 ps after ck4 |
| early ck1 | ss | ck1 150 ps before ck2 and ck4 |

These runs do not use the simulator's compatibility mode that signoff selects, and their edge and duty figures differ from signoff's by up to 3 ps and 0.3%, so only their error counts are quoted. Mismatch, supply noise and the real txdrv load were not simulated.

### Crossed corners

The txser bench ran once at the crossed corners, outside CI, with `signoff sim benches/crossed.toml txser --corner ss_cold,ff_hot,ss_rc_low,ff_rc_high -j 2` (2.8 min for the four), on the schematic.

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| bits compared | 144 | 144 | 144 | 144 |
| bit_errors | 0 | 0 | 0 | 0 |
| latency_ps | 3818 | 3769 | 3847 | 3712 |
| rise_ps (20-80%) | 57.7 | 53.3 | 61.3 | 41.9 |
| fall_ps (20-80%) | 49.2 | 58.2 | 69.6 | 40.1 |
| duty_error_ps | 0.66 | 0.98 | 0.26 | 0.18 |
| clock_duty_pct | 50.41 | 50.45 | 50.20 | 50.14 |
| crossing_skew_ps | 4.6 | 4.9 | 2.6 | 1.6 |
| power_mw (PRBS) | 0.98 | 1.15 | 1.09 | 1.28 |
| clock_power_mw (1010) | 1.63 | 1.91 | 1.81 | 2.13 |
| load_ff | 141 | 163 | 154 | 152 |

The serializer keeps every bit and its duty at all four. Its edges are slowest at ss_rc_low (fall 69.6 ps), which matches ss, 125 C, and the fast corner at 1.71 V and 125 C (ff_hot) falls in 58.2 ps. No change was needed.

## Design failures

Data-dependent edges from stranded stack charge. With the clock devices next to the output in the final mux, the node between the data and clock devices was left at the level of the bit sent two UIs before, and the even stream changes about 300 ps before its branch is selected. Edges after a run of two or more equal bits came 15 to 20 ps later than edges after a single bit. The clock devices were moved to the rails, so the inner node is either tied to the output or cut off from it, and the spread fell below 2 ps.

Duty drift at ss. After that change the final mux pulled down 28 ps more slowly than it pulled up at ss, and the clock-lane duty moved by 0.9% between tt and ss. Cross-coupled inverter pairs between the dp and dn chains were added, which brought the rising and falling delays within 4 ps at every corner.

Slow retiming into the final mux. The minimum-size ck1 latch and the even-stream buffer both load the two final muxes and their complement inverters. At ss the complement of the odd stream settled only 83 ps before it was selected. The latch, the even mux and both buffers were enlarged, which leaves 235 ps at ss.
