lawdq rx: DQ and DQS receivers, delay, duty cycle, trim and supply

* supplies, one source for each receiver so that its own draw can be read
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsupdq vdd_dq 0 {vdd}
Vsupdqs vdd_dqs 0 {vdd}

* DQ pad: DRAM driver 0/VDDQ with 30 ps edges, pattern 0011010 at 100 ps a bit
Vdrv drv 0 PWL(0 0 185p 0 215p {vddq} 385p {vddq} 415p 0 485p 0 515p {vddq} 585p {vddq} 615p 0 700p 0) r=0
Rdrv drv pad 40
Cpad pad vss 200f
Rodt pad vss {60*rscale}

* VREF through a resistor, decoupled at the receiver
Vvref vref_src 0 {vref}
Rvref vref_src vref 1k
Cvref vref vss 1p

* RDQS pads: complementary 5 GHz strobe, same driver and termination
Vdrvp drvp 0 PWL(0 0 35p 0 65p {vddq} 135p {vddq} 165p 0 200p 0) r=0
Vdrvn drvn 0 PWL(0 {vddq} 35p {vddq} 65p 0 135p 0 165p {vddq} 200p {vddq}) r=0
Rdrvp drvp padp 40
Rdrvn drvn padn 40
Cpadp padp vss 200f
Cpadn padn vss 200f
Rodtp padp vss {60*rscale}
Rodtn padn vss {60*rscale}

* control pins through kit inverters, so every source below holds the inverted level
Ven en_n 0 0
Xien vss vdd en_n en INVx1_ASAP7_75t_R
Vqt0 qt0_n 0 {vdd}
Vqt1 qt1_n 0 {vdd}
Vqt2 qt2_n 0 {vdd}
Vqt3 qt3_n 0 {vdd}
Vqt4 qt4_n 0 {vdd}
Vqt5 qt5_n 0 {vdd}
Xiqt0 vss vdd qt0_n qt0 INVx1_ASAP7_75t_R
Xiqt1 vss vdd qt1_n qt1 INVx1_ASAP7_75t_R
Xiqt2 vss vdd qt2_n qt2 INVx1_ASAP7_75t_R
Xiqt3 vss vdd qt3_n qt3 INVx1_ASAP7_75t_R
Xiqt4 vss vdd qt4_n qt4 INVx1_ASAP7_75t_R
Xiqt5 vss vdd qt5_n qt5 INVx1_ASAP7_75t_R
Vst st_n 0 {vdd}
Xist vss vdd st_n st INVx1_ASAP7_75t_R

* receivers, each loaded with a gate input
Xrx pad vref en qt0 qt1 qt2 qt3 qt4 qt5 out vdd_dq vss lawdq_rx_dq
Xrxload vss vdd out out_load INVx1_ASAP7_75t_R
Xrs padp padn en st st st st st st sout soutb vdd_dqs vss lawdq_rx_dqs
Xrsload vss vdd sout sout_load INVx1_ASAP7_75t_R
Xrsloadb vss vdd soutb soutb_load INVx1_ASAP7_75t_R

.tran 1p 3.2n

.control
run
let vddv = v(vdd)[0]
let vh = vddv/2
set vdd_v = "$&vddv"
set vh_v = "$&vh"
meas tran vq max v(drv)
set vq = "$&vq"
let dpad = v(pad) - v(vref)
let dstrobe = v(padp) - v(padn)

* delays over six edges of each kind, skipping the first pattern period
let sum_rise = 0
let sum_fall = 0
let sum_srise = 0
let sum_sfall = 0
let k = 3
while k <= 8
  let dr = 1
  let df = 1
  let sr = 1
  let sf = 1
  meas tran dr trig dpad val=0 rise=$&k targ v(out) val=$&vh rise=$&k
  meas tran df trig dpad val=0 fall=$&k targ v(out) val=$&vh fall=$&k
  meas tran sr trig dstrobe val=0 rise=$&k targ v(sout) val=$&vh rise=$&k
  meas tran sf trig dstrobe val=0 fall=$&k targ v(sout) val=$&vh fall=$&k
  if dr > 0.5n or df > 0.5n or sr > 0.5n or sf > 0.5n
    echo "rx: a delay measurement failed at edge $&k"
    quit 1
  end
  let sum_rise = sum_rise + dr
  let sum_fall = sum_fall + df
  let sum_srise = sum_srise + sr
  let sum_sfall = sum_sfall + sf
  let k = k + 1
