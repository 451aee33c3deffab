* seacross.sp
* ============================================================================
* seacross.sp -- converter core, top netlist
* ============================================================================
.include csarray.sp
.include comparator.sp
.include bias.sp
.include decoder.sp
.include cmservo.sp

.subckt seacross VINP VINN VREF VH VL RESET_N INC DEC EV_UP EV_DN VDD VSS

* arrays
xarray VINP VINN XP XN S1 S1B PRE_UP PRE_UPB PRE_DN PRE_DNB VH VL VDD VSS csarray

* comparators, INC on the P half and DEC on the N half
xcmpp XP VREF INC RST VBP VBN VDD VSS comparator
xcmpn XN VREF DEC RST VBP VBN VDD VSS comparator

* bias
xbias VBP VBN VDD VSS bias

* node sum
xservo XP XN VH VL VBP VBN RESET_N GSERVO GSERVO VDD VSS cmservo
cw_gservo GSERVO VSS 5f

* sequencing
xdecoder INC DEC RESET_N VBN RST S1 S1B PRE_UP PRE_UPB PRE_DN PRE_DNB EV_UP EV_DN VDD VSS decoder

.ends seacross
