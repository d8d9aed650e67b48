read static noise margin, butterfly at read bias
.include spice/bitcell.sp

Vdd vdd 0 {vdd}
XCELL vdd vdd vdd vdd 0 bitcell

* each half-cell sweep holds Q - QB at u, so both curves share one rotated axis
Vu u 0 0
Eq forceq u xcell.qb 0 1
Rq forceq xcell.q 1m
Eqb forceqb 0 xcell.q u 1
Rqb forceqb xcell.qb 1g

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xcell.q) v(xcell.qb)

* Q forced, QB from its inverter
dc Vu -1.6 1.6 1m
let xa = v(xcell.q)

* QB forced, Q from its inverter
alter Rq = 1e9
alter Rqb = 1e-3
dc Vu -1.6 1.6 1m
let side = dc1.xa - v(xcell.q)

* lobes lie between sign changes 1-2 and 2-3 of the square side
let n = length(side)
let i = 0
let changes = 0
let sign_last = (side[0] gt 0) - (side[0] lt 0)
let lobe1 = 0
let lobe2 = 0
while i lt n
  let sign_now = (side[i] gt 0) - (side[i] lt 0)
  if (sign_now ne 0) and (sign_now ne sign_last)
    let changes = changes + 1
    let sign_last = sign_now
  end
  let size = abs(side[i])
  if (changes eq 1) and (size gt lobe1)
    let lobe1 = size
  end
  if (changes eq 2) and (size gt lobe2)
    let lobe2 = size
  end
  let i = i + 1
end

let read_snm_mv = 0
if changes eq 3
  let read_snm_mv = 1000*lobe1
  if lobe2 lt lobe1
    let read_snm_mv = 1000*lobe2
  end
end
echo "lobe sides $&lobe1 $&lobe2 V, $&changes sign changes"
print read_snm_mv
.endc
.end
