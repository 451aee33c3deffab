idle: static power with the input held at a window centre
* idle.sp
* ============================================================================
* idle.sp -- static power with no events
* ============================================================================
.include converter.inc
.include supply.inc
.include sensor.inc

.save v(vdds) v(refs) v(vhs) v(vls)
.save i(vdd_src) i(vref_src) i(vh_src) i(vl_src)

.control
set origin = "0"
.endc

.include centre.inc

.control
* ----------------------------------------------------------------------------
* Hold at the centre, power over 3 us
* ----------------------------------------------------------------------------
let start = $tapproach + 0.5e-6
let quiet_from = start + 1e-6
let quiet_to = quiet_from + 3e-6
let hold_end = quiet_to + 1e-6
set start = "$&start"
set quiet_from = "$&quiet_from"
set quiet_to = "$&quiet_to"
alterparam tb=$start
alterparam xb=$centre
alterparam tc=$quiet_from
alterparam xc=$centre
alterparam td=$quiet_to
alterparam xd=$centre
alterparam te=$&hold_end
reset
tran 1n $quiet_to 0 0.2n

* power from the supply and the three references
let supply = -(v(vdds)*i(vdd_src) + v(refs)*i(vref_src) + v(vhs)*i(vh_src) + v(vls)*i(vl_src))
meas tran power_w avg supply from=$quiet_from to=$quiet_to
meas tran strobe_up max v(ev_up) from=$quiet_from to=$quiet_to
meas tran strobe_dn max v(ev_dn) from=$quiet_from to=$quiet_to
let power_uw = power_w * 1e6
print power_uw
.endc
.end
