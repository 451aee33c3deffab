catchup: input steps of 1.5, 2.5 and 3.5 LSB from the centre of a window
* catchup.sp
* ============================================================================
* catchup.sp -- events after large input steps
* ============================================================================
.include converter.inc
.include sensor.inc

vdd_src vdds 0 PWL(0 0 1u {vdd})
rdd     vdds vdd 1

.control
set wr_singlescale
set wr_vecnames
set origin = "0"
.endc

.include centre.inc

.control
* ----------------------------------------------------------------------------
* One step a run, 1 ns edge, held 4 us
* ----------------------------------------------------------------------------
* The LSB is taken as 10.7 mV, the held-input design value.
foreach size 15 25 35
  let level = $centre + $size * 1.07e-3
  set level = "$&level"
  alterparam tb=8u
  alterparam xb=$centre
  alterparam tc=10u
  alterparam xc=$centre
  alterparam td=10.001u
  alterparam xd=$level
  alterparam te=15u
  reset
  tran 1n 14u 0 0.2n
  let xdiff = v(vinp) - v(vinn)
  let xnode = v(xdut.xp) - v(xdut.xn)
  wrdata catchup$size.dat xdiff xnode ev_up ev_dn
  echo "start 10e-6" > catchup$size.meta
  echo "end 14e-6" >> catchup$size.meta
end
.endc
.end
