* fig. 3b equivalent circuit, driven at the source by a 1 A ac current, so v(s) is Za
* run.inc beside the deck sets gm, cgs, lg, cb and the frequencies f1 to f5, and venro.analysis.fig3b writes it

.include run.inc

is 0 s dc 0 ac 1
gdevice 0 s g s {gm}
cgs g s {cgs}
lg g 0 {lg}
cb g 0 {cb}

.csparam f1={f1}
.csparam f2={f2}
.csparam f3={f3}
.csparam f4={f4}
.csparam f5={f5}

.control
set numdgt=17
foreach point $&f1 $&f2 $&f3 $&f4 $&f5
  ac lin 1 $point $point
  let hz = real(frequency)
  let za_re = real(v(s))
  let za_im = imag(v(s))
  print hz za_re za_im
end
.endc

.end
