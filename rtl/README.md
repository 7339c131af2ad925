# lawdq logic

The logic runs on the 625 MHz word clock and turns the demux words of the eight DQ bits into
16-bit words, counts early and late edge samples, checks PRBS7 and trains every code and trim
of the byte. It is synthesisable SystemVerilog, one module a file, read by Yosys (read_slang),
Icarus and Verilator.

| module | function |
|---|---|
| lawdq_top | the byte, whose ports and registers are tabled in the datasheet (Logic, Ports of lawdq_top and Registers) |
| lawdq_retimer | write side on clk_wr into an 8-entry FIFO, read side on clk |
| lawdq_gate_ctrl | read_cmd, gate_en and the read schedule |
| lawdq_edge_cnt | per bit: early and late by polarity and phase, sampler ones counts |
| lawdq_prbs7_chk | per bit: seeded or self-synchronising PRBS7 check |
| lawdq_train | training sequencer, owner of every code and trim |
| lawdq_decide | decisions of a window for the whole byte, shared by every step |
| lawdq_regs | register bus |
| lawdq_sync | two-flop synchroniser, used at every crossing |
| lawdq_pkg | register addresses and fields, reset values, steps, error codes, time-outs |

## Retimer

The write side counts rising clk_wr edges from each gate opening and writes group j (bits 8j to
8j+7 of the burst) at edge j + WR_FIRST into entry j mod 8, with its group index and a 2-bit
burst epoch. Each entry has a toggle that crosses to clk through a synchroniser, and the read
side takes a word when both of its entries have toggled. A word stays in the FIFO for 5.6 ns
while the read can take 4.8 ns, which is why the FIFO has 8 entries and not 4. The read side is
never reset by the gate: when the first group of a new epoch arrives in entry 0 and no complete
word of the old burst is left, it drops what is left of the old burst and reads from entry 0.

Leftovers must go, because a toggle left standing would cancel the next write into its entry.
Besides the old burst at a realign, the read side drops a partial word once the gate has closed
and nothing else is left, and any entry whose epoch is neither the current nor the next one.
Only an abnormal burst (a reset or a strobe stop in mid-burst) leaves such entries.

When a burst ends with no clk_wr edge after its final group, that group is captured from the
demux outputs as gate_open falls and the read side takes it one cycle after the synchronised
gate close. The demux outputs hold it only until the next burst's strobe, which can come before
the synchronised close, and there is one capture register for each epoch parity because a short
next burst can close before this one's final word is read.

Words leave in sample order (bit 0 earliest) with first and last flags and a burst number.
Bursts are numbered at one event, the synchronised gate opening: the read side counts rising
edges of its synchronised gate flag, and each first word carries the number of the latest
opening. A gate that opens without data (a read before START, a read the DRAM missed) uses up
its number and no later burst moves. The first word of a burst reaches the read side at least
a clk_wr period after its gate opened, through synchronisers of the same depth, so the latest
opening is always the burst's own. gate_ctrl counts the same openings as it raises gate_en, so
its count is the number the next opening will carry, and a window or a check asks for "the
bursts whose gate opened after this cycle" with it.

## Reads

gate_en rises exactly READ_LATENCY cycles after the read_cmd cycle and stays high for
BL/16 + 4 cycles, which covers up to two cycles of static preamble, the burst and the
postamble. The next gate window starts the gap after the previous one ends, so with the reset
gap of 6 cycles BL128 reads come every 18 cycles and BL16 reads every 11.

## Training

Every step applies its codes, waits for WINDOW[7:0] bursts with data whose gate opened
afterwards and acts on lawdq_decide's verdicts for the byte. The trims and the first qdly lock
are binary searches that assume a positive trim code moves a threshold up: fewer ones from a
sampler in cal mode, later rising data from rx_dq, a later clk_e rising edge from rx_dqs. The
first lock finds the largest qdly code with pd low, and the relocks walk the code until pd
toggles and keep the code of the pair with pd low.

