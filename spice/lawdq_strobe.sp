* lawdq strobe slice: receiver, gate, replica delay, byte clock buffers, quadrature delay and its master, divider
.subckt lawdq_strobe padp padn en st0 st1 st2 st3 st4 st5 gate bl0 bl1 bl2 bl3
+ sc0 sc1 sc2 sc3 sc4 sc5 qc0 qc1 qc2 qc3 qc4 qc5 rst
+ clk_e clk_eb clk_q clk_qb clk_d2 clk_d4 vdd vss
+ dqs_p1=0 dqs_p2=0 dqs_n1=0 dqs_n2=0 dqs_x1=0 dqs_x2=0 dqs_ma1=0 dqs_ma2=0
+ dqs_mb1=0 dqs_mb2=0 dqs_pm1=0 dqs_pm2=0 dqs_pa=0 dqs_pb=0 dqs_t0=0 dqs_t1=0
+ dqs_t2=0 dqs_t3=0 dqs_t4=0
+ gate_na1=0 gate_na2=0 gate_pa1=0 gate_nb1=0 gate_pb1=0 gate_nc1=0 gate_pc1=0 gate_nd1=0 gate_nd2=0
+ gate_pd1=0
+ dly_drive_n=0 dly_drive_p=0 dly_restore_n=0 dly_restore_p=0 dly_output_n=0 dly_output_p=0
+ dly_stage1a_n=0 dly_stage1a_p=0 dly_stage1b_n=0 dly_stage1b_p=0 dly_stage2a_n=0 dly_stage2a_p=0
+ dly_stage2b_n=0 dly_stage2b_p=0 dly_stage3a_n=0 dly_stage3a_p=0 dly_stage3b_n=0 dly_stage3b_p=0
+ dly_stage4a_n=0 dly_stage4a_p=0 dly_stage4b_n=0 dly_stage4b_p=0 dly_stage5a_n=0 dly_stage5a_p=0
+ dly_stage5b_n=0 dly_stage5b_p=0 dly_stage6a_n=0 dly_stage6a_p=0 dly_stage6b_n=0 dly_stage6b_p=0
+ dly_stage7a_n=0 dly_stage7a_p=0 dly_stage7b_n=0 dly_stage7b_p=0 dly_mux10a_in_p=0
+ dly_mux10a_en_p=0 dly_mux10a_en_n=0 dly_mux10a_in_n=0 dly_mux10b_in_p=0 dly_mux10b_en_p=0
+ dly_mux10b_en_n=0 dly_mux10b_in_n=0 dly_mux11a_in_p=0 dly_mux11a_en_p=0 dly_mux11a_en_n=0
+ dly_mux11a_in_n=0 dly_mux11b_in_p=0 dly_mux11b_en_p=0 dly_mux11b_en_n=0 dly_mux11b_in_n=0
+ dly_mux12a_in_p=0 dly_mux12a_en_p=0 dly_mux12a_en_n=0 dly_mux12a_in_n=0 dly_mux12b_in_p=0
+ dly_mux12b_en_p=0 dly_mux12b_en_n=0 dly_mux12b_in_n=0 dly_mux13a_in_p=0 dly_mux13a_en_p=0
+ dly_mux13a_en_n=0 dly_mux13a_in_n=0 dly_mux13b_in_p=0 dly_mux13b_en_p=0 dly_mux13b_en_n=0
+ dly_mux13b_in_n=0 dly_mux20a_in_p=0 dly_mux20a_en_p=0 dly_mux20a_en_n=0 dly_mux20a_in_n=0
+ dly_mux20b_in_p=0 dly_mux20b_en_p=0 dly_mux20b_en_n=0 dly_mux20b_in_n=0 dly_mux21a_in_p=0
+ dly_mux21a_en_p=0 dly_mux21a_en_n=0 dly_mux21a_in_n=0 dly_mux21b_in_p=0 dly_mux21b_en_p=0
+ dly_mux21b_en_n=0 dly_mux21b_in_n=0 dly_mux30a_in_p=0 dly_mux30a_en_p=0 dly_mux30a_en_n=0
+ dly_mux30a_in_n=0 dly_mux30b_in_p=0 dly_mux30b_en_p=0 dly_mux30b_en_n=0 dly_mux30b_in_n=0
+ dlyb_drive_n=0 dlyb_drive_p=0 dlyb_restore_n=0 dlyb_restore_p=0 dlyb_output_n=0 dlyb_output_p=0
+ dlyb_stage1a_n=0 dlyb_stage1a_p=0 dlyb_stage1b_n=0 dlyb_stage1b_p=0 dlyb_stage2a_n=0
+ dlyb_stage2a_p=0 dlyb_stage2b_n=0 dlyb_stage2b_p=0 dlyb_stage3a_n=0 dlyb_stage3a_p=0
+ dlyb_stage3b_n=0 dlyb_stage3b_p=0 dlyb_stage4a_n=0 dlyb_stage4a_p=0 dlyb_stage4b_n=0
+ dlyb_stage4b_p=0 dlyb_stage5a_n=0 dlyb_stage5a_p=0 dlyb_stage5b_n=0 dlyb_stage5b_p=0
+ dlyb_stage6a_n=0 dlyb_stage6a_p=0 dlyb_stage6b_n=0 dlyb_stage6b_p=0 dlyb_stage7a_n=0
+ dlyb_stage7a_p=0 dlyb_stage7b_n=0 dlyb_stage7b_p=0 dlyb_mux10a_in_p=0 dlyb_mux10a_en_p=0
+ dlyb_mux10a_en_n=0 dlyb_mux10a_in_n=0 dlyb_mux10b_in_p=0 dlyb_mux10b_en_p=0 dlyb_mux10b_en_n=0
+ dlyb_mux10b_in_n=0 dlyb_mux11a_in_p=0 dlyb_mux11a_en_p=0 dlyb_mux11a_en_n=0 dlyb_mux11a_in_n=0
+ dlyb_mux11b_in_p=0 dlyb_mux11b_en_p=0 dlyb_mux11b_en_n=0 dlyb_mux11b_in_n=0 dlyb_mux12a_in_p=0
+ dlyb_mux12a_en_p=0 dlyb_mux12a_en_n=0 dlyb_mux12a_in_n=0 dlyb_mux12b_in_p=0 dlyb_mux12b_en_p=0
+ dlyb_mux12b_en_n=0 dlyb_mux12b_in_n=0 dlyb_mux13a_in_p=0 dlyb_mux13a_en_p=0 dlyb_mux13a_en_n=0
+ dlyb_mux13a_in_n=0 dlyb_mux13b_in_p=0 dlyb_mux13b_en_p=0 dlyb_mux13b_en_n=0 dlyb_mux13b_in_n=0
+ dlyb_mux20a_in_p=0 dlyb_mux20a_en_p=0 dlyb_mux20a_en_n=0 dlyb_mux20a_in_n=0 dlyb_mux20b_in_p=0
+ dlyb_mux20b_en_p=0 dlyb_mux20b_en_n=0 dlyb_mux20b_in_n=0 dlyb_mux21a_in_p=0 dlyb_mux21a_en_p=0
+ dlyb_mux21a_en_n=0 dlyb_mux21a_in_n=0 dlyb_mux21b_in_p=0 dlyb_mux21b_en_p=0 dlyb_mux21b_en_n=0
+ dlyb_mux21b_in_n=0 dlyb_mux30a_in_p=0 dlyb_mux30a_en_p=0 dlyb_mux30a_en_n=0 dlyb_mux30a_in_n=0
+ dlyb_mux30b_in_p=0 dlyb_mux30b_en_p=0 dlyb_mux30b_en_n=0 dlyb_mux30b_in_n=0
+ buf_input_n=0 buf_input_p=0 buf_output_n=0 buf_output_p=0
+ bufb_input_n=0 bufb_input_p=0 bufb_output_n=0 bufb_output_p=0
+ qdly_drive1_n=0 qdly_drive1_p=0 qdly_drive2_n=0 qdly_drive2_p=0 qdly_predrive_n=0
+ qdly_predrive_p=0 qdly_output_n=0 qdly_output_p=0 qdly_drive1b_n=0 qdly_drive1b_p=0
+ qdly_drive2b_n=0 qdly_drive2b_p=0 qdly_predriveb_n=0 qdly_predriveb_p=0 qdly_outputb_n=0
+ qdly_outputb_p=0
+ master1_drive1_n=0 master1_drive1_p=0 master1_drive2_n=0 master1_drive2_p=0 master1_predrive_n=0
+ master1_predrive_p=0 master1_output_n=0 master1_output_p=0 master1_drive1b_n=0 master1_drive1b_p=0
+ master1_drive2b_n=0 master1_drive2b_p=0 master1_predriveb_n=0 master1_predriveb_p=0
+ master1_outputb_n=0 master1_outputb_p=0
+ master2_drive1_n=0 master2_drive1_p=0 master2_drive2_n=0 master2_drive2_p=0 master2_predrive_n=0
+ master2_predrive_p=0 master2_output_n=0 master2_output_p=0 master2_drive1b_n=0 master2_drive1b_p=0
+ master2_drive2b_n=0 master2_drive2b_p=0 master2_predriveb_n=0 master2_predriveb_p=0
+ master2_outputb_n=0 master2_outputb_p=0
+ clock_n=22 clock_p=8
Xrx padp padn en st0 st1 st2 st3 st4 st5 rx_out rx_outb vdd vss lawdq_rx_dqs
+ dvt_p1={dqs_p1} dvt_p2={dqs_p2} dvt_n1={dqs_n1} dvt_n2={dqs_n2} dvt_x1={dqs_x1} dvt_x2={dqs_x2}
+ dvt_ma1={dqs_ma1} dvt_ma2={dqs_ma2} dvt_mb1={dqs_mb1} dvt_mb2={dqs_mb2} dvt_pm1={dqs_pm1} dvt_pm2={dqs_pm2}
+ dvt_pa={dqs_pa} dvt_pb={dqs_pb} dvt_t0={dqs_t0} dvt_t1={dqs_t1} dvt_t2={dqs_t2} dvt_t3={dqs_t3}
+ dvt_t4={dqs_t4}
Xgate rx_out rx_outb gate bl0 bl1 bl2 bl3 gate_out gate_outb vdd vss lawdq_dqs_gate
+ dvt_na1={gate_na1} dvt_na2={gate_na2} dvt_pa1={gate_pa1} dvt_nb1={gate_nb1} dvt_pb1={gate_pb1}
+ dvt_nc1={gate_nc1} dvt_pc1={gate_pc1} dvt_nd1={gate_nd1} dvt_nd2={gate_nd2} dvt_pd1={gate_pd1}

