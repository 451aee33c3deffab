decoder testbench
* decoder.sp
* ============================================================================
* decoder.sp -- event sequence, phase timing and fresh-edge start
* ============================================================================
.include ../ip/decoder.sp
.include ../ip/csarray.sp
.include ../ip/bias.sp
.include ../ip/comparator.sp
.csparam vsupply={vdd}

* supplies ramped over 1 us, bias settled by 5 us
vdd      vdd      0        pwl(0 0 1u {vdd})
vdd_dec  vdd_dec  0        pwl(0 0 1u {vdd})
xbias    vbp      vbn      vdd      0        bias

* start-up reset, released at 5.5 us, and asserted again at 7.014 us in the
* precharge of a down event
vreset   reset_src 0       pwl(0 0 5.5u 0 5.501u {vdd} 7.014u {vdd} 7.015u 0 7.2u 0 7.201u {vdd})
rreset   reset_src reset_n 1k

* comparator outputs: INC falls 15 ns after it rises, as a comparator does
* once RST reaches it, then DEC likewise, then INC held through a whole event
vinc     inc_src  0        pwl(0 0 6u 0 6.001u {vdd} 6.015u {vdd} 6.016u 0 6.6u 0 6.601u {vdd} 6.9u {vdd} 6.901u 0)
rinc     inc_src  inc      1k
vdec     dec_src  0        pwl(0 0 6.3u 0 6.301u {vdd} 6.315u {vdd} 6.316u 0 7u 0 7.001u {vdd} 7.015u {vdd} 7.016u 0)
rdec     dec_src  dec      1k

xdut     inc dec reset_n vbn rst s1 s1b pre_up pre_upb pre_dn pre_dnb ev_up ev_dn vdd_dec 0 decoder

* array load, nodes held at their working levels
vinp     inp_src  0        0.6
rinp     inp_src  inp      10k
vinn     inn_src  0        0.6
rinn     inn_src  inn      10k
vh       vh       0        {vref + vstep/2}
vl       vl       0        {vref - vstep/2}
xarray   inp inn xp xn s1 s1b pre_up pre_upb pre_dn pre_dnb vh vl vdd 0 csarray

* both comparators on RST, inputs held 50 mV below V_REF
vref     vref     0        {vref}
vxp      xp_hold  0        {vref - 0.05}
vxn      xn_hold  0        {vref - 0.05}
xcmpp    xp_hold  vref     cmp_outp rst      vbp      vbn      vdd      0        comparator
xcmpn    xn_hold  vref     cmp_outn rst      vbp      vbn      vdd      0        comparator
cl_outp  cmp_outp 0        5f
cl_outn  cmp_outn 0        5f

* logic inputs
cl_evup  ev_up    0        5f
cl_evdn  ev_dn    0        5f

.control
tran 0.1n 7.3u 0 1n
let vmid = vsupply/2
let vlow = 0.1*vsupply
let vhigh = 0.9*vsupply

* ----------------------------------------------------------------------------
* Reset state
* ----------------------------------------------------------------------------

let s1_min = 0
let s1b_max = 0
let up_min = 0
let upb_max = 0
let dn_max = 0
let dnb_min = 0
let rst_min = 0
let evup_max = 0
let evdn_max = 0
meas tran s1_min   min v(s1)      from=1.5u to=5.45u
meas tran s1b_max  max v(s1b)     from=1.5u to=5.45u
meas tran up_min   min v(pre_up)  from=1.5u to=5.45u
meas tran upb_max  max v(pre_upb) from=1.5u to=5.45u
meas tran dn_max   max v(pre_dn)  from=1.5u to=5.45u
meas tran dnb_min  min v(pre_dnb) from=1.5u to=5.45u
meas tran rst_min  min v(rst)     from=1.5u to=5.45u
meas tran evup_max max v(ev_up)   from=1.5u to=5.45u
meas tran evdn_max max v(ev_dn)   from=1.5u to=5.45u
let closed_ok = (s1_min gt vhigh) & (up_min gt vhigh) & (s1b_max lt vlow) & (upb_max lt vlow)
let open_ok = (dn_max lt vlow) & (dnb_min gt vhigh)
let flag_ok = (rst_min gt vhigh) & (evup_max lt vlow) & (evdn_max lt vlow)
let reset_ok = closed_ok & open_ok & flag_ok
print reset_ok

* ----------------------------------------------------------------------------
* Phase timing of the three events
* ----------------------------------------------------------------------------
* Events 1 and 3 are up (PRE_UP), event 2 is down (PRE_DN). Each precharge
* line drives the switches of both halves, so its edges stand for both.

