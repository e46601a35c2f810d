v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 110 60 110 {}
L 4 -60 -10 -60 110 {}
L 4 60 -10 60 110 {}
T {@symname} -40 120 0 0 0.3 0.3 {}
T {@name} 60 -30 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=LPT dir=in}
L 4 -80 10 -60 10 {}
T {LPT} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=LPR dir=in}
L 4 -80 30 -60 30 {}
T {LPR} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VBT dir=in}
L 4 -80 50 -60 50 {}
T {VBT} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=VBN dir=in}
L 4 -80 70 -60 70 {}
T {VBN} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=OUTP dir=inout}
L 4 -80 90 -60 90 {}
T {OUTP} -55 84 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=OUTN dir=inout}
L 4 80 10 60 10 {}
T {OUTN} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=TAIL dir=inout}
L 4 80 30 60 30 {}
T {TAIL} 55 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=VDD dir=inout}
L 4 80 50 60 50 {}
T {VDD} 55 44 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=VSS dir=inout}
L 4 80 70 60 70 {}
T {VSS} 55 64 0 1 0.2 0.2 {}
