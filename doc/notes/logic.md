# Logic: design notes

The slice's logic is synthesisable SystemVerilog in rtl/, on two clocks: clk800 (800 MHz, the
word clock of the transmitter) and rck (the receive word clock from div8, mesochronous with
clk800). ambl_core is the top. ser2 is not part of it: it stays the separately synthesised stage
of the transmit path, and ambl_core hands it the 16-bit word (tx_word_o).

The figures of this page come from RTL simulation of rtl/ in the logic bench (`python3
benches/logic.py`, cocotb on Icarus), and those of section 8 from yosys. None comes from the
schematic or the link model.

## 1 Blocks

The modules are listed below, one a file.

| module | clock | job |
|---|---|---|
| ambl_pkg | none | code widths, wait counts, marker word, PRBS7 word function, register map, error codes |
| zq_cal | clk800 | offset null, pull-up search, pull-down search (the shared definitions' interface) |
| eye_train | clk800 | delay and vref sweeps one code at a time (longest passing run), the guarded delay window at two vref levels, the ck_o trim searched at its two edges, walk to the centre |
| seq | clk800 | bring-up: divider reset, rck check, calibration, delay and vref training, alignment, mission |
| regs | clk800 | register port and map |
| prbs7_gen | clk800 | PRBS7 x^7 + x^6 + 1, 16 bits a cycle, bit 0 first, all-ones seed; marker mode |
| meas_req | clk800 | measurement request and acknowledge, clk800 side |
| rx_monitor | rck | bit shifter, two checkers (one a sampler), counts over a measurement, acknowledge |
| word_align | rck | 16-position bit shifter |
| prbs7_chk | rck | PRBS7 checker of one sampler's 8 bits a word, seeded only from a non-zero state, per-bit error flags |
| sync2, rst_sync | either | two-flop synchroniser; reset asserted at once and released on the clock |

The comparator decision (cmp_i) enters through a two-flop synchroniser in ambl_core, so zq_cal's
cmp_i is already synchronous. While zq_cal runs, vref_code_o carries its code; otherwise it
carries the trained code. cko_trim_o is the trained ck_o trim code, static between training
steps and 32 (nominal) after reset. The samplers have no offset trim in this build.

## 2 Clock crossing

Every result of the receive side crosses by request and acknowledge. A request toggles a line
into the rck domain; rx_monitor counts MEAS_WORDS (64) words, holds its results in registers and
toggles the acknowledge. meas_req reads the held results after the synchronised acknowledge,
which arrives at least two cycles after they settled. A request that its requester drops before
the acknowledge (an abort) gets no done, and the late result is discarded. The shift code is
quasi-static: it changes only between measurements, a settling time before the next request.

In training and alignment each request reseeds the checker and clears the counts, so the checker
locks again at every code. In mission mode the first count reseeds and the following ones run on
through every word (the keep line, synchronised on rck), so no word goes uncounted between
requests.

## 3 Checkers

rx_monitor runs one checker a sampler. ck_e's sampler gives the odd bits of the received word
and ck_o's the even ones, so each checker takes 8 bits a word, bit k of its phase word being
word bit 2k + 1 (ck_e) or 2k (ck_o). Every other bit of PRBS7 is again PRBS7 of x^7 + x^6 + 1,
because its period 127 is odd, so each checker predicts its own bits alone. A measurement passes
for a checker when it locked and none of its own bits was in error; training reads the two
results apart, and mission counts a word in error when either checker flags a bit, with lock
reported when both hold it.

A checker seeds its own register from the last seven bits of its phase word, only when they are
not all zero, and then predicts every following phase word from that register. A run of seven
zeros in its stream (across the word boundary too), which PRBS7 never sends, drops the lock and
counts the word as an error with all 8 of its flags set. A phase word with more than
LOCK_LOSS_BITS (2, a quarter of its bits) bit errors also drops the lock and the checker reseeds.
Lock is reported once a seeded word compares clean. A stuck-low input therefore never locks and
counts every word, and a stuck-high input never locks and counts every other word.

## 4 Sequence and time-outs

A write of CTRL with the start bit set runs the stages whose enable bits are set, in this order:
divider reset, rck check, calibration, delay stage, vref stage, word alignment, mission. A start
while anything runs aborts it: a running sweep or trim search walks the delay code back to 0 and
the ck_o trim to 32, one step of one code at a time, and the sequence starts again from the
divider reset. vref is left where it is, since the next vref sweep walks it down from there. Each
wait is bounded by its own count, set above the stage's longest normal run, and ends with its own
error code (section 6).

The time-outs and the longest normal run of each stage are given below, in clk800 cycles.

| wait | count | longest normal run | error |
|---|---|---|---|
| rck toggles after the divider reset (4 edges of rck/4) | 64 | about 10 | ERR_RCK_TIMEOUT |
| calibration done | 8192 | 3 x 64 x 32 = 6144 | ERR_CAL_TIMEOUT |
| delay stage done | 96000 | about 82 000 (at most 676 measurements of 88 and about 5700 steps of 4: 128 delay and 64 vref codes swept, 129 guarded codes at both guard levels, ck_o trim searches of at most 97 and 129 measurements, and the walks) | ERR_DLY_TIMEOUT |
| vref stage done | 8192 | about 6300 (64 measurements and at most 158 steps) | ERR_VREF_TIMEOUT |
| alignment done | 2400 | about 1500 (16 shifts) | ERR_ALIGN_TIMEOUT |
| each mission count | 256 | about 80 | ERR_MISSION_TIMEOUT |
| aborted training walked back | 1024 | (127 + 32) x 4 = 636 | ERR_ABORT_TIMEOUT |

## 5 Calibration, training and alignment

Each calibration step waits ZQ_SETTLE_CYCLES (32, 40 ns) and then reads the decision. The null
search counts the vref code up from 0 against vmid until the decision falls to 0. The pull-up
search starts at code 63 and counts down until zq reads below that vref code, and the pull-down
search counts up from 0 until zq_int reads below it. The found code of each search is the first
code decided 0. All three searches therefore end on a 1 to 0 change of the comparator, so each
takes the same trip point (the one after a 1), and the comparator's hysteresis cancels with its
offset. A search that ends on code 0 or 63 is an error with its own code. For the pull-up that is
a 0 already at code 63 or a 1 still at code 0. The replica is off (cal_en_o low) after every run,
good or failed.

A sweep walks the code to 0, then steps it up one code every WALK_STEP_CYCLES (4). At each code it
waits TRAIN_SETTLE_CYCLES (16) and compares 64 words. The longest run of passing codes is kept
(the first of equal runs) and its centre is first + (length - 1) / 2, rounded down. A sweep with
no passing code is an error (ERR_DLY_WINDOW, ERR_VREF_WINDOW) and walks the code back to 0 (the
vref code to 32).

The delay stage centres ck_e on the middle half of its eye's height, in the steps below. A
window taken at one vref level is wide on the side where the eye closes fast as the level moves,
so its centre leans toward that side. On the link model it lay 1.5 to 2.5 delay codes early of
the centre across the middle half of the eye's height.

1. Coarse sweep. The delay code is swept with the trim at 32 and the vref code in use (32 after
   reset), judged on ck_e's checker. Its window is DLY_COARSE.
2. Height sweep. vref is swept at the coarse centre, and a code passes when both checkers
   pass, because one vref serves both samplers. Its centre c is the level, and the guard is
   G = (last - first) / 4, rounded down. Both c + G and c - G lie inside this window, so they
   lie inside both samplers' eyes and neither needs a clamp to the DAC's 0 to 63. If no code
   passes on both checkers, the window is ck_e's alone.
3. Guarded sweep. A delay code passes when ck_e's checker passes both at c + G and at c - G.
   The level vref stands at is measured first and the other only after a pass there, so vref
   crosses between the levels at most once a code. The search steps up from the coarse window's
   first code to the first code that passes, then down from its last code to the last that
   passes. This is the guarded window (DLY_WINDOW), and its centre becomes the delay code. On a
   link that holds still the coarse centre passes at both levels, since they lie inside the
   window measured there, so no code outside the coarse window needs to be measured.
4. ck_o trim. The delay code walks to the guarded window's first code and the trim is searched
   there on ck_o's checker at the level vref stands at. From a passing code it steps down until
   a code fails, from a failing one up until a code passes, and the passing code of the two
   where it turned is measured at the other level. While it fails there, the trim steps up
   and is measured at that level again. The first code that passes is the edge, because a
   code above the edge at one level passes at that level too. At the window's last code the
   search runs the other way and keeps the highest code that passes at both levels. The trim
   then walks to the midway code of the two, rounded half up, the delay code to the guarded
   centre and vref to c. A higher ck_o trim code delays ck_o, so each edge code puts ck_o's own
   guarded edge on ck_e's, and the midway code centres it. vref crosses between the levels once
   at each edge, so a trim code takes one measurement.

The vref stage then sweeps vref at the trained delay code and trim, judged on both checkers, and
walks vref to the centre of that window (VREF_WINDOW). Every step is measured like a delay code
(16 cycles to settle, 64 words), and one code moves a step at a time (the trim, then vref, then
the delay code).

A height sweep keeps ck_e's own window until a code passes on both checkers and from then on
keeps only codes where both pass. ck_e's window therefore stands when ck_o is so far off at the
coarse centre that both never pass together (a skew of more than about half the eye's width).
The trim search then finds ck_o from the levels of ck_e's window, and a skew past the trim's
range still ends on ERR_CKO_RANGE. With ck_o late or early at the coarse
centre its own eye there is shorter than when centred, so the window of both checkers is narrower
and G smaller than ck_e's alone would give. A height sweep in which ck_e never passes is
ERR_VREF_WINDOW.

A guarded sweep in which no code passes at both levels stops training with ERR_GUARD_WINDOW. The
delay code then walks back to 0, vref to c and DLY_WINDOW reads 0. Since the coarse centre always
passes on a link that holds still, this error means that the eye lost height between the height
sweep and the guarded sweep. A trim search that would step past code 0 or 63 stops training with
ERR_CKO_RANGE. The trim then walks back to 32, the delay code to the guarded centre and vref to
c, and CKO_EDGES keeps the end code. With the delay stage alone enabled, vref is left at c.

For alignment the generator sends the marker word 16'h1e6b on every word. Its 16 rotations are all
different and it holds no run of seven zeros. seq steps the shift from 0 and, at each shift, waits
16 cycles and asks whether all 64 aligned words equal the marker. The first shift that gives the
marker at bit 0 is kept; none of the 16 is ERR_ALIGN_MARKER. A raw word that starts at line bit o
of the sent word needs the shift (16 - o) mod 16.

In the full bring-up case of the bench (`python3 benches/logic.py`, case full_bring_up, delay
window 20 to 70, vref window 24 to 41, ck_o 16.7 ps late, sampler offsets +12 and -9 mV)
calibration took 3330 cycles, training 27 185 cycles (33.98 us) and alignment 783 cycles, against
28 537 cycles (35.67 us) when each trim code was measured at both levels. The same windows
without skew or offsets train in 26 204 cycles (32.76 us, tests/test_train.py), against 19 532
with the first build's offset trims and 18 244 before any trim. The coarse sweep takes 14.7 us
and each vref sweep 7.4 us (128 and 64 measurements of 92 cycles), so the guarded sweep and the
trim searches add 3.3 us on these windows and 4.6 us with the skew. The case
opposite_offsets_on_a_narrow_eye trained in 26 437 cycles (33.05 us). The row train_time is
judged on the model ("Training on a link: design notes", section "Time taken").

## 6 Registers and error codes

The register port is synchronous: addr, wdata and write or read are sampled on a clk800 edge,
and rdata and error are valid after it. Error is that of the last access. Addresses are 8 bits
and data 16 bits. The map is given below.

| address | name | access | fields | reset |
|---|---|---|---|---|
| 0x00 | CTRL | read-write | 0 start (pulse, reads 0), 1 calibration, 2 delay sweep, 3 vref sweep, 4 alignment, 5 clear counts (pulse, reads 0) | 0x001e |
| 0x01 | STATUS | read-only | 3:0 seq state, 4 busy, 5 lock, 6 error | 0 |
| 0x02 | ERR_CODE | read-only | 3:0 error code | 0 |
| 0x03 | PU_CODE | read-only | 5:0 pull-up code | 0 |
| 0x04 | PD_CODE | read-only | 5:0 pull-down code | 0 |
| 0x05 | VREF_NULL | read-only | 5:0 null code of the comparator | 0 |
| 0x06 | VREF_CODE | read-only | 5:0 trained vref code | 32 |
| 0x07 | DLY_CODE | read-only | 6:0 strobe delay code | 0 |
| 0x08 | SHIFT | read-only | 3:0 word shift | 0 |
| 0x09 | BOOST | read-write | 4:0 bst (segments), 9:8 bdly (1 to 4 unit delays) | 0x0003 |
| 0x0a | DLY_WINDOW | read-only | 6:0 first, 14:8 last code of the guarded window | 0 |
| 0x0b | VREF_WINDOW | read-only | 5:0 first, 13:8 last passing vref code of the vref stage | 0 |
| 0x0c | ERR_WORDS | read-only | words in error in mission mode, saturating | 0 |
| 0x0d | ERR_BITS | read-only | bit k set when word bit k was ever in error in mission mode | 0 |
| 0x0e | CKO_TRIM | read-only | 5:0 ck_o trim code | 32 |
| 0x0f | CKO_EDGES | read-only | 5:0 trim code found at the guarded window's first edge, 13:8 at its last (the end code where a search stopped) | 0 |
| 0x10 | DLY_COARSE | read-only | 6:0 first, 14:8 last passing delay code of the coarse sweep | 0 |
| 0x11 | GUARD | read-only | 5:0 guard G, 13:8 level c (the vref code midway between the guard levels) | 0 |

A write to a read-only address leaves it unchanged and returns error 1; a read or write of any
other address returns error 2. The seq states are 0 idle, 1 divider reset, 2 rck check,
3 calibration, 4 delay stage, 5 vref stage, 6 alignment, 7 mission, 8 abort, 9 error.

The error codes of ERR_CODE and err_o are these.

| code | name | cause |
|---|---|---|
| 0 | ERR_NONE | none |
| 1 | ERR_ZQ_NULL | offset search ended on vref code 0 or 63 |
| 2 | ERR_ZQ_PULL_UP | pull-up search ended on code 0 or 63 |
| 3 | ERR_ZQ_PULL_DOWN | pull-down search ended on code 0 or 63 |
| 4 | ERR_DLY_WINDOW | no delay code passed in the coarse sweep |
| 5 | ERR_VREF_WINDOW | no vref code passed |
| 6 | ERR_ALIGN_MARKER | no shift gave the marker at bit 0 |
| 7 | ERR_RCK_TIMEOUT | rck did not toggle after the divider reset |
| 8 | ERR_CAL_TIMEOUT | calibration did not finish |
| 9 | ERR_DLY_TIMEOUT | delay stage did not finish |
| 10 | ERR_VREF_TIMEOUT | vref stage did not finish |
| 11 | ERR_ALIGN_TIMEOUT | alignment did not finish |
| 12 | ERR_MISSION_TIMEOUT | a mission count was not acknowledged |
| 13 | ERR_ABORT_TIMEOUT | an aborted sweep did not walk back |
| 14 | ERR_CKO_RANGE | a ck_o trim search reached code 0 or 63 without its edge |
| 15 | ERR_GUARD_WINDOW | no delay code of the coarse window passed at both guard levels |

## 7 Bench

`python3 benches/logic.py` builds rtl/ with Icarus (cocotb 2.1.0 from PyPI, Icarus Verilog 13.0) and
runs tests/logic/core_tests.py on ambl_core, with tests/logic/link.py as the behavioural slice
around it: a replica of two nodes from the codes (64 segments of 2150 ohm pull-up and 2300 ohm
pull-down, RZQ 50 ohm, vdd 0.7 V) with a comparator offset and hysteresis (the trip lies half the
hysteresis above vref after a 0 and as far below it after a 1), and a line from tx_word_o to
rx_word_i with a latency, a bit offset, a slip of one bit every so many delay codes, an eye of
delay and vref codes outside which bits are flipped at random (fixed seed), and stuck data.
The eye is ck_e's sampler's (odd bits). It is open between two vref codes and, at the middle of
them, between two delay codes, and each delay edge can move inward by its own slope as the level
leaves the middle, which gives an eye wide on one side at one level that closes faster there.
ck_o's sampler (even bits) samples a skew later, 1.5 ps later a ck_o trim code (a delay code is
78.125 / 40 ps), and each sampler's trip lies its own offset above vref (a vref code is
vdd/128); each sampler's bits are flipped outside its own eye. The PRBS7 reference is
ambl/prbs.py. It prints `failures = N` and `tests = M`, works in $SIGNOFF_DIR under signoff, and
exits non-zero when a tool is missing, the build fails or the results are missing, garbled or
short of the declared tests (each case was run: iverilog off PATH, cocotb not importable, a
broken rtl/regs.sv in a copy).

