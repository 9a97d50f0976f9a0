# Logic

The link logic is two synthesisable SystemVerilog tops in `rtl/`, one module a file. `tx_logic` sits on the host chiplet and turns 16-bit words at 125 MHz into bytes for the 17 serializers at 250 MHz. `rx_logic` sits on the driver chiplet. It takes each lane's bytes from its own divided clock, trains the deskew codes, word alignment and repair, and then tracks supply and temperature drift while it delivers the payload.

Both tops use PRBS7 with the polynomial x^7 + x^6 + 1 (d[n] = d[n-6] xor d[n-7]) and the marker word 0xED14 (1110 1101 0001 0100 with bit 15 first). The marker has eight ones, no run longer than three bits, and differs from every rotation of 1 to 15 UI in at least 8 bits, so no rotation equals it. Bit 0 of every word and byte is the first on the wire.

## tx_logic

The common PRBS7 generator starts from 0x7F at reset and advances 16 bits every word clock. Its last eight words are kept, so a seeded lane can send the common sequence delayed by a fixed number of bits, which is the same PRBS7 started from a seed of its own. Logical lane k is delayed by 7(k + 1) bits, so the 16 delays (7 to 112) are distinct and none is 0.

Each logical lane has a scrambler word, its delayed PRBS7 XORed with the fixed word FOLD (0x00FF). In DATA the payload is added to the scrambler bit by bit. SEEDED sends the scrambler alone, which is DATA with a payload of zero. The scrambler is applied to the logical lane, ahead of the remap, so the spare carries a lane's own scrambled bits.

The scrambling gives every lane that carries payload transitions on the wire, which rx_logic checks (see Activity check). A payload that is itself PRBS7 at a lane's delay would cancel the plain delayed PRBS7 and leave the wire at 0. Two shifts of one m-sequence add to a third shift or to zero, so a host sending x^7 + x^6 + 1 PRBS7 as its own test payload would silence one lane at 16 of the 127 phases. With FOLD in the scrambler that payload leaves the fold on the wire, and the only payload that silences a lane is the lane's own scrambler word, PRBS7 at its delay plus FOLD.

| TXMODE | Logical lane k |
|---|---|
| TRAIN | the common PRBS7 |
| SEEDED | PRBS7 delayed by 7(k + 1) bits, XOR FOLD |
| MARK | the marker word |
| DATA | payload XOR the SEEDED word |

The remap then places the logical lanes on the 17 physical lanes. Physical lane p carries logical lane p. With substitute set, the spare carries the named lane and that physical lane sends the common PRBS7 instead. With duplicate set, the spare carries a copy and the lane keeps its own, which is the copy that rx_logic compares when it shadows a lane or re-centres one in TRACK. A spare that carries no lane, or a remap naming a lane above 15, sends the common PRBS7 in every mode.

rst_n is asserted asynchronously and released into each clock domain through a reset synchroniser of its own, two flops on clk_word and two on clk_ser.

The 16:8 gearbox toggles a flag on every word clock. The first clk_ser edge that sees the flag changed (half a word after clk_word, where the word is stable) sends the low byte and keeps the high byte for the next edge. clk_word and clk_ser come from one source with aligned rising edges, so this is a synchronous crossing.

The ports and registers of tx_logic are given in the datasheet, under Logic ports and Registers. Other addresses read 0.

## rx_logic clock domains

| Domain | Clock | Contents |
|---|---|---|
| lane | lane_clk[p], 250 MHz | write side of the lane's 4-entry FIFO |
| core | clk_core, 250 MHz | FIFO read side, the older byte of each pair, the divider release flop |
| word | clk_word, 125 MHz | gearbox, checkers, sequencer, deskew and tracking, de-map, management path |
| refclk | refclk, 50 MHz | power-on reset, register bus, clock watchdog, dlyring control |
| ring | ring_clk, about 50 MHz | dlyring edge counter |

| Crossing | Method |
|---|---|
| lane to core, lane data | the lane FIFO; see below |
| lane to core, FIFO start | OR of the lanes' written flags, which only rise, through a two-flop synchroniser |
| lane to core, lane clock activity | bit 1 of each FIFO's write pointer through a two-flop synchroniser of its own |
| core and word | synchronous, both come from the reference rxdiv with aligned rising edges; clk_word takes each pair from the FIFO read and the older byte |
| word to refclk, status (320 bits) | toggle handshake: the word side loads a hold register and toggles an acknowledge that refclk synchronises, then refclk copies the hold register |
| refclk to word, dlyring counts, MIN_RUN and the count-done toggle | the same handshake in the other direction |
| refclk to word, CLOCK_WAIT and run levels | two-flop synchronisers |
| word to refclk, the word clock divided by 8 | two-flop synchroniser and edge counter |
| word to refclk, dlyring request toggle | two-flop synchroniser |
| refclk and ring, counter snapshot | toggle handshake, the ring side holds the count |
| power-on reset into the refclk, core, word and ring domains, clock failure into the core and word domains | asynchronous assertion, release through two flops on the domain's own clock; the clock failure comes from a flop of its own |
| core to lane, FIFO write reset | asynchronous, from the release flop; rxdiv holds the lane clock low in reset and first raises it two 1 GHz edges after the release |

Every lane FIFO's write pointer leaves reset with the divider release flop (lane_div_rst_n). Each FIFO has its own read pointers, one for the byte that clk_word takes and a copy for the older byte, and each drives only that FIFO's eight multiplexers. The copy keeps the hold delay that the clk_word capture needs, because the flow builds the two clock trees apart, off the older byte's path, which has one clk_core period. All read pointers start on the same core clock, once the first lane has written as seen through the synchroniser, so each FIFO is read one to two core clocks after its writes and every lane has the same byte latency, whatever the divider start phase. The synchronised flag rises only after a release and falls two core clocks after the next one, so it starts and stops the reads by itself and the release flop's reset net stays out of the pointers' logic. The FIFO entries have no reset, because a pointer reaches an entry only after it was written. A byte is read 4 to 8 ns after it is written and 8 to 12 ns before it is overwritten, so a lane's clock can move by the whole deskew range (under 1.3 ns at ss) without reaching either. No pointer crosses the domains.

## rx_logic data path

On every clk_word edge each lane takes a 16-bit word made of the byte that the FIFO read gives now and the byte it gave one clk_core earlier (older byte low). The lane keeps its last three words. The aligned word starts 16 + ALIGN + slip bits above the oldest of them, where ALIGN (0 to 15 UI) is common to all lanes and the slip is the lane's own, so its top bits can come from the word arriving now. The slip is -1, 0 or +1 UI after FRAME and may reach -3 to +3 UI after re-centring in TRACK. A positive slip takes later bits.

The shifter takes the common alignment and then the lane's slip, so no adder stands ahead of it. The word arriving now contains the older byte, which clk_core launched half a word before the clk_word edge, so its two bits that the window can reach enter only at the last multiplexer of the aligned word's bits 14 and 15.

The self-synchronising checker forms d[n] xor d[n-6] xor d[n-7] over the aligned word and the previous word's last seven bits. A dwell of 16 words (256 bits) passes with no checker error and at least one 1. A window with no checker error obeys the PRBS7 recurrence throughout, so it is either a stretch of PRBS7 (128 to 130 ones in 256 bits) or all zeros. The one 1 therefore fails a lane stuck at 0 exactly as a ones count of 112 to 144 would, and a lane stuck at 1 or returning random bits fails on the checker. The reference checker compares each lane with a local PRBS7 generator that is loaded from one good lane's aligned word in TRAIN and then runs on its own.

