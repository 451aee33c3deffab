tailcurrent testbench
* tailcurrent.sp
* ============================================================================
* tailcurrent.sp -- comparator tail current set by the bias
* ============================================================================
.include ../ip/bias.sp
.include ../ip/comparator.sp
.csparam vsupply={vdd}

* supplies
vbias   vddb    0       {vdd}
vcomp   vdda    0       {vdd}
vload   vddl    0       {vdd}
xbias   vbp     vbn     vddb    0       bias

* comparator at rest
* INP is held 3 mV below VREF through 10 kOhm, as an idle node, so OUT is
* low and the first stage sits near its balance.
vinm    inm     0       {vref}
vinp    src     0       {vref-3m}
rsrc    src     inp     10k
vrst    rst     0       0
xdut    inp     inm     out     rst     vbp     vbn     vdda    0       comparator
xloadn  load    out     0       0       sg13_lv_nmos w=0.3u l=0.13u ng=1
xloadp  load    out     vddl    vddl    sg13_lv_pmos w=0.6u l=0.13u ng=1
cload   load    0       5f

* tail copy
* The tail device has no terminal of its own outside the cell, so a copy of
* it on VBP carries the current with its drain held at the comparator's own
* tail node.
xcopy   copy    vbp     vddl    vddl    sg13_lv_pmos w=24.5u l=4u ng=2
vsense  copy    held    0
ehold   held    0       xdut.tail 0     1

.control
op
let bias_supply_na = -i(vbias)*1e9
if bias_supply_na < 100
  echo "error: bias cell is not running"
  quit 1
end
let tail_ua = i(vsense)*1e6
let supply_ua = -i(vcomp)*1e6
let headroom_mv = (vsupply - v(xdut.tail))*1e3
print tail_ua supply_ua headroom_mv bias_supply_na
.endc
.end
