* lawdq sampler bench: resolve time, aperture, offset trim and power at 5 GHz

.param vcm={vdd/2} vin=30m tper=200p rshift=0 fshift=0

* supplies, the sampler's own for the power figure
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsa vdd_sa 0 {vdd}
Vmid vmid 0 {vcm}

.include $ROOT/spice/lawdq_bitload.sp

* clock, 5 GHz through the byte buffer, loaded as the lane loads clk_e: the sampler under test and
* its demux are one bit with its own wire, seven dummy bits (below) the rest
Vclk clk_src 0 pulse({vdd} 0 50p 20p 20p 80p {tper})
Xck1 vss vdd clk_src clk_b INVx1_ASAP7_75t_R
Xck2 clk_b clk vdd vss lawdq_clkbuf
Cwclk clk vss {cwire*cscale}

* resolve: 30 mV of alternating sign around the lane's common level, switched in mid precharge
Vinp inp_src 0 pulse({vcm+vin/2} {vcm-vin/2} 170p 20p 20p 180p {2*tper})
Vinn inn_src 0 pulse({vcm-vin/2} {vcm+vin/2} 170p 20p 20p 180p {2*tper})
Rinp inp_src inp 1k
Rinn inn_src inn 1k
Xsa inp inn vmid clk vss vss vss vss vss vss outp outn vdd_sa vss lawdq_sa
Xdemux outp clk vss q0 q1 q2 q3 vdd vss lawdq_demux4
* The demux on outn only loads outn as outp is loaded. It takes its clock from a twin buffer, so
* that clk carries the lane's eight bits and no more.
Xckn1 vss vdd clk_src clkn_b INVx1_ASAP7_75t_R
Xckn2 clkn_b clkn vdd vss lawdq_clkbuf
Xdemuxn outn clkn vss qn0 qn1 qn2 qn3 vdd vss lawdq_demux4

* aperture: complementary data from the DQ buffer, one copy rising and one falling, against a
* clock from the byte buffer; each rail carries the lane's four sampler inputs and fan-out dummy.
* clk_a carries eight bits: the two samplers under test with a wire each, their demuxes' clock
* pins as one gate load a side, and six dummy bits (below).
Vck ck_src 0 pwl(0 {vdd} 80p {vdd} 100p 0)
Xap1 vss vdd ck_src ck_b INVx1_ASAP7_75t_R
Xap2 ck_b clk_a vdd vss lawdq_clkbuf
Cwap_r clk_a vss {cwire*cscale}
Cwap_f clk_a vss {cwire*cscale}
Nap_demux_n vss clk_a vss vss nmos_rvt l=20n nfin=4
Nap_demux_p vdd clk_a vdd vdd pmos_rvt l=20n nfin=4
Vdr dr_src 0 pwl(0 {vdd} {80p+rshift} {vdd} {100p+rshift} 0)
Xdr1 vss vdd dr_src dr_b INVx1_ASAP7_75t_R
Xdr2 dr_b rd rdb vdd vss lawdq_dqbuf
Vdf df_src 0 pwl(0 0 {80p+fshift} 0 {100p+fshift} {vdd})
Xdf1 vss vdd df_src df_b INVx1_ASAP7_75t_R
Xdf2 df_b fd fdb vdd vss lawdq_dqbuf
Xsr rd rdb vmid clk_a vss vss vss vss vss vss rp rn vdd vss lawdq_sa
Xsf fd fdb vmid clk_a vss vss vss vss vss vss fp fn vdd vss lawdq_sa
Xlr1 rd rdb vmid vss vss vss vss vss vss vss lr1p lr1n vdd vss lawdq_sa
Xlr2 rd rdb vmid vss vss vss vss vss vss vss lr2p lr2n vdd vss lawdq_sa
Xlr3 rd rdb vmid vss vss vss vss vss vss vss lr3p lr3n vdd vss lawdq_sa
Xlf1 fd fdb vmid vss vss vss vss vss vss vss lf1p lf1n vdd vss lawdq_sa
Xlf2 fd fdb vmid vss vss vss vss vss vss vss lf2p lf2n vdd vss lawdq_sa
Xlf3 fd fdb vmid vss vss vss vss vss vss vss lf3p lf3n vdd vss lawdq_sa
* the fan-out dummy of lawdq_bit on every rail, so both rails stay aligned
Nrdn vss rd vss vss nmos_rvt l=20n nfin=48
Nrdp vdd rd vdd vdd pmos_rvt l=20n nfin=64
Nrbn vss rdb vss vss nmos_rvt l=20n nfin=48
Nrbp vdd rdb vdd vdd pmos_rvt l=20n nfin=64
Nfdn vss fd vss vss nmos_rvt l=20n nfin=48
Nfdp vdd fd vdd vdd pmos_rvt l=20n nfin=64
Nfbn vss fdb vss vss nmos_rvt l=20n nfin=48
Nfbp vdd fdb vdd vdd pmos_rvt l=20n nfin=64

