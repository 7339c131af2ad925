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

The figures below come from one run of `.ci/run` on a clean clone of commit 01a1603 with an
empty HOME, on this machine's 8 cores. It took 18.9 minutes and ended SIGNOFF OPEN with exit
code 0: 16 of the 22 locked rows were met, and the six that were not (model agreement, missed
at ss_hot, and the five rows of the logic's flow, which is not built) stand on the pending
list. Lane figures are from the transistor schematic, with the codes and trims that the logic
trained on the real-number model at the same corner, for the bit whose skew is largest in
magnitude in the draw with the largest residual skew, and that draw's mismatch on the bit and
on the strobe slice; 144 bits (a 128-bit and a 16-bit PRBS7 burst with a tri-stated gap) were
compared at each corner through the retimer and PRBS7 checker RTL. A short run proves no low
error rate.

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| lane bit errors (schematic) | 0 | 0 of 144 | 0 of 144 | 0 of 144 | 0 of 144 | 0 of 144 |
| eye width at the sampler input, ps (schematic) | ≥ 45 at ss | 77.9 | 58.0 | 69.0 | 73.7 | 81.5 |
| eye width, same patterns, ps (model) |  | 79.6 | 76.7 | 80.4 | 84.9 | 79.1 |
| model against schematic, eye, % | ≤ 20 | 2.2 | 32.2 | 16.5 | 15.3 | 3.0 |
| receiver energy, pJ/bit (schematic) | ≤ 0.6 at tt | 0.091 | 0.070 | 0.069 | 0.126 | 0.125 |
| early / late edge samples at the trained codes (schematic) |  | 30 / 42 | 34 / 38 | 42 / 30 | 38 / 34 | 59 / 13 |
| lane draw, bit, skew in ps |  | 0, 0, −14.8 | 10, 3, +14.9 | 9, 1, −15.0 | 14, 6, +15.0 | 15, 1, −13.6 |
| bit / strobe / qdly code, rx / dqs trim |  | 42 / 46 / 28, +10 / +5 | 25 / 47 / 6, −2 / +1 | 40 / 43 / 18, +3 / −7 | 20 / 48 / 37, −14 / +7 | 44 / 46 / 53, −3 / +8 |
| residual skew after training, ps (model, worst of 16 draws) | ≤ 4 | 2.43 | 3.71 | 2.87 | 3.37 | 2.36 |
| training time, µs (model, worst of 16 draws) | ≤ 5 (stretch 2) | 2.69 | 2.63 | 2.66 | 2.60 | 2.63 |
| resume from idle with the kept codes, ns (model) | stretch 50 | 40.1 | 40.2 | 40.1 | 40.0 | 40.0 |
| receiver wake time, ns (schematic, rx block run) |  | 0.18 | 0.18 | 0.18 | 0.07 | 0.07 |
| delay-line range, ps (schematic) | ≥ 40 | 90.9 | 127.5 | 112.2 | 75.9 | 66.3 |
| delay-line largest step, ps (schematic) | ≤ 3 | 1.70 | 2.52 | 2.13 | 1.39 | 1.20 |
| delay-line non-monotonic steps (schematic) | 0 | 0 | 0 | 0 | 0 | 0 |
| quadrature delay at the lock code, ps (schematic) | 40 to 60 | 50.9 | 51.2 | 51.0 | 50.5 | 50.3 |
| sampler resolve, 30 mV, later of both outputs, ps (schematic) | ≤ 45 at ss |  | 39.3 | 38.4 |  |  |
| channel loss at 5 GHz, dB (channel model) | 5.0 to 5.5 | 5.29 | 5.29 | 5.29 | 5.29 | 5.29 |
| lane bench CPU, s |  | 881 | 867 | 915 | 921 | 1032 |
| train bench CPU, s |  | 462 | 435 | 449 | 453 | 487 |

The logic bench (26 cases closed around the model, on a parameter file that the block runs
wrote at tt) and the Icarus reset test ran once in the same run: 0 failures and no output left
unknown after reset. The channel's pulse error was 1.00 % at tt. The range case placed its bit
23.000 ps after the byte's mean at every corner and trained. Later clean-clone runs of
commits c431c5a and 867424c (documents, .ci/run's CPU line and the block runs' worker setting
changed) gave the same figures. The run of 867424c, on the tree of this README but for its
documents, took 157 CPU minutes (156.4 user, 0.9 system) and 23.0 minutes on 8 cores, against
the budget of 180 CPU minutes and 30 minutes; the datasheet gives the CPU cost stage by stage.

The model now agrees with the transistors within 20 % at four corners. At ss_hot it is still
about 19 ps optimistic, for a reason not traced in this run. The design review names two
candidates, both circuit repairs that stand on the pending list: the rx_dq trim sinks current
from one load node and so skews rising against falling delay, which the model's receiver (an
offset over a slope) cannot carry, and the benches do not yet load the clocks as the lane
does. The edge samplers at the trained codes sit inside the training's dead band of ±1/16 at ss_hot and
ff_hot and outside it at tt, ss_cold and ff_cold (imbalance −0.17 to +0.64).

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
