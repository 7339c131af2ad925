* lawdq dummy bit: the clock and vmid load of one more bit of the byte, as MOS gates
.subckt lawdq_bitload clk_q clk_qb clk_e clk_eb clk_d2 clk_d4 vmid vdd vss
+ clock_n=10 clock_p=8 word_n=4 word_p=4 reference_n=32
* no junction areas: source, drain and bulk of every load sit on one rail

* a sampler's clock pins and a demux's clock inverter, per sampler clock
Nqn vss clk_q vss vss nmos_rvt l=20n nfin={clock_n}
Nqp vdd clk_q vdd vdd pmos_rvt l=20n nfin={clock_p}
Nqbn vss clk_qb vss vss nmos_rvt l=20n nfin={clock_n}
Nqbp vdd clk_qb vdd vdd pmos_rvt l=20n nfin={clock_p}
Nen vss clk_e vss vss nmos_rvt l=20n nfin={clock_n}
Nep vdd clk_e vdd vdd pmos_rvt l=20n nfin={clock_p}
Nebn vss clk_eb vss vss nmos_rvt l=20n nfin={clock_n}
Nebp vdd clk_eb vdd vdd pmos_rvt l=20n nfin={clock_p}

* four demuxes' word-index flops on each divided clock
Nd2n vss clk_d2 vss vss nmos_rvt l=20n nfin={word_n}
Nd2p vdd clk_d2 vdd vdd pmos_rvt l=20n nfin={word_p}
Nd4n vss clk_d4 vss vss nmos_rvt l=20n nfin={word_n}
Nd4p vdd clk_d4 vdd vdd pmos_rvt l=20n nfin={word_p}

* four samplers' reference-side input pair gates
Nrefn vss vmid vss vss nmos_lvt l=20n nfin={reference_n}
.ends lawdq_bitload
