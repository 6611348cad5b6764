v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 100 {}
T {@symname} -95 -50 0 0 0.3 0.3 {}
T {@name} 95 -50 0 1 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDH dir=inout}
L 7 -120 0 -100 0 {}
T {VDH} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VREF dir=inout}
L 7 -120 20 -100 20 {}
T {VREF} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=IB dir=inout}
L 7 -120 40 -100 40 {}
T {IB} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VREG dir=inout}
L 7 -120 60 -100 60 {}
T {VREG} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=GND dir=inout}
L 7 -120 80 -100 80 {}
T {GND} -95 74 0 0 0.2 0.2 {}
