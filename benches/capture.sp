lawdq capture: dqs gate, divider and four demultiplexers over a BL16 burst with a 45 ps first preamble pulse and a BL32 burst, with a floating strobe after each

Vdd vdd 0 {vdd}
Vss vss 0 0

* strobe receiver stand-in: a copy of rx_dqs's output stage (2 n and 3 p fins) from the DRAM's
* timing, chatter while the pads float. The BL16 burst's first preamble pulse is about 45 ps wide at
* mid-rail of in (rx_dqs gives about 70 ps at ss_hot), and the BL32 burst's is full width.
Vsin sin 0 pwl(
+ 0p {vdd} 1257p {vdd} 1277p 0 1300p 0 1320p {vdd} 1400p {vdd} 1420p 0 1500p 0
+ 1520p {vdd} 1600p {vdd} 1620p 0 1700p 0 1720p {vdd} 1800p {vdd} 1820p 0 1900p 0
+ 1920p {vdd} 2000p {vdd} 2020p 0 2100p 0 2120p {vdd} 2200p {vdd} 2220p 0 2300p 0
+ 2320p {vdd} 2400p {vdd} 2420p 0 2500p 0 2520p {vdd} 2600p {vdd} 2620p 0 2700p 0
+ 2720p {vdd} 2800p {vdd} 2820p 0 2900p 0 2920p {vdd} 3000p {vdd} 3020p 0 3100p 0
+ 3120p {vdd} 3200p {vdd} 3220p 0 3300p 0 3320p {vdd} 3400p {vdd} 3420p 0 3500p 0
+ 3520p {vdd} 3720p {vdd} 3740p 0 3775p 0 3795p {vdd} 3895p {vdd} 3915p 0 3965p 0
+ 3985p {vdd} 4170p {vdd} 4190p 0 4250p 0 4270p {vdd} 4420p {vdd} 4440p 0 4455p 0
+ 4475p {vdd} 6000p {vdd} 6020p 0 6100p 0 6120p {vdd} 6200p {vdd} 6220p 0 6300p 0
+ 6320p {vdd} 6400p {vdd} 6420p 0 6500p 0 6520p {vdd} 6600p {vdd} 6620p 0 6700p 0
+ 6720p {vdd} 6800p {vdd} 6820p 0 6900p 0 6920p {vdd} 7000p {vdd} 7020p 0 7100p 0
+ 7120p {vdd} 7200p {vdd} 7220p 0 7300p 0 7320p {vdd} 7400p {vdd} 7420p 0 7500p 0
+ 7520p {vdd} 7600p {vdd} 7620p 0 7700p 0 7720p {vdd} 7800p {vdd} 7820p 0 7900p 0
+ 7920p {vdd} 8000p {vdd} 8020p 0 8100p 0 8120p {vdd} 8200p {vdd} 8220p 0 8300p 0
+ 8320p {vdd} 8400p {vdd} 8420p 0 8500p 0 8520p {vdd} 8600p {vdd} 8620p 0 8700p 0
+ 8720p {vdd} 8800p {vdd} 8820p 0 8900p 0 8920p {vdd} 9000p {vdd} 9020p 0 9100p 0
+ 9120p {vdd} 9200p {vdd} 9220p 0 9300p 0 9320p {vdd} 9400p {vdd} 9420p 0 9500p 0
+ 9520p {vdd} 9600p {vdd} 9620p 0 9700p 0 9720p {vdd} 9800p {vdd} 9820p 0 9900p 0
+ 9920p {vdd} 10040p {vdd} 10060p 0 10095p 0 10115p {vdd} 10130p {vdd} 10150p 0 10165p 0
+ 10185p {vdd} 10285p {vdd} 10305p 0 10405p 0 10425p {vdd} 10530p {vdd} 10550p 0 10600p 0
+ 10620p {vdd})
Vsinb sinb 0 pwl(
+ 0p 0 1257p 0 1277p {vdd} 1300p {vdd} 1320p 0 1400p 0 1420p {vdd} 1500p {vdd}
+ 1520p 0 1600p 0 1620p {vdd} 1700p {vdd} 1720p 0 1800p 0 1820p {vdd} 1900p {vdd}
+ 1920p 0 2000p 0 2020p {vdd} 2100p {vdd} 2120p 0 2200p 0 2220p {vdd} 2300p {vdd}
+ 2320p 0 2400p 0 2420p {vdd} 2500p {vdd} 2520p 0 2600p 0 2620p {vdd} 2700p {vdd}
+ 2720p 0 2800p 0 2820p {vdd} 2900p {vdd} 2920p 0 3000p 0 3020p {vdd} 3100p {vdd}
+ 3120p 0 3200p 0 3220p {vdd} 3300p {vdd} 3320p 0 3400p 0 3420p {vdd} 3500p {vdd}
+ 3520p 0 3640p 0 3660p {vdd} 3720p {vdd} 3740p 0 3930p 0 3950p {vdd} 3965p {vdd}
+ 3985p 0 4135p 0 4155p {vdd} 4250p {vdd} 4270p 0 4455p 0 4475p {vdd} 4600p {vdd}
+ 4620p 0 6000p 0 6020p {vdd} 6100p {vdd} 6120p 0 6200p 0 6220p {vdd} 6300p {vdd}
+ 6320p 0 6400p 0 6420p {vdd} 6500p {vdd} 6520p 0 6600p 0 6620p {vdd} 6700p {vdd}
+ 6720p 0 6800p 0 6820p {vdd} 6900p {vdd} 6920p 0 7000p 0 7020p {vdd} 7100p {vdd}
+ 7120p 0 7200p 0 7220p {vdd} 7300p {vdd} 7320p 0 7400p 0 7420p {vdd} 7500p {vdd}
+ 7520p 0 7600p 0 7620p {vdd} 7700p {vdd} 7720p 0 7800p 0 7820p {vdd} 7900p {vdd}
+ 7920p 0 8000p 0 8020p {vdd} 8100p {vdd} 8120p 0 8200p 0 8220p {vdd} 8300p {vdd}
+ 8320p 0 8400p 0 8420p {vdd} 8500p {vdd} 8520p 0 8600p 0 8620p {vdd} 8700p {vdd}
+ 8720p 0 8800p 0 8820p {vdd} 8900p {vdd} 8920p 0 9000p 0 9020p {vdd} 9100p {vdd}
+ 9120p 0 9200p 0 9220p {vdd} 9300p {vdd} 9320p 0 9400p 0 9420p {vdd} 9500p {vdd}
+ 9520p 0 9600p 0 9620p {vdd} 9700p {vdd} 9720p 0 9800p 0 9820p {vdd} 9900p {vdd}
+ 9920p 0 10440p 0 10460p {vdd} 10495p {vdd} 10515p 0)
Nnin in sin vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7
Npin in sin vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-7 pdej=2.3e-7
Nninb inb sinb vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7
Npinb inb sinb vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-7 pdej=2.3e-7
Cw_in in vss {cwire*cscale}
Cw_inb inb vss {cwire*cscale}

