v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** bomvey_iq is defined in cells/bomvey_iq.spice"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -140 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 100 -120 120 -120 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 0 -160 0 -140 {}
L 4 0 120 0 140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -122.5 -122.5 -117.5 -117.5 {name=y_i dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=y_q dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=x_i dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=x_q dir=out}
B 5 117.5 -122.5 122.5 -117.5 {name=z_i dir=out}
B 5 117.5 -102.5 122.5 -97.5 {name=z_q dir=out}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ibias_i dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ibias_q dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=vrefy dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=vmid dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=range_h dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=range_m dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=en dir=in}
T {y_i} -95 -126 0 0 0.2 0.2 {}
T {y_q} -95 -106 0 0 0.2 0.2 {}
T {ibias_i} -95 -66 0 0 0.2 0.2 {}
T {ibias_q} -95 -46 0 0 0.2 0.2 {}
T {vrefy} -95 -6 0 0 0.2 0.2 {}
T {vmid} -95 14 0 0 0.2 0.2 {}
T {range_h} -95 54 0 0 0.2 0.2 {}
T {range_m} -95 74 0 0 0.2 0.2 {}
T {en} -95 94 0 0 0.2 0.2 {}
T {z_i} 95 -126 0 1 0.2 0.2 {}
T {z_q} 95 -106 0 1 0.2 0.2 {}
T {x_i} 95 -66 0 1 0.2 0.2 {}
T {x_q} 95 -46 0 1 0.2 0.2 {}
T {vdd} 0 -136 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 104 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 100 -160 0 1 0.2 0.2 {}
