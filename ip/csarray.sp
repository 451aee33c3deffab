* csarray.sp
* ============================================================================
* csarray.sp -- differential charge-sharing array
* ============================================================================
* Performance, schematic with estimated plate and wire loads, triangle
* testbench, clean-clone CI run of commit 9e18405
*   unit capacitor        100 fF     cap_cmim 8.11 um x 8.11 um
*   input coupling        900 fF     nine units, input on the bottom plate
*   injection plate       100 fF     94 fF unit and about 6 fF of parasitics
*   node gain g           0.82       tt, 0.80 at fast, with one comparator gate
*   mean step             10.95 mV   input-referred at 20 mV/us, tt
*   step spread           0.006 LSB  tt and fast
* Every switch is the same minimum transmission gate, so the channel charge
* that S1 leaves on node X when it closes cancels what S2 or S3 left on
* plate A when it opened. The PMOS half is nearly off at 0.3 to 0.4 V and
* mainly cancels the NMOS gate feedthrough.

.subckt csarray INP INN XP XN S1 S1B S2P S2PB S3P S3PB S2N S2NB S3N S3NB VH VL VDD VSS

* ----------------------------------------------------------------------------
* P half
* ----------------------------------------------------------------------------

* input coupling, nine units
xcp1 XP INP cap_cmim w=8.11u l=8.11u
xcp2 XP INP cap_cmim w=8.11u l=8.11u
xcp3 XP INP cap_cmim w=8.11u l=8.11u
xcp4 XP INP cap_cmim w=8.11u l=8.11u
xcp5 XP INP cap_cmim w=8.11u l=8.11u
xcp6 XP INP cap_cmim w=8.11u l=8.11u
xcp7 XP INP cap_cmim w=8.11u l=8.11u
xcp8 XP INP cap_cmim w=8.11u l=8.11u
xcp9 XP INP cap_cmim w=8.11u l=8.11u

* injection unit
* 94 fF of MIM and about 6 fF of plate wiring and switch junctions make the
* 100 fF that is shared with node X.
xcpi PLATEP VSS cap_cmim w=7.86u l=7.86u

* S1, node to plate
xs1pn XP S1  PLATEP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum, low gate leakage on X
xs1pp XP S1B PLATEP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum, cancels NMOS feedthrough

* S2, plate to V_L
xs2pn PLATEP S2P  VL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ equal to S1 for charge cancellation
xs2pp PLATEP S2PB VL VDD sg13_lv_pmos w=0.15u l=0.13u ng=1  $ equal to S1

* S3, plate to V_H
xs3pn PLATEP S3P  VH VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ equal to S1 for charge cancellation
xs3pp PLATEP S3PB VH VDD sg13_lv_pmos w=0.15u l=0.13u ng=1  $ equal to S1

* ----------------------------------------------------------------------------
* N half
* ----------------------------------------------------------------------------

* input coupling, nine units
xcn1 XN INN cap_cmim w=8.11u l=8.11u
xcn2 XN INN cap_cmim w=8.11u l=8.11u
xcn3 XN INN cap_cmim w=8.11u l=8.11u
xcn4 XN INN cap_cmim w=8.11u l=8.11u
xcn5 XN INN cap_cmim w=8.11u l=8.11u
xcn6 XN INN cap_cmim w=8.11u l=8.11u
xcn7 XN INN cap_cmim w=8.11u l=8.11u
xcn8 XN INN cap_cmim w=8.11u l=8.11u
xcn9 XN INN cap_cmim w=8.11u l=8.11u

* injection unit
xcni PLATEN VSS cap_cmim w=7.86u l=7.86u

* S1, node to plate
xs1nn XN S1  PLATEN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum, low gate leakage on X
xs1np XN S1B PLATEN VDD sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum, cancels NMOS feedthrough

* S2, plate to V_L
xs2nn PLATEN S2N  VL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ equal to S1 for charge cancellation
xs2np PLATEN S2NB VL VDD sg13_lv_pmos w=0.15u l=0.13u ng=1  $ equal to S1

* S3, plate to V_H
xs3nn PLATEN S3N  VH VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ equal to S1 for charge cancellation
xs3np PLATEN S3NB VH VDD sg13_lv_pmos w=0.15u l=0.13u ng=1  $ equal to S1

* ----------------------------------------------------------------------------
* Plate and wire estimates, until extraction
* ----------------------------------------------------------------------------

* bottom plates (Metal5) to substrate, about 1 fF a unit
cbp_inp  INP    VSS 9f
cbp_inn  INN    VSS 9f
* top-plate routing across ten units
cw_xp    XP     VSS 10f
cw_xn    XN     VSS 10f
cw_platep PLATEP VSS 5f
cw_platen PLATEN VSS 5f
* switch gate lines
cw_s1    S1     VSS 5f
cw_s1b   S1B    VSS 5f
cw_s2p   S2P    VSS 5f
cw_s2pb  S2PB   VSS 5f
cw_s3p   S3P    VSS 5f
cw_s3pb  S3PB   VSS 5f
cw_s2n   S2N    VSS 5f
cw_s2nb  S2NB   VSS 5f
cw_s3n   S3N    VSS 5f
cw_s3nb  S3NB   VSS 5f

.ends csarray
