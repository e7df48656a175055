v {xschem version=3.4.7 file_version=1.2
* written by slicebias.views.xschem from the block's ports; edits are lost
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -120 0 -100 0 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=pwr_on dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=iout dir=out}
B 5 117.5 17.5 122.5 22.5 {name=vbias dir=out}
T {vdd} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 40 0 0 0.2 0.2 {hcenter=true}
T {pwr_on} -95 -7 0 0 0.2 0.2 {}
T {iout} 95 -27 0 1 0.2 0.2 {}
T {vbias} 95 13 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 100 -80 0 1 0.2 0.2 {}
