v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** bomvey is defined in cells/bomvey.spice"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 0 -140 0 -120 {}
L 4 0 100 0 120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=y dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=x dir=out}
B 5 117.5 -102.5 122.5 -97.5 {name=z dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vrefy dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=vmid dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ibias dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=range_h dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=range_m dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=en dir=in}
T {y} -95 -106 0 0 0.2 0.2 {}
T {ibias} -95 -66 0 0 0.2 0.2 {}
T {vrefy} -95 -26 0 0 0.2 0.2 {}
T {vmid} -95 -6 0 0 0.2 0.2 {}
T {range_h} -95 34 0 0 0.2 0.2 {}
T {range_m} -95 54 0 0 0.2 0.2 {}
T {en} -95 74 0 0 0.2 0.2 {}
T {z} 95 -106 0 1 0.2 0.2 {}
T {x} 95 -66 0 1 0.2 0.2 {}
T {vdd} 0 -116 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 84 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 100 -140 0 1 0.2 0.2 {}
