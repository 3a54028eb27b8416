* tail_dac, current into ct at every code with ct held at the low point of the swing and at its settled level

vdd vdd 0 {vdd}
iref vdd iref 153.7u
vct ct 0 1.1
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
xdut ct iref code0 code1 code2 code3 code4 vdd 0 tail_dac

.control
set numdgt=10
op
let logic = v(vdd)
set logic = "$&logic"

* Counters are made in the const plot, which every later op plot still sees; made in an op plot,
* they would be lost at the next op.
setplot const

* code sweep, with the prefix naming ct in mV
foreach millivolts 900 1100
  let level = $millivolts / 1000
  alter vct dc = $&level
  let code = 0
  while code < 32
    foreach bit 0 1 2 3 4
      let volts = (floor(code / 2 ^ $bit) % 2) * $logic
      alter vcode$bit dc = $&volts
    end
    op
    let current = -i(vct)
    let ct{$millivolts}_code_$&code = current
    print ct{$millivolts}_code_$&code
    if code = 0
      set first = "$&current"
    end
    if code = 31
      set last = "$&current"
    end
    let code = code + 1
  end
end

* code 31 against ct: the lowest ct that keeps the current within 0.5 LSB of its value at 1.1 V
dc vct 0 1.1 0.005
let sink = -i(vct)
let settled = sink[length(sink) - 1]
let target = settled - 0.5 * ($last - $first) / 31
meas dc compliance_v when sink=target cross=last
let vdd_ma = -i(vdd)[length(sink) - 1] * 1e3
let supply_ma = vdd_ma + settled * 1e3
print vdd_ma supply_ma
.endc
