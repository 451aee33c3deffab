* bias.sp
* ============================================================================
* bias.sp -- beta-multiplier reference current with start-up
* ============================================================================

.subckt bias VBP VBN VDD VSS

* core
xm1    VBN      VBN      VSS      VSS  sg13_lv_nmos w=1u    l=4u    ng=1  $ unit diode, defines VBN
xm2    VBP      VBN      degen    VSS  sg13_lv_nmos w=8u    l=4u    ng=8  $ eight units, weak inversion
xm3    VBN      VBP      VDD      VDD  sg13_lv_pmos w=2u    l=4u    ng=1  $ unit, 1:1 with xm4
xm4    VBP      VBP      VDD      VDD  sg13_lv_pmos w=2u    l=4u    ng=1  $ unit diode, defines VBP

* degeneration
* Half of the resistance is rppd, whose temperature coefficient is near zero.
* rhigh alone adds its -2300 ppm/K to the PTAT current and gave 500 nA at fast.
xrh    degen    midpoint VSS  rhigh  w=0.5u l=16.5u b=3                     $ 4 x 16.5 um, about 200 kOhm
xrp    midpoint VSS      VSS  rppd   w=0.5u l=24.7u b=15                    $ 16 x 24.7 um, about 210 kOhm

* start-up
* A rising VDD lifts kick through its capacitor and xms1 pulls VBP down until
* VBN is high enough for xms3 to clear kick. Without xms1 the core needs
* about 110 us to reach 100 nA from its own leakage at tt.
xms1   VBP      kick     VSS      VSS  sg13_lv_nmos w=0.3u  l=2u    ng=1  $ long, low leakage off VBP
xms2   kick     VDD      VDD      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ held off, leakage keeper only
xms3   kick     VBN      VSS      VSS  sg13_lv_nmos w=0.15u l=4u    ng=1  $ 0.15 of a unit, clears kick
xckick kick     VDD      cap_cmim w=6u  l=6u

* decoupling
xcdecn VBN      VSS      cap_cmim w=20u l=20u
xcdecp VBP      VDD      cap_cmim w=20u l=20u

* wire estimates
cw_degen    degen    VSS 5f
cw_midpoint midpoint VSS 5f
cw_kick     kick     VSS 5f

.ends bias