let loop_ns = 0
let event_ns = 0
let gap1_ns = 1e3
let gap2_ns = 1e3
let precharge_ns = 1e3
let rst_lag_ns = 1e3
let hold_ns = 1e3
let up_found = 0
let dn_found = 0
let k = 1
while k le 3
  if k eq 1
    let tstart = 5.95e-6
  end
  if k eq 2
    let tstart = 6.25e-6
  end
  if k eq 3
    let tstart = 6.55e-6
  end
  let t_change = -1
  let t_s1_fall = -1
  let t_s1_rise = -1
  let t_s1b_rise = -1
  let t_s1b_fall = -1
  let t_a_rise = -1
  let t_a_fall = -1
  let t_b_rise = -1
  let t_b_fall = -1
  let t_ev_rise = -1
  let t_ev_fall = -1
  let t_rst_rise = -1
  let t_rst_fall = -1
  let t_strobe_rise = -1
  let t_strobe_fall = -1
  if k eq 2
    meas tran t_change  when v(dec)=$&vmid   rise=1 td=$&tstart
    meas tran t_a_rise  when v(pre_dn)=$&vmid  rise=1 td=$&tstart
    meas tran t_a_fall  when v(pre_dn)=$&vmid  fall=1 td=$&tstart
    meas tran t_b_rise  when v(pre_dnb)=$&vmid fall=1 td=$&tstart
    meas tran t_b_fall  when v(pre_dnb)=$&vmid rise=1 td=$&tstart
    meas tran t_ev_rise when v(ev_dn)=$&vmid rise=1 td=$&tstart
    meas tran t_ev_fall when v(ev_dn)=$&vmid fall=1 td=$&tstart
    meas tran t_strobe_rise when v(ev_dn)=0.5 rise=1 td=$&tstart
    meas tran t_strobe_fall when v(ev_dn)=0.5 fall=1 td=$&tstart
  else
    meas tran t_change  when v(inc)=$&vmid   rise=1 td=$&tstart
    meas tran t_a_rise  when v(pre_up)=$&vmid  rise=1 td=$&tstart
    meas tran t_a_fall  when v(pre_up)=$&vmid  fall=1 td=$&tstart
    meas tran t_b_rise  when v(pre_upb)=$&vmid fall=1 td=$&tstart
    meas tran t_b_fall  when v(pre_upb)=$&vmid rise=1 td=$&tstart
    meas tran t_ev_rise when v(ev_up)=$&vmid rise=1 td=$&tstart
    meas tran t_ev_fall when v(ev_up)=$&vmid fall=1 td=$&tstart
    meas tran t_strobe_rise when v(ev_up)=0.5 rise=1 td=$&tstart
    meas tran t_strobe_fall when v(ev_up)=0.5 fall=1 td=$&tstart
  end
  meas tran t_s1_fall when v(s1)=$&vmid fall=1 td=$&tstart
  meas tran t_s1_rise when v(s1)=$&vmid rise=1 td=$&tstart
  meas tran t_s1b_rise when v(s1b)=$&vmid rise=1 td=$&tstart
  meas tran t_s1b_fall when v(s1b)=$&vmid fall=1 td=$&tstart
  meas tran t_rst_rise when v(rst)=$&vmid rise=1 td=$&tstart
  meas tran t_rst_fall when v(rst)=$&vmid fall=1 td=$&tstart
  let found = (t_change gt 0) & (t_s1_fall gt 0) & (t_s1_rise gt 0) & (t_s1b_rise gt 0) & (t_s1b_fall gt 0) & (t_a_rise gt 0) & (t_a_fall gt 0) & (t_b_rise gt 0) & (t_b_fall gt 0) & (t_ev_rise gt 0) & (t_ev_fall gt 0) & (t_rst_rise gt 0) & (t_rst_fall gt 0)
  if found eq 0
    echo "decoder: event $&k incomplete"
    let loop_ns = 1e3
    let event_ns = 1e3
    let gap1_ns = -1
    let gap2_ns = -1
    let precharge_ns = -1
    let rst_lag_ns = -1
    let hold_ns = -1
  else
    * S1 counts as open once both halves are off and as closed once either
    * half conducts.
    let s1_open = t_s1_fall
    if t_s1b_rise gt s1_open
      let s1_open = t_s1b_rise
    end
    let s1_close = t_s1_rise
    if t_s1b_fall lt s1_close
      let s1_close = t_s1b_fall
    end
    let loop = (s1_close - t_change)*1e9
    let width = (t_ev_fall - t_ev_rise)*1e9
    let first_on = t_a_rise
    if t_b_rise lt first_on
      let first_on = t_b_rise
    end
    let last_off = t_a_fall
    if t_b_fall gt last_off
      let last_off = t_b_fall
    end
    let gap1 = (first_on - s1_open)*1e9
    let gap2 = (s1_close - last_off)*1e9
    let charge = (t_a_fall - t_a_rise)*1e9
    if (t_b_fall - t_b_rise)*1e9 lt charge
      let charge = (t_b_fall - t_b_rise)*1e9
    end
    if loop gt loop_ns
      let loop_ns = loop
    end
    if width gt event_ns
      let event_ns = width
    end
    if gap1 lt gap1_ns
      let gap1_ns = gap1
    end
    if gap2 lt gap2_ns
      let gap2_ns = gap2
    end
    if charge lt precharge_ns
      let precharge_ns = charge
    end
    let lag = (t_rst_rise - t_s1_fall)*1e9
    if lag lt rst_lag_ns
      let rst_lag_ns = lag
    end
    let hold = (t_rst_fall - s1_close)*1e9
    if hold lt hold_ns
      let hold_ns = hold
    end

    * First up and first down event, each from its own input edge
    if (t_strobe_rise gt 0) & (t_strobe_fall gt 0)
      if k eq 1
        let up_found = 1
        let up_strobe_ns = (t_strobe_rise - t_change)*1e9
        let up_open_ns = (s1_open - t_change)*1e9
        let up_close_ns = (s1_close - t_change)*1e9
        let up_release_ns = (t_rst_fall - t_change)*1e9
        let up_strobe_end_ns = (t_strobe_fall - t_change)*1e9
      end
      if k eq 2
        let dn_found = 1
        let dn_strobe_ns = (t_strobe_rise - t_change)*1e9
        let dn_open_ns = (s1_open - t_change)*1e9
        let dn_close_ns = (s1_close - t_change)*1e9
        let dn_release_ns = (t_rst_fall - t_change)*1e9
        let dn_strobe_end_ns = (t_strobe_fall - t_change)*1e9
      end
    end
  end
  let k = k + 1
