csarray: share ratio and input gain of both halves
* csarray.sp
* ============================================================================
* csarray.sp -- share ratio k and input gain g of each half
* ============================================================================
.include ../ip/csarray.sp
.include ../ip/comparator.sp
.include ../ip/bias.sp
.include ../ip/cmservo.sp

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* vm is the converter's mid level of V_H and V_L.
.param vm      = 0.3467
.param vcm     = 0.6
.param vshift  = 0.055
.param vgain   = 0.01
.param edge    = 2n
.param qtest   = 2f
.csparam vlevel = {vm - vstep/2}
.csparam vreference = {vref}
.csparam charge = {qtest}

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
* to V_L, and S1 closes again, which gives k. A second share from 6.9 us
* repeats the first with PRE_UP, so plate P now comes from V_L and plate N
* from V_H.
vs1      s1       0        pwl(0 {vdd} 5.7u {vdd} {5.7u+edge} 0 6.1u 0 {6.1u+edge} {vdd}
+                             6.9u {vdd} {6.9u+edge} 0 7.3u 0 {7.3u+edge} {vdd})
vs1b     s1b      0        pwl(0 0 5.7u 0 {5.7u+edge} {vdd} 6.1u {vdd} {6.1u+edge} 0
+                             6.9u 0 {6.9u+edge} {vdd} 7.3u {vdd} {7.3u+edge} 0)
vup      pre_up   0        pwl(0 {vdd} 5u {vdd} {5u+edge} 0 7u 0 {7u+edge} {vdd} 7.2u {vdd} {7.2u+edge} 0)
vupb     pre_upb  0        pwl(0 0 5u 0 {5u+edge} {vdd} 7u {vdd} {7u+edge} 0 7.2u 0 {7.2u+edge} {vdd})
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

* The node-sum servo's sense gates load both nodes. Its sinks pass
* picoamperes, nothing in a run of microseconds.
vsvrst   svrst    0        {vdd}
xservo   xp xn vh vl vbp vbn svrst gsv gsv vdd 0 cmservo
cw_gsv   gsv      0        5f

* ----------------------------------------------------------------------------
* Test charge for the node capacitance
* ----------------------------------------------------------------------------
* A 10 ns pulse puts qtest into each node at 7.7 us, with S1 closed and the
* plates floating. The node's step then gives its whole capacitance, because
* a current source adds none of its own.
iqp      0        xp       pwl(0 0 7.7u 0 7.701u {qtest/10n} 7.71u {qtest/10n} 7.711u 0)
iqn      0        xn       pwl(0 0 7.7u 0 7.701u {qtest/10n} 7.71u {qtest/10n} 7.711u 0)

.save v(inp) v(inn) v(xp) v(xn) v(xdut.platep) v(xdut.platen) v(vh) v(vl)

.control
set num_threads=1
tran 1n 8u 0 1n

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

* ----------------------------------------------------------------------------
* Share ratio and offset from both shares
* ----------------------------------------------------------------------------
* Each half's step is k (a - x) + delta, with x the node 10 ns before S1
* opens and a the V_H or V_L level, so delta holds S1's opening and closing
* charge and that of the precharge switch. The node is read 50 ns after S1
* closes.
* The bias still creeps here and the node leaks, which moves the node by up
* to 56 uV over a share at slow. That drift is taken out piecewise. With S1
* closed it follows from the node's slope over 200 ns before the share and
* after the reading. With S1 open, where the node alone has a smaller
* capacitance, it follows from the slope in the 80 ns quiet windows either
* side of the precharge.
let share_ok = 1
let vh_level = -1
let vl_level = -1
meas tran vh_level find v(vh) at=5.69u
meas tran vl_level find v(vl) at=5.69u
if (vh_level lt 0) | (vl_level lt 0)
  let share_ok = 0
end

