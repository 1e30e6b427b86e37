v {xschem version=3.4.7 file_version=1.2
* Majority voter schematic
}
G {}
K {}
V {}
S {}
E {}
N -40 -210 -20 -210 {lab=A}
N -40 -330 -20 -330 {lab=B}
N 400 -210 420 -210 {lab=C}
N 400 -330 420 -330 {lab=A}
N 180 -330 200 -330 {lab=B}
N 20 -330 30 -330 {lab=VDD}
N 20 -210 30 -210 {lab=VDD}
N 30 -360 30 -330 {lab=VDD}
N 30 -330 30 -210 {lab=VDD}
N 240 -330 250 -330 {lab=VDD}
N 250 -360 250 -330 {lab=VDD}
N 460 -330 470 -330 {lab=VDD}
N 460 -210 470 -210 {lab=VDD}
N 470 -360 470 -330 {lab=VDD}
N 470 -330 470 -210 {lab=VDD}
N -60 -360 20 -360 {lab=VDD}
N 20 -360 30 -360 {lab=VDD}
N 30 -360 240 -360 {lab=VDD}
N 240 -360 250 -360 {lab=VDD}
N 250 -360 460 -360 {lab=VDD}
N 460 -360 470 -360 {lab=VDD}
N 20 -300 20 -270 {lab=pull_up_ab}
N 20 -270 20 -240 {lab=pull_up_ab}
N 460 -300 460 -270 {lab=pull_up_c}
N 460 -270 460 -240 {lab=pull_up_c}
N 240 -300 240 -270 {lab=pull_up_c}
N 240 -270 460 -270 {lab=pull_up_c}
N -40 210 -20 210 {lab=A}
N -40 330 -20 330 {lab=B}
N 400 210 420 210 {lab=C}
N 400 330 420 330 {lab=A}
N 180 330 200 330 {lab=B}
N 20 210 30 210 {lab=VSS}
N 20 330 30 330 {lab=VSS}
N 30 210 30 330 {lab=VSS}
N 30 330 30 360 {lab=VSS}
N 240 330 250 330 {lab=VSS}
N 250 330 250 360 {lab=VSS}
N 460 210 470 210 {lab=VSS}
N 460 330 470 330 {lab=VSS}
N 470 210 470 330 {lab=VSS}
N 470 330 470 360 {lab=VSS}
N -60 360 20 360 {lab=VSS}
N 20 360 30 360 {lab=VSS}
N 30 360 240 360 {lab=VSS}
N 240 360 250 360 {lab=VSS}
N 250 360 460 360 {lab=VSS}
N 460 360 470 360 {lab=VSS}
N 20 240 20 270 {lab=pull_down_ab}
N 20 270 20 300 {lab=pull_down_ab}
N 460 240 460 270 {lab=pull_down_c}
N 460 270 460 300 {lab=pull_down_c}
N 240 300 240 270 {lab=pull_down_c}
N 240 270 460 270 {lab=pull_down_c}
N 20 -180 20 -150 {lab=minority}
N 20 -150 460 -150 {lab=minority}
N 460 -180 460 -150 {lab=minority}
N 460 -150 460 0 {lab=minority}
N 460 0 460 150 {lab=minority}
N 20 180 20 150 {lab=minority}
N 20 150 460 150 {lab=minority}
N 460 180 460 150 {lab=minority}
N 460 0 620 0 {lab=minority}
N 620 0 780 0 {lab=minority}
N 780 -60 780 0 {lab=minority}
N 780 0 780 60 {lab=minority}
N 820 -30 820 0 {lab=Y}
N 820 0 820 30 {lab=Y}
N 820 0 900 0 {lab=Y}
N 820 -90 820 -120 {lab=VDD}
N 820 -60 830 -60 {lab=VDD}
N 830 -120 830 -60 {lab=VDD}
N 820 -120 830 -120 {lab=VDD}
N 820 90 820 120 {lab=VSS}
N 820 60 830 60 {lab=VSS}
N 830 60 830 120 {lab=VSS}
N 820 120 830 120 {lab=VSS}
C {devices/ipin.sym} -200 -360 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 -330 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 -300 0 0 {name=p3 lab=C}
C {devices/opin.sym} -200 -270 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -200 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -210 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -210 0 0 {name=M1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -210 0 0 {name=l1 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -330 0 0 {name=M2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -330 0 0 {name=l2 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -210 0 0 {name=M3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -210 0 0 {name=l3 sig_type=std_logic lab=C}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -330 0 0 {name=M4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l4 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -330 0 0 {name=M5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -330 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -60 -360 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l7 sig_type=std_logic lab=pull_up_ab}
C {devices/lab_pin.sym} 240 -270 0 0 {name=l8 sig_type=std_logic lab=pull_up_c}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 210 0 0 {name=M6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 210 0 0 {name=l9 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 330 0 0 {name=M7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 330 0 0 {name=l10 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 210 0 0 {name=M8
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 210 0 0 {name=l11 sig_type=std_logic lab=C}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 330 0 0 {name=M9
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 330 0 0 {name=l12 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 330 0 0 {name=M10
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 330 0 0 {name=l13 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -60 360 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 270 0 0 {name=l15 sig_type=std_logic lab=pull_down_ab}
C {devices/lab_pin.sym} 240 270 0 0 {name=l16 sig_type=std_logic lab=pull_down_c}
C {devices/lab_pin.sym} 620 0 0 0 {name=l17 sig_type=std_logic lab=minority}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -60 0 0 {name=M11
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 60 0 0 {name=M12
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 0 2 0 {name=l18 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 120 0 0 {name=l20 sig_type=std_logic lab=VSS}
