* ------------------------------------------------------------------------------
* model_capacitors.sp : capacitance of every unit array, both halves
* ------------------------------------------------------------------------------
* The p and n instances of each array draw their own mismatch, as in the
* filter. The bottom plates share one AC drive and each top plate returns
* through its own 0 V source, so the plate loads to AVSS carry no sensed
* current and each source reads the array's own capacitance.

.include ../spice/capacitors.sp

* ------------------------------------------------------------------------------
* Drive and ground
* ------------------------------------------------------------------------------
vdrive drive 0 dc 0 ac 1
vavss  avss  0 0

* ------------------------------------------------------------------------------
* Arrays
* ------------------------------------------------------------------------------
xcap1_int_p        top_cap1_int_p        drive avss cap1_int
xcap1_int_n        top_cap1_int_n        drive avss cap1_int
xcap1_input_p      top_cap1_input_p      drive avss cap1_input
xcap1_input_n      top_cap1_input_n      drive avss cap1_input
xcap1_damping_p    top_cap1_damping_p    drive avss cap1_damping
xcap1_damping_n    top_cap1_damping_n    drive avss cap1_damping
xcap1_from2_p      top_cap1_from2_p      drive avss cap1_from2
xcap1_from2_n      top_cap1_from2_n      drive avss cap1_from2
xcap1_couple3_p    top_cap1_couple3_p    drive avss cap1_couple3
xcap1_couple3_n    top_cap1_couple3_n    drive avss cap1_couple3
xcap2_int_p        top_cap2_int_p        drive avss cap2_int
xcap2_int_n        top_cap2_int_n        drive avss cap2_int
xcap2_from1_p      top_cap2_from1_p      drive avss cap2_from1
xcap2_from1_n      top_cap2_from1_n      drive avss cap2_from1
xcap2_from3_p      top_cap2_from3_p      drive avss cap2_from3
xcap2_from3_n      top_cap2_from3_n      drive avss cap2_from3
xcap3_int_p        top_cap3_int_p        drive avss cap3_int
xcap3_int_n        top_cap3_int_n        drive avss cap3_int
xcap3_from2_p      top_cap3_from2_p      drive avss cap3_from2
xcap3_from2_n      top_cap3_from2_n      drive avss cap3_from2
xcap3_from4_p      top_cap3_from4_p      drive avss cap3_from4
xcap3_from4_n      top_cap3_from4_n      drive avss cap3_from4
xcap3_couple1_p    top_cap3_couple1_p    drive avss cap3_couple1
xcap3_couple1_n    top_cap3_couple1_n    drive avss cap3_couple1
xcap3_couple5_p    top_cap3_couple5_p    drive avss cap3_couple5
xcap3_couple5_n    top_cap3_couple5_n    drive avss cap3_couple5
xcap4_int_p        top_cap4_int_p        drive avss cap4_int
xcap4_int_n        top_cap4_int_n        drive avss cap4_int
xcap4_from3_p      top_cap4_from3_p      drive avss cap4_from3
xcap4_from3_n      top_cap4_from3_n      drive avss cap4_from3
xcap4_from5_p      top_cap4_from5_p      drive avss cap4_from5
xcap4_from5_n      top_cap4_from5_n      drive avss cap4_from5
xcap5_int_p        top_cap5_int_p        drive avss cap5_int
xcap5_int_n        top_cap5_int_n        drive avss cap5_int
xcap5_from4_p      top_cap5_from4_p      drive avss cap5_from4
xcap5_from4_n      top_cap5_from4_n      drive avss cap5_from4
xcap5_damping_p    top_cap5_damping_p    drive avss cap5_damping
xcap5_damping_n    top_cap5_damping_n    drive avss cap5_damping
xcap5_couple3_p    top_cap5_couple3_p    drive avss cap5_couple3
xcap5_couple3_n    top_cap5_couple3_n    drive avss cap5_couple3

* ------------------------------------------------------------------------------
* Sense sources
* ------------------------------------------------------------------------------
vcap1_int_p        top_cap1_int_p        0 0
vcap1_int_n        top_cap1_int_n        0 0
vcap1_input_p      top_cap1_input_p      0 0
vcap1_input_n      top_cap1_input_n      0 0
vcap1_damping_p    top_cap1_damping_p    0 0
vcap1_damping_n    top_cap1_damping_n    0 0
vcap1_from2_p      top_cap1_from2_p      0 0
vcap1_from2_n      top_cap1_from2_n      0 0
vcap1_couple3_p    top_cap1_couple3_p    0 0
vcap1_couple3_n    top_cap1_couple3_n    0 0
vcap2_int_p        top_cap2_int_p        0 0
vcap2_int_n        top_cap2_int_n        0 0
vcap2_from1_p      top_cap2_from1_p      0 0
vcap2_from1_n      top_cap2_from1_n      0 0
vcap2_from3_p      top_cap2_from3_p      0 0
vcap2_from3_n      top_cap2_from3_n      0 0
vcap3_int_p        top_cap3_int_p        0 0
vcap3_int_n        top_cap3_int_n        0 0
vcap3_from2_p      top_cap3_from2_p      0 0
vcap3_from2_n      top_cap3_from2_n      0 0
vcap3_from4_p      top_cap3_from4_p      0 0
vcap3_from4_n      top_cap3_from4_n      0 0
vcap3_couple1_p    top_cap3_couple1_p    0 0
vcap3_couple1_n    top_cap3_couple1_n    0 0
vcap3_couple5_p    top_cap3_couple5_p    0 0
vcap3_couple5_n    top_cap3_couple5_n    0 0
vcap4_int_p        top_cap4_int_p        0 0
vcap4_int_n        top_cap4_int_n        0 0
vcap4_from3_p      top_cap4_from3_p      0 0
vcap4_from3_n      top_cap4_from3_n      0 0
vcap4_from5_p      top_cap4_from5_p      0 0
vcap4_from5_n      top_cap4_from5_n      0 0
vcap5_int_p        top_cap5_int_p        0 0
vcap5_int_n        top_cap5_int_n        0 0
vcap5_from4_p      top_cap5_from4_p      0 0
vcap5_from4_n      top_cap5_from4_n      0 0
vcap5_damping_p    top_cap5_damping_p    0 0
vcap5_damping_n    top_cap5_damping_n    0 0
vcap5_couple3_p    top_cap5_couple3_p    0 0
vcap5_couple3_n    top_cap5_couple3_n    0 0

