fullscale: sweep from -740 mV to +740 mV and back at 20 mV/us
* fullscale.sp
* ============================================================================
* fullscale.sp -- full-scale sweep up and down
* ============================================================================
* The centre comes from a DEC and an INC measured at 5 mV/us and the step
* measured at 20 mV/us, all in the same run as the sweep.
.include converter.inc
.include powered.inc
.include sensor.inc

.control
set origin     = "-0.74"
set rate       = 5e3
set step_first = 1
set step_last  = 3
set limit      = 220e-6
.endc

.include centre.inc

.control
* ----------------------------------------------------------------------------
* Back to the centre, then 1480 mV each way
* ----------------------------------------------------------------------------
let tcentre = tnow + abs(here - xnow) / 20e3 + 1e-9
let start = tcentre + 0.5e-6
let peak_time = start + 74e-6
let end_time = peak_time + 74e-6
let stop_time = end_time + 0.5e-6
let wave = vector(12)
let wave[0] = 0
let wave[1] = xnow
let wave[2] = tnow
let wave[3] = xnow
let wave[4] = tcentre
let wave[5] = here
let wave[6] = start
let wave[7] = here
let wave[8] = peak_time
let wave[9] = here + 1.48
let wave[10] = end_time
let wave[11] = here
alter @vsx[pwl] = wave
stop when time > $&stop_time
resume
delete all

* ----------------------------------------------------------------------------
* Waveform and meta files
* ----------------------------------------------------------------------------
let xdiff = v(vinp) - v(vinn)
let xnode = v(xdut.xp) - v(xdut.xn)
let disturbance = xdiff - (v(sensp) - v(sensn))
let xp_over = v(xdut.xp) - v(vref)
let xn_over = v(xdut.xn) - v(vref)
let rst = v(xdut.rst)
let s1 = v(xdut.s1)
wrdata fullscale.dat xdiff xnode ev_up ev_dn disturbance xp_over xn_over rst s1
echo "start $&start" > fullscale.meta
echo "peak $&peak_time" >> fullscale.meta
echo "end $&end_time" >> fullscale.meta
echo "window $&window" >> fullscale.meta
echo "step20 $&step20" >> fullscale.meta
echo "approach $tapproach" >> fullscale.meta
echo "supply $&supply" >> fullscale.meta
.endc
.end
