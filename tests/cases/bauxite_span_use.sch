v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every port of x1 is on the net named after it (net_vdd on VDD), so a pin out of order shows in the netlist.} -260 -220 0 0 0.3 0.3 {}
C {bauxite_span.sym} 0 0 0 0 {name=x1}
C {devices/iopin.sym} 0 -120 3 0 {name=p1 lab=net_vdd}
C {devices/iopin.sym} 0 120 1 0 {name=p2 lab=net_vss}
C {devices/ipin.sym} -110 -60 0 0 {name=p3 lab=net_inp}
C {devices/ipin.sym} -110 -40 0 0 {name=p4 lab=net_inn}
C {devices/opin.sym} 110 0 0 0 {name=p5 lab=net_out}
C {devices/ipin.sym} -110 0 0 0 {name=p6 lab=net_iref}
C {devices/ipin.sym} -110 40 0 0 {name=p7 lab=net_tail_fast}
C {devices/ipin.sym} -110 60 0 0 {name=p8 lab=net_comp_fast}
C {devices/ipin.sym} -110 80 0 0 {name=p9 lab=net_swap}
