* lawdq_dqs_gate: strobe gate that closes itself after the burst
.subckt lawdq_dqs_gate in inb gate bl0 bl1 bl2 bl3 out outb vdd vss
+ dvt_na1=0 dvt_na2=0 dvt_pa1=0 dvt_nb1=0 dvt_pb1=0 dvt_nc1=0 dvt_pc1=0 dvt_nd1=0 dvt_nd2=0 dvt_pd1=0

* Counts the strobe's rising edges and closes between the last two postamble falling edges, on edge
* 4(bl+2); en is a latch that moves only while in is low. With bl = 0000 it follows gate alone.

* static flip-flop, takes d on the rising edge of ck, cleared while rn is low
.subckt dqs_gate_flop d ck ckb rn q qb vdd vss
* master, open while ck is low
Nnt1 d ckb m vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npt1 d ck m vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nna1 mb m na1 vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins in series: mb pulls s low within a 45 ps pulse
Nna2 na1 rn vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npa1 mb m vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npa2 mb rn vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk1a m ck k1n vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk1b k1n mb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk1a m ckb k1p vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk1b k1p mb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* slave, open while ck is high
Nnt2 mb ck s vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npt2 mb ckb s vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* The keeper takes s through its own inverter, which carries no other load, so it has settled
* by the time ck falls even on a 45 ps pulse. q drives the counter logic after the slave closes.
Nns sb s vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nps sb s vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk2a s ckb k2n vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk2b k2n sb k2c vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk2c k2c rn vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ off while cleared, so Npr alone sets s
Npk2a s ck k2p vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk2b k2p sb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npr s rn vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2 fins: up to eight gate pins and a select gate on q
Nnq q s vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npq q s vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nnb1 qb q vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npb1 qb q vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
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
.ends dqs_gate_flop

* pass paths, the same two gates in swapped order so that out and outb match
* 3 fins in series: fall time of na matches that of ib
Nna1 na in na1 vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07 delvtrand={dvt_na1}
Nna2 na1 en vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07 delvtrand={dvt_na2}
Npa1 na in vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 delvtrand={dvt_pa1}
Npa2 na en vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ off while the gate passes the strobe, so no draw
* 3 fins: the replica delay line input and wire
Nnb1 out na vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07 delvtrand={dvt_nb1}
Npb1 out na vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07 delvtrand={dvt_pb1}
Nnc1 ib inb vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 delvtrand={dvt_nc1}
Npc1 ib inb vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07 delvtrand={dvt_pc1}
* 6 fins in series: same pull-down as the 3-fin inverter on out
Nnd1 outb ib nd1 vss nmos_rvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-07 pdej=3.92e-07 delvtrand={dvt_nd1}
Nnd2 nd1 en vss vss nmos_rvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-07 pdej=3.92e-07 delvtrand={dvt_nd2}
Npd1 outb ib vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07 delvtrand={dvt_pd1}
Npd2 outb en vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07 $ off, as Npa2

* equal taps, so in and inb see the same load
Nns1 sn in vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nps1 sn in vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nns2 sp inb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nps2 sp inb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* counter clock, ckb on spb and ck on spp
* Each stage is strong on the edge that starts a pulse and weak on the edge that ends it, so a
* 45 ps first preamble pulse reaches the flops about 55 ps wide rather than 40 ps.
Nns3 spb sp vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nps3 spb sp vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: light load on the 1-fin tap
Nns4 spp spb vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nps4 spp spb vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07

* clear
Nng1 gateb gate vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npg1 gateb gate vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* The counter clears one stage behind gateb, so done drops only once gateb holds ld low. Cleared
* first, done would let ld rise again while in sits low. 2 fins: clear pins of eight flops
Nnr1 clearn gateb vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npr1 clearn gateb vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07

* burst length
Nnl0 bl0b bl0 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npl0 bl0b bl0 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnl1 bl1b bl1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npl1 bl1b bl1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnl2 bl2b bl2 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npl2 bl2b bl2 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnl3 bl3b bl3 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npl3 bl3b bl3 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnz0 blz bl0 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnz1 blz bl1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnz2 blz bl2 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnz3 blz bl3 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npz0 blz bl0 pz1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npz1 pz1 bl1 pz2 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npz2 pz2 bl2 pz3 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npz3 pz3 bl3 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnz4 blnz blz vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npz4 blnz blz vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* cycle within a quad
Xp0 p0b spp spb clearn p0 p0b vdd vss dqs_gate_flop
Nnx1 p1d p0 p1b vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npx1 p1d p0b p1b vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnx2 p1d p0b p1 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npx2 p1d p0 p1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Xp1 p1d spp spb clearn p1 p1b vdd vss dqs_gate_flop

* quads, a ripple count with 600 ps to settle before it is compared
Xq0 q0b p1b p1 clearn q0 q0b vdd vss dqs_gate_flop
Xq1 q1b q0b q0 clearn q1 q1b vdd vss dqs_gate_flop
Xq2 q2b q1b q1 clearn q2 q2b vdd vss dqs_gate_flop
Xq3 q3b q2b q2 clearn q3 q3b vdd vss dqs_gate_flop