* replica delay lines, one per rail, on the strobe code
Xdly gate_out sc0 sc1 sc2 sc3 sc4 sc5 dly_out vdd vss lawdq_dly
+ dvt_drive_n={dly_drive_n} dvt_drive_p={dly_drive_p} dvt_restore_n={dly_restore_n}
+ dvt_restore_p={dly_restore_p} dvt_output_n={dly_output_n} dvt_output_p={dly_output_p}
+ dvt_stage1a_n={dly_stage1a_n} dvt_stage1a_p={dly_stage1a_p} dvt_stage1b_n={dly_stage1b_n}
+ dvt_stage1b_p={dly_stage1b_p} dvt_stage2a_n={dly_stage2a_n} dvt_stage2a_p={dly_stage2a_p}
+ dvt_stage2b_n={dly_stage2b_n} dvt_stage2b_p={dly_stage2b_p} dvt_stage3a_n={dly_stage3a_n}
+ dvt_stage3a_p={dly_stage3a_p} dvt_stage3b_n={dly_stage3b_n} dvt_stage3b_p={dly_stage3b_p}
+ dvt_stage4a_n={dly_stage4a_n} dvt_stage4a_p={dly_stage4a_p} dvt_stage4b_n={dly_stage4b_n}
+ dvt_stage4b_p={dly_stage4b_p} dvt_stage5a_n={dly_stage5a_n} dvt_stage5a_p={dly_stage5a_p}
+ dvt_stage5b_n={dly_stage5b_n} dvt_stage5b_p={dly_stage5b_p} dvt_stage6a_n={dly_stage6a_n}
+ dvt_stage6a_p={dly_stage6a_p} dvt_stage6b_n={dly_stage6b_n} dvt_stage6b_p={dly_stage6b_p}
+ dvt_stage7a_n={dly_stage7a_n} dvt_stage7a_p={dly_stage7a_p} dvt_stage7b_n={dly_stage7b_n}
+ dvt_stage7b_p={dly_stage7b_p} dvt_mux10a_in_p={dly_mux10a_in_p} dvt_mux10a_en_p={dly_mux10a_en_p}
+ dvt_mux10a_en_n={dly_mux10a_en_n} dvt_mux10a_in_n={dly_mux10a_in_n}
+ dvt_mux10b_in_p={dly_mux10b_in_p} dvt_mux10b_en_p={dly_mux10b_en_p}
+ dvt_mux10b_en_n={dly_mux10b_en_n} dvt_mux10b_in_n={dly_mux10b_in_n}
+ dvt_mux11a_in_p={dly_mux11a_in_p} dvt_mux11a_en_p={dly_mux11a_en_p}
+ dvt_mux11a_en_n={dly_mux11a_en_n} dvt_mux11a_in_n={dly_mux11a_in_n}
+ dvt_mux11b_in_p={dly_mux11b_in_p} dvt_mux11b_en_p={dly_mux11b_en_p}
+ dvt_mux11b_en_n={dly_mux11b_en_n} dvt_mux11b_in_n={dly_mux11b_in_n}
+ dvt_mux12a_in_p={dly_mux12a_in_p} dvt_mux12a_en_p={dly_mux12a_en_p}
+ dvt_mux12a_en_n={dly_mux12a_en_n} dvt_mux12a_in_n={dly_mux12a_in_n}
+ dvt_mux12b_in_p={dly_mux12b_in_p} dvt_mux12b_en_p={dly_mux12b_en_p}
+ dvt_mux12b_en_n={dly_mux12b_en_n} dvt_mux12b_in_n={dly_mux12b_in_n}
+ dvt_mux13a_in_p={dly_mux13a_in_p} dvt_mux13a_en_p={dly_mux13a_en_p}
+ dvt_mux13a_en_n={dly_mux13a_en_n} dvt_mux13a_in_n={dly_mux13a_in_n}
+ dvt_mux13b_in_p={dly_mux13b_in_p} dvt_mux13b_en_p={dly_mux13b_en_p}
+ dvt_mux13b_en_n={dly_mux13b_en_n} dvt_mux13b_in_n={dly_mux13b_in_n}
+ dvt_mux20a_in_p={dly_mux20a_in_p} dvt_mux20a_en_p={dly_mux20a_en_p}
+ dvt_mux20a_en_n={dly_mux20a_en_n} dvt_mux20a_in_n={dly_mux20a_in_n}
+ dvt_mux20b_in_p={dly_mux20b_in_p} dvt_mux20b_en_p={dly_mux20b_en_p}
+ dvt_mux20b_en_n={dly_mux20b_en_n} dvt_mux20b_in_n={dly_mux20b_in_n}
+ dvt_mux21a_in_p={dly_mux21a_in_p} dvt_mux21a_en_p={dly_mux21a_en_p}
+ dvt_mux21a_en_n={dly_mux21a_en_n} dvt_mux21a_in_n={dly_mux21a_in_n}
+ dvt_mux21b_in_p={dly_mux21b_in_p} dvt_mux21b_en_p={dly_mux21b_en_p}
+ dvt_mux21b_en_n={dly_mux21b_en_n} dvt_mux21b_in_n={dly_mux21b_in_n}
+ dvt_mux30a_in_p={dly_mux30a_in_p} dvt_mux30a_en_p={dly_mux30a_en_p}
+ dvt_mux30a_en_n={dly_mux30a_en_n} dvt_mux30a_in_n={dly_mux30a_in_n}
+ dvt_mux30b_in_p={dly_mux30b_in_p} dvt_mux30b_en_p={dly_mux30b_en_p}
+ dvt_mux30b_en_n={dly_mux30b_en_n} dvt_mux30b_in_n={dly_mux30b_in_n}
Xdlyb gate_outb sc0 sc1 sc2 sc3 sc4 sc5 dly_outb vdd vss lawdq_dly
+ dvt_drive_n={dlyb_drive_n} dvt_drive_p={dlyb_drive_p} dvt_restore_n={dlyb_restore_n}
+ dvt_restore_p={dlyb_restore_p} dvt_output_n={dlyb_output_n} dvt_output_p={dlyb_output_p}
+ dvt_stage1a_n={dlyb_stage1a_n} dvt_stage1a_p={dlyb_stage1a_p} dvt_stage1b_n={dlyb_stage1b_n}
+ dvt_stage1b_p={dlyb_stage1b_p} dvt_stage2a_n={dlyb_stage2a_n} dvt_stage2a_p={dlyb_stage2a_p}
+ dvt_stage2b_n={dlyb_stage2b_n} dvt_stage2b_p={dlyb_stage2b_p} dvt_stage3a_n={dlyb_stage3a_n}
+ dvt_stage3a_p={dlyb_stage3a_p} dvt_stage3b_n={dlyb_stage3b_n} dvt_stage3b_p={dlyb_stage3b_p}
+ dvt_stage4a_n={dlyb_stage4a_n} dvt_stage4a_p={dlyb_stage4a_p} dvt_stage4b_n={dlyb_stage4b_n}
+ dvt_stage4b_p={dlyb_stage4b_p} dvt_stage5a_n={dlyb_stage5a_n} dvt_stage5a_p={dlyb_stage5a_p}
+ dvt_stage5b_n={dlyb_stage5b_n} dvt_stage5b_p={dlyb_stage5b_p} dvt_stage6a_n={dlyb_stage6a_n}
+ dvt_stage6a_p={dlyb_stage6a_p} dvt_stage6b_n={dlyb_stage6b_n} dvt_stage6b_p={dlyb_stage6b_p}
+ dvt_stage7a_n={dlyb_stage7a_n} dvt_stage7a_p={dlyb_stage7a_p} dvt_stage7b_n={dlyb_stage7b_n}
+ dvt_stage7b_p={dlyb_stage7b_p} dvt_mux10a_in_p={dlyb_mux10a_in_p}
+ dvt_mux10a_en_p={dlyb_mux10a_en_p} dvt_mux10a_en_n={dlyb_mux10a_en_n}
+ dvt_mux10a_in_n={dlyb_mux10a_in_n} dvt_mux10b_in_p={dlyb_mux10b_in_p}
+ dvt_mux10b_en_p={dlyb_mux10b_en_p} dvt_mux10b_en_n={dlyb_mux10b_en_n}
+ dvt_mux10b_in_n={dlyb_mux10b_in_n} dvt_mux11a_in_p={dlyb_mux11a_in_p}
+ dvt_mux11a_en_p={dlyb_mux11a_en_p} dvt_mux11a_en_n={dlyb_mux11a_en_n}
+ dvt_mux11a_in_n={dlyb_mux11a_in_n} dvt_mux11b_in_p={dlyb_mux11b_in_p}
+ dvt_mux11b_en_p={dlyb_mux11b_en_p} dvt_mux11b_en_n={dlyb_mux11b_en_n}
+ dvt_mux11b_in_n={dlyb_mux11b_in_n} dvt_mux12a_in_p={dlyb_mux12a_in_p}
+ dvt_mux12a_en_p={dlyb_mux12a_en_p} dvt_mux12a_en_n={dlyb_mux12a_en_n}
+ dvt_mux12a_in_n={dlyb_mux12a_in_n} dvt_mux12b_in_p={dlyb_mux12b_in_p}
+ dvt_mux12b_en_p={dlyb_mux12b_en_p} dvt_mux12b_en_n={dlyb_mux12b_en_n}
+ dvt_mux12b_in_n={dlyb_mux12b_in_n} dvt_mux13a_in_p={dlyb_mux13a_in_p}
+ dvt_mux13a_en_p={dlyb_mux13a_en_p} dvt_mux13a_en_n={dlyb_mux13a_en_n}
+ dvt_mux13a_in_n={dlyb_mux13a_in_n} dvt_mux13b_in_p={dlyb_mux13b_in_p}
+ dvt_mux13b_en_p={dlyb_mux13b_en_p} dvt_mux13b_en_n={dlyb_mux13b_en_n}
+ dvt_mux13b_in_n={dlyb_mux13b_in_n} dvt_mux20a_in_p={dlyb_mux20a_in_p}
+ dvt_mux20a_en_p={dlyb_mux20a_en_p} dvt_mux20a_en_n={dlyb_mux20a_en_n}
+ dvt_mux20a_in_n={dlyb_mux20a_in_n} dvt_mux20b_in_p={dlyb_mux20b_in_p}
+ dvt_mux20b_en_p={dlyb_mux20b_en_p} dvt_mux20b_en_n={dlyb_mux20b_en_n}
+ dvt_mux20b_in_n={dlyb_mux20b_in_n} dvt_mux21a_in_p={dlyb_mux21a_in_p}
+ dvt_mux21a_en_p={dlyb_mux21a_en_p} dvt_mux21a_en_n={dlyb_mux21a_en_n}
+ dvt_mux21a_in_n={dlyb_mux21a_in_n} dvt_mux21b_in_p={dlyb_mux21b_in_p}
+ dvt_mux21b_en_p={dlyb_mux21b_en_p} dvt_mux21b_en_n={dlyb_mux21b_en_n}
+ dvt_mux21b_in_n={dlyb_mux21b_in_n} dvt_mux30a_in_p={dlyb_mux30a_in_p}
+ dvt_mux30a_en_p={dlyb_mux30a_en_p} dvt_mux30a_en_n={dlyb_mux30a_en_n}
+ dvt_mux30a_in_n={dlyb_mux30a_in_n} dvt_mux30b_in_p={dlyb_mux30b_in_p}
+ dvt_mux30b_en_p={dlyb_mux30b_en_p} dvt_mux30b_en_n={dlyb_mux30b_en_n}
+ dvt_mux30b_in_n={dlyb_mux30b_in_n}

