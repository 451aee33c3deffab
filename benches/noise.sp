noise: kT/C noise sampled on the injection plate and across S1
* noise.sp
* ============================================================================
* noise.sp -- sampled switch noise of the charge-sharing array
* ============================================================================
* ngspice devices make no noise in a transient run, so the charge error that
* each event samples is estimated here from .noise with the switches held by
* DC levels. The figures are estimates of a sampled process, not a
* simulation of it.
.include ../ip/csarray.sp
.include ../ip/comparator.sp
.include ../ip/bias.sp

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
.param vm      = 0.3467
.param vcm     = 0.6
.csparam vsupply = {vdd}

vdd      vdd      0        {vdd}
vh_src   vhs      0        {vm + vstep/2}
rvh      vhs      vh       100
cvh      vh       0        2p
vl_src   vls      0        {vm - vstep/2}
rvl      vls      vl       100
cvl      vl       0        2p
vref_src refs     0        {vref}
rref     refs     vref     100
cref     vref     0        2p

* Kelvin temperature of the run, read from the operating point
btemp    kelvin   0        v=temper + 273.15

* ----------------------------------------------------------------------------
* Inputs, 10 kOhm per side
* ----------------------------------------------------------------------------
vinp     inp_src  0        dc {vcm} ac 1
rinp     inp_src  inp      10k
vinn     inn_src  0        dc {vcm}
rinn     inn_src  inn      10k

* ----------------------------------------------------------------------------
* Switch levels
* ----------------------------------------------------------------------------
* Set for case (a): S1 open and PRE_UP closed, so plate P sits on V_L.
vs1      s1       0        0
vs1b     s1b      0        {vdd}
vup      pre_up   0        {vdd}
vupb     pre_upb  0        0
vdn      pre_dn   0        0
vdnb     pre_dnb  0        {vdd}

xdut     inp inn xp xn s1 s1b pre_up pre_upb pre_dn pre_dnb vh vl vdd 0 csarray

* Node bias
* The nodes float in operation. 1 GOhm to the mid level gives them an
* operating point near their working level. Its corner is near 150 Hz, far
* below the switches' roll-off, and its noise moves plate and node together.
rholdp   xp       vmid     1g
rholdn   xn       vmid     1g
vmid     vmid     0        {vm}

* ----------------------------------------------------------------------------
* Loads, both comparators held in reset as during an event
* ----------------------------------------------------------------------------
vrst     rst      0        {vdd}
xbias    vbp      vbn      vdd      0        bias
xcmpp    xp       vref     outp     rst      vbp      vbn      vdd      0        comparator
xcmpn    xn       vref     outn     rst      vbp      vbn      vdd      0        comparator
cl_outp  outp     0        5f
cl_outn  outn     0        5f

* Test currents for the capacitance behind each noise figure, zero in .noise
iplate   0        xdut.platep  dc 0 ac 0
iloop    xp       xdut.platep  dc 0 ac 0

.nodeset v(vbn)=0.27 v(vbp)={vdd-0.42}

* KLU breaks .noise, so the default solver is kept.
.options sparse

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
if -i(vdd) < 100n
  echo "noise: the bias is not running"
  quit 1
end
let kt = 1.380649e-23 * v(kelvin)
set kt = $&kt

* ----------------------------------------------------------------------------
* (a) Plate P on V_L, S1 open
* ----------------------------------------------------------------------------
* The band runs from 1 kHz to 100 GHz. The roll-off through the precharge
* switch lies near 300 MHz at tt and is flat below 1 MHz. Above 10 GHz the
* density levels off near 27 pV/sqrt(Hz), the noise of about 45 mOhm in
* series with the plate, which moves no charge onto it and would add 1 %
* per decade of band, so the band stops where the roll-off has given up all
* but 0.2 % of its power.
noise v(xdut.platep) vinp dec 20 1k 1e11 10000
let plate_total = onoise_total
let plate_resistors = sqrt(onoise_total_rvl^2 + onoise_total_rvh^2 + onoise_total_rinp^2 + onoise_total_rholdp^2)
set plate_total = $&plate_total
set plate_resistors = $&plate_resistors

