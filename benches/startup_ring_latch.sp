bowfin_ring start-up from the common-mode latched pattern, bands 0 and 15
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

* bottom of the control range, the least starving current
vvc vcsrc 0 0.3
rvc vcsrc vc 1k

* every band bit from one cmos level, so the code is 0 or 15
vband bandsrc 0 0
rband0 bandsrc band0 1k
rband1 bandsrc band1 1k
rband2 bandsrc band2 1k
rband3 bandsrc band3 1k
vnsel nselsrc 0 {vdd}
rnsel0 nselsrc nsel0 1k
rnsel1 nselsrc nsel1 1k
rrst vdd rst_b 1k

xclk vc ibias band0 band1 band2 band3 nsel0 nsel1 rst_b
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb vdd 0 bowfin_clockgen
cfb fb 0 10f

* alternate stages high and low, each stage's two outputs equal
.ic v(xclk.ph0)={vdd} v(xclk.ph4)={vdd} v(xclk.ph2)={vdd} v(xclk.ph6)={vdd}
+ v(xclk.ph1)=0 v(xclk.ph5)=0 v(xclk.ph3)=0 v(xclk.ph7)=0

.options method=trap
.control
set num_threads=1
let start = 0
let window = 105e-9
let limit = 100e-9
foreach bb 00 15
  let level = vhigh * ($bb / 15)
  alter vband dc = $&level
  * at least 50 steps a period at vc = 0.3 V and tt
  let step = 20e-12 + 30e-12 * ($bb / 15)
  tran $&step $&window 0 $&step
  echo ring start-up, band $bb

  * Full-swing cycles of ph0 in the 100 ns after the start, by a 20%/80% schmitt
  * count on the samples: a rise through 80% of vdd counts once ph0 has been
  * below 20%. The third one's time stays at the window's end if it never comes.
  let node = v(xclk.ph0)
  let samples = length(node)
  let state = 0
  let cycles = 0
  let third = window - start
  let index = floor(mean(time lt start) * samples)
  while index < samples
    if time[index] >= start
      if node[index] < 0.2 * vhigh
        let state = -1
      end
      if node[index] > 0.8 * vhigh
        if state < 0
          if time[index] <= start + limit
            let cycles = cycles + 1
          end
          if cycles = 3
            if third > time[index] - start
              let third = time[index] - start
            end
          end
        end
        let state = 1
      end
    end
    let index = index + 1
  end
  let third_ns = third * 1e9
  set startup_ns = "$&third_ns"
  set startup_cycles = "$&cycles"
  echo start_b{$bb}_ns = $startup_ns
  echo cycles_b{$bb} = $startup_cycles
  destroy all
end
.endc
.end