Xbuf dly_out clk_e vdd vss lawdq_clkbuf
+ dvt_input_n={buf_input_n} dvt_input_p={buf_input_p} dvt_output_n={buf_output_n}
+ dvt_output_p={buf_output_p}
Xbufb dly_outb clk_eb vdd vss lawdq_clkbuf
+ dvt_input_n={bufb_input_n} dvt_input_p={bufb_input_p} dvt_output_n={bufb_output_n}
+ dvt_output_p={bufb_output_p}
Xqdly clk_e clk_eb qc0 qc1 qc2 qc3 qc4 qc5 clk_q clk_qb vdd vss lawdq_qdly
+ dvt_drive1_n={qdly_drive1_n} dvt_drive1_p={qdly_drive1_p} dvt_drive2_n={qdly_drive2_n}
+ dvt_drive2_p={qdly_drive2_p} dvt_predrive_n={qdly_predrive_n} dvt_predrive_p={qdly_predrive_p}
+ dvt_output_n={qdly_output_n} dvt_output_p={qdly_output_p} dvt_drive1b_n={qdly_drive1b_n}
+ dvt_drive1b_p={qdly_drive1b_p} dvt_drive2b_n={qdly_drive2b_n} dvt_drive2b_p={qdly_drive2b_p}
+ dvt_predriveb_n={qdly_predriveb_n} dvt_predriveb_p={qdly_predriveb_p}
+ dvt_outputb_n={qdly_outputb_n} dvt_outputb_p={qdly_outputb_p}
Xdiv clk_e rst clk_d2 clk_d4 vdd vss lawdq_div4

