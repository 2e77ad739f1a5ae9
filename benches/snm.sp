biorix snm: read butterfly of one bitcell
.csparam vddc={vdd}

vdd vdd 0 {vdd}
* read condition, word line and both bitlines at the supply
vline line 0 {vdd}
xcell line line line vdd 0 bitcell

* storage nodes forced one at a time, the other side's resistor opened
rforce_q xcell.q force_q 1m
vforce_q force_q 0 0
rforce_qb xcell.qb force_qb 1e15
vforce_qb force_qb 0 0

.control
shell rm -f butterfly.txt
let step = 2m
let points = floor(vddc / step + 0.5) + 1
let stop = (points - 1) * step

dc vforce_q 0 $&stop $&step
let right = v(xcell.qb)
set first_sweep = $curplot

alter rforce_q 1e15
alter rforce_qb 1m
dc vforce_qb 0 $&stop $&step
let right = {$first_sweep}.right

* write only two complete sweeps, so the margin script never reads a stale curve
if length(right) = points
  if length(v(xcell.q)) = points
    wrdata butterfly.txt right v(xcell.q)
  end
end
.endc
.end
