* lawdq_demux4: 1:4 demultiplexer behind one sampler
.subckt lawdq_demux4 d clk rst q0 q1 q2 q3 vdd vss

* The sampler fires on the rising edge of clk, and its bit is taken about 50 ps after the
* next falling edge. A one-hot ring on the rising edges, cleared while rst is high, selects
* the slot. The slot of strobe cycle k (cycle 0 is the first preamble cycle) is (k - 2) mod 4,
* so the two preamble samples land in slots 2 and 3 ahead of the first word. clk_eb and clk_qb
* idle high, and their first edge of a burst is a falling edge with no sample behind it. The
* cleared ring selects slot 1 for that edge, a staging flop that cycle 3 overwrites.
* Word j (cycles 4j+2 to 4j+5) stands from the capture of cycle 4j+5 to that of cycle 4j+8,
* across the falling edge of clk_d4 after cycle 4j+7. The burst's last word stays on q0..q3
* through the postamble and the gap, until the next burst's first capture.

* static flip-flop, takes d on the rising edge of ck; qb is the slave node
.subckt demux4_flop d ck ckb q qb vdd vss
* master, open while ck is low
Nnt1 d ckb m vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npt1 d ck m vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nni1 mb m vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npi1 mb m vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 1-fin keepers, so the transmission gates win
Nnk1a m ck k1n vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk1b k1n mb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk1a m ckb k1p vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk1b k1p mb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* slave, open while ck is high
Nnt2 mb ck qb vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npt2 mb ckb qb vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2 fins: an output port or the next select
Nni2 q qb vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npi2 q qb vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nnk2a qb ckb k2n vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk2b k2n q vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk2a qb ck k2p vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk2b k2p q vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* wire load
Cw_m m vss {cwire*cscale}
Cw_mb mb vss {cwire*cscale}
Cw_k1n k1n vss {cwire*cscale}
Cw_k1p k1p vss {cwire*cscale}
Cw_k2n k2n vss {cwire*cscale}
Cw_k2p k2p vss {cwire*cscale}
.ends demux4_flop

* index flip-flop with clear, takes d on the rising edge of ck
.subckt demux4_index d ck ckb rn q qb vdd vss
* master, open while ck is low. On clk_eb and clk_qb the first preamble pulse is a low pulse
* of 26 to 30 ps at ck on the capture bench at ss_hot, and in it m rises and mb falls, so that
* path is strong.
Nnt1 d ckb m vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npt1 d ck m vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: m rises within the pulse
Nna1 mb m na1 vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins in series: mb falls before ck rises
Nna2 na1 rn vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07
Npa1 mb m vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npa2 mb rn vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk1a m ck k1n vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk1b k1n mb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk1a m ckb k1p vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk1b k1p mb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* slave, open while ck is high, which on clk_e and clk_q is the first preamble pulse of 35 to
* 41 ps at ck at ss_hot
Nnt2 mb ck s vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: s falls within the pulse
Npt2 mb ckb s vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* The keeper takes s through its own inverter, which carries nothing else, so it holds the new
* state when ck falls before q has moved.
Nns sb s vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nps sb s vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: sb is up before ck falls
Nnk2a s ckb k2n vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk2b k2n sb k2c vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk2c k2c rn vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ off while cleared, so Npr alone sets s
Npk2a s ck k2p vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk2b k2p sb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npr s rn vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2 n and 3 p fins: the select drives up to six pick gates within 100 ps
Nnq q s vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npq q s vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07
Nnb1 qb q vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npb1 qb q vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: raises the next master's m
* wire load
Cw_m m vss {cwire*cscale}
Cw_mb mb vss {cwire*cscale}
Cw_na1 na1 vss {cwire*cscale}
Cw_k1n k1n vss {cwire*cscale}
Cw_k1p k1p vss {cwire*cscale}
Cw_s s vss {cwire*cscale}
Cw_sb sb vss {cwire*cscale}
Cw_k2n k2n vss {cwire*cscale}
Cw_k2c k2c vss {cwire*cscale}
Cw_k2p k2p vss {cwire*cscale}
.ends demux4_index

* y = a while s is high, else b
.subckt demux4_pick a b s sb y vdd vss
Nna a s y vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npa a sb y vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnb b sb y vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npb b s y vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
.ends demux4_pick

