ripple: 25 MHz supply ripple with the input held at a window centre
* ripple.sp
* ============================================================================
* ripple.sp -- supply ripple on a held input
* ============================================================================
.include converter.inc
.include sensor.inc

* 30 mV peak to peak, 1 ns edges, 25 MHz, from 10 us to 30 us
.param ripple = 0
vdd_src vdds 0 PWL(0 0 1u {vdd})
vrip    vddr vdds PULSE({-ripple/2} {ripple/2} 10u 1n 1n 19n 40n 500)
rdd     vddr vdd 1

.control
set wr_singlescale
set wr_vecnames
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
alterparam te=32u
alterparam ripple=30m
reset
tran 1n 31u 0 0.2n
let xdiff = v(vinp) - v(vinn)
let xnode = v(xdut.xp) - v(xdut.xn)
wrdata ripple.dat xdiff xnode ev_up ev_dn
echo "start 10e-6" > ripple.meta
echo "end 30e-6" >> ripple.meta
.endc
.end
