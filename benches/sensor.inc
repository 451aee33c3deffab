* sensor.inc
* ============================================================================
* sensor.inc -- differential sensor source at a 0.6 V common mode
* ============================================================================
* The differential input is the PWL of vsx, which the runs rewrite with alter,
* also while a run is paused. The two halves follow it at plus and minus one
* half about vcm.
vsx      sensx  0      PWL(0 0 1 0)
vcm_src  sensc  0      {vcm}
esp      sensp  sensc  sensx  0   0.5
esn      sensn  sensc  sensx  0  -0.5
