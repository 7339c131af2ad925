* lawdq_gate_dummy: the strobe gate's pass path, for the DQ path's delay match
.subckt lawdq_gate_dummy in out vdd vss

* The same nand and inverter as the open gate, with the enable tied high, and the same
* tap on in. The counter, which the strobe copy needs and the data never clocks, is left out.
Nna1 na in na1 vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07
Nna2 na1 vdd vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07
Npa1 na in vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npa2 na vdd vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nnb1 out na vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07
Npb1 out na vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07

* tap on in and its load in the gate: an inverter and the latch's pass gates
Nns1 sn in vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nps1 sn in vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnk3 snb sn vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npk3 snb sn vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnt1 vss sn vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npt3 vdd sn vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

Cw_na na vss {cwire*cscale}
Cw_na1 na1 vss {cwire*cscale}
Cw_sn sn vss {cwire*cscale}
Cw_snb snb vss {cwire*cscale}
.ends lawdq_gate_dummy
