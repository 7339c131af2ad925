Design review
=============

The plan was reviewed against the specification and the locked limits before any circuit was
drawn. Reviewers worked concrete cases through it (headroom, range, start-up and burst
sequences at the worst corner, with real loads) and reported only faults they could show with a
failing case. The plan was then fixed. The table keeps each finding, its fix and the test or run
that covers it. A run marked *not yet run* belongs to a part that is not built yet and stands on
the pending list. Figures of the ``qdly``, ``lane`` and ``channel`` benches come from the
clean-clone CI run of commit df410a8 (schematic); those of ``edge`` and ``capture`` from
``signoff sim`` of those benches while designing.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A quadrature delay built from gates tracks the process while the quarter period does not:
       50 ps at tt becomes about 64 ps at ss and 40 ps at ff, so the data samplers sit 14 ps
       off centre at the slow corners.
     - high
     - lawdq_qdly is a coded copy of the delay line, locked at wake so that two copies in series
       from clk_e meet clk_eb through a StrongARM phase detector.
     - Bench ``qdly`` (lock search, then one copy's delay) at all five corners: 50.8 to 52.0 ps
       with lock codes from 6 (ss_hot) to 55 (ff_cold).
   * - R2
     - The rx_dq pair's offset (64 mV at 3 sigma) over a 3 to 10 mV/ps pad slope is 13 to 40 ps of
       duty-cycle distortion, which pooled early/late counts cannot see.
     - high
     - 6-bit offset trims on both receivers, trained on counts split by transition polarity and
       by e_rise against e_fall; the sampler trim is widened to ±90 mV.
     - Train bench with fixed-seed mismatch draws (*not yet run*); a recorded lane run at a slow
       corner with a 3 sigma receiver draw (*not yet run*).
   * - R3
     - The strobe replica drives eight bits' clocks where dq_d drives four sampler inputs, so
       clk_e arrives 10 to 28 ps late and bang-bang counts saturate.
     - high
     - The replica has its own code, stepped on the sign of the byte's mean imbalance, and the
       byte clock buffer has a loaded copy in every DQ path.
     - Bench ``lane`` prints clk_e's lag behind dq_d at equal codes (−7.0 ps at tt, −9.1 ps at
       ss_hot) and the DQ-to-clk_e offset after training (0.8 ps at tt, −1.3 to 1.0 ps over the
       corners); train bench (*not yet run*).
   * - R4
     - ±15 ps skew and ±8 ps path mismatch need ±23 ps about mid, but a 48 ps line at tt is
       about 38 ps at ff_cold, so the largest-skew bit rails.
     - high
     - Range at least 52 ps at the fast corners, step about 1.15 ps at tt, time-outs for 40 steps.
     - Bench ``dly`` rows (range, step, monotonic) at all five corners; the model case at
       ff_cold (*not yet run*).
   * - R5
     - Scaling every ideal R and C also scales the channel ladder, so the loss leaves its
       5.0 to 5.5 dB window at four corners.
     - high
     - The channel, the bench driver and the 200 fF pads stay nominal; only the IP's own R, C
       and wire loads spread.
     - Bench ``channel`` rows at all five corners, with the channel and pads nominal and the
       pads loaded by DQ receivers at the corner's supply.
   * - R6
     - A BL16 burst's last word needs a clk_d4 edge after the last strobe edge; the tri-stated
       strobe gives false edges; a read pointer reset at gate close drops a word.
     - high
     - Two toggling postamble cycles, then tri-state; the gate counts the burst in the strobe
       domain and closes itself; the demux words are complete before the clocks stop.
     - Bench ``capture`` (two gapped bursts with chatter while tri-stated); bench ``lane`` runs
       a 128-bit and a 16-bit burst with a tri-stated gap at all five corners (144 of 144 bits). Logic bench cases (*not yet run*).
   * - R7
     - With e_rise, d_even, e_fall, d_odd in one slot, the triple (d[k], e[k], d[k+1]) inverts
       the loop gain and a late bit rails.
     - high
     - Word order by sample time and the triple (d[k-1], e[k], d[k]).
     - Bench ``edge`` (``make lane`` runs it at tt; sign-off does not, as no locked row reads
       it): data ±10 ps against clk_e gives +14 and −14 at tt and ss_hot. At ss_cold the late
       case reads 0, which stands on the pending list.
   * - R8
     - The relative deskew rule lets the byte's mean code drift, leaving the common phase up to
       6.3 ps off.
     - medium
     - After convergence every code moves by -round(mean code - mid) and the strobe loop takes
       up the common part.
     - Logic bench assertion over fixed-seed skew draws (*not yet run*); the behavioural
       training's unit tests check the recentring.
   * - R9
     - A reversed sampler-trim polarity moves residual skew by only 0.3 ps, so it cannot be the
       fault that moves a model row.
     - medium
     - The model-row fault is a coarse delay-line tap taken one stage late.
     - The planted fault with ``fails = "spec:residual_skew"`` (*not yet run*).

Second review
-------------

A second reading of the plan and the specification found two more cases. Nothing was
simulated for them at the time.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1 burst tail
     - In a 16-bit burst the last bit is sampled at strobe cycle 9.75 and captured half a period
       later. The FIFO needs one more clk_d4 edge to write the last word, but the gate has
       closed and reset the divider by then, so the last 8 bits of every burst never reach the
       retimer. A lane that compares demux outputs does not show it.
     - high
     - The demux words are complete on their outputs before the clocks stop and hold after, so
       the retimer must take the final word on a synchronised close flag (or a self-timed
       write) rather than on another clk_d4 edge, and bits must be compared after the retimer.
     - Bench ``lane`` shows every bit of both bursts at the demux outputs (144 of 144). The
       retimer and the comparison after it are not built yet and stand on the pending list.
   * - S2 trim order
     - A bit 23 ps late (15 ps skew and 8 ps path mismatch) has every transition after clk_e,
       so all count late, the rising and falling counts agree and the rx_dq trim sees no
       error. The trim can end anywhere within ±5.5 ps and deskew cannot see the distortion,
       so up to 11 ps of eye is lost.
     - high
     - The training sequencer must run the strobe loop and a coarse deskew before the rx_dq
       trims and the fine deskew after them, and reject a trim decision when both counts are
       saturated.
     - The sequencer is not built yet; the rule and this case stand on the pending list for the
       logic bench.
