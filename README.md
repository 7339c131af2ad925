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

The figures below come from one run of `.ci/run` on a clean clone of commit 532194b, with an
empty HOME, on this machine's 8 cores, which it had to itself. It ended SIGNOFF FAIL, because
two rows of the pending list (prbs_errors and prbs_bits, for the ff_cold lane that had stopped
in the run before) had nothing failing under them, and they are gone from the list now. Every
locked row was met at every corner except eye_model_match at ff_hot (22.8 %, pending), the
stretch row of 2 µs training (2.69 to 2.95 µs) and the five rows of the logic's flow, which is
not built. The run took 124.1 CPU minutes (user) and 18.6 minutes, within the budget of 180 CPU
minutes and 30 minutes. A second clean-clone run, of commit 32bcd24 with those rows removed,
ended SIGNOFF OPEN (exit 0) with the same figures, in 123.5 CPU minutes and 18.4 minutes, and so
did a third, of commit 682f0dd (a change to the logic bench's file handling), in 132.3 CPU
minutes and 19.6 minutes.

Lane figures are from the transistor schematic, with the codes and trims that the logic trained
on the real-number model at the same corner, for the bit whose skew is largest in magnitude in
the draw with the largest residual skew, and that draw's mismatch on the bit and on the strobe
slice; 144 bits (a 128-bit and a 16-bit PRBS7 burst with a tri-stated gap) were compared at each
corner through the retimer and PRBS7 checker RTL. A short run proves no low error rate.

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| lane bit errors (schematic) | 0 | 0 of 144 | 0 of 144 | 0 of 144 | 0 of 144 | 0 of 144 |
| eye width at the sampler input, ps (schematic) | ≥ 45 at ss | 78.6 | 63.0 | 76.6 | 67.0 | 79.7 |
| eye width, same patterns, ps (model) |  | 76.7 | 73.8 | 77.8 | 82.2 | 85.0 |
| model against schematic, eye, % | ≤ 20 | 2.4 | 17.0 | 1.6 | 22.8 | 6.7 |
| receiver energy, pJ/bit (schematic) | ≤ 0.6 at tt | 0.127 | 0.096 | 0.100 | 0.172 | 0.173 |
| early / late edge samples at the trained codes (schematic) |  | 57 / 15 | 38 / 34 | 48 / 24 | 39 / 33 | 61 / 11 |
| clk_q − clk_e at the trained code, lane / model, ps |  | 48.28 / 48.65 | 51.18 / 50.59 | 50.21 / 49.31 | 50.27 / 49.82 | 48.58 / 48.41 |
| gate close after the last strobe edge, ps (schematic, both bursts, closed itself) |  | 54.4, 54.2 | 81.2, 81.5 | 72.0, 72.0 | 42.9, 42.8 | 37.4, 37.4 |
| lane draw, bit, skew in ps |  | 6, 1, +14.4 | 3, 5, +14.8 | 13, 3, −15.0 | 8, 5, −13.4 | 6, 1, +14.4 |
| bit / strobe / qdly code, rx / dqs trim |  | 23 / 42 / 26, −8 / +1 | 26 / 40 / 6, −6 / −6 | 38 / 36 / 18, +11 / −4 | 41 / 43 / 32, −9 / +4 | 19 / 41 / 44, −10 / +3 |
| residual skew after training, ps (model, worst of 16 draws) | ≤ 4 | 3.05 | 3.10 | 3.39 | 2.29 | 2.34 |
| training time, µs (model, worst of 16 draws) | ≤ 5 (stretch 2) | 2.95 | 2.95 | 2.69 | 2.92 | 2.86 |
| resume from idle with the kept codes, ns (model) | stretch 50 | 40.1 | 40.2 | 40.1 | 40.1 | 40.0 |
| railed trims over 16 draws (model) |  | 0 of 672 | 0 of 672 | 0 of 672 | 0 of 672 | 0 of 672 |
| delay-line range, ps (schematic) | ≥ 40 | 107.7 | 154.6 | 136.2 | 87.8 | 76.7 |
| delay-line largest step (mean of the rising and falling delays), ps (schematic) | ≤ 3 | 1.97 | 2.60 | 2.41 | 1.92 | 1.66 |
| delay-line non-monotonic steps (mean of the rising and falling delays) (schematic) | 0 | 0 | 0 | 0 | 0 | 0 |
| quadrature delay at the lock code, ps; lock code (schematic) | 40 to 60 | 50.6; 29 | 50.9; 10 | 51.4; 21 | 50.2; 35 | 50.6; 48 |
| sampler resolve, 30 mV, later of both outputs, ps (schematic) | ≤ 45 at ss |  | 41.7 | 41.5 |  |  |
| channel pulse error, % (channel model) | ≤ 5 | 0.96 to 1.05 over the five corners | | | | |
| channel loss at 5 GHz, dB (channel model) | 5.0 to 5.5 | 5.30 | 5.30 | 5.30 | 5.30 | 5.30 |
| lane bench CPU, s |  | 915 | 861 | 903 | 930 | 1001 |
| train bench CPU, s |  | 408 | 400 | 409 | 401 | 425 |

The logic bench (28 cases closed around the model, on a parameter file that the block runs
wrote at tt) and the Icarus reset test ran once in the same run: 0 failures and no output left
unknown after reset. The range case placed its bit 23.000 ps after the byte's mean at every
corner and trained. The gate closed itself in every burst of the five lanes, 18.5 to 62.6 ps
before the tri-state reached it, and clk_q less clk_e sat within 0.9 ps of the model's.

The model agrees with the transistors within 20 % at four corners and misses at ff_hot
(22.8 %), where the lane's bit carries about 13 ps of duty distortion from its drawn receiver
that the model does not carry. The same draw read 24.1 % with the delay line before its last
repair, so the miss belongs to the draw and not to the line (design failures).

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
retimer and PRBS7 checker RTL at the alignment that the design fixes. The circuit repairs of the
trained lane's review are built: the strobe gate and the demultiplexers count a narrow first
preamble pulse, rx_dq trims at its reference, every bench carries the byte's clock load, and
the delay line and samplers carry doubled wire loads. Not built yet: the logic's stock OpenROAD
flow, the four planted faults and the wire-load study. Those, and
every figure not met, stand on signoff/pending with their reasons.
