v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {injection_mux.sch    injection mux} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -620 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -600 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -580 0 0 {name=p3 lab=RSTB}
C {ipin.sym} -400 -560 0 0 {name=p4 lab=REF}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=DLO}
C {ipin.sym} -400 -520 0 0 {name=p6 lab=SELREQ}
C {ipin.sym} -400 -500 0 0 {name=p7 lab=FBEN}
C {opin.sym} -400 -480 0 0 {name=p8 lab=OUT}
C {opin.sym} -400 -460 0 0 {name=p9 lab=FB}
C {opin.sym} -400 -440 0 0 {name=p10 lab=REFD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MRP L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=RP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SELB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=OUTN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {REF leg enable} -40 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MRPD L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=RP}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VDD}
T {REF leg data, equal to the DLO leg} 200 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MRN L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=OUTN}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=RN}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=VSS}
T {REF leg enable} 440 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MRND L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=RN}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=REF}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=VSS}
T {REF leg data} 680 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MDP L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l17 lab=DP}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=SEL}
C {lab_pin.sym} 980 30 0 1 {name=l19 lab=OUTN}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=VDD}
T {DLO leg enable} 920 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MDPD L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=DLO}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=DP}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VDD}
T {DLO leg data} 1160 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MDN L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l25 lab=OUTN}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=SELB}
C {lab_pin.sym} 1460 30 0 1 {name=l27 lab=DN}
C {lab_pin.sym} 1460 0 0 1 {name=l28 lab=VSS}
T {DLO leg enable} 1400 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MDND L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l29 lab=DN}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=DLO}
C {lab_pin.sym} 1700 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l32 lab=VSS}
T {DLO leg data} 1640 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MOP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1900 0 0 0 {name=l34 lab=OUTN}
C {lab_pin.sym} 1940 30 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 1940 0 0 1 {name=l36 lab=VDD}
T {drives delay line, counter, buffer, divider} 1880 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=MON L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 2140 0 0 0 {name=l38 lab=OUTN}
C {lab_pin.sym} 2180 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2180 0 0 1 {name=l40 lab=VSS}
T {OUT driver} 2120 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MIDP L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=DLO}
C {lab_pin.sym} 20 230 0 1 {name=l43 lab=DLOB}
C {lab_pin.sym} 20 200 0 1 {name=l44 lab=VDD}
T {DLO inverted} -40 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=MIDN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l45 lab=DLOB}
C {lab_pin.sym} 220 200 0 0 {name=l46 lab=DLO}
C {lab_pin.sym} 260 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 260 200 0 1 {name=l48 lab=VSS}
T {as MIDP} 200 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=MIRP L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 460 200 0 0 {name=l50 lab=REF}
C {lab_pin.sym} 500 230 0 1 {name=l51 lab=REFB}
C {lab_pin.sym} 500 200 0 1 {name=l52 lab=VDD}
T {REF inverted, equal to DLOB} 440 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MIRN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l53 lab=REFB}
C {lab_pin.sym} 700 200 0 0 {name=l54 lab=REF}
C {lab_pin.sym} 740 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 740 200 0 1 {name=l56 lab=VSS}
T {as MIRP} 680 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MITP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 940 200 0 0 {name=l58 lab=RSTB}
C {lab_pin.sym} 980 230 0 1 {name=l59 lab=RST}
C {lab_pin.sym} 980 200 0 1 {name=l60 lab=VDD}
T {as MIRP} 920 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MITN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l61 lab=RST}
C {lab_pin.sym} 1180 200 0 0 {name=l62 lab=RSTB}
C {lab_pin.sym} 1220 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l64 lab=VSS}
T {as MIRP} 1160 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l65 lab=SELB}
C {lab_pin.sym} 1420 200 0 0 {name=l66 lab=SELREQ}
C {lab_pin.sym} 1460 230 0 1 {name=l67 lab=S3}
C {lab_pin.sym} 1460 200 0 1 {name=l68 lab=VSS}
T {set request, last to arrive} 1400 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l69 lab=S3}
C {lab_pin.sym} 1660 200 0 0 {name=l70 lab=REFB}
C {lab_pin.sym} 1700 230 0 1 {name=l71 lab=S1}
C {lab_pin.sym} 1700 200 0 1 {name=l72 lab=VSS}
T {set, REF over DLO} 1640 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 0 {name=MS3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 170 0 1 {name=l73 lab=S1}
C {lab_pin.sym} 1900 200 0 0 {name=l74 lab=DLOB}
C {lab_pin.sym} 1940 230 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1940 200 0 1 {name=l76 lab=VSS}
T {as MS2} 1880 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 200 0 0 {name=MS4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 170 0 1 {name=l77 lab=S3}
C {lab_pin.sym} 2140 200 0 0 {name=l78 lab=DLOB}
C {lab_pin.sym} 2180 230 0 1 {name=l79 lab=S2}
C {lab_pin.sym} 2180 200 0 1 {name=l80 lab=VSS}
T {set, DLO over REF} 2120 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MS5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l81 lab=S2}
C {lab_pin.sym} -20 400 0 0 {name=l82 lab=REFB}
C {lab_pin.sym} 20 430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l84 lab=VSS}
T {as MS4} -40 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 0 {name=MS6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l85 lab=SELB}
C {lab_pin.sym} 220 400 0 0 {name=l86 lab=RST}
C {lab_pin.sym} 260 430 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 260 400 0 1 {name=l88 lab=VSS}
T {reset holds SEL set} 200 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 400 0 0 {name=MC1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l89 lab=C1}
C {lab_pin.sym} 460 400 0 0 {name=l90 lab=REFB}
C {lab_pin.sym} 500 430 0 1 {name=l91 lab=SELB}
C {lab_pin.sym} 500 400 0 1 {name=l92 lab=VDD}
T {clear, REF over DLO} 440 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MC2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l93 lab=C3}
C {lab_pin.sym} 700 400 0 0 {name=l94 lab=DLOB}
C {lab_pin.sym} 740 430 0 1 {name=l95 lab=C1}
C {lab_pin.sym} 740 400 0 1 {name=l96 lab=VDD}
T {as MC1} 680 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=MC3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l97 lab=C2}
C {lab_pin.sym} 940 400 0 0 {name=l98 lab=DLOB}
C {lab_pin.sym} 980 430 0 1 {name=l99 lab=SELB}
C {lab_pin.sym} 980 400 0 1 {name=l100 lab=VDD}
T {clear, DLO over REF} 920 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MC4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l101 lab=C3}
C {lab_pin.sym} 1180 400 0 0 {name=l102 lab=REFB}
C {lab_pin.sym} 1220 430 0 1 {name=l103 lab=C2}
C {lab_pin.sym} 1220 400 0 1 {name=l104 lab=VDD}
T {as MC3} 1160 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 400 0 0 {name=MC5 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1420 400 0 0 {name=l106 lab=RST}
C {lab_pin.sym} 1460 430 0 1 {name=l107 lab=C3}
C {lab_pin.sym} 1460 400 0 1 {name=l108 lab=VDD}
T {no clear in reset} 1400 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 400 0 0 {name=MH1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1660 400 0 0 {name=l110 lab=SEL}
C {lab_pin.sym} 1700 430 0 1 {name=l111 lab=H1}
C {lab_pin.sym} 1700 400 0 1 {name=l112 lab=VDD}
T {hold high} 1640 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 400 0 0 {name=MH2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 370 0 1 {name=l113 lab=H1}
C {lab_pin.sym} 1900 400 0 0 {name=l114 lab=RST}
C {lab_pin.sym} 1940 430 0 1 {name=l115 lab=H2}
C {lab_pin.sym} 1940 400 0 1 {name=l116 lab=VDD}
T {cut in reset} 1880 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 400 0 0 {name=MH3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 370 0 1 {name=l117 lab=H2}
C {lab_pin.sym} 2140 400 0 0 {name=l118 lab=SELREQ}
C {lab_pin.sym} 2180 430 0 1 {name=l119 lab=SELB}
C {lab_pin.sym} 2180 400 0 1 {name=l120 lab=VDD}
T {cut by the set only} 2120 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MH4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l121 lab=H2}
C {lab_pin.sym} -20 600 0 0 {name=l122 lab=REFB}
C {lab_pin.sym} 20 630 0 1 {name=l123 lab=SELB}
C {lab_pin.sym} 20 600 0 1 {name=l124 lab=VDD}
T {as MH3} -40 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 600 0 0 {name=MH5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 570 0 1 {name=l125 lab=H2}
C {lab_pin.sym} 220 600 0 0 {name=l126 lab=DLOB}
C {lab_pin.sym} 260 630 0 1 {name=l127 lab=SELB}
C {lab_pin.sym} 260 600 0 1 {name=l128 lab=VDD}
T {as MH3} 200 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=MH6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l129 lab=SELB}
C {lab_pin.sym} 460 600 0 0 {name=l130 lab=SEL}
C {lab_pin.sym} 500 630 0 1 {name=l131 lab=H3}
C {lab_pin.sym} 500 600 0 1 {name=l132 lab=VSS}
T {hold low} 440 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MH7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l133 lab=H3}
C {lab_pin.sym} 700 600 0 0 {name=l134 lab=REFB}
C {lab_pin.sym} 740 630 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 740 600 0 1 {name=l136 lab=VSS}
T {cut by the clear only} 680 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MH8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l137 lab=H3}
C {lab_pin.sym} 940 600 0 0 {name=l138 lab=DLOB}
C {lab_pin.sym} 980 630 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 980 600 0 1 {name=l140 lab=VSS}
T {as MH7} 920 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MH9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l141 lab=H3}
C {lab_pin.sym} 1180 600 0 0 {name=l142 lab=RST}
C {lab_pin.sym} 1220 630 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l144 lab=VSS}
T {as MH7} 1160 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 600 0 0 {name=MSP L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 1420 600 0 0 {name=l146 lab=SELB}
C {lab_pin.sym} 1460 630 0 1 {name=l147 lab=SEL}
C {lab_pin.sym} 1460 600 0 1 {name=l148 lab=VDD}
T {fast set, drives both legs} 1400 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=MSN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l149 lab=SEL}
C {lab_pin.sym} 1660 600 0 0 {name=l150 lab=SELB}
C {lab_pin.sym} 1700 630 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1700 600 0 1 {name=l152 lab=VSS}
T {clear after OUT has switched} 1640 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 600 0 0 {name=MFLP1 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 570 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1900 600 0 0 {name=l154 lab=FBEN}
C {lab_pin.sym} 1940 630 0 1 {name=l155 lab=FL1}
C {lab_pin.sym} 1940 600 0 1 {name=l156 lab=VDD}
T {FB gate, enable latched while DLO is low} 1880 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 600 0 0 {name=MFLP2 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 570 0 1 {name=l157 lab=FL1}
C {lab_pin.sym} 2140 600 0 0 {name=l158 lab=DLO}
C {lab_pin.sym} 2180 630 0 1 {name=l159 lab=FENB}
C {lab_pin.sym} 2180 600 0 1 {name=l160 lab=VDD}
T {as MFLP1} 2120 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MFLN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l161 lab=FENB}
C {lab_pin.sym} -20 800 0 0 {name=l162 lab=DLOB}
C {lab_pin.sym} 20 830 0 1 {name=l163 lab=FL2}
C {lab_pin.sym} 20 800 0 1 {name=l164 lab=VSS}
T {as MFLP1} -40 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 800 0 0 {name=MFLN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 770 0 1 {name=l165 lab=FL2}
C {lab_pin.sym} 220 800 0 0 {name=l166 lab=FBEN}
C {lab_pin.sym} 260 830 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 260 800 0 1 {name=l168 lab=VSS}
T {as MFLP1} 200 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 800 0 0 {name=MFEP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 460 800 0 0 {name=l170 lab=FENB}
C {lab_pin.sym} 500 830 0 1 {name=l171 lab=FEN}
C {lab_pin.sym} 500 800 0 1 {name=l172 lab=VDD}
T {as MFLP1} 440 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MFEN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l173 lab=FEN}
C {lab_pin.sym} 700 800 0 0 {name=l174 lab=FENB}
C {lab_pin.sym} 740 830 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 740 800 0 1 {name=l176 lab=VSS}
T {as MFLP1} 680 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 800 0 0 {name=MFKP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 940 800 0 0 {name=l178 lab=FEN}
C {lab_pin.sym} 980 830 0 1 {name=l179 lab=FK1}
C {lab_pin.sym} 980 800 0 1 {name=l180 lab=VDD}
T {latch hold, open while the clock is high} 920 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MFKP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l181 lab=FK1}
C {lab_pin.sym} 1180 800 0 0 {name=l182 lab=DLOB}
C {lab_pin.sym} 1220 830 0 1 {name=l183 lab=FENB}
C {lab_pin.sym} 1220 800 0 1 {name=l184 lab=VDD}
T {as MFKP1} 1160 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 800 0 0 {name=MFKN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l185 lab=FENB}
C {lab_pin.sym} 1420 800 0 0 {name=l186 lab=DLO}
C {lab_pin.sym} 1460 830 0 1 {name=l187 lab=FK2}
C {lab_pin.sym} 1460 800 0 1 {name=l188 lab=VSS}
T {as MFKP1} 1400 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 800 0 0 {name=MFKN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l189 lab=FK2}
C {lab_pin.sym} 1660 800 0 0 {name=l190 lab=FEN}
C {lab_pin.sym} 1700 830 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1700 800 0 1 {name=l192 lab=VSS}
T {as MFKP1} 1640 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 800 0 0 {name=MFN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 770 0 1 {name=l193 lab=FN}
C {lab_pin.sym} 1900 800 0 0 {name=l194 lab=DLO}
C {lab_pin.sym} 1940 830 0 1 {name=l195 lab=FN0}
C {lab_pin.sym} 1940 800 0 1 {name=l196 lab=VSS}
T {clock next to the output, as in the legs} 1880 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 800 0 0 {name=MFN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 770 0 1 {name=l197 lab=FN0}
C {lab_pin.sym} 2140 800 0 0 {name=l198 lab=FEN}
C {lab_pin.sym} 2180 830 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 2180 800 0 1 {name=l200 lab=VSS}
T {as MFN1} 2120 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MFP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l202 lab=DLO}
C {lab_pin.sym} 20 1030 0 1 {name=l203 lab=FN}
C {lab_pin.sym} 20 1000 0 1 {name=l204 lab=VDD}
T {as MFN1} -40 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1000 0 0 {name=MFP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 970 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 220 1000 0 0 {name=l206 lab=FEN}
C {lab_pin.sym} 260 1030 0 1 {name=l207 lab=FN}
C {lab_pin.sym} 260 1000 0 1 {name=l208 lab=VDD}
T {as MFN1} 200 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1000 0 0 {name=MFOP L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 970 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 460 1000 0 0 {name=l210 lab=FN}
C {lab_pin.sym} 500 1030 0 1 {name=l211 lab=FB}
C {lab_pin.sym} 500 1000 0 1 {name=l212 lab=VDD}
T {drives the pfd flop clock} 440 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=MFON L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l213 lab=FB}
C {lab_pin.sym} 700 1000 0 0 {name=l214 lab=FN}
C {lab_pin.sym} 740 1030 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 740 1000 0 1 {name=l216 lab=VSS}
T {as MFOP} 680 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1000 0 0 {name=MGLP1 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 970 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 940 1000 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 980 1030 0 1 {name=l219 lab=GL1}
C {lab_pin.sym} 980 1000 0 1 {name=l220 lab=VDD}
T {copy of the FB gate, REF to the detector} 920 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MGLP2 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l221 lab=GL1}
C {lab_pin.sym} 1180 1000 0 0 {name=l222 lab=REF}
C {lab_pin.sym} 1220 1030 0 1 {name=l223 lab=GENB}
C {lab_pin.sym} 1220 1000 0 1 {name=l224 lab=VDD}
T {as MGLP1} 1160 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1000 0 0 {name=MGLN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 970 0 1 {name=l225 lab=GENB}
C {lab_pin.sym} 1420 1000 0 0 {name=l226 lab=REFB}
C {lab_pin.sym} 1460 1030 0 1 {name=l227 lab=GL2}
C {lab_pin.sym} 1460 1000 0 1 {name=l228 lab=VSS}
T {as MGLP1} 1400 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1000 0 0 {name=MGLN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=l229 lab=GL2}
C {lab_pin.sym} 1660 1000 0 0 {name=l230 lab=VDD}
C {lab_pin.sym} 1700 1030 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1700 1000 0 1 {name=l232 lab=VSS}
T {as MGLP1} 1640 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1000 0 0 {name=MGEP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 970 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 1900 1000 0 0 {name=l234 lab=GENB}
C {lab_pin.sym} 1940 1030 0 1 {name=l235 lab=GEN}
C {lab_pin.sym} 1940 1000 0 1 {name=l236 lab=VDD}
T {as MGLP1} 1880 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1000 0 0 {name=MGEN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 970 0 1 {name=l237 lab=GEN}
C {lab_pin.sym} 2140 1000 0 0 {name=l238 lab=GENB}
C {lab_pin.sym} 2180 1030 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 2180 1000 0 1 {name=l240 lab=VSS}
T {as MGLP1} 2120 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MGKP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l242 lab=GEN}
C {lab_pin.sym} 20 1230 0 1 {name=l243 lab=GK1}
C {lab_pin.sym} 20 1200 0 1 {name=l244 lab=VDD}
T {latch hold, open while the clock is high} -40 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1200 0 0 {name=MGKP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1170 0 1 {name=l245 lab=GK1}
C {lab_pin.sym} 220 1200 0 0 {name=l246 lab=REFB}
C {lab_pin.sym} 260 1230 0 1 {name=l247 lab=GENB}
C {lab_pin.sym} 260 1200 0 1 {name=l248 lab=VDD}
T {as MGKP1} 200 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1200 0 0 {name=MGKN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l249 lab=GENB}
C {lab_pin.sym} 460 1200 0 0 {name=l250 lab=REF}
C {lab_pin.sym} 500 1230 0 1 {name=l251 lab=GK2}
C {lab_pin.sym} 500 1200 0 1 {name=l252 lab=VSS}
T {as MGKP1} 440 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=MGKN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l253 lab=GK2}
C {lab_pin.sym} 700 1200 0 0 {name=l254 lab=GEN}
C {lab_pin.sym} 740 1230 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 740 1200 0 1 {name=l256 lab=VSS}
T {as MGKP1} 680 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1200 0 0 {name=MGN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l257 lab=GN}
C {lab_pin.sym} 940 1200 0 0 {name=l258 lab=REF}
C {lab_pin.sym} 980 1230 0 1 {name=l259 lab=GN0}
C {lab_pin.sym} 980 1200 0 1 {name=l260 lab=VSS}
T {clock next to the output, as in the legs} 920 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MGN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l261 lab=GN0}
C {lab_pin.sym} 1180 1200 0 0 {name=l262 lab=GEN}
C {lab_pin.sym} 1220 1230 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l264 lab=VSS}
T {as MGN1} 1160 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1200 0 0 {name=MGP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 1420 1200 0 0 {name=l266 lab=REF}
C {lab_pin.sym} 1460 1230 0 1 {name=l267 lab=GN}
C {lab_pin.sym} 1460 1200 0 1 {name=l268 lab=VDD}
T {as MGN1} 1400 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1200 0 0 {name=MGP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l269 lab=VDD}
C {lab_pin.sym} 1660 1200 0 0 {name=l270 lab=GEN}
C {lab_pin.sym} 1700 1230 0 1 {name=l271 lab=GN}
C {lab_pin.sym} 1700 1200 0 1 {name=l272 lab=VDD}
T {as MGN1} 1640 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1200 0 0 {name=MGOP L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1170 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 1900 1200 0 0 {name=l274 lab=GN}
C {lab_pin.sym} 1940 1230 0 1 {name=l275 lab=REFD}
C {lab_pin.sym} 1940 1200 0 1 {name=l276 lab=VDD}
T {drives the pfd flop clock} 1880 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1200 0 0 {name=MGON L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1170 0 1 {name=l277 lab=REFD}
C {lab_pin.sym} 2140 1200 0 0 {name=l278 lab=GN}
C {lab_pin.sym} 2180 1230 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 2180 1200 0 1 {name=l280 lab=VSS}
T {as MGOP} 2120 1250 0 0 0.15 0.15 {}
C {capa.sym} 0 1400 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1370 0 0 {name=l281 lab=OUTN}
C {lab_pin.sym} 0 1430 0 0 {name=l282 lab=VSS}
T {wire estimate} -40 1450 0 0 0.15 0.15 {}
C {capa.sym} 240 1400 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 1370 0 0 {name=l283 lab=RP}
C {lab_pin.sym} 240 1430 0 0 {name=l284 lab=VSS}
T {wire estimate} 200 1450 0 0 0.15 0.15 {}
C {capa.sym} 480 1400 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 480 1370 0 0 {name=l285 lab=RN}
C {lab_pin.sym} 480 1430 0 0 {name=l286 lab=VSS}
T {wire estimate} 440 1450 0 0 0.15 0.15 {}
C {capa.sym} 720 1400 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 720 1370 0 0 {name=l287 lab=DP}
C {lab_pin.sym} 720 1430 0 0 {name=l288 lab=VSS}
T {wire estimate} 680 1450 0 0 0.15 0.15 {}
C {capa.sym} 960 1400 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 960 1370 0 0 {name=l289 lab=DN}
C {lab_pin.sym} 960 1430 0 0 {name=l290 lab=VSS}
T {wire estimate} 920 1450 0 0 0.15 0.15 {}
C {capa.sym} 1200 1400 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 1370 0 0 {name=l291 lab=SEL}
C {lab_pin.sym} 1200 1430 0 0 {name=l292 lab=VSS}
T {wire estimate} 1160 1450 0 0 0.15 0.15 {}
C {capa.sym} 1440 1400 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1440 1370 0 0 {name=l293 lab=SELB}
C {lab_pin.sym} 1440 1430 0 0 {name=l294 lab=VSS}
T {wire estimate} 1400 1450 0 0 0.15 0.15 {}
C {capa.sym} 1680 1400 0 0 {name=CW8 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1680 1370 0 0 {name=l295 lab=DLOB}
C {lab_pin.sym} 1680 1430 0 0 {name=l296 lab=VSS}
T {wire estimate} 1640 1450 0 0 0.15 0.15 {}
C {capa.sym} 1920 1400 0 0 {name=CW9 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1920 1370 0 0 {name=l297 lab=REFB}
C {lab_pin.sym} 1920 1430 0 0 {name=l298 lab=VSS}
T {wire estimate} 1880 1450 0 0 0.15 0.15 {}
C {capa.sym} 2160 1400 0 0 {name=CW10 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2160 1370 0 0 {name=l299 lab=RST}
C {lab_pin.sym} 2160 1430 0 0 {name=l300 lab=VSS}
T {wire estimate} 2120 1450 0 0 0.15 0.15 {}
C {capa.sym} 0 1600 0 0 {name=CW11 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1570 0 0 {name=l301 lab=C1}
C {lab_pin.sym} 0 1630 0 0 {name=l302 lab=VSS}
T {wire estimate} -40 1650 0 0 0.15 0.15 {}
C {capa.sym} 240 1600 0 0 {name=CW12 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 1570 0 0 {name=l303 lab=C2}
C {lab_pin.sym} 240 1630 0 0 {name=l304 lab=VSS}
T {wire estimate} 200 1650 0 0 0.15 0.15 {}
C {capa.sym} 480 1600 0 0 {name=CW13 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 480 1570 0 0 {name=l305 lab=C3}
C {lab_pin.sym} 480 1630 0 0 {name=l306 lab=VSS}
T {wire estimate} 440 1650 0 0 0.15 0.15 {}
C {capa.sym} 720 1600 0 0 {name=CW14 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 720 1570 0 0 {name=l307 lab=S1}
C {lab_pin.sym} 720 1630 0 0 {name=l308 lab=VSS}
T {wire estimate} 680 1650 0 0 0.15 0.15 {}
C {capa.sym} 960 1600 0 0 {name=CW15 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 960 1570 0 0 {name=l309 lab=S2}
C {lab_pin.sym} 960 1630 0 0 {name=l310 lab=VSS}
T {wire estimate} 920 1650 0 0 0.15 0.15 {}
C {capa.sym} 1200 1600 0 0 {name=CW16 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 1570 0 0 {name=l311 lab=S3}
C {lab_pin.sym} 1200 1630 0 0 {name=l312 lab=VSS}
T {wire estimate} 1160 1650 0 0 0.15 0.15 {}
C {capa.sym} 1440 1600 0 0 {name=CW17 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1440 1570 0 0 {name=l313 lab=H1}
C {lab_pin.sym} 1440 1630 0 0 {name=l314 lab=VSS}
T {wire estimate} 1400 1650 0 0 0.15 0.15 {}
C {capa.sym} 1680 1600 0 0 {name=CW18 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1680 1570 0 0 {name=l315 lab=H2}
C {lab_pin.sym} 1680 1630 0 0 {name=l316 lab=VSS}
T {wire estimate} 1640 1650 0 0 0.15 0.15 {}
C {capa.sym} 1920 1600 0 0 {name=CW19 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1920 1570 0 0 {name=l317 lab=H3}
C {lab_pin.sym} 1920 1630 0 0 {name=l318 lab=VSS}
T {wire estimate} 1880 1650 0 0 0.15 0.15 {}
C {capa.sym} 2160 1600 0 0 {name=CW20 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2160 1570 0 0 {name=l319 lab=FL1}
C {lab_pin.sym} 2160 1630 0 0 {name=l320 lab=VSS}
T {wire estimate} 2120 1650 0 0 0.15 0.15 {}
C {capa.sym} 0 1800 0 0 {name=CW21 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1770 0 0 {name=l321 lab=FL2}
C {lab_pin.sym} 0 1830 0 0 {name=l322 lab=VSS}
T {wire estimate} -40 1850 0 0 0.15 0.15 {}
C {capa.sym} 240 1800 0 0 {name=CW22 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 1770 0 0 {name=l323 lab=FENB}
C {lab_pin.sym} 240 1830 0 0 {name=l324 lab=VSS}
T {wire estimate} 200 1850 0 0 0.15 0.15 {}
C {capa.sym} 480 1800 0 0 {name=CW23 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 480 1770 0 0 {name=l325 lab=FEN}
C {lab_pin.sym} 480 1830 0 0 {name=l326 lab=VSS}
T {wire estimate} 440 1850 0 0 0.15 0.15 {}
C {capa.sym} 720 1800 0 0 {name=CW24 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 720 1770 0 0 {name=l327 lab=FK1}
C {lab_pin.sym} 720 1830 0 0 {name=l328 lab=VSS}
T {wire estimate} 680 1850 0 0 0.15 0.15 {}
C {capa.sym} 960 1800 0 0 {name=CW25 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 960 1770 0 0 {name=l329 lab=FK2}
C {lab_pin.sym} 960 1830 0 0 {name=l330 lab=VSS}
T {wire estimate} 920 1850 0 0 0.15 0.15 {}
C {capa.sym} 1200 1800 0 0 {name=CW26 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 1770 0 0 {name=l331 lab=FN}
C {lab_pin.sym} 1200 1830 0 0 {name=l332 lab=VSS}
T {wire estimate} 1160 1850 0 0 0.15 0.15 {}
C {capa.sym} 1440 1800 0 0 {name=CW27 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1440 1770 0 0 {name=l333 lab=FN0}
C {lab_pin.sym} 1440 1830 0 0 {name=l334 lab=VSS}
T {wire estimate} 1400 1850 0 0 0.15 0.15 {}
C {capa.sym} 1680 1800 0 0 {name=CW28 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1680 1770 0 0 {name=l335 lab=GL1}
C {lab_pin.sym} 1680 1830 0 0 {name=l336 lab=VSS}
T {wire estimate} 1640 1850 0 0 0.15 0.15 {}
C {capa.sym} 1920 1800 0 0 {name=CW29 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1920 1770 0 0 {name=l337 lab=GL2}
C {lab_pin.sym} 1920 1830 0 0 {name=l338 lab=VSS}
T {wire estimate} 1880 1850 0 0 0.15 0.15 {}
C {capa.sym} 2160 1800 0 0 {name=CW30 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2160 1770 0 0 {name=l339 lab=GENB}
C {lab_pin.sym} 2160 1830 0 0 {name=l340 lab=VSS}
T {wire estimate} 2120 1850 0 0 0.15 0.15 {}
C {capa.sym} 0 2000 0 0 {name=CW31 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1970 0 0 {name=l341 lab=GEN}
C {lab_pin.sym} 0 2030 0 0 {name=l342 lab=VSS}
T {wire estimate} -40 2050 0 0 0.15 0.15 {}
C {capa.sym} 240 2000 0 0 {name=CW32 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 1970 0 0 {name=l343 lab=GK1}
C {lab_pin.sym} 240 2030 0 0 {name=l344 lab=VSS}
T {wire estimate} 200 2050 0 0 0.15 0.15 {}
C {capa.sym} 480 2000 0 0 {name=CW33 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 480 1970 0 0 {name=l345 lab=GK2}
C {lab_pin.sym} 480 2030 0 0 {name=l346 lab=VSS}
T {wire estimate} 440 2050 0 0 0.15 0.15 {}
C {capa.sym} 720 2000 0 0 {name=CW34 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 720 1970 0 0 {name=l347 lab=GN}
C {lab_pin.sym} 720 2030 0 0 {name=l348 lab=VSS}
T {wire estimate} 680 2050 0 0 0.15 0.15 {}
C {capa.sym} 960 2000 0 0 {name=CW35 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 960 1970 0 0 {name=l349 lab=GN0}
C {lab_pin.sym} 960 2030 0 0 {name=l350 lab=VSS}
T {wire estimate} 920 2050 0 0 0.15 0.15 {}
