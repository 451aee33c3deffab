* csarray.sp
* ============================================================================
* csarray.sp -- differential charge-sharing array
* ============================================================================
* Every switch is the same minimum transmission gate, so the channel charge
* that S1 leaves on node X when it closes cancels what S2 or S3 left on
* plate A when it opened. The PMOS half is nearly off at 0.3 to 0.4 V and
* mainly cancels the NMOS gate feedthrough. PRE_UP closes S2P and S3N,
* PRE_DN closes S3P and S2N.
* Each PMOS half sits in its own n-well, tied to node X or to its reference.
* A p+ diffusion on the floating node in a well at VDD leaks at its gate edge
* at 100 C, several times what the NMOS half leaks.

.subckt csarray INP INN XP XN S1 S1B PRE_UP PRE_UPB PRE_DN PRE_DNB VH VL VDD VSS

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
* 90 fF of MIM and the plate wiring and switch junctions of the drawn
* array, about 10 fF, make the 100 fF that is shared with node X.
xcpi PLATEP VSS cap_cmim w=7.68u l=7.68u

* S1, node to plate
xs1pn XP S1  PLATEP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum, low gate leakage on X
xs1pp XP S1B PLATEP XP sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum, cancels NMOS feedthrough

* S2, plate to V_L
xs2pn PLATEP PRE_UP  VL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ equal to S1 for charge cancellation
xs2pp PLATEP PRE_UPB VL VL sg13_lv_pmos w=0.15u l=0.13u ng=1  $ equal to S1

* S3, plate to V_H
xs3pn PLATEP PRE_DN  VH VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ equal to S1 for charge cancellation
xs3pp PLATEP PRE_DNB VH VH sg13_lv_pmos w=0.15u l=0.13u ng=1  $ equal to S1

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
xcni PLATEN VSS cap_cmim w=7.68u l=7.68u

* S1, node to plate
xs1nn XN S1  PLATEN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum, low gate leakage on X
xs1np XN S1B PLATEN XN sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum, cancels NMOS feedthrough

* S2, plate to V_L
xs2nn PLATEN PRE_DN  VL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ equal to S1 for charge cancellation
xs2np PLATEN PRE_DNB VL VL sg13_lv_pmos w=0.15u l=0.13u ng=1  $ equal to S1

* S3, plate to V_H
xs3nn PLATEN PRE_UP  VH VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ equal to S1 for charge cancellation
xs3np PLATEN PRE_UPB VH VH sg13_lv_pmos w=0.15u l=0.13u ng=1  $ equal to S1

.ends csarray
