* lawdq_demux4: 1:4 demultiplexer behind one sampler
.subckt lawdq_demux4 d clk clk_d2 clk_d4 q0 q1 q2 q3 vdd vss

* static flip-flop, takes d on the rising edge of ck; qb is the slave node
.subckt flop d ck ckb q qb vdd vss
* master, open while ck is low
Nnt1 d ckb m vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npt1 d ck m vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nni1 mb m vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npi1 mb m vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* keepers at one fin so that the transmission gates win
Nnk1a m ck k1n vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk1b k1n mb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk1a m ckb k1p vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk1b k1p mb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* slave, open while ck is high
Nnt2 mb ck qb vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npt2 mb ckb qb vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2 fins: drives an output port or the next mux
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
.ends flop

* two-way select, y = a when s is high
.subckt pick a b s sb y vdd vss
Nna a s y vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npa a sb y vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnb b sb y vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npb b s y vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
.ends pick

* two-input and with both polarities out
.subckt and2 a b y yb vdd vss
Nna yb a nab vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnb nab b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npa yb a vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npb yb b vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nny y yb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npy y yb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* wire load
Cw_nab nab vss {cwire*cscale}
.ends and2

* own clock, words are taken on its falling edge
Nnc1 clkn clk vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npc1 clkn clk vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
* 3 fins: six capture flops and the index chain
Nnc2 clkp clkn vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07
Npc2 clkp clkn vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07

* index clock: delayed so that the divider output has settled for every sampler phase
Nnd1 dl1 clkn vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npd1 dl1 clkn vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnd2 dl2 dl1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npd2 dl2 dl1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnd3 dl3 dl2 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npd3 dl3 dl2 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnd4 dl4 dl3 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npd4 dl4 dl3 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnd5 ickb dl4 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npd5 ickb dl4 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnd6 ick ickb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npd6 ick ickb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* word index from the shared divider
Xa4 clk_d4 ick ickb a4 a4b vdd vss flop
Xa2 clk_d2 ick ickb a2 a2b vdd vss flop
Xe0 a4 a2b en0 en0b vdd vss and2
Xe1 a4 a2 en1 en1b vdd vss and2
Xe2 a4b a2b en2 en2b vdd vss and2
Xe3 a4b a2 en3 en3b vdd vss and2

* capture, one bit a cycle
Xm0 d r0 en0 en0b r0d vdd vss pick
Xr0 r0d clkn clkp r0 r0b vdd vss flop
Xm1 d r1 en1 en1b r1d vdd vss pick
Xr1 r1d clkn clkp r1 r1b vdd vss flop
Xm2 d q2 en2 en2b r2d vdd vss pick
Xr2 r2d clkn clkp q2 r2b vdd vss flop
Xm3 d q3 en3 en3b r3d vdd vss pick
Xr3 r3d clkn clkp q3 r3b vdd vss flop

* the first two bits move on with the third, so the whole word stands for 600 ps
Xm4 r0 q0 en2 en2b h0d vdd vss pick
Xh0 h0d clkn clkp q0 h0b vdd vss flop
Xm5 r1 q1 en2 en2b h1d vdd vss pick
Xh1 h1d clkn clkp q1 h1b vdd vss flop
* wire load
Cw_clkn clkn vss {cwire*cscale}
Cw_clkp clkp vss {cwire*cscale}
Cw_dl1 dl1 vss {cwire*cscale}
Cw_dl2 dl2 vss {cwire*cscale}
Cw_dl3 dl3 vss {cwire*cscale}
Cw_dl4 dl4 vss {cwire*cscale}
Cw_ickb ickb vss {cwire*cscale}
Cw_ick ick vss {cwire*cscale}
Cw_a4 a4 vss {cwire*cscale}
Cw_a4b a4b vss {cwire*cscale}
Cw_a2 a2 vss {cwire*cscale}
Cw_a2b a2b vss {cwire*cscale}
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
