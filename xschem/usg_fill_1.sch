v {xschem version=3.4.7 file_version=1.2
* Filler schematic
}
G {}
K {}
V {}
S {}
E {}
T {Filler of one site. The layout carries the rails, NWell, pSD and ThickGateOx across a gap in a placed row, so the cell holds no devices.} -200 20 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -30 0 0 {name=p2 lab=VSS}
