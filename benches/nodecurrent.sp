nodecurrent: leakage current into each node X with the converter idle
* nodecurrent.sp
* ============================================================================
* nodecurrent.sp -- current into nodes XP and XN, converter idle
* ============================================================================
.include converter.inc
.include powered.inc

.csparam vdd_level = {vdd}
.csparam hold6     = {vref-6m}
vsp     sensp 0 {vcm}
vsn     sensn 0 {vcm}

* ----------------------------------------------------------------------------
* Nodes held 3 mV below VREF
* ----------------------------------------------------------------------------
* The sources stand where the idle nodes would float, so neither comparator
* fires and every switch is in its idle state. Each source sinks what the
* devices on its node push in.
vholdp  xdut.xp 0 {vref-3m}
vholdn  xdut.xn 0 {vref-3m}

* The event latch has a second state, as the beta multiplier has, so the
* operating point starts from the idle latch. The run checks both
* afterwards, the bias through the core's supply current.
.nodeset v(xdut.xdecoder.busy)=0 v(xdut.xdecoder.busy_b)={vdd}

* The kit's PSP103 has no Newton limiting, and at slow the operating point
* ran away unless both comparator tails start near their running level.
.nodeset v(xdut.xcmpp.tail)={vdd-0.28} v(xdut.xcmpn.tail)={vdd-0.28}

.save i(vdd_src) i(vholdp) i(vholdn) v(xdut.s1) v(xdut.rst) v(ev_up) v(ev_dn) v(xdut.xp) v(xdut.xn)

.control
* ----------------------------------------------------------------------------
* Operating point with RESET_N high
* ----------------------------------------------------------------------------
* A transient reads tens of picoamperes of displacement current while the
* bias creeps for microseconds after start-up, so the current is taken from
* the operating point.
alter @vrst_src[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
op
let supply_na = -i(vdd_src) * 1e9
if supply_na < 1000
  echo "nodecurrent: the bias is not running"
  quit 1
end
if (v(xdut.s1) < 0.9 * vdd_level) | (v(xdut.rst) > 0.1 * vdd_level)
  echo "nodecurrent: the decoder is not idle"
  quit 1
end
if (v(ev_up) > 0.1 * vdd_level) | (v(ev_dn) > 0.1 * vdd_level)
  echo "nodecurrent: a strobe is high"
  quit 1
end
let xp_pa = i(vholdp) * 1e12
let xn_pa = i(vholdn) * 1e12
print xp_pa xn_pa

* ----------------------------------------------------------------------------
* Nodes held 6 mV below VREF
* ----------------------------------------------------------------------------
* The second level gives the node conductance from the difference.
alter vholdp dc = $&hold6
alter vholdn dc = $&hold6
op
let supply6_na = -i(vdd_src) * 1e9
if supply6_na < 1000
  echo "nodecurrent: the bias is not running at 6 mV"
  quit 1
end
if (v(xdut.s1) < 0.9 * vdd_level) | (v(xdut.rst) > 0.1 * vdd_level)
  echo "nodecurrent: the decoder is not idle at 6 mV"
  quit 1
end
if (v(ev_up) > 0.1 * vdd_level) | (v(ev_dn) > 0.1 * vdd_level)
  echo "nodecurrent: a strobe is high at 6 mV"
  quit 1
end
if (abs(v(xdut.xp) - hold6) > 1u) | (abs(v(xdut.xn) - hold6) > 1u)
  echo "nodecurrent: the nodes are not at the 6 mV level"
  quit 1
end
let xp6_pa = i(vholdp) * 1e12
let xn6_pa = i(vholdn) * 1e12
print xp6_pa xn6_pa
.endc
.end
