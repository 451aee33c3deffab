comparator testbench
* ============================================================================
* comparator.sp -- comparator threshold, delay, ramp, reset and kickback
* ============================================================================

.include ../ip/bias.sp
.include ../ip/comparator.sp

.param thr={vref}
.param tri=1 step=0 ramp=0 reset=0 kick=0 recover=0
.param overdrive=10m ramp_low=-9m ramp_high=9m ramp_start=1u ramp_end=3u
.csparam half={vdd/2}
.csparam vref_level={vref}

* supplies
vbias   vddb    0       {vdd}
vcomp   vdda    0       {vdd}
vkick   vddk    0       {vdd}
vload   vddl    0       {vdd}
vinm    inm     0       {vref}
xbias   vbp     vbn     vddb    0       bias

* input drive, one segment for each run
* The segments sit in series and each is scaled by its own enable, so a run
* switches them with alterparam and reset. INP sees 10 kOhm and 1 ns edges.
vtri    in1     0       pwl(0 {-4m*tri} 2u {-4m*tri} 10u {4m*tri} 18u {-4m*tri})
vstep   in2     in1     pwl(0 {-overdrive*step} 1u {-overdrive*step} 1.001u {overdrive*step})
vramp   in3     in2     pwl(0 {ramp_low*ramp} {ramp_start} {ramp_low*ramp} {ramp_end} {ramp_high*ramp})
vreset  in4     in3     pwl(0 {10m*reset} 0.55u {10m*reset} 0.551u {40m*reset}
+                           0.6u {40m*reset} 0.601u {-20m*reset} 0.65u {-20m*reset}
+                           0.651u {10m*reset})
vrecov  in5     in4     pwl(0 {10m*recover} 0.55u {10m*recover} 0.551u {-0.5m*recover})
vthr    src     in5     dc {thr} ac 1
rsrc    src     inp     10k
vrst    rst     0       pwl(0 0 0.5u 0 0.501u {vdd*(reset+recover)} 0.57u {vdd*(reset+recover)} 0.571u {vdd*reset} 0.7u {vdd*reset} 0.701u 0)

* device under test and its load
xdut    inp     inm     out     rst     vbp     vbn     vdda    0       comparator
xloadn  load    out     0       0       sg13_lv_nmos w=0.3u l=0.13u ng=1
xloadp  load    out     vddl    vddl    sg13_lv_pmos w=0.6u l=0.13u ng=1
cload   load    0       5f

* kickback on a floating 1 pF node
* INP of xfloat is held 3 mV below the threshold through 10 kOhm until
* 100 ns, then floats. It is lifted 6 mV through cfloat so that OUT toggles,
* sees the reset pulse and is lowered again. Run quiet repeats it without the
* lift and the pulse, for the drift from gate leakage.
vkdrv   kdrv    0       pwl(0 0 0.2u 0 0.201u {6.6m*kick} 1.0u {6.6m*kick} 1.001u 0)
cfloat  kdrv    inpf    1p
xfloat  inpf    inm     outf    rstf    vbp     vbn     vddk    0       comparator
vrstf   rstf    0       pwl(0 0 0.5u 0 0.501u {vdd*kick} 0.7u {vdd*kick} 0.701u 0)
xfloadn floadf  outf    0       0       sg13_lv_nmos w=0.3u l=0.13u ng=1
xfloadp floadf  outf    vddl    vddl    sg13_lv_pmos w=0.6u l=0.13u ng=1
cfload  floadf  0       5f
vftie   ftie    0       {thr-3m}
btie    inpf    ftie    i=(v(inpf)-v(ftie))*(time < 100n ? 1e-4 : 0)

* The bias also has a state with no current, so its gates are
* given a start near the running state. Every run checks its current.
.nodeset v(vbn)=0.27 v(vbp)={vdd-0.42}

.control
* ----------------------------------------------------------------------------
* operating point at rest, 4 mV below VREF
* ----------------------------------------------------------------------------
op
if -i(vbias) < 100n
  echo "error: bias cell is not running"
  quit 1
end
let inp_gate_pa = -i(vthr)*1e12
print inp_gate_pa
* The source current at 1 MHz, 10 kOhm in series, gives the input capacitance.
ac lin 1 1meg 1meg
let cin_ff = abs(imag(i(vthr)))/(2*pi*1e6)*1e15
print cin_ff
set cin = $&cin_ff

* ----------------------------------------------------------------------------
* threshold from a slow triangle, 1 mV/us up and down
* ----------------------------------------------------------------------------
tran 5n 18u
let tup = 0
let tdown = 0
meas tran tup when v(out)=half rise=1
meas tran tdown when v(out)=half fall=1
if tup = 0 | tdown = 0
  echo "error: no crossing in the triangle"
  quit 1
end
let vup = -4m + 8m*(tup - 2u)/8u
let vdown = 4m - 8m*(tdown - 10u)/8u
let threshold = vref_level + (vup + vdown)/2
let offset_mv = (threshold - vref_level)*1e3
meas tran isupply avg i(vcomp) from=1u to=2u
let supply_ua = -isupply*1e6
print offset_mv supply_ua
alterparam thr = $&threshold

* ----------------------------------------------------------------------------
* delay at 10 mV overdrive, step at 1 us
* ----------------------------------------------------------------------------
alterparam tri = 0
alterparam step = 1
reset
tran 0.2n 1.3u
let tdelay = 0
meas tran tdelay when v(out)=half rise=1
if tdelay = 0
  echo "error: no output edge after the step"
  quit 1
end
let delay_ns = (tdelay - 1.0005u)*1e9
print delay_ns

