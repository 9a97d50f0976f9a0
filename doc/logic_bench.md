# Logic bench

The logic bench runs `tx_logic` and `rx_logic` together in Icarus with a model of the 17 lanes, the forwarded clock, the delay-line replica and the chiplet's management path between them, so that both of rx_logic's loops (deskew and repair) close around the model. cocotb sets each case up, reads rx_logic's registers over its bus and judges the result. The per-bit model and every per-word check are SystemVerilog in `logic/`, so Python only starts, waits and reads.

| File | Contents |
|---|---|
| `logic/bench_top.sv` | top `logic_bench`: clocks, both logic tops, the lanes, the payload source and checker, the code-step and unknown-output monitors |
| `logic/lane_model.sv` | one physical lane from ser_data to lane_q and lane_clk |
| `logic/ring_model.sv` | dlyring's divided output |
| `logic/host_path.sv` | the management path |
| `logic/model.py` | corner numbers, drift ends, lane placement and the model's own eye |
| `logic/sim.py`, `logic/registers.py` | harness settings, register bus, register decoding |
| `logic/cases.py` | the cocotb cases |
| `logic/run.py`, `logic/bench.py` | build and run, one simulator process a case, the cases side by side on half of the cores (at most four, `--jobs N`); the command bench |
| `logic/train.py` | the code choice for the lane and model benches |
| `logic/trace.py` | the training trace |
| `logic/cells.py` | the cell count and area of both tops on sky130hd (`make cells`) |

## Lane model

tx_logic's byte for physical lane p is taken on every clk_ser falling edge, so the bit stream of each lane is known by its bit index n. Bit n leaves the host at 2n UI from the start of the host clocks and the clock lane's rising edges leave with the even bits, so forwarded clock edge m arrives at the pads with bit 2m. The route's flight time (16 ns) is common to every lane and to the clock.

At each forwarded clock edge m, lane p at code c samples with

    phase_even = (code_delay_ps[c] + skew_ps[p] - data_delay_ps) / ui_ps
    phase_odd  = phase_even + odd_offset_ps / ui_ps

The even slicer returns bit 2m + floor(phase_even) and the odd slicer bit 2m + floor(phase_odd). A bit is right when the fractional part of its phase lies inside the open window (lo, hi) and is a pseudo-random bit from a fixed per-lane seed otherwise. A positive skew moves the lane's data earlier against its clock, so the lane samples a later bit. A stuck lane returns its level and a dead lane returns random bits on both slicers. A lane whose clock is stopped stops its rxdiv, so lane_clk and lane_q hold from then on.

Both samples are delivered after code_delay_ps[c], which is the lane's clock path. Each lane's rxdiv starts counting at the first delayed edge that sees lane_div_rst_n high, plus the case's divider start phase in clock periods. Four edges make a byte (even sample in bit 2i, odd in bit 2i + 1, bit 0 earliest); lane_q changes with lane_clk falling and lane_clk rises two edges later. Both lane_q and lane_clk reach rx_logic 2.17 ns after the byte's last edge, the demux's delay from the newest bit's slicer edge to its outputs, so the latency from a code step to rx_logic's checker is the real one and a SWEEP window that opens early shows in the pass maps. lane_clk and the byte boundary therefore move with the code, while skew moves only the data.

The code delay at each edge is interpolated between a cold and a hot table by the ramp's position (in host word clocks), and the data path does not drift. dlyring's divided output toggles every divide x loop delay, so its period is

    T_ring = 2 x ring_divide x loop_ps[ring_code]

