* lawdq strobe slice: receiver, gate, replica delay, byte clock buffers, quadrature delay, divider
.subckt lawdq_strobe padp padn en st0 st1 st2 st3 st4 st5 gate bl0 bl1 bl2 bl3
+ sc0 sc1 sc2 sc3 sc4 sc5 qc0 qc1 qc2 qc3 qc4 qc5 rst
+ clk_e clk_eb clk_q clk_qb clk_d2 clk_d4 vdd vss
Xrx padp padn en st0 st1 st2 st3 st4 st5 rx_out rx_outb vdd vss lawdq_rx_dqs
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
