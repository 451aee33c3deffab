* decoder.sp
* ============================================================================
* decoder.sp -- self-timed event sequencer for the switch arrays
* ============================================================================

* ----------------------------------------------------------------------------
* Biased delay cell
* ----------------------------------------------------------------------------
* OUT rises a delay after IN rises and falls within a nanosecond of IN
* falling. The ramp is discharged by a copy of I_REF and sensed by an
* inverter whose trip sits near V_thn. The travel from VDD down to V_thn
* shrinks at the slow corner and grows at the fast one, which offsets part of
* the spread of the bias current over the corners.

.subckt delay_cell IN OUT VBN VDD VSS units=1 cap=2u
xreset   ramp   IN     VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1         $ recharges the ramp within 1 ns
xstart   ramp   IN     sink   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1         $ series switch, small drop at 1 uA
xstarve  sink   VBN    VSS    VSS  sg13_lv_nmos w=1u    l=4u    ng=1 m={units} $ I_REF units, same device as the bias diode
xcap     ramp   VSS    cap_cmim w={cap} l={cap}
xsense_p OUT    ramp   VDD    VDD  sg13_lv_pmos w=0.15u l=0.5u  ng=1         $ weak, puts the trip near V_thn
xsense_n OUT    ramp   VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1         $ strong against xsense_p

* wire estimates
cw_ramp  ramp   VSS    5f
cw_sink  sink   VSS    5f
cw_out   OUT    VSS    5f
.ends delay_cell

.subckt decoder INC DEC RESET_N VBN RST S1 S1B PRE_UP PRE_UPB PRE_DN PRE_DNB EV_UP EV_DN VDD VSS

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* change_b = !(INC + DEC)
xchange_pa  change_mid  INC         VDD         VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ series pair
xchange_pb  change_b    DEC         change_mid  VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ series pair
xchange_na  change_b    INC         VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xchange_nb  change_b    DEC         VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum

* reset, active high
xreset_p    reset       RESET_N     VDD         VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ minimum logic
xreset_n    reset       RESET_N     VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum logic

* direction latch, up = !(DEC + down_b), down_b = !(INC + up)
* It follows the comparators, which RST holds low through an event, so the
* direction is fixed from the first edge on. DEC wins when both are high.
xup_pa      up_mid      DEC         VDD         VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ series pair
xup_pb      up          down_b      up_mid      VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ series pair
xup_na      up          DEC         VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xup_nb      up          down_b      VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xdownb_pa   downb_mid   INC         VDD         VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ series pair
xdownb_pb   down_b      up          downb_mid   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ series pair
xdownb_na   down_b      INC         VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xdownb_nb   down_b      up          VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xdown_p     down        up          VDD         VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ minimum logic
xdown_n     down        up          VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum logic

* ----------------------------------------------------------------------------
* Event latch
* ----------------------------------------------------------------------------
* busy is set by a low change_b and cleared through clear_b at the end of
* the sequence. RST has pulled both comparators low long before then, so
* only a fresh rising edge after RST release starts the next event.

* clear_b = !(done + reset)
xclear_pa   clear_mid   done        VDD         VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ series pair
xclear_pb   clear_b     reset       clear_mid   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ series pair
xclear_na   clear_b     done        VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xclear_nb   clear_b     reset       VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum

* busy = !(change_b . busy_b), busy_b = !(busy . clear_b)
xbusy_pa    busy        change_b    VDD         VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ minimum logic
xbusy_pb    busy        busy_b      VDD         VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ minimum logic
xbusy_na    busy        change_b    busy_mid    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ series pair
xbusy_nb    busy_mid    busy_b      VSS         VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ series pair
xbusyb_pa   busy_b      busy        VDD         VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ minimum logic
xbusyb_pb   busy_b      clear_b     VDD         VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ minimum logic
xbusyb_na   busy_b      busy        busyb_mid   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ series pair
xbusyb_nb   busyb_mid   clear_b     VSS         VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ series pair

* ----------------------------------------------------------------------------
* Phase chain
* ----------------------------------------------------------------------------
* Each cell starts when the one before it has elapsed, and the whole chain
* clears in about 3 ns once busy falls.
*       in           out          bias  supply       I_REF units  ramp plate
xgap1   busy         gap1_end     VBN   VDD  VSS     delay_cell   units=3  cap=1.65u $ S1 open to precharge, 3 ns at fast and 1.08 V
xcharge gap1_end     charge_end   VBN   VDD  VSS     delay_cell   units=2  cap=2.4u  $ precharge length, 10 ns at fast and 1.08 V
xgap2   charge_end   gap2_end     VBN   VDD  VSS     delay_cell   units=3  cap=1.5u  $ precharge open to S1 closing
xhold   gap2_end     done         VBN   VDD  VSS     delay_cell   units=1  cap=2u    $ S1 closing to RST release, strobe of 40 ns at fast and 1.08 V

* precharge window, pre_b = !(gap1_end . !charge_end)
xchargeb_p  charge_end_b charge_end VDD         VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ minimum logic
xchargeb_n  charge_end_b charge_end VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum logic
xpreb_pa    pre_b       gap1_end    VDD         VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ minimum logic
xpreb_pb    pre_b       charge_end_b VDD        VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ minimum logic
xpreb_na    pre_b       gap1_end    preb_mid    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ series pair
xpreb_nb    preb_mid    charge_end_b VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ series pair

* ----------------------------------------------------------------------------
* Switch lines
* ----------------------------------------------------------------------------
* S1 and the two precharge lines each drive one switch on both halves. PRE_UP
* closes S2P and S3N, PRE_DN closes S3P and S2N. Every NMOS line falls
* through a single 0.3 um NMOS or an equal stack, so S1 closing and a
* precharge switch opening see the same edge and their channel charges
* cancel. In reset S1 and PRE_UP are closed.