The de-map takes logical lane k from physical lane k, or from the spare when a substitution, a re-centring or a shadow repair maps lane k there. The descrambler then XORs logical lane k with the reference delayed by 7(k + 1) bits and with FOLD. The reference was loaded from a good lane in TRAIN before VERIFY and runs freely from then on, so it stays aligned with every lane's aligned word, a slip included. The payload port carries the descrambled words while payload_valid is high and zeros otherwise.

The ports of rx_logic are given in the datasheet, under Logic ports. The parameter RING_DIV (default 4) is dlyring's divider ratio and must match the clock-path block.

## rx_logic registers

The registers are given in the datasheet, under Registers. Other addresses read 0. The read is one case statement on the address. The word-domain registers reach refclk through the status handshake, a few hundred nanoseconds late. STATE and CAUSE[0] come from refclk itself, so CLOCK_FAIL reads correctly with no forwarded clock.

## Bring-up

A bring-up starts by itself after power-on reset and again at each write of 1 to CONTROL[0]. Every request to the host raises host_req with the register and value and holds it until host_ack. After the ack the logic waits 8 words before it uses the new pattern. An ack that has not come 512 words after host_req rose ends the bring-up in LINK_FAIL with cause HOST.

| Step | TXMODE | Action | Words | Failure |
|---|---|---|---|---|
| CLOCK_WAIT | | refclk counts 8 toggles of the word clock divided by 8, which is never sampled as a clock | 68 | CLOCK_FAIL after 102 refclk cycles (255 words) |
| DIV_SYNC | TRAIN | host gets TXMODE = TRAIN and REMAP = 0; codes step to 16; the release flop is held low 4 words and released; 8 words wait | 73 | HOST |
| SWEEP | TRAIN | 48 codes (16 down to 0, 1 up to 31) of SETTLE 4 and DWELL 16 words; dlyring counted at codes 0 and 31; runs scanned one lane at a time; codes stepped to their choice | 1,782 | DESKEW on the lane |
| FRAME | TRAIN | reference loaded from the lowest good lane; each lane's PRBS7 offset (-8 to +8 UI), one lane at a time on two words; median; slips; codes re-centred one UI | 137, and up to 31 more for a move | SKEW on the lane |
| MARK | MARK | ALIGN 0 to 15 tried for 4 words each, the marker compared on the last 3; the alignment read by most mapped lanes is set on all 17 and checked once more | 104 | MARK on the lane; MARK with LINK_FAIL without a majority |
| REPAIR | TRAIN | with exactly one failed data lane and a good spare, REMAP = substitute; de-map; reference reloaded | 65 | REPAIR with LINK_FAIL |
| VERIFY | SEEDED | every logical lane descrambles to zero after the de-map, 256 words | 287 | VERIFY on the lane, LINK_FAIL |
| TRACK | DATA | tracking every 4,096 words; between the intervals the idle spare shadows each mapped lane in turn; every lane that feeds the de-map checked for activity every 16 words | continuous | DRIFT, SHADOW or STUCK on the lane |

The words are those of the training trace (lane 5 stuck at 0 and repaired, a 16-word management path, dlyring counted over 200 refclk cycles), in which BRINGUP_WORDS read 2,516. The logic bench's clean case reads 2,406. A round trip of the management path is its latency plus the 8-word settle and about four words of handshake, and a bring-up makes six of them, or seven with a repair.

### Staged lane visits

The sequencer keeps each lane's state in arrays (code, target, slip, sampling point, frame offset, pass map, failure and cause, and TRACK's edge flags) and works on one lane at a time, chosen by lane_index. It never computes on a lane through the 17-way read multiplexer in the word in which it writes the result. The selected lane's state is copied into fetch registers at the end of a word, the sequencer computes on the copy in the next word, and the result is written at the end of that word, so lane i - 1 is written while lane i is fetched. No multicycle or false-path exception stands in for these stages.

Each field has one write port with its own enable, and the sequencer is its only writer. Two fields have a second source, and neither can overwrite a lane in flight. The code steps toward the target in every lane at once and is never written from a fetched copy. The fetch register takes the code as it stands, so while a code walks the copy trails it by a step, which its users allow for: FRAME and the anchor run with every code at rest, the re-centring walk waits until the fetched code equals the fetched target, and the re-centring check judges the room for a move on the code one or two words before its decision. The activity check only sets failure bits and causes, through masks that are ORed in when the port writes, so a failure found while its lane is in flight is kept. A port write to the lane being fetched in the same word is forwarded into the fetch registers, so a lane that is fetched again right after its write reads the new value.

| Visit | Stages | Latency | Rate |
|---|---|---|---|
| SWEEP run scan | pass map fetched; scanned, index 0 to 32; result captured, cut and failing widths, eye width, code choice, each registered; written | result written 5 words after the scan ends, while the next lane is scanned | 36 words a lane |
| median of run widths (SWEEP) and offsets (FRAME) | each lane's comparison with the index registered, then the two counts | 2 words behind the index | one index a word |
| FRAME offset search | the lane's aligned word and the reference window registered together, then compared | 1 word | 6 words a lane |
| FRAME slips | fetch, with the code plus and minus UI_CODES; the verdict (slip, move of one UI or SKEW) registered; written | 2 words | one lane a word |
| MARK | the count of matching lanes registered while the shifter takes the next alignment; for the last, the comparison with the best registered too | 1 word, 2 for the last | 4 words an alignment, 7 for the last |
| TRACK anchor, first interval | fetch; code times code size by shift and add; sum with D0 registered; written | 10 words | 11 words a lane |
| TRACK lane codes | fetch; distance from the clock path, its low ten bits and borrow registered first; division; written | 29 words | 28 words a lane, the next lane fetched while the divider runs |
| TRACK eye centre | centre times code size by shift and add | 8 words | while the spare's code walks back |
| re-centring and shadowing | lane selected a word or more ahead; its slip and room for a move registered; lane against spare compared and registered | 1 word | the comparison windows are unchanged |
| activity check | lane clock phase taken into a word-clock flop before its edge is seen; the window's verdict read from flops | 1 word on the clock edge | one verdict every 16 words, covering the 16 words before it |

### SWEEP

All lanes follow one code schedule, which moves one step a word clock. Each code is held for 20 words (SETTLE 4 and DWELL 16). The dwell of a code opens PIPE + SETTLE = 9 words after its schedule and closes 16 words later. A code passes only if it passed on both visits (codes 1 to 16 are visited twice), and the verdicts are kept as a 32-bit pass map a lane.

#### Latency from a code step to the checker

The window must open after the last bit sampled at the previous code has left the checker, and close before the first bit sampled at the next code reaches it. The code register changes on a clk_word edge two words after the schedule moves (target, then code). From that edge:

| Stage | Worst case | Time |
|---|---|---|
| forwarded clock | the first pad edge that passes dly wholly at the new code is the next one, because the spine, and so clk_word, trails the pads by clkrx's 0.4 ns | 0.1 ns |
| clkrx and dly at code 31, ss | 0.48 + 2.13 + 31 x 0.038 ns | 3.8 ns |
| demux | the first byte of new samples ends at most 6 slicer edges after the first new one, and its outputs change 2.17 ns after its last edge (rxdemux, Results) | 3.0 + 2.2 ns |
| lane clock to FIFO write | the lane logic samples the demux about 1.7 ns after it changes (rxdemux, Results) | 1.7 ns |
| FIFO | read 4 to 8 ns after the write | 8.0 ns |
| | byte read at most | 18.8 ns |
| word | a word is whole when its older byte was read a clk_core before a clk_word edge, so the first whole new word is taken at the edge at 24 ns | word 3 |
| aligned word | in SWEEP ALIGN and the slip are 0, so the aligned word loaded at edge k is the word taken at edge k - 2, and the checker adds the top seven bits of the word taken at k - 3 | word 6 |

