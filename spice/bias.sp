* ------------------------------------------------------------------------------
* bias.sp : constant-gm reference, start-up and VCM divider
* ------------------------------------------------------------------------------
* Junction areas of every MOS come from the kit subcircuit, computed from ng.

.subckt bias en enb ibias1 ibias2 ibias3 ibias4 ibias5 vcm avdd avss

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------

* With K = 4 the core sets gm of xm1 to 1/R, so the current follows 1/(mu R^2)
* and moves with temperature and the resistor corner by design.
xm1  nbias nbias avss  avss sg13_hv_nmos w=20u l=2u ng=2    $ unit, 20 uA, 0.2 V overdrive
xm2  pbias nbias degen avss sg13_hv_nmos w=80u l=2u ng=8    $ K = 4, four units
xm3  pbias pbias avdd  avdd sg13_hv_pmos w=32u l=2u ng=4    $ 1:1 mirror, long for matching
xm4  nbias pbias avdd  avdd sg13_hv_pmos w=32u l=2u ng=4    $ 1:1 mirror
xr1  degen avss avss rppd w=1u l=20.1u                       $ 5.2 kOhm, 20 uA at the outputs

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* The pull-up is a long device so that it costs about 1 uA once the core runs.
xm5  kick  enb   avdd  avdd sg13_hv_pmos w=0.5u l=40u        $ 1.1 uA at tt
xm6  kick  nbias avss  avss sg13_hv_nmos w=4u l=2u          $ one fifth of xm1, outruns xm5
xm7  pbias kick  avss  avss sg13_hv_nmos w=2u l=0.5u        $ pulls pbias down from zero current

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

xm8  pbias en    avdd  avdd sg13_hv_pmos w=1u l=0.5u        $ switch
xm9  nbias enb   avss  avss sg13_hv_nmos w=1u l=0.5u        $ switch
xm10 kick  enb   avss  avss sg13_hv_nmos w=1u l=0.5u        $ switch

* ------------------------------------------------------------------------------
* Output mirrors
* ------------------------------------------------------------------------------

xm11 ibias1 nbias avss avss sg13_hv_nmos w=20u l=2u ng=2    $ unit, 20 uA
xm12 ibias2 nbias avss avss sg13_hv_nmos w=20u l=2u ng=2    $ unit, 20 uA
xm13 ibias3 nbias avss avss sg13_hv_nmos w=20u l=2u ng=2    $ unit, 20 uA
xm14 ibias4 nbias avss avss sg13_hv_nmos w=20u l=2u ng=2    $ unit, 20 uA
xm15 ibias5 nbias avss avss sg13_hv_nmos w=20u l=2u ng=2    $ unit, 20 uA

* ------------------------------------------------------------------------------
* VCM divider
* ------------------------------------------------------------------------------

* The switches are wide so that the difference of their on-resistances, which
* swings between n and p with the corner, keeps VCM within 1 mV of AVDD/2.
xm16 top    enb    avdd  avdd sg13_hv_pmos w=120u l=0.5u ng=12   $ 45 Ohm, matches xm17 at ff
xr2  top    vcm    avss  rhigh w=2u l=5.6u                       $ 4 kOhm, 0.4 mA at tt, 2 kOhm source
xr3  vcm    bottom avss  rhigh w=2u l=5.6u                       $ 4 kOhm
xm17 bottom en     avss  avss sg13_hv_nmos w=40u l=0.5u ng=8     $ 40 Ohm

* ------------------------------------------------------------------------------
* VCM decoupling
* ------------------------------------------------------------------------------

* Every phase 1 reconnects about 13 pF of right plates and the CMFB refresh
* capacitors to VCM, and the charge they draw changes when the integrators
* leave reset. A 13.5 kOhm source with 2 pF let VCM ripple by about 100 mV,
* and a 4 kOhm source still moved it by 12 mV at slow, hence 2 kOhm and 10 pF.
xc1   vcm avss cap_cmim w=25.8u l=25.8u    $ 1 pF each
xc2   vcm avss cap_cmim w=25.8u l=25.8u
xc3   vcm avss cap_cmim w=25.8u l=25.8u
xc4   vcm avss cap_cmim w=25.8u l=25.8u
xc5   vcm avss cap_cmim w=25.8u l=25.8u
xc6   vcm avss cap_cmim w=25.8u l=25.8u
xc7   vcm avss cap_cmim w=25.8u l=25.8u
xc8   vcm avss cap_cmim w=25.8u l=25.8u
xc9   vcm avss cap_cmim w=25.8u l=25.8u
xc10  vcm avss cap_cmim w=25.8u l=25.8u

.ends bias
