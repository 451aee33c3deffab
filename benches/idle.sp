idle: static power with the input held at a window centre
* idle.sp
* ============================================================================
* idle.sp -- static power with no events
* ============================================================================
.include converter.inc
.include sensor.inc

vdd_src vdds 0 PWL(0 0 1u {vdd})
rdd     vdds vdd 1

.control
set origin = "0"
.endc

.include centre.inc

.control
alterparam tb=8u
alterparam xb=$centre
alterparam tc=9u
alterparam xc=$centre
alterparam td=10u
alterparam xd=$centre
alterparam te=21u
reset
tran 1n 20u 0 0.2n

* power from the supply and the three references
let supply = -(v(vdds)*i(vdd_src) + v(refs)*i(vref_src) + v(vhs)*i(vh_src) + v(vls)*i(vl_src))
meas tran power_w avg supply from=12u to=20u
meas tran strobe_up max v(ev_up) from=12u to=20u
meas tran strobe_dn max v(ev_dn) from=12u to=20u
let power_uw = power_w * 1e6
print power_uw
.endc
.end
