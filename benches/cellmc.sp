biorix cellmc: read margin, write margin and read current of one bitcell
.csparam vddc={vdd}

vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xcell bl blb wl vdd 0 bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

* storage nodes forced one at a time for the butterfly, both open otherwise
rforce_q xcell.q force_q 1e15
vforce_q force_q 0 0
rforce_qb xcell.qb force_qb 1e15
vforce_qb force_qb 0 0

.control
shell rm -f butterfly.txt
let step = 2m
let points = floor(vddc / step + 0.5) + 1
let stop = (points - 1) * step

* read current of a stored 1, drawn from blb
op
let read = -i(vblb) * 1e6
let held = v(xcell.q) - v(xcell.qb)
if held > 0.8 * vddc
  echo "read_ua = $&read"
else
  echo "cellmc: cell does not hold its value in the read condition"
end

* write margin: bl voltage at which the stored 1 flips with wl and blb at the supply
dc vbl $&stop 0 -$&step
let flipped = (v(xcell.q) lt v(xcell.qb))
let index = 0
let found = 0
while index < length(flipped)
  if flipped[index] > 0.5
    let found = 1
    break
  end
  let index = index + 1
end
if found > 0
  let margin = v(bl)[index] * 1000
  if index > 0
    echo "write_margin_mv = $&margin"
  else
    echo "cellmc: cell flipped with the bitline still at the supply"
  end
else
  echo "cellmc: cell never flipped, no write margin"
end

* read butterfly, written only when both sweeps are complete
alter rforce_q 1m
dc vforce_q 0 $&stop $&step
let right = v(xcell.qb)
set first_sweep = $curplot
alter rforce_q 1e15
alter rforce_qb 1m
dc vforce_qb 0 $&stop $&step
let right = {$first_sweep}.right
if length(right) = points
  if length(v(xcell.q)) = points
    wrdata butterfly.txt right v(xcell.q)
  end
end
.endc
.end
