* centre.inc
* ============================================================================
* centre.inc -- window edges and centre from the reset point
* ============================================================================
* Set the control variable origin, the input at reset, before this block. It
* leaves the input-referred centre and width in centre and window, and the
* time at which the next run may move the input in tapproach.
.control
set tapproach = 6e-6

* ----------------------------------------------------------------------------
* INC edge, input rising at 1 mV/us
* ----------------------------------------------------------------------------
* Each approach runs only until its strobe rises, at most 30 mV from origin.
let edge = $origin + 30m
set edge = "$&edge"
alterparam x0=$origin
alterparam ta=$tapproach
alterparam tb=36u
alterparam xb=$edge
alterparam tc=37u
alterparam xc=$edge
alterparam td=38u
alterparam xd=$edge
alterparam te=39u
reset
stop when v(ev_up) > 0.5
tran 1n 36u 0 0.2n
delete all
let xdiff = v(vinp) - v(vinn)
meas tran xinc find xdiff when v(ev_up)=0.5 rise=1 from=$tapproach
set xinc = "$&xinc"

* Start-up DEC events must end 0.5 us before the ramp starts. Otherwise the
* find below reads past the record and fails, which voids the run, as does a
* reset that gives no DEC event at all.
meas tran startup_end when v(ev_dn)=0.5 fall=last
let guard = $tapproach - 0.5e-6
if startup_end > guard
  echo "centre: start-up events still run at $&startup_end s"
  let guard = 1
end
meas tran startup_quiet find v(ev_dn) at=$&guard
set startup_quiet = "$&startup_quiet"

* ----------------------------------------------------------------------------
* DEC edge, input falling at 1 mV/us
* ----------------------------------------------------------------------------
let edge = $origin - 30m
set edge = "$&edge"
alterparam xb=$edge
alterparam xc=$edge
alterparam xd=$edge
reset
stop when v(ev_dn) > 0.5 when time > $tapproach
tran 1n 36u 0 0.2n
delete all
let xdiff = v(vinp) - v(vinn)
meas tran xdec find xdiff when v(ev_dn)=0.5 rise=1 from=$tapproach
set xdec = "$&xdec"

let centre = ($xinc + $xdec)/2
let window = $xinc - $xdec
set centre = "$&centre"
set window = "$&window"
print centre window
.endc
