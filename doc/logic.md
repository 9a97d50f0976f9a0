# Logic

The link logic is two synthesisable SystemVerilog tops in `rtl/`, one module a file. `tx_logic` sits on the host chiplet and turns 16-bit words at 125 MHz into bytes for the 17 serializers at 250 MHz. `rx_logic` sits on the driver chiplet. It takes each lane's bytes from its own divided clock, trains the deskew codes, word alignment and repair, and then tracks supply and temperature drift while it delivers the payload.

Both tops use PRBS7 with the polynomial x^7 + x^6 + 1 (d[n] = d[n-6] xor d[n-7]) and the marker word 0xED14 (1110 1101 0001 0100 with bit 15 first). The marker has eight ones, no run longer than three bits, and differs from every rotation of 1 to 15 UI in at least 8 bits, so no rotation equals it. Bit 0 of every word and byte is the first on the wire.

## tx_logic

The common PRBS7 generator starts from 0x7F at reset and advances 16 bits every word clock. Its last eight words are kept, so a seeded lane can send the common sequence delayed by a fixed number of bits, which is the same PRBS7 started from a seed of its own. Logical lane k is delayed by 7(k + 1) bits, so the 16 delays (7 to 112) are distinct and none is 0. The seed is applied to the logical lane, ahead of the remap.

The remap then places the logical lanes on the 17 physical lanes. Physical lane p carries logical lane p. With substitute set, the spare carries the named lane and that physical lane sends the common PRBS7 instead. With duplicate set, the spare carries a copy and the lane keeps its own. A spare that carries no lane, or a remap naming a lane above 15, sends the common PRBS7 in every mode.

The 16:8 gearbox toggles a flag on every word clock. The first clk_ser edge that sees the flag changed (half a word after clk_word, where the word is stable) sends the low byte and keeps the high byte for the next edge. clk_word and clk_ser come from one source with aligned rising edges, so this is a synchronous crossing.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_word | in | 1 | host word clock, 125 MHz |
| clk_ser | in | 1 | 250 MHz, rising edges aligned with clk_word |
| rst_n | in | 1 | reset, asserted low asynchronously, released synchronously |
| payload | in | 256 | logical lane k at [16k+15:16k] |
| ser_data | out | 136 | physical lane p at [8p+7:8p], 16 is the spare |
| ser_clock | out | 8 | clock lane byte 0x55 (1010 on the wire, bit 0 is 1) |
| addr, wdata, we, re, rdata | bus | 8, 16, 1, 1, 16 | register bus on clk_word, rdata valid the cycle after re |

| Address | Name | Access | Reset | Description |
|---|---|---|---|---|
| 0x00 | TXMODE | RW | 0 | [1:0] 0 TRAIN, 1 SEEDED, 2 MARK, 3 DATA |
| 0x01 | REMAP | RW | 0 | [4:0] logical lane on the spare, [5] substitute, [6] duplicate |

Other addresses read 0.

## rx_logic clock domains

| Domain | Clock | Contents |
|---|---|---|
| lane | lane_clk[p], 250 MHz | write side of the lane's 4-entry FIFO |
| core | clk_core, 250 MHz | FIFO read side, byte pairs, the divider release flop |
| word | clk_word, 125 MHz | gearbox, checkers, sequencer, deskew and tracking, de-map, management path |
| refclk | refclk, 50 MHz | power-on reset, register bus, clock watchdog, dlyring control |
| ring | ring_clk, about 50 MHz | dlyring edge counter |

| Crossing | Method |
|---|---|
| lane to core, lane data | the lane FIFO; see below |
| lane to core, FIFO start | OR of the lanes' written flags, which only rise, through a two-flop synchroniser |
| core and word | synchronous, both come from the reference rxdiv with aligned rising edges |
| word to refclk, status (365 bits) | toggle handshake: the word side loads a hold register and toggles an acknowledge that refclk synchronises, then refclk copies the hold register |
| refclk to word, dlyring counts, MIN_RUN and the count-done toggle | the same handshake in the other direction |
| refclk to word, CLOCK_WAIT and run levels | two-flop synchronisers |
| word to refclk, the word clock divided by 8 | two-flop synchroniser and edge counter |
| word to refclk, dlyring request toggle | two-flop synchroniser |
| refclk and ring, counter snapshot | toggle handshake, the ring side holds the count |
| power-on reset into the refclk, core, word and ring domains, clock failure into the core and word domains | asynchronous assertion, release through two flops on the domain's own clock |
| core to lane, FIFO write reset | asynchronous, from the release flop; rxdiv holds the lane clock low in reset and first raises it two 1 GHz edges after the release |