* gate_en and the burst length from the logic, BL16 first and the longer burst second
Vsgen sgen 0 pwl(
+ 0p {vdd} 400p {vdd} 420p 0 4700p 0 4720p {vdd} 5300p {vdd} 5320p 0)
Xgen vss vdd sgen gate_en INVx1_ASAP7_75t_R
Xrst vss vdd gate_en rst INVx1_ASAP7_75t_R
Vsbl0 sbl0 0 pwl(
+ 0p 0)
Vsbl1 sbl1 0 pwl(
+ 0p {vdd} 5000p {vdd} 5020p 0)
Vsbl2 sbl2 0 pwl(
+ 0p {vdd} 5000p {vdd} 5020p {vdd})
Vsbl3 sbl3 0 pwl(
+ 0p {vdd} 5000p {vdd} 5020p {vdd})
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

* sampler stand-ins: kit flip-flops on each clock, QN moves about 40 ps after the edge. Every
* preamble and postamble sample is 1, so that a word taken a slot early or late shows errors.
Vse se 0 pwl(
+ 0p {vdd} 1940p {vdd} 1960p 0 2140p 0 2160p {vdd} 2540p {vdd} 2560p 0 3140p 0
+ 3160p {vdd} 6740p {vdd} 6760p 0 7940p 0 7960p {vdd} 8540p {vdd} 8560p 0 8940p 0
+ 8960p {vdd})
Vsq sq 0 pwl(
+ 0p {vdd} 1590p {vdd} 1610p 0 1990p 0 2010p {vdd} 2190p {vdd} 2210p 0 2390p 0
+ 2410p {vdd} 2790p {vdd} 2810p 0 3190p 0 3210p {vdd} 6590p {vdd} 6610p 0 6790p 0
+ 6810p {vdd} 8190p {vdd} 8210p 0 9390p 0 9410p {vdd})
Vseb seb 0 pwl(
+ 0p {vdd} 1840p {vdd} 1860p 0 2040p 0 2060p {vdd} 2240p {vdd} 2260p 0 2440p 0
+ 2460p {vdd} 2640p {vdd} 2660p 0 2840p 0 2860p {vdd} 6640p {vdd} 6660p 0 6840p 0
+ 6860p {vdd} 7040p {vdd} 7060p 0 7240p 0 7260p {vdd} 7640p {vdd} 7660p 0 8440p 0
+ 8460p {vdd} 8840p {vdd} 8860p 0 9040p 0 9060p {vdd})
Vsqb sqb 0 pwl(
+ 0p {vdd} 1890p {vdd} 1910p 0 2290p 0 2310p {vdd} 2490p {vdd} 2510p 0 2690p 0
+ 2710p {vdd} 6690p {vdd} 6710p 0 7490p 0 7510p {vdd} 8090p {vdd} 8110p 0 8690p 0
+ 8710p {vdd} 8890p {vdd} 8910p 0 9290p 0 9310p {vdd} 9490p {vdd} 9510p 0 9690p 0
+ 9710p {vdd})
Xie vss vdd se de INVx1_ASAP7_75t_R
Xiq vss vdd sq dq INVx1_ASAP7_75t_R
Xieb vss vdd seb deb INVx1_ASAP7_75t_R
Xiqb vss vdd sqb dqb INVx1_ASAP7_75t_R
Xfe vss vdd clk_e de d_e DFFHQNx1_ASAP7_75t_R
Xfq vss vdd clk_q dq d_q DFFHQNx1_ASAP7_75t_R
Xfeb vss vdd clk_eb deb d_eb DFFHQNx1_ASAP7_75t_R
Xfqb vss vdd clk_qb dqb d_qb DFFHQNx1_ASAP7_75t_R

