* lawdq DQ receiver: PMOS preamplifier referred to a trimmed VREF, comparator, CMOS output
.subckt lawdq_rx_dq pad vref en t0 t1 t2 t3 t4 t5 out vdd vss
+ dvt_p1=0 dvt_p2=0 dvt_r1=0 dvt_r2=0 dvt_q1=0 dvt_q2=0 dvt_n1=0 dvt_n2=0 dvt_x1=0 dvt_x2=0 dvt_ma1=0 dvt_ma2=0
+ dvt_mb1=0 dvt_mb2=0 dvt_pm1=0 dvt_pm2=0 dvt_pa=0 dvt_pb=0

* bias
* a saturated 1-fin slvt NMOS sets about 40 uA at tt and opens the leg when en=0, with pb parked at vdd
Nenbn enb en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nenbp enb en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nbias pb pb vdd vdd pmos_slvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=4.46e-7 pdej=4.46e-7
Nbiasen pb en vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nbiasoff pb en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7

* preamplifier
* Resistor loads carry no threshold draw, so only the pair counts ahead of the gain. The pair is lvt at
* low density: its drains sit near 0.2 V, and an slvt pair there went into triode at ff_hot, where the
* gain fell to 1. The gain is about 3 at the hot corners and 5 at the cold ones.
Ntail1 tail1 pb vdd vdd pmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-6 pdej=1.58e-6
Np1 a1 pad tail1 vdd pmos_lvt l=20n nfin=128 asej=1.18e-13 adej=1.18e-13 psej=7.23e-06 pdej=7.23e-06 delvtrand={dvt_p1}
Np2 a2 vr tail1 vdd pmos_lvt l=20n nfin=128 asej=1.18e-13 adej=1.18e-13 psej=7.23e-06 pdej=7.23e-06 delvtrand={dvt_p2}
Rl1 a1 vss {2.2k*rscale}
Rl2 a2 vss {2.2k*rscale}

* second stage: its pair counts a third of the first, the comparator about a tenth
Ntail3 tail3 pb vdd vdd pmos_slvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-6 pdej=1.58e-6
Nr1 b1 a2 tail3 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=3.65e-06 pdej=3.65e-06 delvtrand={dvt_r1}
Nr2 b2 a1 tail3 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=3.65e-06 pdej=3.65e-06 delvtrand={dvt_r2}
Rl3 b1 vss {2.2k*rscale}
Rl4 b2 vss {2.2k*rscale}

* comparator: PMOS pair, diode loads with a half-size cross pair
Ntail2 tail2 pb vdd vdd pmos_slvt l=20n nfin=56 asej=5.14e-14 adej=5.14e-14 psej=3.09e-6 pdej=3.09e-6
Nq1 d1 b2 tail2 vdd pmos_slvt l=20n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-6 pdej=1.8e-6 delvtrand={dvt_q1}
Nq2 d2 b1 tail2 vdd pmos_slvt l=20n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-6 pdej=1.8e-6 delvtrand={dvt_q2}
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

* off state: oa low and ob high, so out=0. Every other node is parked too, because with the bias
* gone a diode node is held only by leakage and the operating point fails at -40 C.
Ndoff1 d1 enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ndoff2 d2 enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ntoff1 tail1 enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ntoff3 tail3 enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ntoff2 tail2 enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Npoff1 pm1 en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Npoff2 pm2 en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Noffa oa enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Noffb ob en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7

* CMOS output
* the weak latch between xa and xb equalises rising and falling delay, and gives a few mV of hysteresis
Nxan xa oa vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-7 pdej=2.84e-7
Nxap xa oa vdd vdd pmos_rvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-7 pdej=3.38e-7
Nxbn xb ob vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-7 pdej=2.84e-7
Nxbp xb ob vdd vdd pmos_rvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-7 pdej=3.38e-7
Nkan xa xb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nkap xa xb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nkbn xb xa vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nkbp xb xa vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Non out xa vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7
Nop out xa vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-7 pdej=2.3e-7
* outb is an unused copy, kept so that the latch sees the same load as in lawdq_rx_dqs
Nobn outb xb vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7
Nobp outb xb vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-7 pdej=2.3e-7

* trim: vr = vref + code*step
* vr hangs on vref through rt. A sourcing and a sinking DAC always run at full scale: the magnitude's
* share of one of them flows through rt, the rest of both goes straight into vref, so the receiver's
* draw on VREF barely moves with the code. The unit is VREF across rb, so the step is
* VREF*(rt/rb)/4, about 3.1 mV, and the ratio of ideal resistors keeps it over the corners.
Rt vref vr {6k*rscale}
* Without it the input device's kick-back moves vr by about 50 mV and recovers in 60 ps; 75 fF holds
* the kick to about 5 mV, and a full-scale step settles to 1 mV in about 3 ns.
Cdec vr vss {75f*cscale}