* S1B = !(busy_b + gap2_end), open from busy until gap2 has elapsed
xs1b_pa     s1b_mid     busy_b      VDD         VDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ series pair, twice the line PMOS
xs1b_pb     S1B         gap2_end    s1b_mid     VDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ series pair
xs1b_na     S1B         busy_b      VSS         VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ line driver
xs1b_nb     S1B         gap2_end    VSS         VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ line driver
xs1_p       S1          S1B         VDD         VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ line driver
xs1_n       S1          S1B         VSS         VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ line driver

* PRE_UP = !((pre_b + down) . reset_late_b)
* reset_late_b follows RESET_N by two gates, so PRE_UP closes one gate after
* PRE_DN opens when reset is asserted during a down precharge.
xrlate_p    reset_late_b reset      VDD         VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ minimum logic
xrlate_n    reset_late_b reset      VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum logic
xpreu_pa    preu_mid    pre_b       VDD         VDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ series pair
xpreu_pb    PRE_UP      down        preu_mid    VDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ series pair
xpreu_pc    PRE_UP      reset_late_b VDD        VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ reset path
xpreu_na    PRE_UP      pre_b       preu_low    VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ with xpreu_nc, equal to the 0.3 um line NMOS
xpreu_nb    PRE_UP      down        preu_low    VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ with xpreu_nc, equal to the 0.3 um line NMOS
xpreu_nc    preu_low    reset_late_b VSS        VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ series with either input
xpreub_p    PRE_UPB     PRE_UP      VDD         VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ line driver
xpreub_n    PRE_UPB     PRE_UP      VSS         VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ line driver

* PRE_DN = !(pre_b + up + reset)
xpred_pa    pred_mid1   pre_b       VDD         VDD  sg13_lv_pmos w=1.8u  l=0.13u ng=1  $ stack of three
xpred_pb    pred_mid2   up          pred_mid1   VDD  sg13_lv_pmos w=1.8u  l=0.13u ng=1  $ stack of three
xpred_pc    PRE_DN      reset       pred_mid2   VDD  sg13_lv_pmos w=1.8u  l=0.13u ng=1  $ stack of three
xpred_na    PRE_DN      pre_b       VSS         VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ line driver
xpred_nb    PRE_DN      up          VSS         VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ line driver
xpred_nc    PRE_DN      reset       VSS         VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ line driver
xpredb_p    PRE_DNB     PRE_DN      VDD         VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ line driver
xpredb_n    PRE_DNB     PRE_DN      VSS         VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ line driver

* ----------------------------------------------------------------------------
* Comparator reset and strobes
* ----------------------------------------------------------------------------

* RST = busy + reset, two inverters behind S1 opening
* The lag keeps the comparators' reset kick off plate A, where the
* precharge would lose it.
xrsta_pa    rst_a       busy_b      VDD         VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ minimum logic
xrsta_pb    rst_a       RESET_N     VDD         VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ minimum logic
xrsta_na    rst_a       busy_b      rsta_mid    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ series pair
xrsta_nb    rsta_mid    RESET_N     VSS         VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ series pair
xrstb_p     rst_b       rst_a       VDD         VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ minimum logic
xrstb_n     rst_b       rst_a       VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum logic
xrst_p      RST         rst_b       VDD         VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ line driver, both comparators
xrst_n      RST         rst_b       VSS         VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ line driver

* EV_UP = !(busy_b + down), EV_DN = !(busy_b + up)
xevu_pa     evu_mid     busy_b      VDD         VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ series pair
xevu_pb     EV_UP       down        evu_mid     VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ series pair
xevu_na     EV_UP       busy_b      VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xevu_nb     EV_UP       down        VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xevd_pa     evd_mid     busy_b      VDD         VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ series pair
xevd_pb     EV_DN       up          evd_mid     VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ series pair
xevd_na     EV_DN       busy_b      VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xevd_nb     EV_DN       up          VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum

* ----------------------------------------------------------------------------
* Wire estimates, until extraction
* ----------------------------------------------------------------------------

cw_change_mid    change_mid    VSS 5f
cw_change_b      change_b      VSS 5f
cw_reset         reset         VSS 5f
cw_up_mid        up_mid        VSS 5f
cw_up            up            VSS 5f
cw_downb_mid     downb_mid     VSS 5f
cw_down_b        down_b        VSS 5f
cw_down          down          VSS 5f
cw_clear_mid     clear_mid     VSS 5f
cw_clear_b       clear_b       VSS 5f
cw_busy          busy          VSS 5f
cw_busy_mid      busy_mid      VSS 5f
cw_busy_b        busy_b        VSS 5f
cw_busyb_mid     busyb_mid     VSS 5f
cw_charge_end_b  charge_end_b  VSS 5f
cw_pre_b         pre_b         VSS 5f
cw_preb_mid      preb_mid      VSS 5f
cw_s1b_mid       s1b_mid       VSS 5f
cw_reset_late_b  reset_late_b  VSS 5f
cw_preu_mid      preu_mid      VSS 5f
cw_preu_low      preu_low      VSS 5f
cw_pred_mid1     pred_mid1     VSS 5f
cw_pred_mid2     pred_mid2     VSS 5f
cw_rst_a         rst_a         VSS 5f
cw_rsta_mid      rsta_mid      VSS 5f
cw_rst_b         rst_b         VSS 5f
cw_evu_mid       evu_mid       VSS 5f
cw_evd_mid       evd_mid       VSS 5f

.ends decoder
