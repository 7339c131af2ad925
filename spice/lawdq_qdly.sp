* lawdq_qdly: coded quadrature delay, one line a rail
.subckt lawdq_qdly in inb c0 c1 c2 c3 c4 c5 out outb vdd vss
+ dvt_drive1_n=0 dvt_drive1_p=0 dvt_drive2_n=0 dvt_drive2_p=0 dvt_predrive_n=0 dvt_predrive_p=0 dvt_output_n=0 dvt_output_p=0
+ dvt_drive1b_n=0 dvt_drive1b_p=0 dvt_drive2b_n=0 dvt_drive2b_p=0 dvt_predriveb_n=0 dvt_predriveb_p=0 dvt_outputb_n=0 dvt_outputb_p=0

* code complements
Ncode0_n c0b c0 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static
Ncode0_p c0b c0 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ncode1_n c1b c1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ncode1_p c1b c1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ncode2_n c2b c2 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ncode2_p c2b c2 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ncode3_n c3b c3 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ncode3_p c3b c3 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ncode4_n c4b c4 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ncode4_p c4b c4 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ncode5_n c5b c5 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ncode5_p c5b c5 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* Super-low-Vt rails: the lock takes out the process, and the smaller spread over
* corners keeps 50 ps inside the code range from ss_hot to ff_cold.
* Code c puts ceil(c/2) load units on fine1 and floor(c/2) on fine2, so each step adds
* one unit to one node. The switches of the two largest units are kept small, because every
* off switch's junction sits on a fine node and sets the code-0 delay; their loads are sized
* up for the switch's resistance until every step is positive at ss_hot, where it bites most.

* The four stages of each rail carry a draw (dvt_*). The switched loads carry none: at tt and
* code 63 the largest moves the delay by about 0.004 ps/mV, against up to 0.05 for a stage.

* in to out
Ndrive1_n fine1 in vss vss nmos_slvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=4.46e-07 pdej=4.46e-07 delvtrand={dvt_drive1_n} $ 7 fins: 0.65 ps a load unit at tt, 0.83 at ss_hot, so 50 ps locks 10 codes from the bottom there
Ndrive1_p fine1 in vdd vdd pmos_slvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=4.46e-07 pdej=4.46e-07 delvtrand={dvt_drive1_p}
Ndrive2_n fine2 fine1 vss vss nmos_slvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=4.46e-07 pdej=4.46e-07 delvtrand={dvt_drive2_n} $ same as drive1, so a unit adds the same on either node
Ndrive2_p fine2 fine1 vdd vdd pmos_slvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=4.46e-07 pdej=4.46e-07 delvtrand={dvt_drive2_p}
Npredrive_n pre fine2 vss vss nmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=7.16e-07 pdej=7.16e-07 delvtrand={dvt_predrive_n} $ 12 fins: a faster edge into the output trims the code-0 delay
Npredrive_p pre fine2 vdd vdd pmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=7.16e-07 pdej=7.16e-07 delvtrand={dvt_predrive_p}
Noutput_n out pre vss vss nmos_slvt l=20n nfin=14 asej=1.29e-14 adej=1.29e-14 psej=8.24e-07 pdej=8.24e-07 delvtrand={dvt_output_n} $ 14 fins: the byte buffer's edge into a byte's clock load, so a copy driven by a copy sees the edge that clk_e has
Noutput_p out pre vdd vdd pmos_slvt l=20n nfin=14 asej=1.29e-14 adej=1.29e-14 psej=8.24e-07 pdej=8.24e-07 delvtrand={dvt_output_p}
Nswitch0_1_n fine1 c0 load0_1 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ one unit
Nswitch0_1_p fine1 c0b load0_1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nload0_1_n vss load0_1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nload0_1_p vdd load0_1 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nswitch1_1_n fine1 c1 load1_1 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nswitch1_1_p fine1 c1b load1_1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nload1_1_n vss load1_1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nload1_1_p vdd load1_1 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nswitch1_2_n fine2 c1 load1_2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nswitch1_2_p fine2 c1b load1_2 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nload1_2_n vss load1_2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nload1_2_p vdd load1_2 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nswitch2_1_n fine1 c2 load2_1 vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ two units, sized up for the wire on its own node
Nswitch2_1_p fine1 c2b load2_1 vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nload2_1_n vss load2_1 vss vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nload2_1_p vdd load2_1 vdd vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nswitch2_2_n fine2 c2 load2_2 vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nswitch2_2_p fine2 c2b load2_2 vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nload2_2_n vss load2_2 vss vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nload2_2_p vdd load2_2 vdd vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nswitch3_1_n fine1 c3 load3_1 vss nmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07 $ four units
Nswitch3_1_p fine1 c3b load3_1 vdd pmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07
Nload3_1_n vss load3_1 vss vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nload3_1_p vdd load3_1 vdd vdd pmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nswitch3_2_n fine2 c3 load3_2 vss nmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07
Nswitch3_2_p fine2 c3b load3_2 vdd pmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07
Nload3_2_n vss load3_2 vss vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nload3_2_p vdd load3_2 vdd vdd pmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nswitch4_1_n fine1 c4 load4_1 vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07 $ eight units, the switch halved against the load
Nswitch4_1_p fine1 c4b load4_1 vdd pmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nload4_1_n vss load4_1 vss vss nmos_slvt l=20n nfin=22 asej=2.02e-14 adej=2.02e-14 psej=1.26e-06 pdej=1.26e-06
Nload4_1_p vdd load4_1 vdd vdd pmos_slvt l=20n nfin=22 asej=2.02e-14 adej=2.02e-14 psej=1.26e-06 pdej=1.26e-06
Nswitch4_2_n fine2 c4 load4_2 vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nswitch4_2_p fine2 c4b load4_2 vdd pmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nload4_2_n vss load4_2 vss vss nmos_slvt l=20n nfin=22 asej=2.02e-14 adej=2.02e-14 psej=1.26e-06 pdej=1.26e-06
Nload4_2_p vdd load4_2 vdd vdd pmos_slvt l=20n nfin=22 asej=2.02e-14 adej=2.02e-14 psej=1.26e-06 pdej=1.26e-06
Nswitch5_1_n fine1 c5 load5_1 vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ sixteen units, likewise
Nswitch5_1_p fine1 c5b load5_1 vdd pmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07
Nload5_1_n vss load5_1 vss vss nmos_slvt l=20n nfin=47 asej=4.31e-14 adej=4.31e-14 psej=2.61e-06 pdej=2.61e-06
Nload5_1_p vdd load5_1 vdd vdd pmos_slvt l=20n nfin=47 asej=4.31e-14 adej=4.31e-14 psej=2.61e-06 pdej=2.61e-06
Nswitch5_2_n fine2 c5 load5_2 vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07
Nswitch5_2_p fine2 c5b load5_2 vdd pmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07
Nload5_2_n vss load5_2 vss vss nmos_slvt l=20n nfin=47 asej=4.31e-14 adej=4.31e-14 psej=2.61e-06 pdej=2.61e-06
Nload5_2_p vdd load5_2 vdd vdd pmos_slvt l=20n nfin=47 asej=4.31e-14 adej=4.31e-14 psej=2.61e-06 pdej=2.61e-06

