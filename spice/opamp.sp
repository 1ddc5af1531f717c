* ------------------------------------------------------------------------------
* opamp.sp : two-stage fully differential op-amp
* ------------------------------------------------------------------------------
* Junction areas of every sg13_hv device are computed by the kit subcircuit
* from ng (as, ad, ps, pd left at zero). Device w is the total width over all
* fingers.

.subckt opamp inp inn outp outn cmfb vbref ibias en enb hold holdb avdd avss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* reference diode and 20 uA branches
xmp_ref    ibias  ibias  avdd   avdd  sg13_hv_pmos w=4u    l=1u    ng=1   $ pmos unit, 20 uA
xmp_nb     nbias  ibias  avdd   avdd  sg13_hv_pmos w=4u    l=1u    ng=1   $ pmos unit
xmn_nbc    nbias  vcn    nbx    avss  sg13_hv_nmos w=10u   l=0.5u  ng=2   $ copy of xmn_kp density, sinks see the same vds
xmn_nb     nbx    nbias  avss   avss  sg13_hv_nmos w=12u   l=2u    ng=1   $ nmos unit, 20 uA
xmp_cn     vcn    ibias  avdd   avdd  sg13_hv_pmos w=4u    l=1u    ng=1   $ pmos unit
xmn_cn     vcn    vcn    avss   avss  sg13_hv_nmos w=1u    l=1u    ng=1   $ fold nodes at 0.49 V, tt
xmp_cp     vcp    vcp    avdd   avdd  sg13_hv_pmos w=1u    l=1u    ng=1   $ load Vsd 0.42 V, slow -40 C
xmn_cp     vcp    nbias  avss   avss  sg13_hv_nmos w=12u   l=2u    ng=1   $ nmos unit

* cmfb reference replica
xmp_br     vbref  ibias  avdd   avdd  sg13_hv_pmos w=4u    l=1u    ng=1   $ pmos unit
xmn_br     vbref  vbref  brs    avss  sg13_hv_nmos w=8u    l=2u    ng=1   $ copy of xmn_cm
xmn_brs    brs    avdd   avss   avss  sg13_hv_nmos w=2u    l=0.45u ng=1   $ copy of xmn_cms

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
xmp_tail   tail   ibias  avdd   avdd  sg13_hv_pmos w=16u   l=1u    ng=4   $ 80 uA, four units
xm1        foldp  inp    tail   tail  sg13_hv_pmos w=80u   l=0.5u  ng=4   $ gm for 60 MHz with 0.8 pF; 20 um fingers, one per centroid unit
xm2        foldn  inn    tail   tail  sg13_hv_pmos w=80u   l=0.5u  ng=4   $ gm for 60 MHz with 0.8 pF; 20 um fingers, one per centroid unit

* folding sinks and cascodes
xmn_sp     foldp  nbias  avss   avss  sg13_hv_nmos w=48u   l=2u    ng=4   $ 80 uA, four units
xmn_sn     foldn  nbias  avss   avss  sg13_hv_nmos w=48u   l=2u    ng=4   $ 80 uA, four units
xmn_kp     o1p    vcn    foldp  avss  sg13_hv_nmos w=20u   l=0.5u  ng=2   $ low Vgs keeps sink saturated
xmn_kn     o1n    vcn    foldn  avss  sg13_hv_nmos w=20u   l=0.5u  ng=2   $ low Vgs keeps sink saturated

* controlled loads
xmp_lp     lp     vcm1   avdd   avdd  sg13_hv_pmos w=8u    l=1u    ng=2   $ 40 uA, two units
xmp_ln     ln     vcm1   avdd   avdd  sg13_hv_pmos w=8u    l=1u    ng=2   $ 40 uA, two units
xmp_kp     o1p    vcp    lp     avdd  sg13_hv_pmos w=20u   l=0.5u  ng=2   $ low Vsg keeps load saturated
xmp_kn     o1n    vcp    ln     avdd  sg13_hv_pmos w=20u   l=0.5u  ng=2   $ low Vsg keeps load saturated

* ------------------------------------------------------------------------------
* Common-mode control
* ------------------------------------------------------------------------------
* The cmfb level is inverted through xmp_cm, so a rising output common mode
* raises the first-stage outputs and the second stage pulls the outputs back.
xmn_cm     vcm1   cmfb   cms    avss  sg13_hv_nmos w=8u    l=2u    ng=1   $ low gm keeps the cm loop below the dm loop
xmn_cms    cms    en     avss   avss  sg13_hv_nmos w=2u    l=0.45u ng=1   $ opens the branch in power-down
xmp_cm     vcm1   vcm1   avdd   avdd  sg13_hv_pmos w=4u    l=1u    ng=1   $ pmos unit, loads mirror 1:2

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
xmn_op     outp   o1p    avss   avss  sg13_hv_nmos w=48u   l=0.45u ng=4   $ gm for the second pole
xmn_on     outn   o1n    avss   avss  sg13_hv_nmos w=48u   l=0.45u ng=4   $ gm for the second pole
xmp_op     outp   pb2    avdd   avdd  sg13_hv_pmos w=48u   l=1u    ng=4   $ 240 uA, twelve units of width in four fingers
xmp_on     outn   pb2    avdd   avdd  sg13_hv_pmos w=48u   l=1u    ng=4   $ 240 uA, twelve units of width in four fingers

