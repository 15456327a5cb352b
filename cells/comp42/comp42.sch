v {xschem version=3.4.7 file_version=1.2
* comp42 -- 4:2 compressor slice from two mirror28 full adders (cells/CIRCUITS.md):
* FA1 adds X1 X2 X3: its sum s1 goes to FA2, its carry is COUT (to the next bit's CIN, independent of CIN);
* FA2 adds s1 X4 CIN: SUM and CARRY. Both adders take mirror28's size groups (sizes.tcl).
}
G {}
K {}
V {}
S {}
E {}
C {mirror28/mirror28.sym} 0 0 0 0 {name=XFA1}
N -110 -40 -80 -40 {lab=X1}
C {lab_pin.sym} -110 -40 0 0 {name=l1 sig_type=std_logic lab=X1}
N -110 -20 -80 -20 {lab=X2}
C {lab_pin.sym} -110 -20 0 0 {name=l2 sig_type=std_logic lab=X2}
N -110 0 -80 0 {lab=X3}
C {lab_pin.sym} -110 0 0 0 {name=l3 sig_type=std_logic lab=X3}
N 80 -40 110 -40 {lab=s1}
C {lab_pin.sym} 110 -40 0 1 {name=l4 sig_type=std_logic lab=s1}
N 80 -20 110 -20 {lab=COUT}
C {lab_pin.sym} 110 -20 0 1 {name=l5 sig_type=std_logic lab=COUT}
N -110 20 -80 20 {lab=VDD}
C {lab_pin.sym} -110 20 0 0 {name=l6 sig_type=std_logic lab=VDD}
N -110 40 -80 40 {lab=VSS}
C {lab_pin.sym} -110 40 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {mirror28/mirror28.sym} 400 0 0 0 {name=XFA2}
N 290 -40 320 -40 {lab=s1}
C {lab_pin.sym} 290 -40 0 0 {name=l8 sig_type=std_logic lab=s1}
N 290 -20 320 -20 {lab=X4}
C {lab_pin.sym} 290 -20 0 0 {name=l9 sig_type=std_logic lab=X4}
N 290 0 320 0 {lab=CIN}
C {lab_pin.sym} 290 0 0 0 {name=l10 sig_type=std_logic lab=CIN}
N 480 -40 510 -40 {lab=SUM}
C {lab_pin.sym} 510 -40 0 1 {name=l11 sig_type=std_logic lab=SUM}
N 480 -20 510 -20 {lab=CARRY}
C {lab_pin.sym} 510 -20 0 1 {name=l12 sig_type=std_logic lab=CARRY}
N 290 20 320 20 {lab=VDD}
C {lab_pin.sym} 290 20 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 290 40 320 40 {lab=VSS}
C {lab_pin.sym} 290 40 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=X1}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=X2}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=X3}
C {ipin.sym} -300 20 0 0 {name=p4 lab=X4}
C {ipin.sym} -300 60 0 0 {name=p5 lab=CIN}
C {opin.sym} -300 100 0 0 {name=p6 lab=SUM}
C {opin.sym} -300 140 0 0 {name=p7 lab=CARRY}
C {opin.sym} -300 180 0 0 {name=p8 lab=COUT}
C {iopin.sym} -300 220 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 260 0 0 {name=p10 lab=VSS}
T {FA1: X1 + X2 + X3 -> s1, COUT} -80 -120 0 0 0.4 0.4 {}
T {FA2: s1 + X4 + CIN -> SUM, CARRY} 320 -120 0 0 0.4 0.4 {}
