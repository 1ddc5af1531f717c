* ------------------------------------------------------------------------------
* cmfb.sp : switched-capacitor common-mode feedback
* ------------------------------------------------------------------------------
* Junction areas of every sg13_hv device are computed by the kit subcircuit
* from ng (as, ad, ps, pd left at zero).

.subckt cmfb outp outn cmfb vcm vbref p1 p1b p2 p2b pre preb avdd avss

* ------------------------------------------------------------------------------
* Sense capacitors, 100 fF per side
* ------------------------------------------------------------------------------
xcs_p1     outp   cmfb   cap_cmim w=5.77u l=5.77u
xcs_p2     outp   cmfb   cap_cmim w=5.77u l=5.77u
xcs_n1     outn   cmfb   cap_cmim w=5.77u l=5.77u
xcs_n2     outn   cmfb   cap_cmim w=5.77u l=5.77u

* ------------------------------------------------------------------------------
* Refresh capacitors, 100 fF per side
* ------------------------------------------------------------------------------
xcr_p1     rtp    rbp    cap_cmim w=5.77u l=5.77u
xcr_p2     rtp    rbp    cap_cmim w=5.77u l=5.77u
xcr_n1     rtn    rbn    cap_cmim w=5.77u l=5.77u
xcr_n2     rtn    rbn    cap_cmim w=5.77u l=5.77u

* ------------------------------------------------------------------------------
* Phase 1: refresh capacitors charged to vcm - vbref
* ------------------------------------------------------------------------------
xmn_1tp    rtp    p1     vcm    avss  sg13_hv_nmos w=1u    l=0.45u ng=1
xmp_1tp    rtp    p1b    vcm    avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmn_1bp    rbp    p1     vbref  avss  sg13_hv_nmos w=1u    l=0.45u ng=1
xmp_1bp    rbp    p1b    vbref  avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmn_1tn    rtn    p1     vcm    avss  sg13_hv_nmos w=1u    l=0.45u ng=1
xmp_1tn    rtn    p1b    vcm    avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmn_1bn    rbn    p1     vbref  avss  sg13_hv_nmos w=1u    l=0.45u ng=1
xmp_1bn    rbn    p1b    vbref  avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1

* ------------------------------------------------------------------------------
* Phase 2: refresh capacitors across the sense capacitors
* ------------------------------------------------------------------------------
xmn_2tp    rtp    p2     outp   avss  sg13_hv_nmos w=1u    l=0.45u ng=1
xmp_2tp    rtp    p2b    outp   avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmn_2bp    rbp    p2     cmfb   avss  sg13_hv_nmos w=1u    l=0.45u ng=1
xmp_2bp    rbp    p2b    cmfb   avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmn_2tn    rtn    p2     outn   avss  sg13_hv_nmos w=1u    l=0.45u ng=1
xmp_2tn    rtn    p2b    outn   avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmn_2bn    rbn    p2     cmfb   avss  sg13_hv_nmos w=1u    l=0.45u ng=1
xmp_2bn    rbn    p2b    cmfb   avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1

* ------------------------------------------------------------------------------
* Precharge: cmfb held at vbref
* ------------------------------------------------------------------------------
xmn_pre    cmfb   pre    vbref  avss  sg13_hv_nmos w=1u    l=0.45u ng=1
xmp_pre    cmfb   preb   vbref  avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1

.ends cmfb
