v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bang_bang.sch    arbiter of REF against DLO at the injection point} -200 -320 0 0 0.4 0.4 {}
C {iopin.sym} -200 -280 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=RSTB}
C {ipin.sym} -200 -220 0 0 {name=p4 lab=REF}
C {ipin.sym} -200 -200 0 0 {name=p5 lab=DLO}
C {ipin.sym} -200 -180 0 0 {name=p6 lab=SELREQ}
C {ipin.sym} -200 -160 0 0 {name=p7 lab=FBEN}
C {opin.sym} -200 -140 0 0 {name=p8 lab=EARLY}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MRPD L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -570 0 0 {name=l1 lab=RP}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 20 -630 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=VDD}
T {copy of the mux REF leg, same devices and sizes} 40 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MRP L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -570 0 0 {name=l5 lab=RB}
C {lab_pin.sym} 380 -600 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 420 -630 0 0 {name=l7 lab=RP}
C {lab_pin.sym} 420 -600 0 0 {name=l8 lab=VDD}
T {enable held on} 440 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -600 0 0 {name=MRN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l9 lab=RB}
C {lab_pin.sym} 780 -600 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 820 -570 0 0 {name=l11 lab=RN}
C {lab_pin.sym} 820 -600 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -600 0 0 {name=MRND L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l13 lab=RN}
C {lab_pin.sym} 1180 -600 0 0 {name=l14 lab=REF}
C {lab_pin.sym} 1220 -570 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 -600 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MROP L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l17 lab=R1}
C {lab_pin.sym} -20 -400 0 0 {name=l18 lab=RB}
C {lab_pin.sym} 20 -430 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 -400 0 0 {name=l20 lab=VDD}
T {copy of the mux OUT driver} 40 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -400 0 0 {name=MRON L=0.15 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l21 lab=R1}
C {lab_pin.sym} 380 -400 0 0 {name=l22 lab=RB}
C {lab_pin.sym} 420 -370 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -400 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MDPD L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -570 0 0 {name=l25 lab=DP}
C {lab_pin.sym} 1580 -600 0 0 {name=l26 lab=DLO}
C {lab_pin.sym} 1620 -630 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1620 -600 0 0 {name=l28 lab=VDD}
T {copy of the mux DLO leg, same devices and sizes} 1640 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=MDP L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -570 0 0 {name=l29 lab=DB}
C {lab_pin.sym} 1980 -600 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2020 -630 0 0 {name=l31 lab=DP}
C {lab_pin.sym} 2020 -600 0 0 {name=l32 lab=VDD}
T {enable held on} 2040 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -600 0 0 {name=MDN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 0 {name=l33 lab=DB}
C {lab_pin.sym} 2380 -600 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 2420 -570 0 0 {name=l35 lab=DN}
C {lab_pin.sym} 2420 -600 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -600 0 0 {name=MDND L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 0 {name=l37 lab=DN}
C {lab_pin.sym} 2780 -600 0 0 {name=l38 lab=DLO}
C {lab_pin.sym} 2820 -570 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2820 -600 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MDOP L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 0 {name=l41 lab=D1}
C {lab_pin.sym} 1580 -400 0 0 {name=l42 lab=DB}
C {lab_pin.sym} 1620 -430 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1620 -400 0 0 {name=l44 lab=VDD}
T {copy of the mux OUT driver} 1640 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -400 0 0 {name=MDON L=0.15 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l45 lab=D1}
C {lab_pin.sym} 1980 -400 0 0 {name=l46 lab=DB}
C {lab_pin.sym} 2020 -370 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 -400 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -600 0 0 {name=MAP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -570 0 0 {name=l49 lab=REQB}
C {lab_pin.sym} 3180 -600 0 0 {name=l50 lab=SELREQ}
C {lab_pin.sym} 3220 -630 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 3220 -600 0 0 {name=l52 lab=VDD}
T {request, SELREQ and FBEN both high} 3240 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -600 0 0 {name=MAP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -570 0 0 {name=l53 lab=REQB}
C {lab_pin.sym} 3580 -600 0 0 {name=l54 lab=FBEN}
C {lab_pin.sym} 3620 -630 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 3620 -600 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -400 0 0 {name=MAN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -430 0 0 {name=l57 lab=REQB}
C {lab_pin.sym} 3180 -400 0 0 {name=l58 lab=SELREQ}
C {lab_pin.sym} 3220 -370 0 0 {name=l59 lab=A1}
C {lab_pin.sym} 3220 -400 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -400 0 0 {name=MAN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -430 0 0 {name=l61 lab=A1}
C {lab_pin.sym} 3580 -400 0 0 {name=l62 lab=FBEN}
C {lab_pin.sym} 3620 -370 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 3620 -400 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -600 0 0 {name=MAIP L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -570 0 0 {name=l65 lab=ARM}
C {lab_pin.sym} 3980 -600 0 0 {name=l66 lab=ALB}
C {lab_pin.sym} 4020 -630 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 4020 -600 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -400 0 0 {name=MAIN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -430 0 0 {name=l69 lab=ARM}
C {lab_pin.sym} 3980 -400 0 0 {name=l70 lab=ALB}
C {lab_pin.sym} 4020 -370 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 4020 -400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MXRP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l73 lab=NR}
C {lab_pin.sym} -20 0 0 0 {name=l74 lab=R1}
C {lab_pin.sym} 20 -30 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l76 lab=VDD}
T {cross-coupled NANDs, both sides identical} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MXRP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l77 lab=NR}
C {lab_pin.sym} 380 0 0 0 {name=l78 lab=ND}
C {lab_pin.sym} 420 -30 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MXRP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l81 lab=NR}
C {lab_pin.sym} 780 0 0 0 {name=l82 lab=ARM}
C {lab_pin.sym} 820 -30 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MXRN1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l85 lab=NR}
C {lab_pin.sym} -20 200 0 0 {name=l86 lab=R1}
C {lab_pin.sym} 20 230 0 0 {name=l87 lab=XR1}
C {lab_pin.sym} 20 200 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MXRN2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l89 lab=XR1}
C {lab_pin.sym} 380 200 0 0 {name=l90 lab=ND}
C {lab_pin.sym} 420 230 0 0 {name=l91 lab=XR2}
C {lab_pin.sym} 420 200 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MXRN3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l93 lab=XR2}
C {lab_pin.sym} 780 200 0 0 {name=l94 lab=ARM}
C {lab_pin.sym} 820 230 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MXDP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l97 lab=ND}
C {lab_pin.sym} 1580 0 0 0 {name=l98 lab=D1}
C {lab_pin.sym} 1620 -30 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MXDP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l101 lab=ND}
C {lab_pin.sym} 1980 0 0 0 {name=l102 lab=NR}
C {lab_pin.sym} 2020 -30 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MXDP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l105 lab=ND}
C {lab_pin.sym} 2380 0 0 0 {name=l106 lab=ARM}
C {lab_pin.sym} 2420 -30 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 2420 0 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MXDN1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l109 lab=ND}
C {lab_pin.sym} 1580 200 0 0 {name=l110 lab=D1}
C {lab_pin.sym} 1620 230 0 0 {name=l111 lab=XD1}
C {lab_pin.sym} 1620 200 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MXDN2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l113 lab=XD1}
C {lab_pin.sym} 1980 200 0 0 {name=l114 lab=NR}
C {lab_pin.sym} 2020 230 0 0 {name=l115 lab=XD2}
C {lab_pin.sym} 2020 200 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MXDN3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l117 lab=XD2}
C {lab_pin.sym} 2380 200 0 0 {name=l118 lab=ARM}
C {lab_pin.sym} 2420 230 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2420 200 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MFRP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l121 lab=GR}
C {lab_pin.sym} -20 400 0 0 {name=l122 lab=NR}
C {lab_pin.sym} 20 370 0 0 {name=l123 lab=ND}
C {lab_pin.sym} 20 400 0 0 {name=l124 lab=VDD}
T {source on the other NAND, so nothing passes while NR and ND sit together} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MFRN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l125 lab=GR}
C {lab_pin.sym} 380 400 0 0 {name=l126 lab=NR}
C {lab_pin.sym} 420 430 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MFDP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l129 lab=GD}
C {lab_pin.sym} 1580 400 0 0 {name=l130 lab=ND}
C {lab_pin.sym} 1620 370 0 0 {name=l131 lab=NR}
C {lab_pin.sym} 1620 400 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MFDN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l133 lab=GD}
C {lab_pin.sym} 1980 400 0 0 {name=l134 lab=ND}
C {lab_pin.sym} 2020 430 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MRIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 30 0 0 {name=l137 lab=RST}
C {lab_pin.sym} 3180 0 0 0 {name=l138 lab=RSTB}
C {lab_pin.sym} 3220 -30 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 3220 0 0 0 {name=l140 lab=VDD}
T {reset clears EARLY} 3240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MRIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 170 0 0 {name=l141 lab=RST}
C {lab_pin.sym} 3180 200 0 0 {name=l142 lab=RSTB}
C {lab_pin.sym} 3220 230 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 3220 200 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MLP1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 30 0 0 {name=l145 lab=L1}
C {lab_pin.sym} 3580 0 0 0 {name=l146 lab=RST}
C {lab_pin.sym} 3620 -30 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 3620 0 0 0 {name=l148 lab=VDD}
T {holds the decision until the next one} 3640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MLP2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 30 0 0 {name=l149 lab=L2}
C {lab_pin.sym} 3980 0 0 0 {name=l150 lab=QB}
C {lab_pin.sym} 4020 -30 0 0 {name=l151 lab=L1}
C {lab_pin.sym} 4020 0 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4400 0 0 0 {name=MLP3 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 30 0 0 {name=l153 lab=Q}
C {lab_pin.sym} 4380 0 0 0 {name=l154 lab=GR}
C {lab_pin.sym} 4420 -30 0 0 {name=l155 lab=L2}
C {lab_pin.sym} 4420 0 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MLN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 170 0 0 {name=l157 lab=Q}
C {lab_pin.sym} 3580 200 0 0 {name=l158 lab=RST}
C {lab_pin.sym} 3620 230 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 3620 200 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=MLN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 170 0 0 {name=l161 lab=Q}
C {lab_pin.sym} 3980 200 0 0 {name=l162 lab=QB}
C {lab_pin.sym} 4020 230 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 4020 200 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 200 0 0 {name=MLN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 170 0 0 {name=l165 lab=Q}
C {lab_pin.sym} 4380 200 0 0 {name=l166 lab=GR}
C {lab_pin.sym} 4420 230 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 4420 200 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 400 0 0 {name=MLP4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 430 0 0 {name=l169 lab=L3}
C {lab_pin.sym} 3580 400 0 0 {name=l170 lab=Q}
C {lab_pin.sym} 3620 370 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 3620 400 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4000 400 0 0 {name=MLP5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 430 0 0 {name=l173 lab=QB}
C {lab_pin.sym} 3980 400 0 0 {name=l174 lab=GD}
C {lab_pin.sym} 4020 370 0 0 {name=l175 lab=L3}
C {lab_pin.sym} 4020 400 0 0 {name=l176 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=MLN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 570 0 0 {name=l177 lab=QB}
C {lab_pin.sym} 3580 600 0 0 {name=l178 lab=Q}
C {lab_pin.sym} 3620 630 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 3620 600 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=MLN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 570 0 0 {name=l181 lab=QB}
C {lab_pin.sym} 3980 600 0 0 {name=l182 lab=GD}
C {lab_pin.sym} 4020 630 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 4020 600 0 0 {name=l184 lab=VSS}
C {capa.sym} 0 1000 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 970 0 0 {name=l185 lab=RP}
C {lab_pin.sym} 0 1030 0 0 {name=l186 lab=VSS}
C {capa.sym} 200 1000 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 970 0 0 {name=l187 lab=RN}
C {lab_pin.sym} 200 1030 0 0 {name=l188 lab=VSS}
C {capa.sym} 400 1000 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 970 0 0 {name=l189 lab=RB}
C {lab_pin.sym} 400 1030 0 0 {name=l190 lab=VSS}
C {capa.sym} 600 1000 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 970 0 0 {name=l191 lab=R1}
C {lab_pin.sym} 600 1030 0 0 {name=l192 lab=VSS}
C {capa.sym} 800 1000 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 970 0 0 {name=l193 lab=DP}
C {lab_pin.sym} 800 1030 0 0 {name=l194 lab=VSS}
C {capa.sym} 1000 1000 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 970 0 0 {name=l195 lab=DN}
C {lab_pin.sym} 1000 1030 0 0 {name=l196 lab=VSS}
C {capa.sym} 1200 1000 0 0 {name=C7 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 970 0 0 {name=l197 lab=DB}
C {lab_pin.sym} 1200 1030 0 0 {name=l198 lab=VSS}
C {capa.sym} 1400 1000 0 0 {name=C8 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1400 970 0 0 {name=l199 lab=D1}
C {lab_pin.sym} 1400 1030 0 0 {name=l200 lab=VSS}
C {capa.sym} 1600 1000 0 0 {name=C9 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1600 970 0 0 {name=l201 lab=REQB}
C {lab_pin.sym} 1600 1030 0 0 {name=l202 lab=VSS}
C {capa.sym} 1800 1000 0 0 {name=C10 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 970 0 0 {name=l203 lab=A1}
C {lab_pin.sym} 1800 1030 0 0 {name=l204 lab=VSS}
C {capa.sym} 2000 1000 0 0 {name=C11 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 970 0 0 {name=l205 lab=ARM}
C {lab_pin.sym} 2000 1030 0 0 {name=l206 lab=VSS}
C {capa.sym} 2200 1000 0 0 {name=C12 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2200 970 0 0 {name=l207 lab=NR}
C {lab_pin.sym} 2200 1030 0 0 {name=l208 lab=VSS}
C {capa.sym} 2400 1000 0 0 {name=C13 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2400 970 0 0 {name=l209 lab=ND}
C {lab_pin.sym} 2400 1030 0 0 {name=l210 lab=VSS}
C {capa.sym} 2600 1000 0 0 {name=C14 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2600 970 0 0 {name=l211 lab=XR1}
C {lab_pin.sym} 2600 1030 0 0 {name=l212 lab=VSS}
C {capa.sym} 2800 1000 0 0 {name=C15 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2800 970 0 0 {name=l213 lab=XR2}
C {lab_pin.sym} 2800 1030 0 0 {name=l214 lab=VSS}
C {capa.sym} 3000 1000 0 0 {name=C16 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3000 970 0 0 {name=l215 lab=XD1}
C {lab_pin.sym} 3000 1030 0 0 {name=l216 lab=VSS}
C {capa.sym} 3200 1000 0 0 {name=C17 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3200 970 0 0 {name=l217 lab=XD2}
C {lab_pin.sym} 3200 1030 0 0 {name=l218 lab=VSS}
C {capa.sym} 3400 1000 0 0 {name=C18 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3400 970 0 0 {name=l219 lab=GR}
C {lab_pin.sym} 3400 1030 0 0 {name=l220 lab=VSS}
C {capa.sym} 3600 1000 0 0 {name=C19 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 970 0 0 {name=l221 lab=GD}
C {lab_pin.sym} 3600 1030 0 0 {name=l222 lab=VSS}
C {capa.sym} 3800 1000 0 0 {name=C20 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3800 970 0 0 {name=l223 lab=RST}
C {lab_pin.sym} 3800 1030 0 0 {name=l224 lab=VSS}
C {capa.sym} 4000 1000 0 0 {name=C21 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 4000 970 0 0 {name=l225 lab=L1}
C {lab_pin.sym} 4000 1030 0 0 {name=l226 lab=VSS}
C {capa.sym} 4200 1000 0 0 {name=C22 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 4200 970 0 0 {name=l227 lab=L2}
C {lab_pin.sym} 4200 1030 0 0 {name=l228 lab=VSS}
C {capa.sym} 4400 1000 0 0 {name=C23 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 4400 970 0 0 {name=l229 lab=L3}
C {lab_pin.sym} 4400 1030 0 0 {name=l230 lab=VSS}
C {capa.sym} 4600 1000 0 0 {name=C24 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 4600 970 0 0 {name=l231 lab=QB}
C {lab_pin.sym} 4600 1030 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l234 lab=R1}
C {lab_pin.sym} 20 1430 0 0 {name=l235 lab=BOTHB}
C {lab_pin.sym} 20 1400 0 0 {name=l236 lab=VDD}
T {both inputs high, equal gate loads on R1 and D1} 40 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MBP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 380 1400 0 0 {name=l238 lab=D1}
C {lab_pin.sym} 420 1430 0 0 {name=l239 lab=BOTHB}
C {lab_pin.sym} 420 1400 0 0 {name=l240 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MCP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 780 1400 0 0 {name=l242 lab=BOTHB}
C {lab_pin.sym} 820 1430 0 0 {name=l243 lab=CLR}
C {lab_pin.sym} 820 1400 0 0 {name=l244 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=MSP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 1180 1400 0 0 {name=l246 lab=REQB}
C {lab_pin.sym} 1220 1430 0 0 {name=l247 lab=S1}
C {lab_pin.sym} 1220 1400 0 0 {name=l248 lab=VDD}
T {arm set only while both inputs are low, wide to outdrive the keeper} 1240 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MSP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l249 lab=S1}
C {lab_pin.sym} 1580 1400 0 0 {name=l250 lab=RST}
C {lab_pin.sym} 1620 1430 0 0 {name=l251 lab=S2}
C {lab_pin.sym} 1620 1400 0 0 {name=l252 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=MSP3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l253 lab=S2}
C {lab_pin.sym} 1980 1400 0 0 {name=l254 lab=R1}
C {lab_pin.sym} 2020 1430 0 0 {name=l255 lab=S3}
C {lab_pin.sym} 2020 1400 0 0 {name=l256 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1400 0 0 {name=MSP4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 0 {name=l257 lab=S3}
C {lab_pin.sym} 2380 1400 0 0 {name=l258 lab=D1}
C {lab_pin.sym} 2420 1430 0 0 {name=l259 lab=AL}
C {lab_pin.sym} 2420 1400 0 0 {name=l260 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1400 0 0 {name=MLIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 2780 1400 0 0 {name=l262 lab=AL}
C {lab_pin.sym} 2820 1430 0 0 {name=l263 lab=ALB}
C {lab_pin.sym} 2820 1400 0 0 {name=l264 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1400 0 0 {name=MWP L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1370 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 3180 1400 0 0 {name=l266 lab=ALB}
C {lab_pin.sym} 3220 1430 0 0 {name=l267 lab=AL}
C {lab_pin.sym} 3220 1400 0 0 {name=l268 lab=VDD}
T {weak high keeper, long so the clear wins} 3240 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MBN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l269 lab=BOTHB}
C {lab_pin.sym} -20 1600 0 0 {name=l270 lab=R1}
C {lab_pin.sym} 20 1630 0 0 {name=l271 lab=B1}
C {lab_pin.sym} 20 1600 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MBN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l273 lab=B1}
C {lab_pin.sym} 380 1600 0 0 {name=l274 lab=D1}
C {lab_pin.sym} 420 1630 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 420 1600 0 0 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MCN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l277 lab=CLR}
C {lab_pin.sym} 780 1600 0 0 {name=l278 lab=BOTHB}
C {lab_pin.sym} 820 1630 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 820 1600 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MKN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l281 lab=AL}
C {lab_pin.sym} 1180 1600 0 0 {name=l282 lab=CLR}
C {lab_pin.sym} 1220 1630 0 0 {name=l283 lab=VSS}
C {lab_pin.sym} 1220 1600 0 0 {name=l284 lab=VSS}
T {arm cleared once both inputs are high, so a falling winner cannot hand over the grant} 1240 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MKN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l285 lab=AL}
C {lab_pin.sym} 1580 1600 0 0 {name=l286 lab=RST}
C {lab_pin.sym} 1620 1630 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 1620 1600 0 0 {name=l288 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1600 0 0 {name=MLIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 0 {name=l289 lab=ALB}
C {lab_pin.sym} 2780 1600 0 0 {name=l290 lab=AL}
C {lab_pin.sym} 2820 1630 0 0 {name=l291 lab=VSS}
C {lab_pin.sym} 2820 1600 0 0 {name=l292 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1600 0 0 {name=MWN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1570 0 0 {name=l293 lab=AL}
C {lab_pin.sym} 3180 1600 0 0 {name=l294 lab=ALB}
C {lab_pin.sym} 3220 1630 0 0 {name=l295 lab=K1}
C {lab_pin.sym} 3220 1600 0 0 {name=l296 lab=VSS}
C {capa.sym} 4800 1000 0 0 {name=C25 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 4800 970 0 0 {name=l297 lab=B1}
C {lab_pin.sym} 4800 1030 0 0 {name=l298 lab=VSS}
C {capa.sym} 5000 1000 0 0 {name=C26 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 5000 970 0 0 {name=l299 lab=BOTHB}
C {lab_pin.sym} 5000 1030 0 0 {name=l300 lab=VSS}
C {capa.sym} 5200 1000 0 0 {name=C27 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 5200 970 0 0 {name=l301 lab=CLR}
C {lab_pin.sym} 5200 1030 0 0 {name=l302 lab=VSS}
C {capa.sym} 5400 1000 0 0 {name=C28 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 5400 970 0 0 {name=l303 lab=S1}
C {lab_pin.sym} 5400 1030 0 0 {name=l304 lab=VSS}
C {capa.sym} 5600 1000 0 0 {name=C29 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 5600 970 0 0 {name=l305 lab=S2}
C {lab_pin.sym} 5600 1030 0 0 {name=l306 lab=VSS}
C {capa.sym} 5800 1000 0 0 {name=C30 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 5800 970 0 0 {name=l307 lab=S3}
C {lab_pin.sym} 5800 1030 0 0 {name=l308 lab=VSS}
C {capa.sym} 6000 1000 0 0 {name=C31 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6000 970 0 0 {name=l309 lab=AL}
C {lab_pin.sym} 6000 1030 0 0 {name=l310 lab=VSS}
C {capa.sym} 6200 1000 0 0 {name=C32 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6200 970 0 0 {name=l311 lab=ALB}
C {lab_pin.sym} 6200 1030 0 0 {name=l312 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1600 0 0 {name=MWN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1570 0 0 {name=l313 lab=K1}
C {lab_pin.sym} 3580 1600 0 0 {name=l314 lab=REQB}
C {lab_pin.sym} 3620 1630 0 0 {name=l315 lab=VSS}
C {lab_pin.sym} 3620 1600 0 0 {name=l316 lab=VSS}
T {low keeper off while a request is set, so the set stack has no fight} 3640 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 400 0 0 {name=MEP L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 370 0 0 {name=l317 lab=VDD}
C {lab_pin.sym} 4380 400 0 0 {name=l318 lab=QB}
C {lab_pin.sym} 4420 430 0 0 {name=l319 lab=EARLY}
C {lab_pin.sym} 4420 400 0 0 {name=l320 lab=VDD}
T {output buffer, keeps the wire and the synchroniser off the latch} 4440 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 600 0 0 {name=MEN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 570 0 0 {name=l321 lab=EARLY}
C {lab_pin.sym} 4380 600 0 0 {name=l322 lab=QB}
C {lab_pin.sym} 4420 630 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 4420 600 0 0 {name=l324 lab=VSS}
C {capa.sym} 6400 1000 0 0 {name=C33 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6400 970 0 0 {name=l325 lab=K1}
C {lab_pin.sym} 6400 1030 0 0 {name=l326 lab=VSS}
C {capa.sym} 6600 1000 0 0 {name=C34 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 6600 970 0 0 {name=l327 lab=Q}
C {lab_pin.sym} 6600 1030 0 0 {name=l328 lab=VSS}
T {wire estimate, 2 fF on each internal net} 0 1080 0 0 0.2 0.2 {}
