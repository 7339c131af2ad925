* lawdq_dqbuf: DQ copy of the byte clock buffer with a complementary output
.subckt lawdq_dqbuf in out outb vdd vss

* input stage, as the byte buffer's
Nmid_n mid in vss vss nmos_rvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: the byte buffer's input load on the delay line
Nmid_p mid in vdd vdd pmos_rvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-07 pdej=3.92e-07

* split
* The true rail goes through an always-on pass gate and the complement through an inverter,
* so both reach their output stages at about the same time. The split stage makes dq_d 9 to
* 16 ps later than the output of lawdq_clkbuf at the same load.
Npass_n mid vdd mt vss nmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins, slvt: about the inverter's delay into the output stage
Npass_p mid vss mt vdd pmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-07 pdej=3.92e-07
Nsplit_n mc mid vss vss nmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-07 pdej=3.92e-07
Nsplit_p mc mid vdd vdd pmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07 $ 5 fins against 6: evens the rising edge of dq_d with the falling edge of dq_db
Nxm_n mt mc vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: pulls the two split nodes into step
Nxm_p mt mc vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nxmb_n mc mt vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nxmb_p mc mt vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* output stages, each as the byte buffer's, with a weak cross-coupled pair
Nout_n out mt vss vss nmos_rvt l=20n nfin=20 asej=1.84e-14 adej=1.84e-14 psej=1.15e-06 pdej=1.15e-06
Nout_p out mt vdd vdd pmos_rvt l=20n nfin=20 asej=1.84e-14 adej=1.84e-14 psej=1.15e-06 pdej=1.15e-06
Noutb_n outb mc vss vss nmos_rvt l=20n nfin=20 asej=1.84e-14 adej=1.84e-14 psej=1.15e-06 pdej=1.15e-06
Noutb_p outb mc vdd vdd pmos_rvt l=20n nfin=20 asej=1.84e-14 adej=1.84e-14 psej=1.15e-06 pdej=1.15e-06
Nxo_n out outb vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: aligns the outputs without slowing them
Nxo_p out outb vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nxob_n outb out vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nxob_p outb out vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07

Cw1 mid vss {cwire*cscale}
Cw2 mt vss {cwire*cscale}
Cw3 mc vss {cwire*cscale}
.ends lawdq_dqbuf
