# lawdq datasheet

lawdq receives one byte of an LPDDR5X-style read at 10 Gb/s per pin. The strobe RDQS arrives
edge-aligned with the data at half rate (5 GHz), and both of its edges are used. Inside the
PHY the strobe is gated, delayed by a replica of the data path and buffered to the byte as
clk_e and clk_eb, which sit on the data transitions, and a locked quadrature delay gives clk_q
and clk_qb 50 ps later, at the eye centre. Each DQ bit has its own delay line, so that its
transitions can be moved onto clk_e. The edge samplers on clk_e and clk_eb tell whether a
transition came early or late, and the imbalance of those counts steps the bit's code.

Every figure here names the run that made it and says whether it comes from the schematic
(transistors) or a model. No layout exists yet, so nothing is extracted.

## Blocks

| cell | ports | function |
|---|---|---|
| lawdq_rx_dq | pad vref en t0…t5 out vdd vss | PMOS-input pair against VREF, gain stage, CMOS output; 6-bit sign-magnitude offset trim (t5=0 raises the threshold) |
| lawdq_rx_dqs | padp padn en t0…t5 out outb vdd vss | the same receiver, differential, with complementary outputs |
| lawdq_dqs_gate | in inb gate bl0…bl3 out outb vdd vss | opens on gate while the strobe is low, counts the burst in the strobe domain and closes itself after the last postamble falling edge; bl = BL/8 − 1, and bl = 0 never closes |
| lawdq_gate_dummy | in out vdd vss | the open gate's pass path (nand with the enable high, inverter, tap on in), placed in each DQ path so that the data sees the strobe's gate delay |
| lawdq_dly | in c0…c5 out vdd vss | 64 codes: seven inverter pairs tapped by c3…c5, three switched gate loads on c0…c2 |
| lawdq_qdly | in inb c0…c5 out outb vdd vss | two rails of four slvt inverters with switched gate loads, about 34 to 72 ps at tt |
| lawdq_sa | inp inn clk cal t0…t4 outp outn vdd vss | StrongARM and NAND SR latch; cal=1 ties the pair's input to inn; 5-bit trim by binary fingers |
| lawdq_vmid | out vdd vss | shorted inverter at the byte buffer's trip point, 200 fF decoupling |
| lawdq_demux4 | d clk clk_d2 clk_d4 q0…q3 vdd vss | 1:4, captures the SR latch half a strobe period after its clock; a word is read on the falling edge of clk_d4 |
| lawdq_div4 | clk rst clk_d2 clk_d4 vdd vss | ÷2 and ÷4 of clk_e, held low while rst (not gate_en) is high |
| lawdq_clkbuf | in out vdd vss | byte clock buffer, 6 and 20 fins |

The level cells lawdq_bit and lawdq_strobe connect the leaves as in the block diagram of the
README. lawdq_bitload stands for one more bit of the byte on the clocks and on vmid: MOS gate
loads sized from the sampler's and the demux's clock pins, so that the lane carries a whole
byte's fan-out without simulating seven more bits.

## Results of the lane

The lane carries a 128-bit and a 16-bit PRBS7 burst, with a tri-stated gap between them,
through the bench DRAM driver, the coupled channel and the pads into the bit with the largest
skew (+15 ps); both neighbours carry their own PRBS (orders 9 and 11). The strobe path drives
seven dummy bits' loads as well as the lane bit. The codes come from the behavioural first
training at the same corner, and the bits are read from the demux outputs on the falling
edge of clk_d4. Run: `.ci/run` on a clean clone of commit df410a8 (schematic).

| corner | errors / bits | eye at dq_d, ps | energy, pJ/bit | bit / strobe / qdly code | early / late | steady-data edge misses | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 0 / 144 | 75.5 | 0.065 | 22 / 38 / 29 | 51 / 17 | 0 | 1073 |
| ss_hot | 0 / 144 | 52.4 | 0.053 | 25 / 38 / 6 | 42 / 26 | 0 | 1139 |
| ss_cold | 0 / 144 | 69.3 | 0.050 | 23 / 37 / 17 | 48 / 20 | 5 | 975 |
| ff_hot | 0 / 144 | 69.0 | 0.089 | 19 / 39 / 41 | 49 / 19 | 0 | 1172 |
| ff_cold | 0 / 144 | 68.5 | 0.081 | 17 / 39 / 55 | 48 / 20 | 8 | 1182 |

