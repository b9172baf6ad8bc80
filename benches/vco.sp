bowfin_clockgen tuning range, every band at vc 0.3 and 1.5 V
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

* forced control voltage
vvc vcsrc 0 0.3
rvc vcsrc vc 1k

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
vrst rstsrc 0 {vdd}
rrst rstsrc rst_b 1k

xclk vc ibias band0 band1 band2 band3 nsel0 nsel1 rst_b
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb vdd 0 bowfin_clockgen
cfb fb 0 10f

* kick the ring out of its balanced point with a short current pulse across a
* differential pair of phases. Holding the pair apart by .ic instead left the
* operating point to solve a driven, latching ring, which failed at ff.
ikick xclk.ph0 xclk.ph4 pulse(0 200u 0 20p 20p 100p 1)

.options method=trap
.control
set num_threads=1
let half = vhigh / 2

* Each run is a 1 ns start, 2 guessed periods of settling and 4 measured, at
* 55 steps of the period found just before. The guess is that period plus 25%.
* A run that shows fewer than 4 edges is repeated twice as long, and one that
* finds fewer than 50 steps in its period is repeated with the period it found.
let low_period = 0.5e-9
foreach bb 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let band = $bb
  let level0 = (band % 2) * vhigh
  let level1 = (floor(band / 2) % 2) * vhigh
  let level2 = (floor(band / 4) % 2) * vhigh
  let level3 = (floor(band / 8) % 2) * vhigh
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vband3 dc = $&level3
  let period = 1.15 * low_period
  foreach mv 0300 1500
    let vcv = $mv / 1000
    alter vvc dc = $&vcv
    let guess = 1.25 * period
    let frequency = 0
    let tries = 0
    while tries < 4
      let settle = 1e-9 + 2 * guess
      let stop = settle + 4 * guess
      let step = period / 55
      tran $&step $&stop 0 $&step

      * full-swing rising edges after the settling time, counted on the samples
      let node = v(xclk.ph0)
      let count = length(node)
      let high = node gt half
      let late = time gt settle
      let rises = (high[1,count - 1] - high[0,count - 2]) gt 0.5
      let edges = mean(rises * late[1,count - 1]) * (count - 1)
      let swing = vecmax(node * late) - vecmin(node * late + vhigh * (1 - late))
      if swing < 0.6 * vhigh
        let edges = 0
      end
      let measured = 0
      if edges >= 4
        let last_edge = floor(edges + 0.5) - 1
        meas tran first when v(xclk.ph0)=$&half rise=1 td=$&settle
        meas tran last when v(xclk.ph0)=$&half rise=$&last_edge td=$&settle
        let measured = (last - first) / (last_edge - 1)
      end

      * results leave the transient plot as text, since destroy removes its vectors
      set measured_text = "$&measured"
      destroy all
      let measured = $measured_text
      if measured > 0
        let period = measured
        let guess = 1.25 * period
        if measured >= 50 * step
          let frequency = 1e-6 / period
          break
        end
      else
        let guess = 2 * guess
        let period = 2 * period
      end
      let tries = tries + 1
    end
    if vcv < 0.35
      let low_period = period
    end
    echo f_b{$bb}_v{$mv} = $&frequency
  end
end
rusage all
.endc
.end
