* lawdq_div4: word clocks for the byte, divided from clk_e
.subckt lawdq_div4 clk rst clk_d2 clk_d4 vdd vss

* Both bits count on the falling edge of clk and are cleared while rst is high. After rst
* falls, clk_d2 rises on the falling edge of cycle 0 (the first preamble cycle), clk_d4 rises
* on that of cycle 1 and falls on cycles 3, 7, 11 and so on. The retimer takes word j of a
* burst on falling edge j+2, so the phase must not change.

* static flip-flop, takes d on the rising edge of ck, cleared while rn is low
.subckt div4_flop d ck ckb rn q qb vdd vss
* master, open while ck is low, which is the strobe's short first preamble pulse
* 2 fins: d reaches m within a 31 ps pulse on ck at ss_hot
Nnt1 d ckb m vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npt1 d ck m vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nna1 mb m na1 vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins in series: mb falls early in m's rise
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
* The keeper takes s through its own inverter, which carries no other load, so q's fan-out
* never slows it.
Nns sb s vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nps sb s vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk2a s ckb k2n vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk2b k2n sb k2c vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk2c k2c rn vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ off while cleared, so Npr alone sets s
Npk2a s ck k2p vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk2b k2p sb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npr s rn vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2 fins: qb, the output stage and the next bit's select gates
Nnq q s vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npq q s vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
* 2 fins: the 2-fin master gate of its own flop or the next bit's select
Nnb1 qb q vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npb1 qb q vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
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
.ends div4_flop

* clear, 2 fins: four clear gates in each flop
Nnr1 rstn rst vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npr1 rstn rst vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07

* falling edge of clk
Nnc1 clkn clk vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npc1 clkn clk vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nnc2 clkp clkn vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npc2 clkp clkn vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07

* two-bit counter, both bits on the same edge
Xf2 d2b clkn clkp rstn d2 d2b vdd vss div4_flop
Nnx1 d4d d2 d4b vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npx1 d4d d2b d4b vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnx2 d4d d2b d4 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npx2 d4d d2 d4 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Xf4 d4d clkn clkp rstn d4 d4b vdd vss div4_flop

* outputs, equal paths so that clk_d2 and clk_d4 move together
Nno1 o2 d2 vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npo1 o2 d2 vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
* 6 fins: 32 demultiplexers and the retimer
Nno2 clk_d2 o2 vss vss nmos_rvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-07 pdej=3.92e-07
Npo2 clk_d2 o2 vdd vdd pmos_rvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-07 pdej=3.92e-07
Nno3 o4 d4 vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npo3 o4 d4 vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nno4 clk_d4 o4 vss vss nmos_rvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-07 pdej=3.92e-07
Npo4 clk_d4 o4 vdd vdd pmos_rvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-07 pdej=3.92e-07
* wire load
Cw_rstn rstn vss {cwire*cscale}
Cw_clkn clkn vss {cwire*cscale}
Cw_clkp clkp vss {cwire*cscale}
Cw_d2b d2b vss {cwire*cscale}
Cw_d2 d2 vss {cwire*cscale}
Cw_d4d d4d vss {cwire*cscale}
Cw_d4b d4b vss {cwire*cscale}
Cw_d4 d4 vss {cwire*cscale}
Cw_o2 o2 vss {cwire*cscale}
Cw_o4 o4 vss {cwire*cscale}
.ends lawdq_div4
