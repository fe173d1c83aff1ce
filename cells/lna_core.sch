v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=b1}
C {iopin.sym} -400 -980 0 0 {name=p2 lab=e1}
C {iopin.sym} -400 -960 0 0 {name=p3 lab=c1}
C {iopin.sym} -400 -940 0 0 {name=p4 lab=b2}
C {iopin.sym} -400 -920 0 0 {name=p5 lab=e2}
C {iopin.sym} -400 -900 0 0 {name=p6 lab=c2}
C {iopin.sym} -400 -880 0 0 {name=p7 lab=vb}
C {iopin.sym} -400 -860 0 0 {name=p8 lab=erep}
C {iopin.sym} -400 -840 0 0 {name=p9 lab=rep_c}
C {iopin.sym} -400 -820 0 0 {name=p10 lab=sense}
C {iopin.sym} -400 -800 0 0 {name=p11 lab=vcc}
C {iopin.sym} -400 -780 0 0 {name=p12 lab=vss}
C {iopin.sym} -400 -760 0 0 {name=p13 lab=q1_collector}
C {iopin.sym} -400 -740 0 0 {name=p14 lab=qc1_emitter}
C {iopin.sym} -400 -720 0 0 {name=p15 lab=q2_collector}
C {iopin.sym} -400 -700 0 0 {name=p16 lab=qc2_emitter}
C {iopin.sym} -400 -680 0 0 {name=p17 lab=cas1_return}
C {iopin.sym} -400 -660 0 0 {name=p18 lab=cas2_return}
C {iopin.sym} -400 -640 0 0 {name=p19 lab=casr_return}
C {iopin.sym} -400 -620 0 0 {name=p20 lab=sense_return}
T {q1 units} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -600 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=q1_collector}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=q1_emitter_1}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vss}
T {nx=1, 0.33 mA, own mismatch draw} 60 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 20 -480 0 0 {name=RB1_1 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -510 0 1 {name=l5 sig_type=std_logic lab=q1_emitter_1}
C {lab_pin.sym} 20 -450 0 1 {name=l6 sig_type=std_logic lab=e1}
T {600 ohm, 200 mV ballast at 0.33 mA, narrow for low substrate c} 80 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 120 -480 0 0 {name=CB1_1 model=cap_rfcmim w=20.0e-6 l=7.5e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 90 -480 0 0 {name=lbn_CB1_1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -510 0 1 {name=l7 sig_type=std_logic lab=q1_emitter_1}
C {lab_pin.sym} 120 -450 0 1 {name=l8 sig_type=std_logic lab=e1}
T {0.24 pF, series resonant near 85 GHz, short so that its plate adds little capacitance to e1} 180 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -600 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -630 0 1 {name=l9 sig_type=std_logic lab=q1_collector}
C {lab_pin.sym} 280 -600 0 0 {name=l10 sig_type=std_logic lab=b1}
C {lab_pin.sym} 320 -570 0 1 {name=l11 sig_type=std_logic lab=q1_emitter_2}
C {lab_pin.sym} 320 -600 0 1 {name=l12 sig_type=std_logic lab=vss}
T {nx=1, 0.33 mA, own mismatch draw} 360 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 320 -480 0 0 {name=RB1_2 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -510 0 1 {name=l13 sig_type=std_logic lab=q1_emitter_2}
C {lab_pin.sym} 320 -450 0 1 {name=l14 sig_type=std_logic lab=e1}
T {600 ohm, 200 mV ballast at 0.33 mA, narrow for low substrate c} 380 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 420 -480 0 0 {name=CB1_2 model=cap_rfcmim w=20.0e-6 l=7.5e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 390 -480 0 0 {name=lbn_CB1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -510 0 1 {name=l15 sig_type=std_logic lab=q1_emitter_2}
C {lab_pin.sym} 420 -450 0 1 {name=l16 sig_type=std_logic lab=e1}
T {0.24 pF, series resonant near 85 GHz, short so that its plate adds little capacitance to e1} 480 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -600 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -630 0 1 {name=l17 sig_type=std_logic lab=q1_collector}
C {lab_pin.sym} 580 -600 0 0 {name=l18 sig_type=std_logic lab=b1}
C {lab_pin.sym} 620 -570 0 1 {name=l19 sig_type=std_logic lab=q1_emitter_3}
C {lab_pin.sym} 620 -600 0 1 {name=l20 sig_type=std_logic lab=vss}
T {nx=1, 0.33 mA, own mismatch draw} 660 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 -480 0 0 {name=RB1_3 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -510 0 1 {name=l21 sig_type=std_logic lab=q1_emitter_3}
C {lab_pin.sym} 620 -450 0 1 {name=l22 sig_type=std_logic lab=e1}
T {600 ohm, 200 mV ballast at 0.33 mA, narrow for low substrate c} 680 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 720 -480 0 0 {name=CB1_3 model=cap_rfcmim w=20.0e-6 l=7.5e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 690 -480 0 0 {name=lbn_CB1_3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -510 0 1 {name=l23 sig_type=std_logic lab=q1_emitter_3}
C {lab_pin.sym} 720 -450 0 1 {name=l24 sig_type=std_logic lab=e1}
T {0.24 pF, series resonant near 85 GHz, short so that its plate adds little capacitance to e1} 780 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 -600 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -630 0 1 {name=l25 sig_type=std_logic lab=q1_collector}
C {lab_pin.sym} 880 -600 0 0 {name=l26 sig_type=std_logic lab=b1}
C {lab_pin.sym} 920 -570 0 1 {name=l27 sig_type=std_logic lab=q1_emitter_4}
C {lab_pin.sym} 920 -600 0 1 {name=l28 sig_type=std_logic lab=vss}
T {nx=1, 0.33 mA, own mismatch draw} 960 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 920 -480 0 0 {name=RB1_4 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -510 0 1 {name=l29 sig_type=std_logic lab=q1_emitter_4}
C {lab_pin.sym} 920 -450 0 1 {name=l30 sig_type=std_logic lab=e1}
T {600 ohm, 200 mV ballast at 0.33 mA, narrow for low substrate c} 980 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 1020 -480 0 0 {name=CB1_4 model=cap_rfcmim w=20.0e-6 l=7.5e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 990 -480 0 0 {name=lbn_CB1_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -510 0 1 {name=l31 sig_type=std_logic lab=q1_emitter_4}
C {lab_pin.sym} 1020 -450 0 1 {name=l32 sig_type=std_logic lab=e1}
T {0.24 pF, series resonant near 85 GHz, short so that its plate adds little capacitance to e1} 1080 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 -600 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -630 0 1 {name=l33 sig_type=std_logic lab=q1_collector}
C {lab_pin.sym} 1180 -600 0 0 {name=l34 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 -570 0 1 {name=l35 sig_type=std_logic lab=q1_emitter_5}
C {lab_pin.sym} 1220 -600 0 1 {name=l36 sig_type=std_logic lab=vss}
T {nx=1, 0.33 mA, own mismatch draw} 1260 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1220 -480 0 0 {name=RB1_5 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -510 0 1 {name=l37 sig_type=std_logic lab=q1_emitter_5}
C {lab_pin.sym} 1220 -450 0 1 {name=l38 sig_type=std_logic lab=e1}
T {600 ohm, 200 mV ballast at 0.33 mA, narrow for low substrate c} 1280 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 1320 -480 0 0 {name=CB1_5 model=cap_rfcmim w=20.0e-6 l=7.5e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 1290 -480 0 0 {name=lbn_CB1_5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -510 0 1 {name=l39 sig_type=std_logic lab=q1_emitter_5}
C {lab_pin.sym} 1320 -450 0 1 {name=l40 sig_type=std_logic lab=e1}
T {0.24 pF, series resonant near 85 GHz, short so that its plate adds little capacitance to e1} 1380 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 -600 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -630 0 1 {name=l41 sig_type=std_logic lab=q1_collector}
C {lab_pin.sym} 1480 -600 0 0 {name=l42 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1520 -570 0 1 {name=l43 sig_type=std_logic lab=q1_emitter_6}
C {lab_pin.sym} 1520 -600 0 1 {name=l44 sig_type=std_logic lab=vss}
T {nx=1, 0.33 mA, own mismatch draw} 1560 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1520 -480 0 0 {name=RB1_6 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -510 0 1 {name=l45 sig_type=std_logic lab=q1_emitter_6}
C {lab_pin.sym} 1520 -450 0 1 {name=l46 sig_type=std_logic lab=e1}
T {600 ohm, 200 mV ballast at 0.33 mA, narrow for low substrate c} 1580 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 1620 -480 0 0 {name=CB1_6 model=cap_rfcmim w=20.0e-6 l=7.5e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 1590 -480 0 0 {name=lbn_CB1_6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -510 0 1 {name=l47 sig_type=std_logic lab=q1_emitter_6}
C {lab_pin.sym} 1620 -450 0 1 {name=l48 sig_type=std_logic lab=e1}
T {0.24 pF, series resonant near 85 GHz, short so that its plate adds little capacitance to e1} 1680 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 -600 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -630 0 1 {name=l49 sig_type=std_logic lab=q1_collector}
C {lab_pin.sym} 1780 -600 0 0 {name=l50 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1820 -570 0 1 {name=l51 sig_type=std_logic lab=q1_emitter_7}
C {lab_pin.sym} 1820 -600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {nx=1, 0.33 mA, own mismatch draw} 1860 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1820 -480 0 0 {name=RB1_7 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -510 0 1 {name=l53 sig_type=std_logic lab=q1_emitter_7}
C {lab_pin.sym} 1820 -450 0 1 {name=l54 sig_type=std_logic lab=e1}
T {600 ohm, 200 mV ballast at 0.33 mA, narrow for low substrate c} 1880 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 1920 -480 0 0 {name=CB1_7 model=cap_rfcmim w=20.0e-6 l=7.5e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 1890 -480 0 0 {name=lbn_CB1_7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -510 0 1 {name=l55 sig_type=std_logic lab=q1_emitter_7}
C {lab_pin.sym} 1920 -450 0 1 {name=l56 sig_type=std_logic lab=e1}
T {0.24 pF, series resonant near 85 GHz, short so that its plate adds little capacitance to e1} 1980 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 -600 0 0 {name=Q1_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -630 0 1 {name=l57 sig_type=std_logic lab=q1_collector}
C {lab_pin.sym} 2080 -600 0 0 {name=l58 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2120 -570 0 1 {name=l59 sig_type=std_logic lab=q1_emitter_8}
C {lab_pin.sym} 2120 -600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {nx=1, 0.33 mA, own mismatch draw} 2160 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2120 -480 0 0 {name=RB1_8 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -510 0 1 {name=l61 sig_type=std_logic lab=q1_emitter_8}
C {lab_pin.sym} 2120 -450 0 1 {name=l62 sig_type=std_logic lab=e1}
T {600 ohm, 200 mV ballast at 0.33 mA, narrow for low substrate c} 2180 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 2220 -480 0 0 {name=CB1_8 model=cap_rfcmim w=20.0e-6 l=7.5e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 2190 -480 0 0 {name=lbn_CB1_8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -510 0 1 {name=l63 sig_type=std_logic lab=q1_emitter_8}
C {lab_pin.sym} 2220 -450 0 1 {name=l64 sig_type=std_logic lab=e1}
T {0.24 pF, series resonant near 85 GHz, short so that its plate adds little capacitance to e1} 2280 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 -600 0 0 {name=Q1_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -630 0 1 {name=l65 sig_type=std_logic lab=q1_collector}
C {lab_pin.sym} 2380 -600 0 0 {name=l66 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2420 -570 0 1 {name=l67 sig_type=std_logic lab=q1_emitter_9}
C {lab_pin.sym} 2420 -600 0 1 {name=l68 sig_type=std_logic lab=vss}
T {nx=1, 0.33 mA, own mismatch draw} 2460 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2420 -480 0 0 {name=RB1_9 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 -510 0 1 {name=l69 sig_type=std_logic lab=q1_emitter_9}
C {lab_pin.sym} 2420 -450 0 1 {name=l70 sig_type=std_logic lab=e1}
T {600 ohm, 200 mV ballast at 0.33 mA, narrow for low substrate c} 2480 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 2520 -480 0 0 {name=CB1_9 model=cap_rfcmim w=20.0e-6 l=7.5e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 2490 -480 0 0 {name=lbn_CB1_9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -510 0 1 {name=l71 sig_type=std_logic lab=q1_emitter_9}
C {lab_pin.sym} 2520 -450 0 1 {name=l72 sig_type=std_logic lab=e1}
T {0.24 pF, series resonant near 85 GHz, short so that its plate adds little capacitance to e1} 2580 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 -600 0 0 {name=Q1_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 -630 0 1 {name=l73 sig_type=std_logic lab=q1_collector}
C {lab_pin.sym} 2680 -600 0 0 {name=l74 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2720 -570 0 1 {name=l75 sig_type=std_logic lab=q1_emitter_10}
C {lab_pin.sym} 2720 -600 0 1 {name=l76 sig_type=std_logic lab=vss}
T {nx=1, 0.33 mA, own mismatch draw} 2760 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2720 -480 0 0 {name=RB1_10 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 -510 0 1 {name=l77 sig_type=std_logic lab=q1_emitter_10}
C {lab_pin.sym} 2720 -450 0 1 {name=l78 sig_type=std_logic lab=e1}
T {600 ohm, 200 mV ballast at 0.33 mA, narrow for low substrate c} 2780 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 2820 -480 0 0 {name=CB1_10 model=cap_rfcmim w=20.0e-6 l=7.5e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 2790 -480 0 0 {name=lbn_CB1_10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 -510 0 1 {name=l79 sig_type=std_logic lab=q1_emitter_10}
C {lab_pin.sym} 2820 -450 0 1 {name=l80 sig_type=std_logic lab=e1}
T {0.24 pF, series resonant near 85 GHz, short so that its plate adds little capacitance to e1} 2880 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 -600 0 0 {name=Q1_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -630 0 1 {name=l81 sig_type=std_logic lab=q1_collector}
C {lab_pin.sym} 2980 -600 0 0 {name=l82 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3020 -570 0 1 {name=l83 sig_type=std_logic lab=q1_emitter_11}
C {lab_pin.sym} 3020 -600 0 1 {name=l84 sig_type=std_logic lab=vss}
T {nx=1, 0.33 mA, own mismatch draw} 3060 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3020 -480 0 0 {name=RB1_11 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3020 -510 0 1 {name=l85 sig_type=std_logic lab=q1_emitter_11}
C {lab_pin.sym} 3020 -450 0 1 {name=l86 sig_type=std_logic lab=e1}
T {600 ohm, 200 mV ballast at 0.33 mA, narrow for low substrate c} 3080 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 3120 -480 0 0 {name=CB1_11 model=cap_rfcmim w=20.0e-6 l=7.5e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 3090 -480 0 0 {name=lbn_CB1_11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 -510 0 1 {name=l87 sig_type=std_logic lab=q1_emitter_11}
C {lab_pin.sym} 3120 -450 0 1 {name=l88 sig_type=std_logic lab=e1}
T {0.24 pF, series resonant near 85 GHz, short so that its plate adds little capacitance to e1} 3180 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3300 -600 0 0 {name=Q1_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 -630 0 1 {name=l89 sig_type=std_logic lab=q1_collector}
C {lab_pin.sym} 3280 -600 0 0 {name=l90 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3320 -570 0 1 {name=l91 sig_type=std_logic lab=q1_emitter_12}
C {lab_pin.sym} 3320 -600 0 1 {name=l92 sig_type=std_logic lab=vss}
T {nx=1, 0.33 mA, own mismatch draw} 3360 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3320 -480 0 0 {name=RB1_12 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3320 -510 0 1 {name=l93 sig_type=std_logic lab=q1_emitter_12}
C {lab_pin.sym} 3320 -450 0 1 {name=l94 sig_type=std_logic lab=e1}
T {600 ohm, 200 mV ballast at 0.33 mA, narrow for low substrate c} 3380 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 3420 -480 0 0 {name=CB1_12 model=cap_rfcmim w=20.0e-6 l=7.5e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 3390 -480 0 0 {name=lbn_CB1_12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 -510 0 1 {name=l95 sig_type=std_logic lab=q1_emitter_12}
C {lab_pin.sym} 3420 -450 0 1 {name=l96 sig_type=std_logic lab=e1}
T {0.24 pF, series resonant near 85 GHz, short so that its plate adds little capacitance to e1} 3480 -490 0 0 0.2 0.2 {}
T {replica units} 0 -260 0 0 0.2 0.2 {}
T {no bypass caps, the replica carries no signal, and bypassed emitters would put negative input resistance on vb} 0 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=QR_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -130 0 1 {name=l97 sig_type=std_logic lab=replica_collector}
C {lab_pin.sym} -20 -100 0 0 {name=l98 sig_type=std_logic lab=vb}
C {lab_pin.sym} 20 -70 0 1 {name=l99 sig_type=std_logic lab=replica_emitter_1}
C {lab_pin.sym} 20 -100 0 1 {name=l100 sig_type=std_logic lab=vss}
T {as q1 unit} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 20 20 0 0 {name=RBR_1 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -10 0 1 {name=l101 sig_type=std_logic lab=replica_emitter_1}
C {lab_pin.sym} 20 50 0 1 {name=l102 sig_type=std_logic lab=erep}
T {as q1 ballast} 80 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -100 0 0 {name=QR_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -130 0 1 {name=l103 sig_type=std_logic lab=replica_collector}
C {lab_pin.sym} 280 -100 0 0 {name=l104 sig_type=std_logic lab=vb}
C {lab_pin.sym} 320 -70 0 1 {name=l105 sig_type=std_logic lab=replica_emitter_2}
C {lab_pin.sym} 320 -100 0 1 {name=l106 sig_type=std_logic lab=vss}
T {as q1 unit} 360 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 320 20 0 0 {name=RBR_2 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -10 0 1 {name=l107 sig_type=std_logic lab=replica_emitter_2}
C {lab_pin.sym} 320 50 0 1 {name=l108 sig_type=std_logic lab=erep}
T {as q1 ballast} 380 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -100 0 0 {name=QR_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -130 0 1 {name=l109 sig_type=std_logic lab=replica_collector}
C {lab_pin.sym} 580 -100 0 0 {name=l110 sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 -70 0 1 {name=l111 sig_type=std_logic lab=replica_emitter_3}
C {lab_pin.sym} 620 -100 0 1 {name=l112 sig_type=std_logic lab=vss}
T {as q1 unit} 660 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 20 0 0 {name=RBR_3 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -10 0 1 {name=l113 sig_type=std_logic lab=replica_emitter_3}
C {lab_pin.sym} 620 50 0 1 {name=l114 sig_type=std_logic lab=erep}
T {as q1 ballast} 680 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 -100 0 0 {name=QR_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -130 0 1 {name=l115 sig_type=std_logic lab=replica_collector}
C {lab_pin.sym} 880 -100 0 0 {name=l116 sig_type=std_logic lab=vb}
C {lab_pin.sym} 920 -70 0 1 {name=l117 sig_type=std_logic lab=replica_emitter_4}
C {lab_pin.sym} 920 -100 0 1 {name=l118 sig_type=std_logic lab=vss}
T {as q1 unit} 960 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 920 20 0 0 {name=RBR_4 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -10 0 1 {name=l119 sig_type=std_logic lab=replica_emitter_4}
C {lab_pin.sym} 920 50 0 1 {name=l120 sig_type=std_logic lab=erep}
T {as q1 ballast} 980 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 -100 0 0 {name=QR_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -130 0 1 {name=l121 sig_type=std_logic lab=replica_collector}
C {lab_pin.sym} 1180 -100 0 0 {name=l122 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1220 -70 0 1 {name=l123 sig_type=std_logic lab=replica_emitter_5}
C {lab_pin.sym} 1220 -100 0 1 {name=l124 sig_type=std_logic lab=vss}
T {as q1 unit} 1260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1220 20 0 0 {name=RBR_5 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -10 0 1 {name=l125 sig_type=std_logic lab=replica_emitter_5}
C {lab_pin.sym} 1220 50 0 1 {name=l126 sig_type=std_logic lab=erep}
T {as q1 ballast} 1280 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 -100 0 0 {name=QR_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -130 0 1 {name=l127 sig_type=std_logic lab=replica_collector}
C {lab_pin.sym} 1480 -100 0 0 {name=l128 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1520 -70 0 1 {name=l129 sig_type=std_logic lab=replica_emitter_6}
C {lab_pin.sym} 1520 -100 0 1 {name=l130 sig_type=std_logic lab=vss}
T {as q1 unit} 1560 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1520 20 0 0 {name=RBR_6 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -10 0 1 {name=l131 sig_type=std_logic lab=replica_emitter_6}
C {lab_pin.sym} 1520 50 0 1 {name=l132 sig_type=std_logic lab=erep}
T {as q1 ballast} 1580 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 -100 0 0 {name=QR_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -130 0 1 {name=l133 sig_type=std_logic lab=replica_collector}
C {lab_pin.sym} 1780 -100 0 0 {name=l134 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1820 -70 0 1 {name=l135 sig_type=std_logic lab=replica_emitter_7}
C {lab_pin.sym} 1820 -100 0 1 {name=l136 sig_type=std_logic lab=vss}
T {as q1 unit} 1860 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1820 20 0 0 {name=RBR_7 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -10 0 1 {name=l137 sig_type=std_logic lab=replica_emitter_7}
C {lab_pin.sym} 1820 50 0 1 {name=l138 sig_type=std_logic lab=erep}
T {as q1 ballast} 1880 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 -100 0 0 {name=QR_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -130 0 1 {name=l139 sig_type=std_logic lab=replica_collector}
C {lab_pin.sym} 2080 -100 0 0 {name=l140 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2120 -70 0 1 {name=l141 sig_type=std_logic lab=replica_emitter_8}
C {lab_pin.sym} 2120 -100 0 1 {name=l142 sig_type=std_logic lab=vss}
T {as q1 unit} 2160 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2120 20 0 0 {name=RBR_8 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -10 0 1 {name=l143 sig_type=std_logic lab=replica_emitter_8}
C {lab_pin.sym} 2120 50 0 1 {name=l144 sig_type=std_logic lab=erep}
T {as q1 ballast} 2180 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 -100 0 0 {name=QR_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -130 0 1 {name=l145 sig_type=std_logic lab=replica_collector}
C {lab_pin.sym} 2380 -100 0 0 {name=l146 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2420 -70 0 1 {name=l147 sig_type=std_logic lab=replica_emitter_9}
C {lab_pin.sym} 2420 -100 0 1 {name=l148 sig_type=std_logic lab=vss}
T {as q1 unit} 2460 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2420 20 0 0 {name=RBR_9 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 -10 0 1 {name=l149 sig_type=std_logic lab=replica_emitter_9}
C {lab_pin.sym} 2420 50 0 1 {name=l150 sig_type=std_logic lab=erep}
T {as q1 ballast} 2480 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 -100 0 0 {name=QR_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 -130 0 1 {name=l151 sig_type=std_logic lab=replica_collector}
C {lab_pin.sym} 2680 -100 0 0 {name=l152 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2720 -70 0 1 {name=l153 sig_type=std_logic lab=replica_emitter_10}
C {lab_pin.sym} 2720 -100 0 1 {name=l154 sig_type=std_logic lab=vss}
T {as q1 unit} 2760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2720 20 0 0 {name=RBR_10 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 -10 0 1 {name=l155 sig_type=std_logic lab=replica_emitter_10}
C {lab_pin.sym} 2720 50 0 1 {name=l156 sig_type=std_logic lab=erep}
T {as q1 ballast} 2780 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 -100 0 0 {name=QR_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -130 0 1 {name=l157 sig_type=std_logic lab=replica_collector}
C {lab_pin.sym} 2980 -100 0 0 {name=l158 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3020 -70 0 1 {name=l159 sig_type=std_logic lab=replica_emitter_11}
C {lab_pin.sym} 3020 -100 0 1 {name=l160 sig_type=std_logic lab=vss}
T {as q1 unit} 3060 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3020 20 0 0 {name=RBR_11 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3020 -10 0 1 {name=l161 sig_type=std_logic lab=replica_emitter_11}
C {lab_pin.sym} 3020 50 0 1 {name=l162 sig_type=std_logic lab=erep}
T {as q1 ballast} 3080 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3300 -100 0 0 {name=QR_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 -130 0 1 {name=l163 sig_type=std_logic lab=replica_collector}
C {lab_pin.sym} 3280 -100 0 0 {name=l164 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3320 -70 0 1 {name=l165 sig_type=std_logic lab=replica_emitter_12}
C {lab_pin.sym} 3320 -100 0 1 {name=l166 sig_type=std_logic lab=vss}
T {as q1 unit} 3360 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3320 20 0 0 {name=RBR_12 w=0.5e-6 l=42.75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3320 -10 0 1 {name=l167 sig_type=std_logic lab=replica_emitter_12}
C {lab_pin.sym} 3320 50 0 1 {name=l168 sig_type=std_logic lab=erep}
T {as q1 ballast} 3380 10 0 0 0.2 0.2 {}
T {cascodes} 0 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 370 0 1 {name=l169 sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 400 0 0 {name=l170 sig_type=std_logic lab=cas1}
C {lab_pin.sym} 20 430 0 1 {name=l171 sig_type=std_logic lab=qc1_emitter}
C {lab_pin.sym} 20 400 0 1 {name=l172 sig_type=std_logic lab=vss}
T {nx=8, its base resistance and shot noise fall on the small q1_collector node} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 400 0 0 {name=QCR model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 320 370 0 1 {name=l173 sig_type=std_logic lab=rep_c}
C {lab_pin.sym} 280 400 0 0 {name=l174 sig_type=std_logic lab=casr}
C {lab_pin.sym} 320 430 0 1 {name=l175 sig_type=std_logic lab=replica_collector}
C {lab_pin.sym} 320 400 0 1 {name=l176 sig_type=std_logic lab=vss}
T {as qc1, so the replica vce follows q1} 360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 620 370 0 1 {name=l177 sig_type=std_logic lab=c2}
C {lab_pin.sym} 580 400 0 0 {name=l178 sig_type=std_logic lab=qc2_base}
C {lab_pin.sym} 620 430 0 1 {name=l179 sig_type=std_logic lab=qc2_emitter}
C {lab_pin.sym} 620 400 0 1 {name=l180 sig_type=std_logic lab=vss}
T {nx=4, 2.25 mA} 660 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 520 0 0 {name=RB_QC2 w=1.0e-6 l=3.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 490 0 1 {name=l400 sig_type=std_logic lab=qc2_base}
C {lab_pin.sym} 600 550 0 1 {name=l401 sig_type=std_logic lab=cas2}
T {30 ohm in series, so that k stays above 1 near 116 GHz with the wiring estimates doubled} 660 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 640 0 0 {name=RRET_QC2 w=2.0e-6 l=7.3e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 610 0 1 {name=l402 sig_type=std_logic lab=cas2_plate}
C {lab_pin.sym} 600 670 0 1 {name=l403 sig_type=std_logic lab=cas2_return}
T {30 ohm, damps qc2's decoupling above its resonance} 660 630 0 0 0.2 0.2 {}
T {q2 units} 0 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 700 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 670 0 1 {name=l181 sig_type=std_logic lab=q2_collector}
C {lab_pin.sym} -20 700 0 0 {name=l182 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 730 0 1 {name=l183 sig_type=std_logic lab=q2_emitter_1}
C {lab_pin.sym} 20 700 0 1 {name=l184 sig_type=std_logic lab=vss}
T {nx=1, 0.75 mA, near peak ft} 60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 20 820 0 0 {name=RB2_1 w=1.0e-6 l=29.1e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 790 0 1 {name=l185 sig_type=std_logic lab=q2_emitter_1}
C {lab_pin.sym} 20 850 0 1 {name=l186 sig_type=std_logic lab=e2}
T {211 ohm, 0.75 mA a unit from vb} 80 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 120 820 0 0 {name=CB2_1 model=cap_rfcmim w=20.0e-6 l=20.0e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 90 820 0 0 {name=lbn_CB2_1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 790 0 1 {name=l187 sig_type=std_logic lab=q2_emitter_1}
C {lab_pin.sym} 120 850 0 1 {name=l188 sig_type=std_logic lab=e2}
T {603 fF bypass, series resonant near 48 GHz} 180 810 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 700 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 670 0 1 {name=l189 sig_type=std_logic lab=q2_collector}
C {lab_pin.sym} 280 700 0 0 {name=l190 sig_type=std_logic lab=b2}
C {lab_pin.sym} 320 730 0 1 {name=l191 sig_type=std_logic lab=q2_emitter_2}
C {lab_pin.sym} 320 700 0 1 {name=l192 sig_type=std_logic lab=vss}
T {nx=1, 0.75 mA, near peak ft} 360 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 320 820 0 0 {name=RB2_2 w=1.0e-6 l=29.1e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 790 0 1 {name=l193 sig_type=std_logic lab=q2_emitter_2}
C {lab_pin.sym} 320 850 0 1 {name=l194 sig_type=std_logic lab=e2}
T {211 ohm, 0.75 mA a unit from vb} 380 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 420 820 0 0 {name=CB2_2 model=cap_rfcmim w=20.0e-6 l=20.0e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 390 820 0 0 {name=lbn_CB2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 790 0 1 {name=l195 sig_type=std_logic lab=q2_emitter_2}
C {lab_pin.sym} 420 850 0 1 {name=l196 sig_type=std_logic lab=e2}
T {603 fF bypass, series resonant near 48 GHz} 480 810 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 700 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 670 0 1 {name=l197 sig_type=std_logic lab=q2_collector}
C {lab_pin.sym} 580 700 0 0 {name=l198 sig_type=std_logic lab=b2}
C {lab_pin.sym} 620 730 0 1 {name=l199 sig_type=std_logic lab=q2_emitter_3}
C {lab_pin.sym} 620 700 0 1 {name=l200 sig_type=std_logic lab=vss}
T {nx=1, 0.75 mA, near peak ft} 660 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 820 0 0 {name=RB2_3 w=1.0e-6 l=29.1e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 790 0 1 {name=l201 sig_type=std_logic lab=q2_emitter_3}
C {lab_pin.sym} 620 850 0 1 {name=l202 sig_type=std_logic lab=e2}
T {211 ohm, 0.75 mA a unit from vb} 680 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 720 820 0 0 {name=CB2_3 model=cap_rfcmim w=20.0e-6 l=20.0e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 690 820 0 0 {name=lbn_CB2_3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 790 0 1 {name=l203 sig_type=std_logic lab=q2_emitter_3}
C {lab_pin.sym} 720 850 0 1 {name=l204 sig_type=std_logic lab=e2}
T {603 fF bypass, series resonant near 48 GHz} 780 810 0 0 0.2 0.2 {}
T {cascode base bias} 0 960 0 0 0.2 0.2 {}
T {the base sits at vcc/2 plus about one vbe of the stack, so it falls 1 mV/K with q1's vbe. that keeps q1's vce above 0.6 V when cold and the replica cascode's vce above 0.6 V when hot, with rep_c at vcc - 0.35 V and vcc down to 1.8 V} 0 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 20 1100 0 0 {name=RD1 w=1.0e-6 l=125.71e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 1070 0 1 {name=l213 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 1130 0 1 {name=l214 sig_type=std_logic lab=cascode_bias}
T {880 ohm, with rd2 sets the stack's share of vcc} 80 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 1170 0 1 {name=l239 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} -20 1200 0 0 {name=l240 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 20 1230 0 1 {name=l241 sig_type=std_logic lab=stack_mid}
C {lab_pin.sym} 20 1200 0 1 {name=l242 sig_type=std_logic lab=vss}
T {nx=8 at about 0.1 mA, vbe well below q1's} 60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 1270 0 1 {name=l243 sig_type=std_logic lab=stack_mid}
C {lab_pin.sym} -20 1300 0 0 {name=l244 sig_type=std_logic lab=stack_mid}
C {lab_pin.sym} 20 1330 0 1 {name=l245 sig_type=std_logic lab=stack_low}
C {lab_pin.sym} 20 1300 0 1 {name=l246 sig_type=std_logic lab=vss}
T {as qd1} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 20 1400 0 0 {name=RD2 w=1.0e-6 l=164.29e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 1370 0 1 {name=l215 sig_type=std_logic lab=stack_low}
C {lab_pin.sym} 20 1430 0 1 {name=l216 sig_type=std_logic lab=vss}
T {1.15 kohm} 80 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1160 0 0 {name=CD1 model=cap_cmim w=40.0e-6 l=40.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1130 0 1 {name=l217 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 320 1190 0 1 {name=l218 sig_type=std_logic lab=vss}
T {2.4 pF, cascode bases at rf ground} 380 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 1160 0 0 {name=RSENSE w=6.0e-6 l=128.2e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1130 0 1 {name=l219 sig_type=std_logic lab=sense}
C {lab_pin.sym} 620 1190 0 1 {name=l220 sig_type=std_logic lab=sense_return}
T {150 ohm, 0.6 V at 4 mA; 6 um wide, so that its heating in the trim moves Ic1 by under 0.3%} 680 1150 0 0 0.2 0.2 {}
T {cascode base decoupling} 0 1500 0 0 0.2 0.2 {}
T {each base has its own 0.6 pF beside the device, on its own return pin, behind 100 ohm from the shared bias line, so the long line never reaches the base at rf} 0 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 20 1650 0 0 {name=RISO_QC1 w=1.0e-6 l=13.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 1620 0 1 {name=l300 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 20 1680 0 1 {name=l301 sig_type=std_logic lab=cas1}
T {100 ohm, 2 mV of base current, isolates the line} 80 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 320 1650 0 0 {name=CDQC1_1 model=cap_rfcmim w=10.0e-6 l=10.0e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 320 1620 0 1 {name=l302 sig_type=std_logic lab=cas1}
C {lab_pin.sym} 320 1680 0 1 {name=l303 sig_type=std_logic lab=cas1_return}
C {lab_pin.sym} 290 1650 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_rfcmim.sym} 520 1650 0 0 {name=CDQC1_2 model=cap_rfcmim w=10.0e-6 l=10.0e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 520 1620 0 1 {name=l305 sig_type=std_logic lab=cas1}
C {lab_pin.sym} 520 1680 0 1 {name=l306 sig_type=std_logic lab=cas1_return}
C {lab_pin.sym} 490 1650 0 0 {name=l307 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_rfcmim.sym} 720 1650 0 0 {name=CDQC1_3 model=cap_rfcmim w=10.0e-6 l=10.0e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 720 1620 0 1 {name=l308 sig_type=std_logic lab=cas1}
C {lab_pin.sym} 720 1680 0 1 {name=l309 sig_type=std_logic lab=cas1_return}
C {lab_pin.sym} 690 1650 0 0 {name=l310 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_rfcmim.sym} 920 1650 0 0 {name=CDQC1_4 model=cap_rfcmim w=10.0e-6 l=10.0e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 920 1620 0 1 {name=l311 sig_type=std_logic lab=cas1}
C {lab_pin.sym} 920 1680 0 1 {name=l312 sig_type=std_logic lab=cas1_return}
C {lab_pin.sym} 890 1650 0 0 {name=l313 sig_type=std_logic lab=vss}
T {0.15 pF units, resonant near 110 GHz, so four in parallel stay capacitive across the band} 1100 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 20 1900 0 0 {name=RISO_QC2 w=1.0e-6 l=13.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 1870 0 1 {name=l314 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 20 1930 0 1 {name=l315 sig_type=std_logic lab=cas2}
T {100 ohm, 2 mV of base current, isolates the line} 80 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 320 1900 0 0 {name=CDQC2_1 model=cap_rfcmim w=10.0e-6 l=10.0e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 320 1870 0 1 {name=l316 sig_type=std_logic lab=cas2}
C {lab_pin.sym} 320 1930 0 1 {name=l317 sig_type=std_logic lab=cas2_plate}
C {lab_pin.sym} 290 1900 0 0 {name=l318 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_rfcmim.sym} 520 1900 0 0 {name=CDQC2_2 model=cap_rfcmim w=10.0e-6 l=10.0e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 520 1870 0 1 {name=l319 sig_type=std_logic lab=cas2}
C {lab_pin.sym} 520 1930 0 1 {name=l320 sig_type=std_logic lab=cas2_plate}
C {lab_pin.sym} 490 1900 0 0 {name=l321 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_rfcmim.sym} 720 1900 0 0 {name=CDQC2_3 model=cap_rfcmim w=10.0e-6 l=10.0e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 720 1870 0 1 {name=l322 sig_type=std_logic lab=cas2}
C {lab_pin.sym} 720 1930 0 1 {name=l323 sig_type=std_logic lab=cas2_plate}
C {lab_pin.sym} 690 1900 0 0 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_rfcmim.sym} 920 1900 0 0 {name=CDQC2_4 model=cap_rfcmim w=10.0e-6 l=10.0e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 920 1870 0 1 {name=l325 sig_type=std_logic lab=cas2}
C {lab_pin.sym} 920 1930 0 1 {name=l326 sig_type=std_logic lab=cas2_plate}
C {lab_pin.sym} 890 1900 0 0 {name=l327 sig_type=std_logic lab=vss}
T {0.15 pF units, resonant near 110 GHz, so four in parallel stay capacitive across the band} 1100 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 20 2150 0 0 {name=RISO_QCR w=1.0e-6 l=13.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 2120 0 1 {name=l328 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 20 2180 0 1 {name=l329 sig_type=std_logic lab=casr}
T {100 ohm, 2 mV of base current, isolates the line} 80 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 320 2150 0 0 {name=CDQCR_1 model=cap_rfcmim w=10.0e-6 l=10.0e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 320 2120 0 1 {name=l330 sig_type=std_logic lab=casr}
C {lab_pin.sym} 320 2180 0 1 {name=l331 sig_type=std_logic lab=casr_return}
C {lab_pin.sym} 290 2150 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_rfcmim.sym} 520 2150 0 0 {name=CDQCR_2 model=cap_rfcmim w=10.0e-6 l=10.0e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 520 2120 0 1 {name=l333 sig_type=std_logic lab=casr}
C {lab_pin.sym} 520 2180 0 1 {name=l334 sig_type=std_logic lab=casr_return}
C {lab_pin.sym} 490 2150 0 0 {name=l335 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_rfcmim.sym} 720 2150 0 0 {name=CDQCR_3 model=cap_rfcmim w=10.0e-6 l=10.0e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 720 2120 0 1 {name=l336 sig_type=std_logic lab=casr}
C {lab_pin.sym} 720 2180 0 1 {name=l337 sig_type=std_logic lab=casr_return}
C {lab_pin.sym} 690 2150 0 0 {name=l338 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_rfcmim.sym} 920 2150 0 0 {name=CDQCR_4 model=cap_rfcmim w=10.0e-6 l=10.0e-6 wfeed=3.0e-6 spiceprefix=X}
C {lab_pin.sym} 920 2120 0 1 {name=l339 sig_type=std_logic lab=casr}
C {lab_pin.sym} 920 2180 0 1 {name=l340 sig_type=std_logic lab=casr_return}
C {lab_pin.sym} 890 2150 0 0 {name=l341 sig_type=std_logic lab=vss}
T {0.15 pF units, resonant near 110 GHz, so four in parallel stay capacitive across the band} 1100 2140 0 0 0.2 0.2 {}