with ring_divide 4 (the dlyring note's divide-by-four) unless the lane description sets it. The loop delay is the code delay less clkrx's comparator drift, which the ring does not copy: 35 ps over the whole supply and temperature range (architecture, Sampling and timing budget), taken linear in the ramp. warming_fast gives the ring its own tables from the dlyring bench (see Numbers).

The reference rxdiv divides the spine clock (the forwarded clock 0.4 ns after the pads) by 4 for clk_core and by 8 for clk_word, with the rising edges of both on the same spine edge, and is held by por_n alone. With the forwarded clock off, the pads, the spine, both core clocks and every lane clock stop. refclk has its own period and phase.

## Numbers

Every number comes from the project's schematic benches or the design review, and is typed into `logic/model.py`.

| Quantity | tt | ss | ff | Source |
|---|---|---|---|---|
| clkrx delay, ps | 402 | 477 | 338 | clkrx, Results |
| dly code 0 delay, ps | 1609 | 2133 | 1262 | dly, Results |
| code step, ps | 22.6 | 30 to 38, fixed-seed uniform | 16.5 | dly, Results; deskew budget |
| data path (preamp) delay, ps | 115 | 115 | 115 | rxpre, 96 to 134 ps at tt; no ss or ff run |
| demux, newest bit's slicer edge to its outputs, ns | 2.17 | 2.17 | 2.17 | rxdemux, Results (2.01 at tt, 2.17 at ss); the ss figure serves every corner |
| odd slicer offset, ps | 508.1 | 522.9 | 487.9 | lane bench, Results (clock_duty_error_pct) |
| open window, UI | 0.25 to 0.75 | 0.275 to 0.725 | 0.185 to 0.815 | ss from DR2's 0.45 UI eye, ff from DR13's eye of 18 codes |

warming_fast takes the fast corner at 1.89 V from the clock path benches at -40 C (the ff corner) and at 125 C (`make clock-path-points`): clkrx 338 to 388.2 ps, dly at codes 0, 16 and 31 from 1,460, 1,735 and 1,995 ps to 1,520.1, 1,818.4 and 2,106.4 ps, taken straight between those codes, and dlyring's period at code 0 from 3,515 to 3,730.3 ps. Its ring is half that period plus the lane line's delay above code 0, so the code size that rx_logic counts is the line's (17.26 ps cold, UI_CODES 29), and the ring's own drift at code 0 (108 ps) stands in for the lane's (110 ps). The window and odd offset are ff's.

The other drift cases use DR15's tt numbers: clkrx 369 to 438 ps, dly code 0 1464 to 1755 ps and a code step of 20.5 to 24.8 ps from 1.89 V, -40 C to 1.71 V, 125 C, with the tt window and odd offset. The ring's loop is taken as the lane's clock path. The dlyring note's tt figures (ringout at about 56 MHz at code 0 and 43 MHz at code 31) put the real loop about 0.2 ns longer, which changes neither the code size nor the drift that the logic derives from it.

## Management path

The path takes host_req on rx clk_word, waits the case's latency in word clocks (16 normally), writes tx_logic's register over its bus on the host word clock, and then raises host_ack for one rx clk_word cycle. Four behaviours are modelled.

| Mode | Behaviour |
|---|---|
| normal | every write reaches the host |
| silent | no write and no ack |
| shifting | a REMAP write is not passed on; the host instead moves the data of every physical lane above the named one up by one lane, so the spare carries logical lane 15 |
| dropping | a REMAP write is acknowledged and never written |

## Checks in every case

| Check | Where |
|---|---|
| no lane code changes by more than one step, or more than once, between two rx clk_word rising edges after por_n is released (DR3) | `logic_bench`, step_errors |
| while payload_valid is high, every payload word of logical lane k carries k in its top four bits and a count one above that lane's previous word | `logic_bench`, payload_errors |
| in TRACK, every working lane's code lies inside the model's own eye for that lane | `logic/cases.py` |
| every register read returns no unknown bit | `logic/sim.py` |

The payload source sends lane k's word as k in bits 15 to 12 and a 12-bit word count below, so a rotated, swapped or stale word is an error. A case may name one lane (prbs_lane) that sends instead the PRBS7 that its own scrambler holds, taken from inside tx_logic in the same word, without FOLD. Its received words must then obey the PRBS7 recurrence from word to word, and the other lanes are checked as usual.

## Cases

Each case is its own simulator run. Unless stated, lanes are at tt with fixed-seed skews within +/-150 ps, refclk is 37 ppm off 50 MHz, the management path answers after 16 words, and a case that reaches TRACK then checks 1000 words of payload.

| Case | Setting | Passes when | Covers | Result |
|---|---|---|---|---|
| clean_tt | clean link | TRACK with no cause, no failed lane and SPARE 0; BRINGUP_WORDS no larger than the word clocks from reset to link_up | | pass |
| slow_step | ss: steps of 30 to 38 ps, window 0.45 UI | TRACK with MIN_RUN 4 | DR2 | pass |
| stuck_low | lane 5 stuck at 0 | TRACK, only lane 5 failed with a cause, SPARE and the host's REMAP 0x25 | DR5 | pass |
| stuck_high | lane 11 stuck at 1 | as stuck_low, with 0x2B | DR5 | pass |
| dead_spare | spare returns random bits | TRACK, only the spare failed, no substitution | DR5 | pass |
| skew_fail | lane 5 stuck at 0 and lane 9 skewed by 2.5 UI | LINK_FAIL, CAUSE SKEW, lane 9's cause SKEW, lanes 5 and 9 failed, link_up never high | | pass |
| split_fast | ff step of 16.5 ps, every lane's eye cut at both code 0 and code 31 | TRACK, every lane within 2 codes of its eye centre | DR6, DR13 | pass |
| no_clock | forwarded clock off from the start | CLOCK_FAIL with CAUSE CLOCK within 1000 word times, every register readable | DR4 | pass |
| divider_phases | eight bring-ups, lane dividers started 0 to 7 clock periods late | TRACK and 300 correct payload words from each | DR12 | pass |
| shifting_host | lane 5 stuck at 0, host shifts lanes 6 to 15 and the spare up | LINK_FAIL with CAUSE VERIFY, link_up never high | DR16 | pass |
| remap_lost | lane 5 stuck at 0, REMAP acknowledged and never written | LINK_FAIL with CAUSE VERIFY, link_up never high | DR16 | pass |
| drift_idle_spare | trained at 1.89 V, -40 C with the lanes' eye centres placed at codes 4 to 28, ramped to 1.71 V, 125 C over 6 tracking intervals | TRACK throughout, no payload error, at least 6 tracking intervals, every code inside its hot eye | DR15, DR25, DR26 | pass |
| drift_after_repair | as drift_idle_spare with lane 5 stuck at 0 and the lanes at codes 22 to 24, so no lane needs re-centring | as drift_idle_spare, and the repair holds | DR15, DR27 | pass |
| recentre | as drift_idle_spare with the lanes at codes 22 to 24 and lane 7's eye centred at code 3.6, cut at code 0 | lane 7 trained at code 5 or below (it trained at 4), RECENTRED at least 1 and no payload error | DR26 | pass |
| warming_fast | ff at 1.89 V from the clkrx, dly and dlyring benches: trained at -40 C with the lanes' eye centres placed at codes 1 to 30, ramped to 125 C over 6 tracking intervals (clock path at code 0 from 1,798 to 1,908 ps, code step from 17.3 to 18.9 ps) | UI_CODES 29 and lane 0 trained at code 1 or 2 (it trained at 1), then as drift_idle_spare with no failed lane | DR15, DR62 | pass |
| late_ack | management path answers after 400 words | TRACK and correct payload | DR28 | pass |
| no_ack | management path never answers | LINK_FAIL with CAUSE HOST | DR28 | pass |
| refclk_exact | refclk exactly 20 forwarded clock periods, its edges on spine edges | TRACK and correct payload | DR29 | pass |
| pass_map_tt | clean_tt's setting | every lane's SWEEP pass map (read from inside rx_logic) equals the codes at which the lane model samples inside its window, exactly | DR39 | pass |
| pass_map_ss | slow_step's setting | as pass_map_tt | DR39 | pass |
| fail_in_data_tt | clean link, lane 5 stuck at 0 from 600 word clocks after link_up, while dlyring counts | FAILED shows lane 5 within the report bound of the logic notes (59 word clocks) and SPARE reads 0x25 within the repair bound (150), both polled every 16 words; TRACK, CAUSE STUCK, lane 5's cause STUCK, REMAP 0x25, then 1000 words of payload with no error and link_up never low | DR38 | pass |
| dead_in_data | as fail_in_data_tt, with lane 5 returning random bits | FAILED shows lane 5 and SPARE reads 0x25 within the shadowing bound of the logic notes (3,718 word clocks), CAUSE and lane 5's cause SHADOW, then 1000 words of payload with no error | DR38 | pass |
| fail_in_data_shadow | as fail_in_data_tt, with lane 5 stuck while the spare shadows lane 9 | as fail_in_data_tt | DR38 | pass |
| fail_in_data_search | as fail_in_data_tt, with lane 5 stuck 60 words into the spare's eye search | as fail_in_data_tt | DR38 | pass |
| fail_in_data_recentre | recentre's setting and ramp, with lane 5 stuck while lane 7 walks one UI for its re-centring | as fail_in_data_tt, with the repair bound for a re-centring (217) | DR26, DR38 | pass |
| spare_stuck_in_shadow | clean link, the spare stuck at 0 while it shadows lane 9 | after the repair bound and 64 words, TRACK with only the spare failed, SPARE and REMAP 0, then 1000 words of payload with no error and link_up never low | DR38 | pass |
| fail_in_data_spare_used | lane 11 stuck at 1 and repaired in bring-up, then lane 5 stuck at 0 from 600 word clocks after link_up | LINK_FAIL within the report bound, lanes 5 and 11 failed, lane 5's cause STUCK, link_up and payload_valid low | DR38 | pass |
| clock_stop_spare_used | as fail_in_data_spare_used, with lane 5's lane clock stopped in place of its data | as fail_in_data_spare_used | DR38 | pass |
| prbs_payload | clean link, lane 15's payload the PRBS7 of its own scrambler | TRACK with no cause and no failed lane after 1000 payload words with no error | DR38 | pass |
| reset | resets asserted at 1 ns, released, a bring-up, resets asserted again in TRACK and a second bring-up | no unknown bit on any output of either top at any refclk, host word, clk_core or clk_word edge from 60 ns | | pass |

The ramp runs from host word 3072 to word 27648 and the case ends one interval later, at word 31744. warming_fast's bring-up at ff takes 2,837 word clocks (3,020 from reset), so it ends about 50 words before the ramp starts. In the tt drift cases the ring follows the clock path less the comparator drift, so they see that error as well.

Six intervals is close to the fastest ramp that tracking holds. The same cases over 5 intervals gave 4,903 wrong payload words in drift_after_repair (intervals 4 and 5, where tracking after a repair works from dlyring and its leftover comparator drift of about 0.07 UI adds to each interval's drift), and over 4 intervals 21,808 in drift_idle_spare and 33,581 in drift_after_repair. Real supply and temperature drift is slower by orders of magnitude.

## Figures

The command prints a line a case and then

| Figure | Meaning |
|---|---|
| failures | cases that ran to a verdict and failed |
| cases | cases that ran to a verdict |
| bringup_word_clocks | BRINGUP_WORDS read from rx_logic in the clean case (2,407) |

It exits non-zero when the design does not build, and when a case decides nothing (the simulator crashed, the result is missing or unreadable, or the simulator is still running after 1200 s, which no case needs). A failing case is a listed miss: it is counted and printed, and the exit stays zero.

## Code choice for the lane and model benches

`logic.train.train(lane, workdir)` runs the whole bench with every physical lane described by `lane`, no skew, no fault and a normal host, and returns

| Key | Value |
|---|---|
| code | the code rx_logic settled on for physical lane 0 |
| codes | all 17 codes |
| state | the STATE name, always TRACK |
| bringup_word_clocks | BRINGUP_WORDS |
| passing | the codes at which the model samples lane 0 with both slicers inside the open window; rx_logic's own SWEEP verdicts are not visible on its ports |

`lane` holds ui_ps, code_delay_ps (32 rising values), data_delay_ps, odd_offset_ps, open_ui and optionally ring_divide. A missing or garbled entry raises `model.LaneError` before anything is simulated, and a run that does not reach TRACK raises `train.TrainError`. `python3 -m logic.train LANE.json` prints `code = N`.

## Training trace

![Training trace](training_trace.png)

The figure shows one bring-up of all 17 lanes on the lane model at tt. It is drawn from the model, not from a transistor-level simulation. `make training-trace` makes it with `python3 -m logic.trace`, which builds the bench, runs one bring-up with the clean case's setup and lane 5 stuck at 0, and writes `doc/training_trace.png` (its PNG Software field names the script). The run samples at every rx clk_word falling edge after por_n is released, stops 200 word clocks after link_up rises or after 8000 word clocks, and then reads the status registers. It prints the steps and codes given below and takes 10 to 20 s, depending on the load on the machine.

The upper panel holds rx_logic's lane_code output for every physical lane, labelled at the right by the lanes that hold each code in TRACK. The lower panel holds the bring-up step. It is STATE as rx_regs forms it, but with the sequencer's state taken ahead of the handshake to refclk, because STATE as read trails the sequencer by 10 to 17 word clocks.

Every lane starts at code 16. In SWEEP all lanes walk together down to code 0 and up to code 31. The run scanner then takes the lanes in turn, and each lane walks to its code as soon as the scanner has chosen it, lane 0 first and the spare last. No code moves after SWEEP. Lane 5 finds no passing code, waits at code 31 for the second pass, fails with DESKEW and returns to code 16, and REPAIR has the host send logical lane 5 on the spare (SPARE 0x25). BRINGUP_WORDS reads 2532.

| Step | Word clocks |
|---|---|
| CLOCK_WAIT | 7 to 74 |
| DIV_SYNC | 80 to 152 |
| SWEEP | 153 to 1943 |
| FRAME | 1944 to 2075 |
| MARK | 2076 to 2191 |
| REPAIR | 2192 to 2256 |
| VERIFY | 2257 to 2543 |
| TRACK | from 2544, when link_up rises |

| Code in TRACK | Physical lanes |
|---|---|
| 9 | 1, 3 |
| 11 | 6 |
| 12 | 10, 13 |
| 15 | 0, 8, 11 |
| 16 | 5 (failed), 15 |
| 17 | 7 |
| 18 | 4, 12, 14 |
| 20 | 2, spare |
| 22 | 9 |

The trace run is not a bench case. It fails only when rx_logic does not reach TRACK or a value reads unknown, and `tests/test_logic_trace.py` checks the reading of its result file.

## Running

`python3 -m logic.bench` runs every case, or the cases named, in `$SIGNOFF_DIR/logic` (or a new folder under /tmp), and builds the simulation image there each time. It needs Icarus and the project's virtual environment. signoff runs it as the bench `logic` in `signoff/alavek.toml`, and `make logic` runs it through `signoff sim`.

The whole bench (30 cases, four side by side) took 117 s of wall time under `signoff sim signoff/alavek.toml logic --corner tt` on this machine, with the OpenROAD flow running beside it. The four drift cases take 49 to 58 s each (28,700 word clocks) and divider_phases 37 s. The lane model works out its phase, eye window and faults in integer arithmetic only when the code, the drift, a setting or a fault changes, and the harness joins the lanes' own nets by concatenation, because Icarus spends most of its time on variable reads and on rebuilding buses assembled from many port connections. train() builds and runs one bring-up in about 5 s. signoff runs the bench at each of the three corners, because the bring-up row is judged at every corner.

## Not covered

- A ramp with a dead spare (tracking from dlyring without a repair) is not run; drift_after_repair covers the ring path.
- The lane model has a hard-edged window, no jitter, no noise and no data-path drift, and a code step moves the whole clock at once, so an edge in flight during a step is the deskew bench's concern.
- The forwarded clock is switched off only for a whole case; a gap during TRACK is not run.
- No case writes MIN_RUN or CONTROL, so a bring-up started over the bus is not exercised.
- The spare fails only in spare_stuck_in_shadow, not during a re-centring, where its stuck copy would fail the walking lane with DRIFT and then the link.
- No case fails a lane with random bits in DATA while the spare is in use, because rx_logic cannot detect it (logic notes, Activity check).
- Only fail_in_data_recentre fails a lane in DATA while a drift ramp runs.
- Every ramp warms the die. Cooling after a warm bring-up, which moves the codes upward and shrinks the code size while UI_CODES (counted once, in SWEEP) keeps its warm value, is not run.
- The pass-map cases run with the divider started at phase 0; divider_phases checks the payload from every start phase but not the pass maps.
- STATE and the other status registers reach refclk through a handshake, so a read in the first few refclk cycles after link_up rose returned VERIFY. Every case waits 32 word clocks after link_up before it reads.

## Planted faults

The fault `demap_shifts_lanes` in `signoff/alavek.toml` applies `tests/faults/rx_demap_shift.patch` to a copy of the project. The patch writes rx_logic's de-map in `rtl/rx_demap.sv` as a shift repair. With a lane failed or re-centring, every logical lane from that lane upward takes the physical lane above it, and logical lane 15 takes the spare. tx_logic still sends only the named lane on the spare, as REMAP tells it, so each logical lane above it is read from the wrong physical lane. The row `logic_failures` catches it.

On the staged design a patched copy ran `python3 -m logic.bench stuck_low clean_tt`: stuck_low failed and clean_tt passed (failures = 1, cases = 2). The rest of this section is from the design before staging, when the de-map stood in `rtl/rx_sequencer.sv`. On a patched copy `python3 -m logic.bench` built the design, ran all 29 cases to a verdict and printed failures = 13 (267 s). The same command on the clean tree printed failures = 0, cases = 29. The failing cases were these:

| Case | Result with the fault |
|---|---|
| stuck_low, drift_after_repair | no TRACK within 8000 word clocks: LINK_FAIL, CAUSE DESKEW+VERIFY, lanes 5 to 16 failed |
| stuck_high, fail_in_data_spare_used, clock_stop_spare_used | no TRACK within 8000 word clocks: LINK_FAIL, CAUSE DESKEW+VERIFY, lanes 11 to 16 failed |
| shifting_host | TRACK with link_up high, because the host's shift now matches the de-map and VERIFY passes |
| fail_in_data_tt, dead_in_data, fail_in_data_shadow, fail_in_data_search, fail_in_data_recentre | 11,000 payload words wrong after the repair |
| drift_idle_spare, recentre | 15,101 and 1,089 payload words wrong while lanes were re-centred through the spare |

`signoff run` on a scratch configuration that held the logic bench, the row `logic_failures` and this fault (`--only spec,faults`) passed the row on the clean tree (0) and reported the fault caught by `spec:logic_failures` with 13 failures. Each run of the bench took about 270 s.

## Design failures

- The lane model first delivered each byte to rx_logic with its last sample, 2.17 ns before the rxdemux delivers it, so the latency from a code step to the checker was shorter than in the lane and a SWEEP window that opened too early by that much passed unseen. lane_q and lane_clk now carry the demux delay, and pass_map_tt and pass_map_ss fail for a window that opens or closes one word beyond its spare word.
- spare_stuck_in_shadow first failed. The shadow confirmation judged the lane by the dwell before its own, so every confirmation failed the lane. The logic notes give the fix.
- fail_in_data_spare_used failed, a listed miss, until the activity check: with the spare substituting lane 11 (stuck at 1) nothing compared lane 5 once it stuck at 0, so the link stayed in TRACK with lane 5's payload wrong. The logic notes give the cause and the fix.

- rx_logic's flops never reset while por_n was held low from time 0, because an asynchronous reset only acts on an edge in simulation and the reference rxdiv gives no clock during reset. The harness now drives both resets low at 1 ns.
- The first lane model used `$floor`, `$realtime` and `$random` at every clock edge and ran at about 1.5 us of simulated time a second with a stub in place of rx_logic. Indices now come from the harness, the noise is a xorshift, and the phase is recomputed only when the code or the drift moves.
- The first status read after link_up rose saw VERIFY and failed a clean link, hence the wait above.
- split_fast, drift_idle_spare and recentre failed while rx_logic converted the ring counts with a divider of 8 and dlyring divides its ring by four. rx_logic then took the code size at half its value and one UI at about twice its codes, so the split-eye fallback left four lanes 2.1 to 2.3 codes from their eye centres, and a lane near code 0 could not walk one UI for its re-centring and raised DRIFT_FAIL. RING_DIV is now 4 in rx_logic, and all 18 cases pass (`signoff sim signoff/alavek.toml logic --corner tt`: failures 0, cases 18, bringup_word_clocks 1684). With a divider of 8 in the model as well, the ring counted only about 60 periods in 100 refclk cycles and drift_after_repair failed (1368 wrong lane words, lanes about 2.5 codes late, 1.4 of them the comparator drift that the ring cannot see).
