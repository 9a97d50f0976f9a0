# Slicer

The slicer is a StrongARM latch followed by a NAND set-reset latch. While clk is low, four PMOS devices precharge the input pair's drains (drainp, drainn) and the latch outputs (setb, resetb) to vdd. On clk's rising edge the tail turns on, the input pair discharges its drains at rates set by inp and inn, and the cross-coupled pairs regenerate until setb or resetb reaches vss. A low setb sets q and a low resetb clears it, so q = 1 when inp was above inn at the rising edge. The set-reset latch holds q and qb through the next precharge, until the next decision.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | preamp output, common mode 1.0 to 1.2 V |
| clk | input | rising edge samples, low precharges |
| q | output | decision, drives the demux input |
| qb | output | complement of q, for a light load only |
| vdd, vss | supply | 1.8 V and ground |

The input pair is 10/0.3 um a side, so its share of the offset sigma is 3.3 mV. The cross-coupled NMOS are lvt for speed and add 2.6 mV. The latch PMOS and the precharge devices add less than 0.1 mV each, and 30 mismatch samples gave 3.6 mV in all. With 1 to 2 kohm of source resistance, the drains moving into triode during regeneration couple the pair's gate charge back onto the inputs. A gate capacitor from each drain to the opposite input (xcancelp, xcanceln, a third of the pair's gate area) turns that differential kickback into common mode.

In the set-reset latch the set and reset inputs drive the bottom devices of the NAND pull-down stacks. Their channels are then on in both held states, so setb and resetb see the same capacitance whatever q holds. The q side drives the demux and its route. The qb side is sized to flip fast and carries only its stub, so q is the output that meets the timing below and qb settles 40 to 60 ps after it.

## Timing

q changes after clk's rising edge by between 110 ps (ff, 400 mV input) and 282 ps (ss, 20 mV input at 1.0 V common mode), and then holds until the next decision changes it. At ss q is valid from 282 ps to 1189 ps after the edge that produced it, and at ff from 153 ps to 1110 ps. A demux that captures 500 ps after the slicer's edge therefore has at least 218 ps of setup and 610 ps of hold. Inputs smaller than 20 mV resolve later, as any latch does near its threshold.

At ss the precharge uses most of the low half of a 1 GHz clock to bring every node within 5 mV of vdd, so clk must stay low for close to 500 ps. A shorter low time leaves a memory of the previous decision.

## Testbench

`benches/slicer.sp` places the even slicer on clk and the odd slicer on clkb of a 1 GHz clock, both on one preamp output. Each input is driven through 50 ohm and a 2 kohm res_high_po load resistor, with 10 fF of route. Each clock passes from a 50 ohm source through two inverters of kit devices, the second 4/8 um, which gives 44 ps edges at tt. q is loaded with an inverter of 1/2 um as the demux input and 10 fF for 50 um of route, and qb with a 2 fF stub. The even slicer has its own supply for the power figure.

The bench prints these figures:

- resolve_ps is the time from clk 50% to q 50% for a 20 mV input, the slower of a falling and a rising q, each measured twice. resolve_qb_ps is the same for qb.
- clk_to_q_min_ps is the faster of the two changes of q for a 400 mV input, and q_valid_ps is 1000 ps less resolve_ps plus clk_to_q_min_ps.
- kickback_mv is the largest difference between the differential input and the source's differential while the input holds 20 mV over two even decisions, one odd decision and the precharges between them.
- offset_mv is the input at which the even slicer's decision flips, found by a 14-step bisection between -50 and +50 mV with alterparam, once after a low and once after a high decision. offset_mv is the mean of the two thresholds and hysteresis_mv is half their difference. Because alterparam keeps the run's mismatch, each mismatch sample reports its own offset.
- power_uw is the even slicer's supply power over eight cycles in which q changes four times, including its q load.
- input_cap_ff is the capacitance at inp from a 1 GHz .ac with the slicer in evaluation, and input_cap_precharge_ff the same in precharge.
- clk_cap_ff is the charge drawn by the clk pin on one rising edge, divided by vdd.
- decision_errors counts wrong values of q or qb after each of the twelve even and eleven odd decisions. The timing figures are printed only when it is zero.

## Results

All figures are from the schematic, with the input common mode at 1.1 V unless stated. The ss and ff runs were made before clk_cap_ff was added to the bench, which changed nothing else.

