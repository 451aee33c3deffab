* supply.inc
* ============================================================================
* supply.inc -- supply ramp with optional ripple
* ============================================================================
.param ripple  = 0
.param tripple = 1

* ----------------------------------------------------------------------------
* Supply, 1 us ramp from 1 ohm
* ----------------------------------------------------------------------------
* The ripple is 0 V as written. A bench that wants it rewrites both pulse
* trains while the run is paused, for a 25 MHz square wave about VDD with
* 1 ns edges. Two trains half a period apart keep VDD nominal before the
* ripple starts.
vdd_src  vdds  0     PWL(0 0 1u {vdd})
vrip_hi  vddh  vdds  PULSE(0 {ripple/2} {tripple} 1n 1n 19n 40n 500)
vrip_lo  vddr  vddh  PULSE(0 {-ripple/2} {tripple+20n} 1n 1n 19n 40n 500)
rdd      vddr  vdd   1