The first checked word with no bit of the previous code is therefore loaded 6 words after the code step, 8 words after the schedule, and the window opens one word later. At the other end the earliest bit of the next code (code 0 at tt, a clock path of 2.0 ns, the shortest demux and FIFO times) reaches the checker 4 words after its code step, 26 words after the schedule, while the window's last word is loaded at 24. The window thus has one word to spare at each end. On the logic bench PIPE 4 to 6 give every lane's pass map exactly, and PIPE 3 and 7 lose the first or the last code of a run (pass_map_ss), so the cases catch a window that is one word too early or too late beyond that spare word.

#### Run scan

One scanner serves all lanes in turn and steps through a lane's pass map one code a word clock (36 words a lane, see Staged lane visits). It finds the lane's runs of passing codes. A run that touches code 0 or 31 is cut. The code is the centre of the complete run of at least MIN_RUN codes that lies farthest from codes 0 and 31. A run covering all 32 codes gives code 16. These lanes are placed on the first pass, which runs while dlyring is still counting. A lane with only cut runs waits for a second pass, once the median width W of the other lanes' chosen complete runs and UI_CODES are known. It then takes the longer cut run and is placed (W - 1)/2 codes in from its inner edge, where W is UI_CODES less the width of the failing run if no lane has a complete run, and never less than the cut run itself. A lane with no run fails with DESKEW.

dlyring is counted at code 0 and then at code 31, each for exactly 200 refclk cycles (RING_WINDOW) between two snapshots of the ring's counter. The ring passes dly twice a period, so one pass takes 4,000 ns / (2 RING_DIV N) for a count N. At 200 cycles the count at code 31 is at least about 128 at every corner, so one count is under 1% of the ring's period. The code size is the difference of the two passes over 31, and UI_CODES is 500 ps over the code size, rounded. A count that is 0, or a count at code 31 that is not below the one at code 0, leaves the code size at its default of 22 ps in SWEEP and at its last value in TRACK.

### FRAME and MARK

The reference is loaded from the lowest good lane. Each lane's offset is the shift of -8 to +8 UI at which its aligned word matches the reference stream. One lane at a time is compared at all 17 shifts on two words. The median offset over the matched lanes is the link framing. The lanes are then taken in turn. A lane within one UI of the median gets that slip. A lane two UI out is moved one UI in codes (UI_CODES), if the code stays within 0 to 31 and passed the sweep there, and gets a slip of one UI. Every other lane fails with SKEW.

MARK sets each alignment for one word and compares every lane with the marker on the next three. The alignment with the most matching data lanes is taken if more than half of the good data lanes match there. It is set again and checked once more, and any good data lane that does not match then fails with MARK. The count of matching lanes is registered, and the count for one alignment is compared while the shifter takes the next. The spare carries PRBS7 in MARK and takes the common alignment.

### REPAIR and VERIFY

REPAIR sends TXMODE = TRAIN. With no failed data lane nothing is remapped. With exactly one failed data lane and a good spare the host gets REMAP = substitute with that lane, and the de-map then takes the lane from the spare. Any other failure (two or more data lanes, or one with a failed spare) ends in LINK_FAIL with cause REPAIR, and the failed lanes keep their own causes.

VERIFY reloads the reference from a good lane in TRAIN, sends TXMODE = SEEDED and checks for 256 words that every logical lane descrambles to zero. The check uses the descrambler of the payload path, so the reference that VERIFY passes is the one that TRACK descrambles with. Because every logical lane has its own delay, a host that shifts lanes or a remap that was never written fails here. The step from VERIFY to DATA needs no agreement on the word at which the host changes mode, because SEEDED is DATA with zero payload.

### TRACK

TRACK sends TXMODE = DATA, raises payload_valid after the settle and repeats the following every 4,096 words. All times below are kept in quarter picoseconds and the code size in 1/64 ps.

1. dlyring is counted at codes 0 and 31, which gives the code size now and the ring's one-pass delay at code 0 (D0).
2. If the spare is idle and good, it searches its own eye: it dwells at its code and at each code below until one fails, then from its code upward. The centre is the middle of the two edges, or one stored eye width in from the edge that was found if the other is cut at 0 or 31.
3. The first interval sets every lane's sampling point A = code x code size + D0, and for the spare's eye centre as well. Later intervals take D0 from the spare's eye centre (A less centre x code size) when the search succeeded, else from dlyring. Both products come from a shift-and-add multiplier that takes six words.
4. Each lane's code becomes (A - D0) / code size now, rounded. In the first interval this is the code itself, so the lanes are only checked against the ends of the line and no division runs. This moves a lane at code c by the drift over the code size now plus c times the change of the code size. Codes move one step a word clock.
5. A lane whose code comes within E of either end of the line is re-centred when the spare is idle and good and its code moved one UI (UI_CODES) would stay more than E from the other end. E is 2 where UI_CODES is 26 or less, 1 where it is 27 or 28, and 0 where it is 29 or more, so a lane at either end can move one UI wherever the line spans at least one UI and one code. The ends and the room are registered from UI_CODES, which is counted once, in SWEEP.

   | UI_CODES | Ends (re-centre at) | Room upward | Room downward |
   |---|---|---|---|
   | 26 or less | code 0 to 2, 29 to 31 | code + UI_CODES at most 28 | code at least UI_CODES + 3 |
   | 27, 28 | code 0 and 1, 30 and 31 | code + UI_CODES at most 29 | code at least UI_CODES + 2 |
   | 29 or more | code 0, 31 | code + UI_CODES at most 30 | code at least UI_CODES + 1 |

   The host gets REMAP = duplicate with that lane, the lane is compared with the spare's copy for 16 words, the de-map takes it from the spare, A moves by one UI, the code walks there one step a word clock, the slip moves one UI the other way, the lane is compared with the spare's copy over 64 words, the de-map returns and the host gets REMAP = 0. If the first comparison fails, the host gets REMAP = 0 and the lane is marked DRIFT. If the second fails, the lane fails with DRIFT and the spare keeps carrying it. An idle spare near either end walks one UI by itself. Without an idle spare the lane is marked DRIFT, and LINK_FAIL follows only when the code would leave 0 to 31.

#### Shadowing

Between the intervals the idle, good spare shadows each mapped data lane in turn, lanes 0 to 15, skipping failed lanes. The host gets REMAP = duplicate with the lane, and after the ack and settle the lane's aligned word is compared with the spare's for 16 words (SHADOW_WORDS). A match moves on to the next lane with the next REMAP write. When an interval falls due the host gets REMAP = 0 first, so the spare carries PRBS7 again for its eye search and the re-centring.

A mismatch takes the lane from the spare's copy at once (the de-map) and has the host substitute the lane on the spare. The physical lane then sends the common PRBS7 and is given one dwell (SETTLE, PIPE and DWELL, 26 words). If it fails, the lane is marked failed with cause SHADOW and CAUSE[8] is raised, and the link stays up on the spare with tracking from dlyring. If it passes, the spare was at fault: the spare is marked failed with cause SHADOW, the de-map returns and the host gets REMAP = 0. The payload is wrong over the confirmation only in that second case.

Shadowing finds a lane that fails with transitions, such as one that returns random bits, while the spare is free. A lane that stops (a stuck wire or a stopped lane clock) is found sooner by the activity check below, whatever the spare is doing.

The bound from a lane's first wrong word to FAILED showing it through shadowing is derived with R, the round trip from a request to its done. R is the management path's own time from host_req to host_ack plus 10 words (one to raise host_req, eight of settle and one to see done). The logic bench's path answers 4 words after its latency (the write on the host's bus and the ack), so R is its latency plus 14.

