v {xschem version=3.4.7 file_version=1.2
* mirror28 -- symbol of the 28-transistor static mirror full adder (cells/mirror28/mirror28.sch),
* for schematics that instantiate it (cells/comp42). Pin order = the schematic's ports.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=B dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=CIN dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=SUM dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=COUT dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {@symname} -40 -75 0 0 0.25 0.25 {}
T {@name} -40 62 0 0 0.25 0.25 {}
T {A} -55 -46 0 0 0.15 0.15 {}
T {B} -55 -26 0 0 0.15 0.15 {}
T {CIN} -55 -6 0 0 0.15 0.15 {}
T {SUM} 20 -46 0 0 0.15 0.15 {}
T {COUT} 20 -26 0 0 0.15 0.15 {}
T {VDD} -55 14 0 0 0.15 0.15 {}
T {VSS} -55 34 0 0 0.15 0.15 {}
