v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 120 {}
T {@symname} -95 -50 0 0 0.3 0.3 {}
T {@name} 95 -50 0 1 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=RF1 dir=inout}
L 7 -120 0 -100 0 {}
T {RF1} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=RF2 dir=inout}
L 7 -120 20 -100 20 {}
T {RF2} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VRECT dir=inout}
L 7 -120 40 -100 40 {}
T {VRECT} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=GND dir=inout}
L 7 -120 60 -100 60 {}
T {GND} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=RFT dir=inout}
L 7 -120 80 -100 80 {}
T {RFT} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=RFB dir=inout}
L 7 -120 100 -100 100 {}
T {RFB} -95 94 0 0 0.2 0.2 {}
