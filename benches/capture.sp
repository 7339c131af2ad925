lawdq capture: dqs gate, divider and four demultiplexers over two bursts with a floating strobe between them

Vdd vdd 0 {vdd}
Vss vss 0 0

* strobe receiver stand-in: kit inverters from the DRAM's timing, chatter while the pads float
Vsin sin 0 pwl(
+ 0p {vdd} 1200p {vdd} 1220p 0 1300p 0 1320p {vdd} 1400p {vdd} 1420p 0 1500p 0
+ 1520p {vdd} 1600p {vdd} 1620p 0 1700p 0 1720p {vdd} 1800p {vdd} 1820p 0 1900p 0
+ 1920p {vdd} 2000p {vdd} 2020p 0 2100p 0 2120p {vdd} 2200p {vdd} 2220p 0 2300p 0
+ 2320p {vdd} 2400p {vdd} 2420p 0 2500p 0 2520p {vdd} 2600p {vdd} 2620p 0 2700p 0
+ 2720p {vdd} 2800p {vdd} 2820p 0 2900p 0 2920p {vdd} 3000p {vdd} 3020p 0 3100p 0
+ 3120p {vdd} 3200p {vdd} 3220p 0 3300p 0 3320p {vdd} 3400p {vdd} 3420p 0 3500p 0
+ 3520p {vdd} 3720p {vdd} 3740p 0 3775p 0 3795p {vdd} 3895p {vdd} 3915p 0 3965p 0
+ 3985p {vdd} 4170p {vdd} 4190p 0 4250p 0 4270p {vdd} 4420p {vdd} 4440p 0 4455p 0
+ 4475p {vdd} 7800p {vdd} 7820p 0 7900p 0 7920p {vdd} 8000p {vdd} 8020p 0 8100p 0
+ 8120p {vdd} 8200p {vdd} 8220p 0 8300p 0 8320p {vdd} 8400p {vdd} 8420p 0 8500p 0
+ 8520p {vdd} 8600p {vdd} 8620p 0 8700p 0 8720p {vdd} 8800p {vdd} 8820p 0 8900p 0
+ 8920p {vdd} 9000p {vdd} 9020p 0 9100p 0 9120p {vdd} 9200p {vdd} 9220p 0 9300p 0
+ 9320p {vdd} 9400p {vdd} 9420p 0 9500p 0 9520p {vdd} 9600p {vdd} 9620p 0 9700p 0
+ 9720p {vdd} 9800p {vdd} 9820p 0 9900p 0 9920p {vdd} 10000p {vdd} 10020p 0 10100p 0
+ 10120p {vdd} 10240p {vdd} 10260p 0 10295p 0 10315p {vdd} 10330p {vdd} 10350p 0 10365p 0
+ 10385p {vdd} 10485p {vdd} 10505p 0 10605p 0 10625p {vdd} 10730p {vdd} 10750p 0 10800p 0
+ 10820p {vdd})
Vsinb sinb 0 pwl(
+ 0p 0 1200p 0 1220p {vdd} 1300p {vdd} 1320p 0 1400p 0 1420p {vdd} 1500p {vdd}
+ 1520p 0 1600p 0 1620p {vdd} 1700p {vdd} 1720p 0 1800p 0 1820p {vdd} 1900p {vdd}
+ 1920p 0 2000p 0 2020p {vdd} 2100p {vdd} 2120p 0 2200p 0 2220p {vdd} 2300p {vdd}
+ 2320p 0 2400p 0 2420p {vdd} 2500p {vdd} 2520p 0 2600p 0 2620p {vdd} 2700p {vdd}
+ 2720p 0 2800p 0 2820p {vdd} 2900p {vdd} 2920p 0 3000p 0 3020p {vdd} 3100p {vdd}
+ 3120p 0 3200p 0 3220p {vdd} 3300p {vdd} 3320p 0 3400p 0 3420p {vdd} 3500p {vdd}
+ 3520p 0 3640p 0 3660p {vdd} 3720p {vdd} 3740p 0 3930p 0 3950p {vdd} 3965p {vdd}
+ 3985p 0 4135p 0 4155p {vdd} 4250p {vdd} 4270p 0 4455p 0 4475p {vdd} 4600p {vdd}
+ 4620p 0 7800p 0 7820p {vdd} 7900p {vdd} 7920p 0 8000p 0 8020p {vdd} 8100p {vdd}
+ 8120p 0 8200p 0 8220p {vdd} 8300p {vdd} 8320p 0 8400p 0 8420p {vdd} 8500p {vdd}
+ 8520p 0 8600p 0 8620p {vdd} 8700p {vdd} 8720p 0 8800p 0 8820p {vdd} 8900p {vdd}
+ 8920p 0 9000p 0 9020p {vdd} 9100p {vdd} 9120p 0 9200p 0 9220p {vdd} 9300p {vdd}
+ 9320p 0 9400p 0 9420p {vdd} 9500p {vdd} 9520p 0 9600p 0 9620p {vdd} 9700p {vdd}
+ 9720p 0 9800p 0 9820p {vdd} 9900p {vdd} 9920p 0 10000p 0 10020p {vdd} 10100p {vdd}
+ 10120p 0 10640p 0 10660p {vdd} 10695p {vdd} 10715p 0)
Xdin vss vdd sin in INVx2_ASAP7_75t_R
Xdinb vss vdd sinb inb INVx2_ASAP7_75t_R