* ------------------------------------------------------------------------------
* Miller compensation, 0.8 pF and 1.6 kOhm per side
* ------------------------------------------------------------------------------
xr_zp      outp   zp     avss   rppd  w=1u   l=6u                          $ zero placed for phase margin at reset
xr_zn      outn   zn     avss   rppd  w=1u   l=6u                          $ zero placed for phase margin at reset
xcc_p1     zp     o1p    cap_cmim w=5.77u l=5.77u
xcc_p2     zp     o1p    cap_cmim w=5.77u l=5.77u
xcc_p3     zp     o1p    cap_cmim w=5.77u l=5.77u
xcc_p4     zp     o1p    cap_cmim w=5.77u l=5.77u
xcc_p5     zp     o1p    cap_cmim w=5.77u l=5.77u
xcc_p6     zp     o1p    cap_cmim w=5.77u l=5.77u
xcc_p7     zp     o1p    cap_cmim w=5.77u l=5.77u
xcc_p8     zp     o1p    cap_cmim w=5.77u l=5.77u
xcc_p9     zp     o1p    cap_cmim w=5.77u l=5.77u
xcc_p10    zp     o1p    cap_cmim w=5.77u l=5.77u
xcc_p11    zp     o1p    cap_cmim w=5.77u l=5.77u
xcc_p12    zp     o1p    cap_cmim w=5.77u l=5.77u
xcc_p13    zp     o1p    cap_cmim w=5.77u l=5.77u
xcc_p14    zp     o1p    cap_cmim w=5.77u l=5.77u
xcc_p15    zp     o1p    cap_cmim w=5.77u l=5.77u
xcc_p16    zp     o1p    cap_cmim w=5.77u l=5.77u
xcc_n1     zn     o1n    cap_cmim w=5.77u l=5.77u
xcc_n2     zn     o1n    cap_cmim w=5.77u l=5.77u
xcc_n3     zn     o1n    cap_cmim w=5.77u l=5.77u
xcc_n4     zn     o1n    cap_cmim w=5.77u l=5.77u
xcc_n5     zn     o1n    cap_cmim w=5.77u l=5.77u
xcc_n6     zn     o1n    cap_cmim w=5.77u l=5.77u
xcc_n7     zn     o1n    cap_cmim w=5.77u l=5.77u
xcc_n8     zn     o1n    cap_cmim w=5.77u l=5.77u
xcc_n9     zn     o1n    cap_cmim w=5.77u l=5.77u
xcc_n10    zn     o1n    cap_cmim w=5.77u l=5.77u
xcc_n11    zn     o1n    cap_cmim w=5.77u l=5.77u
xcc_n12    zn     o1n    cap_cmim w=5.77u l=5.77u
xcc_n13    zn     o1n    cap_cmim w=5.77u l=5.77u
xcc_n14    zn     o1n    cap_cmim w=5.77u l=5.77u
xcc_n15    zn     o1n    cap_cmim w=5.77u l=5.77u
xcc_n16    zn     o1n    cap_cmim w=5.77u l=5.77u

* ------------------------------------------------------------------------------
* Power-down and hold
* ------------------------------------------------------------------------------
xmp_pd1    ibias  en     avdd   avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1   $ switch
xmp_pd2    vcm1   en     avdd   avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1   $ switch
xmp_pd3    vcp    en     avdd   avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1   $ switch
xmn_pd1    nbias  enb    avss   avss  sg13_hv_nmos w=1u    l=0.45u ng=1   $ switch
xmn_pd2    vcn    enb    avss   avss  sg13_hv_nmos w=1u    l=0.45u ng=1   $ switch
xmn_pd3    vbref  enb    avss   avss  sg13_hv_nmos w=1u    l=0.45u ng=1   $ switch

* output stage gate line, opened and pulled off while hold is high
xmp_hg     pb2    hold   ibias  avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1   $ switch
xmn_hg     pb2    holdb  ibias  avss  sg13_hv_nmos w=2u    l=0.45u ng=1   $ switch
xmp_hu     pb2    holdb  avdd   avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1   $ switch
xmn_hp     o1p    hold   avss   avss  sg13_hv_nmos w=1u    l=0.45u ng=1   $ switch
xmn_hn     o1n    hold   avss   avss  sg13_hv_nmos w=1u    l=0.45u ng=1   $ switch

.ends opamp
