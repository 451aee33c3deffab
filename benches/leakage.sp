leakage: current into each node X with the servo's sinks at their floor
* leakage.sp
* ============================================================================
* leakage.sp -- current into nodes XP and XN, servo sinks off
* ============================================================================
* The inflow that the servo must remove, and the node conductance. One node
* is held 3 and then 6 mV below VREF while the other stands 12 mV below, so
* the node sum is at least 8 mV under V_H + V_L and the servo holds its
* sinks' gates at VSS. The figures then include the sinks' floor, about
* 2 pA a node at fast and far less elsewhere.
.include converter.inc
.include powered.inc

.csparam vdd_level = {vdd}
.csparam near3     = {vref-3m}
.csparam near6     = {vref-6m}
.csparam far12     = {vref-12m}
vsp     sensp 0 {vcm}
vsn     sensn 0 {vcm}

* Each source sinks what the devices on its node push in.
vholdp  xdut.xp 0 {vref-3m}
vholdn  xdut.xn 0 {vref-12m}

* The event latch has a second state, as the bias has, so the operating
* point starts from the idle latch. The run checks both afterwards, the bias
* through the core's supply current.
.nodeset v(xdut.xdecoder.busy)=0 v(xdut.xdecoder.busy_b)={vdd}

* The kit's PSP103 has no Newton limiting, and at slow the operating point
* ran away unless both comparator tails start near their running level.
.nodeset v(xdut.xcmpp.tail)={vdd-0.28} v(xdut.xcmpn.tail)={vdd-0.28}

.save i(vdd_src) i(vholdp) i(vholdn) v(xdut.s1) v(xdut.rst) v(ev_up) v(ev_dn) v(xdut.xp) v(xdut.xn)

.control
* A transient reads tens of picoamperes of displacement current while the
* bias creeps for microseconds after start-up, so the currents are taken
* from operating points with RESET_N high.
alter @vrst_src[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]

* ----------------------------------------------------------------------------
* XP near, XN far
* ----------------------------------------------------------------------------
op
let supply_na = -i(vdd_src) * 1e9
if supply_na < 1000
  echo "leakage: the bias is not running"
  quit 1
end
if (v(xdut.s1) < 0.9 * vdd_level) | (v(xdut.rst) > 0.1 * vdd_level)
  echo "leakage: the decoder is not idle"
  quit 1
end
if (v(ev_up) > 0.1 * vdd_level) | (v(ev_dn) > 0.1 * vdd_level)
  echo "leakage: a strobe is high"
  quit 1
end
let xp_open_pa = i(vholdp) * 1e12
print xp_open_pa
alter vholdp dc = $&near6
op
let xp6_open_pa = i(vholdp) * 1e12
print xp6_open_pa

* ----------------------------------------------------------------------------
* XN near, XP far
* ----------------------------------------------------------------------------
alter vholdp dc = $&far12
alter vholdn dc = $&near3
op
let xn_open_pa = i(vholdn) * 1e12
print xn_open_pa
alter vholdn dc = $&near6
op
let xn6_open_pa = i(vholdn) * 1e12
if (abs(v(xdut.xn) - near6) > 1u) | (abs(v(xdut.xp) - far12) > 1u)
  echo "leakage: the nodes are not at their levels"
  quit 1
end
print xn6_open_pa
.endc
.end
