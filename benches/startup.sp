startup testbench
* startup.sp
* ============================================================================
* startup.sp -- bias start-up after a VDD ramp
* ============================================================================
.param tramp=1e-6
.csparam tramp={tramp}
.csparam vsupply={vdd}
.include ../ip/bias.sp

* supply ramp
vramp  ramp   0        pwl(0 0 {tramp} {vdd})
rsrc   ramp   vdd      2
vcell  vdd    vdd_bias 0

xbias  vbp    vbn      vdd_bias 0 bias

* comparator and delay-cell loads
xpload tail   vbp      vdd  vdd  sg13_lv_pmos w=2u l=4u ng=1 m=16
xtail  tail   tail     0    0    sg13_lv_nmos w=1u l=4u ng=1 m=16
xnload sink   vbn      0    0    sg13_lv_nmos w=1u l=4u ng=1 m=16
xsink  sink   sink     vdd  vdd  sg13_lv_pmos w=2u l=4u ng=1 m=16

* reference mirrors
* The comparators' side is read through a unit on VBP with its drain at half
* VDD, within 0.2 V of the comparator tail's own drain at every corner. The
* unit NMOS has marked drain-induced barrier lowering, so the delay cells'
* side is read with its drain held at a quarter of VDD.
xmref  mirror vbp      vdd  vdd  sg13_lv_pmos w=2u l=4u ng=1
vmeas  mirror sense    0
esense sense  0        vdd  0    0.5
xmsink sinkrd vbn      0    0    sg13_lv_nmos w=1u l=4u ng=1
vsinkm sinkse sinkrd   0
esink  sinkse 0        vdd  0    0.25

.control
let tstop = tramp + 60e-6
let tmax  = tstop/3000
tran $&tmax $&tstop 0 $&tmax

let iref    = i(vmeas)*1e9
let isink   = i(vsinkm)*1e9
let isupply = i(vcell)*1e9
let t20     = tramp + 20e-6

* current 20 us after the ramp
let bias_na = -1
meas tran bias_na find iref at=$&t20

* settling against the last sample
let final_na  = iref[length(iref)-1]
let deviation = abs(iref/final_na - 1)
let t_vdd90 = -1
meas tran t_vdd90 when v(vdd)=$&vsupply*0.9 cross=1
let t_settled = -1
meas tran t_settled when deviation=0.05 cross=last
* A slow ramp can bring the current within 5 % before VDD reaches 90 %,
* which counts as zero settling time.
if t_vdd90 > 0 & t_settled > 0
  let settle_us = (t_settled - t_vdd90)*1e6
  if settle_us < 0
    let settle_us = 0
  end
else
  let settle_us = -1
end

let sink_na   = isink[length(isink)-1]
let supply_na = isupply[length(isupply)-1]
print bias_na settle_us final_na sink_na supply_na

.endc
.end
