* lawdq RDQS receiver: differential PMOS input, offset trim, complementary CMOS outputs
.subckt lawdq_rx_dqs padp padn en t0 t1 t2 t3 t4 t5 out outb vdd vss
+ dvt_p1=0 dvt_p2=0 dvt_n1=0 dvt_n2=0 dvt_x1=0 dvt_x2=0 dvt_ma1=0 dvt_ma2=0 dvt_mb1=0 dvt_mb2=0
+ dvt_pm1=0 dvt_pm2=0 dvt_pa=0 dvt_pb=0 dvt_t0=0 dvt_t1=0 dvt_t2=0 dvt_t3=0 dvt_t4=0

* bias from a saturated 1-fin slvt NMOS, about 40 uA at tt, which also opens the leg when en=0 and
* pb is parked at vdd. An ideal resistor here made the trim range follow its own spread, and it missed
* 100 mV at the cold corners. The NMOS follows the process much as the pair does and ignores rscale.
Nenbn enb en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nenbp enb en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
* 7 fins against the 56-fin tail
Nbias pb pb vdd vdd pmos_slvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=4.46e-7 pdej=4.46e-7
Nbiasen pb en vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nbiasoff pb en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
* NMOS copy of the bias for the trim cells, 7:6 so that a cell fin carries 1/48 of the tail; nb is parked
* at vss when en=0
Nnbsrc nb pb vdd vdd pmos_slvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=4.46e-7 pdej=4.46e-7
Nnbias nb nb vss vss nmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-7 pdej=3.92e-7
Nnboff nb enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7

* input pair
* the tail runs at low current density so that it keeps some headroom at 0.665 V
Ntail tail pb vdd vdd pmos_slvt l=20n nfin=56 asej=5.14e-14 adej=5.14e-14 psej=3.09e-6 pdej=3.09e-6
* 32 slvt fins: the pair source sits near 0.45 V with the inputs at 0.15 V
Np1 d1 padp tail vdd pmos_slvt l=20n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-6 pdej=1.8e-6 delvtrand={dvt_p1}
Np2 d2 padn tail vdd pmos_slvt l=20n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-6 pdej=1.8e-6 delvtrand={dvt_p2}
* diode loads with a half-size cross-coupled pair, about twice the gain of plain diodes without latching
Nl1 d1 d1 vss vss nmos_slvt l=20n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-6 pdej=1.8e-6 delvtrand={dvt_n1}
Nx1 d1 d2 vss vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-7 pdej=9.32e-7 delvtrand={dvt_x1}
Nl2 d2 d2 vss vss nmos_slvt l=20n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-6 pdej=1.8e-6 delvtrand={dvt_n2}
Nx2 d2 d1 vss vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-7 pdej=9.32e-7 delvtrand={dvt_x2}

* gain stage: mirrors of both load currents meet at oa and ob
Nma1 oa d1 vss vss nmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=7.16e-7 pdej=7.16e-7 delvtrand={dvt_ma1}
Nma2 pm2 d2 vss vss nmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=7.16e-7 pdej=7.16e-7 delvtrand={dvt_ma2}
Npm2 pm2 pm2 vdd vdd pmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-7 pdej=3.92e-7 delvtrand={dvt_pm2}
Npa oa pm2 vdd vdd pmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-7 pdej=3.92e-7 delvtrand={dvt_pa}
Nmb2 ob d2 vss vss nmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=7.16e-7 pdej=7.16e-7 delvtrand={dvt_mb2}
Nmb1 pm1 d1 vss vss nmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=7.16e-7 pdej=7.16e-7 delvtrand={dvt_mb1}
Npm1 pm1 pm1 vdd vdd pmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-7 pdej=3.92e-7 delvtrand={dvt_pm1}
Npb ob pm1 vdd vdd pmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-7 pdej=3.92e-7 delvtrand={dvt_pb}
* off state: oa low and ob high, so out=0 and outb=1. Every other node is parked too,
* because with the bias gone a diode node is held only by leakage and the operating point fails at -40 C.
Ndoff1 d1 enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ndoff2 d2 enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ntoff tail enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Npoff1 pm1 en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Npoff2 pm2 en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Noffa oa enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Noffb ob en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7

* CMOS output
* the weak latch between xa and xb equalises rising and falling delay, and gives about 8 mV of hysteresis
Nxan xa oa vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-7 pdej=2.84e-7
Nxap xa oa vdd vdd pmos_rvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-7 pdej=3.38e-7
Nxbn xb ob vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-7 pdej=2.84e-7
Nxbp xb ob vdd vdd pmos_rvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-7 pdej=3.38e-7
Nkan xa xb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nkap xa xb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nkbn xb xa vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nkbp xb xa vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Non oc1 xa vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7
Nop oc1 xa vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-7 pdej=2.3e-7
Nobn ocb1 xb vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7
Nobp ocb1 xb vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-7 pdej=2.3e-7

