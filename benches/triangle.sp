triangle: 24-level triangle at 20 mV/us about the centre of a window
* triangle.sp
* ============================================================================
* triangle.sp -- 24-level triangle at 20 mV/us
* ============================================================================
* The centre comes from a DEC and an INC measured at 1 mV/us and the step
* measured at 20 mV/us, all in the same run as the triangle. The triangle's
* rise is the rise that the step is measured on.
.include converter.inc
.include powered.inc
.include sensor.inc

.control
set origin     = "0"
set rate       = 1e3
set step_first = 2
set step_last  = 8
set limit      = 70e-6
.endc

.include centre.inc

.control
* ----------------------------------------------------------------------------
* Peak 24 steps and a quarter above the centre, then back to it
* ----------------------------------------------------------------------------
* The rise goes on at 20 mV/us from the paused point, and its first INC is
* the upper edge of the centre's window. The count up is then 24 for a
* window of 0.5 to 2.5 steps, and the count down, which ends at the centre,
* is 24 for a window below 2 steps.
let height = 24.25 * step20
let xpeak = centre + height
let tpeak = tnow + (xpeak - xnow) / 20e3
let tend = tpeak + height / 20e3
let tstop = tend + 0.5e-6
let wave = vector(8)
let wave[0] = 0
let wave[1] = xnow
let wave[2] = tnow
let wave[3] = xnow
let wave[4] = tpeak
let wave[5] = xpeak
let wave[6] = tend
let wave[7] = centre
alter @vsx[pwl] = wave
stop when time > $&tstop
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
wrdata triangle.dat xdiff xnode ev_up ev_dn disturbance xp_over xn_over rst s1
echo "start $&tcount" > triangle.meta
echo "peak $&tpeak" >> triangle.meta
echo "end $&tend" >> triangle.meta
echo "window $&window" >> triangle.meta
echo "step20 $&step20" >> triangle.meta
echo "approach $tapproach" >> triangle.meta
echo "supply $&supply" >> triangle.meta
echo "release $&trel" >> triangle.meta
.endc
.end
