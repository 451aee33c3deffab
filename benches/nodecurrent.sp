nodecurrent: leakage current into each node X with the converter idle
* nodecurrent.sp
* ============================================================================
* nodecurrent.sp -- current into nodes XP and XN, converter idle
* ============================================================================
.include converter.inc
.include supply.inc

vsp sensp 0 {vcm}
vsn sensn 0 {vcm}
.csparam trel = {trel}

* ----------------------------------------------------------------------------
* Nodes held 3 mV below VREF
* ----------------------------------------------------------------------------
* The sources stand where the idle nodes would float, so neither comparator
* fires and every switch is in its idle state. Each source sinks what the
* devices on its node push in.
vholdp  xdut.xp 0 {vref-3m}
vholdn  xdut.xn 0 {vref-3m}

.save i(vholdp) i(vholdn) v(ev_up) v(ev_dn)

.control
* ----------------------------------------------------------------------------
* Current once the bias has settled
* ----------------------------------------------------------------------------
let settled = trel + 2e-6
set settled = "$&settled"
tran 1n $settled 0 0.2n
meas tran strobe_up max v(ev_up) from=$&trel to=$settled
meas tran strobe_dn max v(ev_dn) from=$&trel to=$settled
if (strobe_up > 0.5) | (strobe_dn > 0.5)
  echo "nodecurrent: a strobe after RESET_N rose"
  quit 1
end
meas tran xp_a find i(vholdp) at=$settled
meas tran xn_a find i(vholdn) at=$settled
let xp_pa = xp_a * 1e12
let xn_pa = xn_a * 1e12
print xp_pa xn_pa
.endc
.end
