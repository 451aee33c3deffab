* decoder.sp
* ============================================================================
* decoder.sp -- self-timed event sequencer for the switch arrays
* ============================================================================
* Performance (schematic with wire estimates, decoder testbench)
*   figure                          tt      slow    fast
*   Change to S1 closing (ns)       31.1    38.6    24.7
*   strobe width (ns)               64.5    72.7    52.6
*   gap1, S1 open to precharge (ns) 6.03    8.35    4.66
*   gap2, precharge to S1 (ns)      6.40    8.26    5.08
*   precharge (ns)                  16.7    18.8    13.7
*   RST after S1 opens (ns)         0.24    0.42    0.16
*   idle supply current (nA)        1.6     0.25    175
*   supply charge per event (fC)    890     787     1107
* The same testbench at the supply crossings gives a 41.0 ns strobe and
* 3.8 ns gaps for fast process at 100 C and 1.08 V, and 40.0 ns to S1
* closing with an 83.9 ns strobe for slow process at 0 C and 1.32 V.
* VBN carries 20 unit gates, about 0.4 pF, and rises by about 8 mV (tt) while
* a ramp is running.

.subckt decoder INC DEC RESET_N VBN RST S1 S1B S2P S2PB S3P S3PB S2N S2NB S3N S3NB EV_UP EV_DN VDD VSS

* ----------------------------------------------------------------------------
* Input decoding
* ----------------------------------------------------------------------------

* up = INC and not DEC
xdecb_p          dec_b           DEC             VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xdecb_n          dec_b           DEC             VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic
xupb_pa          up_b            INC             VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xupb_pb          up_b            dec_b           VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xupb_na          up_b            INC             up_mid       VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xupb_nb          up_mid          dec_b           VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xup_p            up              up_b            VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xup_n            up              up_b            VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic

* change_b = !(up + DEC)
* Change is taken from up rather than from INC, so that on an INC edge up is
* already valid when the event starts and the direction latch closes.
xchange_pa       change_mid      up              VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series pair, twice the inverter PMOS
xchange_pb       change_b        DEC             change_mid   VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series pair
xchange_na       change_b        up              VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum
xchange_nb       change_b        DEC             VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum
xchange_p        change          change_b        VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xchange_n        change          change_b        VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic

* reset, active high, and its buffered complement
xreset_p         reset           RESET_N         VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xreset_n         reset           RESET_N         VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic
xresetb_p        reset_b         reset           VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xresetb_n        reset_b         reset           VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic

* ----------------------------------------------------------------------------
* Event state
* ----------------------------------------------------------------------------

* clear_b = !(done + reset)
xclearb_pa       clear_mid       done            VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series pair
xclearb_pb       clear_b         reset           clear_mid    VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series pair
xclearb_na       clear_b         done            VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum
xclearb_nb       clear_b         reset           VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum
xclear_p         clear           clear_b         VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xclear_n         clear           clear_b         VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic

* arm latch, set while Change is low, cleared at the end of every event
* arm = !(clear + arm_b)
xarm_pa          arm_mid         clear           VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series pair
xarm_pb          arm             arm_b           arm_mid      VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series pair
xarm_na          arm             clear           VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum
xarm_nb          arm             arm_b           VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum
* arm_b = !(change_b + arm)
xarmb_pa         armb_mid        change_b        VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series pair
xarmb_pb         arm_b           arm             armb_mid     VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series pair
xarmb_na         arm_b           change_b        VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum
xarmb_nb         arm_b           arm             VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum

* set_b = !(change . arm . clear_b), a rising edge of Change on an armed latch
xsetb_pa         set_b           change          VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xsetb_pb         set_b           arm             VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xsetb_pc         set_b           clear_b         VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xsetb_na         set_b           change          setb_mid1    VSS  sg13_lv_nmos w=0.45u  l=0.13u  ng=1      $ stack of three
xsetb_nb         setb_mid1       arm             setb_mid2    VSS  sg13_lv_nmos w=0.45u  l=0.13u  ng=1      $ stack of three
xsetb_nc         setb_mid2       clear_b         VSS          VSS  sg13_lv_nmos w=0.45u  l=0.13u  ng=1      $ stack of three