Xde d_e clk_e rst o0_e o1_e o2_e o3_e vdmx vss lawdq_demux4
Xdq d_q clk_q rst o0_q o1_q o2_q o3_q vdmx vss lawdq_demux4
Xdeb d_eb clk_eb rst o0_eb o1_eb o2_eb o3_eb vdmx vss lawdq_demux4
Xdqb d_qb clk_qb rst o0_qb o1_qb o2_qb o3_qb vdmx vss lawdq_demux4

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
* settles with gate_en low
* only the nodes the checks read are kept, which saves memory and some run time
.save v(vdd) v(gate_en) v(rst) v(in) v(xg.en) v(out) v(outb) v(clk_d4)
.save v(clk_e) v(clk_q) v(clk_eb) v(clk_qb) v(d_e) v(d_q) v(d_eb) v(d_qb)
.save v(o0_e) v(o1_e) v(o2_e) v(o3_e) v(o0_q) v(o1_q) v(o2_q) v(o3_q)
.save v(o0_eb) v(o1_eb) v(o2_eb) v(o3_eb) v(o0_qb) v(o1_qb) v(o2_qb) v(o3_qb) i(vdmx)
.tran 1p 10.90n 0 2p uic

.control
run
let half = mean(v(vdd))/2

* gate close after the last postamble falling edge of each burst
let tlf1 = -1
let tlf2 = -1
let tcl1 = -1
let tcl2 = -1
meas tran tlf1 when v(in)=$&half fall=12 from=1200p
meas tran tlf2 when v(in)=$&half fall=20 from=6000p
meas tran tcl1 when v(xg.en)=$&half fall=1 from=1200p
meas tran tcl2 when v(xg.en)=$&half fall=1 from=6000p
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
let win = (tt gt 300e-12)*(tt lt 1200p - 50e-12) + (tt gt tlf1+50e-12)*(tt lt 6000p - 50e-12) + (tt gt tlf2+50e-12)
let dout = abs(hi_o[1,n-1] - hi_o[0,n-2]) + abs(hi_ob[1,n-1] - hi_ob[0,n-2])
let chatter_edges = mean(dout*win)*(n-1)

