triangle: 24-level triangle at 20 mV/us from the centre of a window
* triangle.sp
* ============================================================================
* triangle.sp -- 24-level triangle at 20 mV/us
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
* Step at 20 mV/us
* ----------------------------------------------------------------------------
let top = $centre + 0.12
set top = "$&top"
alterparam tb=8u
alterparam xb=$centre
alterparam tc=14u
alterparam xc=$top
alterparam td=15u
alterparam xd=$top
alterparam te=16u
reset
tran 1n 14u 0 0.2n
meas tran tup2 when v(ev_up)=0.5 rise=2 from=8u
meas tran tup8 when v(ev_up)=0.5 rise=8 from=8u
let step20 = 20e3 * (tup8 - tup2) / 6
set step20 = "$&step20"
print step20

* ----------------------------------------------------------------------------
* Triangle, 24 steps and a quarter each way
* ----------------------------------------------------------------------------
let height = 24.25 * $step20
let tpeak = 8u + height / 20e3
let tend = tpeak + height / 20e3
let peak = $centre + height
let tstop = tend + 2u
set tpeak = "$&tpeak"
set tend = "$&tend"
set peak = "$&peak"
set tstop = "$&tstop"
alterparam tc=$tpeak
alterparam xc=$peak
alterparam td=$tend
alterparam xd=$centre
alterparam te=$tstop
reset
tran 1n $tstop 0 0.2n
let xdiff = v(vinp) - v(vinn)
let xnode = v(xdut.xp) - v(xdut.xn)
wrdata triangle.dat xdiff xnode ev_up ev_dn
echo "start 8e-6" > triangle.meta
echo "peak $tpeak" >> triangle.meta
echo "end $tend" >> triangle.meta
echo "window $window" >> triangle.meta
echo "step20 $step20" >> triangle.meta
.endc
.end
