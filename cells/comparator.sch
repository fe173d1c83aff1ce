v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vddl}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
T {strongarm latch, evaluates while clk is high} -400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} 20 270 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 330 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l9 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 300 0 1 {name=l10 sig_type=std_logic lab=vss}
T {tail, long: it sets the evaluation current, so the inputs turn on near threshold and do not kick x1 and x2 above vddl} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M2 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=4.64p ad=4.64p ps=32.58u pd=32.58u"}
C {lab_pin.sym} -180 170 0 1 {name=l11 sig_type=std_logic lab=x1}
C {lab_pin.sym} -180 230 0 1 {name=l12 sig_type=std_logic lab=tail}
C {lab_pin.sym} -220 200 0 0 {name=l13 sig_type=std_logic lab=inp_f}
C {lab_pin.sym} -180 200 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M3 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=4.64p ad=4.64p ps=32.58u pd=32.58u"}
C {lab_pin.sym} 220 170 0 1 {name=l15 sig_type=std_logic lab=x2}
C {lab_pin.sym} 220 230 0 1 {name=l16 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 200 0 1 {name=l18 sig_type=std_logic lab=vss}
T {inputs, 16 um2 each for 1.4 mV of offset sigma from their threshold mismatch} 240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} -180 70 0 1 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} -180 130 0 1 {name=l20 sig_type=std_logic lab=x1}
C {lab_pin.sym} -220 100 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} -180 100 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} 220 70 0 1 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 130 0 1 {name=l24 sig_type=std_logic lab=x2}
C {lab_pin.sym} 180 100 0 0 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 100 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} -180 30 0 1 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} -180 -30 0 1 {name=l28 sig_type=std_logic lab=vddl}
C {lab_pin.sym} -220 0 0 0 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} -180 0 0 1 {name=l30 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} 220 30 0 1 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 -30 0 1 {name=l32 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 180 0 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 0 0 1 {name=l34 sig_type=std_logic lab=vddl}
T {latch pairs, 1 um2 each, so their mismatch adds little to the offset} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} -380 30 0 1 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} -380 -30 0 1 {name=l36 sig_type=std_logic lab=vddl}
C {lab_pin.sym} -420 0 0 0 {name=l37 sig_type=std_logic lab=clk}
C {lab_pin.sym} -380 0 0 1 {name=l38 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 420 30 0 1 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 -30 0 1 {name=l40 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 380 0 0 0 {name=l41 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 0 0 1 {name=l42 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 100 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} -380 130 0 1 {name=l43 sig_type=std_logic lab=x1}
C {lab_pin.sym} -380 70 0 1 {name=l44 sig_type=std_logic lab=vddl}
C {lab_pin.sym} -420 100 0 0 {name=l45 sig_type=std_logic lab=clk}
C {lab_pin.sym} -380 100 0 1 {name=l46 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 420 130 0 1 {name=l47 sig_type=std_logic lab=x2}
C {lab_pin.sym} 420 70 0 1 {name=l48 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 380 100 0 0 {name=l49 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 100 0 1 {name=l50 sig_type=std_logic lab=vddl}
T {precharge, small against the latch} 440 50 0 0 0.2 0.2 {}
T {equal inverters isolate the latch from the sr state} 600 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 620 30 0 1 {name=l51 sig_type=std_logic lab=set}
C {lab_pin.sym} 620 -30 0 1 {name=l52 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 580 0 0 0 {name=l53 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 0 0 1 {name=l54 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} 620 70 0 1 {name=l55 sig_type=std_logic lab=set}
C {lab_pin.sym} 620 130 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 100 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 720 30 0 1 {name=l59 sig_type=std_logic lab=clear}
C {lab_pin.sym} 720 -30 0 1 {name=l60 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 680 0 0 0 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 720 0 0 1 {name=l62 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} 720 70 0 1 {name=l63 sig_type=std_logic lab=clear}
C {lab_pin.sym} 720 130 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 100 0 0 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} 720 100 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M16 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} 920 30 0 1 {name=l200 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 -30 0 1 {name=l201 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 880 0 0 0 {name=l202 sig_type=std_logic lab=outb}
C {lab_pin.sym} 920 0 0 1 {name=l203 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} 920 70 0 1 {name=l204 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 130 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l206 sig_type=std_logic lab=outb}
C {lab_pin.sym} 920 100 0 1 {name=l207 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 1020 70 0 1 {name=l208 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 130 0 1 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 100 0 0 {name=l210 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1020 100 0 1 {name=l211 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M19 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} 1120 30 0 1 {name=l212 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1120 -30 0 1 {name=l213 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1080 0 0 0 {name=l214 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 0 0 1 {name=l215 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} 1120 70 0 1 {name=l216 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1120 130 0 1 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 100 0 0 {name=l218 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 100 0 1 {name=l219 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 1220 70 0 1 {name=l220 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1220 130 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l222 sig_type=std_logic lab=set}
C {lab_pin.sym} 1220 100 0 1 {name=l223 sig_type=std_logic lab=vss}
T {cross-coupled inverters hold the decision while clk is low, and set or clear pulls one side down through an nmos much stronger than the long pmos it overrides} 900 160 0 0 0.2 0.2 {}
T {no stacked devices, so no inner node is left floating under the set and clear pulses of every cycle} 900 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -600 100 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} -600 70 0 0 {name=l99 sig_type=std_logic lab=x1}
C {lab_pin.sym} -600 130 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -600 200 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} -600 170 0 0 {name=l101 sig_type=std_logic lab=x2}
C {lab_pin.sym} -600 230 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -700 100 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -700 70 0 0 {name=l103 sig_type=std_logic lab=outn}
C {lab_pin.sym} -700 130 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -700 200 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -700 170 0 0 {name=l105 sig_type=std_logic lab=outp}
C {lab_pin.sym} -700 230 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -800 100 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -800 70 0 0 {name=l107 sig_type=std_logic lab=out}
C {lab_pin.sym} -800 130 0 0 {name=l108 sig_type=std_logic lab=vss}
T {estimated wire loads} -800 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -1000 500 0 0 {name=Rs1 w=2u l=60.7u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1000 470 0 1 {name=l109 sig_type=std_logic lab=inp}
C {lab_pin.sym} -1000 530 0 0 {name=l110 sig_type=std_logic lab=s1}
C {sg13g2_pr/rsil.sym} -1200 500 0 0 {name=Rs2 w=2u l=60.7u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1200 470 0 1 {name=l111 sig_type=std_logic lab=s1}
C {lab_pin.sym} -1200 530 0 0 {name=l112 sig_type=std_logic lab=s2}
C {sg13g2_pr/rsil.sym} -1400 500 0 0 {name=Rs3 w=2u l=60.7u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1400 470 0 1 {name=l113 sig_type=std_logic lab=s2}
C {lab_pin.sym} -1400 530 0 0 {name=l114 sig_type=std_logic lab=s3}
C {sg13g2_pr/rsil.sym} -1600 500 0 0 {name=Rs4 w=2u l=60.7u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1600 470 0 1 {name=l115 sig_type=std_logic lab=s3}
C {lab_pin.sym} -1600 530 0 0 {name=l116 sig_type=std_logic lab=inp_f}
T {four 2 um units, 850 ohm, which with rsense matches the 1 kohm source of half} -1600 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1000 700 0 0 {name=Cs model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} -1000 670 0 1 {name=l117 sig_type=std_logic lab=inp_f}
C {lab_pin.sym} -1000 730 0 0 {name=l118 sig_type=std_logic lab=vss}
T {same as the decoupling of half} -960 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -800 700 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -800 670 0 0 {name=l119 sig_type=std_logic lab=inp_f}
C {lab_pin.sym} -800 730 0 0 {name=l120 sig_type=std_logic lab=vss}
T {series resistor and decoupling of the sense input} -1600 420 0 0 0.2 0.2 {}