* inb to outb
Ndrive1b_n fine1b inb vss vss nmos_slvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=4.46e-07 pdej=4.46e-07 delvtrand={dvt_drive1b_n}
Ndrive1b_p fine1b inb vdd vdd pmos_slvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=4.46e-07 pdej=4.46e-07 delvtrand={dvt_drive1b_p}
Ndrive2b_n fine2b fine1b vss vss nmos_slvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=4.46e-07 pdej=4.46e-07 delvtrand={dvt_drive2b_n}
Ndrive2b_p fine2b fine1b vdd vdd pmos_slvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=4.46e-07 pdej=4.46e-07 delvtrand={dvt_drive2b_p}
Npredriveb_n preb fine2b vss vss nmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=7.16e-07 pdej=7.16e-07 delvtrand={dvt_predriveb_n}
Npredriveb_p preb fine2b vdd vdd pmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=7.16e-07 pdej=7.16e-07 delvtrand={dvt_predriveb_p}
Noutputb_n outb preb vss vss nmos_slvt l=20n nfin=14 asej=1.29e-14 adej=1.29e-14 psej=8.24e-07 pdej=8.24e-07 delvtrand={dvt_outputb_n}
Noutputb_p outb preb vdd vdd pmos_slvt l=20n nfin=14 asej=1.29e-14 adej=1.29e-14 psej=8.24e-07 pdej=8.24e-07 delvtrand={dvt_outputb_p}
Nswitch0_1b_n fine1b c0 load0_1b vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nswitch0_1b_p fine1b c0b load0_1b vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nload0_1b_n vss load0_1b vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nload0_1b_p vdd load0_1b vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nswitch1_1b_n fine1b c1 load1_1b vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nswitch1_1b_p fine1b c1b load1_1b vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nload1_1b_n vss load1_1b vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nload1_1b_p vdd load1_1b vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nswitch1_2b_n fine2b c1 load1_2b vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nswitch1_2b_p fine2b c1b load1_2b vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nload1_2b_n vss load1_2b vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nload1_2b_p vdd load1_2b vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nswitch2_1b_n fine1b c2 load2_1b vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nswitch2_1b_p fine1b c2b load2_1b vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nload2_1b_n vss load2_1b vss vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nload2_1b_p vdd load2_1b vdd vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nswitch2_2b_n fine2b c2 load2_2b vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nswitch2_2b_p fine2b c2b load2_2b vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nload2_2b_n vss load2_2b vss vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nload2_2b_p vdd load2_2b vdd vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nswitch3_1b_n fine1b c3 load3_1b vss nmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07
Nswitch3_1b_p fine1b c3b load3_1b vdd pmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07
Nload3_1b_n vss load3_1b vss vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nload3_1b_p vdd load3_1b vdd vdd pmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nswitch3_2b_n fine2b c3 load3_2b vss nmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07
Nswitch3_2b_p fine2b c3b load3_2b vdd pmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07
Nload3_2b_n vss load3_2b vss vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nload3_2b_p vdd load3_2b vdd vdd pmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nswitch4_1b_n fine1b c4 load4_1b vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nswitch4_1b_p fine1b c4b load4_1b vdd pmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nload4_1b_n vss load4_1b vss vss nmos_slvt l=20n nfin=22 asej=2.02e-14 adej=2.02e-14 psej=1.26e-06 pdej=1.26e-06
Nload4_1b_p vdd load4_1b vdd vdd pmos_slvt l=20n nfin=22 asej=2.02e-14 adej=2.02e-14 psej=1.26e-06 pdej=1.26e-06
Nswitch4_2b_n fine2b c4 load4_2b vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nswitch4_2b_p fine2b c4b load4_2b vdd pmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nload4_2b_n vss load4_2b vss vss nmos_slvt l=20n nfin=22 asej=2.02e-14 adej=2.02e-14 psej=1.26e-06 pdej=1.26e-06
Nload4_2b_p vdd load4_2b vdd vdd pmos_slvt l=20n nfin=22 asej=2.02e-14 adej=2.02e-14 psej=1.26e-06 pdej=1.26e-06
Nswitch5_1b_n fine1b c5 load5_1b vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07
Nswitch5_1b_p fine1b c5b load5_1b vdd pmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07
Nload5_1b_n vss load5_1b vss vss nmos_slvt l=20n nfin=47 asej=4.31e-14 adej=4.31e-14 psej=2.61e-06 pdej=2.61e-06
Nload5_1b_p vdd load5_1b vdd vdd pmos_slvt l=20n nfin=47 asej=4.31e-14 adej=4.31e-14 psej=2.61e-06 pdej=2.61e-06
Nswitch5_2b_n fine2b c5 load5_2b vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07
Nswitch5_2b_p fine2b c5b load5_2b vdd pmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07
Nload5_2b_n vss load5_2b vss vss nmos_slvt l=20n nfin=47 asej=4.31e-14 adej=4.31e-14 psej=2.61e-06 pdej=2.61e-06
Nload5_2b_p vdd load5_2b vdd vdd pmos_slvt l=20n nfin=47 asej=4.31e-14 adej=4.31e-14 psej=2.61e-06 pdej=2.61e-06

