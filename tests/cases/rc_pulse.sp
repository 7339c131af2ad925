RC pulse written by wrdata in both layouts, input to the reader tests
* 0.7 V pulse, 20 ps edges, into 1k and 10f (tau 10 ps); run: ngspice -b rc_pulse.sp
V1 a 0 PULSE(0 0.7 10p 20p 20p 80p 200p)
R1 a b 1k
C1 b 0 10f
.control
set wr_singlescale
set wr_vecnames
tran 10p 300p
wrdata rc_pulse_single.txt v(a) v(b) i(v1)
unset wr_singlescale
wrdata rc_pulse_pairs.txt v(a) b
.endc
.end