| Term | Words |
|---|---|
| the other 15 lanes' slots, R + 18 each | 15R + 270 |
| REMAP = 0 before an interval | R |
| the interval: dlyring at codes 0 and 31 (at most 503 refclk cycles and the handshakes, 1,275), three divisions (81), the spare's eye search (at most 34 dwells of 28, 952, and 33 words back, over which the centre's product is formed), the lane codes (17 divisions of at most 29 words and the first lane's fetch, 496) and the re-centring check (1) | 2,838 |
| the lane's own REMAP write and its first compared word, whose verdict is registered | R + 3 |
| the substitution and the confirming dwell | R + 26 |
| the status handshake to refclk | 20 |
| bound | 18R + 3,157 |

With the bench's 16-word path (R = 30) the bound is 3,697 word clocks (30 us). The logic bench checks the earlier figure of 18R + 3,178 (3,718), which this bound meets. The first interval after link-up anchors the lanes (11 words a lane) instead of dividing, so it is shorter than the interval counted here. Each lane re-centred in the interval adds at most 2R + 152 words.

#### Activity check

In TRACK every lane that feeds the de-map must show, within each window of 16 words, at least one 1 and one 0 in its aligned word and one edge of its own lane clock. These are the data lanes that are not failed and not de-mapped to the spare. The spare is checked too while it carries a lane, as a shadow or re-centring copy or for the de-map. The lanes carry scrambled payload, so a working lane passes every window whatever the payload, except for the collision given under tx_logic. The window is the low four bits of the tracking interval counter, which keep running when an interval starts. The verdict is read from flops in the word where those bits are all ones and covers the 16 words before it, and that word opens the next window.

The lane clock is seen through bit 1 of the lane FIFO's write pointer, which toggles every second lane clock. It passes a two-flop synchroniser on clk_core, is taken into a word-clock flop, and the word domain compares it with its value one word earlier. A lane whose clock stops leaves its FIFO repeating its last four bytes, which have transitions, so the data alone would not show it.

A lane that fails a window is marked failed with cause STUCK and CAUSE[9] is raised at once. What follows depends on the spare. A free spare is one that has not failed and carries no lane that has failed (a substitution, or a lane that failed its re-centring).

| Lane that fails | Spare | Action |
|---|---|---|
| one data lane | free | the spare takes the lane at the next safe step: REMAP = substitute, then the de-map |
| one data lane | not free, or a repair already waiting | LINK_FAIL, link_up and payload_valid low at once |
| two or more data lanes in one window | any | LINK_FAIL |
| the spare, carrying a failed lane | | LINK_FAIL |
| the spare, carrying a lane that has not failed | | the de-map returns to the lane at once, and REMAP = 0 is written at the next safe step; LINK_FAIL if a data lane has failed meanwhile, because no copy of it is left |

A safe step is one where no request is out to the host and no division runs, so the repair waits for a request already out and for a running division (at most 27 words). The spare's activity at that moment decides the rest.

| Spare | Repair |
|---|---|
| idle, or between shadow slots | REMAP = substitute with the lane |
| shadowing another lane | one REMAP = substitute write replaces the duplicate |
| shadowing the failed lane | the de-map takes the spare's copy at once, then REMAP = substitute |
| in its eye search | the search stops, the spare walks back to its code (at most 31 words), no eye centre is taken that interval, then REMAP = substitute |
| copying a lane ahead of a re-centring | the re-centring is dropped before the lane has moved, and REMAP = substitute replaces the duplicate |
| carrying a lane that walks for its re-centring | the walk and the 64-word check finish, and REMAP = substitute replaces the duplicate without a REMAP = 0 between |

The report bound runs from the first stuck sample.

| Term | Words |
|---|---|
| sample to aligned word, the SWEEP latency | 6 |
| the first aligned word with no good bit | 1 |
| windows: a first stuck word in a window's second word leaves that window with good bits, and the next ends 16 words later | 31 |
| verdict to FAILED, CAUSE and STATE | 1 |
| status handshake to refclk | 20 |
| FAILED, and LINK_FAIL where the spare is not free | 59 |

With a free spare the repair shows in SPARE after 39 words to the verdict, the wait for a safe step, one round trip for the substitution and 20 words of handshake. The wait is at most R (a request out), 31 (the eye search's return) or 27 (a division), and is taken as R + 31, so the bound is 2R + 90 word clocks (150 at R = 30). While a lane walks for its re-centring the wait is the rest of the re-centring instead, one division (27), a walk of up to 31 codes and 6 words, and the 64-word check, 128 words in all, so the bound is R + 187 word clocks (217 at R = 30). The payload of the stuck lane is wrong from its first stuck word until the de-map moves.

A lane that fails with random bits while the spare is in use is not detected. Random bits cannot be told from scrambled payload without overhead in the data, and with the spare substituted there is no second copy of any lane to compare. Only a stopped lane, in data or clock, is found in that state.

### Clock watchdog and reset

The word domain toggles a flag every 8 word clocks. refclk synchronises it and counts its edges, so the spine clock is never sampled by refclk and a forwarded clock at exactly 20 times refclk is seen. After CLOCK_WAIT the watchdog raises CLOCK_FAIL if no edge comes for 16 refclk cycles. CLOCK_FAIL holds the core and word domains in reset, which drops link_up, payload_valid and the divider release, because their own clock may have stopped. The reset comes from a clock_failed flop that is set with the step to CLOCK_FAIL and cleared by a new start, never from a decode of the watchdog's state, whose steps change two bits at once. The CLOCK_WAIT and run levels that the word domain synchronises come from flops for the same reason.

Every output comes from a flop with a reset value or from a constant. lane_q must be driven with 0 or 1 from the release of por_n, because an unknown input byte propagates into the checkers and codes in simulation.

## Timing constraints

clk_word is clk_core divided by 2 with aligned rising edges, and clk_ser and the host's clk_word are related in the same way, so those pairs are timed as one clock tree. Every other pair of clocks is asynchronous. The paths below cross between them and are held by design, so the flow must not time them as single-cycle paths.

| From | To | Held by |
|---|---|---|
| rx_fifo entries (lane_clk) | older byte (clk_core) and lane history (clk_word) | the read point, 4 to 8 ns after the write |
| rx_fifo written flag (lane_clk) | start synchroniser (clk_core) | two-flop synchroniser |
| rx_fifo write pointer bit 1 (lane_clk) | activity synchroniser (clk_core) | two-flop synchroniser |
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
| latency from a code step to the first whole checked word | 6 words, derived under SWEEP; the window opens at PIPE + SETTLE = 9 words after the schedule |
| words compared in each shadow slot | SHADOW_WORDS = 16 |
| activity window | 16 words, the low four bits of the interval counter |
| scrambler fold | FOLD = 0x00FF, the same in both tops |
| clkrx comparator drift | not seen by dlyring, carried in the sampling budget |

## Synthesis

`make cells` runs `python3 -m logic.cells`, which reads both tops with read_slang, synthesises each flat with Yosys's `synth`, maps the flops and the logic to the PDK's sky130_fd_sc_hd library (tt, 25 C, 1.80 V) and prints the cell count and area from `stat -json`. It fails when Yosys, the library or a figure in the report is missing.

| Top | Cells before | Area before | Cells | Area | Flop share of the area |
|---|---|---|---|---|---|
| tx_logic | 2,863 | 27,066 um2 | 3,236 | 29,990 um2 | 57% |
| rx_logic | 41,149 | 389,624 um2 (0.39 mm2) | 22,626 | 266,916 um2 (0.27 mm2) | 59% |

The figures before are the same script on the design as it stood before DR38 to DR41. tx_logic grew by 401 cells with the scramblers (256 XORs and the mode select). rx_logic came within its budget of 25,000 cells through these changes, in order of what they saved, and the last row adds the activity check with 182 cells to spare. The descrambled word is formed once and serves both the payload and VERIFY, the check for a 1 reuses the OR of the aligned word that the dwell already has, and the window comes from the interval counter.

| Change | rx_logic cells after |
|---|---|
| one run scanner, one frame search and one pass-map look-up for all lanes, MARK with one match flag a lane, the lane registers read by case | 28,366 |
| TRACK shadowing added | 28,235 |
| each lane array written through one port after the state machine rather than in every branch | 27,294 |
| each lane's word taken straight from the FIFO read, three words of history, the status word without a second copy of the slips | 26,259 |
| a dwell passing on no checker error and one 1 in place of a ones count | 24,142 |
| the first run scan moved ahead of dlyring's count | 24,418 |
| the watchdog's levels from flops | 24,277 |
| the descrambler, VERIFY's check on the descrambled word, the activity check and its clock synchronisers, the STUCK repair | 24,818 |
| the staged sequencer (fetch registers and forwarding, registered verdicts, counts and distance, the shift-and-add multiplier), one read pointer a FIFO, and no reset on the FIFO entries, the pass maps and the status hold register | 25,968 |
| one shifter by align plus slip a lane, no reset on the status copy, one shared run width and offset field, narrower divider, multiplier, scan and frame operands, then the registered stages of flow attempt 4 (Place and route) | 22,625 |
| the ends of the line and the room for a re-centring registered from UI_CODES | 22,626 |

The budget of 25,000 cells counts the placed standard cells after the flow, tap, fill and decap cells apart, so these figures are estimates. The flow's own synthesis of the same RTL (the ABC speed script on the tt library, SYNTH_ARGS = -noabc) gives 24,449 cells, and the flow adds the clock trees and the repair and hold buffers (see Place and route, Results). The registers without a reset map to enable flops (edfxtp), one cell where a reset flop with an enable takes a flop and a multiplexer.

### Timing before the flow

The staged design was timed before each flow run by a check that is not part of the project. The flow's synthesis step runs alone on a copy of the run folder, and OpenROAD then places its netlist (40% utilisation, density 0.6, random pins), runs repair_design and repair_timing at the slow library (ss, 100 C, 1.60 V) with placement parasitics and the SDC of `flow/`, and lists every failing endpoint. On the design before staging it read -7.81 ns on clk_word against the flow's -7.98 ns. It found, in turn, the synchronised reset used as a data enable (-105 ns), the FRAME verdict (-8.6 ns), the products and the median counts (-4 ns), the activity verdict through the lane clock's core-domain phase (-3.2 ns) and the older byte into the shifter (-0.7 ns), each fixed as given under Design failures. Its figures on arithmetic paths are pessimistic: it left 19-bit subtractions of 15 cells at -0.9 ns, which the flow's repair meets.

### SYNTH_ARGS = -noabc

`-noabc` drops the generic ABC pass of Yosys's fine synthesis, and the flow's ABC speed script still maps the logic. It was measured on the RTL of flow attempt 3 (Place and route) by running the flow's synthesis step alone with and without it and timing each netlist with OpenSTA at the slow library, without wires, over the 2,000 worst clk_word endpoints.

| SYNTH_ARGS | Cells | Deepest clk_word path | Mean depth of the 2,000 worst |
|---|---|---|---|
| -noabc | 27,951 | 16 cells | 9.9 cells |
| empty | 28,087 | 17 cells | 9.8 cells |

On that RTL -noabc takes one cell off the deepest path and 136 cells off the count, and leaves the mean depth of the worst paths as it is. Two earlier versions of the staged RTL gave 16 against 20 cells of depth (27,814 against 27,779 cells) and 17 against 18 (28,038 against 28,012), and a synthesis of the unstaged design about 4 cells less depth for about 800 more cells. The flag never lengthened the deepest path and costs at most 35 cells on the staged design, so it stays.

## Place and route

`make flow` runs `python3 -m flow.run`, which takes tx_logic and rx_logic side by side through the stock OpenROAD flow scripts in $FLOW_HOME (platform sky130hd), starting from the RTL in `rtl/`. Each top runs in `build/flow/TOP/`, into which the script copies the RTL and the files of `flow/`; nothing is written into $FLOW_HOME. Yosys reads the RTL with read_slang (SYNTH_HDL_FRONTEND = slang). A finished run whose RTL, flow files, $FLOW_HOME and $PDK_ROOT hash to the value in `build/flow/TOP/sources.sha256` is read again rather than repeated. Each top runs on a stated share of the cores that the process may use (`NUM_CORES`): tx_logic on one thread and rx_logic on half of the cores (four on eight, one on two), so that the simulations that `signoff run` starts beside the flow keep the rest. `--cores N` sets the threads of each named top. signoff asks for its benches in the order of the rows, and the locked rows of the flow come after every simulation's, so `make test` starts the flow ahead of the Python tests. A second `flow.run` waits on a lock in `build/flow/` for the one in progress and then reads the runs that it finished, so the flow bench in `signoff run` reads that run, or runs the flow itself when it was not started or failed.

The flow repairs and reports two corners, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V). Each SDC sets a derate of 0.95 early and 1.05 late on every cell and net delay. After routing, the layout is extracted with sky130A's OpenRCX rules from its Calibre decks, the maximum rules for the slow corner and the minimum rules for the fast one, and the worst path of every clock group is reported at each corner.

| Top | Clock | Period | Source |
|---|---|---|---|
| tx_logic | clk_word | 8 ns | host |
| tx_logic | clk_ser | 4 ns | host, rising edges with clk_word |
| rx_logic | clk_core | 4 ns | reference rxdiv |
| rx_logic | clk_word | 8 ns | reference rxdiv, rising edges with clk_core |
| rx_logic | lane_clk[16:0] | 4 ns each | each lane's rxdiv |
| rx_logic | refclk | 20 ns | driver chiplet |
| rx_logic | ring_clk | 12 ns | dlyring's ringout |

ring_clk is timed 15% faster than the fastest ringout that the dlyring testbench gives on the schematic (71.1 MHz, 14.06 ns, at ff and code 0). The pairs of the same source are timed as one domain, and every other pair is an asynchronous clock group, because their crossings are held by design (see Timing constraints). por_n and rst_n are false paths, because they are asserted asynchronously and released through each domain's reset synchroniser.

Port delays are a share of the clock's period, counted from the mean clock arrival at the registers of that clock. Ports to and from logic outside the slice (the host's payload and register bus, the management path, the payload sink, the refclk register bus) get 40%. Ports to and from the analog blocks in the lanes beside the logic get 30%: ser_data (captured by txser), lane_q (launched by rxdemux), lane_div_rst_n (captured by rxdiv), lane_code, ring_code and ring_en (taken by dly and dlyring). Before the clock tree is built the mean arrival is zero. The SDC is read again after clock tree synthesis, so the budgets follow the tree, and timing is repaired only then.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_ARGS | -noabc | on the staged design the deepest clk_word path is one to four cells shorter with it, for at most 35 more cells and on the RTL of attempt 3 136 fewer (Synthesis) |
| ADDER_MAP_FILE | empty | the platform's adder map fixes every sum as a chain of half adders, which ABC cannot restructure; the sequencer's lane counts came out 12 ns slower at the slow corner with it |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.15 ns, 0.2 ns | the repair sees placement parasitics, the report sees extracted ones |
| SKIP_CTS_REPAIR_TIMING | 1 | repair runs in POST_CTS_TCL after the SDC is read again |
| SKIP_INCREMENTAL_REPAIR | 1, and 0 for both tops | after a clock that is missed by far, the router stops with DRT-9419; neither top misses by far now, so timing is repaired again on the global routes, which moved tx_logic's slack by up to 0.4 ns from the placement's estimate (run K below: 0.177 ns against -0.111 ns in run J) |
| CORE_UTILIZATION, PLACE_DENSITY | tx_logic 35%, 0.45; rx_logic 40%, 0.50 | a lower utilisation or density gave no fewer routing violations and a longer placement (tx_logic at 30%, 0.40 in run C: 2,510 routability iterations and 45 CPU minutes against 1,721 and 24 at 35%, 0.45) |
| global routing layer adjustment | met1 0.5, met2 to met5 0.2 (`flow/fastroute.tcl`) | met1 also carries the rails and every pin's access, and with the platform's 0.2 on every layer most of the detailed router's violations were met1 shorts; tx_logic at 30%, 0.40 left 4,038 violations after the first routing iteration with 0.2 on met1 (run D, stopped in routing) against 2,663 with 0.5 (run C), while 0.7 on met1 (run M) cost more routability iterations and CPU than it saved in routing |
| pin access | one access point a pin (`flow/access.tcl`) | the tool's own minimum spent 27 of rx_logic's 38 CPU minutes of global routing on pin access |
| CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1 | without it the detailed router left met1 shorts between abutting complex cells (a221o, a222oi, o21ai) that only its last passes cleared, at 12 to 46 CPU minutes (run H against J) |
| antenna repair | repair_antennas -ratio_margin 30 after global routing | nets that only just pass can be tipped over by the detailed router |
| CORE_MARGIN | rx_logic 4 um | with the platform's 1 um the right edge's met3 pins stood 0.3 um from the via stacks of the last met4 strap, and the router never cleared the 29 spacing faults (attempt 4) |
| conb_1 | one free site on each side | conb_1 beside some cells breaks npc.2 |
| OR_SEED | 17 | |

