* cmservo.sp
* ============================================================================
* cmservo.sp -- common-mode servo for the node sum X_P + X_N
* ============================================================================

.subckt cmservo XP XN VH VL VBP VBN RESET_N GOUT GSINK VDD VSS
* GOUT and GSINK are joined in the top netlist. The servo bench opens the
* loop there.

* ----------------------------------------------------------------------------
* Sense
* ----------------------------------------------------------------------------
* Four pairs, each node against V_L and against V_H. A pair whose inputs
* stand 45 mV apart is odd about that point, so the summed currents balance
* where X_P - V_M = -(X_N - V_M), at the sum V_H + V_L whatever X_P - X_N
* is. Each node drives one device near 0.2 and one near 0.8 of its tail,
* so both nodes see the same gate load.
* The pairs are NMOS so that their loads can be PMOS. At fast, 100 C, a
* long sg13_lv_nmos passes about 25 nA per square at zero gate voltage, so
* an NMOS diode at these currents stands 20 to 60 mV above VSS, out of
* saturation, and an NMOS load loses most of its gain there.
xsa1   xside   XP      tail1   VSS    sg13_lv_nmos w=4u    l=8u    ng=1  $ 32 um2, 1 mV sigma of the sum from the eight
xsb1   rside   VL      tail1   VSS    sg13_lv_nmos w=4u    l=8u    ng=1  $ same as xsa1
xsa2   xside   XN      tail2   VSS    sg13_lv_nmos w=4u    l=8u    ng=1  $ same as xsa1
xsb2   rside   VH      tail2   VSS    sg13_lv_nmos w=4u    l=8u    ng=1  $ same as xsa1
xsa3   xside   XP      tail3   VSS    sg13_lv_nmos w=4u    l=8u    ng=1  $ same as xsa1
xsb3   rside   VH      tail3   VSS    sg13_lv_nmos w=4u    l=8u    ng=1  $ same as xsa1
xsa4   xside   XN      tail4   VSS    sg13_lv_nmos w=4u    l=8u    ng=1  $ same as xsa1
xsb4   rside   VL      tail4   VSS    sg13_lv_nmos w=4u    l=8u    ng=1  $ same as xsa1

* tails
xt1    tail1   VBN     VSS     VSS    sg13_lv_nmos w=0.3u  l=10u   ng=1  $ 0.12 of a bias unit
xt2    tail2   VBN     VSS     VSS    sg13_lv_nmos w=0.3u  l=10u   ng=1  $ same as xt1
xt3    tail3   VBN     VSS     VSS    sg13_lv_nmos w=0.3u  l=10u   ng=1  $ same as xt1
xt4    tail4   VBN     VSS     VSS    sg13_lv_nmos w=0.3u  l=10u   ng=1  $ same as xt1

* ----------------------------------------------------------------------------
* Side loads
* ----------------------------------------------------------------------------
* Each side is a PMOS diode and a cross-coupled device of 0.9 its strength,
* gated by the other side. A difference between the sides moves them apart
* ten times as far as a diode alone would, while their common level stays
* that of a diode.
xdx    xside   xside   VDD     VDD    sg13_lv_pmos w=0.5u  l=9u    ng=1  $ diode
xcx    xside   rside   VDD     VDD    sg13_lv_pmos w=0.5u  l=10u   ng=1  $ 0.9 of the diode by length
xdr    rside   rside   VDD     VDD    sg13_lv_pmos w=0.5u  l=9u    ng=1  $ same as xdx
xcr    rside   xside   VDD     VDD    sg13_lv_pmos w=0.5u  l=10u   ng=1  $ same as xcx

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------
* A second pair on the sides with loads of the same kind. A high sum lowers
* xside and raises rside, so qr falls and the copy xlc into the diode xgd
* raises the sinks' gates.
xqx    qx      xside   qtail   VSS    sg13_lv_nmos w=1u    l=4u    ng=1  $ gain stage pair
xqr    qr      rside   qtail   VSS    sg13_lv_nmos w=1u    l=4u    ng=1  $ same as xqx
xqt    qtail   VBN     VSS     VSS    sg13_lv_nmos w=0.3u  l=10u   ng=1  $ same as xt1
xdqx   qx      qx      VDD     VDD    sg13_lv_pmos w=0.5u  l=9u    ng=1  $ same as xdx
xcqx   qx      qr      VDD     VDD    sg13_lv_pmos w=0.5u  l=10u   ng=1  $ same as xcx
xdqr   qr      qr      VDD     VDD    sg13_lv_pmos w=0.5u  l=9u    ng=1  $ same as xdx
xcqr   qr      qx      VDD     VDD    sg13_lv_pmos w=0.5u  l=10u   ng=1  $ same as xcx

