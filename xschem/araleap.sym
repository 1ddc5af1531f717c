v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* araleap.sym : symbol of the araleap channel filter
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* araleap: subcircuit in spice/araleap.sp, which the testbench includes"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 130 {}
L 4 100 130 -100 130 {}
L 4 -100 130 -100 -130 {}
L 4 -30 -150 -30 -130 {}
L 4 30 -150 30 -130 {}
L 4 0 130 0 150 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -30 -100 -30 {}
L 4 100 -60 120 -60 {}
L 4 100 -30 120 -30 {}
L 4 -120 30 -100 30 {}
L 4 -120 60 -100 60 {}
L 4 100 60 120 60 {}
B 5 -32.5 -152.5 -27.5 -147.5 {name=AVDD dir=inout}
B 5 27.5 -152.5 32.5 -147.5 {name=DVDD dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=AVSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INP dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=INN dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=OUTP dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=OUTN dir=out}
B 5 -122.5 27.5 -117.5 32.5 {name=CLK dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=EN dir=in}
B 5 117.5 57.5 122.5 62.5 {name=READY dir=out}
T {AVDD} -30 -126 0 0 0.2 0.2 {hcenter=true}
T {DVDD} 30 -126 0 0 0.2 0.2 {hcenter=true}
T {AVSS} 0 110 0 0 0.2 0.2 {hcenter=true}
T {INP} -95 -66 0 0 0.2 0.2 {}
T {INN} -95 -36 0 0 0.2 0.2 {}
T {OUTP} 95 -66 0 1 0.2 0.2 {}
T {OUTN} 95 -36 0 1 0.2 0.2 {}
T {CLK} -95 24 0 0 0.2 0.2 {}
T {EN} -95 54 0 0 0.2 0.2 {}
T {READY} 95 54 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -150 0 0 0.2 0.2 {}
