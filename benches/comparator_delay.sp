comparator delay testbench
* ============================================================================
* comparator_delay.sp -- comparator delay at 10 mV overdrive
* ============================================================================

.include ../ip/comparator.sp

* bias unit current at each corner
* The values are half the bias cell's supply current (two equal branches),
* 396, 271 and 748 nA at tt, slow and fast. They were printed by
* signoff sim signoff/comparator.toml delay --schematic at each corner with
* this testbench's draft, which instanced the bias cell in place of ibias and
* xdiode. The tail so sees the current it gets in the converter. The corners
* are told apart by their supply.
.param iunit={vdd < 1.1 ? 135n : (vdd > 1.3 ? 374n : 198n)}
.csparam half={vdd/2}

* supplies and bias
vcomp   vdda    0       {vdd}
vload   vddl    0       {vdd}
vinm    inm     0       {vref}
vbn     vbn     0       0
ibias   vbp     0       {iunit}
xdiode  vbp     vbp     vdda    vdda    sg13_lv_pmos w=2u l=4u ng=1

* input step
* INP steps from 10 mV below INM to 10 mV above it at 1 us, with a 1 ns edge
* through 10 kOhm.
vstep   src     0       pwl(0 {vref-10m} 1u {vref-10m} 1.001u {vref+10m})
rsrc    src     inp     10k
vrst    rst     0       0

* device under test, loaded by a minimum inverter
xdut    inp     inm     out     rst     vbp     vbn     vdda    0       comparator
xloadn  load    out     0       0       sg13_lv_nmos w=0.3u l=0.13u ng=1
xloadp  load    out     vddl    vddl    sg13_lv_pmos w=0.6u l=0.13u ng=1
cload   load    0       5f

.control
set num_threads=1
tran 0.2n 1.3u
meas tran out_before max v(out) from=0.9u to=1u
if out_before > half
  echo "error: OUT is high before the step"
  quit 1
end
let tdelay = 0
meas tran tdelay when v(out)=half rise=1 from=1u
if tdelay = 0
  echo "error: no output edge after the step"
  quit 1
end
let delay_ns = (tdelay - 1.0005u)*1e9
print delay_ns
.endc

.end
