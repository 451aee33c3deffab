release: converter events after RESET_N rises, input held
* release.sp
* ============================================================================
* release.sp -- start-up events after the reset
* ============================================================================
.include converter.inc
.include supply.inc

vsp sensp 0 {vcm}
vsn sensn 0 {vcm}

.control
* ----------------------------------------------------------------------------
* Start-up events, then 20 us that must stay quiet
* ----------------------------------------------------------------------------
* The logic ignores the first 5 us after RESET_N rises.
let quiet = trel + 5e-6
let end_time = trel + 25e-6
let stop_time = end_time + 50e-9
set quiet = "$&quiet"
set end_time = "$&end_time"
set stop_time = "$&stop_time"
tran 1n $stop_time 0 0.2n
let xdiff = v(vinp) - v(vinn)
let xnode = v(xdut.xp) - v(xdut.xn)
wrdata release.dat xdiff xnode ev_up ev_dn
echo "release $&trel" > release.meta
echo "quiet $quiet" >> release.meta
echo "end $end_time" >> release.meta
.endc
.end
