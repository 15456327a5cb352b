v {xschem version=3.4.7 file_version=1.2
* gdi10 -- 10-transistor hybrid GDI full adder with pass-transistor restoration (IHP SG13G2, L=0.13u).
* W of every device is a size group (wn wp wnc wpc), substituted by flow/netlist.tcl.
* Device list, nets and stack order as in cells/CIRCUITS.md.
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=\{wp\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 0 -50 0 {lab=A}
C {lab_pin.sym} -50 0 0 0 {name=l1 sig_type=std_logic lab=A}
N 20 -30 20 -50 {lab=B}
C {lab_pin.sym} 20 -50 1 0 {name=l2 sig_type=std_logic lab=B}
N 20 30 20 50 {lab=H}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=H}
N 20 0 50 0 {lab=VDD}
C {lab_pin.sym} 50 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MN1
l=0.13u
w=\{wn\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 200 0 170 0 {lab=A}
C {lab_pin.sym} 170 0 0 0 {name=l5 sig_type=std_logic lab=A}
N 240 -30 240 -50 {lab=H}
C {lab_pin.sym} 240 -50 1 0 {name=l6 sig_type=std_logic lab=H}
N 240 30 240 50 {lab=n1}
C {lab_pin.sym} 240 50 3 0 {name=l7 sig_type=std_logic lab=n1}
N 240 0 270 0 {lab=VSS}
C {lab_pin.sym} 270 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MP2
l=0.13u
w=\{wp\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 0 390 0 {lab=B}
C {lab_pin.sym} 390 0 0 0 {name=l9 sig_type=std_logic lab=B}
N 460 -30 460 -50 {lab=A}
C {lab_pin.sym} 460 -50 1 0 {name=l10 sig_type=std_logic lab=A}
N 460 30 460 50 {lab=H}
C {lab_pin.sym} 460 50 3 0 {name=l11 sig_type=std_logic lab=H}
N 460 0 490 0 {lab=VDD}
C {lab_pin.sym} 490 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=MN2
l=0.13u
w=\{wn\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 640 0 610 0 {lab=B}
C {lab_pin.sym} 610 0 0 0 {name=l13 sig_type=std_logic lab=B}
N 680 -30 680 -50 {lab=n1}
C {lab_pin.sym} 680 -50 1 0 {name=l14 sig_type=std_logic lab=n1}
N 680 30 680 50 {lab=VSS}
C {lab_pin.sym} 680 50 3 0 {name=l15 sig_type=std_logic lab=VSS}
N 680 0 710 0 {lab=VSS}
C {lab_pin.sym} 710 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=MP3
l=0.13u
w=\{wp\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 860 0 830 0 {lab=H}
C {lab_pin.sym} 830 0 0 0 {name=l17 sig_type=std_logic lab=H}
N 900 -30 900 -50 {lab=CIN}
C {lab_pin.sym} 900 -50 1 0 {name=l18 sig_type=std_logic lab=CIN}
N 900 30 900 50 {lab=SUM}
C {lab_pin.sym} 900 50 3 0 {name=l19 sig_type=std_logic lab=SUM}
N 900 0 930 0 {lab=VDD}
C {lab_pin.sym} 930 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MN3
l=0.13u
w=\{wn\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1080 0 1050 0 {lab=H}
C {lab_pin.sym} 1050 0 0 0 {name=l21 sig_type=std_logic lab=H}
N 1120 -30 1120 -50 {lab=SUM}
C {lab_pin.sym} 1120 -50 1 0 {name=l22 sig_type=std_logic lab=SUM}
N 1120 30 1120 50 {lab=n2}
C {lab_pin.sym} 1120 50 3 0 {name=l23 sig_type=std_logic lab=n2}
N 1120 0 1150 0 {lab=VSS}
C {lab_pin.sym} 1150 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MP4
l=0.13u
w=\{wp\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1300 0 1270 0 {lab=CIN}
C {lab_pin.sym} 1270 0 0 0 {name=l25 sig_type=std_logic lab=CIN}
N 1340 -30 1340 -50 {lab=H}
C {lab_pin.sym} 1340 -50 1 0 {name=l26 sig_type=std_logic lab=H}
N 1340 30 1340 50 {lab=SUM}
C {lab_pin.sym} 1340 50 3 0 {name=l27 sig_type=std_logic lab=SUM}
N 1340 0 1370 0 {lab=VDD}
C {lab_pin.sym} 1370 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 0 0 0 {name=MN4
l=0.13u
w=\{wn\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 0 1490 0 {lab=CIN}
C {lab_pin.sym} 1490 0 0 0 {name=l29 sig_type=std_logic lab=CIN}
N 1560 -30 1560 -50 {lab=n2}
C {lab_pin.sym} 1560 -50 1 0 {name=l30 sig_type=std_logic lab=n2}
N 1560 30 1560 50 {lab=VSS}
C {lab_pin.sym} 1560 50 3 0 {name=l31 sig_type=std_logic lab=VSS}
N 1560 0 1590 0 {lab=VSS}
C {lab_pin.sym} 1590 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN5
l=0.13u
w=\{wnc\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 160 -50 160 {lab=H}
C {lab_pin.sym} -50 160 0 0 {name=l33 sig_type=std_logic lab=H}
N 20 130 20 110 {lab=CIN}
C {lab_pin.sym} 20 110 1 0 {name=l34 sig_type=std_logic lab=CIN}
N 20 190 20 210 {lab=COUT}
C {lab_pin.sym} 20 210 3 0 {name=l35 sig_type=std_logic lab=COUT}
N 20 160 50 160 {lab=VSS}
C {lab_pin.sym} 50 160 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 160 0 0 {name=MP5
l=0.13u
w=\{wpc\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 200 160 170 160 {lab=H}
C {lab_pin.sym} 170 160 0 0 {name=l37 sig_type=std_logic lab=H}
N 240 130 240 110 {lab=A}
C {lab_pin.sym} 240 110 1 0 {name=l38 sig_type=std_logic lab=A}
N 240 190 240 210 {lab=COUT}
C {lab_pin.sym} 240 210 3 0 {name=l39 sig_type=std_logic lab=COUT}
N 240 160 270 160 {lab=VDD}
C {lab_pin.sym} 270 160 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {ipin.sym} -300 60 0 0 {name=p2 lab=B}
C {ipin.sym} -300 120 0 0 {name=p3 lab=CIN}
C {opin.sym} -300 180 0 0 {name=p4 lab=SUM}
C {opin.sym} -300 240 0 0 {name=p5 lab=COUT}
C {iopin.sym} -300 300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 360 0 0 {name=p7 lab=VSS}
T {ports} -340 -60 0 0 0.5 0.5 {}
T {H = A XOR B: GDI cell on gate A (MP1 MN1) restored by MP2 B and MN2 B; SUM = H XOR CIN (MP3 MN3 MP4 MN4); COUT = H ? CIN : A (MN5 MP5).} 0 360 0 0 0.4 0.4 {}
T {Bulks on the rails: every NMOS bulk is VSS and every PMOS bulk is VDD (a shared p-substrate and n-well cannot do otherwise).} 0 400 0 0 0.4 0.4 {}
T {The paper's GDI ties each bulk to its P/N input (the PMOS bulk to the P terminal, the NMOS bulk to the N terminal), so its} 0 440 0 0 0.4 0.4 {}
T {pass devices have Vsb = 0. Here every pass device sees body effect whenever its source is away from its rail:} 0 480 0 0 0.4 0.4 {}
T {a larger threshold, so a larger threshold loss on passed levels (weak highs through NMOS, weak lows through PMOS) and slower edges.} 0 520 0 0 0.4 0.4 {}
