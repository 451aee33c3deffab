idle: static power with the input held at its reset point
* idle.sp
* ============================================================================
* idle.sp -- static power with no events
* ============================================================================
.include converter.inc
.include powered.inc

vsp sensp 0 {vcm}
vsn sensn 0 {vcm}

.save v(vdds) v(refs) v(vhs) v(vls)
.save i(vdd_src) i(vref_src) i(vh_src) i(vl_src)

.control
* ----------------------------------------------------------------------------
* Power over 3 us once the start-up events are over
* ----------------------------------------------------------------------------
* The input stays where RESET_N found it, so the last start-up DEC leaves it
* inside a window (6 mV above its lower edge at tt in the triangle run) and
* nothing moves it. A strobe in the measuring stretch voids the run.
let quiet_from = trel + 2e-6
let quiet_to = quiet_from + 3e-6
set quiet_from = "$&quiet_from"
set quiet_to = "$&quiet_to"
tran 1n $quiet_to 0 0.2n

let supply = -(v(vdds)*i(vdd_src) + v(refs)*i(vref_src) + v(vhs)*i(vh_src) + v(vls)*i(vl_src))
meas tran power_w avg supply from=$quiet_from to=$quiet_to
meas tran strobe_up max v(ev_up) from=$quiet_from to=$quiet_to
meas tran strobe_dn max v(ev_dn) from=$quiet_from to=$quiet_to
if (strobe_up > 0.5) | (strobe_dn > 0.5)
  echo "idle: a strobe in the measuring stretch"
  quit 1
end
let power_uw = power_w * 1e6
print power_uw
.endc
.end
