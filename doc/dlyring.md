# dlyring

dlyring is a replica of a lane's clock path closed into a ring, counted by the lane logic to learn the code size in ps and the drift of the clock path. The ring holds an enable gate (a NAND of start and the ring's own clkb), a copy of clkrx's CMOS buffer chain at a quarter of its widths, and a whole dly with its duty correction. The dly is loaded as in the lane, with a slicer clock input, the divider's clock pins and 100 um of wire on each output. A divide-by-four on the ring node gives ringout for the logic's counter.

The ring has five inversions: the NAND, three in the buffer chain (from the second side of its first cross-coupled stage to the spine driver) and the dly's clkb. Its period is twice the delay around the loop, so one code step moves the period by two LSB of the line. The buffer chain keeps clkrx's structure: first inverters with a cross-coupled pair, pre-drivers with a cross-coupled pair, and a spine driver with a dummy on the other side. Each width is a quarter of clkrx's, and the driver carries a quarter of the spine (90 fF of wire through 11 ohm and the input stages of four dly), so every stage sees the fan-out it has in clkrx. The comparators are left out; their drift is carried in the sampling budget.

The dly runs from a gated supply (vdd_line) behind a 4 x 10 um PMOS header, with about 0.5 pF of MOS decoupling, so when en is low the line and its duty loops draw only leakage. The enable gate opens about 8 ns after en rises (a 60 kohm and 130 fF delay into two inverters), once the line has powered up with its nodes at rest. A single edge then enters the ring. The divide-by-four is two toggle flops, each a master-slave pair of pass-gate latches with the slave's inverse fed back, and the second clocked from the first. ringout drives the counter's clock pin through a 1/2.5 um inverter.

## Ports

| Port | Direction | Description |
|---|---|---|
| en | in | 1 runs the ring; 0 stops it and turns the line's supply off |
| code4 .. code0 | in | the code under measurement, static CMOS from the logic, 1 adds delay |
| ringout | out | ring frequency divided by four, about 56 MHz at code 0 and 43 MHz at code 31 (tt), for a counter clock pin and 100 um of wire |
| vdd, vss | supply | 1.8 V |

## Operation

