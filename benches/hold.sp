hold: input held at the centre of a window for 300 us
* hold.sp
* ============================================================================
* hold.sp -- node drift and events on a held input
* ============================================================================
* The centre comes from a DEC and an INC measured at 5 mV/us and the step
* measured at 20 mV/us, all in the same run as the hold.
.include converter.inc
.include powered.inc
.include sensor.inc

.control
set origin     = "0"
set rate       = 5e3
set step_first = 1
set step_last  = 3
set limit      = 340e-6
.endc

.include centre.inc

.control
* ----------------------------------------------------------------------------
* Back to the centre, then hold for 300 us
* ----------------------------------------------------------------------------
let tcentre = tnow + abs(here - xnow) / 20e3 + 1e-9
let hold_start = tcentre + 0.5e-6
let hold_end = hold_start + 300e-6
let drift_end = hold_start + 20e-6
let wave = vector(6)
let wave[0] = 0
let wave[1] = xnow
let wave[2] = tnow
let wave[3] = xnow
let wave[4] = tcentre
let wave[5] = here
alter @vsx[pwl] = wave
stop when time > $&hold_end
resume
delete all

let xdiff = v(vinp) - v(vinn)
let xnode = v(xdut.xp) - v(xdut.xn)
wrdata hold.dat xdiff xnode ev_up ev_dn
echo "start $&hold_start" > hold.meta
echo "end $&hold_end" >> hold.meta

* Node drift over the first 20 us of the hold, before the first event at any
* corner, and the current that it takes on the 1.1 pF of each node.
meas tran xp_start find v(xdut.xp) at=$&hold_start
meas tran xp_stop  find v(xdut.xp) at=$&drift_end
meas tran xn_start find v(xdut.xn) at=$&hold_start
meas tran xn_stop  find v(xdut.xn) at=$&drift_end
let drift_p_uv_us = (xp_stop - xp_start) / 20e-6
let drift_n_uv_us = (xn_stop - xn_start) / 20e-6
let leak_p_pa = drift_p_uv_us * 1.1
let leak_n_pa = drift_n_uv_us * 1.1
print drift_p_uv_us drift_n_uv_us leak_p_pa leak_n_pa
.endc
.end