* qdly master: two copies in series from clk_e on the working code, the second raced against clk_eb
* by a sampler clocked on clk_eb, as the lock bench has it. The logic's lock search and the
* detector's trim are the model's, so the trim sits at zero and the decision goes nowhere.
Xmaster1 clk_e clk_eb qc0 qc1 qc2 qc3 qc4 qc5 master_q master_qb vdd vss lawdq_qdly
+ dvt_drive1_n={master1_drive1_n} dvt_drive1_p={master1_drive1_p} dvt_drive2_n={master1_drive2_n}
+ dvt_drive2_p={master1_drive2_p} dvt_predrive_n={master1_predrive_n}
+ dvt_predrive_p={master1_predrive_p} dvt_output_n={master1_output_n}
+ dvt_output_p={master1_output_p} dvt_drive1b_n={master1_drive1b_n}
+ dvt_drive1b_p={master1_drive1b_p} dvt_drive2b_n={master1_drive2b_n}
+ dvt_drive2b_p={master1_drive2b_p} dvt_predriveb_n={master1_predriveb_n}
+ dvt_predriveb_p={master1_predriveb_p} dvt_outputb_n={master1_outputb_n}
+ dvt_outputb_p={master1_outputb_p}
Xmaster2 master_q master_qb qc0 qc1 qc2 qc3 qc4 qc5 master_late master_lateb vdd vss lawdq_qdly
+ dvt_drive1_n={master2_drive1_n} dvt_drive1_p={master2_drive1_p} dvt_drive2_n={master2_drive2_n}
+ dvt_drive2_p={master2_drive2_p} dvt_predrive_n={master2_predrive_n}
+ dvt_predrive_p={master2_predrive_p} dvt_output_n={master2_output_n}
+ dvt_output_p={master2_output_p} dvt_drive1b_n={master2_drive1b_n}
+ dvt_drive1b_p={master2_drive1b_p} dvt_drive2b_n={master2_drive2b_n}
+ dvt_drive2b_p={master2_drive2b_p} dvt_predriveb_n={master2_predriveb_n}
+ dvt_predriveb_p={master2_predriveb_p} dvt_outputb_n={master2_outputb_n}
+ dvt_outputb_p={master2_outputb_p}
Xdetect master_late clk_eb vss clk_eb vss vss vss vss vss vss detect_short detect_long vdd vss lawdq_sa