The logic raises en, waits at least 100 ns (about 8 ns for the gate, 40 to 50 ns for the line's duty loops), then counts ringout over a fixed number of refclk cycles at code 0 and at code 31. The code may move while the ring runs, one step at a time. With N refclk cycles of 20 ns, the ring period at a code is T = 4 x N x 20 ns / count, and the code size is (T31 - T0) / 62. The ring stops within one period of en falling, and ringout then holds its last level.

## Results

The dlyring testbench (`benches/dlyring.sp`) drives en and each code bit through 50 ohm with 50 ps edges and loads ringout with a 0.5/1 um inverter and 20 fF of wire. en rises at 2 ns. The code is held at 0 to 110 ns, then climbs one step every 10 ns with holds at 16 (260 to 340 ns) and 31 (from 480 ns), and en falls at 590 ns. The ring period at each hold is a quarter of the mean of two ringout periods. The code size is (period31 - period0) / 62. codes_running counts the codes at which the ring node rose within the code's 10 ns window. divide_ratio is the ringout period over four times the ring node's period at code 0, which is 4 when one pulse is in flight. stopped_ua is the supply current 20 to 40 ns after en falls, and running_ua the mean at code 16. Every figure comes from the schematic, with junction areas and 2 fF on every internal net.

Run by `signoff sim signoff/alavek.toml dlyring --corner tt,ss,ff`, about 3 minutes of wall time at each corner.

| Figure | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|
| period0_ps (ring period, code 0) | 4479 | 5912 | 3515 | dlyring | schematic |
| period16_ps | 5195 | 6873 | 4074 | dlyring | schematic |
| period31_ps | 5886 | 7783 | 4609 | dlyring | schematic |
| code_ps | 22.68 | 30.18 | 17.65 | dlyring | schematic |
| lsb_ps of the lane's dly (deskew testbench) | 22.39 | 29.75 | 17.27 | deskew | schematic |
| ringout0_mhz | 55.8 | 42.3 | 71.1 | dlyring | schematic |
| ringout31_mhz | 42.5 | 32.1 | 54.2 | dlyring | schematic |
| divide_ratio | 4.000 | 4.003 | 4.000 | dlyring | schematic |
| codes_running | 32 | 32 | 32 | dlyring | schematic |
| stopped_ua | 0.09 | 0.22 | 0.09 | dlyring | schematic |
| running_ua (code 16) | 349 | 254 | 460 | dlyring | schematic |

The ring's code size is within 1.3% (tt), 1.4% (ss) and 2.2% (ff) of the LSB that the deskew testbench measures on the lane's dly, which takes the mean of the rising and falling edge delays at 1 GHz. Over 100 refclk cycles (2 us) ringout gives 112 and 85 counts at codes 0 and 31 at tt, 85 and 64 at ss, and 142 and 108 at ff. One count in 64 is 1.6%, so rx_logic counts over 200 refclk cycles, where the code-31 count is about 128 or more and one count is under 1% at every corner.

### Crossed corners and supply points

The testbench was run once, outside CI, at the crossed corners of `benches/crossed.toml` (`signoff sim benches/crossed.toml dlyring --corner ss_cold,ff_hot,ss_rc_low,ff_rc_high`) at tt with 1.89 V and -40 C and with 1.71 V and 125 C (`signoff sim signoff/alavek.toml dlyring --corner tt --at vdd=1.89 --at temp=-40`, and the same with 1.71 and 125), and at ff with 1.89 V at 27 and 125 C (`signoff sim signoff/alavek.toml dlyring --corner ff --at temp=27`, and the same with 125), from the schematic.

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high | tt, 1.89 V, -40 C | tt, 1.71 V, 125 C | ff, 1.89 V, 27 C | ff, 1.89 V, 125 C |
|---|---|---|---|---|---|---|---|---|
| period0_ps | 5881 | 4216 | 5913 | 3521 | 4058 | 4918 | 3602 | 3730 |
| period16_ps | 6798 | 4881 | 6882 | 4079 | 4710 | 5708 | 4177 | 4326 |
| period31_ps | 7660 | 5525 | 7871 | 4612 | 5332 | 6464 | 4730 | 4909 |
| code_ps | 28.70 | 21.12 | 31.59 | 17.60 | 20.54 | 24.94 | 18.20 | 19.01 |
| ringout0_mhz | 42.5 | 59.3 | 42.3 | 71.0 | 61.6 | 50.8 | 69.4 | 67.0 |
| ringout31_mhz | 32.6 | 45.3 | 31.8 | 54.2 | 46.9 | 38.7 | 52.8 | 50.9 |
| divide_ratio | 4.000 | 4.000 | 4.005 | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 |
| codes_running | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 |
| stopped_ua | 0.13 | 5.43 | 0.24 | 0.09 | 0.11 | 0.86 | 0.36 | 7.84 |
| running_ua | 236 | 379 | 265 | 459 | 390 | 314 | 472 | 490 |

The ring runs with one pulse at every code at every point. The stopped current is leakage, mostly of the 40 um header, and reaches 7.8 uA at ff, 1.89 V and 125 C. With the header on and the ring stopped, the line's duty loops and their reference alone would draw 17 uA or more, so the project's row on stopped_ua sits at 10 uA. From 1.89 V, -40 C to 1.71 V, 125 C at tt the ring's loop delay (half its period) grows by 430, 499 and 566 ps at codes 0, 16 and 31, while the lane's clock path (clkrx and dly, from the clkrx and deskew testbenches at the same points) grows by 397, 472 and 535 ps. The ring overstates that drift by 27 to 33 ps, about 8%. Its code size (20.5 and 24.9 ps) is within 1.2% of the lane line's LSB (20.3 and 24.8 ps) at both points. From -40 C to 125 C at ff and 1.89 V the ring's loop delay grows by 108, 126 and 150 ps at codes 0, 16 and 31 and the lane's clock path by 110, 134 and 162 ps, so there the ring understates the drift by 3 to 12 ps. Its code size at 27 and 125 C (18.20 and 19.01 ps) is within 0.5% of the line's LSB (18.16 and 18.91 ps).

Not run: mismatch, and the count itself (the logic's counter is not part of this block).

## Design failures

- With the gate opened by en directly, the line's power-up edges started the ring with three pulses in flight (tt). The ring node ran with periods of 1.1 to 1.8 ns for about 50 ns, and the first ringout periods read 6 ns instead of 18 ns. The gate now opens about 8 ns after the line's supply, and divide_ratio checks that one pulse circulates.
- The first delay element used a res_xhigh_po, whose voltage-dependent body model overflowed (`out of range for ^`) in the operating point at ff in the deskew testbench. Every poly resistor in dly and dlyring is now res_high_po.
