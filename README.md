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

The figures below come from one run of `.ci/run` on a clean clone of commit 398933e with an
empty HOME, on this machine's 8 cores. It took 39 minutes (33 of them in `signoff run`) and
ended SIGNOFF OPEN with exit code 0: 16 of the 22 locked rows were met, and the six that were
not (model agreement, and the five rows of the logic's flow, which is not built) stand on the
pending list. Lane figures are from the transistor schematic, with the codes and trims that the
logic trained on the real-number model at the same corner, for the bit with the largest skew of
the draw with the largest residual skew, and that draw's mismatch on the bit and strobe slice;
144 bits (a 128-bit and a 16-bit PRBS7 burst with a tri-stated gap) were compared at each
corner through the retimer and PRBS7 checker RTL. A short run proves no low error rate.

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| lane bit errors (schematic) | 0 | 0 of 144 | 0 of 144 | 0 of 144 | 0 of 144 | 0 of 144 |
| eye width at the sampler input, ps (schematic) | ≥ 45 at ss | 62.2 | 56.9 | 50.5 | 80.8 | 82.4 |
| eye width, same patterns, ps (model) |  | 81.8 | 87.0 | 81.4 | 85.1 | 86.6 |
| model against schematic, eye, % | ≤ 20 | 31.6 | 52.9 | 61.1 | 5.4 | 5.1 |
| receiver energy, pJ/bit (schematic) | ≤ 0.6 at tt | 0.092 | 0.070 | 0.070 | 0.124 | 0.122 |
| early / late edge samples at the trained codes (schematic) |  | 24 / 48 | 32 / 40 | 29 / 43 | 41 / 31 | 31 / 41 |
| lane draw, bit, skew in ps |  | 0, 5, +11.6 | 3, 5, +14.8 | 0, 5, +11.6 | 15, 4, +12.8 | 15, 4, +12.8 |
| bit / strobe / qdly code, rx / dqs trim |  | 24 / 43 / 33, −4 / −5 | 24 / 44 / 5, +5 / −6 | 26 / 42 / 20, −5 / −6 | 21 / 46 / 39, −6 / +7 | 21 / 44 / 52, −8 / +9 |
| residual skew after training, ps (model, worst of 16 draws) | ≤ 4 | 2.18 | 2.99 | 2.70 | 2.11 | 2.29 |
| training time, µs (model, worst of 16 draws) | ≤ 5 (stretch 2) | 3.88 | 3.72 | 3.72 | 4.19 | 3.90 |
| resume with the kept codes, ns (model) | stretch 50 | 40.0 | 40.1 | 40.0 | 40.0 | 40.0 |
| delay-line range, ps (schematic) | ≥ 40 | 90.9 | 127.5 | 112.2 | 75.9 | 66.3 |
| delay-line largest step, ps (schematic) | ≤ 3 | 1.71 | 2.52 | 2.13 | 1.39 | 1.20 |
| delay-line non-monotonic steps (schematic) | 0 | 0 | 0 | 0 | 0 | 0 |
| quadrature delay at the lock code, ps (schematic) | 40 to 60 | 50.9 | 51.2 | 51.0 | 50.5 | 50.3 |
| sampler resolve, 30 mV, later of both outputs, ps (schematic) | ≤ 45 at ss |  | 39.3 | 38.4 |  |  |
| channel loss at 5 GHz, dB (channel model) | 5.0 to 5.5 | 5.29 | 5.29 | 5.29 | 5.29 | 5.29 |
| lane bench CPU, s |  | 1612 | 1539 | 1600 | 1626 | 1798 |

The logic bench (17 cases closed around the model) and the Icarus reset test ran once in the
same run: 0 failures and no output left unknown after reset. The channel's pulse error was
1.00 % at tt. The train bench costs 825 to 959 CPU seconds a corner, most of it in its block
runs, and the lane bench 26 to 30 CPU minutes, of which the transistor lane itself takes 11 to 16
and the rest repeats the block runs and the training.

The model's eye is 20 to 30 ps wider than the transistors' at tt and the slow corners, and the
edge samplers at the trained codes lean late (imbalance −0.11 to −0.33 where the training's dead
band is ±0.06), so the model places the codes a few picoseconds off what the transistors want.
Its receiver carries only a first-order time constant taken from rx_dq's output edge, which
leaves out most of the intersymbol interference of the receiver, the gate dummy, the delay
line and the DQ buffer. This row stands on the pending list. The transistor eye at ss_cold
(50.5 ps) is narrower than the first lane's 69.3 ps, which compared dq_d with a static vmid
with every trim at zero and no mismatch; the cause of the difference has not been traced.

## Using it

Two commands do all the set-up on a fresh clone:

| command | what it does |
|---|---|
| `make lane` | regenerates and checks the channel, runs the block benches at tt, then the lane bench at tt: block runs, training of 16 mismatch draws on the model, and the transistor lane on the worst draw's codes and trims, which prints bits, errors, eye, the model's eye, energy and the edge samplers' counts |
| `make test` | builds everything from source (the logic's checks in Icarus and Verilator, the Verilator model), runs the Python tests, then `signoff run signoff/lawdq.toml` whole, and prints signoff/pending |

Other targets: `make train` prints the per-bit table of the training at tt, `make logic` runs
the logic bench, `make extra` the rx and edge benches at the five corners, `make capture` the
capture bench at the five corners, `make crossed` every block bench at the four crossed
corners, and `make plots` redraws the PNGs in doc/ from the last lane run. `.ci/run` installs
what the build uses (a Python virtual environment in build/venv with numpy, scipy, scikit-rf,
matplotlib and pytest from PyPI, and Debian's python3-venv if it is missing), checks that the
tools below are on the path, and calls `make test`.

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
logic's stock OpenROAD flow, the four planted faults, the doubled-wire-load study, and the
mismatch of the quadrature delay copies and the strobe clock rails. Those, and every figure
not met, stand on signoff/pending with their reasons.
