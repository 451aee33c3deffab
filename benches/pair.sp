comparator pair testbench
* ============================================================================
* pair.sp -- threshold difference of two comparators under mismatch
* ============================================================================

.include ../ip/bias.sp
.include ../ip/comparator.sp

.csparam half={vdd/2}
.csparam vref_level={vref}

* supplies
vbias   vddb    0       {vdd}
vcomp   vdda    0       {vdd}
vinm    inm     0       {vref}
xbias   vbp     vbn     vddb    0       bias
.nodeset v(vbn)=0.27 v(vbp)={vdd-0.42}

* triangle, 2 mV/us up and down over 16 mV about VREF
vtri    src     0       pwl(0 {vref-8m} 1u {vref-8m} 9u {vref+8m} 17u {vref-8m})
rsrca   src     inpa    10k
rsrcb   src     inpb    10k

* two comparators, each with its own mismatch draw and load
xfirst  inpa    inm     outa    0       vbp     vbn     vdda    0       comparator
xsecond inpb    inm     outb    0       vbp     vbn     vdda    0       comparator
xloadan loada   outa    0       0       sg13_lv_nmos w=0.3u l=0.13u ng=1
xloadap loada   outa    vdda    vdda    sg13_lv_pmos w=0.6u l=0.13u ng=1
cloada  loada   0       5f
xloadbn loadb   outb    0       0       sg13_lv_nmos w=0.3u l=0.13u ng=1
xloadbp loadb   outb    vdda    vdda    sg13_lv_pmos w=0.6u l=0.13u ng=1
cloadb  loadb   0       5f

.control
tran 5n 17u
if -i(vbias)[0] < 100n
  echo "error: bias cell is not running"
  quit 1
end

* Each threshold is the mean of the rising and falling trips, which removes
* the ramp lag to first order.
let tupa = 0
let tdowna = 0
let tupb = 0
let tdownb = 0
meas tran tupa when v(outa)=half rise=1
meas tran tdowna when v(outa)=half fall=1
meas tran tupb when v(outb)=half rise=1
meas tran tdownb when v(outb)=half fall=1
if tupa = 0 | tdowna = 0 | tupb = 0 | tdownb = 0
  echo "error: a comparator did not trip inside the triangle"
  quit 1
end
let thresholda = vref_level - 8m + 16m*((tupa - 1u) + (17u - tdowna))/16u
let thresholdb = vref_level - 8m + 16m*((tupb - 1u) + (17u - tdownb))/16u
let offset_first_mv = (thresholda - vref_level)*1e3
let offset_second_mv = (thresholdb - vref_level)*1e3
let threshold_diff_mv = (thresholda - thresholdb)*1e3
print offset_first_mv offset_second_mv threshold_diff_mv
.endc

.end
