* bowfin_pump dc bench
.param vdd=1.8
vsup vdd 0 {vdd}

* reference current from a cascoded source of about 10 Mohm
iiref vdd iref 20u
rirefsrc vdd iref 10meg
ciref iref 0 10f

* trim 24
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 vdd 1k
rtrim4 trim4 vdd 1k
rtrim5 trim5 0 1k

* up and dn levels through kit inverters
.subckt pump_bench_inv y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pump_bench_inv

vupset upset 0 0
xupb up_b upset vdd 0 pump_bench_inv
xup up up_b vdd 0 pump_bench_inv
vdnset dnset 0 0
xdnb dn_b dnset vdd 0 pump_bench_inv
xdn dn dn_b vdd 0 pump_bench_inv

* forced control voltage and the well ammeters
vc vc 0 {vdd/2}
vnwell nwell nwell_drive 0
vpwell pwell pwell_drive 0
xpump up up_b dn dn_b iref trim0 trim1 trim2 trim3 trim4 trim5 vc nwell nwell_drive pwell pwell_drive vdd 0 bowfin_pump

.control
set num_threads=1

* up alone
alter vupset dc=1.8
dc vc 0.3 1.5 0.05
set upplot = $curplot
let iup = i(vc)
let nwellpeak = vecmax(abs(i(vnwell)))
let pwellpeak = vecmax(abs(i(vpwell)))
op
set upmid = $curplot
let iupmid = i(vc)

* dn alone
alter vupset dc=0
alter vdnset dc=1.8
dc vc 0.3 1.5 0.05
set dnplot = $curplot
let idn = -i(vc)
let nwellpeak = vecmax(abs(i(vnwell)))
let pwellpeak = vecmax(abs(i(vpwell)))
op
set dnmid = $curplot
let idnmid = -i(vc)

* both off
alter vdnset dc=0
dc vc 0.3 1.5 0.05
let leak = i(vc)
let nwellpeak = vecmax(abs(i(vnwell)))
let pwellpeak = vecmax(abs(i(vpwell)))

* figures
let iup = {$upplot}.iup
let idn = {$dnplot}.idn
let points = length(iup) + length(idn) + length(leak)
let wells = vector(6)
let wells[0] = {$upplot}.nwellpeak
let wells[1] = {$upplot}.pwellpeak
let wells[2] = {$dnplot}.nwellpeak
let wells[3] = {$dnplot}.pwellpeak
let wells[4] = nwellpeak
let wells[5] = pwellpeak
let mean = (iup + idn) / 2
let low = vecmin(mean)
if points = 75 and low > 1e-6
  let mismatch_pct = vecmax(abs(iup - idn) / mean) * 100
  let icp_ua = ({$upmid}.iupmid + {$dnmid}.idnmid) / 2 * 1e6
  let junction_ua = vecmax(wells) * 1e6
  let leak_na = vecmax(abs(leak)) * 1e9
  print mismatch_pct icp_ua junction_ua leak_na
else
  echo "pump bench: a sweep came back short or the pump gave no current, so no figure is printed"
end
rusage all
.endc
.end