* unit current: a two-stage OTA holds vb at vref across rb. Its first stage works into the
* common-source gate at about the level of its own diode, so the mirror sees equal drain voltages.
Nrtail rtail pb vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nra o1 vb rtail vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7
Nrb rd vref rtail vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7
Nrla o1 rd vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7
Nrlb rd rd vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7
* with 10 fF the loop rang for more than 6 ns after en at ff_cold, 55 mV peak to peak at vb
Cc o1 vss {20f*cscale}
Ncs pg o1 vss vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-7 pdej=2.84e-7
Npd pg pg vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-7 pdej=2.84e-7
* the pass device has a cascode like the cells' switches, at the same current density
Npass pc pg vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-7 pdej=2.84e-7
Npcas pc vss vb vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-7 pdej=2.84e-7
Rb vb vss {73.5k*rscale}
* NMOS copy of the unit for the sinking DAC, stacked three high for output resistance. The diode has
* 31 fins for four units where a cell has 8 a unit, so the sinking unit is 3 % larger than the
* sourcing one, because the cells lose current at vr near 0.06 V.
Nnsrc nsd pg vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.9e-07 pdej=2.9e-07
Nnscas nsd vss ng vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.9e-07 pdej=2.9e-07
Nnd ng ng nm vss nmos_slvt l=20n nfin=31 asej=2.85e-14 adej=2.85e-14 psej=1.8e-06 pdej=1.8e-06
Nnd2 nm ng nl vss nmos_slvt l=20n nfin=31 asej=2.85e-14 adej=2.85e-14 psej=1.8e-06 pdej=1.8e-06
Nnd3 nl ng vss vss nmos_slvt l=20n nfin=31 asej=2.85e-14 adej=2.85e-14 psej=1.8e-06 pdej=1.8e-06
* parked when en=0: pg high, ng, rd and o1 low
Npgoff pg en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nngoff ng enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nrdoff rd enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
No1off o1 enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7

* code inversions
Ni0n t0b t0 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ni0p t0b t0 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ni1n t1b t1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ni1p t1b t1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ni2n t2b t2 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ni2p t2b t2 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ni3n t3b t3 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ni3p t3b t3 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ni4n t4b t4 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ni4p t4b t4 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ni5n t5b t5 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Ni5p t5b t5 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7

* sourcing DAC: a cell goes to up while its bit is set, else to vref; up goes to vr for t5=0
* The PMOS switches have their gates at a rail and act as cascodes, so a cell's current does not
* follow the voltage of the node that it feeds.
Nsc0 sd0 pg vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nsu0 sd0 t0b up vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nsr0 sd0 t0 vref vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7
Nsc1 sd1 pg vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7
Nsu1 sd1 t1b up vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7
Nsr1 sd1 t1 vref vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7
Nsc2 sd2 pg vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-7 pdej=2.84e-7
Nsu2 sd2 t2b up vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-7 pdej=2.84e-7
Nsr2 sd2 t2 vref vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-7 pdej=2.84e-7
Nsc3 sd3 pg vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-7 pdej=5e-7
Nsu3 sd3 t3b up vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-7 pdej=5e-7
Nsr3 sd3 t3 vref vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-7 pdej=5e-7
Nsc4 sd4 pg vdd vdd pmos_rvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-7 pdej=9.32e-7
Nsu4 sd4 t4b up vdd pmos_rvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-7 pdej=9.32e-7
Nsr4 sd4 t4 vref vdd pmos_rvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-7 pdej=9.32e-7
Nsup up t5 vr vdd pmos_rvt l=20n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-6 pdej=1.8e-6
Nsuref up t5b vref vdd pmos_rvt l=20n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-6 pdej=1.8e-6

