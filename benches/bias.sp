* bowfin_bias into the pump's reference diode
.param vdd=1.8
vsup vdd 0 {vdd}

* preset code
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
xbias vsel0 vsel1 iref vset ibias vdd 0 bowfin_bias

* loads of the loop: pump reference, filter preset switch, ring input device
vmeter iref pumpref 0
xref pumpref pumpref 0 0 sky130_fd_pr__nfet_01v8 w=135 l=4 nf=135 ad=39.15 as=39.15 pd=348.3 ps=348.3
ciref iref 0 10f
cvset vset 0 10f
xring ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cibias ibias 0 20f

.control
set num_threads=1
op
let iref_ua = i(vmeter) * 1e6

print iref_ua
rusage all
.endc
.end