Every lane FIFO's write pointer leaves reset with the divider release flop (lane_div_rst_n). The common read pointer starts once the first lane has written, as seen through the synchroniser, so each FIFO is read one to two core clocks after its writes and every lane has the same byte latency, whatever the divider start phase. A byte is read 4 to 8 ns after it is written and 8 to 12 ns before it is overwritten, so a lane's clock can move by the whole deskew range (under 1.3 ns at ss) without reaching either. No pointer crosses the domains.

## rx_logic data path

Each lane keeps its last four 16-bit words. The aligned word starts 16 + ALIGN + slip bits into that history, where ALIGN (0 to 15 UI) is common to all lanes and the slip is the lane's own. The slip is -1, 0 or +1 UI after FRAME and may reach -3 to +3 UI after re-centring in TRACK. A positive slip takes later bits.

The self-synchronising checker forms d[n] xor d[n-6] xor d[n-7] over the aligned word and the previous word's last seven bits. The ones count is added over a dwell. A dwell of 16 words (256 bits) passes with no checker error and 112 to 144 ones, where PRBS7 gives 128 to 130, so a lane stuck at 0 or at 1 fails. The reference checker compares each lane with a local PRBS7 generator that is loaded from one good lane's aligned word in TRAIN and then runs on its own.

The de-map takes logical lane k from physical lane k, or from the spare when a substitution or a re-centring maps lane k there. The payload port carries the de-mapped words while payload_valid is high and zeros otherwise.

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
| payload | out | 256 | logical lane k at [16k+15:16k] after the de-map |
| payload_valid | out | 1 | high in TRACK once the host sends DATA |
| link_up | out | 1 | high in TRACK |

The parameter RING_DIV (default 4) is dlyring's divider ratio and must match the clock-path block.

## rx_logic registers

| Address | Name | Access | Description |
|---|---|---|---|
| 0x00 | STATE | RO | [3:0] 0 IDLE, 1 CLOCK_WAIT, 2 DIV_SYNC, 3 SWEEP, 4 FRAME, 5 MARK, 6 REPAIR, 7 VERIFY, 8 TRACK, 9 LINK_FAIL, 10 CLOCK_FAIL |
| 0x01 | CAUSE | RO | [0] CLOCK, [1] DESKEW, [2] SKEW, [3] MARK, [4] REPAIR, [5] VERIFY, [6] HOST, [7] DRIFT |
| 0x02 | FAILED_LO | RO | physical lanes 0 to 15 that failed |
| 0x03 | FAILED_HI | RO | [0] the spare failed |
| 0x04 | CONTROL | RW | [0] start: each write with [0] = 1 starts a bring-up; reads back the last value written |
| 0x05 | MIN_RUN | RW | shortest complete run of passing codes, default 4 (values above 63 act as 63) |
| 0x06 | SPARE | RO | [4:0] logical lane on the spare, [5] substitute, [6] duplicate |
| 0x07 | BRINGUP_WORDS | RO | word clocks from the start of CLOCK_WAIT to TRACK, saturating |
| 0x08 | ALIGN | RO | [3:0] word alignment chosen by MARK |
| 0x09 | TRACK_COUNT | RO | tracking intervals completed, saturating |
| 0x0A | RECENTRED | RO | lanes re-centred through the spare, saturating |
| 0x10 + p | LANE p | RO | [4:0] code, [6:5] slip (0: 0, 1: +1, 2: -1, 3: beyond one UI), [11:8] cause (0 none, 1 DESKEW, 2 SKEW, 3 MARK, 4 VERIFY, 5 DRIFT), p = 0 to 16 |
| 0x21 | UI_CODES | RO | [5:0] codes in one UI from dlyring |
| 0x22 | CODE_SIZE | RO | code size in 1/64 ps from dlyring |
| 0x23 | RING_COUNT0 | RO | dlyring count at code 0 over 200 refclk cycles |
| 0x24 | RING_COUNT31 | RO | dlyring count at code 31 over 200 refclk cycles |
| 0x30 + p | SLIP p | RO | lane p's slip in UI, two's complement, p = 0 to 16 |

Other addresses read 0. The word-domain registers reach refclk through the status handshake, a few hundred nanoseconds late. STATE and CAUSE[0] come from refclk itself, so CLOCK_FAIL reads correctly with no forwarded clock.