* own clock, ring first. clkn carries only clkp, so a short pulse at the pin still swings fully.
* clkp is strong on its falling edge and ckr on its rising edge, which widens the ring's master
* window (clkp low, ckr high) on a first low pulse and narrows the slave window (clkp high) on a
* first high pulse. The skew is set by the lane at ss_hot, whose clk_q pulse of 45 ps with its
* slow edges leaves 35 ps at clkp (27 ps with 2 p fins on clkp, and the ring lost it).
Nnc1 clkn clk vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npc1 clkn clk vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nnc2 clkp clkn vss vss nmos_rvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07
Npc2 clkp clkn vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07
Nnc7 ckr clkp vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npc7 ckr clkp vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07

* The slot flops capture four stages after the ring's clock, about 50 ps after the falling
* edge of clk. The ring's selects and the sampler's bit settle up to 75 ps after the rising
* edge, and a rising bit then needs 40 ps or more through the pick and the master at ss_hot.
* The next bit and select move at least 60 ps after the following rising edge.
Nnc3 ckx1 clkp vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npc3 ckx1 clkp vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnc4 ckx2 ckx1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npc4 ckx2 ckx1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 3 fins: six flip-flops
Nnc5 ckd ckx2 vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07
Npc5 ckd ckx2 vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07
Nnc6 ckdb ckd vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07
Npc6 ckdb ckd vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07

* clear
Nnr1 rstn rst vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npr1 rstn rst vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* slot ring on the sampling edge. The slot-1 flop holds its bit inverted, so that clearing
* all four leaves slot 1 selected.
Xi0 s3 clkp ckr rstn s0 s0b vdd vss demux4_index
Xi1 s0b clkp ckr rstn s1b s1 vdd vss demux4_index
Xi2 s1 clkp ckr rstn s2 s2b vdd vss demux4_index
Xi3 s2 clkp ckr rstn s3 s3b vdd vss demux4_index

* one bit a cycle, on the delayed falling edge
Xm0 d r0 s0 s0b r0d vdd vss demux4_pick
Xr0 r0d ckd ckdb r0 r0b vdd vss demux4_flop
Xm1 d r1 s1 s1b r1d vdd vss demux4_pick
Xr1 r1d ckd ckdb r1 r1b vdd vss demux4_flop
Xm2 d q2 s2 s2b r2d vdd vss demux4_pick
Xr2 r2d ckd ckdb q2 r2b vdd vss demux4_flop
Xm3 d q3 s3 s3b r3d vdd vss demux4_pick
Xr3 r3d ckd ckdb q3 r3b vdd vss demux4_flop

* first two bits move on with the third
Xm4 r0 q0 s2 s2b h0d vdd vss demux4_pick
Xh0 h0d ckd ckdb q0 h0b vdd vss demux4_flop
Xm5 r1 q1 s2 s2b h1d vdd vss demux4_pick
Xh1 h1d ckd ckdb q1 h1b vdd vss demux4_flop

* wire load
Cw_clkn clkn vss {cwire*cscale}
Cw_clkp clkp vss {cwire*cscale}
Cw_ckr ckr vss {cwire*cscale}
Cw_ckx1 ckx1 vss {cwire*cscale}
Cw_ckx2 ckx2 vss {cwire*cscale}
Cw_ckd ckd vss {cwire*cscale}
Cw_ckdb ckdb vss {cwire*cscale}
Cw_rstn rstn vss {cwire*cscale}
Cw_s0 s0 vss {cwire*cscale}
Cw_s0b s0b vss {cwire*cscale}
Cw_s1 s1 vss {cwire*cscale}
Cw_s1b s1b vss {cwire*cscale}
Cw_s2 s2 vss {cwire*cscale}
Cw_s2b s2b vss {cwire*cscale}
Cw_s3 s3 vss {cwire*cscale}
Cw_s3b s3b vss {cwire*cscale}
Cw_r0 r0 vss {cwire*cscale}
Cw_r0d r0d vss {cwire*cscale}
Cw_r0b r0b vss {cwire*cscale}
Cw_r1 r1 vss {cwire*cscale}
Cw_r1d r1d vss {cwire*cscale}
Cw_r1b r1b vss {cwire*cscale}
Cw_r2d r2d vss {cwire*cscale}
Cw_r2b r2b vss {cwire*cscale}
Cw_r3d r3d vss {cwire*cscale}
Cw_r3b r3b vss {cwire*cscale}
Cw_h0d h0d vss {cwire*cscale}
Cw_h0b h0b vss {cwire*cscale}
Cw_h1d h1d vss {cwire*cscale}
Cw_h1b h1b vss {cwire*cscale}
.ends lawdq_demux4
