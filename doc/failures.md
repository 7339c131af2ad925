# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Channel

- **The RLGC ladder was too slow for the lane.** A 100-section ladder (2 ps sections, loss
  branches every 5 sections) took 44 CPU s for a 25 ns transient of the three coupled lines and
  the strobe pair. The cost was the number of unknowns at every 1 ps step. The delay now sits
  in lossless T lines, the fitted loss is lumped at 10 sites and the coupled lines run in their
  modes, which takes 9.5 s.
- **Fixed skin poles missed the loss.** R‖L branches at log-spaced poles were 3 to 7 % off
  between 5 and 10 GHz, which gave about 2 % pulse error and let the 5 GHz loss wander by
  ±0.1 dB. The pole frequencies are now fitted by least squares (within 1.8 % from 30 MHz to
  50 GHz).

## Receivers

- **13 ps of duty-cycle distortion on rx_dq.** The load nodes sat at 0.43 V, so the pad-side
  PMOS went into triode with the pad low. 32-fin slvt diode loads with a half-size
  cross-coupled pair bring those nodes to 0.24 V.
- **rx_dqs rose 3 ps slower than it fell.** One output rose through the PMOS mirror's slow
  pole. A weak latch between the two output inverters evens them out.
- **Trim cells starved of current.** The PMOS rvt steering switches sat at about 0.3 V and were
  barely on. NMOS slvt switches replaced them.
- **3.7 ps of distortion from idle trim cells.** Idle cells stayed on one load node through the
  sign switch. Each cell's switches are now gated by its own bit.
- **No operating point at −40 °C.** NOR gates in the trim steering left internal nodes
  floating. Transmission-gate steering replaced them.
- **No operating point at ss_cold with en=0.** With the bias off several nodes were held only by
  leakage. They are now parked at a fixed level when disabled.
- **The bench's threshold search failed.** A DC sweep jumps at the latch flip, and 5 to 10 ps
  transient steps gave "timestep too small" at ff_cold. A slow transient triangle ramp with
  2 ps steps finds the thresholds.

## Delay line and quadrature delay

- **The quadrature lock settled at 63.6 ps at tt, past the 60 ps limit.** The phase detector
  sampled the delayed edge against vmid, and a full-swing edge up to about 27 ps after the
  clock still won, so the lock settled late. The detector now races the delayed edge against
  clk_eb on the other input, so the sampler's aperture applies to both.
- **The second master copy of qdly ran 2 to 3 ps fast.** Its 28-fin slvt output gave clk_q a
  sharper edge than clk_e, which comes from the byte buffer. A 14-fin output matches the
  buffer's edge into 15 fF, and the copies now agree within 0.25 ps.
- **qdly could not be a tap-and-mux copy of dly.** The dly's tap mux alone puts about 77 ps
  before any code, so 35 to 70 ps was out of reach. qdly reuses the dly's switched-gate-load
  fine stage without the coarse taps, in slvt, so that 50 ps stays inside its code range from
  ss_hot to ff_cold.
- **Falling delays read −34 ps at ss_hot for codes 56 and up.** After the uic start the tap mux
  output stayed high until about 150 ps and the first crossing was measured. The bench now
  measures output edges at their last crossings.
- **No DC operating point for dly at ss_cold.** The floating nodes of switched-off gate loads
  and disabled clocked inverters make the matrix singular at −40 °C. Every bench and the lane
  start from `uic` with a settling time before the first edge.

## Sampler

- **No operating point with a node between two off trim switches.** One switch per finger now,
  and the balance load is an off device rather than one with a floating source.
- **No operating point at −40 °C with about eleven samplers.** The benches start from `uic`,
  and the edge bench sets vmid to VDD/2 at the start because vmid takes about 0.5 ns to
  settle.
- **An lvt input pair at mid-rail took 80 ps at ss_cold.** A 10-fin slvt pair with a 12-fin
  tail resolves 30 mV in 41.6 ps there.
- **The SR latch's 2-fin pull-ups took 20 ps.** 4-fin pull-ups.
- **±17 mV of offset at trim code ±0.** The steered trim node carried its junction capacitance
  to the active side. An equal load now sits on the idle side; about ±7.6 mV remains at
  ss_hot.
- **Open: the sampler trim is one-sided.** Current injection against a fixed inn gives a
  logarithmic response, −29 to +64 mV at tt against the planned ±90 mV. Doubling the fingers
  reached +148 mV but only −32 mV and cost 4 ps of resolve time. A voltage trim (a resistor
  DAC in series with the inn-side gate, or an auxiliary pair) is the planned fix.

## Lane

- **The operating point of the whole lane failed.** The switched loads of qdly and dly leave
  nodes that only capacitance holds, and gmin and source stepping gave up after four minutes.
  The lane starts from `uic`, and 3.4 ns of static strobe low before the first preamble lets
  the receivers and vmid settle.
- **The lane cost 55 CPU s a nanosecond.** Seven dummy bits of real samplers and demuxes were
  7,300 of about 10,000 devices. The dummy bits are now MOS gate loads sized from the
  samplers' and demuxes' clock pins, KLU solves the matrix and the largest step is 5 ps, which
  brings the whole lane at tt to about 21 CPU minutes.
