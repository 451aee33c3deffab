* supply.inc
* ============================================================================
* supply.inc -- supply ramp with optional ripple
* ============================================================================
.param ripple  = 0
.param tripple = 1

* ----------------------------------------------------------------------------
* Supply, 1 us ramp from 1 ohm
* ----------------------------------------------------------------------------
* vrip is 0 V unless a bench sets ripple, 25 MHz with 1 ns edges from tripple.
vdd_src  vdds  0     PWL(0 0 1u {vdd})
vrip     vddr  vdds  PULSE({-ripple/2} {ripple/2} {tripple} 1n 1n 19n 40n 500)
rdd      vddr  vdd   1
