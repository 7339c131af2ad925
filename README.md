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

The figures below come from one run of `.ci/run` on a clean clone of commit 70b14e5, with an
empty HOME, on this machine's 8 cores; two capture bench runs and one lane bench of other work
shared the machine in its first half. It ended SIGNOFF FAIL: the transistor lane at ff_cold
stopped on "timestep too small" 22.8 ns into its run, so prbs_errors, prbs_bits and
eye_model_match had no value at ff_cold; those rows stand on the pending list now. Every other
locked row was met except eye_model_match at ss_hot (21.1 %, pending) and the five rows of the
logic's flow, which is not built. The run took 221.3 CPU minutes and 42.7 minutes, over the
budget of 180 CPU minutes and 30 minutes, which stands on the pending list too. The commits after
it change documents, the pending list and one circuit: the demultiplexer's ring clock (597b3d9),
which the capture bench ran at six corners and no CI run has covered yet.

Lane figures are from the transistor schematic, with the codes and trims that the logic trained
on the real-number model at the same corner, for the bit whose skew is largest in magnitude in
the draw with the largest residual skew, and that draw's mismatch on the bit and on the strobe
slice; 144 bits (a 128-bit and a 16-bit PRBS7 burst with a tri-stated gap) were compared at each
corner through the retimer and PRBS7 checker RTL. A short run proves no low error rate.

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| lane bit errors (schematic) | 0 | 0 of 144 | 0 of 144 | 0 of 144 | 0 of 144 | stopped |
| eye width at the sampler input, ps (schematic) | ≥ 45 at ss | 75.1 | 58.9 | 75.7 | 76.8 | |
| eye width, same patterns, ps (model) |  | 80.1 | 71.3 | 80.6 | 82.7 | |
| model against schematic, eye, % | ≤ 20 | 6.6 | 21.1 | 6.4 | 7.8 | |
| receiver energy, pJ/bit (schematic) | ≤ 0.6 at tt | 0.129 | 0.097 | 0.099 | 0.171 | |
| early / late edge samples at the trained codes (schematic) |  | 36 / 36 | 50 / 22 | 47 / 25 | 53 / 19 | |
| clk_q − clk_e at the trained code, lane / model, ps |  | 50.15 / 50.25 | 46.25 / 46.49 | 49.73 / 50.32 | 47.08 / 47.12 | |
| gate close after the last strobe edge, ps (schematic, both bursts, closed itself) |  | 54.4, 54.6 | 82.5, 82.9 | 72.5, 72.7 | 42.5, 42.7 | |
| lane draw, bit, skew in ps |  | 8, 5, −13.4 | 15, 1, −13.6 | 7, 2, −15.0 | 15, 1, −13.6 | 15, 1 |
| bit / strobe / qdly code, rx / dqs trim |  | 41 / 43 / 26, −8 / +4 | 38 / 40 / 7, +10 / +10 | 39 / 39 / 20, +1 / +6 | 42 / 43 / 33, +3 / +8 | |
| residual skew after training, ps (model, worst of 16 draws) | ≤ 4 | 2.66 | 3.56 | 3.16 | 2.23 | 2.51 |
| training time, µs (model, worst of 16 draws) | ≤ 5 (stretch 2) | 2.83 | 2.69 | 2.69 | 3.01 | 2.98 |
| resume from idle with the kept codes, ns (model) | stretch 50 | 40.1 | 40.2 | 40.1 | 40.1 | 40.0 |
| railed trims over 16 draws (model) |  | 0 of 672 | 0 of 672 | 0 of 672 | 0 of 672 | 0 of 672 |
| delay-line range, ps (schematic, dly bench at commit f2ac1f6) | ≥ 40 | 107.7 | 154.6 | 136.2 | 87.8 | 76.7 |
| delay-line largest step (mean of the rising and falling delays), ps (schematic, dly bench at commit f2ac1f6) | ≤ 3 | 1.97 | 2.60 | 2.41 | 1.92 | 1.66 |
| delay-line non-monotonic steps (mean of the rising and falling delays) (schematic, dly bench at commit f2ac1f6) | 0 | 0 | 0 | 0 | 0 | 0 |
| quadrature delay at the lock code, ps; lock code (schematic) | 40 to 60 | 50.6; 29 | 50.9; 10 | 51.4; 21 | 50.2; 35 | 50.6; 48 |
| sampler resolve, 30 mV, later of both outputs, ps (schematic) | ≤ 45 at ss |  | 41.7 | 41.5 |  |  |
| channel pulse error, % (channel model) | ≤ 5 | 0.96 to 1.05 over the five corners | | | | |
| channel loss at 5 GHz, dB (channel model) | 5.0 to 5.5 | 5.30 | 5.30 | 5.30 | 5.30 | 5.30 |
| lane bench CPU, s |  | 1643 | 1552 | 1589 | 1650 | |
| train bench CPU, s |  | 796 | 746 | 765 | 700 | 775 |

The logic bench (26 cases closed around the model, on a parameter file that the block runs
wrote at tt) and the Icarus reset test ran once in the same run: 0 failures and no output left
unknown after reset. The range case placed its bit 23.000 ps after the byte's mean at every
corner and trained. The gate closed itself in every burst of the four lanes, 17.1 to 57.5 ps
before the tri-state reached it, and clk_q less clk_e sat 0.04 to 0.59 ps before the model's.

The model agrees with the transistors within 20 % at three corners and misses at ss_hot (21.1 %),
where the drawn strobe receiver leaves 5 to 9 ps of duty on transistors that the model does not
carry. At ff_cold the lane did not run to its end; its deck stopped at the same instant when
rerun with a larger Newton iteration limit, and the cause is not traced.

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
