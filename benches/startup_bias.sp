bowfin_bias start-up from vdd ramps of 10 us and 10 ns
.param vdd=1.8

* slow ramp
vsup_slow vdd_slow 0 pwl(0 0 10u {vdd})
rsel0_slow vsel0_slow 0 1k
rsel1_slow vsel1_slow 0 1k
xslow vsel0_slow vsel1_slow iref_slow vset_slow ibias_slow vdd_slow 0 bowfin_bias
cvset_slow vset_slow 0 10f
vmeter_iref_slow iref_slow pump_slow 0
vmeter_ibias_slow ibias_slow ring_slow 0
xpump_slow pump_slow 0 bowfin_startup_pump_load
xring_slow ring_slow 0 bowfin_startup_ring_load

* fast ramp
vsup_fast vdd_fast 0 pwl(0 0 10n {vdd})
rsel0_fast vsel0_fast 0 1k
rsel1_fast vsel1_fast 0 1k
xfast vsel0_fast vsel1_fast iref_fast vset_fast ibias_fast vdd_fast 0 bowfin_bias
cvset_fast vset_fast 0 10f
vmeter_iref_fast iref_fast pump_fast 0
vmeter_ibias_fast ibias_fast ring_fast 0
xpump_fast pump_fast 0 bowfin_startup_pump_load
xring_fast ring_fast 0 bowfin_startup_ring_load

* pump reference diode, its trim legs' gates and 100 um of wire
.subckt bowfin_startup_pump_load iref vss
xdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=135 l=4 nf=135 ad=39.15 as=39.15 pd=348.3 ps=348.3
xlegs1 vss iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56
xlegs2 vss iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56
xlegs3 vss iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 nf=15 ad=4.35 as=4.35 pd=38.7 ps=38.7
cwire iref vss 10f
.ends bowfin_startup_pump_load

* ring starving diode, its four mirror gates and 200 um of wire
.subckt bowfin_startup_ring_load ibias vss
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate1 vss ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate2 vss ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate3 vss ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate4 vss ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire ibias vss 20f
.ends bowfin_startup_ring_load

.options method=trap
.control
set num_threads=1
tran 1n 20u 0 5n
if length(time) < 100
  echo "startup_bias: transient stopped early"
  quit 1
end

* settled value over the last microsecond
let tail = time gt 19u
let iref_slow_ua = 1e6 * mean(tail * i(vmeter_iref_slow)) / mean(tail)
let ibias_slow_ua = 1e6 * mean(tail * i(vmeter_ibias_slow)) / mean(tail)
let iref_fast_ua = 1e6 * mean(tail * i(vmeter_iref_fast)) / mean(tail)
let ibias_fast_ua = 1e6 * mean(tail * i(vmeter_ibias_fast)) / mean(tail)

* last time outside 2% of the settled value, from the ramp's end, and zero when the current is
* already inside at the ramp's end
let outside_slow = abs(1e6 * i(vmeter_iref_slow) / iref_slow_ua - 1) gt 0.02
let outside_fast = abs(1e6 * i(vmeter_iref_fast) / iref_fast_ua - 1) gt 0.02
let settle_slow_us = 1e6 * vecmax(outside_slow * time) - 10
let settle_fast_us = 1e6 * vecmax(outside_fast * time) - 0.01
if settle_slow_us < 0
  let settle_slow_us = 0
end
if settle_fast_us < 0
  let settle_fast_us = 0
end

echo "iref_slow_ua = $&iref_slow_ua"
echo "ibias_slow_ua = $&ibias_slow_ua"
echo "settle_slow_us = $&settle_slow_us"
echo "iref_fast_ua = $&iref_fast_ua"
echo "ibias_fast_ua = $&ibias_fast_ua"
echo "settle_fast_us = $&settle_fast_us"
.endc
.end