* quad count against bl
Nne0 x0 bl0 q0b vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npe0 x0 bl0b q0b vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnf0 x0 bl0b q0 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npf0 x0 bl0 q0 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nne1 x1 bl1 q1b vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npe1 x1 bl1b q1b vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnf1 x1 bl1b q1 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npf1 x1 bl1 q1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nne2 x2 bl2 q2b vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npe2 x2 bl2b q2b vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnf2 x2 bl2b q2 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npf2 x2 bl2 q2 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nne3 x3 bl3 q3b vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npe3 x3 bl3b q3b vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnf3 x3 bl3b q3 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npf3 x3 bl3 q3 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnm0 qeq x0 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnm1 qeq x1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnm2 qeq x2 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnm3 qeq x3 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npm0 qeq x0 pm1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npm1 pm1 x1 pm2 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npm2 pm2 x2 pm3 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npm3 pm3 x3 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* last quad, set on edge 4(bl+1)
Nnh0 fdb fl vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnh1 fdb p0 nh1 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnh2 nh1 p1 nh2 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnh3 nh2 qeq vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nph0 ph0 fl vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nph1 fdb p0 ph0 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nph2 fdb p1 ph0 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nph3 fdb qeq ph0 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnh4 fd fdb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nph4 fd fdb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Xfl fd spp spb clearn fl flb vdd vss dqs_gate_flop

* done, set on edge 4(bl+2)
Nnj0 ddb done vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnj1 ddb fl nj1 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnj2 nj1 p0 nj2 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnj3 nj2 p1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npj0 pj0 done vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npj1 ddb fl pj0 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npj2 ddb p0 pj0 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npj3 ddb p1 pj0 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnj4 dd ddb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npj4 dd ddb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Xdn dd spp spb clearn done doneb vdd vss dqs_gate_flop

* enable latch
Nnk0 ld gateb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk1 ld done nk1 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk2 nk1 blnz vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk0 pk0 gateb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk1 ld done pk0 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk2 ld blnz pk0 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk3 snb sn vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk3 snb sn vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnt1 ld sn lt vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npt1 ld snb lt vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnt2 ltb lt vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npt2 ltb lt vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnt3 lt snb nt3 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnt4 nt3 ltb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npt3 lt sn pt3 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npt4 pt3 ltb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 3 fins: both pass paths
Nnt5 en ltb vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07
Npt5 en ltb vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07
* wire load
Cw_na na vss {cwire*cscale}
Cw_na1 na1 vss {cwire*cscale}
Cw_en en vss {cwire*cscale}
Cw_ib ib vss {cwire*cscale}
Cw_nd1 nd1 vss {cwire*cscale}
Cw_sn sn vss {cwire*cscale}
Cw_sp sp vss {cwire*cscale}
Cw_spb spb vss {cwire*cscale}
Cw_spp spp vss {cwire*cscale}
Cw_gateb gateb vss {cwire*cscale}
Cw_clearn clearn vss {cwire*cscale}
Cw_bl0b bl0b vss {cwire*cscale}
Cw_bl1b bl1b vss {cwire*cscale}
Cw_bl2b bl2b vss {cwire*cscale}
Cw_bl3b bl3b vss {cwire*cscale}
Cw_blz blz vss {cwire*cscale}
Cw_pz1 pz1 vss {cwire*cscale}
Cw_pz2 pz2 vss {cwire*cscale}
Cw_pz3 pz3 vss {cwire*cscale}
Cw_blnz blnz vss {cwire*cscale}
Cw_p0b p0b vss {cwire*cscale}
Cw_p0 p0 vss {cwire*cscale}
Cw_p1d p1d vss {cwire*cscale}
Cw_p1b p1b vss {cwire*cscale}
Cw_p1 p1 vss {cwire*cscale}
Cw_q0b q0b vss {cwire*cscale}
Cw_q0 q0 vss {cwire*cscale}
Cw_q1b q1b vss {cwire*cscale}
Cw_q1 q1 vss {cwire*cscale}
Cw_q2b q2b vss {cwire*cscale}
Cw_q2 q2 vss {cwire*cscale}
Cw_q3b q3b vss {cwire*cscale}
Cw_q3 q3 vss {cwire*cscale}
Cw_x0 x0 vss {cwire*cscale}
Cw_x1 x1 vss {cwire*cscale}
Cw_x2 x2 vss {cwire*cscale}
Cw_x3 x3 vss {cwire*cscale}
Cw_qeq qeq vss {cwire*cscale}
Cw_pm1 pm1 vss {cwire*cscale}
Cw_pm2 pm2 vss {cwire*cscale}
Cw_pm3 pm3 vss {cwire*cscale}
Cw_fdb fdb vss {cwire*cscale}
Cw_fl fl vss {cwire*cscale}
Cw_nh1 nh1 vss {cwire*cscale}
Cw_nh2 nh2 vss {cwire*cscale}
Cw_ph0 ph0 vss {cwire*cscale}
Cw_fd fd vss {cwire*cscale}
Cw_flb flb vss {cwire*cscale}
Cw_ddb ddb vss {cwire*cscale}
Cw_done done vss {cwire*cscale}
Cw_nj1 nj1 vss {cwire*cscale}
Cw_nj2 nj2 vss {cwire*cscale}
Cw_pj0 pj0 vss {cwire*cscale}
Cw_dd dd vss {cwire*cscale}
Cw_doneb doneb vss {cwire*cscale}
Cw_ld ld vss {cwire*cscale}
Cw_nk1 nk1 vss {cwire*cscale}
Cw_pk0 pk0 vss {cwire*cscale}
Cw_snb snb vss {cwire*cscale}
Cw_lt lt vss {cwire*cscale}
Cw_ltb ltb vss {cwire*cscale}
Cw_nt3 nt3 vss {cwire*cscale}
Cw_pt3 pt3 vss {cwire*cscale}
.ends lawdq_dqs_gate
