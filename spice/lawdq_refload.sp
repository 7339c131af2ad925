* lawdq reference load: one other receiver's reference input at rest, hung on VREF beside the bit
.subckt lawdq_refload vref vss
Rt vref vr {6k*rscale}
Cdec vr vss {75f*cscale}
* the input device's gate at its bias, about 5 fF
Cin vr vss 5f
Cw1 vr vss {cwire*cscale}
.ends lawdq_refload