end
print loop_ns event_ns gap1_ns gap2_ns precharge_ns rst_lag_ns hold_ns

* ----------------------------------------------------------------------------
* Events on the held input
* ----------------------------------------------------------------------------
* Rising edges of either strobe from 6.55 us to 6.95 us. INC stays high to
* 6.9 us.

let up_level = v(ev_up) gt vmid
let down_level = v(ev_dn) gt vmid
let up_prev = 0
let down_prev = 0
let held_events = 0
let i = 0
let points = length(time)
while i lt points
  if (time[i] gt 6.55e-6) & (time[i] lt 6.95e-6)
    if up_level[i] gt up_prev
      let held_events = held_events + 1
    end
    if down_level[i] gt down_prev
      let held_events = held_events + 1
    end
    let up_prev = up_level[i]
    let down_prev = down_level[i]
  end
  let i = i + 1
end
let extra_events = held_events - 1
print extra_events

* ----------------------------------------------------------------------------
* Break-before-make over the whole run
* ----------------------------------------------------------------------------
* Time points with S1 closed together with a precharge line, or both
* precharge lines closed together. S1 with PRE_UP is also the reset state,
* so that pair counts only while a strobe is high.

let s1_closed = v(s1) gt vmid
let strobe = (v(ev_up) gt vmid) + (v(ev_dn) gt vmid)
let s1_down = s1_closed * (v(pre_dn) gt vmid)
let s1_up = s1_closed * strobe * (v(pre_up) gt vmid)
let halves = (v(pre_up) gt vmid) * (v(pre_dn) gt vmid)
let overlap_flags = s1_down + s1_up + halves
let overlaps = mean(overlap_flags)*length(overlap_flags)
print overlaps

* ----------------------------------------------------------------------------
* Decoder supply current
* ----------------------------------------------------------------------------

let idle_current = 0
meas tran idle_current avg i(vdd_dec) from=6.92u to=6.99u
let idle_na = -idle_current*1e9
let event_charge = 0
meas tran event_charge integ i(vdd_dec) from=5.95u to=6.15u
let event_charge_fc = -event_charge*1e15
print idle_na event_charge_fc

* ----------------------------------------------------------------------------
* Phase times of the first up and first down event
* ----------------------------------------------------------------------------
* The strobe is timed at 0.5 V, the level at which the converter benches
* count events. The rest use the definitions of the loop figure.
if (up_found eq 0) | (dn_found eq 0)
  echo "decoder: no phase times for the first up or down event"
  quit 1
end
print up_strobe_ns up_open_ns up_close_ns up_release_ns up_strobe_end_ns
print dn_strobe_ns dn_open_ns dn_close_ns dn_release_ns dn_strobe_end_ns
.endc
.end
