v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=calib_done_i}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=code5_i}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=code4_i}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=code3_i}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=code2_i}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=code1_i}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=code0_i}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=calib_done}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=code5}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=code4}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=code3}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=code2}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=code1}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=code0}
C {iopin.sym} -400 -120 0 0 {name=p15 lab=vddl}
C {iopin.sym} -400 -100 0 0 {name=p16 lab=vss}
T {two inverters a pin, each stage about four times the last} -400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 20 130 0 1 {name=l17 sig_type=std_logic lab=calib_done_b}
C {lab_pin.sym} 20 70 0 1 {name=l18 sig_type=std_logic lab=vddl}
C {lab_pin.sym} -20 100 0 0 {name=l19 sig_type=std_logic lab=calib_done_i}
C {lab_pin.sym} 20 100 0 1 {name=l20 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} 20 170 0 1 {name=l21 sig_type=std_logic lab=calib_done_b}
C {lab_pin.sym} 20 230 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l23 sig_type=std_logic lab=calib_done_i}
C {lab_pin.sym} 20 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {lab_pin.sym} 120 130 0 1 {name=l25 sig_type=std_logic lab=calib_done}
C {lab_pin.sym} 120 70 0 1 {name=l26 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 80 100 0 0 {name=l27 sig_type=std_logic lab=calib_done_b}
C {lab_pin.sym} 120 100 0 1 {name=l28 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} 120 170 0 1 {name=l29 sig_type=std_logic lab=calib_done}
C {lab_pin.sym} 120 230 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 200 0 0 {name=l31 sig_type=std_logic lab=calib_done_b}
C {lab_pin.sym} 120 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 320 130 0 1 {name=l33 sig_type=std_logic lab=code5_b}
C {lab_pin.sym} 320 70 0 1 {name=l34 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 280 100 0 0 {name=l35 sig_type=std_logic lab=code5_i}
C {lab_pin.sym} 320 100 0 1 {name=l36 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} 320 170 0 1 {name=l37 sig_type=std_logic lab=code5_b}
C {lab_pin.sym} 320 230 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l39 sig_type=std_logic lab=code5_i}
C {lab_pin.sym} 320 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {lab_pin.sym} 420 130 0 1 {name=l41 sig_type=std_logic lab=code5}
C {lab_pin.sym} 420 70 0 1 {name=l42 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 380 100 0 0 {name=l43 sig_type=std_logic lab=code5_b}
C {lab_pin.sym} 420 100 0 1 {name=l44 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} 420 170 0 1 {name=l45 sig_type=std_logic lab=code5}
C {lab_pin.sym} 420 230 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l47 sig_type=std_logic lab=code5_b}
C {lab_pin.sym} 420 200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 620 130 0 1 {name=l49 sig_type=std_logic lab=code4_b}
C {lab_pin.sym} 620 70 0 1 {name=l50 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 580 100 0 0 {name=l51 sig_type=std_logic lab=code4_i}
C {lab_pin.sym} 620 100 0 1 {name=l52 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} 620 170 0 1 {name=l53 sig_type=std_logic lab=code4_b}
C {lab_pin.sym} 620 230 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l55 sig_type=std_logic lab=code4_i}
C {lab_pin.sym} 620 200 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {lab_pin.sym} 720 130 0 1 {name=l57 sig_type=std_logic lab=code4}
C {lab_pin.sym} 720 70 0 1 {name=l58 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 680 100 0 0 {name=l59 sig_type=std_logic lab=code4_b}
C {lab_pin.sym} 720 100 0 1 {name=l60 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} 720 170 0 1 {name=l61 sig_type=std_logic lab=code4}
C {lab_pin.sym} 720 230 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 200 0 0 {name=l63 sig_type=std_logic lab=code4_b}
C {lab_pin.sym} 720 200 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 920 130 0 1 {name=l65 sig_type=std_logic lab=code3_b}
C {lab_pin.sym} 920 70 0 1 {name=l66 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 880 100 0 0 {name=l67 sig_type=std_logic lab=code3_i}
C {lab_pin.sym} 920 100 0 1 {name=l68 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} 920 170 0 1 {name=l69 sig_type=std_logic lab=code3_b}
C {lab_pin.sym} 920 230 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l71 sig_type=std_logic lab=code3_i}
C {lab_pin.sym} 920 200 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {lab_pin.sym} 1020 130 0 1 {name=l73 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1020 70 0 1 {name=l74 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 980 100 0 0 {name=l75 sig_type=std_logic lab=code3_b}
C {lab_pin.sym} 1020 100 0 1 {name=l76 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} 1020 170 0 1 {name=l77 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1020 230 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l79 sig_type=std_logic lab=code3_b}
C {lab_pin.sym} 1020 200 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 1220 130 0 1 {name=l81 sig_type=std_logic lab=code2_b}
C {lab_pin.sym} 1220 70 0 1 {name=l82 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1180 100 0 0 {name=l83 sig_type=std_logic lab=code2_i}
C {lab_pin.sym} 1220 100 0 1 {name=l84 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} 1220 170 0 1 {name=l85 sig_type=std_logic lab=code2_b}
C {lab_pin.sym} 1220 230 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l87 sig_type=std_logic lab=code2_i}
C {lab_pin.sym} 1220 200 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=M19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {lab_pin.sym} 1320 130 0 1 {name=l89 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1320 70 0 1 {name=l90 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1280 100 0 0 {name=l91 sig_type=std_logic lab=code2_b}
C {lab_pin.sym} 1320 100 0 1 {name=l92 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} 1320 170 0 1 {name=l93 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1320 230 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 200 0 0 {name=l95 sig_type=std_logic lab=code2_b}
C {lab_pin.sym} 1320 200 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 1520 130 0 1 {name=l97 sig_type=std_logic lab=code1_b}
C {lab_pin.sym} 1520 70 0 1 {name=l98 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1480 100 0 0 {name=l99 sig_type=std_logic lab=code1_i}
C {lab_pin.sym} 1520 100 0 1 {name=l100 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} 1520 170 0 1 {name=l101 sig_type=std_logic lab=code1_b}
C {lab_pin.sym} 1520 230 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l103 sig_type=std_logic lab=code1_i}
C {lab_pin.sym} 1520 200 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=M23 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {lab_pin.sym} 1620 130 0 1 {name=l105 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1620 70 0 1 {name=l106 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1580 100 0 0 {name=l107 sig_type=std_logic lab=code1_b}
C {lab_pin.sym} 1620 100 0 1 {name=l108 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} 1620 170 0 1 {name=l109 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1620 230 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l111 sig_type=std_logic lab=code1_b}
C {lab_pin.sym} 1620 200 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 1820 130 0 1 {name=l113 sig_type=std_logic lab=code0_b}
C {lab_pin.sym} 1820 70 0 1 {name=l114 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1780 100 0 0 {name=l115 sig_type=std_logic lab=code0_i}
C {lab_pin.sym} 1820 100 0 1 {name=l116 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} 1820 170 0 1 {name=l117 sig_type=std_logic lab=code0_b}
C {lab_pin.sym} 1820 230 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l119 sig_type=std_logic lab=code0_i}
C {lab_pin.sym} 1820 200 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=M27 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {lab_pin.sym} 1920 130 0 1 {name=l121 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1920 70 0 1 {name=l122 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1880 100 0 0 {name=l123 sig_type=std_logic lab=code0_b}
C {lab_pin.sym} 1920 100 0 1 {name=l124 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} 1920 170 0 1 {name=l125 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1920 230 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 200 0 0 {name=l127 sig_type=std_logic lab=code0_b}
C {lab_pin.sym} 1920 200 0 1 {name=l128 sig_type=std_logic lab=vss}
T {output stage sized for the 20 fF pin load with edges under 100 ps} 0 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l129 sig_type=std_logic lab=calib_done}
C {lab_pin.sym} 0 430 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 400 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l131 sig_type=std_logic lab=code5}
C {lab_pin.sym} 100 430 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l133 sig_type=std_logic lab=code4}
C {lab_pin.sym} 200 430 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 400 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l135 sig_type=std_logic lab=code3}
C {lab_pin.sym} 300 430 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l137 sig_type=std_logic lab=code2}
C {lab_pin.sym} 400 430 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 400 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l139 sig_type=std_logic lab=code1}
C {lab_pin.sym} 500 430 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l141 sig_type=std_logic lab=code0}
C {lab_pin.sym} 600 430 0 0 {name=l142 sig_type=std_logic lab=vss}
T {estimated wire loads to the pins} 0 460 0 0 0.2 0.2 {}