- **Thirteen bit errors, all in position 3 of the demux words.** The lane read the words just before
  clk_d4 rose, which is where the demux moves its last bit. A word stands from about 150 ps
  after clk_d4 rises to about 200 ps after it falls for every sampler phase, so it is now
  taken on the falling edge.
- **The lane stopped at ff_cold with "timestep too small".** The trouble node was always
  inside a kit inverter (the drain of one that drives a static code bit low, or the gate of a
  retimer-input load), behind the kit's extracted resistors of 0.03 to 15 ohm, at 16.0 ns in
  one run and at 5 to 11 ns in reruns with other options. More gmin, trapezoidal damping (xmu
  0.49), a 5 fF bus load on every code line, the Sparse solver and Gear integration each still
  stopped, and the kit's schematic view of the inverter failed at 33 ps. The lane first reran
  itself with Gear after such a stop, but sign-off rightly voids a run whose ngspice failed,
  so that rerun is gone. Those internal nodes carry no capacitance of their own. With 0.01 fF
  on every node (cshunt) the same deck ran to 16.5 ns, and with 0.1 fF too.
- **The lane at ss_cold ran past its 30-minute ngspice limit.** Newton took 11.6 iterations a
  time point in the bursts at ss_cold against 3.6 at tt, because at -40 C the off devices
  leave stacked and dynamic nodes with almost no conductance. A shunt resistor on every node
  (rshunt) cures it, but its value matters in a way we cannot explain. The 16-bit path run
  took these CPU seconds (ss_cold on the earlier deck, ff_cold on the present one, both with
  the 0.01 fF shunt except the first column):

  | rshunt | none, no cshunt | none | 1 Tohm | 10 Tohm | 100 Tohm | 100 Gohm |
  |---|---|---|---|---|---|---|
  | ss_cold | 797 | 302 | 174 | over 280 | 363 | 157 |
  | ff_cold | 178 (earlier deck) | 192 | over 770 | 152 | 170 | 165 |

  The lane carries 100 Gohm and 0.01 fF on every node. At tt they add about 1 % to the path
  delays (up to 2.4 ps on dq_d and clk_e), move the mean offset of dq_d to clk_e by 0.3 ps and
  cost no CPU. The lane has no ngspice limit of its own now, only the bench's 100 minutes.
- **Junction areas on the dummy loads slowed ss_hot threefold.** Stated on the MOS gate loads
  of lawdq_bit and lawdq_bitload, whose source, drain and bulk all sit on one rail, they took
  the 16-bit path run at ss_hot from 178 to 484 CPU s (10 Newton iterations a time point) and
  the CI run's ss_hot lane past 30 minutes before the bursts. Those junctions carry no bias,
  so the loads go without them again.
- **Two runs of the same lane disagreed by 1 to 3 ps.** With the largest step at 10 ps instead
  of 5 ps the crossings moved by up to 2.8 ps on dq_d and 10 ps on the last clk_e edges, so the
  5 ps step stays.
- **The lane read its last word after the end of the record.** The final read, 0.5 ns after
  the last clk_e edge, fell 0.2 ns past the end of the transient, and the interpolation quietly
  used the last sample. The word reader now rejects such an instant, and the lane runs 1.2 ns
  past the last burst, because the last clk_e edge comes 0.42 ns after the burst at ss_hot.
- **Sign-off refused the channel rows.** Their deck used no {vdd}, so sign-off could not tell
  that it follows the corner. The pads are now loaded by their next stage, a DQ receiver on each
  at the corner's supply, which is also what the bench rules ask. At tt the loss stays at
  5.29 dB and the pulse error goes from 1.03 to 1.00 %.

## Gate, divider and demux

- **Words off by one cycle.** The demux sampled the word index before the divider output had
  settled (73 ps after clk fell, against 78 ps for the divider). A delay chain now waits the
  divider's delay plus about 25 ps.
- **Index flops stuck.** In a transmission-gate flop ckb led ck by one inverter, so the keeper
  restored the old value when clk_d2 moved 20 ps before the clock; a pass-gate clock split
  failed at ss_cold the same way. The index flops are single-phase (TSPC).
- **Selects too late at ss_cold.** The selects settled only 3 ps before the capture edge. The
  index is retimed on the capture edge, which gives 150 ps of margin.
- **Late rising bits lost on the odd sampler at ss_cold.** Only 30 ps of set-up remained
  through two transmission gates. The capture clock is delayed two stages and the master
  gates have 2 fins.
- **Open: the demux loses bits at ss_cold in the capture bench.** The four samplers' index
  instants spread over about 150 ps of the 200 ps strobe period, which leaves about 40 ps for
  the divider edge, and the index delay chain slows more at ss than the divider does. An
  intermediate version lost 7 of 64 bits at ss_cold in the capture bench, and the committed
  version has not run that bench at ss_cold. A reworked demux passed the capture bench at tt
  but was not run in the lane or at the other corners, so it is not taken yet; the planned
  fix is an index delay built from a copy of the divider's flip-flop and output buffer, so
  that it tracks the divider.
- **Helper subcircuits collided.** ngspice makes nested `.subckt` names global, so a helper
  named the same in two cells was silently dropped as a redefinition. Helper names carry
  their cell's name.
