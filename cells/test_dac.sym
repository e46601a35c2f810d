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
L 4 -60 170 60 170 {}
L 4 -60 -10 -60 170 {}
L 4 60 -10 60 170 {}
T {@symname} -40 180 0 0 0.3 0.3 {}
T {@name} 60 -30 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=IN dir=out}
L 4 80 10 60 10 {}
T {IN} 55 4 0 1 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=B0 dir=in}
L 4 -80 10 -60 10 {}
T {B0} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=B1 dir=in}
L 4 -80 30 -60 30 {}
T {B1} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=B2 dir=in}
L 4 -80 50 -60 50 {}
T {B2} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=EN dir=in}
L 4 -80 70 -60 70 {}
T {EN} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=IBIAS dir=in}
L 4 -80 90 -60 90 {}
T {IBIAS} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=VDD dir=inout}
L 4 -80 110 -60 110 {}
T {VDD} -55 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=VSS dir=inout}
L 4 -80 130 -60 130 {}
T {VSS} -55 124 0 0 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=VDDH dir=inout}
L 4 -80 150 -60 150 {}
T {VDDH} -55 144 0 0 0.2 0.2 {}