let share = 1
while share le 2
  if share eq 1
    let topen = 5.7u
    let tclose = 6.1u
  else
    let topen = 6.9u
    let tclose = 7.3u
  end
  let times = vector(8)
  let times[0] = topen - 210n
  let times[1] = topen - 10n
  let times[2] = topen + 10n
  let times[3] = topen + 90n
  let times[4] = tclose - 90n
  let times[5] = tclose - 10n
  let times[6] = tclose + 50n
  let times[7] = tclose + 250n
  let p_at = vector(8)
  let n_at = vector(8)
  let i = 0
  while i lt 8
    let when = times[i]
    let p_node = -1
    let n_node = -1
    meas tran p_node find v(xp) at=$&when
    meas tran n_node find v(xn) at=$&when
    if (p_node lt 0) | (n_node lt 0)
      let share_ok = 0
    end
    let p_at[i] = p_node
    let n_at[i] = n_node
    let i = i + 1
  end
  let p_drift = (p_at[1] - p_at[0]) / 20 + ((p_at[3] - p_at[2]) + (p_at[5] - p_at[4])) * 2.5 + (p_at[7] - p_at[6]) / 4
  let n_drift = (n_at[1] - n_at[0]) / 20 + ((n_at[3] - n_at[2]) + (n_at[5] - n_at[4])) * 2.5 + (n_at[7] - n_at[6]) / 4
  if share eq 1
    let p_rise1 = vh_level - p_at[1]
    let n_rise1 = vl_level - n_at[1]
    let p_step1 = p_at[6] - p_at[1] - p_drift
    let n_step1 = n_at[6] - n_at[1] - n_drift
  else
    let p_rise2 = vl_level - p_at[1]
    let n_rise2 = vh_level - n_at[1]
    let p_step2 = p_at[6] - p_at[1] - p_drift
    let n_step2 = n_at[6] - n_at[1] - n_drift
  end
  let share = share + 1
end
if share_ok eq 0
  echo "csarray: a node reading of the two shares failed"
  quit 1
end
let k2_p = (p_step1 - p_step2) / (p_rise1 - p_rise2)
let k2_n = (n_step1 - n_step2) / (n_rise1 - n_rise2)
let delta_p_uv = (p_step1 - k2_p * p_rise1) * 1e6
let delta_n_uv = (n_step1 - k2_n * n_rise1) * 1e6
print k2_p k2_n delta_p_uv delta_n_uv

* ----------------------------------------------------------------------------
* Node capacitance from the test charge
* ----------------------------------------------------------------------------
* S1 is closed and the plates float, and INP and INN are back at their
* sources well before the second reading (10 kOhm against about 1 pF). The
* drift is removed as above.
let cx_ok = 1
let p_start = -1
let p_before = -1
let p_after = -1
let p_end = -1
let n_start = -1
let n_before = -1
let n_after = -1
let n_end = -1
meas tran p_start  find v(xp) at=7.49u
meas tran p_before find v(xp) at=7.69u
meas tran p_after  find v(xp) at=7.8u
meas tran p_end    find v(xp) at=7.9u
meas tran n_start  find v(xn) at=7.49u
meas tran n_before find v(xn) at=7.69u
meas tran n_after  find v(xn) at=7.8u
meas tran n_end    find v(xn) at=7.9u
if (p_start lt 0) | (p_before lt 0) | (p_after lt 0) | (p_end lt 0)
  let cx_ok = 0
end
if (n_start lt 0) | (n_before lt 0) | (n_after lt 0) | (n_end lt 0)
  let cx_ok = 0
end
if cx_ok eq 0
  echo "csarray: a node reading around the test charge failed"
  quit 1
end
let p_rate = ((p_before - p_start) / 200n + (p_end - p_after) / 100n) / 2
let n_rate = ((n_before - n_start) / 200n + (n_end - n_after) / 100n) / 2
let cx_p_ff = charge / (p_after - p_before - p_rate * 110n) * 1e15
let cx_n_ff = charge / (n_after - n_before - n_rate * 110n) * 1e15
print cx_p_ff cx_n_ff
.endc
.end
