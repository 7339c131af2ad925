* lawdq bit slice: receiver, dummy gate, delay line, DQ buffer, four samplers and demuxes
.subckt lawdq_bit pad vref en rt0 rt1 rt2 rt3 rt4 rt5 c0 c1 c2 c3 c4 c5 cal
+ tq0 tq1 tq2 tq3 tq4 tqb0 tqb1 tqb2 tqb3 tqb4 te0 te1 te2 te3 te4 teb0 teb1 teb2 teb3 teb4
+ clk_q clk_qb clk_e clk_eb rst vmid
+ q0 q1 q2 q3 qb0 qb1 qb2 qb3 e0 e1 e2 e3 eb0 eb1 eb2 eb3 dq_d dq_db vdd vss load_n=48 load_p=64
+ rx_p1=0 rx_p2=0 rx_r1=0 rx_r2=0 rx_q1=0 rx_q2=0 rx_n1=0 rx_n2=0 rx_x1=0 rx_x2=0
+ rx_ma1=0 rx_ma2=0 rx_mb1=0 rx_mb2=0 rx_pm1=0 rx_pm2=0 rx_pa=0 rx_pb=0
+ q_inp=0 q_inn=0 q_trp=0 q_trn=0 q_lnp=0 q_lnn=0 q_lpp=0 q_lpn=0
+ qb_inp=0 qb_inn=0 qb_trp=0 qb_trn=0 qb_lnp=0 qb_lnn=0 qb_lpp=0 qb_lpn=0
+ e_inp=0 e_inn=0 e_trp=0 e_trn=0 e_lnp=0 e_lnn=0 e_lpp=0 e_lpn=0
+ eb_inp=0 eb_inn=0 eb_trp=0 eb_trn=0 eb_lnp=0 eb_lnn=0 eb_lpp=0 eb_lpn=0

* the mismatch draw reaches every matched device through the parameters above
Xrx pad vref en rt0 rt1 rt2 rt3 rt4 rt5 rx_out vdd vss lawdq_rx_dq
+ dvt_p1={rx_p1} dvt_p2={rx_p2} dvt_r1={rx_r1} dvt_r2={rx_r2} dvt_q1={rx_q1} dvt_q2={rx_q2}
+ dvt_n1={rx_n1} dvt_n2={rx_n2} dvt_x1={rx_x1} dvt_x2={rx_x2} dvt_ma1={rx_ma1} dvt_ma2={rx_ma2}
+ dvt_mb1={rx_mb1} dvt_mb2={rx_mb2} dvt_pm1={rx_pm1} dvt_pm2={rx_pm2} dvt_pa={rx_pa} dvt_pb={rx_pb}

* path matching: the strobe gate's pass path copied, and the DQ copy of the byte buffer
Xgate rx_out gate_out vdd vss lawdq_gate_dummy
Xdly gate_out c0 c1 c2 c3 c4 c5 dly_out vdd vss lawdq_dly
Xbuf dly_out dq_d dq_db vdd vss lawdq_dqbuf

* dummy fan-out: MOS gate load standing for the byte's clock pins that the strobe buffer drives,
* the same on dq_db so that the two rails stay aligned
* No junction areas: source, drain and bulk sit on one rail, so the junctions carry no bias, and
* stating them slowed the ss_hot lane threefold.
Nldn vss dq_d vss vss nmos_rvt l=20n nfin={load_n}
Nldp vdd dq_d vdd vdd pmos_rvt l=20n nfin={load_p}
Nldbn vss dq_db vss vss nmos_rvt l=20n nfin={load_n}
Nldbp vdd dq_db vdd vdd pmos_rvt l=20n nfin={load_p}

* samplers: data at clk_q and clk_qb, edges at clk_e and clk_eb
Xsq dq_d dq_db vmid clk_q cal tq0 tq1 tq2 tq3 tq4 sq sqn vdd vss lawdq_sa
+ dvt_inp={q_inp} dvt_inn={q_inn} dvt_trp={q_trp} dvt_trn={q_trn}
+ dvt_lnp={q_lnp} dvt_lnn={q_lnn} dvt_lpp={q_lpp} dvt_lpn={q_lpn}
Xsqb dq_d dq_db vmid clk_qb cal tqb0 tqb1 tqb2 tqb3 tqb4 sqb sqbn vdd vss lawdq_sa
+ dvt_inp={qb_inp} dvt_inn={qb_inn} dvt_trp={qb_trp} dvt_trn={qb_trn}
+ dvt_lnp={qb_lnp} dvt_lnn={qb_lnn} dvt_lpp={qb_lpp} dvt_lpn={qb_lpn}
Xse dq_d dq_db vmid clk_e cal te0 te1 te2 te3 te4 se sen vdd vss lawdq_sa
+ dvt_inp={e_inp} dvt_inn={e_inn} dvt_trp={e_trp} dvt_trn={e_trn}
+ dvt_lnp={e_lnp} dvt_lnn={e_lnn} dvt_lpp={e_lpp} dvt_lpn={e_lpn}
Xseb dq_d dq_db vmid clk_eb cal teb0 teb1 teb2 teb3 teb4 seb sebn vdd vss lawdq_sa
+ dvt_inp={eb_inp} dvt_inn={eb_inn} dvt_trp={eb_trp} dvt_trn={eb_trn}
+ dvt_lnp={eb_lnp} dvt_lnn={eb_lnn} dvt_lpp={eb_lpp} dvt_lpn={eb_lpn}

Xdq sq clk_q rst q0 q1 q2 q3 vdd vss lawdq_demux4
Xdqb sqb clk_qb rst qb0 qb1 qb2 qb3 vdd vss lawdq_demux4
Xde se clk_e rst e0 e1 e2 e3 vdd vss lawdq_demux4
Xdeb seb clk_eb rst eb0 eb1 eb2 eb3 vdd vss lawdq_demux4

Cw1 rx_out vss {cwire*cscale}
Cw2 gate_out vss {cwire*cscale}
Cw4 dly_out vss {cwire*cscale}
Cw5 dq_d vss {cwire*cscale}
Cw14 dq_db vss {cwire*cscale}
Cw6 sq vss {cwire*cscale}
Cw7 sqb vss {cwire*cscale}
Cw8 se vss {cwire*cscale}
Cw9 seb vss {cwire*cscale}
Cw10 sqn vss {cwire*cscale}
Cw11 sqbn vss {cwire*cscale}
Cw12 sen vss {cwire*cscale}
Cw13 sebn vss {cwire*cscale}
Cw15 clk_q vss {cwire*cscale}
Cw16 clk_qb vss {cwire*cscale}
Cw17 clk_e vss {cwire*cscale}
Cw18 clk_eb vss {cwire*cscale}
.ends lawdq_bit
