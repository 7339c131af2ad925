* lawdq byte clock load: one sampler clock's pins in eight bits, as MOS gates, and their wires
.subckt lawdq_clockload clk vdd vss clock_n=22 clock_p=8
* clock_n and clock_p are one bit's sampler and demux clock fins, as lawdq_bitload takes them
Nn vss clk vss vss nmos_rvt l=20n nfin={8*clock_n}
Np vdd clk vdd vdd pmos_rvt l=20n nfin={8*clock_p}
Cw clk vss {8*cwire*cscale}
.ends lawdq_clockload
