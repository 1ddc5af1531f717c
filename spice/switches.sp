* ------------------------------------------------------------------------------
* switches.sp : transmission gate and virtual-ground switch
* ------------------------------------------------------------------------------
* Junction areas come from the kit subcircuit, which computes them from ng.

* ------------------------------------------------------------------------------
* Transmission gate for signal-side plates
* ------------------------------------------------------------------------------
.subckt tgate a b ctl ctlb avdd avss
xn a ctl  b avss sg13_hv_nmos w=6u  l=0.45u ng=1   $ 0.7 kOhm at VCM, 3.0 V, with the pmos
xp a ctlb b avdd sg13_hv_pmos w=12u l=0.40u ng=2   $ covers the top of the +/-0.5 V swing
.ends tgate

* ------------------------------------------------------------------------------
* Single nmos for nodes that stay near VCM
* ------------------------------------------------------------------------------
.subckt nswitch a b ctl avss
xn a ctl b avss sg13_hv_nmos w=8u l=0.45u ng=1     $ right plates sit at VCM, so 1.5 V of overdrive suffices
.ends nswitch
