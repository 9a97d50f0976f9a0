# rxdiv

rxdiv divides the lane clock by 2 and by 4 and gives each of the lane's two demuxes its own clock set. The even set (ck2e, ck4e and their complements) toggles on ck falling, half a period after the even slicer fires on ck rising. The odd set (ck2o, ck4o and complements) toggles on ck rising, half a period after the odd slicer fires on ck falling. Each demux therefore captures its slicer's bit near the middle of the bit.

The even set is a two-bit synchronous counter of master-slave flops clocked on ck falling. A third flop samples rstn on the same edge. The half flop (ck2e) takes NOR(clear, half) and the quarter flop (ck4e) takes NOR(clear, half XNOR quarter) through a pass-gate multiplexer, so ck4e toggles with every falling edge of ck2e. The odd set comes from two latches that are transparent while ck is high and take the count flops' outputs. They pass the even state on at the next ck rising edge, so the odd set is the even set delayed by exactly half a clock period in count. A latch is used rather than a flop because the even count then needs no setup time inside that half period (333 ps at 1.5 GHz).

The latches are pass gates into inverters, held by clocked inverters, and the flops are pairs of them. Their devices are about 1.5 times minimum (pass gates 0.64/0.84 um, inverters 0.64/1.28 um). The count flops' slave latches are 2x, because they also drive the count logic and the odd latches. ck and ckb drive the pass gates directly, so they must arrive as a complementary pair, as the deskew line's phase split provides. Each output has a predriver and a driver (1.5/3 um for the ck2 pairs, 4/8 um for ck4e, 2/4 um for ck4eb and the odd ck4 pair). A weak cross-coupled pair (0.42/0.84 um) between the two predrivers of each pair pulls the true and complement edges together.

## Reset and start

rstn is sampled on every ck falling edge and clears both count flops while it is low. The clock must run during reset. By the second ck falling edge after rstn goes low ck2e and ck4e are low, ck2o and ck4o follow in the next high phase of ck, the complements are high, and all stay there until rstn is released.

Let F0 be the first ck falling edge that samples rstn high. ck2e rises on F1 and ck4e on F2, and from then on ck2e toggles on every ck falling edge and ck4e on every second one, with the falling edges of ck2e. ck2o rises on the ck rising edge after F1 and ck4o on the rising edge after F2, and the odd set follows the even set half a ck period later from then on. In time, ck2o lags ck2e by 500 ps less the difference of their delays, 432 ps at tt. The sampling flop has a whole ck period to settle before the count uses it, so a release close to a ck falling edge can only move F0 by one period and cannot upset the count. The lane logic must release rstn well away from a ck falling edge if every lane is to start on the same edge.

## Ports

| Port | Direction | Description |
|---|---|---|
| ck | in | lane clk from dly, 9.6 fF |
| ckb | in | lane clkb from dly, 10.6 fF |
| rstn | in | synchronous reset, active low, from a lane logic flop, 7.9 fF |
| ck2e, ck2eb | out | even demux ck2 and ck2b (4.4 and 4.1 fF) and 50 um of wire |
| ck4e | out | even demux ck4 (8.8 fF), 50 um of wire, and the lane logic's 250 MHz clock pin (10 fF) at the end of 200 um more |
| ck4eb | out | even demux ck4b (8.4 fF) and 50 um of wire |
| ck2o, ck2ob, ck4o, ck4ob | out | the same pins and wire on the odd demux |
| vdd, vss | supply | 1.8 V |

The input capacitances are the charge drawn on one edge divided by the supply, at tt with the block running, from a separate deck outside the testbenches. The design loads above assume 0.2 fF/um of wire.

## Results

`benches/rxdiv.sp` runs two copies of rxdiv, one at 1 GHz and one at 1.5 GHz. Each clock phase comes from a 50 ohm source with 50 ps edges through a kit inverter (3/6 um) with 10 fF of wire. Each copy drives two rxdemux (d held low) through 10 fF of wire on every clock net, and ck4e also drives the lane logic's clock pin (a 2.6/5.2 um inverter) through 40 fF more. rstn is released in the middle of a high phase of ck. From 64 ns the clock phase is stepped 20 times by 42 ps, ten steps later and then ten earlier, one step every 6 ns, alternately in the middle of a high and of a low phase. Each step stretches or cuts the pulse in flight by 42 ps, as a deskew code change does.

