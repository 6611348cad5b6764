* Test case of measure/stress.py (written for tests/test_stress.py): a deck with a top instance xdut of two
* blocks, a schematic-style cell with a hierarchy and a flat cell in the form of an extracted layout
* (nets x1_n, devices X0...). The test writes run.sp from this file and a rawfile with known waveforms.
.include cells.spice
.subckt ip RF1 VRECT GND
xrect RF1 VRECT GND rect
xcore VRECT RF1 GND core
.ends ip
VIN RF1 0 dc 0
xdut RF1 VRECT 0 ip
xother RF1 VRECT 0 ip
.end
