ripple: 25 MHz supply ripple with the input held at a window centre
* ripple.sp
* ============================================================================
* ripple.sp -- supply ripple on a held input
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
* Hold at the centre, then 20 us of ripple
* ----------------------------------------------------------------------------
* 500 periods of 40 ns, 30 mV peak to peak with 1 ns edges
let start = $tapproach + 0.5e-6
let ripple_start = start + 0.5e-6
let ripple_end = ripple_start + 20e-6
let stop_time = ripple_end + 50e-9
let hold_end = stop_time + 1e-6
set start = "$&start"
set ripple_start = "$&ripple_start"
set ripple_end = "$&ripple_end"
set stop_time = "$&stop_time"
alterparam tb=$start
alterparam xb=$centre
alterparam tc=$ripple_start
alterparam xc=$centre
alterparam td=$ripple_end
alterparam xd=$centre
alterparam te=$&hold_end
alterparam ripple=30m
alterparam tripple=$ripple_start
reset
tran 1n $stop_time 0 0.2n
let xdiff = v(vinp) - v(vinn)
let xnode = v(xdut.xp) - v(xdut.xn)
wrdata ripple.dat xdiff xnode ev_up ev_dn
echo "start $ripple_start" > ripple.meta
echo "end $ripple_end" >> ripple.meta
.endc
.end
