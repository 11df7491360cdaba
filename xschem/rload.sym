v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 40 {}
T {@symname} -40 45 0 0 0.3 0.3 {}
T {@name} -40 -45 0 0 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=AVDD dir=inout}
L 4 -120 0 -100 0 {}
T {AVDD} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUTP dir=inout}
L 4 100 0 120 0 {}
T {OUTP} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=inout}
L 4 100 20 120 20 {}
T {OUTN} 95 14 0 1 0.2 0.2 {}
