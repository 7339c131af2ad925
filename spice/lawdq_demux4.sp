* lawdq_demux4: 1:4 demultiplexer behind one sampler
.subckt lawdq_demux4 d clk clk_d2 clk_d4 q0 q1 q2 q3 vdd vss

* Timing, in strobe cycles counted from the first preamble rising edge (cycle 0). The sample
* of cycle k is taken on the falling edge of clk in cycle k, 100 ps after the sampler fired.
* The index flops read clk_d4 and clk_d2 on the falling edge of cycle k-2, delayed past the
* divider's own delay, so every sampler phase sees the same divider state: cycles 2, 3, 4, 5
* go to r0, r1, r2, r3. On cycle 4 r0 and r1 also move to q0 and q1, so q0..q3 hold one word
* from the capture of cycle 5 to that of cycle 8 (about 600 ps). clk_d4 falls on cycles 3, 7,
* 11 and so on, in the middle of that window: the word is read on the falling edge of clk_d4.
* A BL16 burst gives its words at the clk_d4 falls of cycles 7 and 11, and q0..q3 hold them
* until cycle 0 of the next burst. q0 is the earliest bit.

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

* index flip-flop: the one above with a dynamic master, so that no keeper fights a late
* clk_d2 edge. The index only matters while clk runs.
.subckt demux4_sample d ck ckb q qb vdd vss
Nnt1 d ckb m vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npt1 d ck m vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nni1 mb m vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npi1 mb m vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnt2 mb ck qb vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npt2 mb ckb qb vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nni2 q qb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npi2 q qb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk2a qb ckb k2n vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk2b k2n q vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk2a qb ck k2p vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk2b k2p q vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* wire load
Cw_m m vss {cwire*cscale}
Cw_mb mb vss {cwire*cscale}
Cw_k2n k2n vss {cwire*cscale}
Cw_k2p k2p vss {cwire*cscale}
.ends demux4_sample

* y = a while s is high, else b
.subckt demux4_pick a b s sb y vdd vss
Nna a s y vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npa a sb y vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnb b sb y vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npb b s y vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
.ends demux4_pick

* and, both polarities
.subckt demux4_and2 a b y yb vdd vss
Nna yb a nab vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnb nab b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npa yb a vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npb yb b vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nny y yb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npy y yb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* wire load
Cw_nab nab vss {cwire*cscale}
.ends demux4_and2

* own clock, samples are taken on its falling edge
Nnc1 clkn clk vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npc1 clkn clk vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
* 3 fins: six flip-flops
Nnc2 clkp clkn vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07
Npc2 clkp clkn vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07

* index clock: the divider's delay (a flip-flop and two buffers) plus about 20 ps, from the
* same kind of stages so that it tracks over process, supply and temperature
Nnd1 dl1 clkn vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npd1 dl1 clkn vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnd2 dl2 dl1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npd2 dl2 dl1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnd3 dl3 dl2 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npd3 dl3 dl2 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnd4 dl4 dl3 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npd4 dl4 dl3 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnd5 dl5 dl4 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npd5 dl5 dl4 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnd6 dl6 dl5 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npd6 dl6 dl5 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnd7 dl7 dl6 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npd7 dl7 dl6 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* split: ick through an inverter, ickb through an always-on pass gate of the same delay, so
* that both halves of the sampling gate close together
Nnd8 ick dl7 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npd8 ick dl7 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnd9 dl7 vdd ickb vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npd9 dl7 vss ickb vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* word index, retimed on the sampling edge so that the selects settle 150 ps ahead of the
* next one: the capture of cycle k uses the divider state after cycle k-2
Xa4 clk_d4 ick ickb a4 a4b vdd vss demux4_sample
Xa2 clk_d2 ick ickb a2 a2b vdd vss demux4_sample
Xb4 a4 clkn clkp b4 b4b vdd vss demux4_sample
Xb2 a2 clkn clkp b2 b2b vdd vss demux4_sample
Xe0 b4b b2 en0 en0b vdd vss demux4_and2
Xe1 b4 b2b en1 en1b vdd vss demux4_and2
Xe2 b4 b2 en2 en2b vdd vss demux4_and2
Xe3 b4b b2b en3 en3b vdd vss demux4_and2

* one bit a cycle
Xm0 d r0 en0 en0b r0d vdd vss demux4_pick
Xr0 r0d clkn clkp r0 r0b vdd vss demux4_flop
Xm1 d r1 en1 en1b r1d vdd vss demux4_pick
Xr1 r1d clkn clkp r1 r1b vdd vss demux4_flop
Xm2 d q2 en2 en2b r2d vdd vss demux4_pick
Xr2 r2d clkn clkp q2 r2b vdd vss demux4_flop
Xm3 d q3 en3 en3b r3d vdd vss demux4_pick
Xr3 r3d clkn clkp q3 r3b vdd vss demux4_flop

* first two bits move on with the third
Xm4 r0 q0 en2 en2b h0d vdd vss demux4_pick
Xh0 h0d clkn clkp q0 h0b vdd vss demux4_flop
Xm5 r1 q1 en2 en2b h1d vdd vss demux4_pick
Xh1 h1d clkn clkp q1 h1b vdd vss demux4_flop
* wire load
Cw_clkn clkn vss {cwire*cscale}
Cw_clkp clkp vss {cwire*cscale}
Cw_dl1 dl1 vss {cwire*cscale}
Cw_dl2 dl2 vss {cwire*cscale}
Cw_dl3 dl3 vss {cwire*cscale}
Cw_dl4 dl4 vss {cwire*cscale}
Cw_dl5 dl5 vss {cwire*cscale}
Cw_dl6 dl6 vss {cwire*cscale}
Cw_dl7 dl7 vss {cwire*cscale}
Cw_ick ick vss {cwire*cscale}
Cw_ickb ickb vss {cwire*cscale}
Cw_a4 a4 vss {cwire*cscale}
Cw_a4b a4b vss {cwire*cscale}
Cw_a2 a2 vss {cwire*cscale}
Cw_a2b a2b vss {cwire*cscale}
Cw_b4 b4 vss {cwire*cscale}
Cw_b4b b4b vss {cwire*cscale}
Cw_b2 b2 vss {cwire*cscale}
Cw_b2b b2b vss {cwire*cscale}
Cw_en0 en0 vss {cwire*cscale}
Cw_en0b en0b vss {cwire*cscale}
Cw_en1 en1 vss {cwire*cscale}
Cw_en1b en1b vss {cwire*cscale}
Cw_en2 en2 vss {cwire*cscale}
Cw_en2b en2b vss {cwire*cscale}
Cw_en3 en3 vss {cwire*cscale}
Cw_en3b en3b vss {cwire*cscale}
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
