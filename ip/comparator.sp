* comparator.sp
* ============================================================================
* comparator.sp -- continuous-time comparator for node X
* ============================================================================

.subckt comparator INP INM OUT RST VBP VBN VDD VSS
* VBN is not used. The later stages take their current from the replica so
* that their trip points follow the mirror.

* tail
* The tail sets the current and is matched to nothing, so it is drawn as two
* long fingers rather than as units of the bias. The model's current per
* micron falls with finger width, and 12.25 um fingers carry 11 units of
* 2u/4u within 1.3 % at every corner, where 11 um fingers carry 10 % less.
xtail   tail    VBP     VDD     VDD  sg13_lv_pmos w=24.5u l=4u    ng=2      $ 11 bias units, 2.2 uA

* input pair
* The n-well sits on the common source. Gate tunnelling into node X follows
* the gate-to-channel voltage, and a well at VDD adds the gate-to-bulk part.
xinp    mirror  INP     tail    tail sg13_lv_pmos w=24u   l=1.12u ng=4      $ 27 um2 for matching, W/L 21 for weak inversion
xinm    stage1  INM     tail    tail sg13_lv_pmos w=24u   l=1.12u ng=4      $ same as xinp

* mirror load
xdiode  mirror  mirror  VSS     VSS  sg13_lv_nmos w=2u    l=9u    ng=1      $ 18 um2, gm/Id near 10 so its offset share stays small
xcopy   stage1  mirror  VSS     VSS  sg13_lv_nmos w=2u    l=9u    ng=1      $ same as xdiode

* gain limit
* The stack holds the first stage near a gain of 15. The lower gain shortens
* the lag on a slow ramp and the swing on a step. It carries no current at
* the trip point, where stage1 equals mirror. Four devices of 10 um stand in
* for one of 40 um, outside the range the model card was fitted over.
xgain1  stage1  VDD     gain1   VSS  sg13_lv_nmos w=0.15u l=10u   ng=1      $ 1.2 MOhm in triode over the stack
xgain2  gain1   VDD     gain2   VSS  sg13_lv_nmos w=0.15u l=10u   ng=1      $ same as xgain1
xgain3  gain2   VDD     gain3   VSS  sg13_lv_nmos w=0.15u l=10u   ng=1      $ same as xgain1
xgain4  gain3   VDD     mirror  VSS  sg13_lv_nmos w=0.15u l=10u   ng=1      $ same as xgain1

* replica
* xrepn sees the mirror voltage and xrepp turns its current into the replica
* voltage. The second stage then balances where stage1 equals mirror, and the
* third stage trips where stage2 equals replica, at every corner.
xrepn   replica mirror  VSS     VSS  sg13_lv_nmos w=0.15u l=3u    ng=1      $ weak inversion at the mirror voltage
xrepp   replica replica VDD     VDD  sg13_lv_pmos w=0.3u  l=1u    ng=1      $ long enough for a close current ratio

* second stage
xdrva   stage2  stage1  VSS     VSS  sg13_lv_nmos w=0.15u l=3u    ng=1 m=2  $ two copies of xrepn
xloada  stage2  replica VDD     VDD  sg13_lv_pmos w=0.3u  l=1u    ng=1 m=2  $ two copies of xrepp

* third stage
xdrvb   stage3  stage2  VDD     VDD  sg13_lv_pmos w=0.3u  l=1u    ng=1      $ copy of xrepp
xloadb  stage3  mirror  VSS     VSS  sg13_lv_nmos w=0.15u l=3u    ng=1      $ copy of xrepn

* output inverters
xinv1n  out_b   stage3  VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1      $ minimum, light load on stage3
xinv1p  out_b   stage3  VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1      $ twice xinv1n for a mid-rail trip
xinv2n  OUT     out_b   VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1      $ drives the decoder input
xinv2p  OUT     out_b   VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1      $ twice xinv2n

* reset
* RST holds stage1 on mirror, at the balance point, rather than at VSS, and
* forces stage2 high and stage3 low. Both mirror devices then carry half the
* tail current whatever INP does, so mirror stays near its trip-point voltage
* and node X sees little step through the input pair. After RST falls the
* first stage resolves afresh from balance.
* Note that stage2 must be forced as well. Left at its own balance it keeps
* the last decision, and a node 0.5 mV below the threshold fired again after
* RST fell.
xrstn   rst_b   RST     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1      $ minimum inverter for rst_b
xrstp   rst_b   RST     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1      $ minimum inverter for rst_b
xshort  stage1  RST     mirror  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1      $ minimum, little channel charge into mirror
xclr2   stage2  rst_b   VDD     VDD  sg13_lv_pmos w=0.3u  l=0.5u  ng=1      $ stronger than xdrva
xclr3   stage3  RST     VSS     VSS  sg13_lv_nmos w=0.3u  l=0.5u  ng=1      $ pulls stage3 low in a few ns

.ends comparator
