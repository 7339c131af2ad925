* lawdq_sa: StrongARM sampler with SR latch, calibration input mux and 5-bit voltage trim
.subckt lawdq_sa inp inn vmid clk cal t0 t1 t2 t3 t4 outp outn vdd vss
+ dvt_inp=0 dvt_inn=0 dvt_trp=0 dvt_trn=0 dvt_lnp=0 dvt_lnn=0 dvt_lpp=0 dvt_lpn=0

* control inverters
Ncalbn calb cal vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncalbp calb cal vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07

* input mux
* Both gates see the same pass gates, so series resistance and kickback match. cal=1 opens
* the data gates and ties both sides to vmid.
Ninpn inp calb gp vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: light load on dq_d
Ninpp inp cal gp vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ninnn inn calb gn vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ninnp inn cal gn vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nmidpn vmid cal gp vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: settles in the long cal intervals
Nmidpp vmid calb gp vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nmidnn vmid cal gn vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nmidnp vmid calb gn vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* input pair, trim pair and clocked tail
Ntail tail clk vss vss nmos_lvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=7.16e-07 pdej=7.16e-07 $ 12 fins: the resolve time at ss follows it
Nin_p dp gp tail vss nmos_slvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 delvtrand={dvt_inp} $ 10 fins, slvt: gm at a mid-rail common mode
Nin_n dn gn tail vss nmos_slvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07 delvtrand={dvt_inn}
Ntail_tr trtail clk vss vss nmos_lvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07 $ own tail: a shared one let the trim pair starve the input pair at the top codes
Ntr_p dp trp trtail vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07 delvtrand={dvt_trp} $ 8 fins: the full trim from about 0.3 V between its gates
Ntr_n dn trn trtail vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07 delvtrand={dvt_trn}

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

* SR latch
* Each output is pulled up by its own latch node and pulled down through an inverter from the
* other one, so the falling output does not wait for the rising one.
Nsr_ipn lpb lp vss vss nmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: the falling output waits for this inverter
Nsr_ipp lpb lp vdd vdd pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07
Nsr_inn lnb ln vss vss nmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07
Nsr_inp lnb ln vdd vdd pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07
Nsr_up_p outp lp vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: sets the output edge into the demux
Nsr_dn_p outp lnb vss vss nmos_lvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: falls as fast as the pull-up rises
Nsr_up_n outn ln vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nsr_dn_n outn lpb vss vss nmos_lvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-07 pdej=3.92e-07
Nsr_kpn outp outn vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper, holds the decision through precharge
Nsr_kpp outp outn vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsr_knn outn outp vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsr_knp outn outp vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* trim magnitude, buffered
* Driver fins grow with the bit weight, so no driver is more than a small part of its resistor.
Nm0an t0b t0 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nm0ap t0b t0 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nm0bn t0d t0b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nm0bp t0d t0b vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nm1an t1b t1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nm1ap t1b t1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nm1bn t1d t1b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nm1bp t1d t1b vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nm2an t2b t2 vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nm2ap t2b t2 vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nm2bn t2d t2b vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nm2bp t2d t2b vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nm3an t3b t3 vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nm3ap t3b t3 vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nm3bn t3d t3b vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nm3bp t3d t3b vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07

* The rail-tied resistors meet their rail through an always-on device with the fins of all the
* drivers together, so the drivers' drop reaches both resistors of a level, and both signs of
* code 0 sit at one level.
Nhold_p rail_high vss vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nhold_n rail_low vdd vss vss nmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07

* trim DAC
* Each bit has two equal resistors on each level, one held at a rail and one driven by the bit,
* so both levels sit near vdd/2 at code 0 and move apart by one step per code.
Rhigh0a rail_high high {400e3/1*rscale}
Rhigh0b t0d high {400e3/1*rscale}
Rlow0a rail_low low {400e3/1*rscale}
Rlow0b t0b low {400e3/1*rscale}
Rhigh1a rail_high high {400e3/2*rscale}
Rhigh1b t1d high {400e3/2*rscale}
Rlow1a rail_low low {400e3/2*rscale}
Rlow1b t1b low {400e3/2*rscale}
Rhigh2a rail_high high {400e3/4*rscale}
Rhigh2b t2d high {400e3/4*rscale}
Rlow2a rail_low low {400e3/4*rscale}
Rlow2b t2b low {400e3/4*rscale}
Rhigh3a rail_high high {400e3/8*rscale}
Rhigh3b t3d high {400e3/8*rscale}
Rlow3a rail_low low {400e3/8*rscale}
Rlow3b t3b low {400e3/8*rscale}
Rspan high low {19e3*rscale} $ sets the step: 19 kohm keeps it under 13 mV at ff_hot, where the pair has the most gain
Chigh high vss {0.5f*cscale} $ holds the levels against kickback through the trim gates
Clow low vss {0.5f*cscale}

* trim sign
* A positive code (t4=0) puts high on the dn-side trim gate, which raises the threshold.
Nsignbn t4b t4 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsignbp t4b t4 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsw_un high t4b trn vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsw_up high t4 trn vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsw_dn low t4b trp vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsw_dp low t4 trp vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsw_xun high t4 trp vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsw_xup high t4b trp vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsw_xdn low t4 trn vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsw_xdp low t4b trn vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* wire load
* Twice the local wire of other blocks: this block stands for the layout, and its estimated
* routing is the part that matters most.
Cw_t4b t4b vss {2*cwire*cscale}
Cw_calb calb vss {2*cwire*cscale}
Cw_gp gp vss {2*cwire*cscale}
Cw_gn gn vss {2*cwire*cscale}
Cw_tail tail vss {2*cwire*cscale}
Cw_trtail trtail vss {2*cwire*cscale}
Cw_dp dp vss {2*cwire*cscale}
Cw_dn dn vss {2*cwire*cscale}
Cw_lp lp vss {2*cwire*cscale}
Cw_ln ln vss {2*cwire*cscale}
Cw_lpb lpb vss {2*cwire*cscale}
Cw_lnb lnb vss {2*cwire*cscale}
.ends lawdq_sa