lawdq_decide takes the window's counts the cycle after its last word, registers its products
in the next cycle and its compares in the one after, so the sequencer acts three cycles after
the last word. For deskew a bit is outside the dead band when

    |(E_i − L_i)·ΣT − Σ(E − L)·T_i| · 64 > band · T_i · ΣT

which is |c_i − c| > band/64 with c_i = (E_i − L_i)/T_i and c = Σ(E − L)/ΣT the pooled
imbalance of the byte, and the strobe is outside when |c| > band/64. The band is WINDOW[15:8],
so the default of 4 holds a bit whose imbalance is within 1/16 of the byte's, whatever the
burst length or window. In a BL128 window of one burst a bit has about 64 transitions, so it
moves once it is more than 4 counts off the byte. The same products serve the rx_dq trim,
where they compare rising against falling imbalance.

A BL128 burst's last word comes about 14 cycles after its gate_en rose, so with a gap of 6 the
next read's gate opens a cycle after the new codes and a one-burst window takes one read period
of 18 cycles. At a gap of 4 or less each window waits for a second burst. The first rx_dqs
search runs before any deskew, where most bits count split or one way, and its phase balance
then follows each burst's data as much as the strobe's duty, so its windows take twice the
bursts. The second fine pass, which makes the final bit decisions, takes twice the bursts.
At ss_hot one code moves a bit's imbalance by only 0.1 to 0.2, about the noise of one BL128
burst's 64 transitions, so one burst cannot tell a code from its neighbour there.

The strobe code steps against the sign of c, first alone and then beside the bit loops, and
settles inside the dead band or on a one-code dither, keeping the better code. Between two
windows of a pair the transition counts agree to a few percent, so "better" compares the
numerators |(E_i − L_i)·ΣT − Σ(E − L)·T_i| and |Σ(E − L)| directly.

A large receiver offset shows up at the edge samplers as duty-cycle error. At −65.7 mV and
the pad's 3.5 mV/ps, for example, every rising transition of the bit comes about 19 ps early and
every falling one 19 ps late, so all the rising ones count early and all the falling ones late.
We call a bit split when its rising and falling transitions lean opposite ways and the
imbalance of either polarity is at least three quarters of its transitions, that is seven
eighths or more of them count the same way. Its pooled imbalance then reads about zero
wherever its code sits, and once its transitions pass half a UI from the edge sampler it
even points the wrong way. Coarse deskew leaves a split bit's code alone, and the rx_dq trim
places it.

The rx_dq trim is a binary search on rising against falling imbalance, which keeps its sign
while the two polarities are saturated in opposite directions. A bit whose rising and falling
transitions all count early, or all late, gives no decision, and this happens once a trial
trim has removed the split of a bit that coarse deskew could not centre. The window is then
repeated at the same trial trims while that bit's code moves toward its edge samplers by
4 codes, or by 1 once the side it saturates on has turned. A bit whose code reaches a rail in
this way ends with error 0x73, and a bit that is still saturated at the step limit with 0x75.
Windows with a polarity missing are repeated the same way, without a move.

Far from its trim a slow receiver pulls a bit's rising and falling edges more than a UI
apart. At ss_hot the receiver's threshold sees a slope of about 2.3 mV/ps, so 75 mV of offset
moves each edge by about 33 ps, and the polarity counts of a trial may then point the wrong
way. The search therefore takes its direction from the share of ones over the bit's four
samplers whenever that share is 9/16 or more (trim up) or 7/16 or less (trim down): a high
threshold narrows the ones at every sampling phase, whatever the bit's code. Only within that
band do the rising and falling counts decide. A bit whose trim ends more than 16 codes from
zero was placed by coarse deskew while its edges lay far apart, so its code goes back to 32
and a second coarse pass runs before the rest of training.

The first rx_dqs trim runs before any deskew, where most bits count all late or split. Such a
bit adds a constant to each phase's imbalance in proportion to that phase's share of its
transitions, which left up to half of a 12 ps duty error. After the rx_dq trims the rx_dqs
trim is searched again on centred bits with trimmed receivers, 8 codes either side of the
first result in four windows, the qdly is relocked, and the rx_dq trims then follow their bits
by one code a window for two windows, because the duty correction moves their rising against
falling balance. A second search that ends at either end of its 16 codes stops with 0x47, and
a tracked trim that reaches ±31 with 0x73. Both rx_dqs searches keep whichever of their last
two trial codes read the smaller difference of the phase imbalances. The first relock walks 4
codes a window until pd toggles and then back one code a window, because the first rx_dqs
trim can move the lock by 20 codes; the second walks one code a window.

