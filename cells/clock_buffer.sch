v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=calib_done}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=clk_int}
C {iopin.sym} -400 -340 0 0 {name=p6 lab=clk_cmp}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vddl}
C {iopin.sym} -400 -300 0 0 {name=p4 lab=vss}
T {two stages keep the clock's polarity; clk_int runs the trim logic, clk_cmp the comparator} -400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=vddl}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 20 70 0 1 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 130 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {small first stage, light load on the 50 ohm clock input} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.74p ad=1.74p ps=12.58u pd=12.58u"}
C {lab_pin.sym} 220 30 0 1 {name=l13 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 220 -30 0 1 {name=l14 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 180 0 0 0 {name=l15 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 0 0 1 {name=l16 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.87p ad=0.87p ps=6.58u pd=6.58u"}
C {lab_pin.sym} 220 70 0 1 {name=l17 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 220 130 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l19 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {drives the trim logic's clock} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 400 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 100 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l23 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 400 130 0 0 {name=l24 sig_type=std_logic lab=vss}
T {estimated wire loads} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {lab_pin.sym} 620 30 0 1 {name=l25 sig_type=std_logic lab=nor_p}
C {lab_pin.sym} 620 -30 0 1 {name=l26 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 580 0 0 0 {name=l27 sig_type=std_logic lab=calib_done}
C {lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {lab_pin.sym} 620 130 0 1 {name=l29 sig_type=std_logic lab=clk_cmp}
C {lab_pin.sym} 620 70 0 1 {name=l30 sig_type=std_logic lab=nor_p}
C {lab_pin.sym} 580 100 0 0 {name=l31 sig_type=std_logic lab=mid}
C {lab_pin.sym} 620 100 0 1 {name=l32 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 620 170 0 1 {name=l33 sig_type=std_logic lab=clk_cmp}
C {lab_pin.sym} 620 230 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l35 sig_type=std_logic lab=mid}
C {lab_pin.sym} 620 200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 820 170 0 1 {name=l37 sig_type=std_logic lab=clk_cmp}
C {lab_pin.sym} 820 230 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l39 sig_type=std_logic lab=calib_done}
C {lab_pin.sym} 820 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {nor of mid and calib_done: clk_cmp follows clk until calib_done, then holds the comparator in precharge} 640 50 0 0 0.2 0.2 {}
T {drives the comparator's tail and precharge gates, small so the edge cut short by calib_done does not kick mid below ground} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l41 sig_type=std_logic lab=clk_cmp}
C {lab_pin.sym} 400 230 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l43 sig_type=std_logic lab=nor_p}
C {lab_pin.sym} 400 330 0 0 {name=l44 sig_type=std_logic lab=vss}