* narrow first pulse of the BL16 burst: its width at the gate, and the gate's close against the
* burst's last falling edge; closed itself when en fell before gate_en, with the 12 rising edges of
* the burst on out
let tnr = -1
let tnf = -1
let tgf1 = -1
meas tran tnr when v(in)=$&half rise=1 from=1200p
meas tran tnf when v(in)=$&half fall=1 from=1200p
meas tran tgf1 when v(gate_en)=$&half fall=1 from=1200p
let narrow_pulse_ps = (tnf - tnr)*1e12
let narrow_close_ps = close1*1e12
let narrow_self_close = (tcl1 gt 0)*(tlf1 gt 0)*(tcl1 lt tgf1)
let up = (hi_o[1,n-1] gt hi_o[0,n-2])*(tt gt 1200p)*(tt lt tgf1)
let narrow_edges = mean(up)*(n-1)
if tnr < 0 | tnf < 0 | tlf1 < 0 | tcl1 < 0
  let narrow_close_ps = 1e12
end

* Word j of a burst is read on falling edge j+2 of clk_d4 after rst falls, the retimer's
* alignment, and the same for every phase and both bursts.
let trst1 = -1
let trst2 = -1
meas tran trst1 when v(rst)=$&half fall=1 from=200p
meas tran trst2 when v(rst)=$&half fall=1 from=5300p

* divider phase: clk_d4 first rises between falling edges 2 and 3 of clk_e after rst falls, on
* cycle 1 of each burst
let divider_phase_errors = 0
foreach trel $&trst1 $&trst2
  let te2 = -1
  let te3 = -1
  let td4 = -1
  if $trel > 0
    meas tran te2 when v(clk_e)=$&half fall=2 from=$trel
    meas tran te3 when v(clk_e)=$&half fall=3 from=$trel
    meas tran td4 when v(clk_d4)=$&half rise=1 from=$trel
  end
  if te2 < 0 | te3 < 0 | td4 < te2 | td4 > te3
    let divider_phase_errors = divider_phase_errors + 1
  end
end
compose burst_words values 2 4
compose exp_e values 1 1 0 1 1 0 0 0 1 1 0 0 0 0 0 0 1 1 1 0 0 1 1 1
compose exp_q values 0 0 1 0 1 1 0 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1
compose exp_eb values 1 0 1 0 1 0 1 1 1 0 1 0 1 1 0 0 0 0 1 1 0 1 1 1
compose exp_qb values 1 0 0 1 0 1 1 1 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0
let words = burst_words[0] + burst_words[1]
let reads = vector(words)
let errors_e = 0
let errors_q = 0
let errors_eb = 0
let errors_qb = 0
let bits = 0
let missing = 0
let w = 0
let b = 0
while b < 2
  let trel = trst1
  if b > 0
    let trel = trst2
  end
  let j = 0
  while j < burst_words[b]
    let f = j + 2
    let tw = -1
    if trel > 0
      meas tran tw when v(clk_d4)=$&half fall=$&f from=$&trel
    end
    if tw < 0
      let missing = missing + 1
    end
    let reads[w] = tw
    foreach s e q eb qb
      let exv = exp_$s
      let wrong = 4
      if tw > 0
        let b0 = -1
        let b1 = -1
        let b2 = -1
        let b3 = -1
        meas tran b0 find v(o0_$s) at=$&tw
        meas tran b1 find v(o1_$s) at=$&tw
        meas tran b2 find v(o2_$s) at=$&tw
        meas tran b3 find v(o3_$s) at=$&tw
        let wrong = ((b0 gt half) ne exv[4*w]) + ((b1 gt half) ne exv[4*w+1])
        let wrong = wrong + ((b2 gt half) ne exv[4*w+2]) + ((b3 gt half) ne exv[4*w+3])
      end
      let errors_$s = errors_$s + wrong
      let bits = bits + 4
    end
    let w = w + 1
    let j = j + 1
  end
  let b = b + 1
