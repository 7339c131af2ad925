* lawdq sampler bench: resolve time for 30 mV, offset trim, power at 5 GHz

.param vcm={vdd/2} vin=30m tper=200p

* supplies, the samplers' own for the power figure
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsa vdd_sa 0 {vdd}
Vtr vdd_tr 0 {vdd}

* clock, 5 GHz through kit inverters
Vclk clk_src 0 pulse(0 {vdd} 50p 20p 20p 80p {tper})
Xck1 vss vdd clk_src clk_b INVx1_ASAP7_75t_R
Xck2 vss vdd clk_b clk INVx2_ASAP7_75t_R

* inputs alternate sign every cycle, switched in mid precharge
Vinp inp_src 0 pulse({vcm+vin/2} {vcm-vin/2} 170p 20p 20p 180p {2*tper})
Vinn inn_src 0 pulse({vcm-vin/2} {vcm+vin/2} 170p 20p 20p 180p {2*tper})
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* sampler under test, outp into a demux as in the bit, outn open
Xsa inp inn clk vss vss vss vss vss vss outp outn vdd_sa vss lawdq_sa
Xdemux outp clk vss vss q0 q1 q2 q3 vdd vss lawdq_demux4

* trim search, one sampler a code
* Every copy gets its own input offset vos, bisected in the control section on its
* first decision, so both ends, the major carries and both zeros are searched in the same few runs.
Xtck1 vss vdd clk_src clk_tb INVx2_ASAP7_75t_R
Xtck2 vss vdd clk_tb clk_tr INVx13_ASAP7_75t_R
Vref ref_src 0 {vcm}
.param vos0=0 vos1=0 vos2=0 vos3=0 vos4=0 vos5=0 vos6=0 vos7=0 vos8=0 vos9=0
Vos0 os0 0 {vcm+vos0}
Ros0 os0 tp0 1k
Rref0 ref_src tn0 1k
Xtr0 tp0 tn0 clk_tr vss vdd vdd vdd vdd vdd trp0 trn0 vdd_tr vss lawdq_sa
Vos1 os1 0 {vcm+vos1}
Ros1 os1 tp1 1k
Rref1 ref_src tn1 1k
Xtr1 tp1 tn1 clk_tr vss vss vss vss vdd vdd trp1 trn1 vdd_tr vss lawdq_sa
Vos2 os2 0 {vcm+vos2}
Ros2 os2 tp2 1k
Rref2 ref_src tn2 1k
Xtr2 tp2 tn2 clk_tr vss vdd vdd vdd vss vdd trp2 trn2 vdd_tr vss lawdq_sa
Vos3 os3 0 {vcm+vos3}
Ros3 os3 tp3 1k
Rref3 ref_src tn3 1k
Xtr3 tp3 tn3 clk_tr vss vdd vss vss vss vdd trp3 trn3 vdd_tr vss lawdq_sa
Vos4 os4 0 {vcm+vos4}
Ros4 os4 tp4 1k
Rref4 ref_src tn4 1k
Xtr4 tp4 tn4 clk_tr vss vss vss vss vss vdd trp4 trn4 vdd_tr vss lawdq_sa
Vos5 os5 0 {vcm+vos5}
Ros5 os5 tp5 1k
Rref5 ref_src tn5 1k
Xtr5 tp5 tn5 clk_tr vss vss vss vss vss vss trp5 trn5 vdd_tr vss lawdq_sa
Vos6 os6 0 {vcm+vos6}
Ros6 os6 tp6 1k
Rref6 ref_src tn6 1k
Xtr6 tp6 tn6 clk_tr vss vdd vss vss vss vss trp6 trn6 vdd_tr vss lawdq_sa
Vos7 os7 0 {vcm+vos7}
Ros7 os7 tp7 1k
Rref7 ref_src tn7 1k
Xtr7 tp7 tn7 clk_tr vss vdd vdd vdd vss vss trp7 trn7 vdd_tr vss lawdq_sa
Vos8 os8 0 {vcm+vos8}
Ros8 os8 tp8 1k
Rref8 ref_src tn8 1k
Xtr8 tp8 tn8 clk_tr vss vss vss vss vdd vss trp8 trn8 vdd_tr vss lawdq_sa
Vos9 os9 0 {vcm+vos9}
Ros9 os9 tp9 1k
Rref9 ref_src tn9 1k
Xtr9 tp9 tn9 clk_tr vss vdd vdd vdd vdd vss trp9 trn9 vdd_tr vss lawdq_sa

* The operating point of several samplers does not converge at -40 C, so every run
* starts from zero. Precharge is complete well before the first clock edge.
.tran 0.5p 600p uic

.control
run
let supply = mean(v(vdd))
let half = supply/2

* resolve, clock to the output that rises, and to the other one falling
meas tran rise_n trig v(clk) val=half rise=1 td=200p targ v(outn) val=half rise=1 td=200p
meas tran fall_p trig v(clk) val=half rise=1 td=200p targ v(outp) val=half fall=1 td=200p
meas tran rise_p trig v(clk) val=half rise=1 td=400p targ v(outp) val=half rise=1 td=400p
meas tran fall_n trig v(clk) val=half rise=1 td=400p targ v(outn) val=half fall=1 td=400p
let resolve = max(rise_p, rise_n)*1e12
let settle = max(fall_p, fall_n)*1e12
echo "resolve_ps = $&resolve"
echo "settle_ps = $&settle"

