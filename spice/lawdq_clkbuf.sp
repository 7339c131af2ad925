* lawdq_clkbuf: byte clock buffer
.subckt lawdq_clkbuf in out vdd vss
+ dvt_input_n=0 dvt_input_p=0 dvt_output_n=0 dvt_output_p=0
Ninput_n mid in vss vss nmos_rvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-07 pdej=3.92e-07 delvtrand={dvt_input_n} $ 6 fins: fan-out of 3.3 into the output stage
Ninput_p mid in vdd vdd pmos_rvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-07 pdej=3.92e-07 delvtrand={dvt_input_p}
Noutput_n out mid vss vss nmos_rvt l=20n nfin=20 asej=1.84e-14 adej=1.84e-14 psej=1.15e-06 pdej=1.15e-06 delvtrand={dvt_output_n} $ 20 fins: 22 ps and 16 ps edges into 15 fF at tt
Noutput_p out mid vdd vdd pmos_rvt l=20n nfin=20 asej=1.84e-14 adej=1.84e-14 psej=1.15e-06 pdej=1.15e-06 delvtrand={dvt_output_p}
Cw1 mid vss {cwire*cscale}
.ends lawdq_clkbuf