end

* each burst's last word must still stand while the clocks are stopped, just before the next
* burst and at the end of the run
compose htime values 5.9000e-09 1.0800e-08
compose hword values 1 5
let stale_errors = 0
let k = 0
while k < 2
  let th = htime[k]
  let w = hword[k]
  foreach s e q eb qb
    let exv = exp_$s
    let b0 = -1
    let b1 = -1
    let b2 = -1
    let b3 = -1
    meas tran b0 find v(o0_$s) at=$&th
    meas tran b1 find v(o1_$s) at=$&th
    meas tran b2 find v(o2_$s) at=$&th
    meas tran b3 find v(o3_$s) at=$&th
    let stale_errors = stale_errors + ((b0 gt half) ne exv[4*w]) + ((b1 gt half) ne exv[4*w+1])
    let stale_errors = stale_errors + ((b2 gt half) ne exv[4*w+2]) + ((b3 gt half) ne exv[4*w+3])
  end
  let k = k + 1
end

* Set-up: the read edge less the last mid-rail crossing of any output before it. Hold: the
* first crossing after it less the read edge. Crossings are interpolated between time points.
let ta = time[0,n-2]
let setup = 1
let hold = 1
let crossings = 0
foreach o o0_e o1_e o2_e o3_e o0_q o1_q o2_q o3_q o0_eb o1_eb o2_eb o3_eb o0_qb o1_qb o2_qb o3_qb
  let vo = v($o)
  let va = vo[0,n-2]
  let vb = vo[1,n-1]
  let ch = abs((vb gt half) - (va gt half))
  let tc = ta + (half - va)*(tt - ta)/(vb - va + 1 - ch)
  let crossings = crossings + mean(ch)*length(ch)
  let r = 0
  while r < words
    let tr = reads[r]
    let before = vecmax(ch*tc*(tc lt tr))
    let after = vecmin(ch*tc + (1 - ch) + (tc le tr))
    if before > 0 & tr - before < setup
      let setup = tr - before
    end
    if after - tr < hold
      let hold = after - tr
    end
    let r = r + 1
  end
end

* sampler lead: each capture edge (clk falling) less the last crossing of the sampler output
* before it, over both bursts
let lead = 1
foreach s e q eb qb
  let vo = v(d_$s)
  let va = vo[0,n-2]
  let vb = vo[1,n-1]
  let ch = abs((vb gt half) - (va gt half))
  let tc = ta + (half - va)*(tt - ta)/(vb - va + 1 - ch)
  let edge = 1
  while edge <= 32
    let tf = -1
    meas tran tf when v(clk_$s)=$&half fall=$&edge from=1200p
    let before = vecmax(ch*tc*(tc lt tf))
    if tf < 0
      let lead = -1
    end
    if before > 0 & tf - before < lead
      let lead = tf - before
    end
    let edge = edge + 1
  end
end

* demultiplexer supply over the first burst
meas tran idmx avg i(vdmx) from=1200p to=3500p
let demux_uw = -idmx*half*2*1e6

let errors = errors_e + errors_q + errors_eb + errors_qb + stale_errors + 4*missing
let gate_close_ps = gate_close*1e12
let setup_ps = setup*1e12
let hold_ps = hold*1e12
let sampler_lead_ps = lead*1e12
echo "errors = $&errors"
echo "errors_e = $&errors_e"
echo "errors_q = $&errors_q"
echo "errors_eb = $&errors_eb"
echo "errors_qb = $&errors_qb"
echo "stale_errors = $&stale_errors"
echo "missing_reads = $&missing"
echo "divider_phase_errors = $&divider_phase_errors"
echo "bits = $&bits"
echo "output_crossings = $&crossings"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "sampler_lead_ps = $&sampler_lead_ps"
echo "chatter_edges = $&chatter_edges"
echo "gate_close_ps = $&gate_close_ps"
echo "demux_uw = $&demux_uw"
echo "narrow_pulse_ps = $&narrow_pulse_ps"
echo "narrow_close_ps = $&narrow_close_ps"
echo "narrow_self_close = $&narrow_self_close"
echo "narrow_edges = $&narrow_edges"
.endc
.end