* wire load
Cw1 c0b vss {cwire*cscale}
Cw2 c1b vss {cwire*cscale}
Cw3 c2b vss {cwire*cscale}
Cw4 c3b vss {cwire*cscale}
Cw5 c4b vss {cwire*cscale}
Cw6 c5b vss {cwire*cscale}
Cw7 fine1 vss {cwire*cscale}
Cw8 fine2 vss {cwire*cscale}
Cw9 pre vss {cwire*cscale}
Cw10 load0_1 vss {cwire*cscale}
Cw11 load1_1 vss {cwire*cscale}
Cw12 load1_2 vss {cwire*cscale}
Cw13 load2_1 vss {cwire*cscale}
Cw14 load2_2 vss {cwire*cscale}
Cw15 load3_1 vss {cwire*cscale}
Cw16 load3_2 vss {cwire*cscale}
Cw17 load4_1 vss {cwire*cscale}
Cw18 load4_2 vss {cwire*cscale}
Cw19 load5_1 vss {cwire*cscale}
Cw20 load5_2 vss {cwire*cscale}
Cw21 fine1b vss {cwire*cscale}
Cw22 fine2b vss {cwire*cscale}
Cw23 preb vss {cwire*cscale}
Cw24 load0_1b vss {cwire*cscale}
Cw25 load1_1b vss {cwire*cscale}
Cw26 load1_2b vss {cwire*cscale}
Cw27 load2_1b vss {cwire*cscale}
Cw28 load2_2b vss {cwire*cscale}
Cw29 load3_1b vss {cwire*cscale}
Cw30 load3_2b vss {cwire*cscale}
Cw31 load4_1b vss {cwire*cscale}
Cw32 load4_2b vss {cwire*cscale}
Cw33 load5_1b vss {cwire*cscale}
Cw34 load5_2b vss {cwire*cscale}
.ends lawdq_qdly
