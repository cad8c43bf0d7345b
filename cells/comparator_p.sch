v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator_p.sch    window comparator, PMOS inputs, clocked by REF} -200 -320 0 0 0.4 0.4 {}
C {iopin.sym} -200 -280 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=CLK}
C {ipin.sym} -200 -220 0 0 {name=p4 lab=INP}
C {ipin.sym} -200 -200 0 0 {name=p5 lab=INN}
C {opin.sym} -200 -180 0 0 {name=p6 lab=Q}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -600 -500 0 0 {name=R1 L=7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -600 -530 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -600 -470 0 0 {name=l2 lab=PT}
C {lab_pin.sym} -620 -500 0 0 {name=l3 lab=VSS}
T {tail resistor, about 10 uA at VLO} -560 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -200 0 0 {name=M1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -780 -170 0 0 {name=l4 lab=A1}
C {lab_pin.sym} -820 -200 0 0 {name=l5 lab=INP}
C {lab_pin.sym} -780 -230 0 0 {name=l6 lab=PT}
C {lab_pin.sym} -780 -200 0 0 {name=l7 lab=VDD}
T {preamp pair sets the offset; it keeps the latch's kickback off the ladder tap} -760 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -200 0 0 {name=M2 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -170 0 0 {name=l8 lab=A2}
C {lab_pin.sym} -420 -200 0 0 {name=l9 lab=INN}
C {lab_pin.sym} -380 -230 0 0 {name=l10 lab=PT}
C {lab_pin.sym} -380 -200 0 0 {name=l11 lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -1000 100 0 0 {name=R2 L=7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1000 70 0 0 {name=l12 lab=A1}
C {lab_pin.sym} -1000 130 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} -1020 100 0 0 {name=l14 lab=VSS}
T {poly loads like the tail, so the drop tracks it} -960 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -600 100 0 0 {name=R3 L=7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -600 70 0 0 {name=l15 lab=A2}
C {lab_pin.sym} -600 130 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} -620 100 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 -600 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -570 0 0 {name=l18 lab=CLKB}
C {lab_pin.sym} -420 -600 0 0 {name=l19 lab=CLK}
C {lab_pin.sym} -380 -630 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} -380 -600 0 0 {name=l21 lab=VDD}
T {clock inverter} -360 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -800 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -830 0 0 {name=l22 lab=CLKB}
C {lab_pin.sym} -420 -800 0 0 {name=l23 lab=CLK}
C {lab_pin.sym} -380 -770 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} -380 -800 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l26 lab=TAIL}
C {lab_pin.sym} -20 -400 0 0 {name=l27 lab=CLKB}
C {lab_pin.sym} 20 -430 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 20 -400 0 0 {name=l29 lab=VDD}
T {tail} 40 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l30 lab=X1}
C {lab_pin.sym} -20 -200 0 0 {name=l31 lab=A2}
C {lab_pin.sym} 20 -230 0 0 {name=l32 lab=TAIL}
C {lab_pin.sym} 20 -200 0 0 {name=l33 lab=VDD}
T {latch pair, A1 falls as INP rises} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l34 lab=X2}
C {lab_pin.sym} 380 -200 0 0 {name=l35 lab=A1}
C {lab_pin.sym} 420 -230 0 0 {name=l36 lab=TAIL}
C {lab_pin.sym} 420 -200 0 0 {name=l37 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l38 lab=B1}
C {lab_pin.sym} -20 0 0 0 {name=l39 lab=B2}
C {lab_pin.sym} 20 -30 0 0 {name=l40 lab=X1}
C {lab_pin.sym} 20 0 0 0 {name=l41 lab=VDD}
T {PMOS latch} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l42 lab=B2}
C {lab_pin.sym} 380 0 0 0 {name=l43 lab=B1}
C {lab_pin.sym} 420 -30 0 0 {name=l44 lab=X2}
C {lab_pin.sym} 420 0 0 0 {name=l45 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l46 lab=B1}
C {lab_pin.sym} -20 200 0 0 {name=l47 lab=B2}
C {lab_pin.sym} 20 230 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l49 lab=VSS}
T {NMOS latch} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l50 lab=B2}
C {lab_pin.sym} 380 200 0 0 {name=l51 lab=B1}
C {lab_pin.sym} 420 230 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l54 lab=B1}
C {lab_pin.sym} 780 200 0 0 {name=l55 lab=CLKB}
C {lab_pin.sym} 820 230 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l57 lab=VSS}
T {output reset while CLK is low} 840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l58 lab=B2}
C {lab_pin.sym} 1180 200 0 0 {name=l59 lab=CLKB}
C {lab_pin.sym} 1220 230 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l62 lab=X1}
C {lab_pin.sym} 780 -200 0 0 {name=l63 lab=CLKB}
C {lab_pin.sym} 820 -170 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 820 -200 0 0 {name=l65 lab=VSS}
T {inner reset clears the last decision} 840 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l66 lab=X2}
C {lab_pin.sym} 1180 -200 0 0 {name=l67 lab=CLKB}
C {lab_pin.sym} 1220 -170 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 1220 -200 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 0 {name=l70 lab=S1}
C {lab_pin.sym} 1580 -400 0 0 {name=l71 lab=B1}
C {lab_pin.sym} 1620 -430 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 1620 -400 0 0 {name=l73 lab=VDD}
T {SR latch holds Q while B1 and B2 are reset low} 1640 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 0 {name=l74 lab=Q}
C {lab_pin.sym} 1580 -200 0 0 {name=l75 lab=QB}
C {lab_pin.sym} 1620 -230 0 0 {name=l76 lab=S1}
C {lab_pin.sym} 1620 -200 0 0 {name=l77 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l78 lab=Q}
C {lab_pin.sym} 1580 0 0 0 {name=l79 lab=B1}
C {lab_pin.sym} 1620 30 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 1980 0 0 0 {name=l83 lab=QB}
C {lab_pin.sym} 2020 30 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -370 0 0 {name=l86 lab=S2}
C {lab_pin.sym} 2380 -400 0 0 {name=l87 lab=B2}
C {lab_pin.sym} 2420 -430 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 2420 -400 0 0 {name=l89 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -170 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 2380 -200 0 0 {name=l91 lab=Q}
C {lab_pin.sym} 2420 -230 0 0 {name=l92 lab=S2}
C {lab_pin.sym} 2420 -200 0 0 {name=l93 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l94 lab=QB}
C {lab_pin.sym} 2380 0 0 0 {name=l95 lab=B2}
C {lab_pin.sym} 2420 30 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l98 lab=QB}
C {lab_pin.sym} 2780 0 0 0 {name=l99 lab=Q}
C {lab_pin.sym} 2820 30 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l101 lab=VSS}
C {capa.sym} 0 700 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 670 0 0 {name=l102 lab=PT}
C {lab_pin.sym} 0 730 0 0 {name=l103 lab=VSS}
C {capa.sym} 200 700 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 670 0 0 {name=l104 lab=A1}
C {lab_pin.sym} 200 730 0 0 {name=l105 lab=VSS}
C {capa.sym} 400 700 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 670 0 0 {name=l106 lab=A2}
C {lab_pin.sym} 400 730 0 0 {name=l107 lab=VSS}
C {capa.sym} 600 700 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 670 0 0 {name=l108 lab=CLKB}
C {lab_pin.sym} 600 730 0 0 {name=l109 lab=VSS}
C {capa.sym} 800 700 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 670 0 0 {name=l110 lab=TAIL}
C {lab_pin.sym} 800 730 0 0 {name=l111 lab=VSS}
C {capa.sym} 1000 700 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 670 0 0 {name=l112 lab=X1}
C {lab_pin.sym} 1000 730 0 0 {name=l113 lab=VSS}
C {capa.sym} 1200 700 0 0 {name=C7 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 670 0 0 {name=l114 lab=X2}
C {lab_pin.sym} 1200 730 0 0 {name=l115 lab=VSS}
C {capa.sym} 1400 700 0 0 {name=C8 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1400 670 0 0 {name=l116 lab=B1}
C {lab_pin.sym} 1400 730 0 0 {name=l117 lab=VSS}
C {capa.sym} 1600 700 0 0 {name=C9 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1600 670 0 0 {name=l118 lab=B2}
C {lab_pin.sym} 1600 730 0 0 {name=l119 lab=VSS}
C {capa.sym} 1800 700 0 0 {name=C10 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 670 0 0 {name=l120 lab=S1}
C {lab_pin.sym} 1800 730 0 0 {name=l121 lab=VSS}
C {capa.sym} 2000 700 0 0 {name=C11 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 670 0 0 {name=l122 lab=S2}
C {lab_pin.sym} 2000 730 0 0 {name=l123 lab=VSS}
C {capa.sym} 2200 700 0 0 {name=C12 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2200 670 0 0 {name=l124 lab=QB}
C {lab_pin.sym} 2200 730 0 0 {name=l125 lab=VSS}
T {wire estimate, 2 fF on each internal net} 0 780 0 0 0.2 0.2 {}
