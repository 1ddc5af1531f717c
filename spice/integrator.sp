* ------------------------------------------------------------------------------
* integrator.sp : fully differential bilinear SC integrator cell
* ------------------------------------------------------------------------------
* The integrating, branch and coupling capacitors are outside the cell. Branch k
* has its left plates on lkp and lkn and its right plates on rkp and rkn.
* In phase 1 the left plates sample inkp and inkn and the right plates sit at
* VCM, and in phase 2 the left plates swap inputs while the right plates
* dump onto the virtual ground. That is the bilinear transfer -C/Ci (1 + z^-1).

.include opamp.sp
.include cmfb.sp
.include switches.sp

.subckt integrator vgp vgn outp outn
+ in1p in1n l1p l1n r1p r1n
+ in2p in2n l2p l2n r2p r2n
+ in3p in3n l3p l3n r3p r3n
+ p1 p1b p2 p2b p1e p2e rst rstb pre preb ibias en enb cmfb cmctl vcm avdd avss

* ------------------------------------------------------------------------------
* Amplifier and common-mode loop
* ------------------------------------------------------------------------------
* The CMFB output (cmfb) and the op-amp's control input (cmctl) are separate
* ports that the top joins, so a bench can break the common-mode loop there.
xamp vgp vgn outp outn cmctl vbref ibias en enb pre preb avdd avss opamp
xcm  outp outn cmfb vcm vbref p1 p1b p2 p2b pre preb avdd avss cmfb

* ------------------------------------------------------------------------------
* Branch 1
* ------------------------------------------------------------------------------
xs1pa in1p l1p p1 p1b avdd avss tgate
xs1pb in1n l1p p2 p2b avdd avss tgate
xs1pc r1p vcm p1e avss nswitch
xs1pd r1p vgp p2e avss nswitch
xs1na in1n l1n p1 p1b avdd avss tgate
xs1nb in1p l1n p2 p2b avdd avss tgate
xs1nc r1n vcm p1e avss nswitch
xs1nd r1n vgn p2e avss nswitch

* ------------------------------------------------------------------------------
* Branch 2
* ------------------------------------------------------------------------------
xs2pa in2p l2p p1 p1b avdd avss tgate
xs2pb in2n l2p p2 p2b avdd avss tgate
xs2pc r2p vcm p1e avss nswitch
xs2pd r2p vgp p2e avss nswitch
xs2na in2n l2n p1 p1b avdd avss tgate
xs2nb in2p l2n p2 p2b avdd avss tgate
xs2nc r2n vcm p1e avss nswitch
xs2nd r2n vgn p2e avss nswitch

* ------------------------------------------------------------------------------
* Branch 3
* ------------------------------------------------------------------------------
xs3pa in3p l3p p1 p1b avdd avss tgate
xs3pb in3n l3p p2 p2b avdd avss tgate
xs3pc r3p vcm p1e avss nswitch
xs3pd r3p vgp p2e avss nswitch
xs3na in3n l3n p1 p1b avdd avss tgate
xs3nb in3p l3n p2 p2b avdd avss tgate
xs3nc r3n vcm p1e avss nswitch
xs3nd r3n vgn p2e avss nswitch

* ------------------------------------------------------------------------------
* Reset and precharge
* ------------------------------------------------------------------------------
* rst shorts each integrating capacitor, so the amplifier sits in unity feedback.
* pre holds both outputs at VCM while the CMFB capacitors precharge and the
* output stage is off.
xrstp vgp outn rst avss nswitch
xrstn vgn outp rst avss nswitch
xprep outp vcm pre avss nswitch
xpren outn vcm pre avss nswitch
.ends integrator
