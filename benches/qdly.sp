lawdq qdly bench: quadrature delay lock against half a strobe period

Vdd vdd 0 {vdd}
Vss vss 0 0

* 5 GHz strobe, 25 ps edges, each rail through a kit inverter and its byte buffer
Vstrobe strobe_b 0 pulse({vdd} 0 60p 25p 25p 75p 200p)
Vstrobeb strobe 0 pulse(0 {vdd} 60p 25p 25p 75p 200p)
Xstrobe vss vdd strobe_b strobe_in INVx1_ASAP7_75t_R
Xstrobeb vss vdd strobe strobe_inb INVx1_ASAP7_75t_R
Xbuffer strobe_in clk_e vdd vss lawdq_clkbuf
Xbufferb strobe_inb clk_eb vdd vss lawdq_clkbuf

* each rail's load in the strobe slice: eight bits' sampler and demux clock pins (22 n and 8 p
* fins a bit) and their wires, and the working copy's input; clk_e also clocks the divider
.include spice/lawdq_clockload.sp
Xpins_e clk_e vdd vss lawdq_clockload clock_n=22 clock_p=8
Xpins_eb clk_eb vdd vss lawdq_clockload clock_n=22 clock_p=8
Nworking_n vss clk_e vss vss nmos_slvt l=20n nfin=7
Nworking_p vdd clk_e vdd vdd pmos_slvt l=20n nfin=7
Nworkingb_n vss clk_eb vss vss nmos_slvt l=20n nfin=7
Nworkingb_p vdd clk_eb vdd vdd pmos_slvt l=20n nfin=7
Ndivider_n vss clk_e vss vss nmos_rvt l=20n nfin=2
Ndivider_p vdd clk_e vdd vdd pmos_rvt l=20n nfin=2

* lock code, each bit through a kit inverter, so a source at 0 sets the bit
Vcode0 code0b 0 {vdd}
Vcode1 code1b 0 {vdd}
Vcode2 code2b 0 {vdd}
Vcode3 code3b 0 {vdd}
Vcode4 code4b 0 {vdd}
Vcode5 code5b 0 {vdd}
Xcode0 vss vdd code0b c0 INVx1_ASAP7_75t_R
Xcode1 vss vdd code1b c1 INVx1_ASAP7_75t_R
Xcode2 vss vdd code2b c2 INVx1_ASAP7_75t_R
Xcode3 vss vdd code3b c3 INVx1_ASAP7_75t_R
Xcode4 vss vdd code4b c4 INVx1_ASAP7_75t_R
Xcode5 vss vdd code5b c5 INVx1_ASAP7_75t_R

* master: two copies in series from clk_e; the first one's outputs stand for clk_q, clk_qb
Xfirst clk_e clk_eb c0 c1 c2 c3 c4 c5 clk_q clk_qb vdd vss lawdq_qdly
Xsecond clk_q clk_qb c0 c1 c2 c3 c4 c5 late lateb vdd vss lawdq_qdly

* every copy's outputs carry a byte's clock load and one copy's input, real or dummy
Xpins_q clk_q vdd vss lawdq_clockload clock_n=22 clock_p=8
Xpins_qb clk_qb vdd vss lawdq_clockload clock_n=22 clock_p=8
Xpins_late late vdd vss lawdq_clockload clock_n=22 clock_p=8
Xpins_lateb lateb vdd vss lawdq_clockload clock_n=22 clock_p=8
Nnext_n vss late vss vss nmos_slvt l=20n nfin=7
Nnext_p vdd late vdd vdd pmos_slvt l=20n nfin=7
Nnextb_n vss lateb vss vss nmos_slvt l=20n nfin=7
Nnextb_p vdd lateb vdd vdd pmos_slvt l=20n nfin=7

* phase detector: a sampler clocked by clk_eb races late against clk_eb itself, so its own
* aperture delay falls on both inputs alike; outp=1 while late arrives first
Xzero vss vdd vdd zero INVx1_ASAP7_75t_R
Xdetect late clk_eb zero clk_eb zero zero zero zero zero zero short long vdd vss lawdq_sa

.save v(vdd) v(clk_e) v(clk_q) v(short)
.tran 2p 480p uic

.control
* Search as the logic does: from mid code in steps of 4 until the detector turns, then back
* in steps of 1 until it turns again. The lock code is the lowest code whose two copies reach
* the second rising edge of clk_eb (at 400 ps), decided by the sampler 70 ps later.
set curplot = const
let delays = vector(64)
let measured = vector(64) * 0
let code = 32
let direction = 0
let previous = 0
let short_now = 0
let stride = 4
let first = -1
let runs = 0
let locked = 0
let bit = 0
while locked < 0.5
  destroy all
  reset
  let bit = 0
  while bit < 6
    let level = floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))
    set source = "vcode$&bit"
    if level > 0.5
      alter $source dc = 0
    else
      alter $source dc = 0.8
    end
    let bit = bit + 1
  end
  run
  let runs = runs + 1
  let half = v(vdd)[0] / 2
  meas tran detector find v(short) at=470p
  meas tran copy_delay trig v(clk_e) val=$&half rise=2 targ v(clk_q) val=$&half rise=2
  let const.delays[code] = copy_delay * 1e12
  let const.measured[code] = 1
  let short_now = detector gt half
  if first < 0
    let first = short_now
    let direction = 2 * short_now - 1
    let previous = short_now
  end
  if short_now <> previous
    if stride > 1
      let stride = 1
      let direction = -direction
    else
      let locked = 1
    end
  end
  let previous = short_now
  if locked < 0.5
    let code = code + stride * direction
    if code > 63
      let code = 63
      let locked = 1
    end
    if code < 0
      let code = 0
      let locked = 1
    end
  end
end

* Settle on the long side of the boundary and take one copy's delay there. The search has
* usually run that code already, so only a code it skipped is run again.
if short_now > 0.5
  let code = code + 1
end
if code > 63
  let code = 63
end
if measured[code] < 0.5
  destroy all
  reset
  let bit = 0
  while bit < 6
    let level = floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))
    set source = "vcode$&bit"
    if level > 0.5
      alter $source dc = 0
    else
      alter $source dc = 0.8
    end
    let bit = bit + 1
  end
  run
  let half = v(vdd)[0] / 2
  meas tran copy_delay trig v(clk_e) val=$&half rise=2 targ v(clk_q) val=$&half rise=2
  let const.delays[code] = copy_delay * 1e12
end
let delay = delays[code]
echo "lock_code = $&code"
echo "lock_runs = $&runs"
echo "delay_ps = $&delay"
.endc

.end
