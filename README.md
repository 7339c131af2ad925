# lawdq

lawdq is the DQ read path of an LPDDR5X-style memory-controller PHY at 10 Gb/s per pin, on the
ASAP7 predictive FinFET kit (0.7 V ±5 %, −40 to 105 °C). One DQ bit and its strobe are built as
hand-written SPICE: a PMOS-input receiver referred to VREF, a differential strobe receiver,
strobe gating, a 50 ps quadrature delay, a per-bit delay line, StrongARM data and edge samplers
on both strobe edges and a 1:4 demux behind each sampler. Each bit's delay code is trained from
the zero-crossing count imbalance of its edge samplers, the technique of Wang and Wu, "A
Background Timing-Skew Calibration Technique for Time-Interleaved Analog-to-Digital
Converters" (IEEE TCAS-II, 2006), applied to strobe-to-data skew.

```
bench DRAM driver x3 (40 ohm, 30 ps edges, 200 fF)         RDQS_t/c driver
   | coupled 3-line channel, 5.3 dB at 5 GHz                  | 2 uncoupled lines
   v pad 200 fF || 60 ohm ODT                                 v pads
 rx_dq -> dummy gate -> dly (bit code) -> buffer copy -> dq_d -+-> sa @clk_q  -> demux4 -> d_even
                                                               +-> sa @clk_qb -> demux4 -> d_odd
                                                               +-> sa @clk_e  -> demux4 -> e_rise
                                                               +-> sa @clk_eb -> demux4 -> e_fall
 rx_dqs -> dqs_gate -> dly replica (strobe code) -> byte clock buffer -> clk_e, clk_eb -> qdly -> clk_q, clk_qb
                                                                      -> div4 -> clk_d2, clk_d4
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 39f1cbe, the tree
with the circuit repairs (strobe gate counter, receivers trimmed at their reference, the byte's
clock load and the qdly master in every bench, doubled wire loads in the delay line and the
samplers), with an empty HOME, on this machine's 8 cores. It ended SIGNOFF FAIL: residual_skew
read 4.025 ps at ss_hot against 4 ps, a row that was not on the pending list then and stands
there now. Of the 22 locked rows, 15 were met; the others are residual_skew and eye_model_match
(both missed at ss_hot only) and the five rows of the logic's flow, which is not built. The run
took 252.3 CPU minutes and 38.0 minutes on 8 cores, over the budget of 180 CPU minutes and 30
minutes, which stands on the pending list too. Lane figures are from the transistor schematic,
with the codes and trims that the logic trained on the real-number model at the same corner, for
the bit whose skew is largest in magnitude in the draw with the largest residual skew, and that
draw's mismatch on the bit and on the strobe slice; 144 bits (a 128-bit and a 16-bit PRBS7
burst with a tri-stated gap) were compared at each corner through the retimer and PRBS7 checker
RTL. A short run proves no low error rate.

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| lane bit errors (schematic) | 0 | 0 of 144 | 0 of 144 | 0 of 144 | 0 of 144 | 0 of 144 |
| eye width at the sampler input, ps (schematic) | ≥ 45 at ss | 73.6 | 61.0 | 72.6 | 76.0 | 73.8 |
| eye width, same patterns, ps (model) |  | 80.2 | 73.2 | 82.4 | 80.5 | 81.0 |
| model against schematic, eye, % | ≤ 20 | 9.0 | 20.02 | 13.5 | 5.9 | 9.6 |
| receiver energy, pJ/bit (schematic) | ≤ 0.6 at tt | 0.126 | 0.095 | 0.096 | 0.167 | 0.169 |
| early / late edge samples at the trained codes (schematic) |  | 47 / 25 | 30 / 42 | 71 / 1 | 44 / 28 | 68 / 4 |
| clk_q − clk_e at the trained code, lane / model, ps |  | 51.35 / 50.94 | 50.48 / 50.99 | 47.89 / 47.70 | 52.01 / 50.62 | 49.78 / 49.48 |
| gate close after the last strobe edge, ps (schematic, both bursts, closed itself) |  | 54.1, 54.2 | 82.6, 83.0 | 74.6, 75.2 | 42.6, 42.6 | 38.6, 38.1 |
| lane draw, bit, skew in ps |  | 10, 3, +14.9 | 7, 2, −15.0 | 5, 4, +8.8 | 9, 1, −15.0 | 1, 4, −12.2 |
| bit / strobe / qdly code, rx / dqs trim |  | 23 / 42 / 27, +2 / +2 | 38 / 40 / 10, +4 / +6 | 28 / 36 / 16, +5 / +24 | 44 / 43 / 36, −8 / −6 | 43 / 42 / 43, +4 / +24 |
| residual skew after training, ps (model, worst of 16 draws) | ≤ 4 | 2.43 | 4.03 | 3.51 | 2.98 | 2.76 |
| training time, µs (model, worst of 16 draws) | ≤ 5 (stretch 2) | 2.43 | 2.34 | 2.26 | 2.60 | 2.80 |
| resume from idle with the kept codes, ns (model) | stretch 50 | 40.1 | 40.2 | 40.1 | 40.1 | 40.0 |
| railed trims over 16 draws (model) |  | 0 of 672 | 0 of 672 | 0 of 672 | 0 of 672 | 0 of 672 |
| delay-line range, ps (schematic) | ≥ 40 | 103.6 | 149.2 | 131.5 | 84.2 | 73.7 |
| delay-line largest step, ps (schematic) | ≤ 3 | 1.94 | 2.65 | 2.37 | 1.88 | 1.66 |
| delay-line non-monotonic steps (schematic) | 0 | 0 | 0 | 0 | 0 | 0 |
| quadrature delay at the lock code, ps; lock code (schematic) | 40 to 60 | 50.6; 29 | 50.9; 10 | 51.4; 21 | 50.2; 35 | 50.6; 48 |
| sampler resolve, 30 mV, later of both outputs, ps (schematic) | ≤ 45 at ss |  | 41.7 | 41.5 |  |  |
| channel pulse error, % (channel model) | ≤ 5 | 0.98 | 0.96 | 0.96 | 1.03 | 1.05 |
| channel loss at 5 GHz, dB (channel model) | 5.0 to 5.5 | 5.30 | 5.30 | 5.30 | 5.30 | 5.30 |
| lane bench CPU, s |  | 1750 | 1668 | 1709 | 1798 | 1929 |
| train bench CPU, s |  | 917 | 914 | 928 | 1108 | 1153 |

The logic bench (26 cases closed around the model, on a parameter file that the block runs
wrote at tt) and the Icarus reset test ran once in the same run: 0 failures and no output left
unknown after reset. The range case placed its bit 23.000 ps after the byte's mean at every
corner and trained. The gate closed itself in every burst at every corner, 17.0 to 61.9 ps
before the tri-state reached it.

The model agrees with the transistors within 20 % at four corners and misses by 0.02 points at
ss_hot, where it stood at 32.2 % before the circuit repairs. The edge samplers at the trained
codes sit outside the training's dead band of ±1/16 at every corner, worst at the cold corners,
so the model still places the bit codes a few picoseconds off what the transistors want there.

## Using it

Two commands do all the set-up on a fresh clone:

| command | what it does |
|---|---|
| `make lane` | regenerates and checks the channel, runs the four block benches at tt side by side, then the lane bench at tt, printing each stage's start and end with its CPU time: block runs, training of 16 mismatch draws on the model, and the transistor lane on the worst draw's codes and trims, which prints bits, errors, eye, the model's eye, energy and the edge samplers' counts |
| `make test` | builds everything from source (the logic's checks in Icarus and Verilator, the Verilator model), runs the Python tests, then `signoff run signoff/lawdq.toml` whole, and prints signoff/pending |

On a fresh clone of commit a84e04e with a new HOME folder, `make lane` took 11.2 minutes on this
machine's 8 cores (17.5 CPU minutes) and exited 0; `make train` took 4.1 minutes (9.1 CPU minutes)
and exited 0.

Other targets: `make train` prints the per-bit table of the training at tt, `make regs` checks that sw/lawdq_regs.h is what sw/gen_regs.py writes from the logic's package, `make logic` runs
the logic bench, `make extra` the rx and edge benches at the five corners, `make capture` the
capture bench at the five corners, `make crossed` every block bench at the four crossed
corners, `make lane-rx3sigma` the lane with a 3 sigma receiver draw on its bit (ss_hot unless
CORNER is given), and `make plots` redraws the PNGs in doc/ from the last lane run. `.ci/run` installs
what the build uses (a Python virtual environment in build/venv with numpy, scipy, scikit-rf,
matplotlib and pytest from PyPI, and Debian's python3-venv if it is missing), checks that the
tools below are on the path, calls `make test`, and prints its own CPU time (user and system) and wall time at the end.

The project needs the sign-off command `signoff`, installed on the machine. It judges every
locked limit of the specification at the five corners and prints a verdict as its last line.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the
pending list, signoff/pending, which also names every row, cell and fault not built yet.
It also needs ngspice 45 with the kit's BSIM-CMG OSDI model, the ASAP7 kit in $PDK_ROOT,
Icarus Verilog, Verilator and a C and C++ compiler.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file (the leaf cells), and the level cells lawdq_bit, lawdq_strobe and lawdq_bitload that the lane includes |
| channel/ | the channel generator, its target model and the generated netlist |
| benches/ | plain ngspice decks: channel, dly, qdly, sampler, edge, rx, capture; the configurations of the benches outside sign-off |
| rtl/ | the logic in SystemVerilog and its Icarus benches |
| model/ | the real-number model of the byte's analog side, the Verilator harness and the budget |
| sw/ | the C training code and the logic bench |
| lawdq/ | the train, lane and logic command benches, the block runs that feed the model, the mismatch draws, the measurements, PRBS and plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest known-answer tests, and tests/cases with the inputs we wrote |
| doc/ | datasheet, design review, design failures and plots |

## Status

Every data-path block is on transistors, and the SystemVerilog logic trains the byte on the
real-number model: at each corner the train and lane benches run the blocks, write the model's
parameters, and train 16 fixed-seed mismatch draws through the C training code and the
Verilator harness. The lane then runs on transistors with the worst draw's codes and trims and
that draw's mismatch on its bit and strobe slice, and its bits are compared through the
retimer and PRBS7 checker RTL at the alignment that the design fixes. Not built yet: the
circuit repairs of the trained lane's review (the strobe gate's count of a narrow first
preamble pulse, the receivers' trims at their reference, the benches' clock loads and the
doubled wire loads), the logic's stock OpenROAD flow and the four planted faults. Those, and
every figure not met, stand on signoff/pending with their reasons.