CPU s is the whole lane bench at that corner: its block runs, the 16-bit run at equal codes
and the lane. Steady-data edge misses counts the edge samples that disagree with the data
where it holds still, which should be none; the misses at the cold corners are on the
pending list.

The edge samplers count more early than late at the trained code (+0.24 to +0.50 imbalance),
although the mean data crossing sits within 1.3 ps of clk_e. The StrongARM decides a few
picoseconds after its clock crosses mid-rail, so its effective sampling instant is later than
clk_e. The behavioural model does not yet carry that aperture, which is one reason the
real-number model must take the sampler's aperture from the block runs.

![eye](lane_eye_tt.png)

![training](training_trace_tt.png)

The eye plot folds dq_d of both bursts of the tt lane about the nearest clk_e edge; the
training trace shows the codes of the behavioural byte at tt, step by step. Both were drawn by
`lawdq.plots` (the script behind `make plots`) from the tt lane of the CI run above.

## Block figures

Schematic, from `signoff sim` of each bench at each corner while designing, with the same
circuits as commit 257f642 (the sign-off rows of dly, qdly and sampler are repeated in the
README from the CI run).

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| dly mean step, ps | 1.44 | 2.02 | 1.78 | 1.20 | 1.05 |
| qdly lock code | 29 | 6 | 17 | 41 | 55 |
| clkbuf delay into 15 fF, rise/fall, ps | 22.2 / 21.9 | 31.7 / 31.0 | | 18.3 / 18.2 | |
| sampler resolve, 30 mV, ps | 31.7 | 40.9 | 41.6 | 25.6 | 23.8 |
| sampler trim at −15 / +15, mV | −27.2 / +60.1 | −29.3 / +57.4 | −24.6 / +56.3 | −29.0 / +63.6 | −24.6 / +60.4 |
| rx_dq delay rise / fall, ps | 33.8 / 33.8 | 41.9 / 45.3 | 41.9 / 39.1 | 27.9 / 29.8 | 26.9 / 25.9 |
| rx_dqs delay, ps | 30.7 | 39.7 | 36.8 | 26.1 | 23.9 |
| rx_dq trim step, mV | 3.95 | 5.42 | 3.03 | 5.37 | 3.10 |
| rx_dq trim range, +/−, mV | 112 / 133 | 142 / 194 | 90.4 / 97.2 | 141 / 192 | 92.3 / 99.9 |
| rx_dq power, µW | 283 | 217 | 201 | 418 | 381 |
| edge bench, early − late for data 10 ps early / late | +14 / −14 | +14 / −14 | +14 / 0 | | |

The edge bench (review finding R7) gives early minus late of opposite signs for data 10 ps
early and 10 ps late at tt and ss_hot. At ss_cold the late case reads 0, which is not
understood yet and stands on the pending list. The receiver's trim step misses the planned
3.2 mV at tt and the hot corners, and the sampler's trim is one-sided; neither is a locked
limit, and both are written up in the design failures.

## Energy

Energy is the supply charge of the bit slice, plus an eighth of the strobe slice's and of the
shared vmid reference's, integrated over the data of both bursts and divided by the 144 bits.
The termination is on the bench's own supply. At tt (CI run of commit df410a8, schematic) it is 0.065 pJ/bit against the 0.6 pJ/bit
limit and the plan's 0.45 pJ/bit budget: the receiver draws 283 µW (rx bench, block figures above) (0.028 pJ/bit) and the four
samplers about 88 µW together, much less than the budget assumed.

## What is not built yet

The SystemVerilog logic, the real-number model, the C training code, the logic's stock
OpenROAD flow and the four planted faults are not built. The lane's codes therefore come from
a behavioural Python model of the byte, trained by the count-imbalance rule with this corner's
delay-line table, channel pulses and measured path offset. The receiver and sampler trims are
at their zero code, and no mismatch is drawn, so the lane shows no offset. The study of
doubled wire loads on the delay line and samplers has not been run. Each of these stands on
signoff/pending.
