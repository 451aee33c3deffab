nodecurrent: net current into each node X with the servo working
* nodecurrent.sp
* ============================================================================
* nodecurrent.sp -- net node current and node offset, servo working
* ============================================================================
* The converter idle, its nodes tied together by vdiff and their sum left to
* the servo. vdiff then carries half the difference of the nodes' net
* currents, which is all that the servo leaves. A step of vdiff to -2 mV
* after 4 ms, slow and small so that no comparator fires, read 1 ms later, gives the
* differential conductance, and the offset at which X_P - X_N would settle
* is where vdiff's current would be zero.
.include converter.inc
.include powered.inc

.csparam vdd_level = {vdd}
vsp     sensp 0 {vcm}
vsn     sensn 0 {vcm}
vdiff   xdut.xp xdut.xn PWL(0 0 4m 0 4.2m -2m)

* ----------------------------------------------------------------------------
* Start
* ----------------------------------------------------------------------------
* The kit's PSP103 has no Newton limiting, and an operating point with the
* node sum floating ran away, so bench switches hold the nodes at V_M for
* the operating point and open 10 us into the run.
vhold   hold  0     {vm}
vopen   open  0     PWL(0 1 10u 1 10.1u 0)
shold   xdut.xn hold open 0 holder
.model holder sw vt=0.5 vh=0.1 ron=1k roff=1e18

.nodeset v(xdut.xdecoder.busy)=0 v(xdut.xdecoder.busy_b)={vdd}
.nodeset v(xdut.xcmpp.tail)={vdd-0.28} v(xdut.xcmpn.tail)={vdd-0.28}

.save i(vdd_src) i(vdiff) v(xdut.s1) v(xdut.rst) v(ev_up) v(ev_dn) v(xdut.xp) v(xdut.xn) v(vh) v(vl)

.control
alter @vrst_src[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
tran 20u 5.2m 0 20u
let last = length(time) - 1
if -i(vdd_src)[last] * 1e9 < 1000
  echo "nodecurrent: the bias is not running"
  quit 1
end
if (v(xdut.s1)[last] < 0.9 * vdd_level) | (v(xdut.rst)[last] > 0.1 * vdd_level)
  echo "nodecurrent: the decoder is not idle"
  quit 1
end
if (vecmax(v(ev_up)) > 0.1 * vdd_level) | (vecmax(v(ev_dn)) > 0.1 * vdd_level)
  echo "nodecurrent: an event fired"
  quit 1
end

* ----------------------------------------------------------------------------
* Net currents at 4 ms, and after the step
* ----------------------------------------------------------------------------
let i0 = -1
let i1 = -1
meas tran i0 find i(vdiff) at=3.99m
meas tran i1 find i(vdiff) at=5.2m
let sum_mv = (v(xdut.xp) + v(xdut.xn) - v(vh) - v(vl)) * 1e3
let sum_error_mv = -1e3
meas tran sum_error_mv find sum_mv at=3.99m
if abs(i1 - i0) < 1e-16
  echo "nodecurrent: no conductance across the step"
  quit 1
end
let diff_pa = 2 * i0 * 1e12
let xp_pa = abs(i0) * 1e12
let xn_pa = abs(i0) * 1e12
let conductance_ps = (i1 - i0) / 1e-3 * 1e12
let offset_mv = 2 * i0 / (i1 - i0)
print diff_pa xp_pa xn_pa conductance_ps offset_mv sum_error_mv
.endc
.end
