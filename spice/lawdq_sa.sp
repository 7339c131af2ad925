* lawdq_sa: StrongARM sampler with SR latch, input mux for offset calibration and 5-bit trim
.subckt lawdq_sa inp inn clk cal t0 t1 t2 t3 t4 outp outn vdd vss
+ dvt_inp=0 dvt_inn=0 dvt_lnp=0 dvt_lnn=0 dvt_lpp=0 dvt_lpn=0
+ dvt_tr0=0 dvt_tr1=0 dvt_tr2=0 dvt_tr3=0

* control inverters
Ncalbn calb cal vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncalbp calb cal vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nsignbn t4b t4 vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nsignbp t4b t4 vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07

* input mux
* inp reaches the pair through a pass gate that cal turns off, and inn through an
* always-on copy of it, so both gates see the same series resistance and kickback.
Ninpn inp calb gp vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: light load on dq_d
Ninpp inp cal gp vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncaln inn cal gp vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncalp inn calb gp vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nrefn inn vdd gn vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nrefp inn vss gn vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07

* input pair and clocked tail
Ntail tail clk vss vss nmos_lvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=7.16e-07 pdej=7.16e-07 $ 12 fins: the resolve time at ss follows it
Nin_p dp gp tail vss nmos_slvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 delvtrand={dvt_inp} $ 10 fins, slvt: gm at a mid-rail common mode
Nin_n dn gn tail vss nmos_slvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 delvtrand={dvt_inn}

* cross-coupled latch
Nlat_np lp ln dp vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 delvtrand={dvt_lnp}
Nlat_nn ln lp dn vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 delvtrand={dvt_lnn}
Nlat_pp lp ln vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 delvtrand={dvt_lpp}
Nlat_pn ln lp vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 delvtrand={dvt_lpn}

* precharge
Npre_lp lp clk vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npre_ln ln clk vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Npre_dp dp clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npre_dn dn clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* offset trim
* One binary set of fingers, gated by the reference and switched by t0..t3, is steered
* onto dp (t4=0, outp favoured) or dn (t4=1). It adds a fixed current on one side.
Nsteer_p dp t4b trim vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: small drop at the full trim current
Nsteer_n dn t4 trim vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
* The idle side gets an equal load, so the steering moves no capacitance.
Nbal_p dp t4 bal vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nbal_n dn t4b bal vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nbal bal vss vss vss nmos_slvt l=20n nfin=15 asej=1.38e-14 adej=1.38e-14 psej=8.78e-07 pdej=8.78e-07 $ off, the fingers' drain junctions
Ntr0 trim inn tr0 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 delvtrand={dvt_tr0} $ 1 fin: one trim step
Ntr0s tr0 t0 tail vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntr1 trim inn tr1 vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 delvtrand={dvt_tr1}
Ntr1s tr1 t1 tail vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ntr2 trim inn tr2 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 delvtrand={dvt_tr2}
Ntr2s tr2 t2 tail vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Ntr3 trim inn tr3 vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07 delvtrand={dvt_tr3}
Ntr3s tr3 t3 tail vss nmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07

* SR latch
Nsr_pa outp lp vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: sets the output edge into the demux
Nsr_pb outp outn vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nsr_na outp outn srp vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nsr_nb srp lp vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nsr_pc outn ln vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nsr_pd outn outp vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nsr_nc outn outp srn vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nsr_nd srn ln vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07

* wire load
Cw_calb calb vss {cwire*cscale}
Cw_t4b t4b vss {cwire*cscale}
Cw_gp gp vss {cwire*cscale}
Cw_gn gn vss {cwire*cscale}
Cw_tail tail vss {cwire*cscale}
Cw_dp dp vss {cwire*cscale}
Cw_dn dn vss {cwire*cscale}
Cw_lp lp vss {cwire*cscale}
Cw_ln ln vss {cwire*cscale}
Cw_srp srp vss {cwire*cscale}
Cw_srn srn vss {cwire*cscale}
Cw_trim trim vss {cwire*cscale}
Cw_bal bal vss {cwire*cscale}
Cw_tr0 tr0 vss {cwire*cscale}
Cw_tr1 tr1 vss {cwire*cscale}
Cw_tr2 tr2 vss {cwire*cscale}
Cw_tr3 tr3 vss {cwire*cscale}
.ends lawdq_sa
