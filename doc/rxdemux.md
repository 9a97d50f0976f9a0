# rxdemux

rxdemux turns one slicer's 1 Gb/s output into four 250 Mb/s bits that change together once every 4 ns. It is a 1:2 stage on ck2 followed by a 1:2 stage on ck4, built from 15 static latches. Each latch is a pass gate into an inverter, held by a clocked inverter while the pass gate is off. The devices are close to minimum (pass gate 0.42/0.64 um, inverter 0.42/0.84 um, holding stacks 0.42 um), because every latch has at least 0.9 ns to settle at ss. Every clock pin drives the latches' gates directly, so each demux takes its own complementary pairs from rxdiv.

The first stage has two paths from d. The first captures a bit on ck2 rising with a master-slave pair. The second captures the other bit on ck2 falling and passes it through a third latch that opens on ck2 rising. Both first-stage outputs therefore change on ck2 rising and stay put for 2 ns. rxdiv toggles ck4 with the falling edge of ck2, which falls in the middle of that window. In the second stage the older pair is captured on ck4 rising and held by a third latch until ck4 falls, and the newer pair is captured on ck4 falling. All four outputs leave through the same kind of path (one latch opened by ck4 falling and a 0.84/1.68 um output inverter), so q[3:0] change together a fixed delay after ck4 falls and hold for the next 4 ns. Two minimum inverters between the stages set the polarity of every path to non-inverting.

## Timing

The first latches capture on the ck2 edges, which rxdiv makes half a clock period after the slicer's edge plus its ck-to-ck2 delay (264 ps at tt, 340 ps at ss). A slicer output that changes 370 ps after its clock edge at ss is settled 313 ps before it is captured, and the data do not move until at least 350 ps after the capturing edge at any corner. The slicer's own figures (q valid from 282 ps to 1189 ps after its edge at ss) fit inside these limits.

The outputs change 165 to 301 ps after ck4 falls at the demux pin (ff to ss, 324 ps at ss and -40 C), all four within 78 ps of each other, and hold until the next ck4 falling edge. The lane logic samples both demuxes on the ck4e rising edge, about 1.7 ns after the even outputs change and 1.3 ns after the odd ones, because the odd set runs 430 ps behind the even one.

## Bit order

Serial bit 8w + n of a word goes to the pins below, where q0 is the earliest. The even demux updates on a ck4e falling edge F and then holds the even slicer's decisions from the ck rising edges at F - 4.5, F - 3.5, F - 2.5 and F - 1.5 ns. The odd demux updates on the next ck rising edge (F + 0.5 ns) and holds the odd slicer's decisions from the ck falling edges at F - 4, F - 3, F - 2 and F - 1 ns.

| n | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| demux, pin | even q0 | odd q0 | even q1 | odd q1 | even q2 | odd q2 | even q3 | odd q3 |

Counted from the even slicer's clock edge to the change at the even demux's output, q0 arrives after 4.5 clock periods plus the ck-to-ck4 and ck4-to-q delays (5.01 ns at tt, 5.17 ns at ss), and q3 three periods sooner (2.01 and 2.17 ns). After reset the first ck4e falling edge, four ck periods after the ck falling edge that first samples rstn high, delivers a word whose q0 is stale in both demuxes, because ck2 is held low during reset and misses one falling edge. Every word from the second ck4e falling edge on is complete.

## Ports

| Port | Direction | Description |
|---|---|---|
| d | in | slicer q, 7.0 fF |
| ck2, ck2b | in | ck2e and ck2eb (or the odd pair) from rxdiv, 4.4 and 4.1 fF |
| ck4, ck4b | in | ck4e and ck4eb (or the odd pair) from rxdiv, 8.8 and 8.4 fF |
| q3, q2, q1, q0 | out | 250 Mb/s bits to the lane logic's flops, designed for 10 fF each |
| vdd, vss | supply | 1.8 V |

The input capacitances are the charge drawn on one edge divided by the supply, at tt with the block clocked, from a separate deck outside the testbenches.

## Results

