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
- **The lane stopped at 16.0 ns at ff_cold.** ngspice reported "timestep too small" on the
  drain of a kit inverter that drives a static code bit, with trapezoidal integration and
  KLU. The same deck, run again with Gear integration, finished and compared 144 of 144 bits
  with no error (eye 68.6 ps). The lane now reruns its deck once with Gear when the
  trapezoidal run stops this way, and its log says so. The cause on that node is not found.
- **The lane at ss_cold ran past its 30-minute ngspice limit.** The slow cold corner takes
  about twice as many time points as tt. The lane's own limit is now 90 minutes and the
  bench's 100.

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
