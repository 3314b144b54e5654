v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@VDD @@VSS @@INP @@INN @@OUT @@IREF @@TAIL_FAST @@COMP_FAST @@SWAP @symname"
template="name=x1"
spice_sym_def="tcleval(.include [abs_sym_path bauxite_span.spice])"
}
V {}
S {}
E {}
L 4 -90 -100 90 -100 {}
L 4 90 -100 90 100 {}
L 4 -90 100 90 100 {}
L 4 -90 -100 -90 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -110 -60 -90 -60 {}
L 4 -110 -40 -90 -40 {}
L 4 90 0 110 0 {}
L 4 -110 0 -90 0 {}
L 4 -110 40 -90 40 {}
L 4 -110 60 -90 60 {}
L 4 -110 80 -90 80 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -112.5 -62.5 -107.5 -57.5 {name=INP dir=in}
B 5 -112.5 -42.5 -107.5 -37.5 {name=INN dir=in}
B 5 107.5 -2.5 112.5 2.5 {name=OUT dir=out}
B 5 -112.5 -2.5 -107.5 2.5 {name=IREF dir=in}
B 5 -112.5 37.5 -107.5 42.5 {name=TAIL_FAST dir=in}
B 5 -112.5 57.5 -107.5 62.5 {name=COMP_FAST dir=in}
B 5 -112.5 77.5 -107.5 82.5 {name=SWAP dir=in}
T {VDD} -10 -97.5 0 0 0.2 0.2 {}
T {VSS} -10 85 0 0 0.2 0.2 {}
T {INP} -85 -67 0 0 0.2 0.2 {}
T {INN} -85 -47 0 0 0.2 0.2 {}
T {OUT} 85 -7 0 1 0.2 0.2 {}
T {IREF} -85 -7 0 0 0.2 0.2 {}
T {TAIL_FAST} -85 33 0 0 0.2 0.2 {}
T {COMP_FAST} -85 53 0 0 0.2 0.2 {}
T {SWAP} -85 73 0 0 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 95 -125 0 0 0.2 0.2 {}