`benches/rxdemux.sp` runs one rxdiv and two rxdemux. The 1 GHz clock enters from 50 ohm sources with 50 ps edges through two kit inverters (3/6 um, with 10 fF of wire), and rstn is released in the middle of a high phase of ck. Each d is a PRBS7 source (x^7 + x^6 + 1) through 50 ohm and two kit inverters (0.84/1.68 and 1/2 um) with 4 fF of wire, timed so that d changes 370 ps after its clock edge at ss and 150 ps at tt and ff (data_delay_ps). Each clock net carries 10 fF of wire, ck4e also the lane logic's clock pin (a 2.6/5.2 um inverter) and 40 fF more. Each q drives a 0.84/1.68 um inverter and 7 fF of wire.

- bit_errors and bits: 32 words after the first, both demuxes sampled on the ck4e rising edge against the bits sent, with the order above and one word lag for all eight outputs.
- setup_margin_ps: time from d within 10% of its new level to the ck2 edge (vdd/2 at the demux pin) that captures it, the smallest over every change of d in 120 ns, even and odd.
- hold_margin_ps: time from the ck2 edge before a change to d leaving 10% of its old level, the smallest.
- q_delay_ps and q_spread_ps: the latest change of an even output after ck4e falling, and the spread between the earliest and latest over all words.
- power_uw: rxdiv and both demuxes over 80 ns of PRBS data, demux_power_uw the two demuxes alone.

Every figure below comes from the schematic, with junction areas and 2 fF on every internal net.

| Figure | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|
| bit_errors | 0 | 0 | 0 | rxdemux | schematic |
| bits | 256 | 256 | 256 | rxdemux | schematic |
| setup_margin_ps | 492 | 313 | 462 | rxdemux | schematic |
| hold_margin_ps | 350 | 484 | 413 | rxdemux | schematic |
| data_delay_ps | 150 | 370 | 150 | rxdemux | schematic |
| q_delay_ps | 220 | 301 | 165 | rxdemux | schematic |
| q_spread_ps | 44 | 48 | 35 | rxdemux | schematic |
| demux_power_uw (two demuxes) | 164 | 153 | 178 | rxdemux | schematic |
| power_uw (rxdiv and two demuxes) | 767 | 707 | 838 | rxdemux | schematic |

At ss and -40 C the bench gave no errors, 322 ps of setup margin, q_delay_ps 324 and q_spread_ps 78. At ff and 125 C it gave no errors, 403 ps of hold margin and 939 uW. The 767 uW at tt is 0.38 pJ a bit at 2 Gb/s, against 0.5 pJ budgeted for the two demuxes and rxdiv.

The figures at tt, ss and ff were the same after the bench moved from sampling each demux on its own ck4 edge to sampling both on ck4e (`signoff sim signoff/alavek.toml rxdemux --corner tt,ss,ff`). The crossed corners ran once with `signoff sim benches/crossed.toml rxdemux --corner C`:

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| bit_errors / bits | 0 / 256 | 0 / 256 | 0 / 256 | 0 / 256 |
| setup_margin_ps | 322 | 275 | 313 | 462 |
| hold_margin_ps | 469 | 573 | 484 | 413 |
| data_delay_ps | 374 | 356 | 370 | 150 |
| q_delay_ps | 324 | 188 | 301 | 165 |
| q_spread_ps | 78 | 34 | 48 | 35 |
| power_uw | 664 | 749 | 707 | 838 |

The block holds no kit resistor or capacitor, so ss_rc_low and ff_rc_high repeat ss and ff. At ff_hot the bench picks its data timing from the 1.71 V supply and holds the data back 356 ps, as at ss, which leaves 275 ps (0.55 UI) of setup. A corner bench run took about 2.6 minutes.

Not run in this bench: mismatch, supplies other than the corners' own, and data that changes earlier than 150 ps after the clock edge. The real slicers, dly and rxdiv drive both demuxes in the receiver bench, which prints their setup and hold margins at every corner.

## Design failures

- The first bench counted all 256 bits as errors while the waveforms were right. In ngspice's control language `>` on a `let` line redirects the output, so `let got = level > mid` wrote a file and kept the level. The comparisons now use gt, lt, ne and eq.
