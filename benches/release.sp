release: converter events after RESET_N rises, input held
* release.sp
* ============================================================================
* release.sp -- start-up events after the reset
* ============================================================================
.include converter.inc

vdd_src vdds 0 PWL(0 0 1u {vdd})
rdd     vdds vdd 1
vsp     sensp 0 {vcm}
vsn     sensn 0 {vcm}

.control
set wr_singlescale
set wr_vecnames
tran 1n 30u 0 0.2n
let xdiff = v(vinp) - v(vinn)
let xnode = v(xdut.xp) - v(xdut.xn)
wrdata release.dat xdiff xnode ev_up ev_dn

* RESET_N rises at 4 us; the logic ignores the first 5 us after it
echo "release 4e-6" > release.meta
echo "quiet 9e-6" >> release.meta
echo "end 29e-6" >> release.meta
.endc
.end
