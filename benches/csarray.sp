csarray: share ratio and input gain of both halves
* csarray.sp
* ============================================================================
* csarray.sp -- share ratio k and input gain g of each half
* ============================================================================
.include ../ip/csarray.sp
.include ../ip/comparator.sp
.include ../ip/bias.sp

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* vm is the converter's mid level of V_H and V_L.
.param vm      = 0.3467
.param vcm     = 0.6
.param vshift  = 0.055
.param vgain   = 0.01
.param edge    = 2n
.csparam vlevel = {vm - vstep/2}
.csparam vreference = {vref}

vdd      vdd      0        pwl(0 0 1u {vdd})
vh_src   vhs      0        {vm + vstep/2}
rvh      vhs      vh       100
cvh      vh       0        2p
vl_src   vls      0        {vm - vstep/2}
rvl      vls      vl       100
cvl      vl       0        2p
vref_src refs     0        {vref}
rref     refs     vref     100
cref     vref     0        2p

* ----------------------------------------------------------------------------
* Inputs, 10 kOhm per side, each stepped towards the common mode
* ----------------------------------------------------------------------------
* The first step moves both nodes from their reset levels to just short of
* V_REF, so that the share ends about as far past it. The second, after the
* share, gives g at that level, where the comparator load is what it is
* during an event.
vinp     inp_src  0        pwl(0 {vcm - vshift} 5.1u {vcm - vshift} 5.11u {vcm} 6.4u {vcm} 6.41u {vcm - vgain})
rinp     inp_src  inp      10k
vinn     inn_src  0        pwl(0 {vcm + vshift} 5.1u {vcm + vshift} 5.11u {vcm} 6.4u {vcm} 6.41u {vcm + vgain})
rinn     inn_src  inn      10k

* ----------------------------------------------------------------------------
* Switch phases
* ----------------------------------------------------------------------------
* Reset state first (S1 with S2P and S3N), then PRE_UP opens and the inputs
* step with S1 closed. S1 then opens, PRE_DN takes plate P to V_H and plate N
* to V_L, and S1 closes again, which gives k.
vs1      s1       0        pwl(0 {vdd} 5.7u {vdd} {5.7u+edge} 0 6.1u 0 {6.1u+edge} {vdd})
vs1b     s1b      0        pwl(0 0 5.7u 0 {5.7u+edge} {vdd} 6.1u {vdd} {6.1u+edge} 0)
vup      pre_up   0        pwl(0 {vdd} 5u {vdd} {5u+edge} 0)
vupb     pre_upb  0        pwl(0 0 5u 0 {5u+edge} {vdd})
vdn      pre_dn   0        pwl(0 0 5.8u 0 {5.8u+edge} {vdd} 6u {vdd} {6u+edge} 0)
vdnb     pre_dnb  0        pwl(0 {vdd} 5.8u {vdd} {5.8u+edge} 0 6u 0 {6u+edge} {vdd})

xdut     inp inn xp xn s1 s1b pre_up pre_upb pre_dn pre_dnb vh vl vdd 0 csarray

* ----------------------------------------------------------------------------
* Loads, both comparators held in reset as during an event
* ----------------------------------------------------------------------------
vrst     rst      0        pwl(0 0 1u {vdd})
xbias    vbp      vbn      vdd      0        bias
xcmpp    xp       vref     outp     rst      vbp      vbn      vdd      0        comparator
xcmpn    xn       vref     outn     rst      vbp      vbn      vdd      0        comparator
cl_outp  outp     0        5f
cl_outn  outn     0        5f

.save v(inp) v(inn) v(xp) v(xn) v(xdut.platep) v(xdut.platen)

.control
set num_threads=1
tran 1n 6.8u 0 1n

* ----------------------------------------------------------------------------
* Share ratio, plate P from V_H and plate N from V_L
* ----------------------------------------------------------------------------
meas tran xp_before  find v(xp)           at=6.09u
meas tran xn_before  find v(xn)           at=6.09u
meas tran ap_before  find v(xdut.platep)  at=6.09u
meas tran an_before  find v(xdut.platen)  at=6.09u
meas tran xp_after   find v(xp)           at=6.4u
meas tran xn_after   find v(xn)           at=6.4u
let k_p = (xp_after - xp_before) / (ap_before - xp_before)
let k_n = (xn_after - xn_before) / (an_before - xn_before)

* ----------------------------------------------------------------------------
* Input gain, S1 closed and the plates floating
* ----------------------------------------------------------------------------
meas tran inp_before find v(inp) at=6.4u
meas tran inp_after  find v(inp) at=6.8u
meas tran inn_before find v(inn) at=6.4u
meas tran inn_after  find v(inn) at=6.8u
meas tran xp_final   find v(xp)  at=6.8u
meas tran xn_final   find v(xn)  at=6.8u
let g_p = (xp_final - xp_after) / (inp_after - inp_before)
let g_n = (xn_final - xn_after) / (inn_after - inn_before)

* Held-input LSB at the input, 2 (k/g) (T - V_L) with T at V_REF, from the
* mean of both halves.
let lsb_mv = (k_p / g_p + k_n / g_n) * (vreference - vlevel) * 1e3
let xp_mv = xp_before * 1e3
let xn_mv = xn_before * 1e3

print g_p g_n k_p k_n lsb_mv xp_mv xn_mv
.endc
.end
