v {xschem version=3.4.7 file_version=1.2
* mirror26 -- the even bit of an inverting mirror-adder carry chain: mirror28 without its COUT inverter (26 transistors), carry out inverted (COUT_N = NOT maj(A,B,CIN)).
* W of every device is a size group of sizes.tcl, substituted by flow/netlist.tcl.
* Series-stack order is fixed (layout and netgen follow it): PMOS stacks are drawn VDD at the top down to the output node, NMOS stacks output node at the top down to VSS.
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=\{wpc\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 0 -50 0 {lab=A}
C {lab_pin.sym} -50 0 0 0 {name=l1 sig_type=std_logic lab=A}
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 1 0 {name=l2 sig_type=std_logic lab=VDD}
N 20 30 20 50 {lab=x1}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=x1}
N 20 0 50 0 {lab=VDD}
C {lab_pin.sym} 50 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MP2
l=0.13u
w=\{wpc\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 200 0 170 0 {lab=B}
C {lab_pin.sym} 170 0 0 0 {name=l5 sig_type=std_logic lab=B}
N 240 -30 240 -50 {lab=VDD}
C {lab_pin.sym} 240 -50 1 0 {name=l6 sig_type=std_logic lab=VDD}
N 240 30 240 50 {lab=x1}
C {lab_pin.sym} 240 50 3 0 {name=l7 sig_type=std_logic lab=x1}
N 240 0 270 0 {lab=VDD}
C {lab_pin.sym} 270 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MP3
l=0.13u
w=\{wpc\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 160 -50 160 {lab=CIN}
C {lab_pin.sym} -50 160 0 0 {name=l9 sig_type=std_logic lab=CIN}
N 20 130 20 110 {lab=x1}
C {lab_pin.sym} 20 110 1 0 {name=l10 sig_type=std_logic lab=x1}
N 20 190 20 210 {lab=COUT_N}
C {lab_pin.sym} 20 210 3 0 {name=l11 sig_type=std_logic lab=COUT_N}
N 20 160 50 160 {lab=VDD}
C {lab_pin.sym} 50 160 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MP4
l=0.13u
w=\{wpc\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 0 390 0 {lab=A}
C {lab_pin.sym} 390 0 0 0 {name=l13 sig_type=std_logic lab=A}
N 460 -30 460 -50 {lab=VDD}
C {lab_pin.sym} 460 -50 1 0 {name=l14 sig_type=std_logic lab=VDD}
N 460 30 460 50 {lab=x2}
C {lab_pin.sym} 460 50 3 0 {name=l15 sig_type=std_logic lab=x2}
N 460 0 490 0 {lab=VDD}
C {lab_pin.sym} 490 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 160 0 0 {name=MP5
l=0.13u
w=\{wpc\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 160 390 160 {lab=B}
C {lab_pin.sym} 390 160 0 0 {name=l17 sig_type=std_logic lab=B}
N 460 130 460 110 {lab=x2}
C {lab_pin.sym} 460 110 1 0 {name=l18 sig_type=std_logic lab=x2}
N 460 190 460 210 {lab=COUT_N}
C {lab_pin.sym} 460 210 3 0 {name=l19 sig_type=std_logic lab=COUT_N}
N 460 160 490 160 {lab=VDD}
C {lab_pin.sym} 490 160 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MN3
l=0.13u
w=\{wnc\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 640 -50 640 {lab=CIN}
C {lab_pin.sym} -50 640 0 0 {name=l21 sig_type=std_logic lab=CIN}
N 20 610 20 590 {lab=COUT_N}
C {lab_pin.sym} 20 590 1 0 {name=l22 sig_type=std_logic lab=COUT_N}
N 20 670 20 690 {lab=y1}
C {lab_pin.sym} 20 690 3 0 {name=l23 sig_type=std_logic lab=y1}
N 20 640 50 640 {lab=VSS}
C {lab_pin.sym} 50 640 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN1
l=0.13u
w=\{wnc\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 800 -50 800 {lab=A}
C {lab_pin.sym} -50 800 0 0 {name=l25 sig_type=std_logic lab=A}
N 20 770 20 750 {lab=y1}
C {lab_pin.sym} 20 750 1 0 {name=l26 sig_type=std_logic lab=y1}
N 20 830 20 850 {lab=VSS}
C {lab_pin.sym} 20 850 3 0 {name=l27 sig_type=std_logic lab=VSS}
N 20 800 50 800 {lab=VSS}
C {lab_pin.sym} 50 800 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 800 0 0 {name=MN2
l=0.13u
w=\{wnc\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 200 800 170 800 {lab=B}
C {lab_pin.sym} 170 800 0 0 {name=l29 sig_type=std_logic lab=B}
N 240 770 240 750 {lab=y1}
C {lab_pin.sym} 240 750 1 0 {name=l30 sig_type=std_logic lab=y1}
N 240 830 240 850 {lab=VSS}
C {lab_pin.sym} 240 850 3 0 {name=l31 sig_type=std_logic lab=VSS}
N 240 800 270 800 {lab=VSS}
C {lab_pin.sym} 270 800 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 640 0 0 {name=MN5
l=0.13u
w=\{wnc\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 640 390 640 {lab=B}
C {lab_pin.sym} 390 640 0 0 {name=l33 sig_type=std_logic lab=B}
N 460 610 460 590 {lab=COUT_N}
C {lab_pin.sym} 460 590 1 0 {name=l34 sig_type=std_logic lab=COUT_N}
N 460 670 460 690 {lab=y2}
C {lab_pin.sym} 460 690 3 0 {name=l35 sig_type=std_logic lab=y2}
N 460 640 490 640 {lab=VSS}
C {lab_pin.sym} 490 640 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 800 0 0 {name=MN4
l=0.13u
w=\{wnc\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 800 390 800 {lab=A}
C {lab_pin.sym} 390 800 0 0 {name=l37 sig_type=std_logic lab=A}
N 460 770 460 750 {lab=y2}
C {lab_pin.sym} 460 750 1 0 {name=l38 sig_type=std_logic lab=y2}
N 460 830 460 850 {lab=VSS}
C {lab_pin.sym} 460 850 3 0 {name=l39 sig_type=std_logic lab=VSS}
N 460 800 490 800 {lab=VSS}
C {lab_pin.sym} 490 800 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=MP6
l=0.13u
w=\{wps\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 860 0 830 0 {lab=A}
C {lab_pin.sym} 830 0 0 0 {name=l41 sig_type=std_logic lab=A}
N 900 -30 900 -50 {lab=VDD}
C {lab_pin.sym} 900 -50 1 0 {name=l42 sig_type=std_logic lab=VDD}
N 900 30 900 50 {lab=x3}
C {lab_pin.sym} 900 50 3 0 {name=l43 sig_type=std_logic lab=x3}
N 900 0 930 0 {lab=VDD}
C {lab_pin.sym} 930 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MP7
l=0.13u
w=\{wps\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1080 0 1050 0 {lab=B}
C {lab_pin.sym} 1050 0 0 0 {name=l45 sig_type=std_logic lab=B}
N 1120 -30 1120 -50 {lab=VDD}
C {lab_pin.sym} 1120 -50 1 0 {name=l46 sig_type=std_logic lab=VDD}
N 1120 30 1120 50 {lab=x3}
C {lab_pin.sym} 1120 50 3 0 {name=l47 sig_type=std_logic lab=x3}
N 1120 0 1150 0 {lab=VDD}
C {lab_pin.sym} 1150 0 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MP8
l=0.13u
w=\{wps\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1300 0 1270 0 {lab=CIN}
C {lab_pin.sym} 1270 0 0 0 {name=l49 sig_type=std_logic lab=CIN}
N 1340 -30 1340 -50 {lab=VDD}
C {lab_pin.sym} 1340 -50 1 0 {name=l50 sig_type=std_logic lab=VDD}
N 1340 30 1340 50 {lab=x3}
C {lab_pin.sym} 1340 50 3 0 {name=l51 sig_type=std_logic lab=x3}
N 1340 0 1370 0 {lab=VDD}
C {lab_pin.sym} 1370 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 160 0 0 {name=MP9
l=0.13u
w=\{wps\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 860 160 830 160 {lab=COUT_N}
C {lab_pin.sym} 830 160 0 0 {name=l53 sig_type=std_logic lab=COUT_N}
N 900 130 900 110 {lab=x3}
C {lab_pin.sym} 900 110 1 0 {name=l54 sig_type=std_logic lab=x3}
N 900 190 900 210 {lab=sumb}
C {lab_pin.sym} 900 210 3 0 {name=l55 sig_type=std_logic lab=sumb}
N 900 160 930 160 {lab=VDD}
C {lab_pin.sym} 930 160 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=MP10
l=0.13u
w=\{wps\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 0 1490 0 {lab=A}
C {lab_pin.sym} 1490 0 0 0 {name=l57 sig_type=std_logic lab=A}
N 1560 -30 1560 -50 {lab=VDD}
C {lab_pin.sym} 1560 -50 1 0 {name=l58 sig_type=std_logic lab=VDD}
N 1560 30 1560 50 {lab=x4}
C {lab_pin.sym} 1560 50 3 0 {name=l59 sig_type=std_logic lab=x4}
N 1560 0 1590 0 {lab=VDD}
C {lab_pin.sym} 1590 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 160 0 0 {name=MP11
l=0.13u
w=\{wps\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 160 1490 160 {lab=B}
C {lab_pin.sym} 1490 160 0 0 {name=l61 sig_type=std_logic lab=B}
N 1560 130 1560 110 {lab=x4}
C {lab_pin.sym} 1560 110 1 0 {name=l62 sig_type=std_logic lab=x4}
N 1560 190 1560 210 {lab=x5}
C {lab_pin.sym} 1560 210 3 0 {name=l63 sig_type=std_logic lab=x5}
N 1560 160 1590 160 {lab=VDD}
C {lab_pin.sym} 1590 160 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 320 0 0 {name=MP12
l=0.13u
w=\{wps\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 320 1490 320 {lab=CIN}
C {lab_pin.sym} 1490 320 0 0 {name=l65 sig_type=std_logic lab=CIN}
N 1560 290 1560 270 {lab=x5}
C {lab_pin.sym} 1560 270 1 0 {name=l66 sig_type=std_logic lab=x5}
N 1560 350 1560 370 {lab=sumb}
C {lab_pin.sym} 1560 370 3 0 {name=l67 sig_type=std_logic lab=sumb}
N 1560 320 1590 320 {lab=VDD}
C {lab_pin.sym} 1590 320 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 480 0 0 {name=MN12
l=0.13u
w=\{wns\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 480 1490 480 {lab=CIN}
C {lab_pin.sym} 1490 480 0 0 {name=l69 sig_type=std_logic lab=CIN}
N 1560 450 1560 430 {lab=sumb}
C {lab_pin.sym} 1560 430 1 0 {name=l70 sig_type=std_logic lab=sumb}
N 1560 510 1560 530 {lab=y5}
C {lab_pin.sym} 1560 530 3 0 {name=l71 sig_type=std_logic lab=y5}
N 1560 480 1590 480 {lab=VSS}
C {lab_pin.sym} 1590 480 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 640 0 0 {name=MN11
l=0.13u
w=\{wns\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 640 1490 640 {lab=B}
C {lab_pin.sym} 1490 640 0 0 {name=l73 sig_type=std_logic lab=B}
N 1560 610 1560 590 {lab=y5}
C {lab_pin.sym} 1560 590 1 0 {name=l74 sig_type=std_logic lab=y5}
N 1560 670 1560 690 {lab=y4}
C {lab_pin.sym} 1560 690 3 0 {name=l75 sig_type=std_logic lab=y4}
N 1560 640 1590 640 {lab=VSS}
C {lab_pin.sym} 1590 640 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 800 0 0 {name=MN10
l=0.13u
w=\{wns\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 800 1490 800 {lab=A}
C {lab_pin.sym} 1490 800 0 0 {name=l77 sig_type=std_logic lab=A}
N 1560 770 1560 750 {lab=y4}
C {lab_pin.sym} 1560 750 1 0 {name=l78 sig_type=std_logic lab=y4}
N 1560 830 1560 850 {lab=VSS}
C {lab_pin.sym} 1560 850 3 0 {name=l79 sig_type=std_logic lab=VSS}
N 1560 800 1590 800 {lab=VSS}
C {lab_pin.sym} 1590 800 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 640 0 0 {name=MN9
l=0.13u
w=\{wns\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 860 640 830 640 {lab=COUT_N}
C {lab_pin.sym} 830 640 0 0 {name=l81 sig_type=std_logic lab=COUT_N}
N 900 610 900 590 {lab=sumb}
C {lab_pin.sym} 900 590 1 0 {name=l82 sig_type=std_logic lab=sumb}
N 900 670 900 690 {lab=y3}
C {lab_pin.sym} 900 690 3 0 {name=l83 sig_type=std_logic lab=y3}
N 900 640 930 640 {lab=VSS}
C {lab_pin.sym} 930 640 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 800 0 0 {name=MN6
l=0.13u
w=\{wns\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 860 800 830 800 {lab=A}
C {lab_pin.sym} 830 800 0 0 {name=l85 sig_type=std_logic lab=A}
N 900 770 900 750 {lab=y3}
C {lab_pin.sym} 900 750 1 0 {name=l86 sig_type=std_logic lab=y3}
N 900 830 900 850 {lab=VSS}
C {lab_pin.sym} 900 850 3 0 {name=l87 sig_type=std_logic lab=VSS}
N 900 800 930 800 {lab=VSS}
C {lab_pin.sym} 930 800 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MN7
l=0.13u
w=\{wns\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1080 800 1050 800 {lab=B}
C {lab_pin.sym} 1050 800 0 0 {name=l89 sig_type=std_logic lab=B}
N 1120 770 1120 750 {lab=y3}
C {lab_pin.sym} 1120 750 1 0 {name=l90 sig_type=std_logic lab=y3}
N 1120 830 1120 850 {lab=VSS}
C {lab_pin.sym} 1120 850 3 0 {name=l91 sig_type=std_logic lab=VSS}
N 1120 800 1150 800 {lab=VSS}
C {lab_pin.sym} 1150 800 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 800 0 0 {name=MN8
l=0.13u
w=\{wns\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1300 800 1270 800 {lab=CIN}
C {lab_pin.sym} 1270 800 0 0 {name=l93 sig_type=std_logic lab=CIN}
N 1340 770 1340 750 {lab=y3}
C {lab_pin.sym} 1340 750 1 0 {name=l94 sig_type=std_logic lab=y3}
N 1340 830 1340 850 {lab=VSS}
C {lab_pin.sym} 1340 850 3 0 {name=l95 sig_type=std_logic lab=VSS}
N 1340 800 1370 800 {lab=VSS}
C {lab_pin.sym} 1370 800 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 160 0 0 {name=MP14
l=0.13u
w=\{wpso\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2180 160 2150 160 {lab=sumb}
C {lab_pin.sym} 2150 160 0 0 {name=l105 sig_type=std_logic lab=sumb}
N 2220 130 2220 110 {lab=VDD}
C {lab_pin.sym} 2220 110 1 0 {name=l106 sig_type=std_logic lab=VDD}
N 2220 190 2220 210 {lab=SUM}
C {lab_pin.sym} 2220 210 3 0 {name=l107 sig_type=std_logic lab=SUM}
N 2220 160 2250 160 {lab=VDD}
C {lab_pin.sym} 2250 160 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 640 0 0 {name=MN14
l=0.13u
w=\{wnso\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2180 640 2150 640 {lab=sumb}
C {lab_pin.sym} 2150 640 0 0 {name=l109 sig_type=std_logic lab=sumb}
N 2220 610 2220 590 {lab=SUM}
C {lab_pin.sym} 2220 590 1 0 {name=l110 sig_type=std_logic lab=SUM}
N 2220 670 2220 690 {lab=VSS}
C {lab_pin.sym} 2220 690 3 0 {name=l111 sig_type=std_logic lab=VSS}
N 2220 640 2250 640 {lab=VSS}
C {lab_pin.sym} 2250 640 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {ipin.sym} -300 60 0 0 {name=p2 lab=B}
C {ipin.sym} -300 120 0 0 {name=p3 lab=CIN}
C {opin.sym} -300 180 0 0 {name=p4 lab=SUM}
C {opin.sym} -300 240 0 0 {name=p5 lab=COUT_N}
C {iopin.sym} -300 300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 360 0 0 {name=p7 lab=VSS}
T {carry mirror (cob = NOT COUT)} 0 -140 0 0 0.5 0.5 {}
T {sum mirror (sumb = NOT SUM)} 880 -140 0 0 0.5 0.5 {}
T {output inverters} 1980 -140 0 0 0.5 0.5 {}
T {ports} -340 -60 0 0 0.5 0.5 {}