* power, one decision a cycle, alternating
meas tran isa avg i(Vsa) from=200p to=600p
let power = -isa*supply*1e6
echo "power_uw = $&power"

* trim bisection
set half = "$&half"
set lo0 = -0.15
set hi0 = 0.15
set lo1 = -0.15
set hi1 = 0.15
set lo2 = -0.15
set hi2 = 0.15
set lo3 = -0.15
set hi3 = 0.15
set lo4 = -0.15
set hi4 = 0.15
set lo5 = -0.15
set hi5 = 0.15
set lo6 = -0.15
set hi6 = 0.15
set lo7 = -0.15
set hi7 = 0.15
set lo8 = -0.15
set hi8 = 0.15
set lo9 = -0.15
set hi9 = 0.15
repeat 9
  let middle = ($lo0 + $hi0)/2
  set mid0 = "$&middle"
  alterparam vos0 = $mid0
  let middle = ($lo1 + $hi1)/2
  set mid1 = "$&middle"
  alterparam vos1 = $mid1
  let middle = ($lo2 + $hi2)/2
  set mid2 = "$&middle"
  alterparam vos2 = $mid2
  let middle = ($lo3 + $hi3)/2
  set mid3 = "$&middle"
  alterparam vos3 = $mid3
  let middle = ($lo4 + $hi4)/2
  set mid4 = "$&middle"
  alterparam vos4 = $mid4
  let middle = ($lo5 + $hi5)/2
  set mid5 = "$&middle"
  alterparam vos5 = $mid5
  let middle = ($lo6 + $hi6)/2
  set mid6 = "$&middle"
  alterparam vos6 = $mid6
  let middle = ($lo7 + $hi7)/2
  set mid7 = "$&middle"
  alterparam vos7 = $mid7
  let middle = ($lo8 + $hi8)/2
  set mid8 = "$&middle"
  alterparam vos8 = $mid8
  let middle = ($lo9 + $hi9)/2
  set mid9 = "$&middle"
  alterparam vos9 = $mid9
  reset
  tran 0.5p 160p uic
  let decision = v(trp0)[length(v(trp0)) - 1]
  if decision > $half
    set hi0 = $mid0
  else
    set lo0 = $mid0
  end
  let decision = v(trp1)[length(v(trp1)) - 1]
  if decision > $half
    set hi1 = $mid1
  else
    set lo1 = $mid1
  end
  let decision = v(trp2)[length(v(trp2)) - 1]
  if decision > $half
    set hi2 = $mid2
  else
    set lo2 = $mid2
  end
  let decision = v(trp3)[length(v(trp3)) - 1]
  if decision > $half
    set hi3 = $mid3
  else
    set lo3 = $mid3
  end
  let decision = v(trp4)[length(v(trp4)) - 1]
  if decision > $half
    set hi4 = $mid4
  else
    set lo4 = $mid4
  end
  let decision = v(trp5)[length(v(trp5)) - 1]
  if decision > $half
    set hi5 = $mid5
  else
    set lo5 = $mid5
  end
  let decision = v(trp6)[length(v(trp6)) - 1]
  if decision > $half
    set hi6 = $mid6
  else
    set lo6 = $mid6
  end
  let decision = v(trp7)[length(v(trp7)) - 1]
  if decision > $half
    set hi7 = $mid7
  else
    set lo7 = $mid7
  end
  let decision = v(trp8)[length(v(trp8)) - 1]
  if decision > $half
    set hi8 = $mid8
  else
    set lo8 = $mid8
  end
  let decision = v(trp9)[length(v(trp9)) - 1]
  if decision > $half
    set hi9 = $mid9
  else
    set lo9 = $mid9
  end
end

* thresholds against the two zero codes, positive favours outp
let thr0 = ($lo0 + $hi0)/2
let thr1 = ($lo1 + $hi1)/2
let thr2 = ($lo2 + $hi2)/2
let thr3 = ($lo3 + $hi3)/2
let thr4 = ($lo4 + $hi4)/2
let thr5 = ($lo5 + $hi5)/2
let thr6 = ($lo6 + $hi6)/2
let thr7 = ($lo7 + $hi7)/2
let thr8 = ($lo8 + $hi8)/2
let thr9 = ($lo9 + $hi9)/2
let zero = (thr4 + thr5)/2
let trim0 = -1000*(thr0 - zero)
let trim1 = -1000*(thr1 - zero)
let trim2 = -1000*(thr2 - zero)
let trim3 = -1000*(thr3 - zero)
let trim4 = -1000*(thr4 - zero)
let trim5 = -1000*(thr5 - zero)
let trim6 = -1000*(thr6 - zero)
let trim7 = -1000*(thr7 - zero)
let trim8 = -1000*(thr8 - zero)
let trim9 = -1000*(thr9 - zero)
let step = max(abs(trim5 - trim4), max(abs(trim6 - trim5), abs(trim4 - trim3)))
let step = max(step, max(abs(trim8 - trim7), abs(trim2 - trim1)))
let step = max(step, max(abs(trim9 - trim0)/30, 0))
let range = min(abs(trim0), abs(trim9))
echo "trim_codes = -15 -8 -7 -1 -0 +0 +1 +7 +8 +15"
echo "trim_mv = $&trim0 $&trim1 $&trim2 $&trim3 $&trim4 $&trim5 $&trim6 $&trim7 $&trim8 $&trim9"
echo "trim_step_mv = $&step"
echo "trim_range_mv = $&range"
.endc

.end
