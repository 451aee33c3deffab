triangle: 24-level triangle at 20 mV/us from the centre of a window
* triangle.sp
* ============================================================================
* triangle.sp -- 24-level triangle at 20 mV/us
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
* Rising ramp at 20 mV/us from the centre
* ----------------------------------------------------------------------------
* The run pauses 5 us into the ramp, after at least eight INC events, and
* the step between the second and eighth sets the peak.
let start = $tapproach + 0.5e-6
let pause = start + 5e-6
let rise_end = start + 30e-6
let rise_top = $centre + 0.6
let limit = start + 40e-6
let hold_end = start + 41e-6
set start = "$&start"
set pause = "$&pause"
set limit = "$&limit"
set hold_end = "$&hold_end"
alterparam tb=$start
alterparam xb=$centre
alterparam tc=$&rise_end
alterparam xc=$&rise_top
alterparam td=$limit
alterparam xd=$&rise_top
alterparam te=$hold_end
reset
stop when time > $pause
tran 1n $limit 0 0.2n
delete all
meas tran tup2 when v(ev_up)=0.5 rise=2 from=$start
meas tran tup8 when v(ev_up)=0.5 rise=8 from=$start
let step20 = 20e3 * (tup8 - tup2) / 6
set step20 = "$&step20"
print step20

* ----------------------------------------------------------------------------
* Peak 24 steps and a quarter up, then back to the centre
* ----------------------------------------------------------------------------
* The ramp is rewritten ahead of the paused point, so the waveform up to the
* pause is unchanged. Control vectors belong to the plot they were made in,
* so values that outlive a run are kept as variables.
let height = 24.25 * $step20
let tpeak = $start + height / 20e3
let tend = tpeak + height / 20e3
let tstop = tend + 0.5e-6
let low_p = vcm + $origin/2
let low_n = vcm - $origin/2
let centre_p = vcm + $centre/2
let centre_n = vcm - $centre/2
let peak_p = vcm + ($centre + height)/2
let peak_n = vcm - ($centre + height)/2
set tpeak = "$&tpeak"
set tend = "$&tend"
set tstop = "$&tstop"
alter @vsp[pwl] = [ 0 $&low_p $tapproach $&low_p $start $&centre_p $tpeak $&peak_p $tend $&centre_p $hold_end $&centre_p ]
alter @vsn[pwl] = [ 0 $&low_n $tapproach $&low_n $start $&centre_n $tpeak $&peak_n $tend $&centre_n $hold_end $&centre_n ]
stop when time > $tstop
resume
delete all

let xdiff = v(vinp) - v(vinn)
let xnode = v(xdut.xp) - v(xdut.xn)
wrdata triangle.dat xdiff xnode ev_up ev_dn
echo "start $start" > triangle.meta
echo "peak $tpeak" >> triangle.meta
echo "end $tend" >> triangle.meta
echo "window $window" >> triangle.meta
echo "step20 $step20" >> triangle.meta
.endc
.end
