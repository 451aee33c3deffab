catchup: input steps of 1.5, 2.5 and 3.5 LSB from the centre of a window
* catchup.sp
* ============================================================================
* catchup.sp -- events after large input steps
* ============================================================================
* The centre comes from a DEC and an INC measured at 5 mV/us and the step
* measured at 20 mV/us, all in the same run as the steps.
.include converter.inc
.include powered.inc
.include sensor.inc

.control
set origin     = "0"
set rate       = 5e3
set step_first = 1
set step_last  = 3
set limit      = 70e-6
.endc

.include centre.inc

.control
* ----------------------------------------------------------------------------
* Steps up with 1 ns edges, 8 us apart, each back down after its count
* ----------------------------------------------------------------------------
* Events are counted for 4 us after each step up. The step back down brings
* the input to the centre again before the next one. The LSB is taken as
* 10.7 mV, the held-input design value.
let tcentre = tnow + abs(here - xnow) / 20e3 + 1e-9
let wave = vector(30)
let wave[0] = 0
let wave[1] = xnow
let wave[2] = tnow
let wave[3] = xnow
let wave[4] = tcentre
let wave[5] = here
let point = 6
let step_time = tcentre + 0.5e-6
foreach size 15 25 35
  let level = here + $size * 1.07e-3
  let count_end = step_time + 4e-6
  let wave[point] = step_time
  let wave[point + 1] = here
  let wave[point + 2] = step_time + 1e-9
  let wave[point + 3] = level
  let wave[point + 4] = count_end
  let wave[point + 5] = level
  let wave[point + 6] = count_end + 1e-9
  let wave[point + 7] = here
  echo "start $&step_time" > catchup{$size}.meta
  echo "end $&count_end" >> catchup{$size}.meta
  let point = point + 8
  let step_time = step_time + 8e-6
end

* The last step is held, so the run ends before its step back down.
let wave[28] = wave[26] + 1
let wave[29] = wave[25]
let stop_time = count_end + 50e-9
alter @vsx[pwl] = wave
stop when time > $&stop_time
resume
delete all

let xdiff = v(vinp) - v(vinn)
let xnode = v(xdut.xp) - v(xdut.xn)
wrdata catchup.dat xdiff xnode ev_up ev_dn
.endc
.end
