* pair_cc at 2.382 mA a device, the drains at vdd as the tank's centre tap holds them

* the deep n-well that isolates the pair's p-well is held at vdd
vdd vdd 0 {vdd}
xdut da db s vdd pair_cc

* the drain of A is held at vdd, which also holds the gate of B, and the drain of B is held by vdb, so the pair
* cannot latch; a tail of twice 2.382 mA is shared by the two devices
* 1 kH holds da at dc only, and is open beside the 1 F drive at 1 kHz
lhold da vdd 1k
vdb db 0 dc {vdd} ac 0
itail s 0 4.764m

* at 1 kHz, 1 F holds the source still, and the drain of A is held or driven through 1 F by a source that is also its meter
chold s 0 1
cdrive_a da drive_a 1
vdrive_a drive_a 0 dc 0 ac 0

.control
* vdb is moved until B carries 2.382 mA, so that A does too; then V(db) - V(da) is Vgs(A) - Vgs(B) at equal currents
* the search keeps its vectors in a plot of its own, since each op opens a new one
setplot new
set search = $curplot
let target = 2.382e-3
let v0 = 0
let i0 = 0
let v1 = 0
let i1 = 0
let node_da = 0
let node_s = 0
op
let {$search}.v0 = v(db)
let {$search}.i0 = -i(vdb)
setplot $search
alter vdb dc = v0 + 1e-3
op
let {$search}.v1 = v(db)
let {$search}.i1 = -i(vdb)
setplot $search
let count = 0
while abs(i1 - target) > 1e-11 and count < 20
  let next = v1 - (i1 - target) * (v1 - v0) / (i1 - i0)
  let v0 = v1
  let i0 = i1
  alter vdb dc = next
  op
  let {$search}.v1 = v(db)
  let {$search}.i1 = -i(vdb)
  let {$search}.node_da = v(da)
  let {$search}.node_s = v(s)
  setplot $search
  let count = count + 1
end
* a search that ends more than 0.5 V from vdd has left the model's range, not found an offset
if abs(i1 - target) > 1e-11 or count = 0 or abs(v1 - node_da) > 0.5
  echo error: the drain of B did not settle at 2.382 mA within 0.5 V of vdd
else
  let vgs_a_v = v1 - node_s
  let vgs_b_v = node_da - node_s
  let offset_mv = 1000 * abs(v1 - node_da)
  print vgs_a_v vgs_b_v offset_mv

  * gate of A driven with its drain held, then the gate of B with its drain held
  alter vdb acmag = 1
  ac lin 1 1k 1k
  let gm_a_ms = -1000 * real(i(vdrive_a))
  print gm_a_ms
  alter vdb acmag = 0
  alter vdrive_a acmag = 1
  ac lin 1 1k 1k
  let gm_b_ms = -1000 * real(i(vdb))
  print gm_b_ms
end
.endc
