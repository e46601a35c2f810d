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
L 4 -60 150 60 150 {}
L 4 -60 -10 -60 150 {}
L 4 60 -10 60 150 {}
T {@symname} -40 160 0 0 0.3 0.3 {}
T {@name} 60 -30 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=IREF dir=in}
L 4 -80 10 -60 10 {}
T {IREF} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VDD dir=inout}
L 4 -80 30 -60 30 {}
T {VDD} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
L 4 -80 50 -60 50 {}
T {VSS} -55 44 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=VBP dir=out}
L 4 80 10 60 10 {}
T {VBP} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=VCAS dir=out}
L 4 80 30 60 30 {}
T {VCAS} 55 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=VBT dir=out}
L 4 80 50 60 50 {}
T {VBT} 55 44 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=VLEV dir=out}
L 4 80 70 60 70 {}
T {VLEV} 55 64 0 1 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=IBH dir=out}
L 4 80 90 60 90 {}
T {IBH} 55 84 0 1 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=IBC dir=out}
L 4 80 110 60 110 {}
T {IBC} 55 104 0 1 0.2 0.2 {}
B 5 77.5 127.5 82.5 132.5 {name=IBD dir=out}
L 4 80 130 60 130 {}
T {IBD} 55 124 0 1 0.2 0.2 {}
