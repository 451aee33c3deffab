* converter.inc
* ============================================================================
* converter.inc -- converter core with its sensor and references
* ============================================================================
.include ../ip/seacross.sp

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* vm is the mid level of V_H and V_L, the one level the bench chooses. The
* shares pull the mean of the nodes towards vm, and the window of X_P - X_N
* is four times that mean's distance below V_REF. 0.3467 gives about 1.5
* steps on the extracted core at tt, midway between the window's limits, so
* that it keeps margin to both under mismatch.
.param vm      = 0.3467
.param vcm     = 0.6
.param vhigh   = {vm + vstep/2}
.param vlow    = {vm - vstep/2}
.csparam supply = {vdd}

* ----------------------------------------------------------------------------
* References, each from 100 ohm with 2 pF of decoupling
* ----------------------------------------------------------------------------
vref_src refs  0     {vref}
rref     refs  vref  100
cref     vref  0     2p
vh_src   vhs   0     {vhigh}
rvh      vhs   vh    100
cvh      vh    0     2p
vl_src   vls   0     {vlow}
rvl      vls   vl    100
cvl      vl    0     2p

* ----------------------------------------------------------------------------
* Start-up reset, released at trel from the supply include
* ----------------------------------------------------------------------------
vrst_src rsts  0     PWL(0 0 {trel} 0 {trel+1n} {vdd})
rrst     rsts  reset_n 1k

* ----------------------------------------------------------------------------
* Sensor, 10 kOhm per side at a 0.6 V common mode
* ----------------------------------------------------------------------------
rsp      sensp vinp  10k
rsn      sensn vinn  10k

* ----------------------------------------------------------------------------
* Core and its loads
* ----------------------------------------------------------------------------
xdut vinp vinn vref vh vl reset_n inc dec ev_up ev_dn vdd 0 seacross
cev_up   ev_up 0     5f
cev_dn   ev_dn 0     5f

* ----------------------------------------------------------------------------
* Saved vectors and waveform files
* ----------------------------------------------------------------------------
.save v(vinp) v(vinn) v(xdut.xp) v(xdut.xn) v(ev_up) v(ev_dn)
.save v(sensp) v(sensn) v(vref) v(xdut.rst) v(xdut.s1)
.control
set wr_singlescale
set wr_vecnames
.endc
