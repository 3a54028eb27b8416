* pair_nr at 2.35 mA a device, gates and drain at vdd

vdd d 0 {vdd}
vgp gp d dc 0 ac 1
vgn gn d dc 0 ac 1
xdut d gp gn outp outn d pair_nr

* tail current of each side
ia outp 0 2.35m
ib outn 0 2.35m

* ac ground of each source
* the sources keep their dc level from the sinks, and 1 F holds them still at 1 kHz, so the
* ac current in each meter is gm times the gate signal
vmeter_a outp hold_a 0
chold_a hold_a 0 1
vmeter_b outn hold_b 0
chold_b hold_b 0 1

.control
op
let vgs_a_v = v(gp) - v(outp)
let vgs_b_v = v(gn) - v(outn)
let offset_mv = 1000 * abs(vgs_a_v - vgs_b_v)
print vgs_a_v vgs_b_v offset_mv

ac lin 1 1k 1k
let gm_a_ms = 1000 * real(i(vmeter_a))
let gm_b_ms = 1000 * real(i(vmeter_b))
print gm_a_ms gm_b_ms
.endc
