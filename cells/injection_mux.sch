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
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l41 lab=SELB}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=SELREQ}
C {lab_pin.sym} 20 230 0 1 {name=l43 lab=S1}
C {lab_pin.sym} 20 200 0 1 {name=l44 lab=VSS}
T {set stack, SELREQ} -40 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l45 lab=S1}
C {lab_pin.sym} 180 200 0 0 {name=l46 lab=REFB}
C {lab_pin.sym} 220 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l48 lab=VSS}
T {set only while REF low} 160 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MS3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l49 lab=SELB}
C {lab_pin.sym} 380 200 0 0 {name=l50 lab=RST}
C {lab_pin.sym} 420 230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l52 lab=VSS}
T {reset holds SEL set} 360 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MS4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l54 lab=REFB}
C {lab_pin.sym} 620 230 0 1 {name=l55 lab=S2}
C {lab_pin.sym} 620 200 0 1 {name=l56 lab=VDD}
T {clear stack, REF high} 560 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MS5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l57 lab=S2}
C {lab_pin.sym} 780 200 0 0 {name=l58 lab=DLOB}
C {lab_pin.sym} 820 230 0 1 {name=l59 lab=S3}
C {lab_pin.sym} 820 200 0 1 {name=l60 lab=VDD}
T {clear stack, DLO high} 760 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MS6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l61 lab=S3}
C {lab_pin.sym} 980 200 0 0 {name=l62 lab=RST}
C {lab_pin.sym} 1020 230 0 1 {name=l63 lab=SELB}
C {lab_pin.sym} 1020 200 0 1 {name=l64 lab=VDD}
T {no clear in reset} 960 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MK1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l65 lab=SELB}
C {lab_pin.sym} 1180 200 0 0 {name=l66 lab=SEL}
C {lab_pin.sym} 1220 230 0 1 {name=l67 lab=K1}
C {lab_pin.sym} 1220 200 0 1 {name=l68 lab=VSS}
T {hold SELB low while set} 1160 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MK2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l69 lab=K1}
C {lab_pin.sym} 1380 200 0 0 {name=l70 lab=REFB}
C {lab_pin.sym} 1420 230 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l72 lab=VSS}
T {hold cut only when REF and DLO are high} 1360 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MK3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l73 lab=K1}
C {lab_pin.sym} 1580 200 0 0 {name=l74 lab=DLOB}
C {lab_pin.sym} 1620 230 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l76 lab=VSS}
T {hold cut only when REF and DLO are high} 1560 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MK4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l78 lab=SEL}
C {lab_pin.sym} 1820 230 0 1 {name=l79 lab=K2}
C {lab_pin.sym} 1820 200 0 1 {name=l80 lab=VDD}
T {hold SELB high while clear} 1760 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MK5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l81 lab=K2}
C {lab_pin.sym} -20 400 0 0 {name=l82 lab=SELREQ}
C {lab_pin.sym} 20 430 0 1 {name=l83 lab=SELB}
C {lab_pin.sym} 20 400 0 1 {name=l84 lab=VDD}
T {hold cut only by the set condition} -40 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MK6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l85 lab=K2}
C {lab_pin.sym} 180 400 0 0 {name=l86 lab=REFB}
C {lab_pin.sym} 220 430 0 1 {name=l87 lab=SELB}
C {lab_pin.sym} 220 400 0 1 {name=l88 lab=VDD}
T {hold cut only by the set condition} 160 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MSP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l90 lab=SELB}
C {lab_pin.sym} 420 430 0 1 {name=l91 lab=SEL}
C {lab_pin.sym} 420 400 0 1 {name=l92 lab=VDD}
T {drives both legs} 360 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MSN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l93 lab=SEL}
C {lab_pin.sym} 580 400 0 0 {name=l94 lab=SELB}
C {lab_pin.sym} 620 430 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l96 lab=VSS}
T {drives both legs} 560 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MIRP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l98 lab=REF}
C {lab_pin.sym} 820 430 0 1 {name=l99 lab=REFB}
C {lab_pin.sym} 820 400 0 1 {name=l100 lab=VDD}
T {REF inverted for set and clear} 760 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MIRN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l101 lab=REFB}
C {lab_pin.sym} 980 400 0 0 {name=l102 lab=REF}
C {lab_pin.sym} 1020 430 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MIDP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l106 lab=DLO}
C {lab_pin.sym} 1220 430 0 1 {name=l107 lab=DLOB}
C {lab_pin.sym} 1220 400 0 1 {name=l108 lab=VDD}
T {DLO inverted for clear} 1160 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MIDN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l109 lab=DLOB}
C {lab_pin.sym} 1380 400 0 0 {name=l110 lab=DLO}
C {lab_pin.sym} 1420 430 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1420 400 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MITP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1580 400 0 0 {name=l114 lab=RSTB}
C {lab_pin.sym} 1620 430 0 1 {name=l115 lab=RST}
C {lab_pin.sym} 1620 400 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MITN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l117 lab=RST}
C {lab_pin.sym} 1780 400 0 0 {name=l118 lab=RSTB}
C {lab_pin.sym} 1820 430 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MFN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l121 lab=FBN}
C {lab_pin.sym} -20 600 0 0 {name=l122 lab=DLO}
C {lab_pin.sym} 20 630 0 1 {name=l123 lab=F1}
C {lab_pin.sym} 20 600 0 1 {name=l124 lab=VSS}
T {FB gate, DLO next to output} -40 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MFN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l125 lab=F1}
C {lab_pin.sym} 180 600 0 0 {name=l126 lab=FBEN}
C {lab_pin.sym} 220 630 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MFP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l130 lab=DLO}
C {lab_pin.sym} 420 630 0 1 {name=l131 lab=FBN}
C {lab_pin.sym} 420 600 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MFP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l134 lab=FBEN}
C {lab_pin.sym} 620 630 0 1 {name=l135 lab=FBN}
C {lab_pin.sym} 620 600 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MFOP L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l138 lab=FBN}
C {lab_pin.sym} 820 630 0 1 {name=l139 lab=FB}
C {lab_pin.sym} 820 600 0 1 {name=l140 lab=VDD}
T {drives the pfd flop clock} 760 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MFON L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l141 lab=FB}
C {lab_pin.sym} 980 600 0 0 {name=l142 lab=FBN}
C {lab_pin.sym} 1020 630 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MGN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l145 lab=GN}
C {lab_pin.sym} 1180 600 0 0 {name=l146 lab=REF}
C {lab_pin.sym} 1220 630 0 1 {name=l147 lab=G1}
C {lab_pin.sym} 1220 600 0 1 {name=l148 lab=VSS}
T {dummy FB gate on REF} 1160 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MGN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l149 lab=G1}
C {lab_pin.sym} 1380 600 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 1420 630 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1420 600 0 1 {name=l152 lab=VSS}
T {dummy, enabled like FB at the injected edge} 1360 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MGP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l154 lab=REF}
C {lab_pin.sym} 1620 630 0 1 {name=l155 lab=GN}
C {lab_pin.sym} 1620 600 0 1 {name=l156 lab=VDD}
T {dummy} 1560 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MGP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 1780 600 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 1820 630 0 1 {name=l159 lab=GN}
C {lab_pin.sym} 1820 600 0 1 {name=l160 lab=VDD}
T {dummy} 1760 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MGOP L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l162 lab=GN}
C {lab_pin.sym} 20 830 0 1 {name=l163 lab=GO}
C {lab_pin.sym} 20 800 0 1 {name=l164 lab=VDD}
T {dummy output stage} -40 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MGON L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l165 lab=GO}
C {lab_pin.sym} 180 800 0 0 {name=l166 lab=GN}
C {lab_pin.sym} 220 830 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l168 lab=VSS}
T {dummy output stage} 160 850 0 0 0.15 0.15 {}
C {capa.sym} 400 800 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 770 0 0 {name=l169 lab=OUTN}
C {lab_pin.sym} 400 830 0 0 {name=l170 lab=VSS}
T {wire estimate, ring node} 360 850 0 0 0.15 0.15 {}
C {capa.sym} 600 800 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 770 0 0 {name=l171 lab=RP}
C {lab_pin.sym} 600 830 0 0 {name=l172 lab=VSS}
T {wire estimate} 560 850 0 0 0.15 0.15 {}
C {capa.sym} 800 800 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 770 0 0 {name=l173 lab=RN}
C {lab_pin.sym} 800 830 0 0 {name=l174 lab=VSS}
T {wire estimate} 760 850 0 0 0.15 0.15 {}
C {capa.sym} 1000 800 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 770 0 0 {name=l175 lab=DP}
C {lab_pin.sym} 1000 830 0 0 {name=l176 lab=VSS}
T {wire estimate} 960 850 0 0 0.15 0.15 {}
C {capa.sym} 1200 800 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 770 0 0 {name=l177 lab=DN}
C {lab_pin.sym} 1200 830 0 0 {name=l178 lab=VSS}
T {wire estimate} 1160 850 0 0 0.15 0.15 {}
C {capa.sym} 1400 800 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1400 770 0 0 {name=l179 lab=SEL}
C {lab_pin.sym} 1400 830 0 0 {name=l180 lab=VSS}
T {wire estimate} 1360 850 0 0 0.15 0.15 {}
C {capa.sym} 1600 800 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1600 770 0 0 {name=l181 lab=SELB}
C {lab_pin.sym} 1600 830 0 0 {name=l182 lab=VSS}
T {wire estimate} 1560 850 0 0 0.15 0.15 {}
C {capa.sym} 1800 800 0 0 {name=CW8 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 770 0 0 {name=l183 lab=S1}
C {lab_pin.sym} 1800 830 0 0 {name=l184 lab=VSS}
T {wire estimate} 1760 850 0 0 0.15 0.15 {}
C {capa.sym} 0 1000 0 0 {name=CW9 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 970 0 0 {name=l185 lab=S2}
C {lab_pin.sym} 0 1030 0 0 {name=l186 lab=VSS}
T {wire estimate} -40 1050 0 0 0.15 0.15 {}
C {capa.sym} 200 1000 0 0 {name=CW10 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 970 0 0 {name=l187 lab=S3}
C {lab_pin.sym} 200 1030 0 0 {name=l188 lab=VSS}
T {wire estimate} 160 1050 0 0 0.15 0.15 {}
C {capa.sym} 400 1000 0 0 {name=CW11 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 970 0 0 {name=l189 lab=K1}
C {lab_pin.sym} 400 1030 0 0 {name=l190 lab=VSS}
T {wire estimate} 360 1050 0 0 0.15 0.15 {}
C {capa.sym} 600 1000 0 0 {name=CW12 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 970 0 0 {name=l191 lab=K2}
C {lab_pin.sym} 600 1030 0 0 {name=l192 lab=VSS}
T {wire estimate} 560 1050 0 0 0.15 0.15 {}
C {capa.sym} 800 1000 0 0 {name=CW13 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 970 0 0 {name=l193 lab=REFB}
C {lab_pin.sym} 800 1030 0 0 {name=l194 lab=VSS}
T {wire estimate} 760 1050 0 0 0.15 0.15 {}
C {capa.sym} 1000 1000 0 0 {name=CW14 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 970 0 0 {name=l195 lab=DLOB}
C {lab_pin.sym} 1000 1030 0 0 {name=l196 lab=VSS}
T {wire estimate} 960 1050 0 0 0.15 0.15 {}
C {capa.sym} 1200 1000 0 0 {name=CW15 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 970 0 0 {name=l197 lab=RST}
C {lab_pin.sym} 1200 1030 0 0 {name=l198 lab=VSS}
T {wire estimate} 1160 1050 0 0 0.15 0.15 {}
C {capa.sym} 1400 1000 0 0 {name=CW16 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1400 970 0 0 {name=l199 lab=FBN}
C {lab_pin.sym} 1400 1030 0 0 {name=l200 lab=VSS}
T {wire estimate} 1360 1050 0 0 0.15 0.15 {}
C {capa.sym} 1600 1000 0 0 {name=CW17 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1600 970 0 0 {name=l201 lab=F1}
C {lab_pin.sym} 1600 1030 0 0 {name=l202 lab=VSS}
T {wire estimate} 1560 1050 0 0 0.15 0.15 {}
C {capa.sym} 1800 1000 0 0 {name=CW18 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 970 0 0 {name=l203 lab=GN}
C {lab_pin.sym} 1800 1030 0 0 {name=l204 lab=VSS}
T {wire estimate} 1760 1050 0 0 0.15 0.15 {}
C {capa.sym} 0 1200 0 0 {name=CW19 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1170 0 0 {name=l205 lab=G1}
C {lab_pin.sym} 0 1230 0 0 {name=l206 lab=VSS}
T {wire estimate} -40 1250 0 0 0.15 0.15 {}
C {capa.sym} 200 1200 0 0 {name=CW20 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 1170 0 0 {name=l207 lab=GO}
C {lab_pin.sym} 200 1230 0 0 {name=l208 lab=VSS}
T {wire estimate} 160 1250 0 0 0.15 0.15 {}