* ----------------------------------------------------------------------------
* delay at 3 mV and 30 mV overdrive, same step shape
* ----------------------------------------------------------------------------
alterparam overdrive = 3m
reset
tran 0.2n 1.3u
let tdelay = 0
meas tran tdelay when v(out)=half rise=1
if tdelay = 0
  echo "error: no output edge after the 3 mV step"
  quit 1
end
let delay3_ns = (tdelay - 1.0005u)*1e9
print delay3_ns

alterparam overdrive = 30m
reset
tran 0.2n 1.3u
let tdelay = 0
meas tran tdelay when v(out)=half rise=1
if tdelay = 0
  echo "error: no output edge after the 30 mV step"
  quit 1
end
let delay30_ns = (tdelay - 1.0005u)*1e9
print delay30_ns
alterparam overdrive = 10m

* ----------------------------------------------------------------------------
* trip on a 9 mV/us ramp that crosses the threshold at 2 us
* ----------------------------------------------------------------------------
alterparam step = 0
alterparam ramp = 1
reset
tran 0.2n 2.5u
let ttrip = 0
meas tran ttrip when v(out)=half rise=1
if ttrip = 0
  echo "error: no output edge on the ramp"
  quit 1
end
let ramp_trip_ns = (ttrip - 2u)*1e9
print ramp_trip_ns

* ----------------------------------------------------------------------------
* trip on ramps of 1, 3 and 27 mV/us
* ----------------------------------------------------------------------------
* Each ramp holds for 0.2 us, then rises for a lead time up to the threshold
* and a tail beyond it. At slow the trip time moved by under 0.02 ns when the
* lead was raised to 5 us at 1 mV/us, 3 us at 3 mV/us and 1 us at 27 mV/us,
* so these leads reach the steady state of the ramp. The segment's corners
* go back to 1 us and 3 us afterwards, so the later runs keep their time
* steps.
alterparam ramp_start = 0.2u
alterparam ramp_low = -1m
alterparam ramp_high = 0.6m
alterparam ramp_end = 1.8u
reset
tran 0.2n 1.8u
let ttrip = 0
meas tran ttrip when v(out)=half rise=1
if ttrip = 0
  echo "error: no output edge on the 1 mV/us ramp"
  quit 1
end
let ramp1_trip_ns = (ttrip - 1.2u)*1e9
print ramp1_trip_ns

alterparam ramp_low = -2.1m
alterparam ramp_high = 1.5m
alterparam ramp_end = 1.4u
reset
tran 0.2n 1.4u
let ttrip = 0
meas tran ttrip when v(out)=half rise=1
if ttrip = 0
  echo "error: no output edge on the 3 mV/us ramp"
  quit 1
end
let ramp3_trip_ns = (ttrip - 0.9u)*1e9
print ramp3_trip_ns

alterparam ramp_low = -8.1m
alterparam ramp_high = 8.1m
alterparam ramp_end = 0.8u
reset
tran 0.2n 0.8u
let ttrip = 0
meas tran ttrip when v(out)=half rise=1
if ttrip = 0
  echo "error: no output edge on the 27 mV/us ramp"
  quit 1
end
let ramp27_trip_ns = (ttrip - 0.5u)*1e9
print ramp27_trip_ns
alterparam ramp_start = 1u
alterparam ramp_low = -9m
alterparam ramp_high = 9m
alterparam ramp_end = 3u

* ----------------------------------------------------------------------------
* reset pulse from 0.5 us to 0.7 us, INP 10 mV above the threshold
* ----------------------------------------------------------------------------
* Inside the pulse INP is moved to 40 mV above and 20 mV below the threshold.
alterparam ramp = 0
alterparam reset = 1
alterparam kick = 1
reset
tran 0.2n 1.5u
let tfall = 0
let trise = 0
meas tran tfall when v(out)=half fall=1
meas tran trise when v(out)=half rise=1 from=0.7u
meas tran held_max max v(out) from=0.52u to=0.7u
if tfall = 0 | trise = 0
  echo "error: missing output edge around the reset pulse"
  quit 1
end
let reset_fall_ns = (tfall - 0.5005u)*1e9
let reset_release_ns = (trise - 0.7005u)*1e9
let reset_held_mv = held_max*1e3
let float_rise = 0
let float_fall = 0
meas tran float_rise when v(outf)=half rise=2
meas tran float_fall when v(outf)=half fall=2
if float_rise = 0 | float_fall = 0
  echo "error: the floating comparator did not toggle around the pulse"
  quit 1
end
meas tran float_start find v(inpf) at=0.15u
meas tran float_end find v(inpf) at=1.5u
print reset_fall_ns reset_release_ns reset_held_mv
let float_step = float_end - float_start
set float_step = $&float_step

* ----------------------------------------------------------------------------
* recovery below the threshold
* ----------------------------------------------------------------------------
* OUT is high with INP 10 mV above the threshold when a 70 ns reset pulse
* comes, as after the first event of a catch-up. INP moves to 0.5 mV below
* the threshold inside the pulse, so OUT must stay low once RST falls.
alterparam reset = 0
alterparam kick = 0
alterparam recover = 1
reset
tran 0.2n 1.2u
let recover_high = 0
meas tran recover_high max v(out) from=0.58u to=1.2u
let recover_fires = recover_high gt half
print recover_fires
alterparam recover = 0

* ----------------------------------------------------------------------------
* the same floating node with no events, for its leakage drift
* ----------------------------------------------------------------------------
alterparam reset = 0
alterparam kick = 0
reset
tran 0.2n 1.5u
meas tran quiet_start find v(inpf) at=0.15u
meas tran quiet_end find v(inpf) at=1.5u
let cfloat_total = 1p + $cin*1e-15
let kick_ac = ($float_step - (quiet_end - quiet_start))*cfloat_total*1e18
let drift_ac = (quiet_end - quiet_start)*cfloat_total*1e18
print kick_ac drift_ac
.endc

.end
