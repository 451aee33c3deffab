hold: input held at the centre of a window for 200 us
* hold.sp
* ============================================================================
* hold.sp -- node drift and events on a held input
* ============================================================================
.include converter.inc
.include supply.inc
.include sensor.inc

.control
set origin = "0"
.endc

.include centre.inc

.control
* ----------------------------------------------------------------------------
* Hold at the centre for 200 us
* ----------------------------------------------------------------------------
let start = $tapproach + 0.5e-6
let hold_start = start + 0.5e-6
let hold_end = hold_start + 200e-6
let drift_end = hold_start + 20e-6
set start = "$&start"
set hold_start = "$&hold_start"
set hold_end = "$&hold_end"
set drift_end = "$&drift_end"
alterparam tb=$start
alterparam xb=$centre
alterparam tc=$hold_start
alterparam xc=$centre
alterparam td=$hold_end
alterparam xd=$centre
alterparam te=1
reset
tran 1n $hold_end 0 0.2n
let xdiff = v(vinp) - v(vinn)
let xnode = v(xdut.xp) - v(xdut.xn)
wrdata hold.dat xdiff xnode ev_up ev_dn
echo "start $hold_start" > hold.meta
echo "end $hold_end" >> hold.meta

* Node drift over the first 20 us of the hold, before the first event at any
* corner, and the current that it takes on the 1.1 pF of each node.
meas tran xp_start find v(xdut.xp) at=$hold_start
meas tran xp_stop  find v(xdut.xp) at=$drift_end
meas tran xn_start find v(xdut.xn) at=$hold_start
meas tran xn_stop  find v(xdut.xn) at=$drift_end
let drift_p_uv_us = (xp_stop - xp_start) / 20e-6
let drift_n_uv_us = (xn_stop - xn_start) / 20e-6
let leak_p_pa = drift_p_uv_us * 1.1
let leak_n_pa = drift_n_uv_us * 1.1
print drift_p_uv_us drift_n_uv_us leak_p_pa leak_n_pa
.endc
.end
