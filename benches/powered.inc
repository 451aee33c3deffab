* powered.inc
* ============================================================================
* powered.inc -- steady supply with optional ripple, early reset release
* ============================================================================
* The run starts from the operating point with the supply up and RESET_N
* low, so the reset is released after 0.5 us. The power-up itself is the
* release bench's case.
.param   trel    = 0.5u
.csparam trel    = {trel}
.param   ripple  = 0
.param   tripple = 1

* The bias also has a state at zero current, so the operating
* point starts from the running bias.
.nodeset v(xdut.vbn)=0.27 v(xdut.vbp)={vdd-0.42}

* ----------------------------------------------------------------------------
* Supply from 1 ohm
* ----------------------------------------------------------------------------
* The ripple is 0 V as written. A bench that wants it rewrites both pulse
* trains while the run is paused, for a 25 MHz square wave about VDD with
* 1 ns edges. Two trains half a period apart keep VDD nominal before the
* ripple starts.
vdd_src  vdds  0     {vdd}
vrip_hi  vddh  vdds  PULSE(0 {ripple/2} {tripple} 1n 1n 19n 40n 500)
vrip_lo  vddr  vddh  PULSE(0 {-ripple/2} {tripple+20n} 1n 1n 19n 40n 500)
rdd      vddr  vdd   1
