v {xschem version=3.4.7 file_version=1.2
* Majority voter symbol
}
G {}
K {type=subcircuit
format="@name @@A @@B @@C @@Y @@VDD @@VSS @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=B dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=C dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} 0 -35 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {A} -55 -25 0 0 0.2 0.2 {}
T {B} -55 -5 0 0 0.2 0.2 {}
T {C} -55 15 0 0 0.2 0.2 {}
T {Y} 55 -5 0 1 0.2 0.2 {}
T {VDD} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 45 0 0 0.2 0.2 {hcenter=true}
