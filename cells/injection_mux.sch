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
C {ipin.sym} -400 -420 0 0 {name=p11 lab=WINB}
T {Legs and OUT driver} 0 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MRP L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=la1 lab=RP}
C {lab_pin.sym} -20 -200 0 0 {name=la2 lab=SELB}
C {lab_pin.sym} 20 -170 0 1 {name=la3 lab=OUTN}
C {lab_pin.sym} 20 -200 0 1 {name=la4 lab=VDD}
T {REF leg enable, as wide as its data device} -40 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -200 0 0 {name=MRPD L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -230 0 1 {name=la5 lab=VDD}
C {lab_pin.sym} 220 -200 0 0 {name=la6 lab=REF}
C {lab_pin.sym} 260 -170 0 1 {name=la7 lab=RP}
C {lab_pin.sym} 260 -200 0 1 {name=la8 lab=VDD}
T {REF leg data, 8 um for 880 MHz at ss} 200 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -200 0 0 {name=MRN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -230 0 1 {name=la9 lab=OUTN}
C {lab_pin.sym} 460 -200 0 0 {name=la10 lab=SEL}
C {lab_pin.sym} 500 -170 0 1 {name=la11 lab=RN}
C {lab_pin.sym} 500 -200 0 1 {name=la12 lab=VSS}
T {REF leg enable, as wide as its data device} 440 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -200 0 0 {name=MRND L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -230 0 1 {name=la13 lab=RN}
C {lab_pin.sym} 700 -200 0 0 {name=la14 lab=REF}
C {lab_pin.sym} 740 -170 0 1 {name=la15 lab=VSS}
C {lab_pin.sym} 740 -200 0 1 {name=la16 lab=VSS}
T {REF leg data, lvt for 1.71 V at 125 C} 680 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -200 0 0 {name=MDP L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -230 0 1 {name=la17 lab=DP}
C {lab_pin.sym} 940 -200 0 0 {name=la18 lab=SEL}
C {lab_pin.sym} 980 -170 0 1 {name=la19 lab=OUTN}
C {lab_pin.sym} 980 -200 0 1 {name=la20 lab=VDD}
T {DLO leg, equal to the REF leg} 920 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MDPD L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=la21 lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=la22 lab=DLO}
C {lab_pin.sym} 1220 -170 0 1 {name=la23 lab=DP}
C {lab_pin.sym} 1220 -200 0 1 {name=la24 lab=VDD}
T {as MRPD} 1160 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -200 0 0 {name=MDN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 -230 0 1 {name=la25 lab=OUTN}
C {lab_pin.sym} 1420 -200 0 0 {name=la26 lab=SELB}
C {lab_pin.sym} 1460 -170 0 1 {name=la27 lab=DN}
C {lab_pin.sym} 1460 -200 0 1 {name=la28 lab=VSS}
T {as MRN} 1400 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -200 0 0 {name=MDND L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 1 {name=la29 lab=DN}
C {lab_pin.sym} 1660 -200 0 0 {name=la30 lab=DLO}
C {lab_pin.sym} 1700 -170 0 1 {name=la31 lab=VSS}
C {lab_pin.sym} 1700 -200 0 1 {name=la32 lab=VSS}
T {as MRND} 1640 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -200 0 0 {name=MOP L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -230 0 1 {name=la33 lab=VDD}
C {lab_pin.sym} 1900 -200 0 0 {name=la34 lab=OUTN}
C {lab_pin.sym} 1940 -170 0 1 {name=la35 lab=OUT}
C {lab_pin.sym} 1940 -200 0 1 {name=la36 lab=VDD}
T {drives the line, the counter and the ring buffer} 1880 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 -200 0 0 {name=MON L=0.15 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 -230 0 1 {name=la37 lab=OUT}
C {lab_pin.sym} 2140 -200 0 0 {name=la38 lab=OUTN}
C {lab_pin.sym} 2180 -170 0 1 {name=la39 lab=VSS}
C {lab_pin.sym} 2180 -200 0 1 {name=la40 lab=VSS}
T {OUT driver, lvt} 2120 -150 0 0 0.15 0.15 {}
T {Select latch: set while REF and DLO are low, cleared once both are high} 0 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIDP L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=la41 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=la42 lab=DLO}
C {lab_pin.sym} 20 30 0 1 {name=la43 lab=DLOB}
C {lab_pin.sym} 20 0 0 1 {name=la44 lab=VDD}
T {DLO inverted} -40 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MIDN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=la45 lab=DLOB}
C {lab_pin.sym} 220 0 0 0 {name=la46 lab=DLO}
C {lab_pin.sym} 260 30 0 1 {name=la47 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=la48 lab=VSS}
T {as MIDP} 200 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MIRP L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=la49 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=la50 lab=REF}
C {lab_pin.sym} 500 30 0 1 {name=la51 lab=REFB}
C {lab_pin.sym} 500 0 0 1 {name=la52 lab=VDD}
T {REF inverted, equal to DLOB} 440 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MIRN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=la53 lab=REFB}
C {lab_pin.sym} 700 0 0 0 {name=la54 lab=REF}
C {lab_pin.sym} 740 30 0 1 {name=la55 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=la56 lab=VSS}
T {as MIRP} 680 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MSP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=la57 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=la58 lab=SELREQ}
C {lab_pin.sym} 980 30 0 1 {name=la59 lab=SETB}
C {lab_pin.sym} 980 0 0 1 {name=la60 lab=VDD}
T {set NAND, PMOS only restores SETB} 920 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MSP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=la61 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=la62 lab=REFB}
C {lab_pin.sym} 1220 30 0 1 {name=la63 lab=SETB}
C {lab_pin.sym} 1220 0 0 1 {name=la64 lab=VDD}
T {as MSP1} 1160 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MSP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=la65 lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=la66 lab=DLOB}
C {lab_pin.sym} 1460 30 0 1 {name=la67 lab=SETB}
C {lab_pin.sym} 1460 0 0 1 {name=la68 lab=VDD}
T {as MSP1} 1400 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MSN3 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=la69 lab=SETB}
C {lab_pin.sym} 1660 0 0 0 {name=la70 lab=DLOB}
C {lab_pin.sym} 1700 30 0 1 {name=la71 lab=S1}
C {lab_pin.sym} 1700 0 0 1 {name=la72 lab=VSS}
T {DLOB comes last, next to the output, 3 um as three in series} 1640 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MSN2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=la73 lab=S1}
C {lab_pin.sym} 1900 0 0 0 {name=la74 lab=REFB}
C {lab_pin.sym} 1940 30 0 1 {name=la75 lab=S2}
C {lab_pin.sym} 1940 0 0 1 {name=la76 lab=VSS}
T {as MSN3} 1880 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=MSN1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=la77 lab=S2}
C {lab_pin.sym} 2140 0 0 0 {name=la78 lab=SELREQ}
C {lab_pin.sym} 2180 30 0 1 {name=la79 lab=VSS}
C {lab_pin.sym} 2180 0 0 1 {name=la80 lab=VSS}
T {as MSN3} 2120 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MCP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=la81 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=la82 lab=REF}
C {lab_pin.sym} 20 230 0 1 {name=la83 lab=CLRB}
C {lab_pin.sym} 20 200 0 1 {name=la84 lab=VDD}
T {clear NAND on REF and DLO direct, PMOS only restores CLRB} -40 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 200 0 0 {name=MCP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=la85 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=la86 lab=DLO}
C {lab_pin.sym} 260 230 0 1 {name=la87 lab=CLRB}
C {lab_pin.sym} 260 200 0 1 {name=la88 lab=VDD}
T {as MCP1} 200 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=MCP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=la89 lab=VDD}
C {lab_pin.sym} 460 200 0 0 {name=la90 lab=RSTB}
C {lab_pin.sym} 500 230 0 1 {name=la91 lab=CLRB}
C {lab_pin.sym} 500 200 0 1 {name=la92 lab=VDD}
T {no clear in reset} 440 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MCN1 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=la93 lab=CLRB}
C {lab_pin.sym} 700 200 0 0 {name=la94 lab=REF}
C {lab_pin.sym} 740 230 0 1 {name=la95 lab=C1}
C {lab_pin.sym} 740 200 0 1 {name=la96 lab=VSS}
T {2.5 um, the clear ends 77 ps before DLO falls at 1.1 GHz at ss} 680 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MCN2 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=la97 lab=C1}
C {lab_pin.sym} 940 200 0 0 {name=la98 lab=DLO}
C {lab_pin.sym} 980 230 0 1 {name=la99 lab=C2}
C {lab_pin.sym} 980 200 0 1 {name=la100 lab=VSS}
T {as MCN1} 920 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MCN3 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=la101 lab=C2}
C {lab_pin.sym} 1180 200 0 0 {name=la102 lab=RSTB}
C {lab_pin.sym} 1220 230 0 1 {name=la103 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=la104 lab=VSS}
T {as MCN1} 1160 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=MXP1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=la105 lab=VDD}
C {lab_pin.sym} 1420 200 0 0 {name=la106 lab=SETB}
C {lab_pin.sym} 1460 230 0 1 {name=la107 lab=X}
C {lab_pin.sym} 1460 200 0 1 {name=la108 lab=VDD}
T {latch NAND, X high is SEL set, drives the SELB driver} 1400 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 200 0 0 {name=MXP2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=la109 lab=VDD}
C {lab_pin.sym} 1660 200 0 0 {name=la110 lab=XB}
C {lab_pin.sym} 1700 230 0 1 {name=la111 lab=X}
C {lab_pin.sym} 1700 200 0 1 {name=la112 lab=VDD}
T {as MXP1} 1640 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 200 0 0 {name=MXP3 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 170 0 1 {name=la113 lab=VDD}
C {lab_pin.sym} 1900 200 0 0 {name=la114 lab=RSTB}
C {lab_pin.sym} 1940 230 0 1 {name=la115 lab=X}
C {lab_pin.sym} 1940 200 0 1 {name=la116 lab=VDD}
T {reset holds SEL set} 1880 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 200 0 0 {name=MXN1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 170 0 1 {name=la117 lab=X}
C {lab_pin.sym} 2140 200 0 0 {name=la118 lab=SETB}
C {lab_pin.sym} 2180 230 0 1 {name=la119 lab=X1}
C {lab_pin.sym} 2180 200 0 1 {name=la120 lab=VSS}
T {as MXP1} 2120 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MXN2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=la121 lab=X1}
C {lab_pin.sym} -20 400 0 0 {name=la122 lab=XB}
C {lab_pin.sym} 20 430 0 1 {name=la123 lab=X3}
C {lab_pin.sym} 20 400 0 1 {name=la124 lab=VSS}
T {as MXP1} -40 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 0 {name=MXN3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=la125 lab=X3}
C {lab_pin.sym} 220 400 0 0 {name=la126 lab=RSTB}
C {lab_pin.sym} 260 430 0 1 {name=la127 lab=VSS}
C {lab_pin.sym} 260 400 0 1 {name=la128 lab=VSS}
T {as MXP1} 200 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 400 0 0 {name=MYP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=la129 lab=VDD}
C {lab_pin.sym} 460 400 0 0 {name=la130 lab=CLRB}
C {lab_pin.sym} 500 430 0 1 {name=la131 lab=XB}
C {lab_pin.sym} 500 400 0 1 {name=la132 lab=VDD}
T {latch NAND, drives X's NAND alone} 440 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MYP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=la133 lab=VDD}
C {lab_pin.sym} 700 400 0 0 {name=la134 lab=X}
C {lab_pin.sym} 740 430 0 1 {name=la135 lab=XB}
C {lab_pin.sym} 740 400 0 1 {name=la136 lab=VDD}
T {as MYP1} 680 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MYN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=la137 lab=XB}
C {lab_pin.sym} 940 400 0 0 {name=la138 lab=CLRB}
C {lab_pin.sym} 980 430 0 1 {name=la139 lab=Y1}
C {lab_pin.sym} 980 400 0 1 {name=la140 lab=VSS}
T {as MYP1} 920 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MYN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=la141 lab=Y1}
C {lab_pin.sym} 1180 400 0 0 {name=la142 lab=X}
C {lab_pin.sym} 1220 430 0 1 {name=la143 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=la144 lab=VSS}
T {as MYP1} 1160 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 400 0 0 {name=MSBP L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=la145 lab=VDD}
C {lab_pin.sym} 1420 400 0 0 {name=la146 lab=X}
C {lab_pin.sym} 1460 430 0 1 {name=la147 lab=SELB}
C {lab_pin.sym} 1460 400 0 1 {name=la148 lab=VDD}
T {SELB driver: 12 um of leg gates} 1400 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 400 0 0 {name=MSBN L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=la149 lab=SELB}
C {lab_pin.sym} 1660 400 0 0 {name=la150 lab=X}
C {lab_pin.sym} 1700 430 0 1 {name=la151 lab=VSS}
C {lab_pin.sym} 1700 400 0 1 {name=la152 lab=VSS}
T {as MSBP} 1640 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 400 0 0 {name=MEP1 L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 370 0 1 {name=la153 lab=VDD}
C {lab_pin.sym} 1900 400 0 0 {name=la154 lab=SELB}
C {lab_pin.sym} 1940 430 0 1 {name=la155 lab=E1}
C {lab_pin.sym} 1940 400 0 1 {name=la156 lab=VDD}
T {SEL = set and window open, or reset, 10 um for 12 um of leg gates} 1880 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 400 0 0 {name=MEP2 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 370 0 1 {name=la157 lab=E1}
C {lab_pin.sym} 2140 400 0 0 {name=la158 lab=WINB}
C {lab_pin.sym} 2180 430 0 1 {name=la159 lab=SEL}
C {lab_pin.sym} 2180 400 0 1 {name=la160 lab=VDD}
T {window last to arrive, next to SEL, as MEP1} 2120 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MEP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=la161 lab=E1}
C {lab_pin.sym} -20 600 0 0 {name=la162 lab=RSTB}
C {lab_pin.sym} 20 630 0 1 {name=la163 lab=SEL}
C {lab_pin.sym} 20 600 0 1 {name=la164 lab=VDD}
T {window ignored in reset, not timed} -40 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=MEN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 570 0 1 {name=la165 lab=SEL}
C {lab_pin.sym} 220 600 0 0 {name=la166 lab=SELB}
C {lab_pin.sym} 260 630 0 1 {name=la167 lab=VSS}
C {lab_pin.sym} 260 600 0 1 {name=la168 lab=VSS}
T {clear, SEL after SELB} 200 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=MEN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=la169 lab=SEL}
C {lab_pin.sym} 460 600 0 0 {name=la170 lab=WINB}
C {lab_pin.sym} 500 630 0 1 {name=la171 lab=E2}
C {lab_pin.sym} 500 600 0 1 {name=la172 lab=VSS}
T {window closed, not timed} 440 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MEN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=la173 lab=E2}
C {lab_pin.sym} 700 600 0 0 {name=la174 lab=RSTB}
C {lab_pin.sym} 740 630 0 1 {name=la175 lab=VSS}
C {lab_pin.sym} 740 600 0 1 {name=la176 lab=VSS}
T {as MEN2} 680 650 0 0 0.15 0.15 {}
T {FB gate and its copy on REF for the detector} 1920 510 0 0 0.2 0.2 {}
T {ARM, not FBEN, holds the window, because FBEN falls before a late ring's DLO rise} 0 700 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 100 800 0 0 {name=XARM VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 10 780 0 0 {name=l301 lab=FBEN}
C {lab_pin.sym} 10 800 0 0 {name=l302 lab=VDD}
C {lab_pin.sym} 10 820 0 0 {name=l303 lab=ARMRB}
C {lab_pin.sym} 190 780 0 1 {name=l304 lab=ARM}
T {set by FBEN, smallest kit reset flop, off the timed path} 40 840 0 0 0.15 0.15 {}
C {sky130_stdcells/dlrtn_1.sym} 500 800 0 0 {name=XWIN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 780 0 0 {name=l305 lab=ARM}
C {lab_pin.sym} 410 800 0 0 {name=l306 lab=DLO}
C {lab_pin.sym} 410 820 0 0 {name=l307 lab=RSTB}
C {lab_pin.sym} 590 780 0 1 {name=l308 lab=FEN}
T {window follows ARM while DLO is low, smallest kit latch for DLO's load} 440 840 0 0 0.15 0.15 {}
C {sky130_stdcells/and2_0.sym} 900 800 0 0 {name=XCLR VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 840 780 0 0 {name=l309 lab=FN}
C {lab_pin.sym} 840 820 0 0 {name=l310 lab=RSTB}
C {lab_pin.sym} 960 800 0 1 {name=l311 lab=ARMRB}
T {FB high or reset clears ARM, smallest AND on FN} 840 840 0 0 0.15 0.15 {}
C {sky130_stdcells/dlrtn_1.sym} 1100 1000 0 0 {name=XGWIN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1010 980 0 0 {name=l312 lab=VDD}
C {lab_pin.sym} 1010 1000 0 0 {name=l313 lab=REF}
C {lab_pin.sym} 1010 1020 0 0 {name=l314 lab=VDD}
C {lab_pin.sym} 1190 980 0 1 {name=l315 lab=GEN}
T {as XWIN, loads REF as XWIN loads DLO} 1040 1040 0 0 0.15 0.15 {}
C {sky130_stdcells/and2_0.sym} 1500 1000 0 0 {name=XGCLR VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1440 980 0 0 {name=l316 lab=GN}
C {lab_pin.sym} 1440 1020 0 0 {name=l317 lab=RSTB}
C {lab_pin.sym} 1560 1000 0 1 {name=l318 lab=GARMRB}
T {as XCLR, loads GN as XCLR loads FN} 1440 1040 0 0 0.15 0.15 {}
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
T {Wire estimates: 10 fF on the ring node OUTN, 2 fF on each local net} 0 1310 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1370 0 0 {name=lc1 lab=OUTN}
C {lab_pin.sym} 0 1430 0 0 {name=lc2 lab=VSS}
C {capa.sym} 240 1400 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 1370 0 0 {name=lc3 lab=RP}
C {lab_pin.sym} 240 1430 0 0 {name=lc4 lab=VSS}
C {capa.sym} 480 1400 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 480 1370 0 0 {name=lc5 lab=RN}
C {lab_pin.sym} 480 1430 0 0 {name=lc6 lab=VSS}
C {capa.sym} 720 1400 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 720 1370 0 0 {name=lc7 lab=DP}
C {lab_pin.sym} 720 1430 0 0 {name=lc8 lab=VSS}
C {capa.sym} 960 1400 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 960 1370 0 0 {name=lc9 lab=DN}
C {lab_pin.sym} 960 1430 0 0 {name=lc10 lab=VSS}
C {capa.sym} 1200 1400 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 1370 0 0 {name=lc11 lab=SEL}
C {lab_pin.sym} 1200 1430 0 0 {name=lc12 lab=VSS}
C {capa.sym} 1440 1400 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1440 1370 0 0 {name=lc13 lab=SELB}
C {lab_pin.sym} 1440 1430 0 0 {name=lc14 lab=VSS}
C {capa.sym} 1680 1400 0 0 {name=CW8 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1680 1370 0 0 {name=lc15 lab=DLOB}
C {lab_pin.sym} 1680 1430 0 0 {name=lc16 lab=VSS}
C {capa.sym} 1920 1400 0 0 {name=CW9 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1920 1370 0 0 {name=lc17 lab=REFB}
C {lab_pin.sym} 1920 1430 0 0 {name=lc18 lab=VSS}
C {capa.sym} 2160 1400 0 0 {name=CW10 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2160 1370 0 0 {name=lc19 lab=SETB}
C {lab_pin.sym} 2160 1430 0 0 {name=lc20 lab=VSS}
C {capa.sym} 0 1600 0 0 {name=CW11 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1570 0 0 {name=lc21 lab=S1}
C {lab_pin.sym} 0 1630 0 0 {name=lc22 lab=VSS}
C {capa.sym} 240 1600 0 0 {name=CW12 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 1570 0 0 {name=lc23 lab=S2}
C {lab_pin.sym} 240 1630 0 0 {name=lc24 lab=VSS}
C {capa.sym} 480 1600 0 0 {name=CW13 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 480 1570 0 0 {name=lc25 lab=CLRB}
C {lab_pin.sym} 480 1630 0 0 {name=lc26 lab=VSS}
C {capa.sym} 720 1600 0 0 {name=CW14 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 720 1570 0 0 {name=lc27 lab=C1}
C {lab_pin.sym} 720 1630 0 0 {name=lc28 lab=VSS}
C {capa.sym} 960 1600 0 0 {name=CW15 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 960 1570 0 0 {name=lc29 lab=C2}
C {lab_pin.sym} 960 1630 0 0 {name=lc30 lab=VSS}
C {capa.sym} 1200 1600 0 0 {name=CW16 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 1570 0 0 {name=lc31 lab=X}
C {lab_pin.sym} 1200 1630 0 0 {name=lc32 lab=VSS}
C {capa.sym} 1440 1600 0 0 {name=CW17 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1440 1570 0 0 {name=lc33 lab=X1}
C {lab_pin.sym} 1440 1630 0 0 {name=lc34 lab=VSS}
C {capa.sym} 1680 1600 0 0 {name=CW18 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1680 1570 0 0 {name=lc35 lab=X3}
C {lab_pin.sym} 1680 1630 0 0 {name=lc36 lab=VSS}
C {capa.sym} 1920 1600 0 0 {name=CW19 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1920 1570 0 0 {name=lc37 lab=XB}
C {lab_pin.sym} 1920 1630 0 0 {name=lc38 lab=VSS}
C {capa.sym} 2160 1600 0 0 {name=CW20 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2160 1570 0 0 {name=lc39 lab=Y1}
C {lab_pin.sym} 2160 1630 0 0 {name=lc40 lab=VSS}
C {capa.sym} 0 1800 0 0 {name=CW21 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1770 0 0 {name=lc41 lab=FEN}
C {lab_pin.sym} 0 1830 0 0 {name=lc42 lab=VSS}
C {capa.sym} 240 1800 0 0 {name=CW22 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 1770 0 0 {name=lc43 lab=FN}
C {lab_pin.sym} 240 1830 0 0 {name=lc44 lab=VSS}
C {capa.sym} 480 1800 0 0 {name=CW23 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 480 1770 0 0 {name=lc45 lab=FN0}
C {lab_pin.sym} 480 1830 0 0 {name=lc46 lab=VSS}
C {capa.sym} 720 1800 0 0 {name=CW24 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 720 1770 0 0 {name=lc47 lab=ARM}
C {lab_pin.sym} 720 1830 0 0 {name=lc48 lab=VSS}
C {capa.sym} 960 1800 0 0 {name=CW25 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 960 1770 0 0 {name=lc49 lab=ARMRB}
C {lab_pin.sym} 960 1830 0 0 {name=lc50 lab=VSS}
C {capa.sym} 1200 1800 0 0 {name=CW26 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 1770 0 0 {name=lc51 lab=GEN}
C {lab_pin.sym} 1200 1830 0 0 {name=lc52 lab=VSS}
C {capa.sym} 1440 1800 0 0 {name=CW27 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1440 1770 0 0 {name=lc53 lab=GN}
C {lab_pin.sym} 1440 1830 0 0 {name=lc54 lab=VSS}
C {capa.sym} 1680 1800 0 0 {name=CW28 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1680 1770 0 0 {name=lc55 lab=GN0}
C {lab_pin.sym} 1680 1830 0 0 {name=lc56 lab=VSS}
C {capa.sym} 1920 1800 0 0 {name=CW29 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1920 1770 0 0 {name=lc57 lab=GARMRB}
C {lab_pin.sym} 1920 1830 0 0 {name=lc58 lab=VSS}
C {capa.sym} 2160 1800 0 0 {name=CW30 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2160 1770 0 0 {name=lc59 lab=E1}
C {lab_pin.sym} 2160 1830 0 0 {name=lc60 lab=VSS}
C {capa.sym} 0 2000 0 0 {name=CW31 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1970 0 0 {name=lc61 lab=E2}
C {lab_pin.sym} 0 2030 0 0 {name=lc62 lab=VSS}
