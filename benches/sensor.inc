* sensor.inc
* ============================================================================
* sensor.inc -- differential sensor waveform from six points
* ============================================================================
* The sensor holds x0 until ta, then runs through xb at tb, xc at tc and xd at
* td, and holds xd to te. Runs move the points with alterparam.
.param x0=0 ta=7u tb=27u xb=20m tc=28u xc=20m td=29u xd=20m te=30u
vsp sensp 0 PWL(0 {vcm+x0/2} {ta} {vcm+x0/2} {tb} {vcm+xb/2} {tc} {vcm+xc/2} {td} {vcm+xd/2} {te} {vcm+xd/2})
vsn sensn 0 PWL(0 {vcm-x0/2} {ta} {vcm-x0/2} {tb} {vcm-xb/2} {tc} {vcm-xc/2} {td} {vcm-xd/2} {te} {vcm-xd/2})
