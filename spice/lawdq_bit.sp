* lawdq bit slice: receiver, dummy gate, delay line, dummy byte buffer, four samplers and demuxes
.subckt lawdq_bit pad vref en rt0 rt1 rt2 rt3 rt4 rt5 c0 c1 c2 c3 c4 c5 cal
+ tq0 tq1 tq2 tq3 tq4 tqb0 tqb1 tqb2 tqb3 tqb4 te0 te1 te2 te3 te4 teb0 teb1 teb2 teb3 teb4
+ clk_q clk_qb clk_e clk_eb clk_d2 clk_d4 vmid
+ q0 q1 q2 q3 qb0 qb1 qb2 qb3 e0 e1 e2 e3 eb0 eb1 eb2 eb3 dq_d vdd vss load_n=48 load_p=64
Xrx pad vref en rt0 rt1 rt2 rt3 rt4 rt5 rx_out vdd vss lawdq_rx_dq

* path matching: the strobe gate's pass path and the byte buffer, copied
Xgate rx_out gate_out vdd vss lawdq_gate_dummy
Xdly gate_out c0 c1 c2 c3 c4 c5 dly_out vdd vss lawdq_dly
Xbuf dly_out dq_d vdd vss lawdq_clkbuf

* dummy fan-out: MOS gate load standing for the byte's clock pins that the strobe buffer drives
* No junction areas: source, drain and bulk sit on one rail, so the junctions carry no bias, and
* stating them slowed the ss_hot lane threefold.
Nldn vss dq_d vss vss nmos_rvt l=20n nfin={load_n}
Nldp vdd dq_d vdd vdd pmos_rvt l=20n nfin={load_p}

* samplers: data at clk_q and clk_qb, edges at clk_e and clk_eb
Xsq dq_d vmid clk_q cal tq0 tq1 tq2 tq3 tq4 sq sqn vdd vss lawdq_sa
Xsqb dq_d vmid clk_qb cal tqb0 tqb1 tqb2 tqb3 tqb4 sqb sqbn vdd vss lawdq_sa
Xse dq_d vmid clk_e cal te0 te1 te2 te3 te4 se sen vdd vss lawdq_sa
Xseb dq_d vmid clk_eb cal teb0 teb1 teb2 teb3 teb4 seb sebn vdd vss lawdq_sa

Xdq sq clk_q clk_d2 clk_d4 q0 q1 q2 q3 vdd vss lawdq_demux4
Xdqb sqb clk_qb clk_d2 clk_d4 qb0 qb1 qb2 qb3 vdd vss lawdq_demux4
Xde se clk_e clk_d2 clk_d4 e0 e1 e2 e3 vdd vss lawdq_demux4
Xdeb seb clk_eb clk_d2 clk_d4 eb0 eb1 eb2 eb3 vdd vss lawdq_demux4

Cw1 rx_out vss {cwire*cscale}
Cw2 gate_out vss {cwire*cscale}
Cw4 dly_out vss {cwire*cscale}
Cw5 dq_d vss {cwire*cscale}
Cw6 sq vss {cwire*cscale}
Cw7 sqb vss {cwire*cscale}
Cw8 se vss {cwire*cscale}
Cw9 seb vss {cwire*cscale}
Cw10 sqn vss {cwire*cscale}
Cw11 sqbn vss {cwire*cscale}
Cw12 sen vss {cwire*cscale}
Cw13 sebn vss {cwire*cscale}
.ends lawdq_bit