## Bring-up

A bring-up starts by itself after power-on reset and again at each write of 1 to CONTROL[0]. Every request to the host raises host_req with the register and value and holds it until host_ack. After the ack the logic waits 8 words before it uses the new pattern. An ack that has not come 512 words after host_req rose ends the bring-up in LINK_FAIL with cause HOST.

| Step | TXMODE | Action | Words | Failure |
|---|---|---|---|---|
| CLOCK_WAIT | | refclk counts 8 toggles of the word clock divided by 8, which is never sampled as a clock | 70 | CLOCK_FAIL after 102 refclk cycles (255 words) |
| DIV_SYNC | TRAIN | host gets TXMODE = TRAIN and REMAP = 0; codes step to 16; the release flop is held low 4 words and released; 8 words wait | 13 and two round trips (45 with a 2-word path) | HOST |
| SWEEP | TRAIN | 48 codes (16 down to 0, 1 up to 31) of SETTLE 2 and DWELL 16 words; dlyring counted at codes 0 and 31; runs scanned; codes stepped to their choice | 1,283 | DESKEW on the lane |
| FRAME | TRAIN | reference loaded from the lowest good lane; each lane's PRBS7 offset (-8 to +8 UI), two words an offset; median; slips; codes re-centred one UI | 53, and up to 31 more for a move | SKEW on the lane |
| MARK | MARK | ALIGN 0 to 15 tried for 4 words each, the marker compared on the last 3; the alignment read by most mapped lanes is set on all 17 | 82 and one round trip (100) | MARK on the lane; MARK with LINK_FAIL without a majority |
| REPAIR | TRAIN | with exactly one failed data lane and a good spare, REMAP = substitute; de-map; reference reloaded | 3 and one or two round trips (21 without a repair) | REPAIR with LINK_FAIL |
| VERIFY | SEEDED | every logical lane after the de-map against its own delay of the reference, 256 words | 256 and one round trip (273) | VERIFY on the lane, LINK_FAIL |
| TRACK | DATA | tracking every 4,096 words | continuous | DRIFT on the lane |

