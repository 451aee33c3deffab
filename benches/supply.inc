* supply.inc
* ============================================================================
* supply.inc -- supply ramp from 0 V, reset released after it
* ============================================================================
* RESET_N rises 3 us after the ramp, when the bias current is within 10 % of
* its final value at every corner.
.param   trel = 4u
.csparam trel = {trel}

* ----------------------------------------------------------------------------
* Supply, 1 us ramp from 1 ohm
* ----------------------------------------------------------------------------
vdd_src  vdds  0     PWL(0 0 1u {vdd})
rdd      vdds  vdd   1
