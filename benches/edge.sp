* lawdq edge bench: sign of early - late for data shifted against clk_e

.param shift=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* data at 10 Gb/s, bit k starting at 200 ps + k*100 ps + shift
* a kit inverter and the byte buffer copy invert once, so the source carries the data inverted
Vdata data_src 0 pwl(0 {vdd} {290.0p+shift} {vdd} {310.0p+shift} 0 {490.0p+shift} 0 {510.0p+shift} {vdd} {590.0p+shift} {vdd} {610.0p+shift} 0 {690.0p+shift} 0 {710.0p+shift} {vdd} {890.0p+shift} {vdd} {910.0p+shift} 0 {1190.0p+shift} 0 {1210.0p+shift} {vdd} {1490.0p+shift} {vdd} {1510.0p+shift} 0 {1590.0p+shift} 0 {1610.0p+shift} {vdd} {1690.0p+shift} {vdd} {1710.0p+shift} 0 {1890.0p+shift} 0 {1910.0p+shift} {vdd} {1990.0p+shift} {vdd} {2010.0p+shift} 0 {2190.0p+shift} 0 {2210.0p+shift} {vdd} {2390.0p+shift} {vdd} {2410.0p+shift} 0 {2490.0p+shift} 0 {2510.0p+shift} {vdd})
Xdq1 vss vdd data_src data_b INVx1_ASAP7_75t_R
Xdq2 data_b dq_d vdd vss lawdq_clkbuf

* strobe at 5 GHz through the same drivers, clk_e rising on even boundaries
Vclke clke_src 0 pulse({vdd} 0 290p 20p 20p 80p 200p)
Vclkeb clkeb_src 0 pulse({vdd} 0 390p 20p 20p 80p 200p)
Xce1 vss vdd clke_src clke_b INVx1_ASAP7_75t_R
Xce2 clke_b clk_e vdd vss lawdq_clkbuf
Xcb1 vss vdd clkeb_src clkeb_b INVx1_ASAP7_75t_R
Xcb2 clkeb_b clk_eb vdd vss lawdq_clkbuf

* mid-rail reference
Xvmid vmid vdd vss lawdq_vmid
* vmid settles in about 0.5 ns, so it starts near its trip point
.ic v(vmid)={vdd/2}

* edge samplers into their demuxes, clocks as in the bit
Xse dq_d vmid clk_e vss vss vss vss vss vss ep en vdd vss lawdq_sa
Xsb dq_d vmid clk_eb vss vss vss vss vss vss ebp ebn vdd vss lawdq_sa
Xde ep clk_e vss vss e0 e1 e2 e3 vdd vss lawdq_demux4
Xdeb ebp clk_eb vss vss eb0 eb1 eb2 eb3 vdd vss lawdq_demux4

* The operating point of several samplers does not converge at -40 C, so both runs
* start from zero, 300 ps ahead of the first boundary.
.tran 0.5p 2700p uic

.control
* data 10 ps early
alterparam shift=-10p
reset
run
let supply = mean(v(vdd))
let half = supply/2
let early = 0
let late = 0
meas tran e1 find v(ep) at=390p
if e1 > half
  let early = early + 1
else
  let late = late + 1
end
meas tran e3 find v(ep) at=590p
if e3 > half
  let late = late + 1
else
  let early = early + 1
end
meas tran e4 find v(ebp) at=690p
if e4 > half
  let early = early + 1
else
  let late = late + 1
end
meas tran e5 find v(ep) at=790p
if e5 > half
  let late = late + 1
else
  let early = early + 1
end
meas tran e7 find v(ep) at=990p
if e7 > half
  let early = early + 1
else
  let late = late + 1
end
meas tran e10 find v(ebp) at=1290p
if e10 > half
  let late = late + 1
else
  let early = early + 1
end
meas tran e13 find v(ep) at=1590p
if e13 > half
  let early = early + 1
else
  let late = late + 1
end
meas tran e14 find v(ebp) at=1690p
if e14 > half
  let late = late + 1
else
  let early = early + 1
end
meas tran e15 find v(ep) at=1790p
if e15 > half
  let early = early + 1
else
  let late = late + 1
end
meas tran e17 find v(ep) at=1990p
if e17 > half
  let late = late + 1
else
  let early = early + 1
end
meas tran e18 find v(ebp) at=2090p
if e18 > half
  let early = early + 1
else
  let late = late + 1
end
meas tran e20 find v(ebp) at=2290p
if e20 > half
  let late = late + 1
else
  let early = early + 1
end
meas tran e22 find v(ebp) at=2490p
if e22 > half
  let early = early + 1
else
  let late = late + 1
end
meas tran e23 find v(ep) at=2590p
if e23 > half
  let late = late + 1
else
  let early = early + 1
end
let early = early - late
echo "early_minus_late_early = $&early"

* data 10 ps late
alterparam shift=10p
reset
run
let supply = mean(v(vdd))
let half = supply/2
let early = 0
let late = 0
meas tran e1 find v(ep) at=390p
if e1 > half
  let early = early + 1
else
  let late = late + 1
end
meas tran e3 find v(ep) at=590p
if e3 > half
  let late = late + 1
else
  let early = early + 1
end
meas tran e4 find v(ebp) at=690p
if e4 > half
  let early = early + 1
else
  let late = late + 1
end
meas tran e5 find v(ep) at=790p
if e5 > half
  let late = late + 1
else
  let early = early + 1
end
meas tran e7 find v(ep) at=990p
if e7 > half
  let early = early + 1
else
  let late = late + 1
end
meas tran e10 find v(ebp) at=1290p
if e10 > half
  let late = late + 1
else
  let early = early + 1
end
meas tran e13 find v(ep) at=1590p
if e13 > half
  let early = early + 1
else
  let late = late + 1
end
meas tran e14 find v(ebp) at=1690p
if e14 > half
  let late = late + 1
else
  let early = early + 1
end
meas tran e15 find v(ep) at=1790p
if e15 > half
  let early = early + 1
else
  let late = late + 1
end
meas tran e17 find v(ep) at=1990p
if e17 > half
  let late = late + 1
else
  let early = early + 1
end
meas tran e18 find v(ebp) at=2090p
if e18 > half
  let early = early + 1
else
  let late = late + 1
end
meas tran e20 find v(ebp) at=2290p
if e20 > half
  let late = late + 1
else
  let early = early + 1
end
meas tran e22 find v(ebp) at=2490p
if e22 > half
  let early = early + 1
else
  let late = late + 1
end
meas tran e23 find v(ep) at=2590p
if e23 > half
  let late = late + 1
else
  let early = early + 1
end
let late = early - late
echo "early_minus_late_late = $&late"
echo "transitions = 14"
.endc

.end
