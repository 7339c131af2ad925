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

The figures below come from one run of `.ci/run` on a clean clone of commit df410a8 with an
empty HOME, on this machine's 8 cores. It took 20.6 minutes and ended SIGNOFF OPEN with exit
code 0: every locked row that has a bench was met, and every row that failed stands on the
pending list. An earlier run of the same circuits and benches (commit cc1fe7e) gave the same
figures in 17.8 minutes. Lane figures are from the transistor schematic, with the codes of the
behavioural first training at the same corner; 144 bits (a 128-bit and a 16-bit PRBS7 burst
with a tri-stated gap) were compared at each corner. A short run proves no low error rate.

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| lane bit errors (schematic) | 0 | 0 of 144 | 0 of 144 | 0 of 144 | 0 of 144 | 0 of 144 |
| eye width at dq_d, ps (schematic) | ≥ 45 at ss | 75.5 | 52.4 | 69.3 | 69.0 | 68.5 |
| receiver energy, pJ/bit (schematic) | ≤ 0.6 at tt | 0.065 | 0.053 | 0.050 | 0.089 | 0.081 |
| DQ-to-clk_e offset in the lane, ps (schematic) |  | 0.8 | 1.0 | −0.4 | −0.3 | −1.3 |
| clk_e lag behind dq_d at equal codes, ps (schematic) |  | −7.0 | −9.1 | −7.7 | −7.1 | −5.8 |
| early / late edge samples at the trained code (schematic) |  | 51 / 17 | 42 / 26 | 48 / 20 | 49 / 19 | 48 / 20 |
| edge samples that disagree with steady data (schematic) |  | 0 | 0 | 5 | 0 | 8 |
| bit / strobe / qdly code |  | 22 / 38 / 29 | 25 / 38 / 6 | 23 / 37 / 17 | 19 / 39 / 41 | 17 / 39 / 55 |
| lane bench CPU, s |  | 1073 | 1139 | 975 | 1172 | 1182 |
| delay-line range, ps (schematic) | ≥ 40 | 90.9 | 127.5 | 112.2 | 75.9 | 66.3 |
| delay-line largest step, ps (schematic) | ≤ 3 | 1.71 | 2.52 | 2.13 | 1.39 | 1.20 |
| delay-line non-monotonic steps (schematic) | 0 | 0 | 0 | 0 | 0 | 0 |
| quadrature delay at the lock code, ps (schematic) | 40 to 60 | 50.9 | 52.0 | 51.8 | 51.0 | 50.8 |
| sampler resolve time, 30 mV, ps (schematic) | ≤ 45 at ss |  | 40.8 | 41.6 |  |  |
| channel loss at 5 GHz, dB (channel model, receivers at the pads) | 5.0 to 5.5 | 5.29 | 5.29 | 5.29 | 5.29 | 5.29 |
| channel pulse error, % (channel model) | ≤ 5 | 1.00 | 1.01 | 1.01 | 1.00 | 1.00 |
| residual skew after the first training, ps (behavioural model) |  | 1.6 | 1.4 | 1.5 | 0.6 | 0.9 |

The lane bench costs 16 to 20 CPU minutes a corner, of which about 1.5 minutes are its block
runs, 2.5 minutes the 16-bit run at equal codes and the rest the lane itself; that is about
seven CPU seconds a bit, against the one second the plan assumed. The edge samplers count more
early than late at the trained code, because the codes come from the behavioural model, which
does not yet carry the StrongARM's aperture. At ss_cold and ff_cold 5 and 8 edge samples
disagree with the data where it holds still; that is on the pending list.

The rows of the model (residual skew, training time, model agreement) and of the logic and
its flow have no bench yet and stand on the pending list.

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

This is the first lane. Every data-path block is on transistors, and the lane carries PRBS7
through the pads and the channel at all five corners. The delay codes come from a first
training by count imbalance on a behavioural Python model of the byte, fed by this corner's
block simulations, not yet from the SystemVerilog logic: that, the real-number model, the C
training code, the logic's flow and the four planted faults are on the pending list. The
receiver and sampler trims are at their zero code in the lane, and no mismatch is drawn yet.
