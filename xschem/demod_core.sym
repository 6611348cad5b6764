v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 440 {}
T {@symname} -95 -50 0 0 0.3 0.3 {}
T {@name} 95 -50 0 1 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=RF1 dir=inout}
L 7 -120 0 -100 0 {}
T {RF1} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VREG dir=inout}
L 7 -120 20 -100 20 {}
T {VREG} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=IB dir=inout}
L 7 -120 40 -100 40 {}
T {IB} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PGOOD dir=in}
L 7 -120 60 -100 60 {}
T {PGOOD} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=TAP0 dir=in}
L 7 -120 80 -100 80 {}
T {TAP0} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=TAP1 dir=in}
L 7 -120 100 -100 100 {}
T {TAP1} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=TAP2 dir=in}
L 7 -120 120 -100 120 {}
T {TAP2} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=TAP3 dir=in}
L 7 -120 140 -100 140 {}
T {TAP3} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=TAP4 dir=in}
L 7 -120 160 -100 160 {}
T {TAP4} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=TAP5 dir=in}
L 7 -120 180 -100 180 {}
T {TAP5} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=TAP6 dir=in}
L 7 -120 200 -100 200 {}
T {TAP6} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=TAP7 dir=in}
L 7 -120 220 -100 220 {}
T {TAP7} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=TAP8 dir=in}
L 7 -120 240 -100 240 {}
T {TAP8} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=TAP9 dir=in}
L 7 -120 260 -100 260 {}
T {TAP9} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=TAP10 dir=in}
L 7 -120 280 -100 280 {}
T {TAP10} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=TAP11 dir=in}
L 7 -120 300 -100 300 {}
T {TAP11} -95 294 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=TAP12 dir=in}
L 7 -120 320 -100 320 {}
T {TAP12} -95 314 0 0 0.2 0.2 {}
B 5 -122.5 337.5 -117.5 342.5 {name=TAP13 dir=in}
L 7 -120 340 -100 340 {}
T {TAP13} -95 334 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=TAP14 dir=in}
L 7 -120 360 -100 360 {}
T {TAP14} -95 354 0 0 0.2 0.2 {}
B 5 -122.5 377.5 -117.5 382.5 {name=TAP15 dir=in}
L 7 -120 380 -100 380 {}
T {TAP15} -95 374 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=DATA dir=out}
L 7 100 0 120 0 {}
T {DATA} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 397.5 -117.5 402.5 {name=GND dir=inout}
L 7 -120 400 -100 400 {}
T {GND} -95 394 0 0 0.2 0.2 {}
B 5 -122.5 417.5 -117.5 422.5 {name=READY dir=in}
L 7 -120 420 -100 420 {}
T {READY} -95 414 0 0 0.2 0.2 {}
