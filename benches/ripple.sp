ripple: 25 MHz supply ripple with the input held at a window centre
* ripple.sp
* ============================================================================
* ripple.sp -- supply ripple on a held input
* ============================================================================
* The centre comes from a DEC and an INC measured at 5 mV/us and the step
* measured at 20 mV/us, all in the same run as the ripple.
.include converter.inc
.include powered.inc
.include sensor.inc

.control
set origin     = "0"
set rate       = 5e3
set step_first = 1
set step_last  = 3
set limit      = 60e-6
.endc

.include centre.inc

.control
* ----------------------------------------------------------------------------
* Back to the centre at 20 mV/us, hold, then 20 us of ripple
* ----------------------------------------------------------------------------
* The ripple can only start once the centre is known, so both pulse trains
* are rewritten while the run is paused: 500 periods of 40 ns, 30 mV peak to
* peak with 1 ns edges.
let tcentre = tnow + abs(here - xnow) / 20e3 + 1e-9
let ripple_start = tcentre + 0.5e-6
let ripple_end = ripple_start + 20e-6
let stop_time = ripple_end + 50e-9
let wave = vector(6)
let wave[0] = 0
let wave[1] = xnow
let wave[2] = tnow
let wave[3] = xnow
let wave[4] = tcentre
let wave[5] = here
alter @vsx[pwl] = wave

let train = vector(8)
let train[0] = 0
let train[1] = 15m
let train[2] = ripple_start
let train[3] = 1n
let train[4] = 1n
let train[5] = 19n
let train[6] = 40n
let train[7] = 500
alter @vrip_hi[pulse] = train
let train[1] = -15m
let train[2] = ripple_start + 20n
alter @vrip_lo[pulse] = train

stop when time > $&stop_time
resume
delete all

* ----------------------------------------------------------------------------
* Waveform and meta files
* ----------------------------------------------------------------------------
let xdiff = v(vinp) - v(vinn)
let xnode = v(xdut.xp) - v(xdut.xn)
wrdata ripple.dat xdiff xnode ev_up ev_dn
echo "start $&ripple_start" > ripple.meta
echo "end $&ripple_end" >> ripple.meta
.endc
.end
