rc step written by ngspice for the measure tests
.param vdd=1.8
vsup vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
rin in out 1k
cout out 0 1p
rload vdd 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 200p 16n
wrdata rc_step.txt v(in) v(out) i(vsup)
meas tran t_out_rise when v(out)=0.9 rise=1
meas tran t_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
print t_delay
.endc
.end
