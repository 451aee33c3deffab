* supply.inc
* ============================================================================
* supply.inc -- supply ramp with optional ripple
* ============================================================================
.param ripple  = 0
.param tripple = 1

* ----------------------------------------------------------------------------
* Supply, 1 us ramp from 1 ohm
* ----------------------------------------------------------------------------
* The ripple is 0 V unless a bench sets ripple, then a 25 MHz square wave of
* ripple peak to peak about VDD with 1 ns edges from tripple. It is made of
* two pulse trains half a period apart, so VDD is nominal before it starts.
vdd_src  vdds  0     PWL(0 0 1u {vdd})
vrip_hi  vddh  vdds  PULSE(0 {ripple/2} {tripple} 1n 1n 19n 40n 500)
vrip_lo  vddr  vddh  PULSE(0 {-ripple/2} {tripple+20n} 1n 1n 19n 40n 500)
rdd      vddr  vdd   1