* level shift onto the sinks' gates
* The sinks' gates sit at the level of an NMOS diode, which tracks the
* level the sinks need over the corners.
xlc    GOUT    qr      VDD     VDD    sg13_lv_pmos w=0.5u  l=9u    ng=1  $ copy of xdqr
xgd    GOUT    GOUT    VSS     VSS    sg13_lv_nmos w=0.15u l=10u   ng=1  $ gate-level diode

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------
* The gain stage alone leaves the sum off by the residue of that tracking
* over its gain, a few millivolts at slow. The integrator drives the sides
* together and trims the diode's current through xinj, so the sum's static
* error is the sense's offset and this pair's offset over the sides' gain.
* A high sum lowers xside, raises rside and pulls vint down, and xinj then
* raises the sinks' gates.
xix    ipd     xside   itail   VSS    sg13_lv_nmos w=2u    l=8u    ng=1  $ 16 um2
xir    vint    rside   itail   VSS    sg13_lv_nmos w=2u    l=8u    ng=1  $ same as xix
xit    itail   VBN     VSS     VSS    sg13_lv_nmos w=0.3u  l=10u   ng=1  $ same as xt1
xipd   ipd     ipd     VDD     VDD    sg13_lv_pmos w=1u    l=10u   ng=1  $ mirror diode
xipc   vint    ipd     VDD     VDD    sg13_lv_pmos w=1u    l=10u   ng=1  $ mirror copy
xcint  vint    VDD     cap_cmim w=26u l=26u
xinj   GOUT    vint    VDD     VDD    sg13_lv_pmos w=0.15u l=10u   ng=1  $ trims the diode's current

* ----------------------------------------------------------------------------
* Sinks' source level
* ----------------------------------------------------------------------------
* A PMOS diode less an NMOS threshold stays near 0.15 V from slow to fast,
* where the sinks' gate level less their own gate-source voltage falls too.
xsp    VSS     VSS     lvl     lvl    sg13_lv_pmos w=0.5u  l=10u   ng=1  $ PMOS diode to VSS
xspb   lvl     VBP     VDD     VDD    sg13_lv_pmos w=0.15u l=10u   ng=1  $ about 6 nA
xsn    VDD     lvl     src     VSS    sg13_lv_nmos w=0.3u  l=1u    ng=1  $ follower onto the sinks' sources
xsnb   src     VBN     VSS     VSS    sg13_lv_nmos w=0.15u l=10u   ng=1  $ about 10 nA

* ----------------------------------------------------------------------------
* Reset clamp
* ----------------------------------------------------------------------------
* RESET_N low pulls the sinks' gates to VSS, about 0.15 V below their
* sources, and the loop acquires from above after release.
xrstn  reset_b RESET_N VSS     VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum inverter
xrstp  reset_b RESET_N VDD     VDD    sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ minimum inverter
xclamp GOUT    reset_b VSS     VSS    sg13_lv_nmos w=0.5u  l=0.5u  ng=1  $ stronger than xlc

* ----------------------------------------------------------------------------
* Node sinks
* ----------------------------------------------------------------------------
* Each node is a sink's drain, so the sink adds no conductance to it.
xkp1   XP      GSINK   kp1     VSS    sg13_lv_nmos w=0.15u l=10u   ng=1  $ four in series, W/L 0.004
xkp2   kp1     GSINK   kp2     VSS    sg13_lv_nmos w=0.15u l=10u   ng=1  $ same as xkp1
xkp3   kp2     GSINK   kp3     VSS    sg13_lv_nmos w=0.15u l=10u   ng=1  $ same as xkp1
xkp4   kp3     GSINK   src     VSS    sg13_lv_nmos w=0.15u l=10u   ng=1  $ same as xkp1
xkn1   XN      GSINK   kn1     VSS    sg13_lv_nmos w=0.15u l=10u   ng=1  $ same as xkp1
xkn2   kn1     GSINK   kn2     VSS    sg13_lv_nmos w=0.15u l=10u   ng=1  $ same as xkp1
xkn3   kn2     GSINK   kn3     VSS    sg13_lv_nmos w=0.15u l=10u   ng=1  $ same as xkp1
xkn4   kn3     GSINK   src     VSS    sg13_lv_nmos w=0.15u l=10u   ng=1  $ same as xkp1

* wire estimates
cw_tail1   tail1   VSS 5f
cw_tail2   tail2   VSS 5f
cw_tail3   tail3   VSS 5f
cw_tail4   tail4   VSS 5f
cw_xside   xside   VSS 5f
cw_rside   rside   VSS 5f
cw_qtail   qtail   VSS 5f
cw_qx      qx      VSS 5f
cw_qr      qr      VSS 5f
cw_itail   itail   VSS 5f
cw_ipd     ipd     VSS 5f
cw_lvl     lvl     VSS 5f
cw_src     src     VSS 5f
cw_reset_b reset_b VSS 5f
cw_kp1     kp1     VSS 5f
cw_kp2     kp2     VSS 5f
cw_kp3     kp3     VSS 5f
cw_kn1     kn1     VSS 5f
cw_kn2     kn2     VSS 5f
cw_kn3     kn3     VSS 5f

.ends cmservo
