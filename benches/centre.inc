* centre.inc
* ============================================================================
* centre.inc -- window edges and centre from the reset point
* ============================================================================
* Two runs from the same reset approach an INC and a DEC at 1 mV/us. The
* control variable origin (the input at reset) must be set before this block,
* which leaves the input-referred centre and width in centre and window.
.control
let edge = $origin + 20m
set edge = "$&edge"
alterparam x0=$origin
alterparam xb=$edge
alterparam xc=$edge
alterparam xd=$edge
reset
tran 1n 27u 0 0.2n
let xdiff = v(vinp) - v(vinn)
meas tran xinc find xdiff when v(ev_up)=0.5 rise=1 from=7u
set xinc = "$&xinc"

let edge = $origin - 20m
set edge = "$&edge"
alterparam xb=$edge
alterparam xc=$edge
alterparam xd=$edge
reset
tran 1n 27u 0 0.2n
let xdiff = v(vinp) - v(vinn)
meas tran xdec find xdiff when v(ev_dn)=0.5 rise=1 from=7u
set xdec = "$&xdec"

let centre = ($xinc + $xdec)/2
let window = $xinc - $xdec
set centre = "$&centre"
set window = "$&window"
print centre window
.endc