* busy latch, NAND pair with clear_b dominant through set_b
xbusy_pa         busy            set_b           VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xbusy_pb         busy            busy_b          VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xbusy_na         busy            set_b           busy_mid     VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xbusy_nb         busy_mid        busy_b          VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xbusyb_pa        busy_b          busy            VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xbusyb_pb        busy_b          clear_b         VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xbusyb_na        busy_b          busy            busyb_mid    VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xbusyb_nb        busyb_mid       clear_b         VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair

* event window, which closes the direction latch and gates the strobes
xeventb_p        event_b         busy            VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xeventb_n        event_b         busy            VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic
xevent_p         event           event_b         VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xevent_n         event           event_b         VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic

* direction latch, transparent between events and closed by event
xloadu_pa        load_up_b       up              VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xloadu_pb        load_up_b       event_b         VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xloadu_na        load_up_b       up              loadu_mid    VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xloadu_nb        loadu_mid       event_b         VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xloadd_pa        load_down_b     up_b            VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xloadd_pb        load_down_b     event_b         VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xloadd_na        load_down_b     up_b            loadd_mid    VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xloadd_nb        loadd_mid       event_b         VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xheldu_pa        up_held         load_up_b       VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xheldu_pb        up_held         down_held       VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xheldu_na        up_held         load_up_b       heldu_mid    VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xheldu_nb        heldu_mid       down_held       VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xheldd_pa        down_held       load_down_b     VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xheldd_pb        down_held       up_held         VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xheldd_na        down_held       load_down_b     heldd_mid    VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xheldd_nb        heldd_mid       up_held         VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair

* ----------------------------------------------------------------------------
* Delay cells
* ----------------------------------------------------------------------------
* Each cell discharges its ramp with a copy of I_REF and trips near the NMOS
* threshold. The delay runs on a rising input, and a falling input resets the
* cell in under a nanosecond. The PMOS inversion capacitor holds its charge
* only between VDD - |V_thp| and the trip, which lengthens the delay at the
* fast corner and shortens it at the slow one, against the 3 to 1 spread of
* the bias current. The switch sits above the starving device so that VBN
* sees only the small swing of the sink node.

* gap1, S1 open to precharge
xgap1_reset      gap1_ramp       busy            VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ ramp recharged within 1 ns
xgap1_start      gap1_ramp       busy            gap1_sink    VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series switch, small drop at 2 uA
xgap1_starve     gap1_sink       VBN             VSS          VSS  sg13_lv_nmos w=1u     l=4u     ng=1 m=6  $ 6 I_REF units
xgap1_cap        VDD             gap1_ramp       VDD          VDD  sg13_lv_pmos w=1.2u   l=1.2u   ng=1      $ inversion capacitor
xgap1_keep       gap1_ramp       gap1_end        VSS          VSS  sg13_lv_nmos w=0.15u  l=0.5u   ng=1      $ weak, regenerative after the trip
xgap1_sense_p    gap1_sense      gap1_ramp       VDD          VDD  sg13_lv_pmos w=0.15u  l=0.5u   ng=1      $ weak pull-up puts the trip near V_thn
xgap1_sense_n    gap1_sense      gap1_ramp       VSS          VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1      $ strong against the pull-up
xgap1_buf_p      gap1_sense_b    gap1_sense      VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xgap1_buf_n      gap1_sense_b    gap1_sense      VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic
xgap1_out_p      gap1_end        gap1_sense_b    VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xgap1_out_n      gap1_end        gap1_sense_b    VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic

* precharge length
xcharge_reset    charge_ramp     gap1_end        VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ ramp recharged within 1 ns
xcharge_start    charge_ramp     gap1_end        charge_sink  VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series switch, small drop at 2 uA
xcharge_starve   charge_sink     VBN             VSS          VSS  sg13_lv_nmos w=1u     l=4u     ng=1 m=4  $ 4 I_REF units
xcharge_cap      VDD             charge_ramp     VDD          VDD  sg13_lv_pmos w=1.7u   l=1.7u   ng=1      $ inversion capacitor, most of the ramp charge
xcharge_keep     charge_ramp     charge_end      VSS          VSS  sg13_lv_nmos w=0.15u  l=0.5u   ng=1      $ weak, regenerative after the trip
xcharge_sense_p  charge_sense    charge_ramp     VDD          VDD  sg13_lv_pmos w=0.15u  l=0.5u   ng=1      $ weak pull-up puts the trip near V_thn
xcharge_sense_n  charge_sense    charge_ramp     VSS          VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1      $ strong against the pull-up
xcharge_buf_p    charge_sense_b  charge_sense    VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xcharge_buf_n    charge_sense_b  charge_sense    VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic
xcharge_out_p    charge_end      charge_sense_b  VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xcharge_out_n    charge_end      charge_sense_b  VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic

* gap2, precharge open to S1 closing
xgap2_reset      gap2_ramp       charge_end      VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ ramp recharged within 1 ns
xgap2_start      gap2_ramp       charge_end      gap2_sink    VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series switch, small drop at 2 uA
xgap2_starve     gap2_sink       VBN             VSS          VSS  sg13_lv_nmos w=1u     l=4u     ng=1 m=6  $ 6 I_REF units
xgap2_cap        VDD             gap2_ramp       VDD          VDD  sg13_lv_pmos w=1.35u  l=1.35u  ng=1      $ inversion capacitor, covers the longer precharge-off path
xgap2_keep       gap2_ramp       gap2_end        VSS          VSS  sg13_lv_nmos w=0.15u  l=0.5u   ng=1      $ weak, regenerative after the trip
xgap2_sense_p    gap2_sense      gap2_ramp       VDD          VDD  sg13_lv_pmos w=0.15u  l=0.5u   ng=1      $ weak pull-up puts the trip near V_thn
xgap2_sense_n    gap2_sense      gap2_ramp       VSS          VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1      $ strong against the pull-up
xgap2_buf_p      gap2_sense_b    gap2_sense      VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xgap2_buf_n      gap2_sense_b    gap2_sense      VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic
xgap2_out_p      gap2_end        gap2_sense_b    VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xgap2_out_n      gap2_end        gap2_sense_b    VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic

* hold, S1 closed to RST release
xhold_reset      hold_ramp       gap2_end        VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ ramp recharged within 1 ns
xhold_start      hold_ramp       gap2_end        hold_sink    VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series switch, small drop at 2 uA
xhold_starve     hold_sink       VBN             VSS          VSS  sg13_lv_nmos w=1u     l=4u     ng=1 m=4  $ 4 I_REF units
xhold_cap        VDD             hold_ramp       VDD          VDD  sg13_lv_pmos w=2.5u   l=2.5u   ng=1      $ inversion capacitor, most of the ramp charge
xhold_keep       hold_ramp       done            VSS          VSS  sg13_lv_nmos w=0.15u  l=0.5u   ng=1      $ weak, regenerative after the trip
xhold_sense_p    hold_sense      hold_ramp       VDD          VDD  sg13_lv_pmos w=0.15u  l=0.5u   ng=1      $ weak pull-up puts the trip near V_thn
xhold_sense_n    hold_sense      hold_ramp       VSS          VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1      $ strong against the pull-up
xhold_buf_p      hold_sense_b    hold_sense      VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xhold_buf_n      hold_sense_b    hold_sense      VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic
xhold_out_p      done            hold_sense_b    VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xhold_out_n      done            hold_sense_b    VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