* Plate capacitance from the imaginary part of its admittance at 1 MHz
alter @vinp[acmag] = 0
alter @iplate[acmag] = 1
ac lin 1 1meg 1meg
let cplate = imag(1 / v(xdut.platep)) / (2 * pi * 1meg)
set cplate = $&cplate
alter @iplate[acmag] = 0

* ----------------------------------------------------------------------------
* (b) S1 closed, precharge switches open
* ----------------------------------------------------------------------------
* What S1 leaves behind when it opens is the charge that moved through it,
* and only the plate's own capacitance holds that charge, so it is read from
* the plate's noise. v(platep) - v(xp) overstates it, because above about
* 18 MHz INP is no longer held by its 10 kOhm and the node swings with it
* (printed as loop_difference_uv). The bias resistors move plate and node
* together, which the floating island cannot do, so their part is taken out.
* The comparator's biased input pair adds about 7 % at tt.
alter vs1 dc = $&vsupply
alter vs1b dc = 0
alter vup dc = 0
alter vupb dc = $&vsupply
alter @vinp[acmag] = 1
noise v(xdut.platep) vinp dec 20 1k 1e11 10000
let island = sqrt(onoise_total^2 - onoise_total_rholdp^2 - onoise_total_rholdn^2)
let island_resistors = sqrt(onoise_total_rvl^2 + onoise_total_rvh^2 + onoise_total_rinp^2)
set island = $&island
set island_resistors = $&island_resistors

noise v(xdut.platep,xp) vinp dec 20 1k 1e11 10000
let difference = onoise_total
set difference = $&difference

* Series capacitance of plate and node from the admittance across S1. At
* 1 MHz INP is held by its 10 kOhm, as it is over one event.
alter @vinp[acmag] = 0
alter @iloop[acmag] = 1
ac lin 1 1meg 1meg
let cseries = imag(1 / (v(xdut.platep) - v(xp))) / (2 * pi * 1meg)
set cseries = $&cseries

* ----------------------------------------------------------------------------
* Figures and checks
* ----------------------------------------------------------------------------
* The charge moved through S1 is C_plate times the plate's noise, and
* loop_noise_uv is that charge over the series capacitance, the form in
* which it enters kT/C. At 27 C kT/C is 204 uV for the ideal 100 fF plate and
* 214 uV for 100 fF in series with 1 pF, and 227 uV and 238 uV at 100 C.
* Switch models without thermal noise would leave only the resistors of the
* bench, a small part of that, so each figure must lie within 25 % of kT
* over its own capacitance, and the plate's noise must come mainly from
* devices.
let plate_noise_uv = $plate_total * 1e6
let loop_noise_uv = $island * $cplate / $cseries * 1e6
let loop_difference_uv = $difference * 1e6
let plate_kt_uv = sqrt($kt / $cplate) * 1e6
let loop_kt_uv = sqrt($kt / $cseries) * 1e6
let cplate_ff = $cplate * 1e15
let cseries_ff = $cseries * 1e15
let plate_device_share = 1 - ($plate_resistors / $plate_total)^2
let loop_device_share = 1 - ($island_resistors / $island)^2
print plate_noise_uv loop_noise_uv loop_difference_uv
print plate_kt_uv loop_kt_uv cplate_ff cseries_ff
print plate_device_share loop_device_share
if (plate_noise_uv lt 0.75 * plate_kt_uv) | (plate_noise_uv gt 1.25 * plate_kt_uv)
  echo "noise: the plate noise is not near kT/C"
  quit 1
end
if (loop_noise_uv lt 0.75 * loop_kt_uv) | (loop_noise_uv gt 1.25 * loop_kt_uv)
  echo "noise: the loop noise is not near kT/C"
  quit 1
end
if plate_device_share lt 0.5
  echo "noise: the plate noise does not come from the switches"
  quit 1
end
.endc
.end