The last run by hand gave 0 failures in 36 tests, in 460 CPU seconds (`python3 benches/logic.py`,
the bench's own count of the simulator's CPU time 459.9 s, 468.2 s wall, with a pytest run on the
other core), recorded in commit 21e9854. CI's run of commit 3dc577b ran the same 36 cases with
no failure. The run before the last case was added gave 35 tests in 378 CPU seconds, and the
first build with the offset trims 34 tests in 312. The cases are listed below.

| case | checks |
|---|---|
| reset_outputs_known | every output 0 or 1 in reset before any clock, after it without rck, and with rck |
| register_access | reset values, read-write, masked bits, write to read-only (unchanged) and missing addresses, read of a missing address |
| prbs_generator_sequence | words equal ambl/prbs.py's PRBS7 from the all-ones seed, period 127 words |
| prbs_lock_and_bit_flags | lock on a clean link; one flipped bit at 3, then 12, gives exactly that flag and one word; bit 7 flipped in 150 words running counts exactly 150 |
| prbs_stuck_low_loses_lock | lock drops, at least 64 words and all 16 flags counted, and counting goes on |
| prbs_stuck_high_loses_lock | lock drops, errors counted |
| prbs_dead_link_never_locks | stuck low from the start never locks |
| calibration_succeeds | offsets +18 and -13 mV with 15 mV of hysteresis: pull-up and pull-down within one code of the codes nearest 50 ohm (42 and 45), all three codes equal the searches worked in Python, 47 to 53 ohm, replica off after |
| calibration_comparator_never_flips | null search ends at 63, ERR_ZQ_NULL, seq stops, replica off |
| calibration_rzq_open | pull-up search still 1 at code 0, ERR_ZQ_PULL_UP |
| calibration_rzq_shorted | pull-up search 0 already at code 63, ERR_ZQ_PULL_UP |
| calibration_pull_down_open | pull-down search ends at 63, ERR_ZQ_PULL_DOWN |
| training_known_window | coarse and guarded windows 37 to 80, guard 6 around 32, vref window 19 to 46, centres 58 and 32, no delay jump, mission clean |
| training_window_at_the_top | window 100 to 127 taken whole, centre 113 |
| training_empty_window | ERR_VREF_WINDOW, then ERR_DLY_WINDOW, code back at 0 |
| delay_walk_relocks_every_code | DR1: codes 0 to 127 each measured with both checkers locked and clean across five bit slips, the walks to the coarse centre, to the guarded sweep's ends and to the trim searches' edges, walk back to 63, a new start walks to 0, every change one step |
| restart_during_training | start again at delay code 50 or above in the coarse sweep: walk back to 0 one step at a time, then the same centres |
| full_bring_up | ck_o 16.7 ps late, offsets +12 and -9 mV: calibration, coarse window 20 to 70, guard 3 around 32 (the codes where both samplers pass), guarded window 20 to 70, trim within one step, vref window 26 to 38, alignment, mission clean, every code change one step; training under 40 us (33.98 us) |
| guard_centres_an_asymmetric_eye | eye 30 to 90 at its middle level, edges moving in 1.0 and 0.2 codes a vref code, ck_o 7 ps late: coarse window 31 to 89 (centre 60), guard 6 around 32, guarded window 37 to 88, delay code 62 within one code of the inner centre 62.70 and nearer to it than the coarse centre, trim within one step (1.00 ps left), mission clean |
| guard_closes_the_window | the vref window narrowed from 10 to 50 to 21 to 39 once the guarded sweep starts (levels 20 and 40): ERR_GUARD_WINDOW, DLY_WINDOW 0, delay code walked back from 90 to 0 one step at a time, vref at 30 |
| ck_o_late_delay_on_ck_e_centre | ck_o 20 ps late: coarse and guarded windows 37 to 80 are ck_e's, delay code within one code of its centre, ck_o trim within one step (0.50 ps left) |
| cko_trim_known_skews | skews +13.7, -9.2 and +4.5 ps in turn: trim within one step (at most 1.30 ps left), edges where the searches turn, each new training walks the trim back to 32 one step at a time |
| cko_trim_past_its_range | skews of +60 and -60 ps: ERR_CKO_RANGE at end codes 0 and 63, trim back at 32, delay code at the guarded centre |
| opposite_offsets_on_a_narrow_eye | vref window 23 to 41, offsets +20 and -20 mV (3.66 codes), ck_o 8 ps late: guard 2 around 32 (ck_e passes at 20 to 37 and ck_o at 27 to 44, and ck_e's window alone would give levels 24 and 32, outside ck_o's eye), both levels inside both eyes, coarse and guarded windows 37 to 80, delay code 58, trim within one step, no error, vref window 27 to 37, mission clean, training under 40 us. With the levels from ck_e's window alone (the previous rtl/eye_train.sv) the case ends in seq's error state (`COCOTB_TEST_FILTER=opposite_offsets python3 benches/logic.py` on a copy of the tree at that rtl/) |
| restart_during_guarded_sweep | a new start while the guarded sweep measures at the coarse window's last code (the asymmetric eye): the delay code walks back to 0 one step at a time, the trim is at 32 before the new sweep, and the new training finds the guarded window 37 to 88 again |
| restart_during_cko_first_edge, restart_during_cko_last_edge | a new start while the trim search at the first (skew -14 ps) or the last (skew +11 ps) edge measures a code 3 or more from 32: the trim walks back to 32 one step at a time with the delay code to 0 before the new sweep, and the new training gives the same codes |
| word_alignment_every_offset | offsets 0 to 15: shift (16 - o) mod 16, aligned words equal the words sent |
| word_alignment_no_marker | ERR_ALIGN_MARKER at shift 15 |
| timeout_rck, timeout_calibration, timeout_delay_training, timeout_vref_training, timeout_alignment, timeout_mission, timeout_abort | each wait of seq: its own error code, raised within 3 cycles after its count; calibration held by forcing zq_cal's done low, the abort by forcing eye_train busy, the others by stopping rck |