* precharge window, gap1 elapsed and precharge not yet elapsed
xchargeb_p       charge_end_b    charge_end      VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xchargeb_n       charge_end_b    charge_end      VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic
xpreb_pa         pre_b           gap1_end        VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xpreb_pb         pre_b           charge_end_b    VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xpreb_na         pre_b           gap1_end        preb_mid     VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xpreb_nb         preb_mid        charge_end_b    VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xpre_p           pre             pre_b           VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xpre_n           pre             pre_b           VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic

* want_up_b = !(pre . up_held + reset), S2P and S3N
xwantu_pa        wantu_mid       pre             VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series with reset
xwantu_pb        wantu_mid       up_held         VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series with reset
xwantu_pc        want_up_b       reset           wantu_mid    VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series pair
xwantu_na        want_up_b       pre             wantu_low    VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xwantu_nb        wantu_low       up_held         VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xwantu_nc        want_up_b       reset           VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum

* want_down_b = !(pre . down_held . reset_b), S3P and S2N
xwantd_pa        want_down_b     pre             VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xwantd_pb        want_down_b     down_held       VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xwantd_pc        want_down_b     reset_b         VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xwantd_na        want_down_b     pre             wantd_mid1   VSS  sg13_lv_nmos w=0.45u  l=0.13u  ng=1      $ stack of three
xwantd_nb        wantd_mid1      down_held       wantd_mid2   VSS  sg13_lv_nmos w=0.45u  l=0.13u  ng=1      $ stack of three
xwantd_nc        wantd_mid2      reset_b         VSS          VSS  sg13_lv_nmos w=0.45u  l=0.13u  ng=1      $ stack of three

* S1 is open from busy until gap2 has elapsed
xgap2b_p         gap2_end_b      gap2_end        VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xgap2b_n         gap2_end_b      gap2_end        VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic

* s1_on = !(busy . gap2_end_b + S3P + S2N)
* S1 also waits for S3P and S2N to fall. When RESET_N falls during a down
* precharge, this keeps S1 from closing onto a plate still tied to V_H or
* V_L. S2P and S3N are closed in reset anyway.
xs1on_pa         s1on_up1        busy            VDD          VDD  sg13_lv_pmos w=0.9u   l=0.13u  ng=1      $ parallel pair above a stack of two
xs1on_pb         s1on_up1        gap2_end_b      VDD          VDD  sg13_lv_pmos w=0.9u   l=0.13u  ng=1      $ parallel pair above a stack of two
xs1on_pc         s1on_up2        S3P             s1on_up1     VDD  sg13_lv_pmos w=0.9u   l=0.13u  ng=1      $ stack of three
xs1on_pd         s1_on           S2N             s1on_up2     VDD  sg13_lv_pmos w=0.9u   l=0.13u  ng=1      $ stack of three
xs1on_na         s1_on           busy            s1on_mid     VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xs1on_nb         s1on_mid        gap2_end_b      VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xs1on_nc         s1_on           S3P             VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum
xs1on_nd         s1_on           S2N             VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum

* ----------------------------------------------------------------------------
* Break-before-make pairs
* ----------------------------------------------------------------------------
* S2 and S3 of one half each wait for the other line to fall, which keeps
* them apart when RESET_N falls during a precharge.

* S2P on = want_up and S3P low
xs2pon_pa        s2pon_mid       want_up_b       VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series pair
xs2pon_pb        s2p_on          S3P             s2pon_mid    VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series pair
xs2pon_na        s2p_on          want_up_b       VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum
xs2pon_nb        s2p_on          S3P             VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum

* S3P on = want_down and S2P low
xs3pon_pa        s3pon_mid       want_down_b     VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series pair
xs3pon_pb        s3p_on          S2P             s3pon_mid    VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series pair
xs3pon_na        s3p_on          want_down_b     VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum
xs3pon_nb        s3p_on          S2P             VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum

* S3N on = want_up and S2N low
xs3non_pa        s3non_mid       want_up_b       VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series pair
xs3non_pb        s3n_on          S2N             s3non_mid    VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series pair
xs3non_na        s3n_on          want_up_b       VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum
xs3non_nb        s3n_on          S2N             VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum

* S2N on = want_down and S3N low
xs2non_pa        s2non_mid       want_down_b     VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series pair
xs2non_pb        s2n_on          S3N             s2non_mid    VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series pair
xs2non_na        s2n_on          want_down_b     VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum
xs2non_nb        s2n_on          S3N             VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum

* ----------------------------------------------------------------------------
* Line drivers
* ----------------------------------------------------------------------------
* Every switch line has the same driver, so S1 closing and S2 or S3 opening
* see the same edge rate and their channel charges cancel.

xs1b_p           S1B             s1_on           VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ line driver
xs1b_n           S1B             s1_on           VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ line driver
xs1_p            S1              S1B             VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ line driver
xs1_n            S1              S1B             VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ line driver

xs2pb_p          S2PB            s2p_on          VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ line driver
xs2pb_n          S2PB            s2p_on          VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ line driver
xs2p_p           S2P             S2PB            VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ line driver
xs2p_n           S2P             S2PB            VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ line driver

xs3pb_p          S3PB            s3p_on          VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ line driver
xs3pb_n          S3PB            s3p_on          VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ line driver
xs3p_p           S3P             S3PB            VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ line driver
xs3p_n           S3P             S3PB            VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ line driver

xs2nb_p          S2NB            s2n_on          VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ line driver
xs2nb_n          S2NB            s2n_on          VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ line driver
xs2n_p           S2N             S2NB            VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ line driver
xs2n_n           S2N             S2NB            VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ line driver

xs3nb_p          S3NB            s3n_on          VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ line driver
xs3nb_n          S3NB            s3n_on          VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ line driver
xs3n_p           S3N             S3NB            VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ line driver
xs3n_n           S3N             S3NB            VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ line driver

* RST = event + reset, to both comparators
* Two more inverters hold RST back until S1 has opened, because a reset
* kick that reaches plate A through a closed S1 is lost at the precharge.
xrstevb_p        rst_event_b     event           VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xrstevb_n        rst_event_b     event           VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic
xrstev_p         rst_event       rst_event_b     VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xrstev_n         rst_event       rst_event_b     VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic
xrstb_pa         rstb_mid        rst_event       VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series pair
xrstb_pb         rst_b           reset           rstb_mid     VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ series pair
xrstb_na         rst_b           rst_event       VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum
xrstb_nb         rst_b           reset           VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum
xrst_p           RST             rst_b           VDD          VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1      $ line driver
xrst_n           RST             rst_b           VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ line driver

* event strobes
xevub_pa         ev_up_b         event           VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xevub_pb         ev_up_b         up_held         VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xevub_na         ev_up_b         event           evub_mid     VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xevub_nb         evub_mid        up_held         VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xevu_p           EV_UP           ev_up_b         VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xevu_n           EV_UP           ev_up_b         VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic
xevdb_pa         ev_down_b       event           VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xevdb_pb         ev_down_b       down_held       VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xevdb_na         ev_down_b       event           evdb_mid     VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xevdb_nb         evdb_mid        down_held       VSS          VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1      $ series pair
xevd_p           EV_DN           ev_down_b       VDD          VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1      $ minimum logic
xevd_n           EV_DN           ev_down_b       VSS          VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1      $ minimum logic

* ----------------------------------------------------------------------------
* Wire estimates, until extraction
* ----------------------------------------------------------------------------

