v {xschem version=3.4.7 file_version=1.2
* written by slicebias.views.xschem from the block's ports; edits are lost
}
G {}
K {}
V {}
S {}
E {}
T {Kit models and the ptat_ref netlist are added around this netlist at simulation time.} -100 -180 0 0 0.3 0.3 {}
N 0 -120 0 -80 {lab=vdd}
N 0 80 0 120 {lab=0}
N -160 0 -120 0 {lab=pwr_on}
N 120 -20 160 -20 {lab=iout}
N 120 20 160 20 {lab=vbias}
N -100 230 -100 270 {lab=vdd}
N 60 230 60 270 {lab=pwr_on}
N 220 230 220 270 {lab=iout}
C {ptat_ref.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -120 3 0 {name=l1 lab=vdd}
C {gnd.sym} 0 120 0 0 {name=g1 lab=0}
C {lab_pin.sym} -160 0 0 0 {name=l2 lab=pwr_on}
C {lab_pin.sym} 160 -20 0 1 {name=l3 lab=iout}
C {lab_pin.sym} 160 20 0 1 {name=l4 lab=vbias}
C {vsource.sym} -100 300 0 0 {name=Vdd value=3.0}
C {lab_pin.sym} -100 230 3 0 {name=l5 lab=vdd}
C {gnd.sym} -100 330 0 0 {name=g2 lab=0}
C {vsource.sym} 60 300 0 0 {name=Von value=3.0}
C {lab_pin.sym} 60 230 3 0 {name=l6 lab=pwr_on}
C {gnd.sym} 60 330 0 0 {name=g3 lab=0}
C {vsource.sym} 220 300 0 0 {name=Vout value=1.0}
C {lab_pin.sym} 220 230 3 0 {name=l7 lab=iout}
C {gnd.sym} 220 330 0 0 {name=g4 lab=0}
