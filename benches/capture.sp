lawdq capture: dqs gate, divider and four demultiplexers over two bursts with a floating strobe between them

Vdd vdd 0 {vdd}
Vss vss 0 0

* strobe receiver stand-in: kit inverters from the DRAM's timing, chatter while the pads float
Vsin sin 0 pwl(
+ 0p {vdd} 3600p {vdd} 3620p 0 3700p 0 3720p {vdd} 3800p {vdd} 3820p 0 3900p 0
+ 3920p {vdd} 4000p {vdd} 4020p 0 4100p 0 4120p {vdd} 4200p {vdd} 4220p 0 4300p 0
+ 4320p {vdd} 4400p {vdd} 4420p 0 4500p 0 4520p {vdd} 4600p {vdd} 4620p 0 4700p 0
+ 4720p {vdd} 4800p {vdd} 4820p 0 4900p 0 4920p {vdd} 5000p {vdd} 5020p 0 5100p 0
+ 5120p {vdd} 5200p {vdd} 5220p 0 5300p 0 5320p {vdd} 5400p {vdd} 5420p 0 5500p 0
+ 5520p {vdd} 5600p {vdd} 5620p 0 5700p 0 5720p {vdd} 5800p {vdd} 5820p 0 5900p 0
+ 5920p {vdd} 6040p {vdd} 6060p 0 6120p 0 6140p {vdd} 6175p {vdd} 6195p 0 6295p 0
+ 6315p {vdd} 6330p {vdd} 6350p 0 6365p 0 6385p {vdd} 6535p {vdd} 6555p 0 6570p 0
+ 6590p {vdd} 6650p {vdd} 6670p 0 6820p 0 6840p {vdd} 7080p {vdd} 7100p 0 7150p 0
+ 7170p {vdd} 7270p {vdd} 7290p 0 7390p 0 7410p {vdd} 7515p {vdd} 7535p 0 7600p 0
+ 7620p {vdd} 10800p {vdd} 10820p 0 10900p 0 10920p {vdd} 11000p {vdd} 11020p 0 11100p 0
+ 11120p {vdd} 11200p {vdd} 11220p 0 11300p 0 11320p {vdd} 11400p {vdd} 11420p 0 11500p 0
+ 11520p {vdd} 11600p {vdd} 11620p 0 11700p 0 11720p {vdd} 11800p {vdd} 11820p 0 11900p 0
+ 11920p {vdd} 12000p {vdd} 12020p 0 12100p 0 12120p {vdd} 12200p {vdd} 12220p 0 12300p 0
+ 12320p {vdd} 12400p {vdd} 12420p 0 12500p 0 12520p {vdd} 12600p {vdd} 12620p 0 12700p 0
+ 12720p {vdd} 12800p {vdd} 12820p 0 12900p 0 12920p {vdd} 13000p {vdd} 13020p 0 13100p 0
+ 13120p {vdd} 13655p {vdd} 13675p 0 14030p 0 14050p {vdd})
Vsinb sinb 0 pwl(
+ 0p 0 3600p 0 3620p {vdd} 3700p {vdd} 3720p 0 3800p 0 3820p {vdd} 3900p {vdd}
+ 3920p 0 4000p 0 4020p {vdd} 4100p {vdd} 4120p 0 4200p 0 4220p {vdd} 4300p {vdd}
+ 4320p 0 4400p 0 4420p {vdd} 4500p {vdd} 4520p 0 4600p 0 4620p {vdd} 4700p {vdd}
+ 4720p 0 4800p 0 4820p {vdd} 4900p {vdd} 4920p 0 5000p 0 5020p {vdd} 5100p {vdd}
+ 5120p 0 5200p 0 5220p {vdd} 5300p {vdd} 5320p 0 5400p 0 5420p {vdd} 5500p {vdd}
+ 5520p 0 5600p 0 5620p {vdd} 5700p {vdd} 5720p 0 5800p 0 5820p {vdd} 5900p {vdd}
+ 5920p 0 6120p 0 6140p {vdd} 6295p {vdd} 6315p 0 6650p 0 6670p {vdd} 6855p {vdd}
+ 6875p 0 7025p 0 7045p {vdd} 7115p {vdd} 7135p 0 7425p 0 7445p {vdd} 7480p {vdd}
+ 7500p 0 10800p 0 10820p {vdd} 10900p {vdd} 10920p 0 11000p 0 11020p {vdd} 11100p {vdd}
+ 11120p 0 11200p 0 11220p {vdd} 11300p {vdd} 11320p 0 11400p 0 11420p {vdd} 11500p {vdd}
+ 11520p 0 11600p 0 11620p {vdd} 11700p {vdd} 11720p 0 11800p 0 11820p {vdd} 11900p {vdd}
+ 11920p 0 12000p 0 12020p {vdd} 12100p {vdd} 12120p 0 12200p 0 12220p {vdd} 12300p {vdd}
+ 12320p 0 12400p 0 12420p {vdd} 12500p {vdd} 12520p 0 12600p 0 12620p {vdd} 12700p {vdd}
+ 12720p 0 12800p 0 12820p {vdd} 12900p {vdd} 12920p 0 13000p 0 13020p {vdd} 13100p {vdd}
+ 13120p 0 13240p 0 13260p {vdd} 13360p {vdd} 13380p 0 13565p 0 13585p {vdd} 13600p {vdd}
+ 13620p 0 13825p 0 13845p {vdd} 13860p {vdd} 13880p 0 14030p 0 14050p {vdd} 14100p {vdd}
+ 14120p 0)
Xdin vss vdd sin in INVx2_ASAP7_75t_R
Xdinb vss vdd sinb inb INVx2_ASAP7_75t_R

