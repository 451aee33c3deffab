idle_logic: logic supply power with the clock running and no events
* idle_logic.sp
* ============================================================================
* idle_logic.sp -- logic supply power, clock running, no events
* ============================================================================
* The synthesised subcircuit and the kit's cells come in through the include
* that the idle bench script places ahead of this body.
.param   tclk  = 100n
.param   trst  = 0.2u
.param   tfrom = {trst + 5.525u}
.param   tto   = {tfrom + 16*tclk}
.csparam tfrom = {tfrom}
.csparam tto   = {tto}
.csparam level = {vdd}

* KLU ran a 0.6 us stretch of this deck in 56 % of the default solver's
* time, with the same time points and power (tt). The deck runs no .noise,
* which KLU breaks.
.options klu

* ----------------------------------------------------------------------------
* Supply from 1 ohm
* ----------------------------------------------------------------------------
vdd_src   vdds    0       {vdd}
rdd       vdds    vdd     1

* ----------------------------------------------------------------------------
* Clock, 10 MHz with 1 ns edges, through a kit buffer
* ----------------------------------------------------------------------------
* The buffer runs from a supply of its own, so that its power stays out of
* the logic's figure. vclk_meter gives the charge that the clock pin takes.
vclk_dd   clkdd   0       {vdd}
vclk_src  clks    0       PULSE(0 {vdd} 50n 1n 1n 49n {tclk})
xclk_buf  clkb    clks    clkdd   0       sg13g2_buf_1
vclk_meter clkb   clk     0

* ----------------------------------------------------------------------------
* Time-step guide
* ----------------------------------------------------------------------------
* The kit's PSP103 has no Newton limiting: with the step left free, the run
* stops at the first falling clock edge with a time step too small, even
* with the step capped at 1 ns. A 0.2 ns cap over the whole run costs about
* an hour, so the breakpoints of this source hold the step to 0.2 ns for
* 2 ns after each clock edge and leave it free between edges. Holding it for
* 5 ns instead changed the power over 0.5 to 1.3 us by less than 0.01 %.
vguide    guide   0       PWL(0.0n 0 0.2n 0 0.4n 0 0.6n 0 0.8n 0 1.0n 0 1.2n 0 1.4n 0 1.6n 0 1.8n 0 2.0n 0
+   50.0n 0 50.2n 0 50.4n 0 50.6n 0 50.8n 0 51.0n 0 51.2n 0 51.4n 0 51.6n 0 51.8n 0 52.0n 0 {tclk} 0) r=0

* ----------------------------------------------------------------------------
* Reset released after two clock periods, strobes held low, each from 1 kOhm
* ----------------------------------------------------------------------------
vrst_src  rsts    0       PWL(0 0 {trst} 0 {trst+1n} {vdd})
rrst      rsts    rst_n   1k
vup_src   ups     0       0
rup       ups     ev_up   1k
vdn_src   dns     0       0
rdn       dns     ev_dn   1k

* ----------------------------------------------------------------------------
* Logic and its loads, 5 fF on every output
* ----------------------------------------------------------------------------
xlogic clk rst_n ev_up ev_dn
+ code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0
+ interval_15 interval_14 interval_13 interval_12 interval_11 interval_10 interval_9 interval_8
+ interval_7 interval_6 interval_5 interval_4 interval_3 interval_2 interval_1 interval_0
+ valid inc dec vdd 0 seacross_logic

ccode8    code_8      0   5f
ccode7    code_7      0   5f
ccode6    code_6      0   5f
ccode5    code_5      0   5f
ccode4    code_4      0   5f
ccode3    code_3      0   5f
ccode2    code_2      0   5f
ccode1    code_1      0   5f
ccode0    code_0      0   5f
cint15    interval_15 0   5f
cint14    interval_14 0   5f
cint13    interval_13 0   5f
cint12    interval_12 0   5f
cint11    interval_11 0   5f
cint10    interval_10 0   5f
cint9     interval_9  0   5f
cint8     interval_8  0   5f
cint7     interval_7  0   5f
cint6     interval_6  0   5f
cint5     interval_5  0   5f
cint4     interval_4  0   5f
cint3     interval_3  0   5f
cint2     interval_2  0   5f
cint1     interval_1  0   5f
cint0     interval_0  0   5f
cvalid    valid       0   5f
cinc      inc         0   5f
cdec      dec         0   5f

.save v(vdds) i(vdd_src) i(vclk_meter) v(clk) v(valid)
.save v(xlogic.clk_event) v(xlogic.clk_timer)

.control
* ----------------------------------------------------------------------------
* Power over one prescaler period after the hold
* ----------------------------------------------------------------------------
* The hold ends about 5.2 us after trst. The window starts 0.3 us later,
* starts and ends midway between clock edges and spans 16 clock periods, so
* that it holds exactly one timer clock.
tran 1n $&tto 0 10n

let last = length(time) - 1
if time[last] < tto - 1e-9
  echo "idle_logic: the transient stopped early"
  quit 1
end

let half = level / 2
let supply = -v(vdds) * i(vdd_src)
let into_clock = (i(vclk_meter) + abs(i(vclk_meter))) / 2
let power_w = -1
let clock_a = -1
let valid_max = -1
let event_max = -1
let event_hold = -1
let timer_max = -1
let event_last = -1
meas tran power_w avg supply from=$&tfrom to=$&tto
meas tran clock_a avg into_clock from=$&tfrom to=$&tto
meas tran valid_max max v(valid) from=$&tfrom to=$&tto
meas tran event_max max v(xlogic.clk_event) from=$&tfrom to=$&tto
meas tran event_hold max v(xlogic.clk_event) from=1u to=5u
meas tran timer_max max v(xlogic.clk_timer) from=$&tfrom to=$&tto
meas tran event_last when v(xlogic.clk_event)=$&half fall=last

if (power_w < 0) | (clock_a < 0) | (valid_max < 0) | (event_max < 0) | (event_hold < 0) | (timer_max < 0) | (event_last < 0)
  echo "idle_logic: a measurement failed"
  quit 1
end
if event_hold < half
  echo "idle_logic: the event clock did not run through the hold"
  quit 1
end
if (valid_max > half) | (event_max > half)
  echo "idle_logic: the event domain is not idle in the window"
  quit 1
end
if timer_max < half
  echo "idle_logic: the timer clock did not run in the window"
  quit 1
end

let power_uw = power_w * 1e6
let clock_uw = clock_a * level * 1e6
print power_uw
print clock_uw
let event_last_us = event_last * 1e6
print event_last_us
.endc
.end
