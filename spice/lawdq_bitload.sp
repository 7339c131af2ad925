* lawdq dummy bit: the clock and vmid load of one more bit of the byte, as MOS gates
.subckt lawdq_bitload clk_q clk_qb clk_e clk_eb clk_d2 clk_d4 vmid vdd vss
+ clock_n=10 clock_p=8 word_n=4 word_p=4 reference_n=32
* a sampler's clock pins and a demux's clock inverter, per sampler clock
Nqn vss clk_q vss vss nmos_rvt l=20n nfin={clock_n} asej={9.18e-16*clock_n} adej={9.18e-16*clock_n} psej={6.8e-8+5.4e-8*clock_n} pdej={6.8e-8+5.4e-8*clock_n}
Nqp vdd clk_q vdd vdd pmos_rvt l=20n nfin={clock_p} asej={9.18e-16*clock_p} adej={9.18e-16*clock_p} psej={6.8e-8+5.4e-8*clock_p} pdej={6.8e-8+5.4e-8*clock_p}
Nqbn vss clk_qb vss vss nmos_rvt l=20n nfin={clock_n} asej={9.18e-16*clock_n} adej={9.18e-16*clock_n} psej={6.8e-8+5.4e-8*clock_n} pdej={6.8e-8+5.4e-8*clock_n}
Nqbp vdd clk_qb vdd vdd pmos_rvt l=20n nfin={clock_p} asej={9.18e-16*clock_p} adej={9.18e-16*clock_p} psej={6.8e-8+5.4e-8*clock_p} pdej={6.8e-8+5.4e-8*clock_p}
Nen vss clk_e vss vss nmos_rvt l=20n nfin={clock_n} asej={9.18e-16*clock_n} adej={9.18e-16*clock_n} psej={6.8e-8+5.4e-8*clock_n} pdej={6.8e-8+5.4e-8*clock_n}
Nep vdd clk_e vdd vdd pmos_rvt l=20n nfin={clock_p} asej={9.18e-16*clock_p} adej={9.18e-16*clock_p} psej={6.8e-8+5.4e-8*clock_p} pdej={6.8e-8+5.4e-8*clock_p}
Nebn vss clk_eb vss vss nmos_rvt l=20n nfin={clock_n} asej={9.18e-16*clock_n} adej={9.18e-16*clock_n} psej={6.8e-8+5.4e-8*clock_n} pdej={6.8e-8+5.4e-8*clock_n}
Nebp vdd clk_eb vdd vdd pmos_rvt l=20n nfin={clock_p} asej={9.18e-16*clock_p} adej={9.18e-16*clock_p} psej={6.8e-8+5.4e-8*clock_p} pdej={6.8e-8+5.4e-8*clock_p}

* four demuxes' word-index flops on each divided clock
Nd2n vss clk_d2 vss vss nmos_rvt l=20n nfin={word_n} asej={9.18e-16*word_n} adej={9.18e-16*word_n} psej={6.8e-8+5.4e-8*word_n} pdej={6.8e-8+5.4e-8*word_n}
Nd2p vdd clk_d2 vdd vdd pmos_rvt l=20n nfin={word_p} asej={9.18e-16*word_p} adej={9.18e-16*word_p} psej={6.8e-8+5.4e-8*word_p} pdej={6.8e-8+5.4e-8*word_p}
Nd4n vss clk_d4 vss vss nmos_rvt l=20n nfin={word_n} asej={9.18e-16*word_n} adej={9.18e-16*word_n} psej={6.8e-8+5.4e-8*word_n} pdej={6.8e-8+5.4e-8*word_n}
Nd4p vdd clk_d4 vdd vdd pmos_rvt l=20n nfin={word_p} asej={9.18e-16*word_p} adej={9.18e-16*word_p} psej={6.8e-8+5.4e-8*word_p} pdej={6.8e-8+5.4e-8*word_p}

* four samplers' reference-side input pair gates
Nrefn vss vmid vss vss nmos_lvt l=20n nfin={reference_n} asej={9.18e-16*reference_n} adej={9.18e-16*reference_n} psej={6.8e-8+5.4e-8*reference_n} pdej={6.8e-8+5.4e-8*reference_n}
.ends lawdq_bitload