A round trip of the management path is its latency plus the 8-word settle. The figures in brackets are for a 2-word path, with which a bring-up without repair took 1,588 word clocks from CLOCK_WAIT to TRACK. With a 20-word path it took 1,678 without and 1,721 with a repair (six and seven round trips). These runs counted dlyring over 100 refclk cycles. Counting over 200 adds about 250 words to SWEEP (the logic bench's clean case: 1,938 word clocks against 1,684).

### SWEEP

All lanes follow one code schedule, which moves one step a word clock. Each code is held for 18 words. The dwell of a code is taken PIPE = 5 words after its schedule, because the lane bytes pass the FIFO, the byte pairs, the history and the aligned word before they reach the checker. A code passes only if it passed on both visits (codes 1 to 16 are visited twice).

The scan then finds each lane's runs of passing codes. A run that touches code 0 or 31 is cut. The code is the centre of the complete run of at least MIN_RUN codes that lies farthest from codes 0 and 31. A lane with only cut runs takes the longer one and is placed (W - 1)/2 codes in from its inner edge, where W is the median width of the other lanes' chosen complete runs or, if no lane has a complete run, UI_CODES less the width of the failing run, and never less than the cut run itself. A run covering all 32 codes gives code 16. A lane with no run fails with DESKEW.

dlyring is counted at code 0 and then at code 31, each for exactly 200 refclk cycles (RING_WINDOW) between two snapshots of the ring's counter. The ring passes dly twice a period, so one pass takes 4,000 ns / (2 RING_DIV N) for a count N. At 200 cycles the count at code 31 is at least about 128 at every corner, so one count is under 1% of the ring's period. The code size is the difference of the two passes over 31, and UI_CODES is 500 ps over the code size, rounded. A count that is 0, or a count at code 31 that is not below the one at code 0, leaves the code size at its default of 22 ps in SWEEP and at its last value in TRACK.

### FRAME and MARK

The reference is loaded from the lowest good lane. Each lane's offset is the shift of -8 to +8 UI at which its aligned word matches the reference stream. The shifts are tried one at a time for two words each, all lanes together. The median offset over the matched lanes is the link framing. A lane within one UI of it gets that slip. A lane two UI out is moved one UI in codes (UI_CODES), if the code stays within 0 to 31 and passed the sweep there, and gets a slip of one UI. Every other lane fails with SKEW.

MARK compares each lane with the marker at every alignment. The alignment with the most matching data lanes is taken if more than half of the good data lanes match there, and any good data lane that does not match then fails with MARK. The spare carries PRBS7 in MARK and takes the common alignment.

### REPAIR and VERIFY

REPAIR sends TXMODE = TRAIN. With no failed data lane nothing is remapped. With exactly one failed data lane and a good spare the host gets REMAP = substitute with that lane, and the de-map then takes the lane from the spare. Any other failure (two or more data lanes, or one with a failed spare) ends in LINK_FAIL with cause REPAIR, and the failed lanes keep their own causes.

VERIFY reloads the reference from a good lane in TRAIN, sends TXMODE = SEEDED and checks each logical lane after the de-map against the reference delayed by 7(k + 1) bits for 256 words. Because every logical lane has its own delay, a host that shifts lanes or a remap that was never written fails here.

### TRACK

TRACK sends TXMODE = DATA, raises payload_valid after the settle and repeats the following every 4,096 words. All times below are kept in quarter picoseconds and the code size in 1/64 ps.

1. dlyring is counted at codes 0 and 31, which gives the code size now and the ring's one-pass delay at code 0 (D0).
2. If the spare is idle and good, it searches its own eye: it dwells at its code and at each code below until one fails, then from its code upward. The centre is the middle of the two edges, or one stored eye width in from the edge that was found if the other is cut at 0 or 31.
3. The first interval sets every lane's sampling point A = code x code size + D0, and for the spare's eye centre as well. Later intervals take D0 from the spare's eye centre (A less centre x code size) when the search succeeded, else from dlyring.
4. Each lane's code becomes (A - D0) / code size now, rounded. This moves a lane at code c by the drift over the code size now plus c times the change of the code size. Codes move one step a word clock.
5. A lane whose code comes to 2 or less, or 29 or more, is re-centred when the spare is idle and good and the new code would lie between 3 and 28. The host gets REMAP = duplicate with that lane, the lane is compared with the spare's copy for 16 words, the de-map takes it from the spare, A moves by one UI, the code walks there one step a word clock, the slip moves one UI the other way, the lane is compared with the spare's copy over 64 words, the de-map returns and the host gets REMAP = 0. If the first comparison fails, the host gets REMAP = 0 and the lane is marked DRIFT. If the second fails, the lane fails with DRIFT and the spare keeps carrying it. An idle spare near either end walks one UI by itself. Without an idle spare the lane is marked DRIFT, and LINK_FAIL follows only when the code would leave 0 to 31.

### Clock watchdog and reset

The word domain toggles a flag every 8 word clocks. refclk synchronises it and counts its edges, so the spine clock is never sampled by refclk and a forwarded clock at exactly 20 times refclk is seen. After CLOCK_WAIT the watchdog raises CLOCK_FAIL if no edge comes for 16 refclk cycles. CLOCK_FAIL holds the core and word domains in reset, which drops link_up, payload_valid and the divider release, because their own clock may have stopped.

Every output comes from a flop with a reset value or from a constant. lane_q must be driven with 0 or 1 from the release of por_n, because an unknown input byte propagates into the checkers and codes in simulation.

## Timing constraints

clk_word is clk_core divided by 2 with aligned rising edges, and clk_ser and the host's clk_word are related in the same way, so those pairs are timed as one clock tree. Every other pair of clocks is asynchronous. The paths below cross between them and are held by design, so the flow must not time them as single-cycle paths.

| From | To | Held by |
|---|---|---|
| rx_fifo entries (lane_clk) | byte pairs (clk_core) | the read point, 4 to 8 ns after the write |
| rx_fifo written flag (lane_clk) | start synchroniser (clk_core) | two-flop synchroniser |
| release flop (clk_core) | rx_fifo reset (lane_clk) | lane clock held low by rxdiv during reset |
| cross_bus hold register | target copy | toggle handshake |
| any signal into sync_bit or reset_sync | their first flop | two-flop synchroniser |
| rx_ring counter hold (ring_clk) | refclk difference | toggle handshake |
| clock failure flag (refclk) | core and word resets | asynchronous assertion, synchronised release |

## Assumptions

| Item | Value |
|---|---|
| refclk period | 20 ns (REFCLK_PS) |
| dlyring passes through dly per period | 2 (RING_PASSES) |
| dlyring divider | RING_DIV, default 4 |
| UI | 500 ps |
| measurement latency from a code step to the checker | PIPE = 5 words |
| clkrx comparator drift | not seen by dlyring, carried in the sampling budget |

## Synthesis

Both tops were read with read_slang and synthesised by Yosys's generic `synth`. Neither infers a latch, and `check` reports no problem.

| Top | Cells | Flops |
|---|---|---|
| tx_logic | 2,737 | 681 |
| rx_logic | 49,691 | 6,817 |

## Checks

Both tops compile in Icarus (`iverilog -g2012`) and in Yosys with read_slang. During design they were also run together in Icarus on a simple behavioural lane model (an eye of fixed width around each lane's sampling phase, random bits outside it, a dlyring of the same code size), which is not part of the project. The logic bench in `logic/` is the verification of record, and its results are not quoted here.

| Case on the lane model | Outcome |
|---|---|
| clean link, 22 ps codes, 20-word management path | TRACK after 1,678 words, payload matched |
| 38 ps codes and a 0.45 UI eye | TRACK, payload matched |
| all 17 lanes split across codes 0 and 31 at 17.6 ps codes | TRACK, codes placed from UI_CODES less the failing run |
| lane stuck at 0, lane stuck at 1 | DESKEW on the lane, substituted by the spare, payload matched |
| dead spare | DESKEW on the spare, TRACK |
| stuck lane and a lane skewed by 2.5 UI | LINK_FAIL with DESKEW, SKEW and REPAIR, SKEW on the skewed lane |
| lanes skewed by 0.9 and 1.1 UI | slip of one UI, the second after a one-UI move of its code |
| word alignments of 7 and 13 UI | ALIGN follows, payload matched |
| shifting host, remap never written | LINK_FAIL with VERIFY |
| no ack, 300-word ack | LINK_FAIL with HOST after 512 words; TRACK after 3,078 words |
| forwarded clock at exactly 20 times refclk | TRACK |
| no forwarded clock | CLOCK_FAIL, registers readable |
| restart from TRACK after a repair | TRAIN and REMAP = 0 written first, TRACK again |
| 1.25 ns to 1.61 ns clock path and 20.5 to 24.8 ps codes over 25,000 words | codes followed from 25 to 7 with the idle spare, and with the spare in use; no payload error |
| the same ramp with one lane at code 14 | the lane re-centred through the spare to code 18, no payload error |
| any output unknown after reset, in every case above | never |

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| SWEEP waited for ever after the dlyring count | the count-done toggle was seen for one word, while the sweep still ran | a flag holds the result until it is used |
| the spare's sampling point was anchored off by up to its eye width | the anchor was taken while the spare's code was still walking back from its search | the anchor waits until the code is back |
| a dlyring request made while a count ran was lost, for example after a restart from TRACK | the request toggle was only compared while idle | the last request served is kept, so a later one is served next |
| LANE 16 read UI_CODES | the added registers started at 0x20, which is LANE 16 | added registers start at 0x21 |
| BRINGUP_WORDS left out CLOCK_WAIT | the count was cleared for as long as the CLOCK_WAIT level was high | it is cleared on the level's rising edge |
| payload_valid rose one word before the payload | payload was gated by the registered valid | valid and payload are registered together |
| every LANE register read code 0 before the first handshake | the status hold register reset to 0 | it resets to the sequencer's reset values |
| link_up stayed high after the forwarded clock stopped | its domain had no clock to leave TRACK | CLOCK_FAIL resets the forwarded clock's domains |
| an idle-spare walk could run on a spare that carries data | the spare's own re-centring did not check that it was idle | it is skipped unless the spare is idle |
| bytes could be read at the moment they were written for some divider start phases | the FIFO read started a fixed time after the release, while the first lane clock comes up to 15 ns later | the read starts from the first write |
| the code size from dlyring moved by 3 to 6% between intervals | a count of 64 to 85 at code 31 over 100 refclk cycles resolves only 1.2 to 1.6%, and the code size is the difference of two counts | the ring is counted over 200 refclk cycles (RING_WINDOW), which lengthens SWEEP by about 250 words |
| rx_logic took about 60,000 generic cells | each lane compared all 17 PRBS7 offsets at once | offsets are tried one at a time, 49,586 cells (49,691 with the 200-cycle ring count); sharing the run scan and code choice between lanes would save more at about 560 words of bring-up (open) |