* sinking DAC: a cell pulls from dn while its bit is set, else from vref; dn goes to vr for t5=1
* The cells are stacked three high at the diode's density, deep in weak inversion. With vr near 0.06 V
* at code -31 they still lose 10 to 17 %, which shortens the negative end and moves the draw on VREF
* by 1.5 to 3 uA.
Nkc0 kd0 ng km0 vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5.14e-07 pdej=5.14e-07
Nkm0 km0 ng kl0 vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5.14e-07 pdej=5.14e-07
Nkl0 kl0 ng vss vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5.14e-07 pdej=5.14e-07
Nku0 kd0 t0 dn vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.78e-07 pdej=1.78e-07
Nkr0 kd0 t0b vref vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.78e-07 pdej=1.78e-07
Nkc1 kd1 ng km1 vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.62e-07 pdej=9.62e-07
Nkm1 km1 ng kl1 vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.62e-07 pdej=9.62e-07
Nkl1 kl1 ng vss vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.62e-07 pdej=9.62e-07
Nku1 kd1 t1 dn vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.9e-07 pdej=2.9e-07
Nkr1 kd1 t1b vref vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.9e-07 pdej=2.9e-07
Nkc2 kd2 ng km2 vss nmos_slvt l=20n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.86e-06 pdej=1.86e-06
Nkm2 km2 ng kl2 vss nmos_slvt l=20n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.86e-06 pdej=1.86e-06
Nkl2 kl2 ng vss vss nmos_slvt l=20n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.86e-06 pdej=1.86e-06
Nku2 kd2 t2 dn vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5.14e-07 pdej=5.14e-07
Nkr2 kd2 t2b vref vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5.14e-07 pdej=5.14e-07
Nkc3 kd3 ng km3 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=3.65e-06 pdej=3.65e-06
Nkm3 km3 ng kl3 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=3.65e-06 pdej=3.65e-06
Nkl3 kl3 ng vss vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=3.65e-06 pdej=3.65e-06
Nku3 kd3 t3 dn vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.62e-07 pdej=9.62e-07
Nkr3 kd3 t3b vref vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.62e-07 pdej=9.62e-07
Nkc4 kd4 ng km4 vss nmos_slvt l=20n nfin=128 asej=1.18e-13 adej=1.18e-13 psej=7.23e-06 pdej=7.23e-06
Nkm4 km4 ng kl4 vss nmos_slvt l=20n nfin=128 asej=1.18e-13 adej=1.18e-13 psej=7.23e-06 pdej=7.23e-06
Nkl4 kl4 ng vss vss nmos_slvt l=20n nfin=128 asej=1.18e-13 adej=1.18e-13 psej=7.23e-06 pdej=7.23e-06
Nku4 kd4 t4 dn vss nmos_slvt l=20n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.86e-06 pdej=1.86e-06
Nkr4 kd4 t4b vref vss nmos_slvt l=20n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.86e-06 pdej=1.86e-06
Nkdn dn t5 vr vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=3.6e-6 pdej=3.6e-6
Nkdref dn t5b vref vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=3.6e-6 pdej=3.6e-6

* wire load
Cw1 enb vss {cwire*cscale}
Cw2 pb vss {cwire*cscale}
Cw3 tail1 vss {cwire*cscale}
Cw4 a1 vss {cwire*cscale}
Cw5 a2 vss {cwire*cscale}
Cw6 tail2 vss {cwire*cscale}
Cw7 d1 vss {cwire*cscale}
Cw8 d2 vss {cwire*cscale}
Cw9 pm1 vss {cwire*cscale}
Cw10 pm2 vss {cwire*cscale}
Cw11 oa vss {cwire*cscale}
Cw12 ob vss {cwire*cscale}
Cw13 xa vss {cwire*cscale}
Cw14 xb vss {cwire*cscale}
Cw15 outb vss {cwire*cscale}
Cw16 vr vss {cwire*cscale}
Cw17 rtail vss {cwire*cscale}
Cw18 o1 vss {cwire*cscale}
Cw19 rd vss {cwire*cscale}
Cw20 pg vss {cwire*cscale}
Cw21 pc vss {cwire*cscale}
Cw22 vb vss {cwire*cscale}
Cw23 nsd vss {cwire*cscale}
Cw24 ng vss {cwire*cscale}
Cw25 nm vss {cwire*cscale}
Cw26 up vss {cwire*cscale}
Cw27 dn vss {cwire*cscale}
Cw28 t0b vss {cwire*cscale}
Cw29 t1b vss {cwire*cscale}
Cw30 t2b vss {cwire*cscale}
Cw31 t3b vss {cwire*cscale}
Cw32 t4b vss {cwire*cscale}
Cw33 t5b vss {cwire*cscale}
Cw34 sd0 vss {cwire*cscale}
Cw35 sd1 vss {cwire*cscale}
Cw36 sd2 vss {cwire*cscale}
Cw37 sd3 vss {cwire*cscale}
Cw38 sd4 vss {cwire*cscale}
Cw39 kd0 vss {cwire*cscale}
Cw40 kd1 vss {cwire*cscale}
Cw41 kd2 vss {cwire*cscale}
Cw42 kd3 vss {cwire*cscale}
Cw43 kd4 vss {cwire*cscale}
Cw44 km0 vss {cwire*cscale}
Cw45 km1 vss {cwire*cscale}
Cw46 km2 vss {cwire*cscale}
Cw47 km3 vss {cwire*cscale}
Cw48 km4 vss {cwire*cscale}
Cw60 tail3 vss {cwire*cscale}
Cw61 b1 vss {cwire*cscale}
Cw62 b2 vss {cwire*cscale}
Cw70 kl0 vss {cwire*cscale}
Cw71 kl1 vss {cwire*cscale}
Cw72 kl2 vss {cwire*cscale}
Cw73 kl3 vss {cwire*cscale}
Cw74 kl4 vss {cwire*cscale}
Cw75 nl vss {cwire*cscale}
.ends lawdq_rx_dq
