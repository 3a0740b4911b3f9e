v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {no_such_cell.sym} 0 0 0 0 {name=X1}
C {vsource.sym} -300 0 0 0 {name=V1 value=1.2}
C {lab_pin.sym} -300 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -300 30 0 0 {name=l2 lab=0}
