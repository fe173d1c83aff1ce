v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {divider} 0 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=Rtop
w=1u
l=287u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=half}
T {about 2 kohm, 0.3 mA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 0 0 0 {name=Rbot
w=1u
l=287u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l3 sig_type=std_logic lab=half}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=foot}
T {same as rtop} 340 40 0 0 0.2 0.2 {}
T {its foot goes to the foot of rsense, not to vss, so that a drop in their common return moves half and sense alike} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Ch
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l5 sig_type=std_logic lab=half}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {2 pF against comparator kickback} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 220 0 0 {name=Cw_half
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=l7 sig_type=std_logic lab=half}
C {lab_pin.sym} 0 250 0 0 {name=l8 sig_type=std_logic lab=vss}
T {wire to the comparator} 40 260 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vref}
C {iopin.sym} -300 40 0 0 {name=p2 lab=half}
C {iopin.sym} -300 80 0 0 {name=p3 lab=foot}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