cw_change_mid      change_mid      VSS 5f
cw_change_b        change_b        VSS 5f
cw_change          change          VSS 5f
cw_dec_b           dec_b           VSS 5f
cw_up_mid          up_mid          VSS 5f
cw_up_b            up_b            VSS 5f
cw_up              up              VSS 5f
cw_reset           reset           VSS 5f
cw_reset_b         reset_b         VSS 5f
cw_clear_mid       clear_mid       VSS 5f
cw_clear_b         clear_b         VSS 5f
cw_clear           clear           VSS 5f
cw_arm_mid         arm_mid         VSS 5f
cw_arm             arm             VSS 5f
cw_armb_mid        armb_mid        VSS 5f
cw_arm_b           arm_b           VSS 5f
cw_setb_mid1       setb_mid1       VSS 5f
cw_setb_mid2       setb_mid2       VSS 5f
cw_set_b           set_b           VSS 5f
cw_busy_mid        busy_mid        VSS 5f
cw_busy            busy            VSS 5f
cw_busyb_mid       busyb_mid       VSS 5f
cw_busy_b          busy_b          VSS 5f
cw_event_b         event_b         VSS 5f
cw_event           event           VSS 5f
cw_loadu_mid       loadu_mid       VSS 5f
cw_load_up_b       load_up_b       VSS 5f
cw_loadd_mid       loadd_mid       VSS 5f
cw_load_down_b     load_down_b     VSS 5f
cw_heldu_mid       heldu_mid       VSS 5f
cw_up_held         up_held         VSS 5f
cw_heldd_mid       heldd_mid       VSS 5f
cw_down_held       down_held       VSS 5f
cw_gap1_ramp       gap1_ramp       VSS 5f
cw_gap1_sink       gap1_sink       VSS 5f
cw_gap1_sense      gap1_sense      VSS 5f
cw_gap1_sense_b    gap1_sense_b    VSS 5f
cw_gap1_end        gap1_end        VSS 5f
cw_charge_ramp     charge_ramp     VSS 5f
cw_charge_sink     charge_sink     VSS 5f
cw_charge_sense    charge_sense    VSS 5f
cw_charge_sense_b  charge_sense_b  VSS 5f
cw_charge_end      charge_end      VSS 5f
cw_gap2_ramp       gap2_ramp       VSS 5f
cw_gap2_sink       gap2_sink       VSS 5f
cw_gap2_sense      gap2_sense      VSS 5f
cw_gap2_sense_b    gap2_sense_b    VSS 5f
cw_gap2_end        gap2_end        VSS 5f
cw_hold_ramp       hold_ramp       VSS 5f
cw_hold_sink       hold_sink       VSS 5f
cw_hold_sense      hold_sense      VSS 5f
cw_hold_sense_b    hold_sense_b    VSS 5f
cw_done            done            VSS 5f
cw_charge_end_b    charge_end_b    VSS 5f
cw_preb_mid        preb_mid        VSS 5f
cw_pre_b           pre_b           VSS 5f
cw_pre             pre             VSS 5f
cw_wantu_mid       wantu_mid       VSS 5f
cw_wantu_low       wantu_low       VSS 5f
cw_want_up_b       want_up_b       VSS 5f
cw_wantd_mid1      wantd_mid1      VSS 5f
cw_wantd_mid2      wantd_mid2      VSS 5f
cw_want_down_b     want_down_b     VSS 5f
cw_gap2_end_b      gap2_end_b      VSS 5f
cw_s1on_mid        s1on_mid        VSS 5f
cw_s1on_up1        s1on_up1        VSS 5f
cw_s1on_up2        s1on_up2        VSS 5f
cw_s1_on           s1_on           VSS 5f
cw_s2pon_mid       s2pon_mid       VSS 5f
cw_s2p_on          s2p_on          VSS 5f
cw_s3pon_mid       s3pon_mid       VSS 5f
cw_s3p_on          s3p_on          VSS 5f
cw_s3non_mid       s3non_mid       VSS 5f
cw_s3n_on          s3n_on          VSS 5f
cw_s2non_mid       s2non_mid       VSS 5f
cw_s2n_on          s2n_on          VSS 5f
cw_rst_event_b     rst_event_b     VSS 5f
cw_rst_event       rst_event       VSS 5f
cw_rstb_mid        rstb_mid        VSS 5f
cw_rst_b           rst_b           VSS 5f
cw_evub_mid        evub_mid        VSS 5f
cw_ev_up_b         ev_up_b         VSS 5f
cw_evdb_mid        evdb_mid        VSS 5f
cw_ev_down_b       ev_down_b       VSS 5f

.ends decoder
