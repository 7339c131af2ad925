* lawdq strobe slice: receiver, gate, replica delay, byte clock buffers, quadrature delay, divider
.subckt lawdq_strobe padp padn en st0 st1 st2 st3 st4 st5 gate bl0 bl1 bl2 bl3
+ sc0 sc1 sc2 sc3 sc4 sc5 qc0 qc1 qc2 qc3 qc4 qc5 rst
+ clk_e clk_eb clk_q clk_qb clk_d2 clk_d4 vdd vss
+ dqs_p1=0 dqs_p2=0 dqs_n1=0 dqs_n2=0 dqs_x1=0 dqs_x2=0 dqs_ma1=0 dqs_ma2=0
+ dqs_mb1=0 dqs_mb2=0 dqs_pm1=0 dqs_pm2=0 dqs_pa=0 dqs_pb=0 dqs_t0=0 dqs_t1=0
+ dqs_t2=0 dqs_t3=0 dqs_t4=0
Xrx padp padn en st0 st1 st2 st3 st4 st5 rx_out rx_outb vdd vss lawdq_rx_dqs
+ dvt_p1={dqs_p1} dvt_p2={dqs_p2} dvt_n1={dqs_n1} dvt_n2={dqs_n2} dvt_x1={dqs_x1} dvt_x2={dqs_x2}
+ dvt_ma1={dqs_ma1} dvt_ma2={dqs_ma2} dvt_mb1={dqs_mb1} dvt_mb2={dqs_mb2} dvt_pm1={dqs_pm1} dvt_pm2={dqs_pm2}
+ dvt_pa={dqs_pa} dvt_pb={dqs_pb} dvt_t0={dqs_t0} dvt_t1={dqs_t1} dvt_t2={dqs_t2} dvt_t3={dqs_t3}
+ dvt_t4={dqs_t4}
Xgate rx_out rx_outb gate bl0 bl1 bl2 bl3 gate_out gate_outb vdd vss lawdq_dqs_gate

* replica delay lines, one per rail, on the strobe code
Xdly gate_out sc0 sc1 sc2 sc3 sc4 sc5 dly_out vdd vss lawdq_dly
Xdlyb gate_outb sc0 sc1 sc2 sc3 sc4 sc5 dly_outb vdd vss lawdq_dly

Xbuf dly_out clk_e vdd vss lawdq_clkbuf
Xbufb dly_outb clk_eb vdd vss lawdq_clkbuf
Xqdly clk_e clk_eb qc0 qc1 qc2 qc3 qc4 qc5 clk_q clk_qb vdd vss lawdq_qdly
Xdiv clk_e rst clk_d2 clk_d4 vdd vss lawdq_div4

Cw1 rx_out vss {cwire*cscale}
Cw2 rx_outb vss {cwire*cscale}
Cw3 gate_out vss {cwire*cscale}
Cw4 gate_outb vss {cwire*cscale}
Cw5 dly_out vss {cwire*cscale}
Cw6 dly_outb vss {cwire*cscale}
.ends lawdq_strobe