## 8 Synthesis and lint

`yosys -p "read_slang <the 13 files of rtl/ but ser2.sv> --top ambl_core; synth -top ambl_core;
check -assert; stat"` (yosys 0.69, read_slang built in): no error, no latch, no problem found,
3853 generic cells with 490 flip-flops (3780 and 489 before the height sweep judged both
checkers, 3684 and 537 with the first build's offset trims, 2396 and 418 before the second
checker and the trims). `yosys -p "read_slang rtl/ambl_pkg.sv rtl/*.sv
--top ambl_core; synth -top ambl_core"` also runs without error. Every file compiles with
`iverilog -g2012` (with the package and its children), and `verilator --lint-only -Wall
-Wno-DECLFILENAME` over the same files, top ambl_core, reports nothing. Icarus prints a note that
unique case qualities are ignored, and one for each constant part-select in an always_comb.

## 9 Fault

tests/faults/logic_mission_timeout.patch clears seq's timer on every mission cycle instead of only
while a count settles, so a receive clock that stops in mission mode is never reported. The patch
applies to seq.sv unchanged. On a copy of this tree with the patch applied, `python3
benches/logic.py` gave 1 failure of 36 tests (timeout_mission), and on the clean tree 0 of 36.
`signoff sim signoff/ambl.toml logic --corner tt` was not run on this build.