* delay match: the DQ receiver's two resistor-loaded stages take about 21 ps more than this
* comparator alone, and two inverters on each output take it up
Ndl2n oc4 oc1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ndl2p oc4 oc1 vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7
Ndl3n out oc4 vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7
Ndl3p out oc4 vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-7 pdej=2.3e-7
Ndlb2n ocb4 ocb1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ndlb2p ocb4 ocb1 vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7
Ndlb3n outb ocb4 vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7
Ndlb3p outb ocb4 vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-7 pdej=2.3e-7

* trim sign
Nsgn t5b t5 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nsgp t5b t5 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7

* trim DAC
* binary current cells, one fin an LSB of 3.3 mV (ss_cold) to 5.7 mV (ss_hot). A cell sinks from d2 (t5=0,
* threshold up) or from d1 (t5=1) only while its bit is set, so the idle cells load both sides alike.
* The cells sink rather than source so that the load nodes stay low. Sourced into d1 or d2, they raised
* those nodes, and at large negative codes the pad-side input device went into triode with the pad far
* below VREF, which stretched the last step to 14 mV at ff_hot. The switch gates are steered by
* transmission gates, which leave no floating stack node for the operating point at -40 C.
Nga0n t0 t5b ga0 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nga0p t0 t5 ga0 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nga0z ga0 t5 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ngb0n t0 t5 gb0 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ngb0p t0 t5b gb0 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ngb0z gb0 t5b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ncs0 tm0 nb vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7 delvtrand={dvt_t0}
Nsa0 d2 ga0 tm0 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ntk0 tm0 enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nsb0 d1 gb0 tm0 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nga1n t1 t5b ga1 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nga1p t1 t5 ga1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nga1z ga1 t5 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ngb1n t1 t5 gb1 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ngb1p t1 t5b gb1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ngb1z gb1 t5b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ncs1 tm1 nb vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dvt_t1}
Nsa1 d2 ga1 tm1 vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7
Ntk1 tm1 enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nsb1 d1 gb1 tm1 vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7
Nga2n t2 t5b ga2 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nga2p t2 t5 ga2 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nga2z ga2 t5 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ngb2n t2 t5 gb2 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ngb2p t2 t5b gb2 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ngb2z gb2 t5b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ncs2 tm2 nb vss vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-7 pdej=2.84e-7 delvtrand={dvt_t2}
Nsa2 d2 ga2 tm2 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-7 pdej=2.84e-7
Ntk2 tm2 enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nsb2 d1 gb2 tm2 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-7 pdej=2.84e-7
Nga3n t3 t5b ga3 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nga3p t3 t5 ga3 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nga3z ga3 t5 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ngb3n t3 t5 gb3 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ngb3p t3 t5b gb3 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ngb3z gb3 t5b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ncs3 tm3 nb vss vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-7 pdej=5e-7 delvtrand={dvt_t3}
Nsa3 d2 ga3 tm3 vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-7 pdej=5e-7
Ntk3 tm3 enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nsb3 d1 gb3 tm3 vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-7 pdej=5e-7
Nga4n t4 t5b ga4 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nga4p t4 t5 ga4 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nga4z ga4 t5 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ngb4n t4 t5 gb4 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ngb4p t4 t5b gb4 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ngb4z gb4 t5b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ncs4 tm4 nb vss vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-7 pdej=9.32e-7 delvtrand={dvt_t4}
Nsa4 d2 ga4 tm4 vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-7 pdej=9.32e-7
Ntk4 tm4 enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nsb4 d1 gb4 tm4 vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-7 pdej=9.32e-7

* wire load
Cw1 enb vss {cwire*cscale}
Cw2 pb vss {cwire*cscale}
Cw3 nb vss {cwire*cscale}
Cw4 tail vss {cwire*cscale}
Cw5 d1 vss {cwire*cscale}
Cw6 d2 vss {cwire*cscale}
Cw7 pm1 vss {cwire*cscale}
Cw8 pm2 vss {cwire*cscale}
Cw9 oa vss {cwire*cscale}
Cw10 ob vss {cwire*cscale}
Cw11 xa vss {cwire*cscale}
Cw12 xb vss {cwire*cscale}
Cw13 t5b vss {cwire*cscale}
Cw14 ga0 vss {cwire*cscale}
Cw15 gb0 vss {cwire*cscale}
Cw16 tm0 vss {cwire*cscale}
Cw17 ga1 vss {cwire*cscale}
Cw18 gb1 vss {cwire*cscale}
Cw19 tm1 vss {cwire*cscale}
Cw20 ga2 vss {cwire*cscale}
Cw21 gb2 vss {cwire*cscale}
Cw22 tm2 vss {cwire*cscale}
Cw23 ga3 vss {cwire*cscale}
Cw24 gb3 vss {cwire*cscale}
Cw25 tm3 vss {cwire*cscale}
Cw26 ga4 vss {cwire*cscale}
Cw27 gb4 vss {cwire*cscale}
Cw28 tm4 vss {cwire*cscale}
Cw100 oc1 vss {cwire*cscale}
Cw103 oc4 vss {cwire*cscale}
Cw104 ocb1 vss {cwire*cscale}
Cw107 ocb4 vss {cwire*cscale}
.ends lawdq_rx_dqs
