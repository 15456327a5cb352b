v {xschem version=3.4.7 file_version=1.2
* domino27 -- 27-transistor footed domino full adder with static XNOR front end (IHP SG13G2, L=0.13u).
* W of every device is a size group (wn wf wpc wk wr wnx wpx wno wpo), substituted by flow/netlist.tcl.
* Device list, nets and stack order as in cells/CIRCUITS.md. One footer MN10 shared by both stages;
* MP11 (gate cb, B-K) completes MN2 into a transmission gate, so K is full swing. Both outputs are 0 while CLK = 0.
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=\{wpx\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 0 -50 0 {lab=CIN}
C {lab_pin.sym} -50 0 0 0 {name=l1 sig_type=std_logic lab=CIN}
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 1 0 {name=l2 sig_type=std_logic lab=VDD}
N 20 30 20 50 {lab=cb}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=cb}
N 20 0 50 0 {lab=VDD}
C {lab_pin.sym} 50 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MN1
l=0.13u
w=\{wnx\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 200 0 170 0 {lab=CIN}
C {lab_pin.sym} 170 0 0 0 {name=l5 sig_type=std_logic lab=CIN}
N 240 -30 240 -50 {lab=cb}
C {lab_pin.sym} 240 -50 1 0 {name=l6 sig_type=std_logic lab=cb}
N 240 30 240 50 {lab=VSS}
C {lab_pin.sym} 240 50 3 0 {name=l7 sig_type=std_logic lab=VSS}
N 240 0 270 0 {lab=VSS}
C {lab_pin.sym} 270 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MN2
l=0.13u
w=\{wnx\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 0 390 0 {lab=CIN}
C {lab_pin.sym} 390 0 0 0 {name=l9 sig_type=std_logic lab=CIN}
N 460 -30 460 -50 {lab=B}
C {lab_pin.sym} 460 -50 1 0 {name=l10 sig_type=std_logic lab=B}
N 460 30 460 50 {lab=K}
C {lab_pin.sym} 460 50 3 0 {name=l11 sig_type=std_logic lab=K}
N 460 0 490 0 {lab=VSS}
C {lab_pin.sym} 490 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=MN3
l=0.13u
w=\{wnx\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 640 0 610 0 {lab=B}
C {lab_pin.sym} 610 0 0 0 {name=l13 sig_type=std_logic lab=B}
N 680 -30 680 -50 {lab=CIN}
C {lab_pin.sym} 680 -50 1 0 {name=l14 sig_type=std_logic lab=CIN}
N 680 30 680 50 {lab=K}
C {lab_pin.sym} 680 50 3 0 {name=l15 sig_type=std_logic lab=K}
N 680 0 710 0 {lab=VSS}
C {lab_pin.sym} 710 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=MP2
l=0.13u
w=\{wpx\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 860 0 830 0 {lab=B}
C {lab_pin.sym} 830 0 0 0 {name=l17 sig_type=std_logic lab=B}
N 900 -30 900 -50 {lab=cb}
C {lab_pin.sym} 900 -50 1 0 {name=l18 sig_type=std_logic lab=cb}
N 900 30 900 50 {lab=K}
C {lab_pin.sym} 900 50 3 0 {name=l19 sig_type=std_logic lab=K}
N 900 0 930 0 {lab=VDD}
C {lab_pin.sym} 930 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MP11
l=0.13u
w=\{wr\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1080 0 1050 0 {lab=cb}
C {lab_pin.sym} 1050 0 0 0 {name=l21 sig_type=std_logic lab=cb}
N 1120 -30 1120 -50 {lab=B}
C {lab_pin.sym} 1120 -50 1 0 {name=l22 sig_type=std_logic lab=B}
N 1120 30 1120 50 {lab=K}
C {lab_pin.sym} 1120 50 3 0 {name=l23 sig_type=std_logic lab=K}
N 1120 0 1150 0 {lab=VDD}
C {lab_pin.sym} 1150 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MP3
l=0.13u
w=\{wpx\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1300 0 1270 0 {lab=K}
C {lab_pin.sym} 1270 0 0 0 {name=l25 sig_type=std_logic lab=K}
N 1340 -30 1340 -50 {lab=VDD}
C {lab_pin.sym} 1340 -50 1 0 {name=l26 sig_type=std_logic lab=VDD}
N 1340 30 1340 50 {lab=kb}
C {lab_pin.sym} 1340 50 3 0 {name=l27 sig_type=std_logic lab=kb}
N 1340 0 1370 0 {lab=VDD}
C {lab_pin.sym} 1370 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 0 0 0 {name=MN4
l=0.13u
w=\{wnx\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 0 1490 0 {lab=K}
C {lab_pin.sym} 1490 0 0 0 {name=l29 sig_type=std_logic lab=K}
N 1560 -30 1560 -50 {lab=kb}
C {lab_pin.sym} 1560 -50 1 0 {name=l30 sig_type=std_logic lab=kb}
N 1560 30 1560 50 {lab=VSS}
C {lab_pin.sym} 1560 50 3 0 {name=l31 sig_type=std_logic lab=VSS}
N 1560 0 1590 0 {lab=VSS}
C {lab_pin.sym} 1590 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MP4
l=0.13u
w=\{wpx\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 160 -50 160 {lab=A}
C {lab_pin.sym} -50 160 0 0 {name=l33 sig_type=std_logic lab=A}
N 20 130 20 110 {lab=VDD}
C {lab_pin.sym} 20 110 1 0 {name=l34 sig_type=std_logic lab=VDD}
N 20 190 20 210 {lab=ab}
C {lab_pin.sym} 20 210 3 0 {name=l35 sig_type=std_logic lab=ab}
N 20 160 50 160 {lab=VDD}
C {lab_pin.sym} 50 160 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 160 0 0 {name=MN5
l=0.13u
w=\{wnx\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 200 160 170 160 {lab=A}
C {lab_pin.sym} 170 160 0 0 {name=l37 sig_type=std_logic lab=A}
N 240 130 240 110 {lab=ab}
C {lab_pin.sym} 240 110 1 0 {name=l38 sig_type=std_logic lab=ab}
N 240 190 240 210 {lab=VSS}
C {lab_pin.sym} 240 210 3 0 {name=l39 sig_type=std_logic lab=VSS}
N 240 160 270 160 {lab=VSS}
C {lab_pin.sym} 270 160 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 160 0 0 {name=MN10
l=0.13u
w=\{wf\}
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
N 420 160 390 160 {lab=CLK}
C {lab_pin.sym} 390 160 0 0 {name=l41 sig_type=std_logic lab=CLK}
N 460 130 460 110 {lab=f}
C {lab_pin.sym} 460 110 1 0 {name=l42 sig_type=std_logic lab=f}
N 460 190 460 210 {lab=VSS}
C {lab_pin.sym} 460 210 3 0 {name=l43 sig_type=std_logic lab=VSS}
N 460 160 490 160 {lab=VSS}
C {lab_pin.sym} 490 160 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 160 0 0 {name=MP5
l=0.13u
w=\{wpc\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 640 160 610 160 {lab=CLK}
C {lab_pin.sym} 610 160 0 0 {name=l45 sig_type=std_logic lab=CLK}
N 680 130 680 110 {lab=VDD}
C {lab_pin.sym} 680 110 1 0 {name=l46 sig_type=std_logic lab=VDD}
N 680 190 680 210 {lab=xc}
C {lab_pin.sym} 680 210 3 0 {name=l47 sig_type=std_logic lab=xc}
N 680 160 710 160 {lab=VDD}
C {lab_pin.sym} 710 160 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 160 0 0 {name=MP6
l=0.13u
w=\{wk\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 860 160 830 160 {lab=COUT}
C {lab_pin.sym} 830 160 0 0 {name=l49 sig_type=std_logic lab=COUT}
N 900 130 900 110 {lab=VDD}
C {lab_pin.sym} 900 110 1 0 {name=l50 sig_type=std_logic lab=VDD}
N 900 190 900 210 {lab=xc}
C {lab_pin.sym} 900 210 3 0 {name=l51 sig_type=std_logic lab=xc}
N 900 160 930 160 {lab=VDD}
C {lab_pin.sym} 930 160 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=MN6
l=0.13u
w=\{wn\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1080 160 1050 160 {lab=K}
C {lab_pin.sym} 1050 160 0 0 {name=l53 sig_type=std_logic lab=K}
N 1120 130 1120 110 {lab=xc}
C {lab_pin.sym} 1120 110 1 0 {name=l54 sig_type=std_logic lab=xc}
N 1120 190 1120 210 {lab=c1}
C {lab_pin.sym} 1120 210 3 0 {name=l55 sig_type=std_logic lab=c1}
N 1120 160 1150 160 {lab=VSS}
C {lab_pin.sym} 1150 160 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 160 0 0 {name=MN7
l=0.13u
w=\{wn\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1300 160 1270 160 {lab=CIN}
C {lab_pin.sym} 1270 160 0 0 {name=l57 sig_type=std_logic lab=CIN}
N 1340 130 1340 110 {lab=c1}
C {lab_pin.sym} 1340 110 1 0 {name=l58 sig_type=std_logic lab=c1}
N 1340 190 1340 210 {lab=f}
C {lab_pin.sym} 1340 210 3 0 {name=l59 sig_type=std_logic lab=f}
N 1340 160 1370 160 {lab=VSS}
C {lab_pin.sym} 1370 160 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 160 0 0 {name=MN8
l=0.13u
w=\{wn\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 160 1490 160 {lab=kb}
C {lab_pin.sym} 1490 160 0 0 {name=l61 sig_type=std_logic lab=kb}
N 1560 130 1560 110 {lab=xc}
C {lab_pin.sym} 1560 110 1 0 {name=l62 sig_type=std_logic lab=xc}
N 1560 190 1560 210 {lab=c2}
C {lab_pin.sym} 1560 210 3 0 {name=l63 sig_type=std_logic lab=c2}
N 1560 160 1590 160 {lab=VSS}
C {lab_pin.sym} 1590 160 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN9
l=0.13u
w=\{wn\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 320 -50 320 {lab=A}
C {lab_pin.sym} -50 320 0 0 {name=l65 sig_type=std_logic lab=A}
N 20 290 20 270 {lab=c2}
C {lab_pin.sym} 20 270 1 0 {name=l66 sig_type=std_logic lab=c2}
N 20 350 20 370 {lab=f}
C {lab_pin.sym} 20 370 3 0 {name=l67 sig_type=std_logic lab=f}
N 20 320 50 320 {lab=VSS}
C {lab_pin.sym} 50 320 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 320 0 0 {name=MP7
l=0.13u
w=\{wpo\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 200 320 170 320 {lab=xc}
C {lab_pin.sym} 170 320 0 0 {name=l69 sig_type=std_logic lab=xc}
N 240 290 240 270 {lab=VDD}
C {lab_pin.sym} 240 270 1 0 {name=l70 sig_type=std_logic lab=VDD}
N 240 350 240 370 {lab=COUT}
C {lab_pin.sym} 240 370 3 0 {name=l71 sig_type=std_logic lab=COUT}
N 240 320 270 320 {lab=VDD}
C {lab_pin.sym} 270 320 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 320 0 0 {name=MN11
l=0.13u
w=\{wno\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 320 390 320 {lab=xc}
C {lab_pin.sym} 390 320 0 0 {name=l73 sig_type=std_logic lab=xc}
N 460 290 460 270 {lab=COUT}
C {lab_pin.sym} 460 270 1 0 {name=l74 sig_type=std_logic lab=COUT}
N 460 350 460 370 {lab=VSS}
C {lab_pin.sym} 460 370 3 0 {name=l75 sig_type=std_logic lab=VSS}
N 460 320 490 320 {lab=VSS}
C {lab_pin.sym} 490 320 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 320 0 0 {name=MP8
l=0.13u
w=\{wpc\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 640 320 610 320 {lab=CLK}
C {lab_pin.sym} 610 320 0 0 {name=l77 sig_type=std_logic lab=CLK}
N 680 290 680 270 {lab=VDD}
C {lab_pin.sym} 680 270 1 0 {name=l78 sig_type=std_logic lab=VDD}
N 680 350 680 370 {lab=xs}
C {lab_pin.sym} 680 370 3 0 {name=l79 sig_type=std_logic lab=xs}
N 680 320 710 320 {lab=VDD}
C {lab_pin.sym} 710 320 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 320 0 0 {name=MP9
l=0.13u
w=\{wk\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 860 320 830 320 {lab=SUM}
C {lab_pin.sym} 830 320 0 0 {name=l81 sig_type=std_logic lab=SUM}
N 900 290 900 270 {lab=VDD}
C {lab_pin.sym} 900 270 1 0 {name=l82 sig_type=std_logic lab=VDD}
N 900 350 900 370 {lab=xs}
C {lab_pin.sym} 900 370 3 0 {name=l83 sig_type=std_logic lab=xs}
N 900 320 930 320 {lab=VDD}
C {lab_pin.sym} 930 320 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 320 0 0 {name=MN12
l=0.13u
w=\{wn\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1080 320 1050 320 {lab=K}
C {lab_pin.sym} 1050 320 0 0 {name=l85 sig_type=std_logic lab=K}
N 1120 290 1120 270 {lab=xs}
C {lab_pin.sym} 1120 270 1 0 {name=l86 sig_type=std_logic lab=xs}
N 1120 350 1120 370 {lab=s1}
C {lab_pin.sym} 1120 370 3 0 {name=l87 sig_type=std_logic lab=s1}
N 1120 320 1150 320 {lab=VSS}
C {lab_pin.sym} 1150 320 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 320 0 0 {name=MN13
l=0.13u
w=\{wn\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1300 320 1270 320 {lab=A}
C {lab_pin.sym} 1270 320 0 0 {name=l89 sig_type=std_logic lab=A}
N 1340 290 1340 270 {lab=s1}
C {lab_pin.sym} 1340 270 1 0 {name=l90 sig_type=std_logic lab=s1}
N 1340 350 1340 370 {lab=f}
C {lab_pin.sym} 1340 370 3 0 {name=l91 sig_type=std_logic lab=f}
N 1340 320 1370 320 {lab=VSS}
C {lab_pin.sym} 1370 320 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 320 0 0 {name=MN14
l=0.13u
w=\{wn\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 320 1490 320 {lab=kb}
C {lab_pin.sym} 1490 320 0 0 {name=l93 sig_type=std_logic lab=kb}
N 1560 290 1560 270 {lab=xs}
C {lab_pin.sym} 1560 270 1 0 {name=l94 sig_type=std_logic lab=xs}
N 1560 350 1560 370 {lab=s2}
C {lab_pin.sym} 1560 370 3 0 {name=l95 sig_type=std_logic lab=s2}
N 1560 320 1590 320 {lab=VSS}
C {lab_pin.sym} 1590 320 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MN15
l=0.13u
w=\{wn\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 480 -50 480 {lab=ab}
C {lab_pin.sym} -50 480 0 0 {name=l97 sig_type=std_logic lab=ab}
N 20 450 20 430 {lab=s2}
C {lab_pin.sym} 20 430 1 0 {name=l98 sig_type=std_logic lab=s2}
N 20 510 20 530 {lab=f}
C {lab_pin.sym} 20 530 3 0 {name=l99 sig_type=std_logic lab=f}
N 20 480 50 480 {lab=VSS}
C {lab_pin.sym} 50 480 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 480 0 0 {name=MP10
l=0.13u
w=\{wpo\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 200 480 170 480 {lab=xs}
C {lab_pin.sym} 170 480 0 0 {name=l101 sig_type=std_logic lab=xs}
N 240 450 240 430 {lab=VDD}
C {lab_pin.sym} 240 430 1 0 {name=l102 sig_type=std_logic lab=VDD}
N 240 510 240 530 {lab=SUM}
C {lab_pin.sym} 240 530 3 0 {name=l103 sig_type=std_logic lab=SUM}
N 240 480 270 480 {lab=VDD}
C {lab_pin.sym} 270 480 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 480 0 0 {name=MN16
l=0.13u
w=\{wno\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 480 390 480 {lab=xs}
C {lab_pin.sym} 390 480 0 0 {name=l105 sig_type=std_logic lab=xs}
N 460 450 460 430 {lab=SUM}
C {lab_pin.sym} 460 430 1 0 {name=l106 sig_type=std_logic lab=SUM}
N 460 510 460 530 {lab=VSS}
C {lab_pin.sym} 460 530 3 0 {name=l107 sig_type=std_logic lab=VSS}
N 460 480 490 480 {lab=VSS}
C {lab_pin.sym} 490 480 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {ipin.sym} -300 60 0 0 {name=p2 lab=B}
C {ipin.sym} -300 120 0 0 {name=p3 lab=CIN}
C {ipin.sym} -300 180 0 0 {name=p4 lab=CLK}
C {opin.sym} -300 240 0 0 {name=p5 lab=SUM}
C {opin.sym} -300 300 0 0 {name=p6 lab=COUT}
C {iopin.sym} -300 360 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 420 0 0 {name=p8 lab=VSS}
T {ports} -340 -60 0 0 0.5 0.5 {}
T {Front end: cb = NOT CIN (MP1 MN1) and the pass XNOR K = XNOR(B, CIN) (MN2 MN3 MP2); alone its K is weak high when B = CIN = 1,} 0 680 0 0 0.4 0.4 {}
T {so MP11 (gate cb, B-K) makes MN2 a full transmission gate for CIN = 1. Inverters kb = NOT K (MP3 MN4), ab = NOT A (MP4 MN5).} 0 720 0 0 0.4 0.4 {}
T {One clocked footer MN10 (CLK, f-VSS, m=2: two parallel devices of wf each) shared by both domino stages.} 0 760 0 0 0.4 0.4 {}
T {COUT stage: MP5 precharges xc while CLK = 0, MP6 keeper; evaluate MN6 K / MN7 CIN and MN8 kb / MN9 A to f; MP7 MN11 output inverter.} 0 800 0 0 0.4 0.4 {}
T {SUM stage: MP8 precharges xs, MP9 keeper; evaluate MN12 K / MN13 A and MN14 kb / MN15 ab to f; MP10 MN16 output inverter.} 0 840 0 0 0.4 0.4 {}