* gate_en and the burst length from the logic
Vsgen sgen 0 pwl(
+ 0p {vdd} 1000p {vdd} 1020p 0 8000p 0 8020p {vdd} 9000p {vdd} 9020p 0)
Xgen vss vdd sgen gate_en INVx1_ASAP7_75t_R
Xrst vss vdd gate_en rst INVx1_ASAP7_75t_R
Vsbl0 sbl0 0 pwl(
+ 0p 0)
Vsbl1 sbl1 0 pwl(
+ 0p {vdd})
Vsbl2 sbl2 0 pwl(
+ 0p {vdd})
Vsbl3 sbl3 0 pwl(
+ 0p {vdd})
Xbl0 vss vdd sbl0 bl0 INVx1_ASAP7_75t_R
Xbl1 vss vdd sbl1 bl1 INVx1_ASAP7_75t_R
Xbl2 vss vdd sbl2 bl2 INVx1_ASAP7_75t_R
Xbl3 vss vdd sbl3 bl3 INVx1_ASAP7_75t_R

Xg in inb gate_en bl0 bl1 bl2 bl3 out outb vdd vss lawdq_dqs_gate

* clock path stand-in: replica delay line and byte clock buffer
Xce1 vss vdd out ce1 BUFx2_ASAP7_75t_R
Xce2 vss vdd ce1 clk_e BUFx4_ASAP7_75t_R
Xceb1 vss vdd outb ceb1 BUFx2_ASAP7_75t_R
Xceb2 vss vdd ceb1 clk_eb BUFx4_ASAP7_75t_R

* quadrature stand-in: about 50 ps of kit inverters
Xqd1 vss vdd clk_e qd1 INVx1_ASAP7_75t_R
Xqd2 vss vdd qd1 qd2 INVx1_ASAP7_75t_R
Xqd3 vss vdd qd2 qd3 INVx1_ASAP7_75t_R
Xqd4 vss vdd qd3 clk_q INVx2_ASAP7_75t_R
Xqbd1 vss vdd clk_eb qbd1 INVx1_ASAP7_75t_R
Xqbd2 vss vdd qbd1 qbd2 INVx1_ASAP7_75t_R
Xqbd3 vss vdd qbd2 qbd3 INVx1_ASAP7_75t_R
Xqbd4 vss vdd qbd3 clk_qb INVx2_ASAP7_75t_R

Xdiv clk_e rst clk_d2 clk_d4 vdd vss lawdq_div4
* retimer clock pin
Xd4load vss vdd clk_d4 d4load INVx1_ASAP7_75t_R