A window in which every bit with transitions counts all late, or all early, ties the two
phases at any trim and gives the rx_dqs searches no decision. Bits alike do this at reset
codes, where dq_d comes about 20 ps after the edge samplers at tt, while bits of spread skew
and offset straddle that point. Such a window moves the strobe code 4 codes toward the data
(up when late) and is repeated at the same trial trim. A strobe code that reaches a rail this
way ends the step with 0x47, and the step limit with 0x41.

The sequence is thus: sampler and detector trims in cal, qdly lock, rx_dqs trim, qdly relock,
coarse deskew, rx_dq trims (with a second coarse pass if needed), rx_dqs trim again, qdly
relock again, two rx_dq tracking windows, fine deskew, recentring, a second fine pass and the
check. The recentre shift moves every code by the same count, but the delay line's steps differ
from code to code (the codes at multiples of 8 step by a tenth to a half of the others, and at
ss_hot the rising and falling delays part by up to 6 ps across them), so the shift undoes part
of the deskew, and the second fine pass mends it. It runs also when no shift is needed. STATUS[19] gives the pass of a
repeated step at an error: 0 for the first rx_dqs search, relock, coarse pass, rx_dq search and
fine pass, 1 for their second passes, the tracking windows and the TRACK window.

The PRBS7 checkers load SEED_BIT at the first burst whose gate opens after START, RESUME,
TRACK or READ and carry their state through every burst after it, so SEED_BIT must hold the
DRAM's state for that burst.

## Idle, resume and tracking

After every command the receivers sleep (rx_en low), unless CTRL[4] LIVE is set, which keeps
them awake with reads running and the self-synchronising check counting. Codes and trims stay
in the sequencer's registers while the receivers sleep. RESUME raises rx_en and starts reads a
read latency before the wake wait ends, so that the first gate opens 2 cycles after it. That
burst is checked against SEED_BIT, and the reads stop and the receivers sleep once its last
word is in. The wake wait is WAKE_CYCLES = 19 cycles (30.4 ns), so the resume read's gate
opens 33.6 ns after rx_en. A receiver whose bias needs up to 33.6 ns is
awake for it. With the model's receiver wake time set to 33 ns the tt draw 3 resumes clean,
and with 34 ns its resume read comes back empty (commit f781b81 with that one constant
changed).

TRACK (CTRL[5]) wakes the receivers for one window of fine deskew at the kept codes: every bit
outside the dead band moves one code toward the byte and the strobe one code against c, then
they sleep again. A READ while the receivers sleep reads nothing, so a read at the kept codes
is a RESUME. The logic bench's dead-band cases use TRACK to show single decisions on the
model.

Every write to CTRL sets LIVE to its bit 4. The live check starts from zero whenever LIVE is
set and the sequencer is idle without one running, which covers both a write of LIVE alone and
a command that ends with LIVE set. It counts every word, since live reads run on past the 256
burst numbers, and it stops as LIVE clears. The seeded check of START and RESUME ends the
command whatever LIVE is, so START or RESUME written together with LIVE ends done (or 0xA6)
and live reads follow.

Steps, error codes, warnings and time-outs are tabled in lawdq_pkg.sv and sw/lawdq_regs.h.

## Benches

| command | what it runs |
|---|---|
| `make -C rtl lint` | Verilator lint of the byte, -Wall |
| `make -C rtl reset` | reset test in Icarus, prints `reset_x` |
| `make -C rtl units` | edge counter, PRBS7 checker, retimer bursts and gate control |
| `make -C rtl train` | training against a coarse behavioural byte, a stuck bit, a bit out of range, START and RESUME with LIVE, and a long run of live reads |
| `make -C rtl replay-cases` | replay bench on the cases in tests/cases |
| `make -C rtl replay WORDS=file SEED=7f REPLAY_ARGS='+seed1=35 +bl1=16'` | replay of one lane file |
| `make -C rtl synth` | Yosys synthesis and cell count |

