* centre.inc
* ============================================================================
* centre.inc -- window centre and step from one paused run
* ============================================================================
* Set origin (the input at reset), rate (the approach slope in V/s),
* step_first and step_last (the INC events of the 20 mV/us rise that the
* step is taken between) and limit (the end of the transient) before this
* block. It leaves the run paused, still rising at 20 mV/us, after INC
* step_last, with the paused point in tnow and xnow.
.control
let tapproach = trel + 2e-6
set tapproach = "$&tapproach"

* ----------------------------------------------------------------------------
* Start-up, then down to the DEC edge
* ----------------------------------------------------------------------------
* The last start-up event is a DEC, so the input lies less than a step above
* the lower window edge, which is found first.
let xdown = $origin - 30m
let tdown = $tapproach + 30m / $rate
alter @vsx[pwl] = [ 0 $origin $tapproach $origin $&tdown $&xdown ]
stop when v(ev_dn) > 0.5 when time > $tapproach
stop when time > $&tdown
tran 1n $limit 0 0.2n
delete all

let tdec = 0
meas tran tdec when v(ev_dn)=0.5 rise=1 from=$tapproach
if tdec = 0
  echo "centre: error: no DEC edge within 30 mV of the reset point"
  quit 1
end

* Start-up DEC events must end 0.5 us before the ramp starts, and there must
* be one. Otherwise the run is void.
let startup_end = 1
meas tran startup_end when v(ev_dn)=0.5 fall=last
if startup_end > $tapproach - 0.5e-6
  echo "centre: error: start-up DEC events run until $&startup_end s"
  quit 1
end

* ----------------------------------------------------------------------------
* Up to the INC edge of the window below
* ----------------------------------------------------------------------------
* The simulator never evaluates a source before the paused point again, so
* each rewritten PWL holds the paused level up to that point and only the
* ramp ahead of it matters.
let index = length(time) - 1
let tnow = time[index]
let xnow = v(sensp)[index] - v(sensn)[index]
let wave = vector(6)
let wave[0] = 0
let wave[1] = xnow
let wave[2] = tnow
let wave[3] = xnow
let wave[4] = tnow + 30m / $rate
let wave[5] = xnow + 30m
alter @vsx[pwl] = wave
let tbound = tnow + 30m / $rate
stop when v(ev_up) > 0.5
stop when time > $&tbound
resume
delete all

let tinc = 0
meas tran tinc when v(ev_up)=0.5 rise=1 from=$tapproach
if tinc = 0
  echo "centre: error: no INC edge within 30 mV of the DEC edge"
  quit 1
end
let xdiff = v(vinp) - v(vinn)
meas tran xdec find xdiff when v(ev_dn)=0.5 rise=1 from=$tapproach
meas tran xinc_lower find xdiff when v(ev_up)=0.5 rise=1 from=$tapproach

* ----------------------------------------------------------------------------
* Up at 20 mV/us past INC step_last
* ----------------------------------------------------------------------------
* Events are counted from 10 ns into the rise, so the strobe edge of the
* INC that paused the run, which lies within one time step before the pause,
* is never counted once the time is rounded to six digits.
let index = length(time) - 1
let trise = time[index]
let xrise = v(sensp)[index] - v(sensn)[index]
let tcount = trise + 10e-9
let tpause = trise + ($step_last * 12m + 4m) / 20e3
let wave = vector(6)
let wave[0] = 0
let wave[1] = xrise
let wave[2] = trise
let wave[3] = xrise
let wave[4] = trise + 50e-6
let wave[5] = xrise + 1
alter @vsx[pwl] = wave
stop when time > $&tpause
resume
delete all

let tup_first = 0
let tup_last = 0
meas tran tup_first when v(ev_up)=0.5 rise=$step_first from=$&tcount
meas tran tup_last when v(ev_up)=0.5 rise=$step_last from=$&tcount
if tup_last = 0
  echo "centre: error: fewer than $step_last INC events on the 20 mV/us rise"
  quit 1
end
let xdiff = v(vinp) - v(vinn)
meas tran xinc_top find xdiff when v(ev_up)=0.5 rise=last from=$&tcount

* ----------------------------------------------------------------------------
* Centre and width of the window
* ----------------------------------------------------------------------------
* The DEC at the lower edge moves the input one code down, and the INC that
* follows lies one step below the upper edge, so both edges of the start-up
* window follow from xdec, xinc_lower and the step. The rise has since moved
* the input codes_up codes further up, to the window centred on here.
let step20 = 20e3 * (tup_last - tup_first) / ($step_last - $step_first)
let centre = (xdec + xinc_lower + step20) / 2
let window = xinc_lower - xdec + step20
let codes_up = floor((xinc_top - xinc_lower) / step20 + 0.5)
let here = centre + codes_up * step20
let index = length(time) - 1
let tnow = time[index]
let xnow = v(sensp)[index] - v(sensn)[index]
print step20 centre window codes_up
.endc
