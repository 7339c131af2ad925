* lawdq edge bench: early and late counts of the edge samplers for data shifted against clk_e

.param shift=0

Vdd vdd 0 {vdd}
Vss vss 0 0
Vmid vmid 0 {vdd/2}

* data at 10 Gb/s, bit k starting at 200 ps + k*100 ps + shift
* a kit inverter and the DQ buffer invert once, so the source carries the data inverted
Vdata data_src 0 pwl(0 {vdd} {290.0p+shift} {vdd} {310.0p+shift} 0 {490.0p+shift} 0 {510.0p+shift} {vdd} {590.0p+shift} {vdd} {610.0p+shift} 0 {690.0p+shift} 0 {710.0p+shift} {vdd} {890.0p+shift} {vdd} {910.0p+shift} 0 {1190.0p+shift} 0 {1210.0p+shift} {vdd} {1490.0p+shift} {vdd} {1510.0p+shift} 0 {1590.0p+shift} 0 {1610.0p+shift} {vdd} {1690.0p+shift} {vdd} {1710.0p+shift} 0 {1890.0p+shift} 0 {1910.0p+shift} {vdd} {1990.0p+shift} {vdd} {2010.0p+shift} 0 {2190.0p+shift} 0 {2210.0p+shift} {vdd} {2390.0p+shift} {vdd} {2410.0p+shift} 0 {2490.0p+shift} 0 {2510.0p+shift} {vdd})
Xdq1 vss vdd data_src data_b INVx1_ASAP7_75t_R
Xdq2 data_b dq_d dq_db vdd vss lawdq_dqbuf

* strobe at 5 GHz through a kit inverter and the byte buffer, clk_e rising on odd boundaries
Vclke clke_src 0 pulse({vdd} 0 290p 20p 20p 80p 200p)
Vclkeb clkeb_src 0 pulse({vdd} 0 390p 20p 20p 80p 200p)
Xce1 vss vdd clke_src clke_b INVx1_ASAP7_75t_R
Xce2 clke_b clk_e vdd vss lawdq_clkbuf
Xcb1 vss vdd clkeb_src clkeb_b INVx1_ASAP7_75t_R
Xcb2 clkeb_b clk_eb vdd vss lawdq_clkbuf

* edge samplers into their demuxes, and the two data samplers of the bit as idle loads
Xse dq_d dq_db vmid clk_e vss vss vss vss vss vss ep en vdd vss lawdq_sa
Xsb dq_d dq_db vmid clk_eb vss vss vss vss vss vss ebp ebn vdd vss lawdq_sa
Xsq dq_d dq_db vmid vss vss vss vss vss vss vss qp qn vdd vss lawdq_sa
Xsqb dq_d dq_db vmid vss vss vss vss vss vss vss qbp qbn vdd vss lawdq_sa
Xde ep clk_e vss e0 e1 e2 e3 vdd vss lawdq_demux4
Xdeb ebp clk_eb vss eb0 eb1 eb2 eb3 vdd vss lawdq_demux4

* the fan-out dummy of lawdq_bit on both rails
Nldn vss dq_d vss vss nmos_rvt l=20n nfin=48
Nldp vdd dq_d vdd vdd pmos_rvt l=20n nfin=64
Nldbn vss dq_db vss vss nmos_rvt l=20n nfin=48
Nldbp vdd dq_db vdd vdd pmos_rvt l=20n nfin=64

* The operating point of several samplers does not converge at -40 C, so every run
* starts from zero, 300 ps ahead of the first boundary.
* The Sparse solver took over six times as long once the demuxes' rings ran; KLU does not.
.options klu
.tran 0.5p 2700p uic

.control
* The DQ buffer is slower than the byte buffer, so a short run at shift 0 measures how far
* dq_d lags clk_e, and the two runs then put the data exactly 10 ps ahead of and behind clk_e.
alterparam shift=0
reset
tran 0.5p 450p uic
let half = mean(v(vdd))/2
meas tran data_cross when v(dq_d)=half rise=1 td=250p
meas tran clock_cross when v(clk_e)=half rise=1 td=250p
let lag = data_cross - clock_cross
let lag_ps = lag*1e12
echo "dq_d_lag_ps = $&lag_ps"
let shift_early = -10e-12 - lag
let shift_late = 10e-12 - lag
set shift_early = "$&shift_early"
set shift_late = "$&shift_late"

* data 10 ps early
alterparam shift = $shift_early
reset
run
let half = mean(v(vdd))/2
meas tran data_cross when v(dq_d)=half rise=1 td=250p
meas tran clock_cross when v(clk_e)=half rise=1 td=250p
let lead = (clock_cross - data_cross)*1e12
echo "data_lead_early_ps = $&lead"
let transitions = 0
let early = 0
let late = 0
let k = 1
while k < 24
  let before_time = 190e-12 + k*100e-12
  let after_time = 290e-12 + k*100e-12
  set before_time = "$&before_time"
  let sample_time = 340e-12 + k*100e-12
  set after_time = "$&after_time"
  set sample_time = "$&sample_time"
  meas tran before find v(dq_d) at=$before_time
  meas tran after find v(dq_d) at=$after_time
  if k % 2 eq 1
    meas tran sample find v(ep) at=$sample_time
  else
    meas tran sample find v(ebp) at=$sample_time
  end
  if (before > half) ne (after > half)
    let transitions = transitions + 1
    if (sample > half) eq (after > half)
      let early = early + 1
    else
      let late = late + 1
    end
  end
  let k = k + 1
end
let balance = early - late
echo "transitions_early = $&transitions"
set transitions_early = "$&transitions"
echo "early_early = $&early"
echo "late_early = $&late"
echo "early_minus_late_early = $&balance"

* data 10 ps late
alterparam shift = $shift_late
reset
run
let half = mean(v(vdd))/2
meas tran data_cross when v(dq_d)=half rise=1 td=250p
meas tran clock_cross when v(clk_e)=half rise=1 td=250p
let lead = (clock_cross - data_cross)*1e12
echo "data_lead_late_ps = $&lead"
let transitions = 0
let early = 0
let late = 0
let k = 1
while k < 24
  let before_time = 190e-12 + k*100e-12
  let after_time = 290e-12 + k*100e-12
  set before_time = "$&before_time"
  let sample_time = 340e-12 + k*100e-12
  set after_time = "$&after_time"
  set sample_time = "$&sample_time"
  meas tran before find v(dq_d) at=$before_time
  meas tran after find v(dq_d) at=$after_time
  if k % 2 eq 1
    meas tran sample find v(ep) at=$sample_time
  else
    meas tran sample find v(ebp) at=$sample_time
  end
  if (before > half) ne (after > half)
    let transitions = transitions + 1
    if (sample > half) eq (after > half)
      let early = early + 1
    else
      let late = late + 1
    end
  end
  let k = k + 1
end
let balance = early - late
echo "transitions_late = $&transitions"
set transitions_late = "$&transitions"
echo "early_late = $&early"
echo "late_late = $&late"
echo "early_minus_late_late = $&balance"
echo "transitions = $transitions_early"
.endc

.end
