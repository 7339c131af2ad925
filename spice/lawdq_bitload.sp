* lawdq dummy bit: the clock load of one more bit of the byte (or of several), as MOS gates
.subckt lawdq_bitload clk_q clk_qb clk_e clk_eb vdd vss clock_n=22 clock_p=8 bits=1
* no junction areas: source, drain and bulk of every load sit on one rail; bits > 1 lumps that
* many bits into one device a pin, as the devices would sit in parallel

* a sampler's clock pins and a demux's clock inverter, per sampler clock
Nqn vss clk_q vss vss nmos_rvt l=20n nfin={bits*clock_n}
Nqp vdd clk_q vdd vdd pmos_rvt l=20n nfin={bits*clock_p}
Nqbn vss clk_qb vss vss nmos_rvt l=20n nfin={bits*clock_n}
Nqbp vdd clk_qb vdd vdd pmos_rvt l=20n nfin={bits*clock_p}
Nen vss clk_e vss vss nmos_rvt l=20n nfin={bits*clock_n}
Nep vdd clk_e vdd vdd pmos_rvt l=20n nfin={bits*clock_p}
Nebn vss clk_eb vss vss nmos_rvt l=20n nfin={bits*clock_n}
Nebp vdd clk_eb vdd vdd pmos_rvt l=20n nfin={bits*clock_p}

* each clock's branch into the bit
Cwq clk_q vss {bits*cwire*cscale}
Cwqb clk_qb vss {bits*cwire*cscale}
Cwe clk_e vss {bits*cwire*cscale}
Cweb clk_eb vss {bits*cwire*cscale}

* The demuxes index their own clocks, so the divider carries no load of the bits, and vmid
* meets only the samplers' cal switches, which are off in a read; neither is loaded here.
.ends lawdq_bitload