end
let rise_ps = sum_rise/6*1e12
let fall_ps = sum_fall/6*1e12
let dcd_ps = rise_ps - fall_ps
let dqs_ps = (sum_srise + sum_sfall)/12*1e12
let dqs_dcd_ps = (sum_srise - sum_sfall)/6*1e12
let mismatch_ps = dqs_ps - (rise_ps + fall_ps)/2

* supply draw over two whole pattern periods
meas tran idq avg i(vsupdq) from=0.9n to=2.3n
meas tran idqs avg i(vsupdqs) from=0.9n to=2.3n
let pdq_uw = -idq*v(vdd)[0]*1e6
let pdqs_uw = -idqs*v(vdd)[0]*1e6

echo "rx_delay_rise_ps = $&rise_ps"
echo "rx_delay_fall_ps = $&fall_ps"
echo "rx_dcd_ps = $&dcd_ps"
echo "rxdqs_delay_ps = $&dqs_ps"
echo "rxdqs_dcd_ps = $&dqs_dcd_ps"
echo "rx_dq_dqs_mismatch_ps = $&mismatch_ps"
echo "rx_power_uw = $&pdq_uw"
echo "rxdqs_power_uw = $&pdqs_uw"

* disabled with the pads driven to the on-state levels that would set out high
alter @vdrv[pwl] = [ 0 $vq 1n $vq ]
alter @vdrvp[pwl] = [ 0 $vq 1n $vq ]
alter @vdrvn[pwl] = [ 0 0 1n 0 ]
alter ven dc=$vdd_v
op
let off_ua = -i(vsupdq)*1e6
let offs_ua = -i(vsupdqs)*1e6
echo "off_current_ua = $&off_ua"
echo "rxdqs_off_current_ua = $&offs_ua"
echo "rx_off_out_v = $&v(out)"
echo "rxdqs_off_out_v = $&v(sout)"
echo "rxdqs_off_outb_v = $&v(soutb)"
alter ven dc=0

* strobe tri-stated: both pads pulled to 0 V by the termination
alter @vdrvp[pwl] = [ 0 0 1n 0 ]
op
echo "rxdqs_tristate_out_v = $&v(sout)"
echo "rxdqs_tristate_outb_v = $&v(soutb)"

* trim: slow triangle on the DQ pad, wider than the data swing, with the strobe parked. The output stage has a weak
* latch, so the threshold is taken midway between the rising and falling crossings.
let vlo = -0.5*$vq
let vhi = 1.5*$vq
alter @vdrv[pwl] = [ 0 $&vlo 1n $&vlo 7n $&vhi 13n $&vlo ]
alter @vdrvp[pwl] = [ 0 0 1n 0 ]
alter @vdrvn[pwl] = [ 0 0 1n 0 ]


* code 0
tran 2p 13n
let dpad = v(pad) - v(vref)
let tu = 1
let td = 1
meas tran tu find dpad when v(out)=$vh_v rise=1
meas tran td find dpad when v(out)=$vh_v fall=1
if tu > 0.5 or td > 0.5
  echo "rx: no threshold crossing at trim code 0"
  quit 1
end
let th = (tu + td)/2*1e3
set th_0 = "$&th"
let hyst = (tu - td)*1e3
set hyst_v = "$&hyst"

* code +15
alter vqt0 dc=0
alter vqt1 dc=0
alter vqt2 dc=0
alter vqt3 dc=0
tran 2p 13n
let dpad = v(pad) - v(vref)
let tu = 1
let td = 1
meas tran tu find dpad when v(out)=$vh_v rise=1
meas tran td find dpad when v(out)=$vh_v fall=1
if tu > 0.5 or td > 0.5
  echo "rx: no threshold crossing at trim code 15"
  quit 1
