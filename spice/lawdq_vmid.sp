* lawdq_vmid: sampler reference at the byte buffer's trip point
.subckt lawdq_vmid out vdd vss
* The buffer's output stage scaled by 1/5 at the same n:p ratio, so it trips at the same
* voltage for a fifth of the crowbar current.
Ntrip_n out out vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: about 3.5 kohm out and 7 uA at tt, 0.7 ns with the decoupling
Ntrip_p out out vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Cdecouple out vss {200f*cscale} $ holds vmid against the kickback of 32 samplers
.ends lawdq_vmid
