lawdq channel: victim loss at 5 GHz and 1-UI pulse response, pads loaded by the DQ receivers
.include channel/lawdq_channel.sp

* DRAM drivers, victim pulsed, neighbours held low
Vd0 src0 0 0
Vd1 src1 0 dc 0 ac 1 pwl(0 0 100p 0 130p {vddq} 200p {vddq} 230p 0)
Vd2 src2 0 0
Rd0 src0 near0 40
Rd1 src1 near1 40
Rd2 src2 near2 40
Cd0 near0 0 200f
Cd1 near1 0 200f
Cd2 near2 0 200f

Xch near0 near1 near2 far0 far1 far2 0 lawdq_ch3

* receiver pads, nominal at every corner
Rt0 far0 0 60
Rt1 far1 0 60
Rt2 far2 0 60
Ct0 far0 0 200f
Ct1 far1 0 200f
Ct2 far2 0 200f

* the pads' next stage: a DQ receiver on each, enabled, trims at zero, driving a kit inverter
Vvdd vdd 0 {vdd}
Vvref vref_source 0 {vref}
Rvref vref_source vref 200
Ven en_n 0 0
Xen 0 vdd en_n en INVx1_ASAP7_75t_R
Vtrim trim_n 0 {vdd}
Xtrim 0 vdd trim_n trim INVx1_ASAP7_75t_R
Xrx0 far0 vref en trim trim trim trim trim trim out0 vdd 0 lawdq_rx_dq
Xrx1 far1 vref en trim trim trim trim trim trim out1 vdd 0 lawdq_rx_dq
Xrx2 far2 vref en trim trim trim trim trim trim out2 vdd 0 lawdq_rx_dq
Xout0 0 vdd out0 load0 INVx1_ASAP7_75t_R
Xout1 0 vdd out1 load1 INVx1_ASAP7_75t_R
Xout2 0 vdd out2 load2 INVx1_ASAP7_75t_R

.control
ac lin 3 1e3 5e9
let loss = vdb(far1)[0] - vdb(far1)[2]
echo "loss_db = $&loss"

tran 0.5p 3.5n 0 0.5p
linearize v(src1) v(far1)
set wr_singlescale
set wr_vecnames
wrdata channel_pulse.txt v(src1) v(far1)
.endc
.end