* sampler stand-ins: kit flip-flops on each clock, QN moves about 40 ps after the edge
Vse se 0 pwl(
+ 0p 0 3740p 0 3760p {vdd} 4140p {vdd} 4160p 0 4540p 0 4560p {vdd} 5140p {vdd}
+ 5160p 0 5340p 0 5360p {vdd} 5540p {vdd} 5560p 0 5740p 0 5760p {vdd} 11140p {vdd}
+ 11160p 0 11540p 0 11560p {vdd} 12140p {vdd} 12160p 0 12340p 0 12360p {vdd} 12540p {vdd}
+ 12560p 0 12740p 0 12760p {vdd} 12940p {vdd} 12960p 0)
Vsq sq 0 pwl(
+ 0p 0 3590p 0 3610p {vdd} 4590p {vdd} 4610p 0 5790p 0 5810p {vdd} 10990p {vdd}
+ 11010p 0 11590p 0 11610p {vdd} 11790p {vdd} 11810p 0 11990p 0 12010p {vdd} 12390p {vdd}
+ 12410p 0 12790p 0 12810p {vdd})
Vseb seb 0 pwl(
+ 0p 0 3640p 0 3660p {vdd} 3840p {vdd} 3860p 0 4240p 0 4260p {vdd} 4840p {vdd}
+ 4860p 0 5040p 0 5060p {vdd} 5240p {vdd} 5260p 0 5440p 0 5460p {vdd} 5640p {vdd}
+ 5660p 0 10840p 0 10860p {vdd} 11640p {vdd} 11660p 0 11840p 0 11860p {vdd} 12240p {vdd}
+ 12260p 0 12840p 0 12860p {vdd})
Vsqb sqb 0 pwl(
+ 0p 0 3890p 0 3910p {vdd} 4290p {vdd} 4310p 0 4690p 0 4710p {vdd} 4890p {vdd}
+ 4910p 0 5090p 0 5110p {vdd} 5290p {vdd} 5310p 0 5490p 0 5510p {vdd} 5690p {vdd}
+ 5710p 0 5890p 0 5910p {vdd} 10890p {vdd} 10910p 0 12090p 0 12110p {vdd} 12290p {vdd}
+ 12310p 0)
Xie vss vdd se de INVx1_ASAP7_75t_R
Xiq vss vdd sq dq INVx1_ASAP7_75t_R
Xieb vss vdd seb deb INVx1_ASAP7_75t_R
Xiqb vss vdd sqb dqb INVx1_ASAP7_75t_R
Xfe vss vdd clk_e de d_e DFFHQNx1_ASAP7_75t_R
Xfq vss vdd clk_q dq d_q DFFHQNx1_ASAP7_75t_R
Xfeb vss vdd clk_eb deb d_eb DFFHQNx1_ASAP7_75t_R
Xfqb vss vdd clk_qb dqb d_qb DFFHQNx1_ASAP7_75t_R

Xde d_e clk_e clk_d2 clk_d4 o0_e o1_e o2_e o3_e vdmx vss lawdq_demux4
Xdq d_q clk_q clk_d2 clk_d4 o0_q o1_q o2_q o3_q vdmx vss lawdq_demux4
Xdeb d_eb clk_eb clk_d2 clk_d4 o0_eb o1_eb o2_eb o3_eb vdmx vss lawdq_demux4
Xdqb d_qb clk_qb clk_d2 clk_d4 o0_qb o1_qb o2_qb o3_qb vdmx vss lawdq_demux4

* retimer inputs
Xl0e vss vdd o0_e l0e INVx1_ASAP7_75t_R
Xl1e vss vdd o1_e l1e INVx1_ASAP7_75t_R
Xl2e vss vdd o2_e l2e INVx1_ASAP7_75t_R
Xl3e vss vdd o3_e l3e INVx1_ASAP7_75t_R
Xl0q vss vdd o0_q l0q INVx1_ASAP7_75t_R
Xl1q vss vdd o1_q l1q INVx1_ASAP7_75t_R
Xl2q vss vdd o2_q l2q INVx1_ASAP7_75t_R
Xl3q vss vdd o3_q l3q INVx1_ASAP7_75t_R
Xl0eb vss vdd o0_eb l0eb INVx1_ASAP7_75t_R
Xl1eb vss vdd o1_eb l1eb INVx1_ASAP7_75t_R
Xl2eb vss vdd o2_eb l2eb INVx1_ASAP7_75t_R
Xl3eb vss vdd o3_eb l3eb INVx1_ASAP7_75t_R
Xl0qb vss vdd o0_qb l0qb INVx1_ASAP7_75t_R
Xl1qb vss vdd o1_qb l1qb INVx1_ASAP7_75t_R
Xl2qb vss vdd o2_qb l2qb INVx1_ASAP7_75t_R
Xl3qb vss vdd o3_qb l3qb INVx1_ASAP7_75t_R

