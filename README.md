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

The figures below come from one run of `.ci/run` on a clean clone (commit 257f642, whose
circuits and benches this tree carries unchanged), in `signoff run signoff/lawdq.toml`. Lane
figures are from the transistor schematic with the codes of the behavioural first training at
the same corner; 144 bits (a 128-bit and a 16-bit PRBS7 burst) were compared at each corner.
A short run proves no low error rate.

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| lane bit errors (schematic) | 0 | 0 of 144 | 0 of 144 | 0 of 144 ‡ | 0 of 144 | 0 of 144 * |
| eye width at dq_d, ps (schematic) | ≥ 45 at ss | 75.1 | 53.4 | 69.6 ‡ | 69.2 | 68.6 * |
| receiver energy, pJ/bit (schematic) | ≤ 0.6 at tt | 0.065 | 0.053 | 0.050 ‡ | 0.088 | 0.080 * |
| DQ-to-clk_e offset in the lane, ps (schematic) | | 1.3 | 1.0 | −0.2 ‡ | −0.4 | −3.0 * |
| clk_e lag behind dq_d at equal codes, ps (schematic) | | −6.6 | −9.1 | −7.7 | −7.2 | −6.8 |
| early / late edge samples at the trained code (schematic) | | 46 / 22 | 42 / 26 | 51 / 17 ‡ | 51 / 17 | 45 / 23 * |
| delay-line range, ps (schematic) | ≥ 40 | 90.9 | 127.5 | 112.2 | 75.9 | 66.3 |
| delay-line largest step, ps (schematic) | ≤ 3 | 1.71 | 2.52 | 2.13 | 1.39 | 1.20 |
| delay-line non-monotonic steps (schematic) | 0 | 0 | 0 | 0 | 0 | 0 |
| quadrature delay at the lock code, ps (schematic) | 40 to 60 | 50.9 | 52.0 | 51.8 | 51.0 | 50.8 |
| sampler resolve time, 30 mV, ps (schematic) | ≤ 45 at ss | | 40.8 | 41.6 | | |
| channel loss at 5 GHz, dB (channel model) † | 5.0 to 5.5 | 5.29 | 5.29 | 5.29 | 5.29 | 5.29 |
| channel pulse error, % (channel model) † | ≤ 5 | 1.03 | 1.03 | 1.03 | 1.03 | 1.03 |
| residual skew after the first training, ps (behavioural model) | | 1.9 | 1.4 | | 0.6 | |

\* In that run the ff_cold lane stopped at 16.0 ns with "timestep too small"; these figures come
from the same deck run again by hand with Gear integration, which the lane bench now does by
itself after such a stop. † Sign-off does not judge the channel rows, because their deck has
no supply and the locked rows cannot say so; the figures come from `signoff sim` of the channel
bench at each corner while designing, and tests/test_channel_netlist.py holds the committed
netlist to both limits in every CI run. Both rows stand on the pending list with a 'tool:'
reason.

‡ The ss_cold lane was still running when its 30-minute ngspice limit ran out in that run;
these figures come from the same deck run to its end by hand (38 CPU minutes). The lane's
limit is now 90 minutes.

The lane's CPU time is about 17 to 20 minutes a corner at tt, ss_hot and ff_hot (1030 s at
tt), over 30 minutes at ss_cold, and about 40 minutes at ff_cold with its Gear rerun. That CI
run took 43 minutes on 8 cores and ended in SIGNOFF FAIL, for the ss_cold time-out, the
ff_cold stop and the channel rows, which the pending list now names as tool items; the next run is expected to take about an
hour, against the 30-minute aim. The rows of the model
(residual skew, training time, model agreement) and of the logic and its flow have no bench yet
and stand on the pending list, as does every corner the table shows without a result.

## Using it

Two commands do all the set-up on a fresh clone:

| command | what it does |
|---|---|
| `make lane` | regenerates and checks the channel, runs the block benches at tt, then the transistor lane at tt, which prints bits, errors, eye, energy and the edge samplers' counts |
| `make test` | builds everything from source, runs the Python tests, then `signoff run signoff/lawdq.toml` whole, and prints signoff/pending |

`make plots` redraws the PNGs in doc/ from the last lane run. `.ci/run` installs what the build
uses (a Python virtual environment in build/venv with numpy, scipy, scikit-rf, matplotlib and
pytest from PyPI, and Debian's python3-venv if it is missing) and calls `make test`.

The project needs the sign-off command `signoff`, installed on the machine. It judges every
locked limit of the specification at the five corners and prints a verdict as its last line.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the
pending list, signoff/pending, which also names every row, cell and fault not built yet.
It also needs ngspice 45 with the kit's BSIM-CMG OSDI model, and the ASAP7 kit in $PDK_ROOT.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file (the leaf cells), and the level cells lawdq_bit, lawdq_strobe and lawdq_bitload that the lane includes |
| channel/ | the channel generator, its target model and the generated netlist |
| benches/ | plain ngspice decks: channel, dly, qdly, sampler, edge, rx, capture |
| lawdq/ | the lane's command bench, the behavioural first training, the measurements, PRBS and plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest known-answer tests of the measurements, the channel check and the training |
| doc/ | datasheet, design review, design failures and plots |

## Status

This is the first lane. Every data-path block is on transistors, and the lane carries PRBS7
through the pads and the channel. The delay codes come from a first training by count
imbalance on a behavioural Python model of the byte, fed by this corner's block simulations,
not yet from the SystemVerilog logic: that, the real-number model, the C training code, the
logic's flow and the four planted faults are on the pending list. The receiver and sampler
trims are at their zero code in the lane, and no mismatch is drawn yet.
