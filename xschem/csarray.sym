v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 60 {}
T {@symname} -40 65 0 0 0.3 0.3 {}
T {@name} -40 -45 0 0 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=AVSS dir=inout}
L 4 -120 0 -100 0 {}
T {AVSS} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VBN dir=in}
L 4 -120 20 -100 20 {}
T {VBN} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=REF dir=inout}
L 4 100 0 120 0 {}
T {REF} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=S[14:0] dir=inout}
L 4 100 20 120 20 {}
T {S[14:0]} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=SB[3:0] dir=inout}
L 4 100 40 120 40 {}
T {SB[3:0]} 95 34 0 1 0.2 0.2 {}