| Figure | Value | Corner | Bench | Source |
|---|---|---|---|---|
| resolve_ps, 20 mV | 201 | tt | slicer | schematic |
| resolve_ps, 20 mV | 261 | ss | slicer | schematic |
| resolve_ps, 20 mV, common mode 1.0 V | 282 | ss | slicer | schematic |
| resolve_ps, 20 mV | 153 | ff | slicer | schematic |
| resolve_qb_ps | 242, 315, 183 | tt, ss, ff | slicer | schematic |
| resolve_qb_ps, common mode 1.0 V | 338 | ss | slicer | schematic |
| clk_to_q_min_ps, 400 mV | 147, 189, 110 | tt, ss, ff | slicer | schematic |
| q_valid_ps | 946, 928, 957 | tt, ss, ff | slicer | schematic |
| q_valid_ps, common mode 1.0 V | 916 | ss | slicer | schematic |
| kickback_mv | 4.6, 4.7, 4.5 | tt, ss, ff | slicer | schematic |
| kickback_mv, common mode 1.0 V | 5.0 | ss | slicer | schematic |
| kickback_mv, 30 mismatch samples | 4.2 to 6.4 | tt | slicer | schematic |
| offset_mv, nominal | 0.03, 0.07, 0.01 | tt, ss, ff | slicer | schematic |
| offset_mv, 30 mismatch samples | mean -0.66, sigma 3.58, -7.9 to +7.3 | tt | slicer | schematic |
| hysteresis_mv | 1.7, 1.2, 2.6 | tt, ss, ff | slicer | schematic |
| resolve_ps, 30 mismatch samples | 197 to 214 | tt | slicer | schematic |
| power_uw, one slicer at 1 GHz | 319, 313, 327 | tt, ss, ff | slicer | schematic |
| energy of both slicers | 0.32 pJ/bit | tt | slicer | schematic |
| input_cap_ff, evaluation | 35.1, 34.3, 36.3 | tt, ss, ff | slicer | schematic |
| input_cap_precharge_ff | 12.5, 12.6, 12.9 | tt, ss, ff | slicer | schematic |
| clk_cap_ff | 21.9 | tt | slicer | schematic |
| clk_edge_ps, 20-80% at the slicer | 44, 55, 36 | tt, ss, ff | slicer | schematic |
| decision_errors | 0 | tt, ss, ff, 30 samples | slicer | schematic |

The mismatch look ran `signoff sim signoff/alavek.toml slicer --corner tt --samples 30`, and every sample made every decision correctly. The input common mode of 1.2 V, a 1 kohm source, mismatch at ss and ff, input-referred noise and the probability of metastability were not simulated. No layout exists yet, so the 2 fF wire loads stand in for extraction.

### Crossed corners

The crossed corners of `benches/crossed.toml` were run once outside CI with `signoff sim benches/crossed.toml slicer --corner C`, each at its own supply and temperature, on the schematic with the input common mode at 1.1 V. The slicer resolved 20 mV within 300 ps with kickback under 10 mV at every one of them and was not changed. The input common mode of 1.0 V and mismatch were not run there.

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| process, supply, temperature, resistors and capacitors | ss, 1.71 V, -40 C, high | ff, 1.71 V, 125 C, low | ss, 1.71 V, 125 C, low | ff, 1.89 V, -40 C, high |
| decision_errors | 0 | 0 | 0 | 0 |
| resolve_ps, 20 mV | 237 | 199 | 258 | 155 |
| resolve_qb_ps | 290 | 237 | 313 | 185 |
| clk_to_q_min_ps, 400 mV | 177 | 143 | 186 | 112 |
| q_valid_ps | 940 | 944 | 928 | 957 |
| kickback_mv | 4.0 | 4.9 | 4.6 | 4.8 |
| offset_mv, nominal | 0.02 | 0.08 | 0.08 | 0.00 |
| hysteresis_mv | 1.2 | 2.7 | 0.5 | 3.7 |
| power_uw | 282 | 309 | 313 | 327 |
| input_cap_ff, evaluation | 35.2 | 35.0 | 34.3 | 36.3 |
| input_cap_precharge_ff | 12.4 | 13.1 | 12.6 | 12.9 |
| wall time (s) | 15 | 23 | 32 | 19 |

The preamp bench now loads the preamp with two of these slicers, clocked on complementary edges, so their input capacitance in evaluation and in precharge sets the preamp's bandwidth (rxpre note).

## Design failures

- The precharge devices were first 1 um wide. At tt the drains and outputs took most of the 500 ps low phase to recover, and the leftover imbalance flipped a 20 mV decision toward the previous one. The drains' precharge devices were widened to 3 um and the outputs' to 2 um.
- With the set and reset inputs at the top of the NAND stacks, the NMOS under setb had its channel on or off according to the held state. The load imbalance gave 6 mV of hysteresis. Moving those inputs to the bottom of the stacks brought it to 1.7 mV.
- A small set-reset latch followed by output inverters also cut the hysteresis, but q then rose three stages after setb fell, about 90 ps later than with the direct latch, and missed 300 ps at ss. The inverters were dropped once the stack order had fixed the hysteresis.
- At ss with the input common mode at 1.0 V, resolve_ps was 315 ps. The tail was widened from 6 to 8 um, the input pair from 8 to 10 um and the latch PMOS narrowed from 4 to 3 um, which gave 282 ps.
- At ff the operating point left the odd slicer's latch at its balanced point, so a check that required a decided latch suppressed input_cap_ff. A .nodeset did not survive gmin stepping. The input pair is in the same deep triode either way, so the check now tests that the drains are low.