- max_freq_ok: at 1.5 GHz every output has a period of two or four ck periods and a duty cycle from 40 to 60%, the odd set follows the even set within one ck period, and no count is lost across the steps.
- reset_ok: every true output below 10% and every complement above 90% of the supply 6 ns into reset, at both clock rates.
- start_edge_e and start_edge_o: the ck falling (rising) edges from the release to the first rise of ck2e (ck2o), counting the edge that launches it.
- ck_to_ck2e_ps, ck_to_ck4e_ps: ck falling to the output, at vdd/2, the mean of a rising and a falling output edge. ck_to_ck2o_ps is taken from ck rising.
- lost_counts: over 30 ck4e periods covering all 20 steps at 1 GHz, each period's distance from four ck periods in whole ck periods, summed. lost_counts_fast is the same over 46 periods at 1.5 GHz. A copy of the deck with one ck cycle taken out of the stepped run printed lost_counts = 1.
- power_uw: the 1 GHz copy's supply over 40 ns, with the demux clock pins, wire and lane logic pin that it drives. The charge into ck and ckb (about 10 fF each) comes from the deskew line.

Every figure below comes from the schematic, with junction areas and 2 fF on every internal net.

| Figure | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|
| max_freq_ok | 1 | 1 | 1 | rxdiv | schematic |
| reset_ok | 1 | 1 | 1 | rxdiv | schematic |
| start_edge_e | 2 | 2 | 2 | rxdiv | schematic |
| start_edge_o | 2 | 2 | 2 | rxdiv | schematic |
| ck_to_ck2e_ps | 264 | 340 | 207 | rxdiv | schematic |
| ck_to_ck2o_ps | 196 | 256 | 153 | rxdiv | schematic |
| ck_to_ck4e_ps | 287 | 367 | 224 | rxdiv | schematic |
| ck2e_duty_pct | 51.1 | 51.3 | 50.8 | rxdiv | schematic |
| ck4e_duty_pct | 50.4 | 50.5 | 50.2 | rxdiv | schematic |
| lost_counts | 0 | 0 | 0 | rxdiv | schematic |
| lost_counts_fast | 0 | 0 | 0 | rxdiv | schematic |
| power_uw | 603 | 554 | 660 | rxdiv | schematic |

At ss and -40 C, where this logic is slowest, max_freq_ok, reset_ok and both start edges held, no count was lost at either rate, ck_to_ck2e_ps was 353, ck_to_ck4e_ps 382 and ck2e_duty_pct 52.0. The power at tt drives the clock pins of both demuxes, so with their 164 uW the lane's rxdiv and demuxes take 767 uW (see rxdemux).

The deskew testbench runs rxdiv on the real dly's clk and clkb, with the slicers on the same nets, while the code steps one at a time from 0 to 31 and back at every phase of the clock. It lost no count at tt, ss and ff or at the four crossed corners (see dly).

Not run: mismatch, a characterisation of rstn's setup and hold at the sampling flop, and code steps larger than one LSB (42 ps at most).

## Crossed corners

The testbench was run once, outside CI, at the crossed corners of `benches/crossed.toml` (`signoff sim benches/crossed.toml rxdiv --corner ss_cold,ff_hot,ss_rc_low,ff_rc_high`), from the schematic.

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| max_freq_ok | 1 | 1 | 1 | 1 |
| reset_ok | 1 | 1 | 1 | 1 |
| start_edge_e | 2 | 2 | 2 | 2 |
| start_edge_o | 2 | 2 | 2 | 2 |
| ck_to_ck2e_ps | 353 | 248 | 340 | 207 |
| ck_to_ck2o_ps | 253 | 191 | 256 | 153 |
| ck_to_ck4e_ps | 382 | 271 | 367 | 224 |
| ck2e_duty_pct | 52.0 | 51.0 | 51.3 | 50.8 |
| ck4e_duty_pct | 50.6 | 50.4 | 50.5 | 50.2 |
| lost_counts | 0 | 0 | 0 | 0 |
| lost_counts_fast | 0 | 0 | 0 | 0 |
| power_uw | 523 | 586 | 554 | 660 |

The divider works at every crossed corner, at both 1 and 1.5 GHz. Each corner took about 7 minutes of wall time on a loaded machine.


## Design failures

- The odd set was first made of flops clocked on ck rising and fed from the even count. At ss and 1.5 GHz the even flops took about 250 ps to drive their loaded outputs, which left too little of the 333 ps half period for the odd flops, and ck2o never toggled. Latches transparent while ck is high replaced them, and the count flops' slave latches were made 2x.
- Without the cross-coupled predrivers each complement output led its true output by about one inverter delay (80 ps for ck2e at ss and 1.5 GHz), because the two come from opposite sides of the slave latch. The cross-coupled pairs brought it to about 20 ps.
