cmservo: node-sum servo loop, sum error and phase margin, no events
* cmservo.sp
* ============================================================================
* cmservo.sp -- node-sum servo, static error and loop stability
* ============================================================================
* The arrays, both comparators, the bias, the idle decoder and the servo,
* with the sensor held at its common mode. No event fires, so the run needs
* no step cap, and the operating point is the servo's own.
.include ../ip/csarray.sp
.include ../ip/comparator.sp
.include ../ip/bias.sp
.include ../ip/decoder.sp
.include ../ip/cmservo.sp

.param vm    = 0.3467
.param vhigh = {vm + vstep/2}
.param vlow  = {vm - vstep/2}
.csparam vdd_level = {vdd}

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* The servo has a supply of its own, so that its current can be read.
vdd_src   vdd       0      {vdd}
vsv_src   vdd_sv    0      {vdd}
vref_src  refs      0      {vref}
rref      refs      vref   100
cref      vref      0      2p
vh_src    vhs       0      {vhigh}
rvh       vhs       vh     100
cvh       vh        0      2p
vl_src    vls       0      {vlow}
rvl       vls       vl     100
cvl       vl        0      2p
vrst_src  rsts      0      {vdd}
rrst      rsts      reset_n 1k

* ----------------------------------------------------------------------------
* Sensor, 10 kOhm per side at 0.6 V
* ----------------------------------------------------------------------------
vsp       sensp     0      0.6
rsp       sensp     vinp   10k
vsn       sensn     0      0.6
rsn       sensn     vinn   10k

* ----------------------------------------------------------------------------
* Core blocks
* ----------------------------------------------------------------------------
xarray vinp vinn xp xn s1 s1b pre_up pre_upb pre_dn pre_dnb vh vl vdd 0 csarray
xcmpp  xp vref inc rst vbp vbn vdd 0 comparator
xcmpn  xn vref dec rst vbp vbn vdd 0 comparator
xbias  vbp vbn vdd 0 bias
xdec   inc dec reset_n vbn rst s1 s1b pre_up pre_upb pre_dn pre_dnb ev_up ev_dn vdd 0 decoder
cev_up ev_up 0 5f
cev_dn ev_dn 0 5f

* ----------------------------------------------------------------------------
* Servo, its loop opened at the sinks' gates
* ----------------------------------------------------------------------------
* ebuf copies GOUT onto the sinks' gates, which draw no current, so the
* loop is closed for the operating point and vinj breaks it for the .ac
* run. The loop gain is -v(gout)/v(gsink).
xservo xp xn vh vl vbp vbn reset_n gout gsink vdd_sv 0 cmservo
ebuf   gbuf  0     gout 0 1
vinj   gsink gbuf  dc 0 ac 1
cw_gout  gout  0 5f
cw_gsink gsink 0 5f

* ----------------------------------------------------------------------------
* Start
* ----------------------------------------------------------------------------
* The kit's PSP103 has no Newton limiting, and an operating point with both
* nodes floating ran away, so the operating point holds the nodes at V_M
* through bench switches, which open 10 us into the run. The event latch
* and the bias each have a second state.
.nodeset v(xdec.busy)=0 v(xdec.busy_b)={vdd}
.nodeset v(xcmpp.tail)={vdd-0.28} v(xcmpn.tail)={vdd-0.28}
.nodeset v(vbn)=0.27 v(vbp)={vdd-0.42}
vhold     hold      0      {vm}
vopen     open      0      PWL(0 1 10u 1 10.1u 0)
shold_p   xp  hold  open 0 holder
shold_n   xn  hold  open 0 holder
.model holder sw vt=0.5 vh=0.1 ron=1k roff=1e18

.control
* ----------------------------------------------------------------------------
* Operating point, then the servo's own settling
* ----------------------------------------------------------------------------
* An operating point alone leaves the sinks' series nodes, which carry only
* picoamperes, at levels a transient moves them away from in a millisecond,
* so the figures come from the end of a 20 ms run.
op
tran 20u 20m 0 20u
let last = length(time) - 1
let supply_na = -i(vdd_src)[last] * 1e9
if supply_na < 1000
  echo "cmservo: the bias is not running"
  quit 1
end
if (v(s1)[last] < 0.9 * vdd_level) | (v(rst)[last] > 0.1 * vdd_level)
  echo "cmservo: the decoder is not idle"
  quit 1
end
if (v(inc)[last] > 0.5 * vdd_level) | (v(dec)[last] > 0.5 * vdd_level)
  echo "cmservo: a comparator output is high"
  quit 1
end
let sum_mv = (v(xp) + v(xn) - v(vh) - v(vl)) * 1e3
let sum_error_mv = sum_mv[last]
let diff_mv      = (v(xp)[last] - v(xn)[last]) * 1e3
let gate_v       = v(gout)[last]
let source_v     = v(xservo.src)[last]
let servo_na     = -i(vsv_src)[last] * 1e9
let late = -1
meas tran late find sum_mv at=18m
let sum_drift_mv = sum_error_mv - late
print sum_error_mv sum_drift_mv diff_mv gate_v source_v servo_na
set wr_singlescale
set wr_vecnames
wrdata cmservo_state.txt all
.endc
.end
