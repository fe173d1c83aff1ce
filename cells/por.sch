v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -900 0 0 {name=p201 lab=vcc}
C {iopin.sym} -1400 -880 0 0 {name=p202 lab=vddl}
C {iopin.sym} -1400 -860 0 0 {name=p203 lab=vref}
C {iopin.sym} -1400 -840 0 0 {name=p204 lab=rst_n}
C {iopin.sym} -1400 -820 0 0 {name=p205 lab=vss}
T {rppd units of 100 kohm (l=192u) and 25 kohm (l=48u), 0.5 um wide} -1400 -780 0 0 0.2 0.2 {}
T {vcc sense, 1.80 V rising and 1.75 V falling} -800 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -800 -600 0 0 {name=R5 w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 -630 0 0 {name=l214 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -800 -570 0 0 {name=l215 sig_type=std_logic lab=ha}
C {sg13g2_pr/rppd.sym} -700 -600 0 0 {name=R6 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -630 0 0 {name=l216 sig_type=std_logic lab=ha}
C {lab_pin.sym} -700 -570 0 0 {name=l217 sig_type=std_logic lab=rva_1}
C {sg13g2_pr/rppd.sym} -660 -600 0 0 {name=R7 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -660 -630 0 0 {name=l218 sig_type=std_logic lab=rva_1}
C {lab_pin.sym} -660 -570 0 0 {name=l219 sig_type=std_logic lab=rva_2}
C {sg13g2_pr/rppd.sym} -620 -600 0 0 {name=R8 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -620 -630 0 0 {name=l220 sig_type=std_logic lab=rva_2}
C {lab_pin.sym} -620 -570 0 0 {name=l221 sig_type=std_logic lab=rva_3}
C {sg13g2_pr/rppd.sym} -580 -600 0 0 {name=R9 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 -630 0 0 {name=l222 sig_type=std_logic lab=rva_3}
C {lab_pin.sym} -580 -570 0 0 {name=l223 sig_type=std_logic lab=dv}
C {sg13g2_pr/rppd.sym} -800 -500 0 0 {name=R10 w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 -530 0 0 {name=l224 sig_type=std_logic lab=dv}
C {lab_pin.sym} -800 -470 0 0 {name=l225 sig_type=std_logic lab=dv_5}
C {sg13g2_pr/rppd.sym} -700 -500 0 0 {name=R11 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -530 0 0 {name=l226 sig_type=std_logic lab=dv_5}
C {lab_pin.sym} -700 -470 0 0 {name=l227 sig_type=std_logic lab=rvb_1}
C {sg13g2_pr/rppd.sym} -660 -500 0 0 {name=R12 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -660 -530 0 0 {name=l228 sig_type=std_logic lab=rvb_1}
C {lab_pin.sym} -660 -470 0 0 {name=l229 sig_type=std_logic lab=rvb_2}
C {sg13g2_pr/rppd.sym} -620 -500 0 0 {name=R13 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -620 -530 0 0 {name=l230 sig_type=std_logic lab=rvb_2}
C {lab_pin.sym} -620 -470 0 0 {name=l231 sig_type=std_logic lab=rvb_3}
C {sg13g2_pr/rppd.sym} -580 -500 0 0 {name=R14 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 -530 0 0 {name=l232 sig_type=std_logic lab=rvb_3}
C {lab_pin.sym} -580 -470 0 0 {name=l233 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -600 0 0 {name=MH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} -480 -570 0 1 {name=l234 sig_type=std_logic lab=ha}
C {lab_pin.sym} -480 -630 0 1 {name=l235 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -520 -600 0 0 {name=l236 sig_type=std_logic lab=n1}
C {lab_pin.sym} -480 -600 0 1 {name=l237 sig_type=std_logic lab=vcc}
T {shorts 25 kohm once vcc is good} -460 -580 0 0 0.2 0.2 {}
T {vddl sense, 1.00 V rising and 0.95 V falling} 200 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -600 0 0 {name=R15 w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -630 0 0 {name=l238 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 200 -570 0 0 {name=l239 sig_type=std_logic lab=hb}
C {sg13g2_pr/rppd.sym} 260 -600 0 0 {name=R16 w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -630 0 0 {name=l240 sig_type=std_logic lab=hb}
C {lab_pin.sym} 260 -570 0 0 {name=l241 sig_type=std_logic lab=dl}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=R17 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -530 0 0 {name=l242 sig_type=std_logic lab=dl}
C {lab_pin.sym} 200 -470 0 0 {name=l243 sig_type=std_logic lab=rlb_1}
C {sg13g2_pr/rppd.sym} 240 -500 0 0 {name=R18 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -530 0 0 {name=l244 sig_type=std_logic lab=rlb_1}
C {lab_pin.sym} 240 -470 0 0 {name=l245 sig_type=std_logic lab=rlb_2}
C {sg13g2_pr/rppd.sym} 280 -500 0 0 {name=R19 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -530 0 0 {name=l246 sig_type=std_logic lab=rlb_2}
C {lab_pin.sym} 280 -470 0 0 {name=l247 sig_type=std_logic lab=rlb_3}
C {sg13g2_pr/rppd.sym} 320 -500 0 0 {name=R20 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -530 0 0 {name=l248 sig_type=std_logic lab=rlb_3}
C {lab_pin.sym} 320 -470 0 0 {name=l249 sig_type=std_logic lab=rlb_4}
C {sg13g2_pr/rppd.sym} 400 -500 0 0 {name=R21 w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -530 0 0 {name=l250 sig_type=std_logic lab=rlb_4}
C {lab_pin.sym} 400 -470 0 0 {name=l251 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=MH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 620 -570 0 1 {name=l252 sig_type=std_logic lab=hb}
C {lab_pin.sym} 620 -630 0 1 {name=l253 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 580 -600 0 0 {name=l254 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 -600 0 1 {name=l255 sig_type=std_logic lab=vddl}
T {shorts 25 kohm once vddl is good} 640 -580 0 0 0.2 0.2 {}
T {comparators on vcc against vbg, nmos pair at 0.9 V common mode} -1200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 0 0 0 {name=MA1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {lab_pin.sym} -1080 -30 0 1 {name=l56 sig_type=std_logic lab=da1}
C {lab_pin.sym} -1080 30 0 1 {name=l57 sig_type=std_logic lab=ta1}
C {lab_pin.sym} -1120 0 0 0 {name=l58 sig_type=std_logic lab=vbg}
C {lab_pin.sym} -1080 0 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 0 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {lab_pin.sym} -880 -30 0 1 {name=l60 sig_type=std_logic lab=c1}
C {lab_pin.sym} -880 30 0 1 {name=l61 sig_type=std_logic lab=ta1}
C {lab_pin.sym} -920 0 0 0 {name=l62 sig_type=std_logic lab=dv}
C {lab_pin.sym} -880 0 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -100 0 0 {name=MC1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} -1080 -70 0 1 {name=l64 sig_type=std_logic lab=da1}
C {lab_pin.sym} -1080 -130 0 1 {name=l65 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -1120 -100 0 0 {name=l66 sig_type=std_logic lab=da1}
C {lab_pin.sym} -1080 -100 0 1 {name=l67 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -100 0 0 {name=MD1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} -880 -70 0 1 {name=l68 sig_type=std_logic lab=c1}
C {lab_pin.sym} -880 -130 0 1 {name=l69 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -920 -100 0 0 {name=l70 sig_type=std_logic lab=da1}
C {lab_pin.sym} -880 -100 0 1 {name=l71 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} -1000 100 0 0 {name=R22 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1000 70 0 0 {name=l72 sig_type=std_logic lab=ta1}
C {lab_pin.sym} -1000 130 0 0 {name=l73 sig_type=std_logic lab=vss}
T {4 um wide so the pair keeps 0.1 V of tail at ss and -40 C} -860 0 0 0 0.2 0.2 {}
T {150 kohm tail, about 1 uA} -860 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 0 0 0 {name=MA2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {lab_pin.sym} -480 -30 0 1 {name=l74 sig_type=std_logic lab=da2}
C {lab_pin.sym} -480 30 0 1 {name=l75 sig_type=std_logic lab=ta2}
C {lab_pin.sym} -520 0 0 0 {name=l76 sig_type=std_logic lab=vbg}
C {lab_pin.sym} -480 0 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {lab_pin.sym} -280 -30 0 1 {name=l78 sig_type=std_logic lab=c2}
C {lab_pin.sym} -280 30 0 1 {name=l79 sig_type=std_logic lab=ta2}
C {lab_pin.sym} -320 0 0 0 {name=l80 sig_type=std_logic lab=dl}
C {lab_pin.sym} -280 0 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -100 0 0 {name=MC2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} -480 -70 0 1 {name=l82 sig_type=std_logic lab=da2}
C {lab_pin.sym} -480 -130 0 1 {name=l83 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -520 -100 0 0 {name=l84 sig_type=std_logic lab=da2}
C {lab_pin.sym} -480 -100 0 1 {name=l85 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -100 0 0 {name=MD2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} -280 -70 0 1 {name=l86 sig_type=std_logic lab=c2}
C {lab_pin.sym} -280 -130 0 1 {name=l87 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -320 -100 0 0 {name=l88 sig_type=std_logic lab=da2}
C {lab_pin.sym} -280 -100 0 1 {name=l89 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} -400 100 0 0 {name=R23 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 70 0 0 {name=l90 sig_type=std_logic lab=ta2}
C {lab_pin.sym} -400 130 0 0 {name=l91 sig_type=std_logic lab=vss}
T {buffers and a nand of the three detectors, on vcc}
T {a nand then an inverter, so ok stays low while vcc is too low to drive the buffers} -1200 230 0 0 0.2 0.2 {} -1200 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 300 0 0 {name=MI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} -1080 330 0 1 {name=l92 sig_type=std_logic lab=o1}
C {lab_pin.sym} -1080 270 0 1 {name=l93 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -1120 300 0 0 {name=l94 sig_type=std_logic lab=c1}
C {lab_pin.sym} -1080 300 0 1 {name=l95 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 400 0 0 {name=MI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} -1080 370 0 1 {name=l96 sig_type=std_logic lab=o1}
C {lab_pin.sym} -1080 430 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1120 400 0 0 {name=l98 sig_type=std_logic lab=c1}
C {lab_pin.sym} -1080 400 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 300 0 0 {name=MI3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} -980 330 0 1 {name=l100 sig_type=std_logic lab=n1}
C {lab_pin.sym} -980 270 0 1 {name=l101 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -1020 300 0 0 {name=l102 sig_type=std_logic lab=o1}
C {lab_pin.sym} -980 300 0 1 {name=l103 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 400 0 0 {name=MI4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} -980 370 0 1 {name=l104 sig_type=std_logic lab=n1}
C {lab_pin.sym} -980 430 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1020 400 0 0 {name=l106 sig_type=std_logic lab=o1}
C {lab_pin.sym} -980 400 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 300 0 0 {name=MI5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} -880 330 0 1 {name=l108 sig_type=std_logic lab=o2}
C {lab_pin.sym} -880 270 0 1 {name=l109 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -920 300 0 0 {name=l110 sig_type=std_logic lab=c2}
C {lab_pin.sym} -880 300 0 1 {name=l111 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 400 0 0 {name=MI6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} -880 370 0 1 {name=l112 sig_type=std_logic lab=o2}
C {lab_pin.sym} -880 430 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} -920 400 0 0 {name=l114 sig_type=std_logic lab=c2}
C {lab_pin.sym} -880 400 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 300 0 0 {name=MI7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} -780 330 0 1 {name=l116 sig_type=std_logic lab=n2}
C {lab_pin.sym} -780 270 0 1 {name=l117 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -820 300 0 0 {name=l118 sig_type=std_logic lab=o2}
C {lab_pin.sym} -780 300 0 1 {name=l119 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 400 0 0 {name=MI8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} -780 370 0 1 {name=l120 sig_type=std_logic lab=n2}
C {lab_pin.sym} -780 430 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 400 0 0 {name=l122 sig_type=std_logic lab=o2}
C {lab_pin.sym} -780 400 0 1 {name=l123 sig_type=std_logic lab=vss}
T {long first inverters keep the slow comparator edge cheap} -1100 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 300 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} -580 330 0 1 {name=l124 sig_type=std_logic lab=nok}
C {lab_pin.sym} -580 270 0 1 {name=l125 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -620 300 0 0 {name=l126 sig_type=std_logic lab=o1}
C {lab_pin.sym} -580 300 0 1 {name=l127 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 400 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} -580 430 0 1 {name=l128 sig_type=std_logic lab=nok}
C {lab_pin.sym} -580 370 0 1 {name=l129 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -620 400 0 0 {name=l130 sig_type=std_logic lab=o2}
C {lab_pin.sym} -580 400 0 1 {name=l131 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 300 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} -480 270 0 1 {name=l132 sig_type=std_logic lab=nok}
C {lab_pin.sym} -480 330 0 1 {name=l133 sig_type=std_logic lab=nand1}
C {lab_pin.sym} -520 300 0 0 {name=l134 sig_type=std_logic lab=o1}
C {lab_pin.sym} -480 300 0 1 {name=l135 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 400 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} -480 370 0 1 {name=l136 sig_type=std_logic lab=nand1}
C {lab_pin.sym} -480 430 0 1 {name=l137 sig_type=std_logic lab=nand2}
C {lab_pin.sym} -520 400 0 0 {name=l138 sig_type=std_logic lab=o2}
C {lab_pin.sym} -480 400 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 300 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} -380 330 0 1 {name=l140 sig_type=std_logic lab=ok}
C {lab_pin.sym} -380 270 0 1 {name=l141 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -420 300 0 0 {name=l142 sig_type=std_logic lab=nok}
C {lab_pin.sym} -380 300 0 1 {name=l143 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 400 0 0 {name=MN6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} -380 370 0 1 {name=l144 sig_type=std_logic lab=ok}
C {lab_pin.sym} -380 430 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 400 0 0 {name=l146 sig_type=std_logic lab=nok}
C {lab_pin.sym} -380 400 0 1 {name=l147 sig_type=std_logic lab=vss}
T {release delay on vddl, 300 kohm and 2 pF} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} 120 270 0 1 {name=l148 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 120 330 0 1 {name=l149 sig_type=std_logic lab=hs}
C {lab_pin.sym} 80 300 0 0 {name=l150 sig_type=std_logic lab=ok}
C {lab_pin.sym} 120 300 0 1 {name=l151 sig_type=std_logic lab=vss}
T {follower, off while vcc is absent so hold stays low} 140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=R24 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l152 sig_type=std_logic lab=hs}
C {lab_pin.sym} 200 330 0 0 {name=l153 sig_type=std_logic lab=hold_1}
C {sg13g2_pr/rppd.sym} 240 300 0 0 {name=R25 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 270 0 0 {name=l154 sig_type=std_logic lab=hold_1}
C {lab_pin.sym} 240 330 0 0 {name=l155 sig_type=std_logic lab=hold_2}
C {sg13g2_pr/rppd.sym} 280 300 0 0 {name=R26 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 270 0 0 {name=l156 sig_type=std_logic lab=hold_2}
C {lab_pin.sym} 280 330 0 0 {name=l157 sig_type=std_logic lab=hold}
C {sg13g2_pr/cap_cmim.sym} 350 300 0 0 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 350 270 0 0 {name=l158 sig_type=std_logic lab=hold}
C {lab_pin.sym} 350 330 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 300 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 470 270 0 1 {name=l160 sig_type=std_logic lab=hold}
C {lab_pin.sym} 470 330 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 300 0 0 {name=l162 sig_type=std_logic lab=nok}
C {lab_pin.sym} 470 300 0 1 {name=l163 sig_type=std_logic lab=vss}
T {clears hold as soon as a rail drops out} 490 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 620 330 0 1 {name=l164 sig_type=std_logic lab=hb1}
C {lab_pin.sym} 620 270 0 1 {name=l165 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 580 300 0 0 {name=l166 sig_type=std_logic lab=hold}
C {lab_pin.sym} 620 300 0 1 {name=l167 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} 620 370 0 1 {name=l168 sig_type=std_logic lab=hb1}
C {lab_pin.sym} 620 430 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l170 sig_type=std_logic lab=hold}
C {lab_pin.sym} 620 400 0 1 {name=l171 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MO3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} 720 330 0 1 {name=l172 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 720 270 0 1 {name=l173 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 680 300 0 0 {name=l174 sig_type=std_logic lab=hb1}
C {lab_pin.sym} 720 300 0 1 {name=l175 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MO4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 720 370 0 1 {name=l176 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 720 430 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 400 0 0 {name=l178 sig_type=std_logic lab=hb1}
C {lab_pin.sym} 720 400 0 1 {name=l179 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l180 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 800 330 0 0 {name=l181 sig_type=std_logic lab=vss}
T {wire to the logic} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l182 sig_type=std_logic lab=c1}
C {lab_pin.sym} 900 330 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l184 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1000 330 0 0 {name=l185 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 300 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l186 sig_type=std_logic lab=ok}
C {lab_pin.sym} 1100 330 0 0 {name=l187 sig_type=std_logic lab=vss}
T {reference of its own, 0.90 V with no temperature slope} -3000 -900 0 0 0.2 0.2 {}
T {delta vbe core, 1.1 uA a branch}
T {selft=0 on every hbt here: 2 uW each heats 0.02 K, and the thermal node stalled 1 ms ramps at ff} -3000 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -3000 -700 0 0 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {lab_pin.sym} -2980 -670 0 1 {name=l900 sig_type=std_logic lab=n1r}
C {lab_pin.sym} -3020 -700 0 0 {name=l901 sig_type=std_logic lab=p}
C {lab_pin.sym} -2980 -730 0 1 {name=l902 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -2980 -700 0 1 {name=l903 sig_type=std_logic lab=vcc}
T {long, for mirror accuracy at 1 uA} -2940 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2800 -700 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {lab_pin.sym} -2780 -670 0 1 {name=l904 sig_type=std_logic lab=p}
C {lab_pin.sym} -2820 -700 0 0 {name=l905 sig_type=std_logic lab=p}
C {lab_pin.sym} -2780 -730 0 1 {name=l906 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -2780 -700 0 1 {name=l907 sig_type=std_logic lab=vcc}
C {sg13g2_pr/npn13G2.sym} -3000 -550 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -2980 -580 0 1 {name=l908 sig_type=std_logic lab=n1r}
C {lab_pin.sym} -3020 -550 0 0 {name=l909 sig_type=std_logic lab=n1r}
C {lab_pin.sym} -2980 -520 0 1 {name=l910 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2980 -550 0 1 {name=l911 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -2800 -550 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -2780 -580 0 1 {name=l912 sig_type=std_logic lab=p}
C {lab_pin.sym} -2820 -550 0 0 {name=l913 sig_type=std_logic lab=n1r}
C {lab_pin.sym} -2780 -520 0 1 {name=l914 sig_type=std_logic lab=eb}
C {lab_pin.sym} -2780 -550 0 1 {name=l915 sig_type=std_logic lab=vss}
T {8 units against one, vt ln 8 across rp} -2740 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -2650 -550 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -2630 -580 0 1 {name=l916 sig_type=std_logic lab=p}
C {lab_pin.sym} -2670 -550 0 0 {name=l917 sig_type=std_logic lab=n1r}
C {lab_pin.sym} -2630 -520 0 1 {name=l918 sig_type=std_logic lab=eb}
C {lab_pin.sym} -2630 -550 0 1 {name=l919 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -2500 -550 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -2480 -580 0 1 {name=l920 sig_type=std_logic lab=p}
C {lab_pin.sym} -2520 -550 0 0 {name=l921 sig_type=std_logic lab=n1r}
C {lab_pin.sym} -2480 -520 0 1 {name=l922 sig_type=std_logic lab=eb}
C {lab_pin.sym} -2480 -550 0 1 {name=l923 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -2350 -550 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -2330 -580 0 1 {name=l924 sig_type=std_logic lab=p}
C {lab_pin.sym} -2370 -550 0 0 {name=l925 sig_type=std_logic lab=n1r}
C {lab_pin.sym} -2330 -520 0 1 {name=l926 sig_type=std_logic lab=eb}
C {lab_pin.sym} -2330 -550 0 1 {name=l927 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -2200 -550 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -2180 -580 0 1 {name=l928 sig_type=std_logic lab=p}
C {lab_pin.sym} -2220 -550 0 0 {name=l929 sig_type=std_logic lab=n1r}
C {lab_pin.sym} -2180 -520 0 1 {name=l930 sig_type=std_logic lab=eb}
C {lab_pin.sym} -2180 -550 0 1 {name=l931 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -2050 -550 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -2030 -580 0 1 {name=l932 sig_type=std_logic lab=p}
C {lab_pin.sym} -2070 -550 0 0 {name=l933 sig_type=std_logic lab=n1r}
C {lab_pin.sym} -2030 -520 0 1 {name=l934 sig_type=std_logic lab=eb}
C {lab_pin.sym} -2030 -550 0 1 {name=l935 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -1900 -550 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -1880 -580 0 1 {name=l936 sig_type=std_logic lab=p}
C {lab_pin.sym} -1920 -550 0 0 {name=l937 sig_type=std_logic lab=n1r}
C {lab_pin.sym} -1880 -520 0 1 {name=l938 sig_type=std_logic lab=eb}
C {lab_pin.sym} -1880 -550 0 1 {name=l939 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -1750 -550 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -1730 -580 0 1 {name=l940 sig_type=std_logic lab=p}
C {lab_pin.sym} -1770 -550 0 0 {name=l941 sig_type=std_logic lab=n1r}
C {lab_pin.sym} -1730 -520 0 1 {name=l942 sig_type=std_logic lab=eb}
C {lab_pin.sym} -1730 -550 0 1 {name=l943 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -2800 -400 0 0 {name=RP w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -2800 -430 0 0 {name=l944 sig_type=std_logic lab=eb}
C {lab_pin.sym} -2800 -370 0 0 {name=l945 sig_type=std_logic lab=vss}
T {50 kohm, sets the branch current} -2760 -410 0 0 0.2 0.2 {}
T {output, ptat current into r3 and a vbe, loaded by rd} -3000 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -3000 -200 0 0 {name=MP3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {lab_pin.sym} -2980 -170 0 1 {name=l946 sig_type=std_logic lab=vbg}
C {lab_pin.sym} -3020 -200 0 0 {name=l947 sig_type=std_logic lab=p}
C {lab_pin.sym} -2980 -230 0 1 {name=l948 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -2980 -200 0 1 {name=l949 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} -2800 -200 0 0 {name=R3 w=0.5u l=645u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -2800 -230 0 0 {name=l950 sig_type=std_logic lab=vbg}
C {lab_pin.sym} -2800 -170 0 0 {name=l951 sig_type=std_logic lab=qc}
T {sets the ptat share, flat from -40 to 85 C} -2760 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -2800 -80 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -2780 -110 0 1 {name=l952 sig_type=std_logic lab=qc}
C {lab_pin.sym} -2820 -80 0 0 {name=l953 sig_type=std_logic lab=qc}
C {lab_pin.sym} -2780 -50 0 1 {name=l954 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2780 -80 0 1 {name=l955 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -2600 -200 0 0 {name=RD w=0.5u l=4750u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -2600 -230 0 0 {name=l956 sig_type=std_logic lab=vbg}
C {lab_pin.sym} -2600 -170 0 0 {name=l957 sig_type=std_logic lab=vss}
T {scales vbg to 0.90 V} -2560 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -2400 -200 0 0 {name=CD model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} -2400 -230 0 0 {name=l958 sig_type=std_logic lab=vbg}
C {lab_pin.sym} -2400 -170 0 0 {name=l959 sig_type=std_logic lab=vss}
T {against comparator kickback} -2360 -210 0 0 0.2 0.2 {}
T {start-up, off once vbg is up} -3000 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -3000 100 0 0 {name=MSP l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} -2980 130 0 1 {name=l960 sig_type=std_logic lab=su}
C {lab_pin.sym} -3020 100 0 0 {name=l961 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2980 70 0 1 {name=l962 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -2980 100 0 1 {name=l963 sig_type=std_logic lab=vcc}
T {weak pull-up} -2940 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2800 100 0 0 {name=MSN l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.32p ad=2.32p ps=16.58u pd=16.58u"}
C {lab_pin.sym} -2780 70 0 1 {name=l964 sig_type=std_logic lab=su}
C {lab_pin.sym} -2820 100 0 0 {name=l965 sig_type=std_logic lab=vbg}
C {lab_pin.sym} -2780 130 0 1 {name=l966 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2780 100 0 1 {name=l967 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -2600 100 0 0 {name=MS l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} -2580 70 0 1 {name=l968 sig_type=std_logic lab=p}
C {lab_pin.sym} -2620 100 0 0 {name=l969 sig_type=std_logic lab=su}
C {lab_pin.sym} -2580 130 0 1 {name=l970 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2580 100 0 1 {name=l971 sig_type=std_logic lab=vss}
T {vref present, 1.08 V rising} -1400 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1200 -600 0 0 {name=RV1 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1200 -630 0 0 {name=l972 sig_type=std_logic lab=vref}
C {lab_pin.sym} -1200 -570 0 0 {name=l973 sig_type=std_logic lab=vt}
T {100 kohm} -1160 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1200 -500 0 0 {name=RV2 w=0.5u l=960u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1200 -530 0 0 {name=l974 sig_type=std_logic lab=vt}
C {lab_pin.sym} -1200 -470 0 0 {name=l975 sig_type=std_logic lab=vss}
T {500 kohm, vt is 5/6 of vref} -1160 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MA3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {lab_pin.sym} 120 -30 0 1 {name=l976 sig_type=std_logic lab=da3}
C {lab_pin.sym} 80 0 0 0 {name=l977 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 120 30 0 1 {name=l978 sig_type=std_logic lab=ta3}
C {lab_pin.sym} 120 0 0 1 {name=l979 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MB3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {lab_pin.sym} 320 -30 0 1 {name=l980 sig_type=std_logic lab=c3}
C {lab_pin.sym} 280 0 0 0 {name=l981 sig_type=std_logic lab=vt}
C {lab_pin.sym} 320 30 0 1 {name=l982 sig_type=std_logic lab=ta3}
C {lab_pin.sym} 320 0 0 1 {name=l983 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MC3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 120 -70 0 1 {name=l984 sig_type=std_logic lab=da3}
C {lab_pin.sym} 80 -100 0 0 {name=l985 sig_type=std_logic lab=da3}
C {lab_pin.sym} 120 -130 0 1 {name=l986 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 120 -100 0 1 {name=l987 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MD3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 320 -70 0 1 {name=l988 sig_type=std_logic lab=c3}
C {lab_pin.sym} 280 -100 0 0 {name=l989 sig_type=std_logic lab=da3}
C {lab_pin.sym} 320 -130 0 1 {name=l990 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 320 -100 0 1 {name=l991 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=R27 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=l992 sig_type=std_logic lab=ta3}
C {lab_pin.sym} 200 130 0 0 {name=l993 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 600 0 0 {name=MI9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} -1080 630 0 1 {name=l994 sig_type=std_logic lab=o3}
C {lab_pin.sym} -1120 600 0 0 {name=l995 sig_type=std_logic lab=c3}
C {lab_pin.sym} -1080 570 0 1 {name=l996 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -1080 600 0 1 {name=l997 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 700 0 0 {name=MI10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} -1080 670 0 1 {name=l998 sig_type=std_logic lab=o3}
C {lab_pin.sym} -1120 700 0 0 {name=l999 sig_type=std_logic lab=c3}
C {lab_pin.sym} -1080 730 0 1 {name=l1000 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1080 700 0 1 {name=l1001 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 600 0 0 {name=MN7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} -580 630 0 1 {name=l1010 sig_type=std_logic lab=nok}
C {lab_pin.sym} -620 600 0 0 {name=l1011 sig_type=std_logic lab=o3}
C {lab_pin.sym} -580 570 0 1 {name=l1012 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -580 600 0 1 {name=l1013 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 600 0 0 {name=MN8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} -480 570 0 1 {name=l1014 sig_type=std_logic lab=nand2}
C {lab_pin.sym} -520 600 0 0 {name=l1015 sig_type=std_logic lab=o3}
C {lab_pin.sym} -480 630 0 1 {name=l1016 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 600 0 1 {name=l1017 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l990 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1200 330 0 0 {name=l991 sig_type=std_logic lab=vss}
T {reset held while vcc is under about 1.3 V, on vddl} 1300 200 0 0 0.2 0.2 {}
T {below that the hv logic on vcc has no defined level, so ok may float high} 1300 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 350 0 0 {name=ML1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {lab_pin.sym} 1320 380 0 1 {name=l1100 sig_type=std_logic lab=lowv}
C {lab_pin.sym} 1280 350 0 0 {name=l1101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 320 0 1 {name=l1102 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1320 350 0 1 {name=l1103 sig_type=std_logic lab=vddl}
T {weak pull-up} 1360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 450 0 0 {name=ML2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {lab_pin.sym} 1320 420 0 1 {name=l1104 sig_type=std_logic lab=lowv}
C {lab_pin.sym} 1280 450 0 0 {name=l1105 sig_type=std_logic lab=dv}
C {lab_pin.sym} 1320 480 0 1 {name=l1106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 450 0 1 {name=l1107 sig_type=std_logic lab=vss}
T {on once dv is past its threshold} 1360 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 350 0 0 {name=ML3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {lab_pin.sym} 1520 320 0 1 {name=l1108 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1480 350 0 0 {name=l1109 sig_type=std_logic lab=lowv}
C {lab_pin.sym} 1520 380 0 1 {name=l1110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 350 0 1 {name=l1111 sig_type=std_logic lab=vss}
