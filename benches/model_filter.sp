bowfin_filter admittance at vc with force off
vsup vdd 0 {vdd}
vset vset 0 {vdd/2}
rforce force 0 1k
rforce_b force_b vdd 1k
xfilter vc vset force force_b vdd 0 bowfin_filter
.end