## 10 Failures met

- **Icarus rejected enum assignments from a conditional.** Seen: `iverilog -g2012` on the first
  regs.sv, eye_train.sv and seq.sv ("This assignment requires an explicit cast" on
  `state_d = cond ? A : B`). Cause: Icarus types the conditional of two enum constants as a plain
  vector. Fix: an if statement.
- **cocotb found no test module.** Seen: the first `python3 benches/logic.py` ended with "no
  results file" and the simulator log with ModuleNotFoundError. Cause: the cocotb runner sets the
  simulator's PYTHONPATH from its own sys.path and ignores the environment's. Fix: the bench puts
  tests/logic on sys.path. The bench failed with exit 1, as it should.
- **Mission counts would miss the words between two requests.** Not seen in a run: the first
  rx_monitor cleared the counts and reseeded the checker at every request, so about 8 words in 72
  would have gone unchecked in mission mode, and it was changed before the bench first ran. Fix:
  the keep line (section 2). A copy of the tree with the first rx_monitor's clearing put back
  fails prbs_lock_and_bit_flags (`python3 benches/logic.py`: failures = 1).
- **Seven cases failed on the first full run of `python3 benches/logic.py`, from three slips in
  the bench.** The lock bit was read at bit 6 (it is bit 5), the comparator model kept the first
  case's replica when calibration_succeeds changed it, and timeout_alignment stopped rck after
  alignment had already finished at shift 0 (ERR_MISSION_TIMEOUT came instead). Fix: the STATUS
  bits named in link.py, the replica read on every cycle, and an offset of 1 so that alignment
  runs to shift 15.
- **150 flipped bits counted as 148.** Seen: prbs_lock_and_bit_flags in `python3 benches/logic.py`,
  with bit 7 inverted in 150 words running. Cause: an inverted 1 next to a run of zeros made a run
  of seven, which is a loss of lock by design, and the word that reseeds the checker is not
  compared. Fix: the bench sets a 0 to 1 instead, so that a flip never makes a zero run.
- **pytest would collect the cocotb module.** Not seen in a run: tests/logic/test_core.py matched
  pytest's file pattern under its test path, so pytest would have imported it outside cocotb.
  Fix: the module is core_tests.py; `python3 -m pytest --collect-only` now lists only
  tests/test_logic.py from this area.
- **verilator -Wall warned.** Seen: `verilator --lint-only -Wall` as in section 8. A 4-bit index
  into a 32-bit vector, an unused checker output and an unused constant. Fix: the index widened,
  both removed.
