v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {injection_mux.sch    reference injection mux with runt-free select} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -620 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -600 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -580 0 0 {name=p3 lab=RSTB}
C {ipin.sym} -400 -560 0 0 {name=p4 lab=REF}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=DLO}
C {ipin.sym} -400 -520 0 0 {name=p6 lab=SELREQ}
C {ipin.sym} -400 -500 0 0 {name=p7 lab=FBEN}
C {opin.sym} -400 -480 0 0 {name=p8 lab=OUT}
C {opin.sym} -400 -460 0 0 {name=p9 lab=FB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MRP L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=RP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SELB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=OUTN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {REF leg, enable on OUTN side} -40 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MRPD L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=RP}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
T {REF leg data, same as DLO leg} 160 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MRN L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=OUTN}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=RN}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {REF leg enable} 360 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MRND L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=RN}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=REF}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
T {REF leg data} 560 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MDP L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=DP}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=SEL}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=OUTN}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDD}
T {DLO leg, mirror of REF leg} 760 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MDPD L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=DLO}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=DP}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=VDD}
T {DLO leg data} 960 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MDN L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=OUTN}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=SELB}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=DN}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=VSS}
T {DLO leg enable} 1160 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MDND L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=DN}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=DLO}
C {lab_pin.sym} 1420 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=VSS}
T {DLO leg data} 1360 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MOP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=OUTN}
C {lab_pin.sym} 1620 30 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 1620 0 0 1 {name=l36 lab=VDD}
T {drives delay line, counter, buffer, divider} 1560 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MON L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=OUTN}
C {lab_pin.sym} 1820 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l40 lab=VSS}
T {OUT driver} 1760 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MC1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l41 lab=SELX}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=REF}
C {lab_pin.sym} 20 230 0 1 {name=l43 lab=C1}
C {lab_pin.sym} 20 200 0 1 {name=l44 lab=VSS}
T {clear, REF over DLO} -40 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MC2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l45 lab=C1}
C {lab_pin.sym} 180 200 0 0 {name=l46 lab=DLO}
C {lab_pin.sym} 220 230 0 1 {name=l47 lab=C3}
C {lab_pin.sym} 220 200 0 1 {name=l48 lab=VSS}
T {clear, REF over DLO} 160 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MC3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l49 lab=SELX}
C {lab_pin.sym} 380 200 0 0 {name=l50 lab=DLO}
C {lab_pin.sym} 420 230 0 1 {name=l51 lab=C2}
C {lab_pin.sym} 420 200 0 1 {name=l52 lab=VSS}
T {clear, DLO over REF, so both inputs load alike} 360 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MC4 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l53 lab=C2}
C {lab_pin.sym} 580 200 0 0 {name=l54 lab=REF}
C {lab_pin.sym} 620 230 0 1 {name=l55 lab=C3}
C {lab_pin.sym} 620 200 0 1 {name=l56 lab=VSS}
T {clear, DLO over REF} 560 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MC5 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l57 lab=C3}
C {lab_pin.sym} 780 200 0 0 {name=l58 lab=RSTB}
C {lab_pin.sym} 820 230 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l60 lab=VSS}
T {no clear in reset} 760 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l62 lab=SELREQB}
C {lab_pin.sym} 1020 230 0 1 {name=l63 lab=S1}
C {lab_pin.sym} 1020 200 0 1 {name=l64 lab=VDD}
T {set stack} 960 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l65 lab=S1}
C {lab_pin.sym} 1180 200 0 0 {name=l66 lab=REF}
C {lab_pin.sym} 1220 230 0 1 {name=l67 lab=SELX}
C {lab_pin.sym} 1220 200 0 1 {name=l68 lab=VDD}
T {set only while REF low} 1160 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1380 200 0 0 {name=l70 lab=RSTB}
C {lab_pin.sym} 1420 230 0 1 {name=l71 lab=SELX}
C {lab_pin.sym} 1420 200 0 1 {name=l72 lab=VDD}
T {reset holds SEL set} 1360 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MH1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l74 lab=SELB}
C {lab_pin.sym} 1620 230 0 1 {name=l75 lab=H1}
C {lab_pin.sym} 1620 200 0 1 {name=l76 lab=VDD}
T {hold high} 1560 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MH2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l77 lab=H1}
C {lab_pin.sym} 1780 200 0 0 {name=l78 lab=REF}
C {lab_pin.sym} 1820 230 0 1 {name=l79 lab=SELX}
C {lab_pin.sym} 1820 200 0 1 {name=l80 lab=VDD}
T {hold cut only by the clear condition} 1760 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MH3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l81 lab=H1}
C {lab_pin.sym} -20 400 0 0 {name=l82 lab=DLO}
C {lab_pin.sym} 20 430 0 1 {name=l83 lab=SELX}
C {lab_pin.sym} 20 400 0 1 {name=l84 lab=VDD}
T {hold cut only by the clear condition} -40 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MH4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l85 lab=H1}
C {lab_pin.sym} 180 400 0 0 {name=l86 lab=RSTB}
C {lab_pin.sym} 220 430 0 1 {name=l87 lab=SELX}
C {lab_pin.sym} 220 400 0 1 {name=l88 lab=VDD}
T {hold cut only by the clear condition} 160 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MH5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l89 lab=SELX}
C {lab_pin.sym} 380 400 0 0 {name=l90 lab=SELB}
C {lab_pin.sym} 420 430 0 1 {name=l91 lab=H2}
C {lab_pin.sym} 420 400 0 1 {name=l92 lab=VSS}
T {hold low} 360 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MH6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l93 lab=H2}
C {lab_pin.sym} 580 400 0 0 {name=l94 lab=RSTB}
C {lab_pin.sym} 620 430 0 1 {name=l95 lab=H3}
C {lab_pin.sym} 620 400 0 1 {name=l96 lab=VSS}
T {hold cut in reset} 560 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MH7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l97 lab=H3}
C {lab_pin.sym} 780 400 0 0 {name=l98 lab=SELREQB}
C {lab_pin.sym} 820 430 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l100 lab=VSS}
T {hold cut only by the set condition} 760 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MH8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l101 lab=H3}
C {lab_pin.sym} 980 400 0 0 {name=l102 lab=REF}
C {lab_pin.sym} 1020 430 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l104 lab=VSS}
T {hold cut only by the set condition} 960 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MBP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l106 lab=SELX}
C {lab_pin.sym} 1220 430 0 1 {name=l107 lab=SELB}
C {lab_pin.sym} 1220 400 0 1 {name=l108 lab=VDD}
T {drives both legs} 1160 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MBN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l109 lab=SELB}
C {lab_pin.sym} 1380 400 0 0 {name=l110 lab=SELX}
C {lab_pin.sym} 1420 430 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1420 400 0 1 {name=l112 lab=VSS}
T {drives both legs} 1360 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MSP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1580 400 0 0 {name=l114 lab=SELB}
C {lab_pin.sym} 1620 430 0 1 {name=l115 lab=SEL}
C {lab_pin.sym} 1620 400 0 1 {name=l116 lab=VDD}
T {drives both legs} 1560 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MSN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l117 lab=SEL}
C {lab_pin.sym} 1780 400 0 0 {name=l118 lab=SELB}
C {lab_pin.sym} 1820 430 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l120 lab=VSS}
T {drives both legs} 1760 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MIQP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l122 lab=SELREQ}
C {lab_pin.sym} 20 630 0 1 {name=l123 lab=SELREQB}
C {lab_pin.sym} 20 600 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MIQN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l125 lab=SELREQB}
C {lab_pin.sym} 180 600 0 0 {name=l126 lab=SELREQ}
C {lab_pin.sym} 220 630 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MDU1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l130 lab=DLO}
C {lab_pin.sym} 420 630 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 420 600 0 1 {name=l132 lab=VDD}
T {dummy of MS2} 360 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MDU2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l134 lab=DLO}
C {lab_pin.sym} 620 630 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l136 lab=VSS}
T {dummy of MH8} 560 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MFN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l137 lab=FBN}
C {lab_pin.sym} 780 600 0 0 {name=l138 lab=DLO}
C {lab_pin.sym} 820 630 0 1 {name=l139 lab=F1}
C {lab_pin.sym} 820 600 0 1 {name=l140 lab=VSS}
T {FB gate, DLO next to output} 760 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MFN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l141 lab=F1}
C {lab_pin.sym} 980 600 0 0 {name=l142 lab=FBEN}
C {lab_pin.sym} 1020 630 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MFP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l146 lab=DLO}
C {lab_pin.sym} 1220 630 0 1 {name=l147 lab=FBN}
C {lab_pin.sym} 1220 600 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MFP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1380 600 0 0 {name=l150 lab=FBEN}
C {lab_pin.sym} 1420 630 0 1 {name=l151 lab=FBN}
C {lab_pin.sym} 1420 600 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MFOP L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l154 lab=FBN}
C {lab_pin.sym} 1620 630 0 1 {name=l155 lab=FB}
C {lab_pin.sym} 1620 600 0 1 {name=l156 lab=VDD}
T {drives the pfd flop clock} 1560 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MFON L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l157 lab=FB}
C {lab_pin.sym} 1780 600 0 0 {name=l158 lab=FBN}
C {lab_pin.sym} 1820 630 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MGN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l161 lab=GN}
C {lab_pin.sym} -20 800 0 0 {name=l162 lab=REF}
C {lab_pin.sym} 20 830 0 1 {name=l163 lab=G1}
C {lab_pin.sym} 20 800 0 1 {name=l164 lab=VSS}
T {dummy FB gate on REF} -40 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MGN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l165 lab=G1}
C {lab_pin.sym} 180 800 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 220 830 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l168 lab=VSS}
T {dummy, enabled like FB at the injected edge} 160 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MGP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 380 800 0 0 {name=l170 lab=REF}
C {lab_pin.sym} 420 830 0 1 {name=l171 lab=GN}
C {lab_pin.sym} 420 800 0 1 {name=l172 lab=VDD}
T {dummy} 360 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MGP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 620 830 0 1 {name=l175 lab=GN}
C {lab_pin.sym} 620 800 0 1 {name=l176 lab=VDD}
T {dummy} 560 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MGOP L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 780 800 0 0 {name=l178 lab=GN}
C {lab_pin.sym} 820 830 0 1 {name=l179 lab=GO}
C {lab_pin.sym} 820 800 0 1 {name=l180 lab=VDD}
T {dummy output stage} 760 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MGON L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l181 lab=GO}
C {lab_pin.sym} 980 800 0 0 {name=l182 lab=GN}
C {lab_pin.sym} 1020 830 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1020 800 0 1 {name=l184 lab=VSS}
T {dummy output stage} 960 850 0 0 0.15 0.15 {}
C {capa.sym} 1200 800 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 770 0 0 {name=l185 lab=OUTN}
C {lab_pin.sym} 1200 830 0 0 {name=l186 lab=VSS}
T {wire estimate, ring node} 1160 850 0 0 0.15 0.15 {}
C {capa.sym} 1400 800 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1400 770 0 0 {name=l187 lab=RP}
C {lab_pin.sym} 1400 830 0 0 {name=l188 lab=VSS}
T {wire estimate} 1360 850 0 0 0.15 0.15 {}
C {capa.sym} 1600 800 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1600 770 0 0 {name=l189 lab=RN}
C {lab_pin.sym} 1600 830 0 0 {name=l190 lab=VSS}
T {wire estimate} 1560 850 0 0 0.15 0.15 {}
C {capa.sym} 1800 800 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 770 0 0 {name=l191 lab=DP}
C {lab_pin.sym} 1800 830 0 0 {name=l192 lab=VSS}
T {wire estimate} 1760 850 0 0 0.15 0.15 {}
C {capa.sym} 0 1000 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 970 0 0 {name=l193 lab=DN}
C {lab_pin.sym} 0 1030 0 0 {name=l194 lab=VSS}
T {wire estimate} -40 1050 0 0 0.15 0.15 {}
C {capa.sym} 200 1000 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 970 0 0 {name=l195 lab=SEL}
C {lab_pin.sym} 200 1030 0 0 {name=l196 lab=VSS}
T {wire estimate} 160 1050 0 0 0.15 0.15 {}
C {capa.sym} 400 1000 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 970 0 0 {name=l197 lab=SELB}
C {lab_pin.sym} 400 1030 0 0 {name=l198 lab=VSS}
T {wire estimate} 360 1050 0 0 0.15 0.15 {}
C {capa.sym} 600 1000 0 0 {name=CW8 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 970 0 0 {name=l199 lab=SELX}
C {lab_pin.sym} 600 1030 0 0 {name=l200 lab=VSS}
T {wire estimate} 560 1050 0 0 0.15 0.15 {}
C {capa.sym} 800 1000 0 0 {name=CW9 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 970 0 0 {name=l201 lab=C1}
C {lab_pin.sym} 800 1030 0 0 {name=l202 lab=VSS}
T {wire estimate} 760 1050 0 0 0.15 0.15 {}
C {capa.sym} 1000 1000 0 0 {name=CW10 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 970 0 0 {name=l203 lab=C2}
C {lab_pin.sym} 1000 1030 0 0 {name=l204 lab=VSS}
T {wire estimate} 960 1050 0 0 0.15 0.15 {}
C {capa.sym} 1200 1000 0 0 {name=CW11 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 970 0 0 {name=l205 lab=C3}
C {lab_pin.sym} 1200 1030 0 0 {name=l206 lab=VSS}
T {wire estimate} 1160 1050 0 0 0.15 0.15 {}
C {capa.sym} 1400 1000 0 0 {name=CW12 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1400 970 0 0 {name=l207 lab=S1}
C {lab_pin.sym} 1400 1030 0 0 {name=l208 lab=VSS}
T {wire estimate} 1360 1050 0 0 0.15 0.15 {}
C {capa.sym} 1600 1000 0 0 {name=CW13 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1600 970 0 0 {name=l209 lab=H1}
C {lab_pin.sym} 1600 1030 0 0 {name=l210 lab=VSS}
T {wire estimate} 1560 1050 0 0 0.15 0.15 {}
C {capa.sym} 1800 1000 0 0 {name=CW14 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 970 0 0 {name=l211 lab=H2}
C {lab_pin.sym} 1800 1030 0 0 {name=l212 lab=VSS}
T {wire estimate} 1760 1050 0 0 0.15 0.15 {}
C {capa.sym} 0 1200 0 0 {name=CW15 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1170 0 0 {name=l213 lab=H3}
C {lab_pin.sym} 0 1230 0 0 {name=l214 lab=VSS}
T {wire estimate} -40 1250 0 0 0.15 0.15 {}
C {capa.sym} 200 1200 0 0 {name=CW16 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 1170 0 0 {name=l215 lab=SELREQB}
C {lab_pin.sym} 200 1230 0 0 {name=l216 lab=VSS}
T {wire estimate} 160 1250 0 0 0.15 0.15 {}
C {capa.sym} 400 1200 0 0 {name=CW17 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 1170 0 0 {name=l217 lab=FBN}
C {lab_pin.sym} 400 1230 0 0 {name=l218 lab=VSS}
T {wire estimate} 360 1250 0 0 0.15 0.15 {}
C {capa.sym} 600 1200 0 0 {name=CW18 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 1170 0 0 {name=l219 lab=F1}
C {lab_pin.sym} 600 1230 0 0 {name=l220 lab=VSS}
T {wire estimate} 560 1250 0 0 0.15 0.15 {}
C {capa.sym} 800 1200 0 0 {name=CW19 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 1170 0 0 {name=l221 lab=GN}
C {lab_pin.sym} 800 1230 0 0 {name=l222 lab=VSS}
T {wire estimate} 760 1250 0 0 0.15 0.15 {}
C {capa.sym} 1000 1200 0 0 {name=CW20 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 1170 0 0 {name=l223 lab=G1}
C {lab_pin.sym} 1000 1230 0 0 {name=l224 lab=VSS}
T {wire estimate} 960 1250 0 0 0.15 0.15 {}
C {capa.sym} 1200 1200 0 0 {name=CW21 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 1170 0 0 {name=l225 lab=GO}
C {lab_pin.sym} 1200 1230 0 0 {name=l226 lab=VSS}
T {wire estimate} 1160 1250 0 0 0.15 0.15 {}
