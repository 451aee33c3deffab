fullscale: sweep from -740 mV to +740 mV and back at 20 mV/us
* fullscale.sp
* ============================================================================
* fullscale.sp -- full-scale sweep up and down
* ============================================================================
.include converter.inc
.include sensor.inc

vdd_src vdds 0 PWL(0 0 1u {vdd})
rdd     vdds vdd 1

.control
set wr_singlescale
set wr_vecnames
set origin = "-0.74"
.endc

.include centre.inc

.control
* ----------------------------------------------------------------------------
* Sweep over 1480 mV each way
* ----------------------------------------------------------------------------
let peak = $centre + 1.48
set peak = "$&peak"
alterparam tb=8u
alterparam xb=$centre
alterparam tc=82u
alterparam xc=$peak
alterparam td=156u
alterparam xd=$centre
alterparam te=158u
reset
tran 1n 158u 0 0.2n
let xdiff = v(vinp) - v(vinn)
let xnode = v(xdut.xp) - v(xdut.xn)
wrdata fullscale.dat xdiff xnode ev_up ev_dn
echo "start 8e-6" > fullscale.meta
echo "peak 82e-6" >> fullscale.meta
echo "end 156e-6" >> fullscale.meta
echo "window $window" >> fullscale.meta
.endc
.end
