hold: input held at the centre of a window for 300 us
* hold.sp
* ============================================================================
* hold.sp -- node drift and events on a held input
* ============================================================================
.include converter.inc
.include sensor.inc

vdd_src vdds 0 PWL(0 0 1u {vdd})
rdd     vdds vdd 1

.control
set wr_singlescale
set wr_vecnames
set origin = "0"
.endc

.include centre.inc

.control
* ----------------------------------------------------------------------------
* Hold from 10 us to 310 us
* ----------------------------------------------------------------------------
alterparam tb=8u
alterparam xb=$centre
alterparam tc=9u
alterparam xc=$centre
alterparam td=10u
alterparam xd=$centre
alterparam te=320u
reset
tran 1n 310u 0 0.2n
let xdiff = v(vinp) - v(vinn)
let xnode = v(xdut.xp) - v(xdut.xn)
wrdata hold.dat xdiff xnode ev_up ev_dn
echo "start 10e-6" > hold.meta
echo "end 310e-6" >> hold.meta

* node drift from 10 us to 30 us, before the first event at any corner, and
* the current that it takes on the 1.1 pF of each node
meas tran xp_start find v(xdut.xp) at=10u
meas tran xp_stop find v(xdut.xp) at=30u
meas tran xn_start find v(xdut.xn) at=10u
meas tran xn_stop find v(xdut.xn) at=30u
let drift_p_uv_us = (xp_stop - xp_start) / 20e-6
let drift_n_uv_us = (xn_stop - xn_start) / 20e-6
let leak_p_pa = drift_p_uv_us * 1.1
let leak_n_pa = drift_n_uv_us * 1.1
print drift_p_uv_us drift_n_uv_us leak_p_pa leak_n_pa
.endc
.end