* demultiplexer supply, measured on its own source
Vdmx vdmx vdd 0

.tran 1p 14.20n 0 2p

.control
run
let half = v(vdd)[0]/2

* gate close after the last postamble falling edge of each burst
let tlf1 = -1
let tlf2 = -1
let tcl1 = -1
let tcl2 = -1
meas tran tlf1 when v(in)=$&half fall=12
meas tran tlf2 when v(in)=$&half fall=12 from=10800p
meas tran tcl1 when v(xg.en)=$&half fall=1 from=3000p
meas tran tcl2 when v(xg.en)=$&half fall=1 from=10800p
let close1 = tcl1 - tlf1
let close2 = tcl2 - tlf2
let gate_close = close1
if close2 > close1
  let gate_close = close2
end
if tlf1 < 0 | tlf2 < 0 | tcl1 < 0 | tcl2 < 0
  let gate_close = 1
end

* edges on out and outb while the gate is closed
let hi_o = v(out) gt $&half
let hi_ob = v(outb) gt $&half
let n = length(hi_o)
let tt = time[1,n-1]
let win = (tt lt 3500e-12) + (tt gt tlf1+50e-12)*(tt lt 10800e-12 - 50e-12) + (tt gt tlf2+50e-12)
let dout = abs(hi_o[1,n-1] - hi_o[0,n-2]) + abs(hi_ob[1,n-1] - hi_ob[0,n-2])
let chatter_edges = mean(dout*win)*(n-1)

* words: each demultiplexer output at the clk_d4 falling edges that carry data
compose wfall values 2 3 5 6
compose exp_e values 1 0 0 1 1 1 0 1 0 0 1 1 1 0 1 0
compose exp_q values 1 1 1 0 0 0 0 0 0 0 1 0 1 1 0 0
compose exp_eb values 0 1 1 1 0 1 0 1 1 1 0 1 1 0 0 0
compose exp_qb values 1 0 0 1 0 1 0 1 0 0 0 0 1 0 0 0
let errors = 0
let bits = 0
let j = 0
while j < length(wfall)
  let f = wfall[j]
  let tw = -1
  meas tran tw when v(clk_d4)=$&half fall=$&f
  foreach s e q eb qb
    let exv = exp_$s
    let b0 = 0
    let b1 = 0
    let b2 = 0
    let b3 = 0
    if tw > 0
      meas tran b0 find v(o0_$s) at=$&tw
      meas tran b1 find v(o1_$s) at=$&tw
      meas tran b2 find v(o2_$s) at=$&tw
      meas tran b3 find v(o3_$s) at=$&tw
    end
    let errors = errors + ((b0 gt half) ne exv[4*j]) + ((b1 gt half) ne exv[4*j+1])
    let errors = errors + ((b2 gt half) ne exv[4*j+2]) + ((b3 gt half) ne exv[4*j+3])
    let bits = bits + 4
  end
  let j = j + 1
end

* the last word of each burst must still stand just before the next burst and at the end
compose htime values 1.0700e-08 1.4180e-08
compose hword values 1 3
let k = 0
while k < length(htime)
  let th = htime[k]
  let j = hword[k]
  foreach s e q eb qb
    let exv = exp_$s
    meas tran b0 find v(o0_$s) at=$&th
    meas tran b1 find v(o1_$s) at=$&th
    meas tran b2 find v(o2_$s) at=$&th
    meas tran b3 find v(o3_$s) at=$&th
    let errors = errors + ((b0 gt half) ne exv[4*j]) + ((b1 gt half) ne exv[4*j+1])
    let errors = errors + ((b2 gt half) ne exv[4*j+2]) + ((b3 gt half) ne exv[4*j+3])
  end
  let k = k + 1
end

* demultiplexer supply over the first burst
meas tran idmx avg i(vdmx) from=3600p to=6000p
let demux_uw = -idmx*half*2*1e6

let gate_close_ps = gate_close*1e12
echo "errors = $&errors"
echo "bits = $&bits"
echo "chatter_edges = $&chatter_edges"
echo "gate_close_ps = $&gate_close_ps"
echo "demux_uw = $&demux_uw"
.endc
.end