* Every copy's outputs carry a byte's clock load and one copy's input, so that the master's copies
* and the working copy run at one delay for one code. clk_q and clk_qb meet the bits outside.
Xload_mq master_q vdd vss lawdq_clockload clock_n={clock_n} clock_p={clock_p}
Xload_mqb master_qb vdd vss lawdq_clockload clock_n={clock_n} clock_p={clock_p}
Xload_ml master_late vdd vss lawdq_clockload clock_n={clock_n} clock_p={clock_p}
Xload_mlb master_lateb vdd vss lawdq_clockload clock_n={clock_n} clock_p={clock_p}
Nnext_q_n vss clk_q vss vss nmos_slvt l=20n nfin=7 $ a copy's input, as lawdq_qdly's drive1
Nnext_q_p vdd clk_q vdd vdd pmos_slvt l=20n nfin=7
Nnext_qb_n vss clk_qb vss vss nmos_slvt l=20n nfin=7
Nnext_qb_p vdd clk_qb vdd vdd pmos_slvt l=20n nfin=7
Nnext_l_n vss master_late vss vss nmos_slvt l=20n nfin=7
Nnext_l_p vdd master_late vdd vdd pmos_slvt l=20n nfin=7
Nnext_lb_n vss master_lateb vss vss nmos_slvt l=20n nfin=7
Nnext_lb_p vdd master_lateb vdd vdd pmos_slvt l=20n nfin=7

Cw1 rx_out vss {cwire*cscale}
Cw2 rx_outb vss {cwire*cscale}
Cw3 gate_out vss {cwire*cscale}
Cw4 gate_outb vss {cwire*cscale}
Cw5 dly_out vss {cwire*cscale}
Cw6 dly_outb vss {cwire*cscale}
Cw7 detect_short vss {cwire*cscale}
Cw8 detect_long vss {cwire*cscale}
.ends lawdq_strobe