.control
ac lin 1 1meg 1meg
let omega = 2*pi*mag(frequency)

* ------------------------------------------------------------------------------
* Capacitance in farads
* ------------------------------------------------------------------------------
let cap1_int_p        = mag(i(vcap1_int_p))/omega
let cap1_int_n        = mag(i(vcap1_int_n))/omega
let cap1_input_p      = mag(i(vcap1_input_p))/omega
let cap1_input_n      = mag(i(vcap1_input_n))/omega
let cap1_damping_p    = mag(i(vcap1_damping_p))/omega
let cap1_damping_n    = mag(i(vcap1_damping_n))/omega
let cap1_from2_p      = mag(i(vcap1_from2_p))/omega
let cap1_from2_n      = mag(i(vcap1_from2_n))/omega
let cap1_couple3_p    = mag(i(vcap1_couple3_p))/omega
let cap1_couple3_n    = mag(i(vcap1_couple3_n))/omega
let cap2_int_p        = mag(i(vcap2_int_p))/omega
let cap2_int_n        = mag(i(vcap2_int_n))/omega
let cap2_from1_p      = mag(i(vcap2_from1_p))/omega
let cap2_from1_n      = mag(i(vcap2_from1_n))/omega
let cap2_from3_p      = mag(i(vcap2_from3_p))/omega
let cap2_from3_n      = mag(i(vcap2_from3_n))/omega
let cap3_int_p        = mag(i(vcap3_int_p))/omega
let cap3_int_n        = mag(i(vcap3_int_n))/omega
let cap3_from2_p      = mag(i(vcap3_from2_p))/omega
let cap3_from2_n      = mag(i(vcap3_from2_n))/omega
let cap3_from4_p      = mag(i(vcap3_from4_p))/omega
let cap3_from4_n      = mag(i(vcap3_from4_n))/omega
let cap3_couple1_p    = mag(i(vcap3_couple1_p))/omega
let cap3_couple1_n    = mag(i(vcap3_couple1_n))/omega
let cap3_couple5_p    = mag(i(vcap3_couple5_p))/omega
let cap3_couple5_n    = mag(i(vcap3_couple5_n))/omega
let cap4_int_p        = mag(i(vcap4_int_p))/omega
let cap4_int_n        = mag(i(vcap4_int_n))/omega
let cap4_from3_p      = mag(i(vcap4_from3_p))/omega
let cap4_from3_n      = mag(i(vcap4_from3_n))/omega
let cap4_from5_p      = mag(i(vcap4_from5_p))/omega
let cap4_from5_n      = mag(i(vcap4_from5_n))/omega
let cap5_int_p        = mag(i(vcap5_int_p))/omega
let cap5_int_n        = mag(i(vcap5_int_n))/omega
let cap5_from4_p      = mag(i(vcap5_from4_p))/omega
let cap5_from4_n      = mag(i(vcap5_from4_n))/omega
let cap5_damping_p    = mag(i(vcap5_damping_p))/omega
let cap5_damping_n    = mag(i(vcap5_damping_n))/omega
let cap5_couple3_p    = mag(i(vcap5_couple3_p))/omega
let cap5_couple3_n    = mag(i(vcap5_couple3_n))/omega

print cap1_int_p cap1_int_n
print cap1_input_p cap1_input_n
print cap1_damping_p cap1_damping_n
print cap1_from2_p cap1_from2_n
print cap1_couple3_p cap1_couple3_n
print cap2_int_p cap2_int_n
print cap2_from1_p cap2_from1_n
print cap2_from3_p cap2_from3_n
print cap3_int_p cap3_int_n
print cap3_from2_p cap3_from2_n
print cap3_from4_p cap3_from4_n
print cap3_couple1_p cap3_couple1_n
print cap3_couple5_p cap3_couple5_n
print cap4_int_p cap4_int_n
print cap4_from3_p cap4_from3_n
print cap4_from5_p cap4_from5_n
print cap5_int_p cap5_int_n
print cap5_from4_p cap5_from4_n
print cap5_damping_p cap5_damping_n
print cap5_couple3_p cap5_couple3_n
.endc
.end

