v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {mirror} 0 -200 0 0 0.4 0.4 {}
T {output leg} 1200 -200 0 0 0.4 0.4 {}
T {reference level and cascode bias} 2400 -200 0 0 0.4 0.4 {}
T {ota} 4800 -200 0 0 0.4 0.4 {}
T {cal_en level shifter} 6600 -200 0 0 0.4 0.4 {}
T {wire loads} 8400 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mdio
l=0.5u
w=10u
ng=1
m=240
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.9p ad=2.9p ps=20.58u pd=20.58u"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=rep_c}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vcc}
T {wide, 0.1 V above vdsat with 0.35 V at ss -40 C} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cc
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=rep_c}
T {miller, about 0.6 pF} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=Mout
l=0.5u
w=10u
ng=1
m=240
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.9p ad=2.9p ps=20.58u pd=20.58u"}
C {lab_pin.sym} 1220 -30 0 0 {name=l7 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1180 0 0 1 {name=l8 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 1220 30 0 0 {name=l9 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1220 0 0 0 {name=l10 sig_type=std_logic lab=vcc}
T {1:1 with mdio, gate on the gate bus itself, so it follows every trial code with mdio} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=Mocas
l=0.5u
w=10u
ng=1
m=240
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.9p ad=2.9p ps=20.58u pd=20.58u"}
C {lab_pin.sym} 1520 -30 0 0 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1480 0 0 1 {name=l12 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 1520 30 0 0 {name=l13 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1520 0 0 0 {name=l14 sig_type=std_logic lab=n2}
T {holds n2 at rep_c; its gate (vcg) at vcas during the trim and at vcc after it, which turns the leg off} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 220 0 0 {name=Mpn
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} 1220 190 0 0 {name=l15 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 1180 220 0 1 {name=l16 sig_type=std_logic lab=cal_hv}
C {lab_pin.sym} 1220 250 0 0 {name=l17 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1220 220 0 0 {name=l18 sig_type=std_logic lab=vss}
T {cascode gate switch, vcas to vcg while cal_en is high; nothing switched touches pgm} 1240 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 220 0 0 {name=Mpp
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} 1520 190 0 0 {name=l19 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1480 220 0 1 {name=l20 sig_type=std_logic lab=swg}
C {lab_pin.sym} 1520 250 0 0 {name=l21 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 1520 220 0 0 {name=l22 sig_type=std_logic lab=vcc}
T {other half of the switch} 1540 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 220 0 0 {name=Moff
l=5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} 1820 190 0 0 {name=l23 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 220 0 1 {name=l24 sig_type=std_logic lab=offg}
C {lab_pin.sym} 1820 250 0 0 {name=l25 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 1820 220 0 0 {name=l26 sig_type=std_logic lab=vcc}
T {turns on after the switch opens; long, so vcg ramps to vcc over a few hundred ns and the gate bus follows the leg turning off} 1840 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=Mup
l=1.5u
w=9u
ng=1
m=30
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.61p ad=2.61p ps=18.58u pd=18.58u"}
C {lab_pin.sym} 2420 -30 0 0 {name=l27 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2380 0 0 1 {name=l28 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2420 30 0 0 {name=l29 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2420 0 0 0 {name=l30 sig_type=std_logic lab=vcc}
T {30 dac units, 75 uA, tracks vref over rsil} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=Mnd
l=2u
w=5u
ng=1
m=6
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.45p ad=1.45p ps=10.58u pd=10.58u"}
C {lab_pin.sym} 2720 -30 0 0 {name=l31 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2680 0 0 1 {name=l32 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2720 30 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 0 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=Mns
l=2u
w=5u
ng=1
m=6
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.45p ad=1.45p ps=10.58u pd=10.58u"}
C {lab_pin.sym} 3020 -30 0 0 {name=l35 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2980 0 0 1 {name=l36 sig_type=std_logic lab=nd}
C {lab_pin.sym} 3020 30 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l38 sig_type=std_logic lab=vss}
T {same as mnd} 3040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 0 0 0 {name=Mnr
l=2u
w=5u
ng=1
m=6
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.45p ad=1.45p ps=10.58u pd=10.58u"}
C {lab_pin.sym} 3320 -30 0 0 {name=l39 sig_type=std_logic lab=vr}
C {lab_pin.sym} 3280 0 0 1 {name=l40 sig_type=std_logic lab=nd}
C {lab_pin.sym} 3320 30 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 0 0 0 {name=l42 sig_type=std_logic lab=vss}
T {same as mnd} 3340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2400 220 0 0 {name=Rt
w=2u
l=986.8u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2400 190 0 1 {name=l43 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2400 250 0 0 {name=l44 sig_type=std_logic lab=vt}
T {3.45 kohm, 0.35 V at 100 uA} 2440 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2700 220 0 0 {name=Rr
w=2u
l=986.8u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2700 190 0 1 {name=l45 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2700 250 0 0 {name=l46 sig_type=std_logic lab=vr}
T {same as rt} 2740 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 220 0 0 {name=Mcb
l=0.5u
w=10u
ng=1
m=6
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.9p ad=2.9p ps=20.58u pd=20.58u"}
C {lab_pin.sym} 3020 190 0 0 {name=l47 sig_type=std_logic lab=vt}
C {lab_pin.sym} 2980 220 0 1 {name=l48 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3020 250 0 0 {name=l49 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3020 220 0 0 {name=l50 sig_type=std_logic lab=vt}
T {mocas at 1/40 of its current} 3040 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 220 0 0 {name=Ccas
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
C {lab_pin.sym} 3300 190 0 1 {name=l51 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3300 250 0 0 {name=l52 sig_type=std_logic lab=vss}
T {about 1.4 pF} 3340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 440 0 0 {name=Cr
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 2400 410 0 1 {name=l53 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2400 470 0 0 {name=l54 sig_type=std_logic lab=vcc}
T {vr follows vcc steps} 2440 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 0 0 0 {name=Mt
l=2u
w=5u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.45p ad=1.45p ps=10.58u pd=10.58u"}
C {lab_pin.sym} 4820 -30 0 0 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 4780 0 0 1 {name=l56 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4820 30 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 0 0 0 {name=l58 sig_type=std_logic lab=vss}
T {25 uA} 4840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 0 0 0 {name=Mia
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} 5120 -30 0 0 {name=l59 sig_type=std_logic lab=oa}
C {lab_pin.sym} 5080 0 0 1 {name=l60 sig_type=std_logic lab=rep_s}
C {lab_pin.sym} 5120 30 0 0 {name=l61 sig_type=std_logic lab=tail}
C {lab_pin.sym} 5120 0 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 0 0 0 {name=Mib
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} 5420 -30 0 0 {name=l63 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 5380 0 0 1 {name=l64 sig_type=std_logic lab=vr}
C {lab_pin.sym} 5420 30 0 0 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 5420 0 0 0 {name=l66 sig_type=std_logic lab=vss}
T {small, keeps the tail low for pgm near 0.85 V} 5440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 220 0 0 {name=Mla
l=1u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.8p ad=5.8p ps=40.58u pd=40.58u"}
C {lab_pin.sym} 5120 190 0 0 {name=l67 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 5080 220 0 1 {name=l68 sig_type=std_logic lab=oa}
C {lab_pin.sym} 5120 250 0 0 {name=l69 sig_type=std_logic lab=oa}
C {lab_pin.sym} 5120 220 0 0 {name=l70 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 220 0 0 {name=Mlb
l=1u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.8p ad=5.8p ps=40.58u pd=40.58u"}
C {lab_pin.sym} 5420 190 0 0 {name=l71 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 5380 220 0 1 {name=l72 sig_type=std_logic lab=oa}
C {lab_pin.sym} 5420 250 0 0 {name=l73 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 5420 220 0 0 {name=l74 sig_type=std_logic lab=vcc}
T {same as mla} 5440 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 0 0 0 {name=Mlsa
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.32p ad=2.32p ps=16.58u pd=16.58u"}
C {lab_pin.sym} 6620 -30 0 0 {name=l75 sig_type=std_logic lab=lsn}
C {lab_pin.sym} 6580 0 0 1 {name=l76 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 6620 30 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6620 0 0 0 {name=l78 sig_type=std_logic lab=vss}
T {wide, gate drive can be 0.95 V at ss -40 C} 6640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6900 0 0 0 {name=Mlsb
l=2u
w=0.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.232p ad=0.232p ps=2.18u pd=2.18u"}
C {lab_pin.sym} 6920 -30 0 0 {name=l79 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 6880 0 0 1 {name=l80 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 6920 30 0 0 {name=l81 sig_type=std_logic lab=lsn}
C {lab_pin.sym} 6920 0 0 0 {name=l82 sig_type=std_logic lab=vcc}
T {weak pull-up, no latch} 6940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7200 0 0 0 {name=Mba
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 7220 -30 0 0 {name=l83 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 7180 0 0 1 {name=l84 sig_type=std_logic lab=lsn}
C {lab_pin.sym} 7220 30 0 0 {name=l85 sig_type=std_logic lab=cal_hv}
C {lab_pin.sym} 7220 0 0 0 {name=l86 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 7500 0 0 0 {name=Mbb
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} 7520 -30 0 0 {name=l87 sig_type=std_logic lab=cal_hv}
C {lab_pin.sym} 7480 0 0 1 {name=l88 sig_type=std_logic lab=lsn}
C {lab_pin.sym} 7520 30 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7520 0 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 6600 220 0 0 {name=Mbc
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} 6620 190 0 0 {name=l91 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 6580 220 0 1 {name=l92 sig_type=std_logic lab=cal_hv}
C {lab_pin.sym} 6620 250 0 0 {name=l93 sig_type=std_logic lab=swg}
C {lab_pin.sym} 6620 220 0 0 {name=l94 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 6900 220 0 0 {name=Mbd
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 6920 190 0 0 {name=l95 sig_type=std_logic lab=swg}
C {lab_pin.sym} 6880 220 0 1 {name=l96 sig_type=std_logic lab=cal_hv}
C {lab_pin.sym} 6920 250 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6920 220 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 7200 220 0 0 {name=Mbe
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 7220 190 0 0 {name=l99 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 7180 220 0 1 {name=l100 sig_type=std_logic lab=swg}
C {lab_pin.sym} 7220 250 0 0 {name=l101 sig_type=std_logic lab=offg}
C {lab_pin.sym} 7220 220 0 0 {name=l102 sig_type=std_logic lab=vcc}
T {moff follows the switch} 7240 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7500 220 0 0 {name=Mbf
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} 7520 190 0 0 {name=l103 sig_type=std_logic lab=offg}
C {lab_pin.sym} 7480 220 0 1 {name=l104 sig_type=std_logic lab=swg}
C {lab_pin.sym} 7520 250 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7520 220 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 8400 0 0 0 {name=Cw_rep_c
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} 8400 -30 0 1 {name=l109 sig_type=std_logic lab=rep_c}
C {lab_pin.sym} 8400 30 0 0 {name=l110 sig_type=std_logic lab=vss}
T {route from the replica} 8440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8700 0 0 0 {name=Cw_pgm
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 8700 -30 0 1 {name=l111 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 8700 30 0 0 {name=l112 sig_type=std_logic lab=vss}
T {gate bus} 8740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 9000 0 0 0 {name=Cw_vcg
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 9000 -30 0 1 {name=l113 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 9000 30 0 0 {name=l114 sig_type=std_logic lab=vss}
T {cascode gate bus} 9040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 9300 0 0 0 {name=Cw_n2
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 9300 -30 0 1 {name=l115 sig_type=std_logic lab=n2}
C {lab_pin.sym} 9300 30 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 8400 220 0 0 {name=Cw_vcas
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 8400 190 0 1 {name=l117 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 8400 250 0 0 {name=l118 sig_type=std_logic lab=vss}
T {cascode gate bus} 8440 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8700 220 0 0 {name=Cw_vr
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 8700 190 0 1 {name=l119 sig_type=std_logic lab=vr}
C {lab_pin.sym} 8700 250 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 9000 220 0 0 {name=Cw_oa
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 9000 190 0 1 {name=l121 sig_type=std_logic lab=oa}
C {lab_pin.sym} 9000 250 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 9300 220 0 0 {name=Cw_swg
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 9300 190 0 1 {name=l123 sig_type=std_logic lab=swg}
C {lab_pin.sym} 9300 250 0 0 {name=l124 sig_type=std_logic lab=vss}
C {iopin.sym} -300 0 0 0 {name=p1 lab=rep_c}
C {iopin.sym} -300 40 0 0 {name=p2 lab=rep_s}
C {iopin.sym} -300 80 0 0 {name=p3 lab=cal_en}
C {iopin.sym} -300 120 0 0 {name=p4 lab=sense}
C {iopin.sym} -300 160 0 0 {name=p5 lab=pbias}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vcc}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vddl}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
