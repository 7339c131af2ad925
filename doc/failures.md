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