Everything is built in build/rtl unless BUILD is given. The replay bench reads one bit's demux
words (the format is at the top of tb/lawdq_replay_tb.sv) and prints `words`, `bits` and
`errors`. tests/cases holds a clean 128 + 16 bit case and three that must count errors: the
odd phase one strobe cycle late, every phase one strobe cycle late, and the first burst's last
word in place of the second burst.

## Results

These figures come from `make -C rtl all synth` on commit 60f635e with Icarus 13, Verilator
5.046 and Yosys 0.69, which took about 120 CPU seconds, nearly all of it in synthesis. The
training figures are from the coarse byte of tb/lawdq_train_tb.sv (1.2 ps delay steps, ±8 ps
uniform crossing spread, 1 ps rms jitter, BL128 reads, window of one burst), which checks the
sequencer and is not the project's model.

| check | result |
|---|---|
| Verilator lint, -Wall | no warnings |
| reset test | reset_x = 0 |
| unit checks | 21 cases, failures = 0 |
| training, skews −12 to +15 ps | done in 1537 cycles (2.46 µs), residual skew 2.2 ps, 64 clean words, receivers asleep after |
| resume with kept codes | done in 35 cycles, one clean BL128 burst, receivers asleep after |
| START with LIVE, then live reads | done in 1609 cycles, then 132 live words clean in the second 300 cycles, count stopped and receivers asleep once LIVE is cleared |
| RESUME with LIVE, then live reads | done in 36 cycles, then the same with 133 live words |
| 3000 cycles of live reads | 166 BL128 bursts, 1319 words counted, 0 errors |
| stuck bit 5 | error 0x64 (coarse deskew, no transitions), bit 5, after 548 cycles |
| bit 2 at −60 ps | error 0x63 (coarse deskew, rail), bit 2, after 872 cycles |
| replay, clean case | 9 words, 144 bits, 0 errors |
| replay, odd phase late, every phase late, stale word | 32, 73 and 10 errors |
| Yosys synth of lawdq_top, Booth multipliers | 130,457 generic cells, of which 6,089 flip-flops |

The three LIVE rows come from `make rtl` on commit 4d897e8 (synthesis was not run), where every
other row but synthesis read the same. On the logic before it, START and RESUME with LIVE ended
in 0xA1 after 6827 and 5380 cycles with no live count after, and the long run counted 1023
words.

On commit b857a35 the same unit and training benches gave the same results under Verilator
(--binary --timing). That run was not repeated on 60f635e.

On the model, the training program (model/Makefile, `lawdq_train PARAMETERS DRAW`) built from
commit e70e649 trained all 16 draws of five block-run parameter files clean, with the range
case (draw 0, `--late-bit 0`) trained at each. Training time and residual skew are the worst of
the 16 draws, and resume_ns runs from RESUME with the receivers asleep to the write edge of the
check read's first word.

| corner | training time | residual skew | failed draws | range case | resume_ns |
|---|---|---|---|---|---|
| tt | 2.69 µs | 2.61 ps | 0 | trained, 1.47 ps | 40.07 |
| ss_hot | 2.57 µs | 3.71 ps | 0 | trained, 2.18 ps | 40.15 |
| ss_cold | 2.52 µs | 3.10 ps | 0 | trained, 2.09 ps | 40.11 |
| ff_hot | 2.69 µs | 2.01 ps | 0 | trained, 1.54 ps | 40.03 |
| ff_cold | 2.63 µs | 2.63 ps | 0 | trained, 1.04 ps | 40.01 |

The decisions land with one cycle to spare: with a gap of 5 the tt draw 0 still takes one read
period a window (2.30 µs), with a gap of 4 two (3.83 µs). BL16 reads in windows of 8 bursts
(`--bl 16`, tt draw 0) take 11.0 µs at the reset gap, because every read then leaves the
6-cycle gap that only the last read of a window needs, and 8.76 µs with `--gap 2`.