The flow bench (bench flow, `python3 -m flow.run`) prints the figures of the flow_* rows for both tops together: the sum of the route and antenna violations and the least of each slack and of the derate. Route violations are the count after the detailed router's last iteration, and antenna violations the nets that the last check after detailed routing reports. The derate is read twice from the final timing session: from the set_timing_derate lines that it writes back with write_sdc, and from the delays of a clock buffer that a reported path passes in both its launch clock (timed early) and its capture clock (timed late), whose ratio is (1 + d) / (1 - d). The two must agree within 0.1%, and the lower is printed. A missing report, a missing corner or an unreadable line fails the bench and prints no figure. `tests/test_flow.py` holds the parser to reports of the flow's own format in `tests/cases/flow/`.

The bench also prints, for each top, its placed standard cells (every instance of the final layout less tap, fill, decap and end cells, from the flow's final metrics), its core area, its threads and its wall and CPU minutes (user and system time of the top's whole flow, taken from the operating system when it ends), with the global placement's iterations and the detailed router's violations after each iteration. A project row, `flow_rx_logic_cells`, holds rx_logic to the plan's budget of 25,000 placed standard cells.

#### Run time

The flow was congested rather than large. In a clean-clone CI run tx_logic (4,477 cells) spent 19 minutes in global placement (5,899 routability iterations) and 13.5 in detailed routing. Each run below took one top through the whole flow on one thread, from the RTL of main at the time (tx_logic's is unchanged since), with the settings of the table above except as named. CPU minutes are user and system time of the whole flow (`/usr/bin/time -v`).

| Run | Top | Settings apart from the table's | CPU minutes | Routability iterations | Detailed-route violations by iteration | Setup slack, slow |
|---|---|---|---|---|---|---|
| C | tx_logic | 30%, 0.40; platform pin access and padding | 45.4 | 2,510 | 2,663, 1,665, 1,381, 396, 62, 12, 2, 2, 0 | 0.035 ns |
| H | tx_logic | no detailed-placement padding | 29.6 | 1,721 | 3,188, 1,702, 1,667, 201, 12, 0 | -0.202 ns |
| J | tx_logic | SKIP_INCREMENTAL_REPAIR = 1 | 23.9 | 1,721 | 2,773, 1,308, 1,390, 137, 0 | -0.111 ns |
| K | tx_logic | none | 25.5 | 1,721 | 2,858, 1,378, 1,271, 120, 1, 0 | 0.177 ns |
| M | tx_logic | met1 at 0.7 in global routing | 28.4 | 2,994 | 2,253, 986, 936, 67, 1, 1, 0 | 0.197 ns |
| R1 | rx_logic (unstaged RTL) | SKIP_INCREMENTAL_REPAIR = 1, no padding | 95.6 | 1,220 | 14,840, 5,630, 4,873, 429, 5, 2, 2, 0 | -7.977 ns |

The counts of each run's later routing passes (after the antenna repair) are left out. Every run ended with no route or antenna violation. Detailed routing is most of the time that is left: 18.6 of run J's 23.9 minutes. tx_logic's 446 pins lie on a core of 312 um a side, about one pin every 2.8 um of its edge, so the pins alone do not crowd it; the violations of the first iteration lie inside the core.

### Results

Runs of each top, from the routed and extracted layout. A run of the same RTL outside CI (`python3 -m flow.run`, f44ec3b) and the CI runs at f44ec3b and f0af581 gave both tops the same figures; at 544920d the CI run had given rx_logic the same figures as attempt 5. Cells are every placed cell except tap and fill cells, so the clock tree, repair buffers and antenna diodes are counted. The rx_logic row of the unstaged design is kept for comparison.

| Top | Cells | Core area | Run time | Route violations | Antenna violations | Setup slack, slow | Hold slack, slow | Setup slack, fast | Hold slack, fast |
|---|---|---|---|---|---|---|---|---|---|
| tx_logic, 1 thread (CI run at f0af581) | 4,526 | 97,278 um2 | 14.8 min, 14.7 CPU min | 0 | 0 | 0.177 ns | 0.160 ns | 2.733 ns | 0.159 ns |
| rx_logic staged, re-centring ends from UI_CODES, 4 threads (CI run at f0af581) | 27,857 | 703,685 um2 (0.70 mm2) | 29.1 min, 71.2 CPU min | 0 | 0 | -0.966 ns | 0.345 ns | 2.013 ns | 0.145 ns |
| tx_logic, 4 cores (before the settings above) | 4,477 | 97,278 um2 | 21 min | 0 | 0 | 0.151 ns | 0.158 ns | 2.709 ns | 0.155 ns |
| rx_logic staged (attempt 5), 4 threads | 27,832 | 704,841 um2 (0.70 mm2) | 42.5 min, 116.1 CPU min | 0 | 0 | -0.387 ns | 0.215 ns | 2.012 ns | 0.138 ns |
| rx_logic unstaged, 4 cores | 32,318 | 694,138 um2 (0.69 mm2) | 53 min | 0 | 0 | -7.979 ns | 0.167 ns | 1.289 ns | 0.142 ns |

Both earlier runs read back a derate of 5.0%. Detailed routing took 34 of the unstaged rx_logic's 53 minutes, at 3.7 cores on average. The unstaged rx_logic missed setup at the slow corner in two clock groups: clk_word by 7.98 ns, from sequencer.lane_index[0] to sequencer.status[187] through 35 cells (a 17-way read, a compare, adds, a pass-map look-up and the write-back in one word, fmax 63.8 MHz and 894 failing endpoints at nominal extraction), and clk_core by 0.18 ns, from the common read pointer through the 136 multiplexers of the lane FIFOs to core.older[68].

#### rx_logic attempts on the staged design

Attempts 1 to 3 ran `python3 -m flow.run rx_logic --cores 2` and attempts 4 and 5 `--cores 4`, each on the RTL committed for it. The first two were stopped once their timing after clock tree synthesis or global routing showed the paths to fix, the third could not finish detailed routing within the session, and the fourth was stopped in detailed routing when the same 29 faults had stood for ten iterations. Attempt 5 is the first to finish, with the settings of the table above.

| Attempt | RTL | Reached | Setup slack, slow | Hold slack, slow | Synthesis cells | Placed cells with tap cells | Core area | Minutes |
|---|---|---|---|---|---|---|---|---|
| 1 | staged visits, one read pointer a FIFO | global routing | -0.84 ns (clk_word, activity verdict to data_valid), -0.49 ns (clk_core, read pointer to older byte) | 0.138 ns | 27,406 | 40,045 | 709,449 um2 | 35, stopped |
| 2 | a second read pointer for the older byte, the activity verdict from flops | repair after clock tree synthesis | -0.90 ns (FRAME verdict), 221 endpoints failing against the repair's 0.2 ns margin | 0.150 ns (334 hold buffers) | 28,038 | 40,722 | 723,364 um2 | 37, stopped |
| 3 | the code plus and minus UI_CODES with the fetch; the re-centring room, MARK's last comparison, the anchor sum, the eye's widths and the spare anchor less the centre registered; the distance and the divider's subtraction split | detailed routing, stopped at the end of the session in its second iteration (the first left 17,888 violations to the later ones) | -0.27 ns after the repair that follows clock tree synthesis; -1.03 ns at global routing (clk_word, every code against its target to the shared counter), 687 endpoints failing | 0.154 ns at global routing | 27,951 | 40,980 | 735,837 um2 | 75, stopped |
| 4 | code-at-target flags, lane causes, quotients, probes, rounded dividends and sums registered; a narrower divider; the scan's run ends judged a word ahead; a registered lane shift; pending target and edge-flag writes forwarded to every reader; one shifter by align plus slip a lane and shared operand fields (3,800 fewer cells) | detailed routing, stopped after 15 iterations with 29 met3 spacing faults between the right edge's pins and VDD | -0.59 ns at global routing (clk_word, the median count and the first anchor's sum), 234 endpoints failing | 0.15 ns or more | 24,449 | 27,484 without 9,300 tap cells | 704,841 um2 | 44, stopped |
| 5 | the same RTL, with a 4 um margin between core and die | finished, routed and extracted | -0.387 ns (clk_word, sequencer.lsb[6] to sequencer.rounded_moved[22], 13 cells) | 0.215 ns | 24,449 | 27,832 without tap cells (flow bench) | 704,841 um2 | 42.5 (116.1 CPU minutes) |

The staged design brought the worst setup slack from -7.98 ns to -0.387 ns in attempt 5, with no route or antenna violation, hold met at both corners and clk_core met, so the clk_word row of the slow corner is still missed after five attempts. Its worst path multiplies the code step by a distance and rounds it in one word, and the next endpoints are the median count and the first anchor's sum. The flow repairs timing once, after clock tree synthesis and on placement parasitics with a 0.2 ns margin, and the global routing's parasitics then take up to 0.75 ns more. After attempt 3's global routing the failing endpoints are control paths behind the shared word counter and the step register (count to the position and status writes, 271 and 49 endpoints, -0.47 and -0.34 ns), the check of every code against its target (-1.01 ns), the first anchor's sum (-0.98 ns), the multiplier's adder (-0.76 ns), the divider (-0.73 ns), the median counts (-0.59 ns) and the run scan (-0.50 ns). Each fits in a word with one more registered stage or a copy of the counter for its compares, or with a repair after global routing in the flow.

The RTL that registers the re-centring ends from UI_CODES (Yosys's mapping one cell larger, the flow's synthesis 24,372 cells against 24,449) placed differently, and the same path now misses by 0.966 ns (sequencer.lsb[5] to sequencer.rounded_moved[20], 15 cells, a ripple of nine maj3 cells through the rounding add of half the code step), with 27,857 placed cells. The flow gave the same figures twice on that RTL, so the change of slack follows the placement, not a run-to-run spread.

Cells stay above the budget of 25,000 placed standard cells. Attempt 5 has 27,832 placed standard cells after the whole flow, from the flow's synthesis of 24,449 cells (27,951 for attempt 3's RTL), and attempt 3 had 31,358 placed cells besides 9,827 tap cells after global routing (read from its database), against 32,318 for the unstaged design after the whole flow. Attempt 2 added 138 setup and 334 hold buffers in its repair. The core area follows the flow's utilisation of 40%.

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
| SWEEP's window opened three words early (PIPE = 5 where the path then needed 8), so each lane lost the first passing code reached from a failing one, and a 6-code eye at ss read 4 | the window was not derived from the path | the latency is derived under SWEEP; pass_map_tt and pass_map_ss compare every lane's pass map with the lane model's |
| with PIPE = 8 pass_map_tt still lost the first code of each run | the lane model had delivered the demux byte with its last sample, 2.17 ns sooner than the demux | the lane model delays the byte and the lane clock by the demux's 2.17 ns; PIPE 9 then fitted, and after the word path was shortened by three words PIPE 5 with SETTLE 4 |
| with SETTLE 2 only one PIPE value gave every pass map (PIPE 6), with no word to spare | the 16-word dwell filled 16 of the 18 words a code, and the path's latency varies by about two words over the codes | SETTLE is 4 words, which costs no bring-up time because SWEEP already waits for dlyring |
| lane 5 stuck at 0 after TRACK gave 12,682 wrong payload words with STATE at TRACK and no cause | TRACK checked the spare and dlyring, never the data lanes | the spare shadows each mapped lane between intervals; fail_in_data_tt reports the lane within the bound and repairs it |
| a lane that fails in DATA while the spare carries a lane was not detected (fail_in_data_spare_used) | with the spare in use and its lane dead there is no second copy of any lane on the wires | the payload is scrambled with each lane's seeded PRBS7, and a lane that feeds the de-map and shows no 1, no 0 or no lane clock edge in 16 words fails with STUCK; fail_in_data_spare_used ends in LINK_FAIL naming lane 5. A lane returning random bits with the spare in use stays undetected (Activity check) |
| a host sending plain PRBS7 as its payload would silence one lane at 16 of its 127 phases | two shifts of one m-sequence add to a third shift or to zero, so the payload cancelled the lane's scrambler | FOLD is folded into every scrambler; prbs_payload sends lane 15's own PRBS7 and must not fail |
| a lane whose clock stopped passed the activity check | its FIFO repeats its last four bytes, which have transitions | bit 1 of each FIFO's write pointer is synchronised into the core domain and a window with no edge fails as STUCK; clock_stop_spare_used |
| a stuck lane found while the spare shadowed a lane or searched its eye would have ended in LINK_FAIL with the spare available | the idle-spare flag is false in both | a free spare is one that is good and carries no failed lane, and the repair waits for a safe step, stopping an eye search; fail_in_data_shadow, fail_in_data_search, fail_in_data_recentre |
| spare_stuck_in_shadow ended in LINK_FAIL with lane 9 failed SHADOW, although only the spare had stuck | the shadow confirmation read dwell_pass in the word in which the dwell wrote it, so it judged the lane by the previous dwell, which in TRACK is the spare's eye search with the lane carrying payload, and every confirmation failed the lane | the verdict is read one word later, and spare_stuck_in_shadow and dead_in_data pass |
| tx_logic released rst_n asynchronously into its word and serial clock flops | no reset synchroniser | one reset synchroniser a clock domain |
| rx_logic's link reset was decoded from the watchdog's 2-bit state, whose WAITING to RUNNING step changes both bits | decoded reset | clock_failed is a flop, and so are the CLOCK_WAIT and run levels |
| rx_logic mapped to 41,149 sky130hd cells | the run scan, the code choice and the frame search repeated for 17 lanes, the lane arrays took a full multiplexer in every branch that wrote them, and the register read indexed a 365-bit word | see Synthesis; 24,277 cells |
| drift_idle_spare and drift_after_repair lost 484 and 4,112 payload words once the scan ran one lane at a time after dlyring's count | bring-up took 2,600 to 2,690 word clocks, so the first interval's anchor fell about 1,100 words into the cases' ramp | the first scan runs while dlyring counts; bring-up is back to 2,425 to 2,532 word clocks and both cases pass. The ramp starts at host word 3,072, so the drift cases have little room for a longer bring-up |
| rx_logic missed setup at the slow corner by 7.98 ns on clk_word (flow, extracted, 894 endpoints), the worst path ending at lane 6's slip | lane_index selected a lane's offset, code and pass map through a 17-way multiplexer, the sequencer compared, added and looked up a pass-map bit and wrote the lane back, 30 to 35 cells in one word | staged lane visits (see Bring-up); timing checked before the flow with Yosys and OpenROAD as given under Synthesis |
| clk_core missed setup by 0.18 ns | one read pointer drove the selects of 136 multiplexers across 17 FIFOs | one read pointer a FIFO, all started by the synchronised written flag alone |
| in the first staged design the synchronised word reset reached 2,682 flops as a data enable, and the quick timing check read -105 ns | registers left out of the reset branch of a block with an asynchronous reset hold their value in reset, so synthesis gates their enable with the reset | every register of such a block has its reset, and flops without reset (FIFO entries, pass maps, the status hold register) sit in blocks of their own |
| the FRAME verdict (an add, a pass-map look-up and the slip and target writes with their forwarding), the code and centre products, the median counts and the activity verdict still failed the quick check by 0.7 to 8.6 ns | each was still one word from the fetched registers to the lane arrays; the lane clock's phase came from a clk_core flop, which leaves the word domain 4 ns | the FRAME verdict registered before its write, a shift-and-add multiplier, each lane's median comparison registered, the phase taken into a word-clock flop, the window verdict read from flops alone |
| the older byte's two bits reached the aligned word through the whole shifter, half a word after clk_core launched them | the window's top bits can come from the word arriving now | those two bits join at the last multiplexer of aligned bits 14 and 15 |
| drift_idle_spare lost 273 payload words with the staged design | bring-up grew from 2,425 to 2,479 word clocks (the first run scan, which outlasts dlyring's count, took two more words a lane, and MARK one more an alignment), which moved the first anchor later into the ramp | the scan result is written while the next lane is scanned and MARK's count is compared while the shifter takes the next alignment; bring-up is 2,406 word clocks and the case passes |
| slow_step, split_fast and drift_idle_spare ended in LINK_FAIL with MARK on every lane that had a slip | Icarus evaluates a cast inside an indexed part-select wrongly (by_align[3'(3 + slip) +: 16] read the wrong bits for a positive slip), while Yosys read it correctly | the cast goes through a named signal |
| fail_in_data_search read FAILED 99 word clocks after the fault against the case's 59 and a 16-word poll | the lane was marked 36 words after the fault and its status reached refclk 16 words later, in the refclk cycle of a bench read that still took the old value; the bench's next read came 35 words later, because each poll reads four registers (20 words) besides its 16-word wait | with bring-up back to 2,404 to 2,406 word clocks the fault falls at another phase and the case reads 64; the case's tolerance does not cover its own reads, so the case can miss by phase alone (open) |
| a duplicate of the divider release flop for the read pointers was merged back into it | Yosys merges flops with the same inputs, and a keep attribute on the signal does not stop it | the copy is not needed: the read pointers start from the synchronised written flag alone |
| flow attempt 1 missed setup by 0.49 ns on clk_core (a read pointer to the older byte) and by 0.84 ns on clk_word (the activity verdict to data_valid) after global routing | the hold repair put a 1.5 ns delay cell on the read pointer, which fed both the older byte (one clk_core period) and the clk_word capture that needed the delay; the verdict still ran from the failure bits through a 16-way multiplexer to the link state | a second read pointer a FIFO for the older byte; the activity verdict read from flops, and the flag of a spare carrying a failed lane registered |
| flow attempt 2 left -0.90 ns after the repair that follows clock tree synthesis, on the FRAME verdict (-0.90 ns), the re-centring check (-0.87 ns), MARK's last comparison (-0.68 ns), the distance to the clock path and the clock path's delay (-0.60 ns), the divider (-0.55 ns), the eye width (-0.50 ns) and the anchor (-0.28 ns) | each held an adder of 7 to 25 bits ahead of a compare, a look-up or a write in one word, and the flow's ABC speed script maps such adders with a carry chain of up to 15 cells | the code plus and minus UI_CODES taken with the fetch, the re-centring slip and room, MARK's comparison, the anchor sum and the eye's cut and failing widths registered; the distance's low ten bits and borrow a word ahead of its high bits; the spare anchor less the centre registered; the divider's trial subtraction split in two halves with the upper half chosen by the lower half's borrow |
| flow attempt 3 left -1.03 ns at global routing on every code against its target into the shared counter, the first anchor's sum, the multiplier's adder, the divider, the median counts and the run scan, with 31,358 placed cells | each compare of 17 codes, sum and trial subtraction still ran through 12 to 16 cells in one word behind the counter or the step register, and every lane kept a shifter for its align and one for its slip | code-at-target flags, lane causes, quotients, probes, rounded dividends and sums registered, a narrower divider, the scan's run ends judged a word ahead, a registered lane shift, pending target and edge-flag writes forwarded to every reader; one shifter by align plus slip a lane and shared operand fields, 3,800 fewer cells |
| flow attempt 4 stopped with 29 met3 spacing faults that stood through ten detailed-routing iterations | the right edge's met3 pins stood 0.3 um from the via stacks of the last met4 strap, because the platform leaves 1 um between core and die | CORE_MARGIN = 4 for rx_logic; attempt 5 routed with no violation |
| at ff, warming from -40 C to 125 C, lane 0 trained at code 1 ended in LINK_FAIL with DRIFT after one tracking interval, RECENTRED 0 (warming_fast) | the ends of the line (codes 0 to 2 and 29 to 31) and the room for a move (a new code within 3 to 28) were fixed, so a move of one UI needed the line to span one UI and five codes; at ff it spans one UI and one or two, and the tt drift cases never saw it | the ends and the room follow UI_CODES (TRACK, step 5); warming_fast ends in TRACK with three lanes re-centred and no payload error |
| a rewrite of the re-centring ends as arithmetic on one width failed drift_idle_spare, recentre, warming_fast and fail_in_data_recentre (278,642 payload words wrong in drift_idle_spare, TRACK_COUNT 1) | the edit replaced the text up to the next comment and took the block that picks the lowest lane near an end with it, so no lane was ever re-centred | the block restored; the rewrite was dropped because it mapped to 38 more cells than the table of ends |
| the slow-corner setup slack went from -0.387 to -0.966 ns on the same path (lsb to rounded_moved, the rounding add of half the code step) once the re-centring ends followed UI_CODES | the one-cell change moved the placement, and the path is a ripple of nine maj3 cells; two flow runs of that RTL gave the same figure | open, listed as flow_setup_slack_slow |
| a whole CI run of the staged design did not end within CI's 120 minutes | signoff asks for its benches in the order of the rows, and the locked flow rows come after every simulation's, so the flow bench started after about 60 simulations, with rx_logic on two threads; the logic bench's one simulator at a time and the slicer pair fault's three model benches, two at a time, then ran alone at the end | `make test` starts the flow ahead of the tests and the flow bench reads that run, rx_logic takes half of the cores, the logic bench runs its cases side by side and the slicer pair fault is aimed at the long route's margin at ss alone; the CI run at 544920d, with the first two, took 101.3 minutes on eight cores |
