fullscale: sweep from -740 mV to +740 mV and back at 20 mV/us
* fullscale.sp
* ============================================================================
* fullscale.sp -- full-scale sweep up and down
* ============================================================================
.include converter.inc
.include supply.inc
.include sensor.inc

.control
set origin = "-0.74"
.endc

.include centre.inc

.control
* ----------------------------------------------------------------------------
* Sweep over 1480 mV each way
* ----------------------------------------------------------------------------
let start = $tapproach + 0.5e-6
let peak_time = start + 74e-6
let end_time = peak_time + 74e-6
let stop_time = end_time + 0.5e-6
let hold_end = stop_time + 1e-6
let peak = $centre + 1.48
set start = "$&start"
set peak_time = "$&peak_time"
set end_time = "$&end_time"
set stop_time = "$&stop_time"
alterparam tb=$start
alterparam xb=$centre
alterparam tc=$peak_time
alterparam xc=$&peak
alterparam td=$end_time
alterparam xd=$centre
alterparam te=$&hold_end
reset
tran 1n $stop_time 0 0.2n
let xdiff = v(vinp) - v(vinn)
let xnode = v(xdut.xp) - v(xdut.xn)
wrdata fullscale.dat xdiff xnode ev_up ev_dn
echo "start $start" > fullscale.meta
echo "peak $peak_time" >> fullscale.meta
echo "end $end_time" >> fullscale.meta
echo "window $window" >> fullscale.meta
.endc
.end
