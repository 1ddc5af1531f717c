v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* araleap_example.sch : araleap placed with its pins labelled
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {araleap.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -30 -150 0 0 {name=l1 lab=AVDD}
C {lab_pin.sym} 30 -150 0 0 {name=l2 lab=DVDD}
C {lab_pin.sym} 0 150 0 0 {name=l3 lab=AVSS}
C {lab_pin.sym} -120 -60 0 0 {name=l4 lab=INP}
C {lab_pin.sym} -120 -30 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 120 -60 0 1 {name=l6 lab=OUTP}
C {lab_pin.sym} 120 -30 0 1 {name=l7 lab=OUTN}
C {lab_pin.sym} -120 30 0 0 {name=l8 lab=CLK}
C {lab_pin.sym} -120 60 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 120 60 0 1 {name=l10 lab=READY}
