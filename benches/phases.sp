bowfin_clockgen phase spacing at 800 MHz
.param vdd=1.8
.csparam vhigh={vdd}
.include spice/bowfin_clockgen.spice

vsup vdd 0 {vdd}

* bias, with the pump's reference diode on iref
rsel0 vsel0 0 1k
rsel1 vsel1 0 1k
xbias vsel0 vsel1 iref vset ibias vdd 0 bowfin_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvset vset 0 10f

* control voltage from a low-impedance source, so the ring's kickback can't drift it
vvc vcsrc 0 0.9
rvc vcsrc vc 100
cvc vc 0 1p

* band and divider controls as cmos levels through 1 kohm
vband0 band0src 0 0
vband1 band1src 0 0
vband2 band2src 0 0
vband3 band3src 0 0
rband0 band0src band0 1k
rband1 band1src band1 1k
rband2 band2src band2 1k
rband3 band3src band3 1k
vnsel nselsrc 0 {vdd}
rnsel0 nselsrc nsel0 1k
rnsel1 nselsrc nsel1 1k
vrst rstsrc 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rstsrc rst_b 1k

xclk vc ibias band0 band1 band2 band3 nsel0 nsel1 rst_b
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb vdd 0 bowfin_clockgen
cfb fb 0 10f

* kick the pseudo-differential ring out of its balanced operating point
.ic v(xclk.ph0)=0 v(xclk.ph4)=1.5

.options method=trap
.control
set num_threads=1
let target = 800e6
let half = vhigh / 2
let kvco_guess = 170e6

* band search at half supply
* frequency falls as the code rises, so each bit is kept while the ring stays at or above 800 MHz;
* a search run times two cycles of any band down to 500 MHz, and a slower band reads 0, below
* the target, its measures listed in the bench's may_fail
alter vvc dc = $&half
* each band's frequency as searched, kept in the constants plot, which destroy all spares
let searched = vector(16) * 0
set code = 0
foreach weight 8 4 2 1
  let trial = $code + $weight
  let level0 = (trial % 2) * vhigh
  let level1 = (floor(trial / 2) % 2) * vhigh
  let level2 = (floor(trial / 4) % 2) * vhigh
  let level3 = (floor(trial / 8) % 2) * vhigh
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vband3 dc = $&level3
  tran 5p 13n 0 20p
  let sfirst = -1
  let slast = -1
  meas tran sfirst when v(clk0)=$&half rise=1 td=6n
  meas tran slast when v(clk0)=$&half rise=3 td=6n
  let frequency = 0
  if sfirst > 0
    if slast > sfirst
      let frequency = 2 / (slast - sfirst)
    end
  end
  echo "search band $&trial frequency $&frequency"
  let searched[$&trial] = frequency
  if frequency >= target
    set code = "$&trial"
  end
  destroy all
end

* the code found or the one above, whichever is nearer
let above = $code + 1
if above > 15
  let above = 15
end
set code_above = "$&above"
set band = $code
set band_frequency = 0
set band_error = 1e12
* a band that the search ran is not run again, since the same run gives the same frequency
foreach trial $code $code_above
  if searched[$trial] > 0
    let found = searched[$trial]
  else
    let level0 = ($trial % 2) * vhigh
    let level1 = (floor($trial / 2) % 2) * vhigh
    let level2 = (floor($trial / 4) % 2) * vhigh
    let level3 = (floor($trial / 8) % 2) * vhigh
    alter vband0 dc = $&level0
    alter vband1 dc = $&level1
    alter vband2 dc = $&level2
    alter vband3 dc = $&level3
    tran 5p 24n 0 20p
    meas tran first when v(clk0)=$&half rise=1 td=6n
    meas tran last when v(clk0)=$&half rise=3 td=6n
    let found = 2 / (last - first)
  end
  let error = abs(found - target)
  echo "neighbour band $trial frequency $&found"
  if error < $band_error
    set band = $trial
    set band_frequency = "$&found"
    set band_error = "$&error"
  end
  destroy all
end
let level0 = ($band % 2) * vhigh
let level1 = (floor($band / 2) % 2) * vhigh
let level2 = (floor($band / 4) % 2) * vhigh
let level3 = (floor($band / 8) % 2) * vhigh
alter vband0 dc = $&level0
alter vband1 dc = $&level1
alter vband2 dc = $&level2
alter vband3 dc = $&level3

* secant on vc until the ring is within 0.05% of 800 MHz; every secant run is the settled
* record at 250 steps a cycle, so the run that ends the secant is kept as the record and the
* ring is not run again at the same vc
let first_guess = half + (target - $band_frequency) / kvco_guess
let first_guess = max(0.1, min(vhigh - 0.1, first_guess))
set vc_old = "$&half"
set frequency_old = $band_frequency
set vc_new = "$&first_guess"
set step = 0
set recorded = 0
while $step < 10
  alter vvc dc = $vc_new
  tran 1p 24n 9n 5p
  meas tran first when v(clk0)=$&half rise=1 td=9n
  meas tran last when v(clk0)=$&half rise=5 td=9n
  let frequency = 4 / (last - first)
  echo "secant vc $vc_new frequency $&frequency"
  if abs(frequency - target) < 5e-4 * target
    set recorded = 1
    break
  end
  let slope = kvco_guess
  if abs($vc_new - $vc_old) > 1e-4
    let slope = (frequency - $frequency_old) / ($vc_new - $vc_old)
  end
  if slope < 0.2 * kvco_guess
    let slope = kvco_guess
  end
  let next = $vc_new + (target - frequency) / slope
  let next = max(0.1, min(vhigh - 0.1, next))
  if abs(next - $vc_new) < 1e-4
    echo "secant stopped at the end of the vc range"
    set recorded = 1
    break
  end
  set vc_old = $vc_new
  set frequency_old = "$&frequency"
  set vc_new = "$&next"
  destroy all
  let step = $step + 1
  set step = "$&step"
end

* settled record at 250 steps a cycle: the secant's last run, or a run at its last vc when
* the secant ran out of steps
if $recorded = 0
  alter vvc dc = $vc_new
  tran 1p 24n 9n 5p
end
meas tran first when v(clk0)=$&half rise=1
meas tran last when v(clk0)=$&half rise=8
let frequency_mhz = 7 / (last - first) / 1e6
echo "band = $band"
echo "vc = $vc_new"
echo "frequency_mhz = $&frequency_mhz"
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7)
rusage all
.endc
.end