* gate_en and the burst length from the logic
Vsgen sgen 0 pwl(
+ 0p {vdd} 400p {vdd} 420p 0 5100p 0 5120p {vdd} 6100p {vdd} 6120p 0)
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

* quadrature stand-in: six kit inverters, about 45 ps at tt
Xqd1 vss vdd clk_e qd1 INVx1_ASAP7_75t_R
Xqd2 vss vdd qd1 qd2 INVx1_ASAP7_75t_R
Xqd3 vss vdd qd2 qd3 INVx1_ASAP7_75t_R
Xqd4 vss vdd qd3 qd4 INVx1_ASAP7_75t_R
Xqd5 vss vdd qd4 qd5 INVx1_ASAP7_75t_R
Xqd6 vss vdd qd5 clk_q INVx1_ASAP7_75t_R
Xqbd1 vss vdd clk_eb qbd1 INVx1_ASAP7_75t_R
Xqbd2 vss vdd qbd1 qbd2 INVx1_ASAP7_75t_R
Xqbd3 vss vdd qbd2 qbd3 INVx1_ASAP7_75t_R
Xqbd4 vss vdd qbd3 qbd4 INVx1_ASAP7_75t_R
Xqbd5 vss vdd qbd4 qbd5 INVx1_ASAP7_75t_R
Xqbd6 vss vdd qbd5 clk_qb INVx1_ASAP7_75t_R

Xdiv clk_e rst clk_d2 clk_d4 vdd vss lawdq_div4
* retimer clock pin
Xd4load vss vdd clk_d4 d4load INVx1_ASAP7_75t_R

* sampler stand-ins: kit flip-flops on each clock, QN moves about 40 ps after the edge
Vse se 0 pwl(
+ 0p 0 1340p 0 1360p {vdd} 1740p {vdd} 1760p 0 2140p 0 2160p {vdd} 2740p {vdd}
+ 2760p 0 2940p 0 2960p {vdd} 3140p {vdd} 3160p 0 3340p 0 3360p {vdd} 8140p {vdd}
+ 8160p 0 8540p 0 8560p {vdd} 9140p {vdd} 9160p 0 9340p 0 9360p {vdd} 9540p {vdd}
+ 9560p 0 9740p 0 9760p {vdd} 9940p {vdd} 9960p 0)
Vsq sq 0 pwl(
+ 0p 0 1190p 0 1210p {vdd} 2190p {vdd} 2210p 0 3390p 0 3410p {vdd} 7990p {vdd}
+ 8010p 0 8590p 0 8610p {vdd} 8790p {vdd} 8810p 0 8990p 0 9010p {vdd} 9390p {vdd}
+ 9410p 0 9790p 0 9810p {vdd})
Vseb seb 0 pwl(
+ 0p 0 1240p 0 1260p {vdd} 1440p {vdd} 1460p 0 1840p 0 1860p {vdd} 2440p {vdd}
+ 2460p 0 2640p 0 2660p {vdd} 2840p {vdd} 2860p 0 3040p 0 3060p {vdd} 3240p {vdd}
+ 3260p 0 7840p 0 7860p {vdd} 8640p {vdd} 8660p 0 8840p 0 8860p {vdd} 9240p {vdd}
+ 9260p 0 9840p 0 9860p {vdd})
Vsqb sqb 0 pwl(
+ 0p 0 1490p 0 1510p {vdd} 1890p {vdd} 1910p 0 2290p 0 2310p {vdd} 2490p {vdd}
+ 2510p 0 2690p 0 2710p {vdd} 2890p {vdd} 2910p 0 3090p 0 3110p {vdd} 3290p {vdd}
+ 3310p 0 3490p 0 3510p {vdd} 7890p {vdd} 7910p 0 9090p 0 9110p {vdd} 9290p {vdd}
+ 9310p 0)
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

* the operating point of this many flip-flops does not converge, so the run starts from zero and
* settles in the first nanosecond with gate_en low
.tran 1p 10.90n uic

.control
run
let half = mean(v(vdd))/2

* gate close after the last postamble falling edge of each burst
let tlf1 = -1
let tlf2 = -1
let tcl1 = -1
let tcl2 = -1
meas tran tlf1 when v(in)=$&half fall=12 from=1150p
meas tran tlf2 when v(in)=$&half fall=12 from=7750p
meas tran tcl1 when v(xg.en)=$&half fall=1 from=1200p
meas tran tcl2 when v(xg.en)=$&half fall=1 from=7800p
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
let win = (tt gt 300e-12)*(tt lt 1200e-12 - 50e-12) + (tt gt tlf1+50e-12)*(tt lt 7800e-12 - 50e-12) + (tt gt tlf2+50e-12)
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
  meas tran tw when v(clk_d4)=$&half fall=$&f from=1200p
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
compose htime values 7.7000e-09 1.0880e-08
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
meas tran idmx avg i(vdmx) from=1200p to=3600p
let demux_uw = -idmx*half*2*1e6

let gate_close_ps = gate_close*1e12
echo "errors = $&errors"
echo "bits = $&bits"
echo "chatter_edges = $&chatter_edges"
echo "gate_close_ps = $&gate_close_ps"
echo "demux_uw = $&demux_uw"
.endc
.end