* trim, one sampler a code
* Each copy gets its own differential input offset, bisected in the control section on its
* decision at the first clock edge, so every code is searched in the same few runs. That edge
* comes at about 120 ps (125 ps at ss_hot, the byte buffer's delay included) because the trim
* levels settle from the zero start. The negative codes clock on clk_tm and the positive ones on
* clk_tp, each from its own byte buffer into eight bits: five samplers under test with a wire
* each, their demuxes' clock pins as one gate load a side, and three dummy bits (below).
Vtclk tclk_src 0 pwl(0 {vdd} 80p {vdd} 100p 0)
Xtmck1 vss vdd tclk_src clk_tmb INVx1_ASAP7_75t_R
Xtmck2 clk_tmb clk_tm vdd vss lawdq_clkbuf
Cwtm1 clk_tm vss {cwire*cscale}
Cwtm2 clk_tm vss {cwire*cscale}
Cwtm3 clk_tm vss {cwire*cscale}
Cwtm4 clk_tm vss {cwire*cscale}
Cwtm5 clk_tm vss {cwire*cscale}
Ntm_demux_n vss clk_tm vss vss nmos_rvt l=20n nfin=10
Ntm_demux_p vdd clk_tm vdd vdd pmos_rvt l=20n nfin=10
Xtpck1 vss vdd tclk_src clk_tpb INVx1_ASAP7_75t_R
Xtpck2 clk_tpb clk_tp vdd vss lawdq_clkbuf
Cwtp1 clk_tp vss {cwire*cscale}
Cwtp2 clk_tp vss {cwire*cscale}
Cwtp3 clk_tp vss {cwire*cscale}
Cwtp4 clk_tp vss {cwire*cscale}
Cwtp5 clk_tp vss {cwire*cscale}
Ntp_demux_n vss clk_tp vss vss nmos_rvt l=20n nfin=10
Ntp_demux_p vdd clk_tp vdd vdd pmos_rvt l=20n nfin=10
Vos_m15 os_m15 0 {vcm+vos_m15/2}
Von_m15 on_m15 0 {vcm-vos_m15/2}
Ros_m15 os_m15 tp_m15 1k
Ron_m15 on_m15 tn_m15 1k
Xtrim_m15 tp_m15 tn_m15 vmid clk_tm vss vdd vdd vdd vdd vdd out_m15 outb_m15 vdd vss lawdq_sa
Vos_m8 os_m8 0 {vcm+vos_m8/2}
Von_m8 on_m8 0 {vcm-vos_m8/2}
Ros_m8 os_m8 tp_m8 1k
Ron_m8 on_m8 tn_m8 1k
Xtrim_m8 tp_m8 tn_m8 vmid clk_tm vss vss vss vss vdd vdd out_m8 outb_m8 vdd vss lawdq_sa
Vos_m7 os_m7 0 {vcm+vos_m7/2}
Von_m7 on_m7 0 {vcm-vos_m7/2}
Ros_m7 os_m7 tp_m7 1k
Ron_m7 on_m7 tn_m7 1k
Xtrim_m7 tp_m7 tn_m7 vmid clk_tm vss vdd vdd vdd vss vdd out_m7 outb_m7 vdd vss lawdq_sa
Vos_m1 os_m1 0 {vcm+vos_m1/2}
Von_m1 on_m1 0 {vcm-vos_m1/2}
Ros_m1 os_m1 tp_m1 1k
Ron_m1 on_m1 tn_m1 1k
Xtrim_m1 tp_m1 tn_m1 vmid clk_tm vss vdd vss vss vss vdd out_m1 outb_m1 vdd vss lawdq_sa
Vos_m0 os_m0 0 {vcm+vos_m0/2}
Von_m0 on_m0 0 {vcm-vos_m0/2}
Ros_m0 os_m0 tp_m0 1k
Ron_m0 on_m0 tn_m0 1k
Xtrim_m0 tp_m0 tn_m0 vmid clk_tm vss vss vss vss vss vdd out_m0 outb_m0 vdd vss lawdq_sa
Vos_p0 os_p0 0 {vcm+vos_p0/2}
Von_p0 on_p0 0 {vcm-vos_p0/2}
Ros_p0 os_p0 tp_p0 1k
Ron_p0 on_p0 tn_p0 1k
Xtrim_p0 tp_p0 tn_p0 vmid clk_tp vss vss vss vss vss vss out_p0 outb_p0 vdd vss lawdq_sa
Vos_p1 os_p1 0 {vcm+vos_p1/2}
Von_p1 on_p1 0 {vcm-vos_p1/2}
Ros_p1 os_p1 tp_p1 1k
Ron_p1 on_p1 tn_p1 1k
Xtrim_p1 tp_p1 tn_p1 vmid clk_tp vss vdd vss vss vss vss out_p1 outb_p1 vdd vss lawdq_sa
Vos_p7 os_p7 0 {vcm+vos_p7/2}
Von_p7 on_p7 0 {vcm-vos_p7/2}
Ros_p7 os_p7 tp_p7 1k
Ron_p7 on_p7 tn_p7 1k
Xtrim_p7 tp_p7 tn_p7 vmid clk_tp vss vdd vdd vdd vss vss out_p7 outb_p7 vdd vss lawdq_sa
Vos_p8 os_p8 0 {vcm+vos_p8/2}
Von_p8 on_p8 0 {vcm-vos_p8/2}
Ros_p8 os_p8 tp_p8 1k
Ron_p8 on_p8 tn_p8 1k
Xtrim_p8 tp_p8 tn_p8 vmid clk_tp vss vss vss vss vdd vss out_p8 outb_p8 vdd vss lawdq_sa
Vos_p15 os_p15 0 {vcm+vos_p15/2}
Von_p15 on_p15 0 {vcm-vos_p15/2}
Ros_p15 os_p15 tp_p15 1k
Ron_p15 on_p15 tn_p15 1k
Xtrim_p15 tp_p15 tn_p15 vmid clk_tp vss vdd vdd vdd vdd vss out_p15 outb_p15 vdd vss lawdq_sa
.param vos_m15=0 vos_m8=0 vos_m7=0 vos_m1=0 vos_m0=0 vos_p0=0 vos_p1=0 vos_p7=0 vos_p8=0 vos_p15=0

* dummy bits
* Each loads up to four of the bench's clocks, as a dummy bit of the lane loads the byte's four:
* clk takes seven, clk_a six, clk_tm and clk_tp three each.
Xbits1 clk clk_a clk_tm clk_tp vdd vss lawdq_bitload clock_n=22 clock_p=8
Xbits2 clk clk_a clk_tm clk_tp vdd vss lawdq_bitload clock_n=22 clock_p=8
Xbits3 clk clk_a clk_tm clk_tp vdd vss lawdq_bitload clock_n=22 clock_p=8
Xbits4 clk clk_a vss vss vdd vss lawdq_bitload clock_n=22 clock_p=8
Xbits5 clk clk_a vss vss vdd vss lawdq_bitload clock_n=22 clock_p=8
Xbits6 clk clk_a vss vss vdd vss lawdq_bitload clock_n=22 clock_p=8
Xbits7 clk vss vss vss vdd vss lawdq_bitload clock_n=22 clock_p=8

* The operating point of several samplers does not converge at -40 C, so every run
* starts from zero. Precharge is complete well before the first clock edge.
* The Sparse solver took over six times as long once the demuxes' rings ran; KLU does not. The
* 1 nA and 100 uV tolerances take 7 to 18 % of the CPU away and moved no trim and no time by more
* than 0.002 ps at tt and ss_hot.
* A 2 ps step limit here gives the figures of 1 ps to within 0.1 ps and 0.5 %. The search runs
* at 1.5 ps, which moves the apertures by up to 0.06 ps and a trim by one 0.29 mV cell. At 2 ps a
* trim moved by two cells at ss_hot.
.options klu abstol=1n vntol=100u
.tran 2p 600p uic

.control
run
let supply = mean(v(vdd))
let half = supply/2

* resolve: both outputs, both signs, the later of the four
meas tran rise_n trig v(clk) val=half rise=1 td=200p targ v(outn) val=half rise=1 td=200p
meas tran fall_p trig v(clk) val=half rise=1 td=200p targ v(outp) val=half fall=1 td=200p
meas tran rise_p trig v(clk) val=half rise=1 td=400p targ v(outp) val=half rise=1 td=400p
meas tran fall_n trig v(clk) val=half rise=1 td=400p targ v(outn) val=half fall=1 td=400p
let resolve = max(max(rise_p, rise_n), max(fall_p, fall_n))*1e12
echo "resolve_ps = $&resolve"

* power, one decision a cycle, alternating
meas tran isa avg i(Vsa) from=200p to=600p
let power = -isa*supply*1e6
echo "power_uw = $&power"

* the DQ buffer's rails against each other at both edges
meas tran rd_rise when v(rd)=half rise=1 td=50p
meas tran rdb_fall when v(rdb)=half fall=1 td=50p
meas tran fd_fall when v(fd)=half fall=1 td=50p
meas tran fdb_rise when v(fdb)=half rise=1 td=50p
let skew_rise = (rdb_fall - rd_rise)*1e12
let skew_fall = (fdb_rise - fd_fall)*1e12
echo "dqbuf_skew_rise_ps = $&skew_rise"
echo "dqbuf_skew_fall_ps = $&skew_fall"
let lower = 0.4*supply
let upper = 0.6*supply
meas tran rd_lower when v(rd)=lower rise=1 td=50p
meas tran rd_upper when v(rd)=upper rise=1 td=50p
let slope = 0.2*supply/(rd_upper - rd_lower)*1e-12
echo "slope_v_per_ps = $&slope"

* Aperture and trim bisection. Each search starts from a quarter of the full range (data shifts
* of -40 to +40 ps, offsets of -150 to +150 mV) around where its answer lies, with its ends on
* the full range's grid, so eight runs end on the same 0.078 ps and 0.29 mV cells as ten.
set half = "$&half"
set rlo = -20e-12
set rhi = 0
set flo = -20e-12
set fhi = 0
set lo_m15 = -0.14736328125
set hi_m15 = -0.07236328125
set lo_m8 = -0.1095703125
set hi_m8 = -0.0345703125
set lo_m7 = -0.1037109375
set hi_m7 = -0.0287109375
set lo_m1 = -0.0509765625
set hi_m1 = 0.0240234375
set lo_m0 = -0.0404296875
set hi_m0 = 0.0345703125
set lo_p0 = -0.0345703125
set hi_p0 = 0.0404296875
set lo_p1 = -0.0240234375
set hi_p1 = 0.0509765625
set lo_p7 = 0.02783203125
set hi_p7 = 0.10283203125
set lo_p8 = 0.03369140625
set hi_p8 = 0.10869140625
set lo_p15 = 0.07177734375
set hi_p15 = 0.14677734375
repeat 8
  let middle = ($rlo + $rhi)/2
  set rmid = "$&middle"
  let middle = ($flo + $fhi)/2
  set fmid = "$&middle"
  alterparam rshift = $rmid
  alterparam fshift = $fmid
  let middle = ($lo_m15 + $hi_m15)/2
  set mid_m15 = "$&middle"
  alterparam vos_m15 = $mid_m15
  let middle = ($lo_m8 + $hi_m8)/2
  set mid_m8 = "$&middle"
  alterparam vos_m8 = $mid_m8
  let middle = ($lo_m7 + $hi_m7)/2
  set mid_m7 = "$&middle"
  alterparam vos_m7 = $mid_m7
  let middle = ($lo_m1 + $hi_m1)/2
  set mid_m1 = "$&middle"
  alterparam vos_m1 = $mid_m1
  let middle = ($lo_m0 + $hi_m0)/2
  set mid_m0 = "$&middle"
  alterparam vos_m0 = $mid_m0
  let middle = ($lo_p0 + $hi_p0)/2
  set mid_p0 = "$&middle"
  alterparam vos_p0 = $mid_p0
  let middle = ($lo_p1 + $hi_p1)/2
  set mid_p1 = "$&middle"
  alterparam vos_p1 = $mid_p1
  let middle = ($lo_p7 + $hi_p7)/2
  set mid_p7 = "$&middle"
  alterparam vos_p7 = $mid_p7
  let middle = ($lo_p8 + $hi_p8)/2
  set mid_p8 = "$&middle"
  alterparam vos_p8 = $mid_p8
  let middle = ($lo_p15 + $hi_p15)/2
  set mid_p15 = "$&middle"
  alterparam vos_p15 = $mid_p15
  reset
  tran 1.5p 190p uic
  meas tran tclk when v(clk_a)=$half rise=1 td=50p
  meas tran trd when v(rd)=$half rise=1 td=50p
  meas tran tfd when v(fd)=$half fall=1 td=50p
  let ar = trd - tclk
  let af = tfd - tclk
  let decision = v(rp)[length(v(rp)) - 1]
  if decision > $half
    set rlo = $rmid
    set rar_lo = "$&ar"
  else
    set rhi = $rmid
    set rar_hi = "$&ar"
  end
  let decision = v(fp)[length(v(fp)) - 1]
  if decision < $half
    set flo = $fmid
    set faf_lo = "$&af"
  else
    set fhi = $fmid
    set faf_hi = "$&af"
  end
  let decision = v(out_m15)[length(v(out_m15)) - 1]
  if decision > $half
    set hi_m15 = $mid_m15
  else
    set lo_m15 = $mid_m15
  end
  let decision = v(out_m8)[length(v(out_m8)) - 1]
  if decision > $half
    set hi_m8 = $mid_m8
  else
    set lo_m8 = $mid_m8
  end
  let decision = v(out_m7)[length(v(out_m7)) - 1]
  if decision > $half
    set hi_m7 = $mid_m7
  else
    set lo_m7 = $mid_m7
  end
  let decision = v(out_m1)[length(v(out_m1)) - 1]
  if decision > $half
    set hi_m1 = $mid_m1
  else
    set lo_m1 = $mid_m1
  end
  let decision = v(out_m0)[length(v(out_m0)) - 1]
  if decision > $half
    set hi_m0 = $mid_m0
  else
    set lo_m0 = $mid_m0
  end
  let decision = v(out_p0)[length(v(out_p0)) - 1]
  if decision > $half
    set hi_p0 = $mid_p0
  else
    set lo_p0 = $mid_p0
  end
  let decision = v(out_p1)[length(v(out_p1)) - 1]
  if decision > $half
    set hi_p1 = $mid_p1
  else
    set lo_p1 = $mid_p1
  end
  let decision = v(out_p7)[length(v(out_p7)) - 1]
  if decision > $half
    set hi_p7 = $mid_p7
  else
    set lo_p7 = $mid_p7
  end
  let decision = v(out_p8)[length(v(out_p8)) - 1]
  if decision > $half
    set hi_p8 = $mid_p8
  else
    set lo_p8 = $mid_p8
  end
  let decision = v(out_p15)[length(v(out_p15)) - 1]
  if decision > $half
    set hi_p15 = $mid_p15
  else
    set lo_p15 = $mid_p15
  end
end

* a search that never turned ran into its starting bracket
let stuck = ($rlo eq -20e-12) + ($rhi eq 0) + ($flo eq -20e-12) + ($fhi eq 0)
let stuck = stuck + ($lo_m15 eq -0.14736328125) + ($hi_m15 eq -0.07236328125)
let stuck = stuck + ($lo_m8 eq -0.1095703125) + ($hi_m8 eq -0.0345703125)
let stuck = stuck + ($lo_m7 eq -0.1037109375) + ($hi_m7 eq -0.0287109375)
let stuck = stuck + ($lo_m1 eq -0.0509765625) + ($hi_m1 eq 0.0240234375)
let stuck = stuck + ($lo_m0 eq -0.0404296875) + ($hi_m0 eq 0.0345703125)
let stuck = stuck + ($lo_p0 eq -0.0345703125) + ($hi_p0 eq 0.0404296875)
let stuck = stuck + ($lo_p1 eq -0.0240234375) + ($hi_p1 eq 0.0509765625)
let stuck = stuck + ($lo_p7 eq 0.02783203125) + ($hi_p7 eq 0.10283203125)
let stuck = stuck + ($lo_p8 eq 0.03369140625) + ($hi_p8 eq 0.10869140625)
let stuck = stuck + ($lo_p15 eq 0.07177734375) + ($hi_p15 eq 0.14677734375)
if stuck > 0
  echo "sampler: $&stuck searches ended on an end of their starting bracket"
  quit 1
end

let aperture_rise = ($rar_lo + $rar_hi)/2*1e12
let aperture_fall = ($faf_lo + $faf_hi)/2*1e12
echo "aperture_rise_ps = $&aperture_rise"
echo "aperture_fall_ps = $&aperture_fall"

* trim: threshold shift against the mean of the two zero codes, positive raising it
* The largest step is taken over the adjacent codes measured and the mean step of the range.
let thr_m15 = ($lo_m15 + $hi_m15)/2
let thr_m8 = ($lo_m8 + $hi_m8)/2
let thr_m7 = ($lo_m7 + $hi_m7)/2
let thr_m1 = ($lo_m1 + $hi_m1)/2
let thr_m0 = ($lo_m0 + $hi_m0)/2
let thr_p0 = ($lo_p0 + $hi_p0)/2
let thr_p1 = ($lo_p1 + $hi_p1)/2
let thr_p7 = ($lo_p7 + $hi_p7)/2
let thr_p8 = ($lo_p8 + $hi_p8)/2
let thr_p15 = ($lo_p15 + $hi_p15)/2
let zero = (thr_m0 + thr_p0)/2
let trim_m15 = 1000*(thr_m15 - zero)
echo "trim_m15_mv = $&trim_m15"
let trim_m8 = 1000*(thr_m8 - zero)
echo "trim_m8_mv = $&trim_m8"
let trim_m7 = 1000*(thr_m7 - zero)
echo "trim_m7_mv = $&trim_m7"
let trim_m1 = 1000*(thr_m1 - zero)
echo "trim_m1_mv = $&trim_m1"
let trim_m0 = 1000*(thr_m0 - zero)
echo "trim_m0_mv = $&trim_m0"
let trim_p0 = 1000*(thr_p0 - zero)
echo "trim_p0_mv = $&trim_p0"
let trim_p1 = 1000*(thr_p1 - zero)
echo "trim_p1_mv = $&trim_p1"
let trim_p7 = 1000*(thr_p7 - zero)
echo "trim_p7_mv = $&trim_p7"
let trim_p8 = 1000*(thr_p8 - zero)
echo "trim_p8_mv = $&trim_p8"
let trim_p15 = 1000*(thr_p15 - zero)
echo "trim_p15_mv = $&trim_p15"
let step = 0
let step = max(step, abs(trim_m7 - trim_m8))
let step = max(step, abs(trim_m0 - trim_m1))
let step = max(step, abs(trim_p0 - trim_m0))
let step = max(step, abs(trim_p1 - trim_p0))
let step = max(step, abs(trim_p8 - trim_p7))
let step = max(step, abs(trim_p15 - trim_m15)/30)
let low = min(trim_m15, trim_p15)
let high = max(trim_m15, trim_p15)
echo "trim_min_mv = $&low"
echo "trim_max_mv = $&high"
echo "trim_step_mv = $&step"
.endc

.end