end
let th = (tu + td)/2*1e3
set th_p15 = "$&th"

* code +16
alter vqt0 dc=$vdd_v
alter vqt1 dc=$vdd_v
alter vqt2 dc=$vdd_v
alter vqt3 dc=$vdd_v
alter vqt4 dc=0
tran 2p 13n
let dpad = v(pad) - v(vref)
let tu = 1
let td = 1
meas tran tu find dpad when v(out)=$vh_v rise=1
meas tran td find dpad when v(out)=$vh_v fall=1
if tu > 0.5 or td > 0.5
  echo "rx: no threshold crossing at trim code 16"
  quit 1
end
let th = (tu + td)/2*1e3
set th_p16 = "$&th"

* code -15
alter vqt0 dc=0
alter vqt1 dc=0
alter vqt2 dc=0
alter vqt3 dc=0
alter vqt4 dc=$vdd_v
alter vqt5 dc=0
tran 2p 13n
let dpad = v(pad) - v(vref)
let tu = 1
let td = 1
meas tran tu find dpad when v(out)=$vh_v rise=1
meas tran td find dpad when v(out)=$vh_v fall=1
if tu > 0.5 or td > 0.5
  echo "rx: no threshold crossing at trim code -15"
  quit 1
end
let th = (tu + td)/2*1e3
set th_m15 = "$&th"

* code -16
alter vqt0 dc=$vdd_v
alter vqt1 dc=$vdd_v
alter vqt2 dc=$vdd_v
alter vqt3 dc=$vdd_v
alter vqt4 dc=0
tran 2p 13n
let dpad = v(pad) - v(vref)
let tu = 1
let td = 1
meas tran tu find dpad when v(out)=$vh_v rise=1
meas tran td find dpad when v(out)=$vh_v fall=1
if tu > 0.5 or td > 0.5
  echo "rx: no threshold crossing at trim code -16"
  quit 1
end
let th = (tu + td)/2*1e3
set th_m16 = "$&th"

* code +31
alter vqt0 dc=0
alter vqt1 dc=0
alter vqt2 dc=0
alter vqt3 dc=0
alter vqt5 dc=$vdd_v
tran 2p 13n
let dpad = v(pad) - v(vref)
let tu = 1
let td = 1
meas tran tu find dpad when v(out)=$vh_v rise=1
meas tran td find dpad when v(out)=$vh_v fall=1
if tu > 0.5 or td > 0.5
  echo "rx: no threshold crossing at trim code 31"
  quit 1
end
let th = (tu + td)/2*1e3
set th_p31 = "$&th"

* code -31
alter vqt5 dc=0
tran 2p 13n
let dpad = v(pad) - v(vref)
let tu = 1
let td = 1
meas tran tu find dpad when v(out)=$vh_v rise=1
meas tran td find dpad when v(out)=$vh_v fall=1
if tu > 0.5 or td > 0.5
  echo "rx: no threshold crossing at trim code -31"
  quit 1
end
let th = (tu + td)/2*1e3
set th_m31 = "$&th"

let steps = vector(2)
let steps[0] = $th_p16 - $th_p15
let steps[1] = $th_m15 - $th_m16
let step_max = maximum(steps)
let step_min = minimum(steps)
let step_mean = ($th_p31 - $th_m31)/62
let range_pos = $th_p31 - $th_0
let range_neg = $th_0 - $th_m31
let range = range_pos
if range_neg < range_pos
  let range = range_neg
end
echo "rx_offset_mv = $th_0"
echo "rx_hysteresis_mv = $hyst_v"
echo "trim_step_mv = $&step_mean"
echo "trim_step_max_mv = $&step_max"
echo "trim_step_min_mv = $&step_min"
echo "trim_range_mv = $&range"
echo "trim_range_pos_mv = $&range_pos"
echo "trim_range_neg_mv = $&range_neg"
.endc
.end
