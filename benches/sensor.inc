* sensor.inc
* ============================================================================
* sensor.inc -- differential sensor waveform from six points
* ============================================================================
* The sensor holds x0 until ta, then runs through xb at tb, xc at tc and xd at
* td, and holds xd to te. Runs move the points with alterparam, or with alter
* while a run is paused.
.param x0=0 ta=6u tb=36u xb=30m tc=37u xc=30m td=38u xd=30m te=39u
.csparam vcm={vcm}
vsp sensp 0 PWL(0 {vcm+x0/2} {ta} {vcm+x0/2} {tb} {vcm+xb/2} {tc} {vcm+xc/2} {td} {vcm+xd/2} {te} {vcm+xd/2})
vsn sensn 0 PWL(0 {vcm-x0/2} {ta} {vcm-x0/2} {tb} {vcm-xb/2} {tc} {vcm-xc/2} {td} {vcm-xd/2} {te} {vcm-xd/2})
