v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {diode side, never switched} 0 -200 0 0 0.4 0.4 {}
T {output leg} 900 -200 0 0 0.4 0.4 {}
T {cascode bias} 1800 -200 0 0 0.4 0.4 {}
T {cal_en level shifter} 2700 -200 0 0 0.4 0.4 {}
T {wire loads} 3600 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mdio
l=0.5u
w=10u
ng=1
m=240
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.9p ad=2.9p ps=20.58u pd=20.58u"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=rep_c}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vcc}
T {wide so rep_c stays near 1 V at ss -40 C} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=Mdcas
l=0.5u
w=10u
ng=1
m=240
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.9p ad=2.9p ps=20.58u pd=20.58u"}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=rep_c}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=n1}
T {matches the output cascode} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=Mout
l=0.5u
w=10u
ng=1
m=240
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.9p ad=2.9p ps=20.58u pd=20.58u"}
C {lab_pin.sym} 920 -30 0 0 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 880 0 0 1 {name=l10 sig_type=std_logic lab=rep_c}
C {lab_pin.sym} 920 30 0 0 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} 920 0 0 0 {name=l12 sig_type=std_logic lab=vcc}
T {1:1 with mdio} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=Mocas
l=0.5u
w=10u
ng=1
m=240
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.9p ad=2.9p ps=20.58u pd=20.58u"}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=n2}
T {holds n2 at n1 while sense sits lower than rep_c} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=Msw
l=0.4u
w=10u
ng=1
m=30
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.9p ad=2.9p ps=20.58u pd=20.58u"}
C {lab_pin.sym} 1520 -30 0 0 {name=l17 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1480 0 0 1 {name=l18 sig_type=std_logic lab=swg}
C {lab_pin.sym} 1520 30 0 0 {name=l19 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1520 0 0 0 {name=l20 sig_type=std_logic lab=n4}
T {below the cascode, so its drop does not matter} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=Mcb
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.32p ad=2.32p ps=16.58u pd=16.58u"}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 0 0 1 {name=l22 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=vcc}
T {sets n1 about 0.3 V below vcc} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=Rcb
w=0.5u
l=175u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l25 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2100 30 0 0 {name=l26 sig_type=std_logic lab=vss}
T {about 10 uA, rppd so the current holds up at hot} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=Mlsa
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.32p ad=2.32p ps=16.58u pd=16.58u"}
C {lab_pin.sym} 2720 -30 0 0 {name=l27 sig_type=std_logic lab=lsn}
C {lab_pin.sym} 2680 0 0 1 {name=l28 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 2720 30 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 0 0 0 {name=l30 sig_type=std_logic lab=vss}
T {wide, gate drive can be 0.95 V at ss -40 C} 2740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=Mlsb
l=2u
w=0.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.232p ad=0.232p ps=2.18u pd=2.18u"}
C {lab_pin.sym} 3020 -30 0 0 {name=l31 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2980 0 0 1 {name=l32 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3020 30 0 0 {name=l33 sig_type=std_logic lab=lsn}
C {lab_pin.sym} 3020 0 0 0 {name=l34 sig_type=std_logic lab=vcc}
T {about 2 uA pull-up, no latch} 3040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 0 0 0 {name=Mba
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 3320 -30 0 0 {name=l35 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3280 0 0 1 {name=l36 sig_type=std_logic lab=lsn}
C {lab_pin.sym} 3320 30 0 0 {name=l37 sig_type=std_logic lab=cal_hv}
C {lab_pin.sym} 3320 0 0 0 {name=l38 sig_type=std_logic lab=vcc}
T {small first inverter} 3340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 220 0 0 {name=Mbb
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} 2720 190 0 0 {name=l39 sig_type=std_logic lab=cal_hv}
C {lab_pin.sym} 2680 220 0 1 {name=l40 sig_type=std_logic lab=lsn}
C {lab_pin.sym} 2720 250 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 220 0 0 {name=l42 sig_type=std_logic lab=vss}
T {small first inverter} 2740 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 220 0 0 {name=Mbc
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.32p ad=2.32p ps=16.58u pd=16.58u"}
C {lab_pin.sym} 3020 190 0 0 {name=l43 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2980 220 0 1 {name=l44 sig_type=std_logic lab=cal_hv}
C {lab_pin.sym} 3020 250 0 0 {name=l45 sig_type=std_logic lab=swg}
C {lab_pin.sym} 3020 220 0 0 {name=l46 sig_type=std_logic lab=vcc}
T {drives the 300 um switch gate} 3040 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 220 0 0 {name=Mbd
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {lab_pin.sym} 3320 190 0 0 {name=l47 sig_type=std_logic lab=swg}
C {lab_pin.sym} 3280 220 0 1 {name=l48 sig_type=std_logic lab=cal_hv}
C {lab_pin.sym} 3320 250 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 220 0 0 {name=l50 sig_type=std_logic lab=vss}
T {half of mbc} 3340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 0 0 0 {name=Cw_rep_c
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l51 sig_type=std_logic lab=rep_c}
C {lab_pin.sym} 3600 30 0 0 {name=l52 sig_type=std_logic lab=vss}
T {route from the replica} 3640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3900 0 0 0 {name=Cw_n1
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 3900 -30 0 1 {name=l53 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3900 30 0 0 {name=l54 sig_type=std_logic lab=vss}
T {wide device strap} 3940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 0 0 0 {name=Cw_n2
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 4200 -30 0 1 {name=l55 sig_type=std_logic lab=n2}
C {lab_pin.sym} 4200 30 0 0 {name=l56 sig_type=std_logic lab=vss}
T {wide device strap} 4240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 220 0 0 {name=Cw_vcas
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 3600 190 0 1 {name=l57 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3600 250 0 0 {name=l58 sig_type=std_logic lab=vss}
T {cascode gate bus} 3640 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3900 220 0 0 {name=Cw_swg
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 3900 190 0 1 {name=l59 sig_type=std_logic lab=swg}
C {lab_pin.sym} 3900 250 0 0 {name=l60 sig_type=std_logic lab=vss}
T {switch gate bus} 3940 260 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=rep_c}
C {iopin.sym} -300 40 0 0 {name=p2 lab=cal_en}
C {iopin.sym} -300 80 0 0 {name=p3 lab=sense}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vcc}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vddl}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
