catchup: input steps of 1.5, 2.5 and 3.5 LSB from the centre of a window
* catchup.sp
* ============================================================================
* catchup.sp -- events after large input steps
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
* One step a run, 1 ns edge, events counted over 4 us
* ----------------------------------------------------------------------------
* The LSB is taken as 10.7 mV, the held-input design value.
let start = $tapproach + 0.5e-6
let step_time = start + 0.5e-6
let edge_end = step_time + 1e-9
let count_end = step_time + 4e-6
let stop_time = count_end + 50e-9
let hold_end = stop_time + 1e-6
set start = "$&start"
set step_time = "$&step_time"
set count_end = "$&count_end"
set stop_time = "$&stop_time"
set edge_end = "$&edge_end"
set hold_end = "$&hold_end"
foreach size 15 25 35
  let level = $centre + $size * 1.07e-3
  alterparam tb=$start
  alterparam xb=$centre
  alterparam tc=$step_time
  alterparam xc=$centre
  alterparam td=$edge_end
  alterparam xd=$&level
  alterparam te=$hold_end
  reset
  tran 1n $stop_time 0 0.2n
  let xdiff = v(vinp) - v(vinn)
  let xnode = v(xdut.xp) - v(xdut.xn)
  wrdata catchup{$size}.dat xdiff xnode ev_up ev_dn
  echo "start $step_time" > catchup{$size}.meta
  echo "end $count_end" >> catchup{$size}.meta
end
.endc
.end
