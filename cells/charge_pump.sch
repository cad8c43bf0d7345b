v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge_pump.sch    steered charge pump} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -620 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -600 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=UP}
C {ipin.sym} -400 -560 0 0 {name=p5 lab=UPB}
C {ipin.sym} -400 -540 0 0 {name=p6 lab=DN}
C {ipin.sym} -400 -520 0 0 {name=p7 lab=DNB}
C {iopin.sym} -400 -500 0 0 {name=p8 lab=IREF}
C {ipin.sym} -400 -480 0 0 {name=p9 lab=ICP4}
C {ipin.sym} -400 -460 0 0 {name=p10 lab=ICP3}
C {ipin.sym} -400 -440 0 0 {name=p11 lab=ICP2}
C {ipin.sym} -400 -420 0 0 {name=p12 lab=ICP1}
C {ipin.sym} -400 -400 0 0 {name=p13 lab=ICP0}
C {ipin.sym} -400 -380 0 0 {name=p14 lab=TRIM5}
C {ipin.sym} -400 -360 0 0 {name=p15 lab=TRIM4}
C {ipin.sym} -400 -340 0 0 {name=p16 lab=TRIM3}
C {ipin.sym} -400 -320 0 0 {name=p17 lab=TRIM2}
C {ipin.sym} -400 -300 0 0 {name=p18 lab=TRIM1}
C {ipin.sym} -400 -280 0 0 {name=p19 lab=TRIM0}
C {ipin.sym} -400 -260 0 0 {name=p20 lab=PRESET}
C {ipin.sym} -400 -240 0 0 {name=p21 lab=VMID}
C {iopin.sym} -400 -220 0 0 {name=p22 lab=VCTRL}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF L=1 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {IREF diode, 16 units of 0.625 uA} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MDAC0 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=DAC0}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
T {ICP0 weight, 1 units of Icp/16} 540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MICP0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=ICP0}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=DAC0}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VSS}
T {drain switch, small drop} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MDAC1 L=1 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=DAC1}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=VSS}
T {ICP1 weight, 2 units of Icp/16} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MICP1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=ICP1}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=DAC1}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=VSS}
T {drain switch, small drop} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MDAC2 L=1 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=DAC2}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=IREF}
C {lab_pin.sym} 2520 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=VSS}
T {ICP2 weight, 4 units of Icp/16} 2540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MICP2 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l25 lab=VBP}
C {lab_pin.sym} 2980 0 0 0 {name=l26 lab=ICP2}
C {lab_pin.sym} 3020 30 0 0 {name=l27 lab=DAC2}
C {lab_pin.sym} 3020 0 0 0 {name=l28 lab=VSS}
T {drain switch, small drop} 3040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MDAC3 L=1 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l29 lab=DAC3}
C {lab_pin.sym} 3480 0 0 0 {name=l30 lab=IREF}
C {lab_pin.sym} 3520 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 3520 0 0 0 {name=l32 lab=VSS}
T {ICP3 weight, 8 units of Icp/16} 3540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MICP3 L=0.15 W=3.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=VBP}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=ICP3}
C {lab_pin.sym} 20 350 0 0 {name=l35 lab=DAC3}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=VSS}
T {drain switch, small drop} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 320 0 0 {name=MDAC4 L=1 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l37 lab=DAC4}
C {lab_pin.sym} 480 320 0 0 {name=l38 lab=IREF}
C {lab_pin.sym} 520 350 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 520 320 0 0 {name=l40 lab=VSS}
T {ICP4 weight, 16 units of Icp/16} 540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=MICP4 L=0.15 W=3.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l41 lab=VBP}
C {lab_pin.sym} 980 320 0 0 {name=l42 lab=ICP4}
C {lab_pin.sym} 1020 350 0 0 {name=l43 lab=DAC4}
C {lab_pin.sym} 1020 320 0 0 {name=l44 lab=VSS}
T {drain switch, small drop} 1040 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 320 0 0 {name=MPREF L=1 W=4 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1480 320 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 1520 350 0 0 {name=l47 lab=VBP}
C {lab_pin.sym} 1520 320 0 0 {name=l48 lab=VDD}
T {Icp/16 diode, 5 units so one unit is 1.25% of Icp} 1540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 320 0 0 {name=MPCOPY L=1 W=4 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1980 320 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 2020 350 0 0 {name=l51 lab=VBN}
C {lab_pin.sym} 2020 320 0 0 {name=l52 lab=VDD}
T {copies Icp/16 to the NMOS side} 2040 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 320 0 0 {name=MNREF L=1 W=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 290 0 0 {name=l53 lab=VBN}
C {lab_pin.sym} 2480 320 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 2520 350 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2520 320 0 0 {name=l56 lab=VSS}
T {Icp/16 diode for DN, 5 units} 2540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 320 0 0 {name=MUP L=1 W=4 nf=1 mult=80 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 290 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 2980 320 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 3020 350 0 0 {name=l59 lab=UPTAIL}
C {lab_pin.sym} 3020 320 0 0 {name=l60 lab=VDD}
T {UP source, 80 units is Icp, long for output resistance} 3040 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 320 0 0 {name=MDN L=1 W=1 nf=1 mult=80 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 290 0 0 {name=l61 lab=DNTAIL}
C {lab_pin.sym} 3480 320 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 3520 350 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 3520 320 0 0 {name=l64 lab=VSS}
T {DN sink, 80 units is Icp} 3540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MSUP L=0.25 W=4 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l65 lab=UPTAIL}
C {lab_pin.sym} -20 640 0 0 {name=l66 lab=GUP}
C {lab_pin.sym} 20 670 0 0 {name=l67 lab=VCTRL}
C {lab_pin.sym} 20 640 0 0 {name=l68 lab=VDD}
T {UP to VCTRL, 0.4 V headroom at ss and 1.3 V} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 640 0 0 {name=MSUR L=0.25 W=4 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 610 0 0 {name=l69 lab=UPTAIL}
C {lab_pin.sym} 480 640 0 0 {name=l70 lab=GUR}
C {lab_pin.sym} 520 670 0 0 {name=l71 lab=REPL}
C {lab_pin.sym} 520 640 0 0 {name=l72 lab=VDD}
T {UP to replica, equal to MSUP} 540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 640 0 0 {name=MSDN L=0.15 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 610 0 0 {name=l73 lab=VCTRL}
C {lab_pin.sym} 980 640 0 0 {name=l74 lab=GDN}
C {lab_pin.sym} 1020 670 0 0 {name=l75 lab=DNTAIL}
C {lab_pin.sym} 1020 640 0 0 {name=l76 lab=VSS}
T {DN to VCTRL} 1040 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 640 0 0 {name=MSDR L=0.15 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 610 0 0 {name=l77 lab=REPL}
C {lab_pin.sym} 1480 640 0 0 {name=l78 lab=GDR}
C {lab_pin.sym} 1520 670 0 0 {name=l79 lab=DNTAIL}
C {lab_pin.sym} 1520 640 0 0 {name=l80 lab=VSS}
T {DN to replica, equal to MSDN} 1540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 640 0 0 {name=MDUPN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 610 0 0 {name=l81 lab=GUP}
C {lab_pin.sym} 1980 640 0 0 {name=l82 lab=UP}
C {lab_pin.sym} 2020 670 0 0 {name=l83 lab=NUP}
C {lab_pin.sym} 2020 640 0 0 {name=l84 lab=VSS}
T {fast fall, MSUP closes first} 2040 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 640 0 0 {name=MDUPP L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 610 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 2480 640 0 0 {name=l86 lab=UP}
C {lab_pin.sym} 2520 670 0 0 {name=l87 lab=GUP}
C {lab_pin.sym} 2520 640 0 0 {name=l88 lab=VDD}
T {slow rise} 2540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 640 0 0 {name=MDURN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 610 0 0 {name=l89 lab=GUR}
C {lab_pin.sym} 2980 640 0 0 {name=l90 lab=UPB}
C {lab_pin.sym} 3020 670 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 3020 640 0 0 {name=l92 lab=VSS}
T {fast fall, MSUR closes first} 3040 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 640 0 0 {name=MDURP L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 610 0 0 {name=l93 lab=PUR}
C {lab_pin.sym} 3480 640 0 0 {name=l94 lab=UPB}
C {lab_pin.sym} 3520 670 0 0 {name=l95 lab=GUR}
C {lab_pin.sym} 3520 640 0 0 {name=l96 lab=VDD}
T {slow rise} 3540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MDDNP L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l97 lab=PDN}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=DNB}
C {lab_pin.sym} 20 990 0 0 {name=l99 lab=GDN}
C {lab_pin.sym} 20 960 0 0 {name=l100 lab=VDD}
T {fast rise, MSDN closes first} 40 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 960 0 0 {name=MDDNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 930 0 0 {name=l101 lab=GDN}
C {lab_pin.sym} 480 960 0 0 {name=l102 lab=DNB}
C {lab_pin.sym} 520 990 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 520 960 0 0 {name=l104 lab=VSS}
T {slow fall} 540 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 960 0 0 {name=MDDRP L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 980 960 0 0 {name=l106 lab=DN}
C {lab_pin.sym} 1020 990 0 0 {name=l107 lab=GDR}
C {lab_pin.sym} 1020 960 0 0 {name=l108 lab=VDD}
T {fast rise, MSDR closes first} 1040 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 960 0 0 {name=MDDRN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l109 lab=GDR}
C {lab_pin.sym} 1480 960 0 0 {name=l110 lab=DN}
C {lab_pin.sym} 1520 990 0 0 {name=l111 lab=NDR}
C {lab_pin.sym} 1520 960 0 0 {name=l112 lab=VSS}
T {slow fall} 1540 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 960 0 0 {name=MTUP0 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1980 960 0 0 {name=l114 lab=VBP}
C {lab_pin.sym} 2020 990 0 0 {name=l115 lab=UT0}
C {lab_pin.sym} 2020 960 0 0 {name=l116 lab=VDD}
T {UP trim, 1 units} 2040 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 960 0 0 {name=MBUP0 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 930 0 0 {name=l117 lab=UT0}
C {lab_pin.sym} 2480 960 0 0 {name=l118 lab=TRIMB0}
C {lab_pin.sym} 2520 990 0 0 {name=l119 lab=UPTRIM}
C {lab_pin.sym} 2520 960 0 0 {name=l120 lab=VDD}
T {on for TRIM bit set} 2540 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 960 0 0 {name=MTDN0 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 930 0 0 {name=l121 lab=DT0}
C {lab_pin.sym} 2980 960 0 0 {name=l122 lab=VBN}
C {lab_pin.sym} 3020 990 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 3020 960 0 0 {name=l124 lab=VSS}
T {DN trim, 1 units} 3040 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 960 0 0 {name=MBDN0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 930 0 0 {name=l125 lab=DNTRIM}
C {lab_pin.sym} 3480 960 0 0 {name=l126 lab=TRIMB0}
C {lab_pin.sym} 3520 990 0 0 {name=l127 lab=DT0}
C {lab_pin.sym} 3520 960 0 0 {name=l128 lab=VSS}
T {on for TRIM bit clear} 3540 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MTUP1 L=1 W=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} -20 1280 0 0 {name=l130 lab=VBP}
C {lab_pin.sym} 20 1310 0 0 {name=l131 lab=UT1}
C {lab_pin.sym} 20 1280 0 0 {name=l132 lab=VDD}
T {UP trim, 2 units} 40 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1280 0 0 {name=MBUP1 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1250 0 0 {name=l133 lab=UT1}
C {lab_pin.sym} 480 1280 0 0 {name=l134 lab=TRIMB1}
C {lab_pin.sym} 520 1310 0 0 {name=l135 lab=UPTRIM}
C {lab_pin.sym} 520 1280 0 0 {name=l136 lab=VDD}
T {on for TRIM bit set} 540 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1280 0 0 {name=MTDN1 L=1 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1250 0 0 {name=l137 lab=DT1}
C {lab_pin.sym} 980 1280 0 0 {name=l138 lab=VBN}
C {lab_pin.sym} 1020 1310 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1020 1280 0 0 {name=l140 lab=VSS}
T {DN trim, 2 units} 1040 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1280 0 0 {name=MBDN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1250 0 0 {name=l141 lab=DNTRIM}
C {lab_pin.sym} 1480 1280 0 0 {name=l142 lab=TRIMB1}
C {lab_pin.sym} 1520 1310 0 0 {name=l143 lab=DT1}
C {lab_pin.sym} 1520 1280 0 0 {name=l144 lab=VSS}
T {on for TRIM bit clear} 1540 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1280 0 0 {name=MTUP2 L=1 W=4 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1250 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1980 1280 0 0 {name=l146 lab=VBP}
C {lab_pin.sym} 2020 1310 0 0 {name=l147 lab=UT2}
C {lab_pin.sym} 2020 1280 0 0 {name=l148 lab=VDD}
T {UP trim, 4 units} 2040 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1280 0 0 {name=MBUP2 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1250 0 0 {name=l149 lab=UT2}
C {lab_pin.sym} 2480 1280 0 0 {name=l150 lab=TRIMB2}
C {lab_pin.sym} 2520 1310 0 0 {name=l151 lab=UPTRIM}
C {lab_pin.sym} 2520 1280 0 0 {name=l152 lab=VDD}
T {on for TRIM bit set} 2540 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1280 0 0 {name=MTDN2 L=1 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1250 0 0 {name=l153 lab=DT2}
C {lab_pin.sym} 2980 1280 0 0 {name=l154 lab=VBN}
C {lab_pin.sym} 3020 1310 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 3020 1280 0 0 {name=l156 lab=VSS}
T {DN trim, 4 units} 3040 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1280 0 0 {name=MBDN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1250 0 0 {name=l157 lab=DNTRIM}
C {lab_pin.sym} 3480 1280 0 0 {name=l158 lab=TRIMB2}
C {lab_pin.sym} 3520 1310 0 0 {name=l159 lab=DT2}
C {lab_pin.sym} 3520 1280 0 0 {name=l160 lab=VSS}
T {on for TRIM bit clear} 3540 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MTUP3 L=1 W=4 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l162 lab=VBP}
C {lab_pin.sym} 20 1630 0 0 {name=l163 lab=UT3}
C {lab_pin.sym} 20 1600 0 0 {name=l164 lab=VDD}
T {UP trim, 8 units} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1600 0 0 {name=MBUP3 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l165 lab=UT3}
C {lab_pin.sym} 480 1600 0 0 {name=l166 lab=TRIMB3}
C {lab_pin.sym} 520 1630 0 0 {name=l167 lab=UPTRIM}
C {lab_pin.sym} 520 1600 0 0 {name=l168 lab=VDD}
T {on for TRIM bit set} 540 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MTDN3 L=1 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l169 lab=DT3}
C {lab_pin.sym} 980 1600 0 0 {name=l170 lab=VBN}
C {lab_pin.sym} 1020 1630 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 1020 1600 0 0 {name=l172 lab=VSS}
T {DN trim, 8 units} 1040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MBDN3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l173 lab=DNTRIM}
C {lab_pin.sym} 1480 1600 0 0 {name=l174 lab=TRIMB3}
C {lab_pin.sym} 1520 1630 0 0 {name=l175 lab=DT3}
C {lab_pin.sym} 1520 1600 0 0 {name=l176 lab=VSS}
T {on for TRIM bit clear} 1540 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MTUP4 L=1 W=4 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 1980 1600 0 0 {name=l178 lab=VBP}
C {lab_pin.sym} 2020 1630 0 0 {name=l179 lab=UT4}
C {lab_pin.sym} 2020 1600 0 0 {name=l180 lab=VDD}
T {UP trim, 16 units} 2040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1600 0 0 {name=MBUP4 L=0.35 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1570 0 0 {name=l181 lab=UT4}
C {lab_pin.sym} 2480 1600 0 0 {name=l182 lab=TRIMB4}
C {lab_pin.sym} 2520 1630 0 0 {name=l183 lab=UPTRIM}
C {lab_pin.sym} 2520 1600 0 0 {name=l184 lab=VDD}
T {on for TRIM bit set} 2540 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1600 0 0 {name=MTDN4 L=1 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 0 {name=l185 lab=DT4}
C {lab_pin.sym} 2980 1600 0 0 {name=l186 lab=VBN}
C {lab_pin.sym} 3020 1630 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 3020 1600 0 0 {name=l188 lab=VSS}
T {DN trim, 16 units} 3040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1600 0 0 {name=MBDN4 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1570 0 0 {name=l189 lab=DNTRIM}
C {lab_pin.sym} 3480 1600 0 0 {name=l190 lab=TRIMB4}
C {lab_pin.sym} 3520 1630 0 0 {name=l191 lab=DT4}
C {lab_pin.sym} 3520 1600 0 0 {name=l192 lab=VSS}
T {on for TRIM bit clear} 3540 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MTDNX L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l193 lab=DNTRIM}
C {lab_pin.sym} -20 1920 0 0 {name=l194 lab=VBN}
C {lab_pin.sym} 20 1950 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 20 1920 0 0 {name=l196 lab=VSS}
T {the extra unit that makes |code| for negative codes} 40 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1920 0 0 {name=MGUP L=0.35 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1890 0 0 {name=l197 lab=UPTRIM}
C {lab_pin.sym} 480 1920 0 0 {name=l198 lab=TRIM5}
C {lab_pin.sym} 520 1950 0 0 {name=l199 lab=UPTAIL}
C {lab_pin.sym} 520 1920 0 0 {name=l200 lab=VDD}
T {UP trim for positive codes} 540 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1920 0 0 {name=MGDN L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1890 0 0 {name=l201 lab=DNTAIL}
C {lab_pin.sym} 980 1920 0 0 {name=l202 lab=TRIM5}
C {lab_pin.sym} 1020 1950 0 0 {name=l203 lab=DNTRIM}
C {lab_pin.sym} 1020 1920 0 0 {name=l204 lab=VSS}
T {DN trim for negative codes} 1040 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1920 0 0 {name=MINVN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1890 0 0 {name=l205 lab=TRIMB0}
C {lab_pin.sym} 1480 1920 0 0 {name=l206 lab=TRIM0}
C {lab_pin.sym} 1520 1950 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1520 1920 0 0 {name=l208 lab=VSS}
T {static inverter} 1540 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1920 0 0 {name=MINVP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1890 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 1980 1920 0 0 {name=l210 lab=TRIM0}
C {lab_pin.sym} 2020 1950 0 0 {name=l211 lab=TRIMB0}
C {lab_pin.sym} 2020 1920 0 0 {name=l212 lab=VDD}
T {static inverter} 2040 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1920 0 0 {name=MINVN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1890 0 0 {name=l213 lab=TRIMB1}
C {lab_pin.sym} 2480 1920 0 0 {name=l214 lab=TRIM1}
C {lab_pin.sym} 2520 1950 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 2520 1920 0 0 {name=l216 lab=VSS}
T {static inverter} 2540 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1920 0 0 {name=MINVP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1890 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 2980 1920 0 0 {name=l218 lab=TRIM1}
C {lab_pin.sym} 3020 1950 0 0 {name=l219 lab=TRIMB1}
C {lab_pin.sym} 3020 1920 0 0 {name=l220 lab=VDD}
T {static inverter} 3040 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1920 0 0 {name=MINVN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1890 0 0 {name=l221 lab=TRIMB2}
C {lab_pin.sym} 3480 1920 0 0 {name=l222 lab=TRIM2}
C {lab_pin.sym} 3520 1950 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 3520 1920 0 0 {name=l224 lab=VSS}
T {static inverter} 3540 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2240 0 0 {name=MINVP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} -20 2240 0 0 {name=l226 lab=TRIM2}
C {lab_pin.sym} 20 2270 0 0 {name=l227 lab=TRIMB2}
C {lab_pin.sym} 20 2240 0 0 {name=l228 lab=VDD}
T {static inverter} 40 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2240 0 0 {name=MINVN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2210 0 0 {name=l229 lab=TRIMB3}
C {lab_pin.sym} 480 2240 0 0 {name=l230 lab=TRIM3}
C {lab_pin.sym} 520 2270 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 520 2240 0 0 {name=l232 lab=VSS}
T {static inverter} 540 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2240 0 0 {name=MINVP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2210 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 980 2240 0 0 {name=l234 lab=TRIM3}
C {lab_pin.sym} 1020 2270 0 0 {name=l235 lab=TRIMB3}
C {lab_pin.sym} 1020 2240 0 0 {name=l236 lab=VDD}
T {static inverter} 1040 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2240 0 0 {name=MINVN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2210 0 0 {name=l237 lab=TRIMB4}
C {lab_pin.sym} 1480 2240 0 0 {name=l238 lab=TRIM4}
C {lab_pin.sym} 1520 2270 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 1520 2240 0 0 {name=l240 lab=VSS}
T {static inverter} 1540 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2240 0 0 {name=MINVP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2210 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 1980 2240 0 0 {name=l242 lab=TRIM4}
C {lab_pin.sym} 2020 2270 0 0 {name=l243 lab=TRIMB4}
C {lab_pin.sym} 2020 2240 0 0 {name=l244 lab=VDD}
T {static inverter} 2040 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2240 0 0 {name=MENN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 2210 0 0 {name=l245 lab=ENB}
C {lab_pin.sym} 2480 2240 0 0 {name=l246 lab=EN}
C {lab_pin.sym} 2520 2270 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 2520 2240 0 0 {name=l248 lab=VSS}
T {static inverter} 2540 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2240 0 0 {name=MENP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2210 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 2980 2240 0 0 {name=l250 lab=EN}
C {lab_pin.sym} 3020 2270 0 0 {name=l251 lab=ENB}
C {lab_pin.sym} 3020 2240 0 0 {name=l252 lab=VDD}
T {static inverter} 3040 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2560 0 0 {name=MFNT L=1 W=1 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2530 0 0 {name=l269 lab=NTAIL}
C {lab_pin.sym} 1480 2560 0 0 {name=l270 lab=IREF}
C {lab_pin.sym} 1520 2590 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 1520 2560 0 0 {name=l272 lab=VSS}
T {N pair tail, 15 uA} 1540 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2560 0 0 {name=MFBN L=1 W=1 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2530 0 0 {name=l273 lab=VBF}
C {lab_pin.sym} 1980 2560 0 0 {name=l274 lab=IREF}
C {lab_pin.sym} 2020 2590 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 2020 2560 0 0 {name=l276 lab=VSS}
T {15 uA for the P tail diode} 2040 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2560 0 0 {name=MFBP L=1 W=4 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 2530 0 0 {name=l277 lab=VDD}
C {lab_pin.sym} 2480 2560 0 0 {name=l278 lab=VBF}
C {lab_pin.sym} 2520 2590 0 0 {name=l279 lab=VBF}
C {lab_pin.sym} 2520 2560 0 0 {name=l280 lab=VDD}
T {P tail diode} 2540 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2560 0 0 {name=MFNB L=1 W=1 nf=1 mult=48 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2530 0 0 {name=l281 lab=NBOOST}
C {lab_pin.sym} 2980 2560 0 0 {name=l282 lab=IREF}
C {lab_pin.sym} 3020 2590 0 0 {name=l283 lab=VSS}
C {lab_pin.sym} 3020 2560 0 0 {name=l284 lab=VSS}
T {N tail boost in preset, 30 uA} 3040 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 2560 0 0 {name=MFNS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 2530 0 0 {name=l285 lab=NTAIL}
C {lab_pin.sym} 3480 2560 0 0 {name=l286 lab=PRESET}
C {lab_pin.sym} 3520 2590 0 0 {name=l287 lab=NBOOST}
C {lab_pin.sym} 3520 2560 0 0 {name=l288 lab=VSS}
T {boost switch} 3540 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=MFBB L=1 W=1 nf=1 mult=48 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2850 0 0 {name=l289 lab=VBOOST}
C {lab_pin.sym} -20 2880 0 0 {name=l290 lab=IREF}
C {lab_pin.sym} 20 2910 0 0 {name=l291 lab=VSS}
C {lab_pin.sym} 20 2880 0 0 {name=l292 lab=VSS}
T {P tail boost in preset, 30 uA} 40 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2880 0 0 {name=MFBS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2850 0 0 {name=l293 lab=VBF}
C {lab_pin.sym} 480 2880 0 0 {name=l294 lab=PRESET}
C {lab_pin.sym} 520 2910 0 0 {name=l295 lab=VBOOST}
C {lab_pin.sym} 520 2880 0 0 {name=l296 lab=VSS}
T {boost switch} 540 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2880 0 0 {name=MFPT L=1 W=4 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2850 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 980 2880 0 0 {name=l298 lab=VBF}
C {lab_pin.sym} 1020 2910 0 0 {name=l299 lab=PTAIL}
C {lab_pin.sym} 1020 2880 0 0 {name=l300 lab=VDD}
T {P pair tail, 15 uA} 1040 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 2880 0 0 {name=MFN1 L=0.35 W=1.5 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2850 0 0 {name=l301 lab=FX}
C {lab_pin.sym} 1480 2880 0 0 {name=l302 lab=VIN}
C {lab_pin.sym} 1520 2910 0 0 {name=l303 lab=NTAIL}
C {lab_pin.sym} 1520 2880 0 0 {name=l304 lab=VSS}
T {lvt pair works down to 0.5 V} 1540 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2880 0 0 {name=MFN2 L=0.35 W=1.5 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2850 0 0 {name=l305 lab=FZ}
C {lab_pin.sym} 1980 2880 0 0 {name=l306 lab=REPL}
C {lab_pin.sym} 2020 2910 0 0 {name=l307 lab=NTAIL}
C {lab_pin.sym} 2020 2880 0 0 {name=l308 lab=VSS}
T {lvt pair} 2040 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 2880 0 0 {name=MFP1 L=0.35 W=3 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 2850 0 0 {name=l309 lab=PTAIL}
C {lab_pin.sym} 2480 2880 0 0 {name=l310 lab=VIN}
C {lab_pin.sym} 2520 2910 0 0 {name=l311 lab=FY}
C {lab_pin.sym} 2520 2880 0 0 {name=l312 lab=VDD}
T {lvt pair works up to 1.3 V} 2540 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 2880 0 0 {name=MFP2 L=0.35 W=3 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 2850 0 0 {name=l313 lab=PTAIL}
C {lab_pin.sym} 2980 2880 0 0 {name=l314 lab=REPL}
C {lab_pin.sym} 3020 2910 0 0 {name=l315 lab=FW}
C {lab_pin.sym} 3020 2880 0 0 {name=l316 lab=VDD}
T {lvt pair} 3040 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 2880 0 0 {name=MFX L=0.5 W=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 2850 0 0 {name=l317 lab=VDD}
C {lab_pin.sym} 3480 2880 0 0 {name=l318 lab=FX}
C {lab_pin.sym} 3520 2910 0 0 {name=l319 lab=FX}
C {lab_pin.sym} 3520 2880 0 0 {name=l320 lab=VDD}
T {source side diode} 3540 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=MFZ L=0.5 W=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l321 lab=VDD}
C {lab_pin.sym} -20 3200 0 0 {name=l322 lab=FZ}
C {lab_pin.sym} 20 3230 0 0 {name=l323 lab=FZ}
C {lab_pin.sym} 20 3200 0 0 {name=l324 lab=VDD}
T {folds the N pair into the sink side} 40 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 3200 0 0 {name=MFZC L=0.5 W=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3170 0 0 {name=l325 lab=VDD}
C {lab_pin.sym} 480 3200 0 0 {name=l326 lab=FZ}
C {lab_pin.sym} 520 3230 0 0 {name=l327 lab=FY}
C {lab_pin.sym} 520 3200 0 0 {name=l328 lab=VDD}
T {copy into FY} 540 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3200 0 0 {name=MFY L=0.5 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 0 {name=l329 lab=FY}
C {lab_pin.sym} 980 3200 0 0 {name=l330 lab=FY}
C {lab_pin.sym} 1020 3230 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} 1020 3200 0 0 {name=l332 lab=VSS}
T {sink side diode} 1040 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3200 0 0 {name=MFW L=0.5 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 0 {name=l333 lab=FW}
C {lab_pin.sym} 1480 3200 0 0 {name=l334 lab=FW}
C {lab_pin.sym} 1520 3230 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 1520 3200 0 0 {name=l336 lab=VSS}
T {folds the P pair into the source side} 1540 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3200 0 0 {name=MFWC L=0.5 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3170 0 0 {name=l337 lab=FX}
C {lab_pin.sym} 1980 3200 0 0 {name=l338 lab=FW}
C {lab_pin.sym} 2020 3230 0 0 {name=l339 lab=VSS}
C {lab_pin.sym} 2020 3200 0 0 {name=l340 lab=VSS}
T {copy into FX} 2040 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 3200 0 0 {name=MFPO L=0.5 W=4 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 3170 0 0 {name=l341 lab=VDD}
C {lab_pin.sym} 2480 3200 0 0 {name=l342 lab=FX}
C {lab_pin.sym} 2520 3230 0 0 {name=l343 lab=REPL}
C {lab_pin.sym} 2520 3200 0 0 {name=l344 lab=VDD}
T {sources 100 uA with one pair alive} 2540 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 3200 0 0 {name=MFNO L=0.5 W=2 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 3170 0 0 {name=l345 lab=REPL}
C {lab_pin.sym} 2980 3200 0 0 {name=l346 lab=FY}
C {lab_pin.sym} 3020 3230 0 0 {name=l347 lab=VSS}
C {lab_pin.sym} 3020 3200 0 0 {name=l348 lab=VSS}
T {sinks 100 uA with one pair alive} 3040 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 3200 0 0 {name=MPSN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 3170 0 0 {name=l349 lab=PRESETB}
C {lab_pin.sym} 3480 3200 0 0 {name=l350 lab=PRESET}
C {lab_pin.sym} 3520 3230 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 3520 3200 0 0 {name=l352 lab=VSS}
T {static inverter} 3540 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3520 0 0 {name=MPSP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3490 0 0 {name=l353 lab=VDD}
C {lab_pin.sym} -20 3520 0 0 {name=l354 lab=PRESET}
C {lab_pin.sym} 20 3550 0 0 {name=l355 lab=PRESETB}
C {lab_pin.sym} 20 3520 0 0 {name=l356 lab=VDD}
T {static inverter} 40 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 3520 0 0 {name=MINCN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3490 0 0 {name=l357 lab=VIN}
C {lab_pin.sym} 480 3520 0 0 {name=l358 lab=PRESETB}
C {lab_pin.sym} 520 3550 0 0 {name=l359 lab=VCTRL}
C {lab_pin.sym} 520 3520 0 0 {name=l360 lab=VSS}
T {follower input from VCTRL} 540 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3520 0 0 {name=MINCP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3490 0 0 {name=l361 lab=VCTRL}
C {lab_pin.sym} 980 3520 0 0 {name=l362 lab=PRESET}
C {lab_pin.sym} 1020 3550 0 0 {name=l363 lab=VIN}
C {lab_pin.sym} 1020 3520 0 0 {name=l364 lab=VDD}
T {follower input from VCTRL} 1040 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3520 0 0 {name=MINMN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3490 0 0 {name=l365 lab=VIN}
C {lab_pin.sym} 1480 3520 0 0 {name=l366 lab=PRESET}
C {lab_pin.sym} 1520 3550 0 0 {name=l367 lab=VMID}
C {lab_pin.sym} 1520 3520 0 0 {name=l368 lab=VSS}
T {follower input from VMID in preset} 1540 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3520 0 0 {name=MINMP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3490 0 0 {name=l369 lab=VMID}
C {lab_pin.sym} 1980 3520 0 0 {name=l370 lab=PRESETB}
C {lab_pin.sym} 2020 3550 0 0 {name=l371 lab=VIN}
C {lab_pin.sym} 2020 3520 0 0 {name=l372 lab=VDD}
T {follower input from VMID in preset} 2040 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 3520 0 0 {name=MPRN L=0.15 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 3490 0 0 {name=l373 lab=VCTRL}
C {lab_pin.sym} 2480 3520 0 0 {name=l374 lab=PRESET}
C {lab_pin.sym} 2520 3550 0 0 {name=l375 lab=REPL}
C {lab_pin.sym} 2520 3520 0 0 {name=l376 lab=VSS}
T {follower drives VCTRL in preset, 300 ohm} 2540 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 3520 0 0 {name=MPRP L=0.15 W=5 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 3490 0 0 {name=l377 lab=REPL}
C {lab_pin.sym} 2980 3520 0 0 {name=l378 lab=PRESETB}
C {lab_pin.sym} 3020 3550 0 0 {name=l379 lab=VCTRL}
C {lab_pin.sym} 3020 3520 0 0 {name=l380 lab=VDD}
T {follower drives VCTRL in preset, L 0.15 because longer PMOS is weak when cold} 3040 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3840 0 0 {name=CREPL model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3810 0 0 {name=l381 lab=REPL}
C {lab_pin.sym} 0 3870 0 0 {name=l382 lab=VSS}
T {holds the replica through a 1 ns DN pulse at ss, so the UP tail does not dump into VCTRL} 40 3900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 2240 0 0 {name=MEUPN L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 2210 0 0 {name=l469 lab=NUP}
C {lab_pin.sym} 3480 2240 0 0 {name=l470 lab=EN}
C {lab_pin.sym} 3520 2270 0 0 {name=l471 lab=VSS}
C {lab_pin.sym} 3520 2240 0 0 {name=l472 lab=VSS}
T {EN in series, twice MDUPN so GUP still falls fast} 3540 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2560 0 0 {name=MEUPP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l473 lab=VDD}
C {lab_pin.sym} -20 2560 0 0 {name=l474 lab=EN}
C {lab_pin.sym} 20 2590 0 0 {name=l475 lab=GUP}
C {lab_pin.sym} 20 2560 0 0 {name=l476 lab=VDD}
T {holds MSUP open with EN low} 40 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2560 0 0 {name=MEURP L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2530 0 0 {name=l477 lab=VDD}
C {lab_pin.sym} 480 2560 0 0 {name=l478 lab=ENB}
C {lab_pin.sym} 520 2590 0 0 {name=l479 lab=PUR}
C {lab_pin.sym} 520 2560 0 0 {name=l480 lab=VDD}
T {ENB in series, twice MDURP} 540 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2560 0 0 {name=MEURN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2530 0 0 {name=l481 lab=GUR}
C {lab_pin.sym} 980 2560 0 0 {name=l482 lab=ENB}
C {lab_pin.sym} 1020 2590 0 0 {name=l483 lab=VSS}
C {lab_pin.sym} 1020 2560 0 0 {name=l484 lab=VSS}
T {holds MSUR closed with EN low} 1040 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 3840 0 0 {name=MEDNP L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3810 0 0 {name=l485 lab=VDD}
C {lab_pin.sym} 480 3840 0 0 {name=l486 lab=ENB}
C {lab_pin.sym} 520 3870 0 0 {name=l487 lab=PDN}
C {lab_pin.sym} 520 3840 0 0 {name=l488 lab=VDD}
T {ENB in series, twice MDDNP, no wider because a faster GDN rise puts sf past 10% of mismatch} 540 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3840 0 0 {name=MEDNN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3810 0 0 {name=l489 lab=GDN}
C {lab_pin.sym} 980 3840 0 0 {name=l490 lab=ENB}
C {lab_pin.sym} 1020 3870 0 0 {name=l491 lab=VSS}
C {lab_pin.sym} 1020 3840 0 0 {name=l492 lab=VSS}
T {holds MSDN open with EN low} 1040 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3840 0 0 {name=MEDRN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3810 0 0 {name=l493 lab=NDR}
C {lab_pin.sym} 1480 3840 0 0 {name=l494 lab=EN}
C {lab_pin.sym} 1520 3870 0 0 {name=l495 lab=VSS}
C {lab_pin.sym} 1520 3840 0 0 {name=l496 lab=VSS}
T {EN in series, twice MDDRN} 1540 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3840 0 0 {name=MEDRP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3810 0 0 {name=l497 lab=VDD}
C {lab_pin.sym} 1980 3840 0 0 {name=l498 lab=EN}
C {lab_pin.sym} 2020 3870 0 0 {name=l499 lab=GDR}
C {lab_pin.sym} 2020 3840 0 0 {name=l500 lab=VDD}
T {holds MSDR closed with EN low} 2040 3780 0 0 0.2 0.2 {}
T {wire estimate, 2 fF on each internal net} 0 3980 0 0 0.2 0.2 {}
C {capa.sym} 100 4100 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 100 4070 0 0 {name=l383 lab=DAC0}
C {lab_pin.sym} 100 4130 0 0 {name=l384 lab=VSS}
C {capa.sym} 180 4100 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 180 4070 0 0 {name=l385 lab=VBP}
C {lab_pin.sym} 180 4130 0 0 {name=l386 lab=VSS}
C {capa.sym} 260 4100 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 260 4070 0 0 {name=l387 lab=DAC1}
C {lab_pin.sym} 260 4130 0 0 {name=l388 lab=VSS}
C {capa.sym} 340 4100 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 340 4070 0 0 {name=l389 lab=DAC2}
C {lab_pin.sym} 340 4130 0 0 {name=l390 lab=VSS}
C {capa.sym} 420 4100 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 420 4070 0 0 {name=l391 lab=DAC3}
C {lab_pin.sym} 420 4130 0 0 {name=l392 lab=VSS}
C {capa.sym} 500 4100 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 500 4070 0 0 {name=l393 lab=DAC4}
C {lab_pin.sym} 500 4130 0 0 {name=l394 lab=VSS}
C {capa.sym} 580 4100 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 580 4070 0 0 {name=l395 lab=VBN}
C {lab_pin.sym} 580 4130 0 0 {name=l396 lab=VSS}
C {capa.sym} 660 4100 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 660 4070 0 0 {name=l397 lab=UPTAIL}
C {lab_pin.sym} 660 4130 0 0 {name=l398 lab=VSS}
C {capa.sym} 740 4100 0 0 {name=CW9 m=1 value=2f}
C {lab_pin.sym} 740 4070 0 0 {name=l399 lab=DNTAIL}
C {lab_pin.sym} 740 4130 0 0 {name=l400 lab=VSS}
C {capa.sym} 820 4100 0 0 {name=CW10 m=1 value=2f}
C {lab_pin.sym} 820 4070 0 0 {name=l401 lab=GUP}
C {lab_pin.sym} 820 4130 0 0 {name=l402 lab=VSS}
C {capa.sym} 900 4100 0 0 {name=CW11 m=1 value=2f}
C {lab_pin.sym} 900 4070 0 0 {name=l403 lab=REPL}
C {lab_pin.sym} 900 4130 0 0 {name=l404 lab=VSS}
C {capa.sym} 980 4100 0 0 {name=CW12 m=1 value=2f}
C {lab_pin.sym} 980 4070 0 0 {name=l405 lab=GUR}
C {lab_pin.sym} 980 4130 0 0 {name=l406 lab=VSS}
C {capa.sym} 1060 4100 0 0 {name=CW13 m=1 value=2f}
C {lab_pin.sym} 1060 4070 0 0 {name=l407 lab=GDN}
C {lab_pin.sym} 1060 4130 0 0 {name=l408 lab=VSS}
C {capa.sym} 1140 4100 0 0 {name=CW14 m=1 value=2f}
C {lab_pin.sym} 1140 4070 0 0 {name=l409 lab=GDR}
C {lab_pin.sym} 1140 4130 0 0 {name=l410 lab=VSS}
C {capa.sym} 1220 4100 0 0 {name=CW15 m=1 value=2f}
C {lab_pin.sym} 1220 4070 0 0 {name=l411 lab=UT0}
C {lab_pin.sym} 1220 4130 0 0 {name=l412 lab=VSS}
C {capa.sym} 1300 4100 0 0 {name=CW16 m=1 value=2f}
C {lab_pin.sym} 1300 4070 0 0 {name=l413 lab=UPTRIM}
C {lab_pin.sym} 1300 4130 0 0 {name=l414 lab=VSS}
C {capa.sym} 1380 4100 0 0 {name=CW17 m=1 value=2f}
C {lab_pin.sym} 1380 4070 0 0 {name=l415 lab=TRIMB0}
C {lab_pin.sym} 1380 4130 0 0 {name=l416 lab=VSS}
C {capa.sym} 1460 4100 0 0 {name=CW18 m=1 value=2f}
C {lab_pin.sym} 1460 4070 0 0 {name=l417 lab=DT0}
C {lab_pin.sym} 1460 4130 0 0 {name=l418 lab=VSS}
C {capa.sym} 1540 4100 0 0 {name=CW19 m=1 value=2f}
C {lab_pin.sym} 1540 4070 0 0 {name=l419 lab=DNTRIM}
C {lab_pin.sym} 1540 4130 0 0 {name=l420 lab=VSS}
C {capa.sym} 1620 4100 0 0 {name=CW20 m=1 value=2f}
C {lab_pin.sym} 1620 4070 0 0 {name=l421 lab=UT1}
C {lab_pin.sym} 1620 4130 0 0 {name=l422 lab=VSS}
C {capa.sym} 1700 4100 0 0 {name=CW21 m=1 value=2f}
C {lab_pin.sym} 1700 4070 0 0 {name=l423 lab=TRIMB1}
C {lab_pin.sym} 1700 4130 0 0 {name=l424 lab=VSS}
C {capa.sym} 1780 4100 0 0 {name=CW22 m=1 value=2f}
C {lab_pin.sym} 1780 4070 0 0 {name=l425 lab=DT1}
C {lab_pin.sym} 1780 4130 0 0 {name=l426 lab=VSS}
C {capa.sym} 1860 4100 0 0 {name=CW23 m=1 value=2f}
C {lab_pin.sym} 1860 4070 0 0 {name=l427 lab=UT2}
C {lab_pin.sym} 1860 4130 0 0 {name=l428 lab=VSS}
C {capa.sym} 1940 4100 0 0 {name=CW24 m=1 value=2f}
C {lab_pin.sym} 1940 4070 0 0 {name=l429 lab=TRIMB2}
C {lab_pin.sym} 1940 4130 0 0 {name=l430 lab=VSS}
C {capa.sym} 2020 4100 0 0 {name=CW25 m=1 value=2f}
C {lab_pin.sym} 2020 4070 0 0 {name=l431 lab=DT2}
C {lab_pin.sym} 2020 4130 0 0 {name=l432 lab=VSS}
C {capa.sym} 2100 4100 0 0 {name=CW26 m=1 value=2f}
C {lab_pin.sym} 2100 4070 0 0 {name=l433 lab=UT3}
C {lab_pin.sym} 2100 4130 0 0 {name=l434 lab=VSS}
C {capa.sym} 2180 4100 0 0 {name=CW27 m=1 value=2f}
C {lab_pin.sym} 2180 4070 0 0 {name=l435 lab=TRIMB3}
C {lab_pin.sym} 2180 4130 0 0 {name=l436 lab=VSS}
C {capa.sym} 2260 4100 0 0 {name=CW28 m=1 value=2f}
C {lab_pin.sym} 2260 4070 0 0 {name=l437 lab=DT3}
C {lab_pin.sym} 2260 4130 0 0 {name=l438 lab=VSS}
C {capa.sym} 2340 4100 0 0 {name=CW29 m=1 value=2f}
C {lab_pin.sym} 2340 4070 0 0 {name=l439 lab=UT4}
C {lab_pin.sym} 2340 4130 0 0 {name=l440 lab=VSS}
C {capa.sym} 2420 4100 0 0 {name=CW30 m=1 value=2f}
C {lab_pin.sym} 2420 4070 0 0 {name=l441 lab=TRIMB4}
C {lab_pin.sym} 2420 4130 0 0 {name=l442 lab=VSS}
C {capa.sym} 2500 4100 0 0 {name=CW31 m=1 value=2f}
C {lab_pin.sym} 2500 4070 0 0 {name=l443 lab=DT4}
C {lab_pin.sym} 2500 4130 0 0 {name=l444 lab=VSS}
C {capa.sym} 2580 4100 0 0 {name=CW32 m=1 value=2f}
C {lab_pin.sym} 2580 4070 0 0 {name=l445 lab=ENB}
C {lab_pin.sym} 2580 4130 0 0 {name=l446 lab=VSS}
C {capa.sym} 2660 4100 0 0 {name=CW33 m=1 value=2f}
C {lab_pin.sym} 2660 4070 0 0 {name=l447 lab=VBF}
C {lab_pin.sym} 2660 4130 0 0 {name=l448 lab=VSS}
C {capa.sym} 2740 4100 0 0 {name=CW34 m=1 value=2f}
C {lab_pin.sym} 2740 4070 0 0 {name=l449 lab=NTAIL}
C {lab_pin.sym} 2740 4130 0 0 {name=l450 lab=VSS}
C {capa.sym} 2820 4100 0 0 {name=CW35 m=1 value=2f}
C {lab_pin.sym} 2820 4070 0 0 {name=l451 lab=NBOOST}
C {lab_pin.sym} 2820 4130 0 0 {name=l452 lab=VSS}
C {capa.sym} 2900 4100 0 0 {name=CW36 m=1 value=2f}
C {lab_pin.sym} 2900 4070 0 0 {name=l453 lab=VBOOST}
C {lab_pin.sym} 2900 4130 0 0 {name=l454 lab=VSS}
C {capa.sym} 2980 4100 0 0 {name=CW37 m=1 value=2f}
C {lab_pin.sym} 2980 4070 0 0 {name=l455 lab=PTAIL}
C {lab_pin.sym} 2980 4130 0 0 {name=l456 lab=VSS}
C {capa.sym} 3060 4100 0 0 {name=CW38 m=1 value=2f}
C {lab_pin.sym} 3060 4070 0 0 {name=l457 lab=FX}
C {lab_pin.sym} 3060 4130 0 0 {name=l458 lab=VSS}
C {capa.sym} 3140 4100 0 0 {name=CW39 m=1 value=2f}
C {lab_pin.sym} 3140 4070 0 0 {name=l459 lab=VIN}
C {lab_pin.sym} 3140 4130 0 0 {name=l460 lab=VSS}
C {capa.sym} 3220 4100 0 0 {name=CW40 m=1 value=2f}
C {lab_pin.sym} 3220 4070 0 0 {name=l461 lab=FZ}
C {lab_pin.sym} 3220 4130 0 0 {name=l462 lab=VSS}
C {capa.sym} 3300 4100 0 0 {name=CW41 m=1 value=2f}
C {lab_pin.sym} 3300 4070 0 0 {name=l463 lab=FY}
C {lab_pin.sym} 3300 4130 0 0 {name=l464 lab=VSS}
C {capa.sym} 3380 4100 0 0 {name=CW42 m=1 value=2f}
C {lab_pin.sym} 3380 4070 0 0 {name=l465 lab=FW}
C {lab_pin.sym} 3380 4130 0 0 {name=l466 lab=VSS}
C {capa.sym} 3460 4100 0 0 {name=CW43 m=1 value=2f}
C {lab_pin.sym} 3460 4070 0 0 {name=l467 lab=PRESETB}
C {lab_pin.sym} 3460 4130 0 0 {name=l468 lab=VSS}
C {capa.sym} 3540 4100 0 0 {name=CW44 m=1 value=2f}
C {lab_pin.sym} 3540 4070 0 0 {name=l501 lab=NUP}
C {lab_pin.sym} 3540 4130 0 0 {name=l502 lab=VSS}
C {capa.sym} 3620 4100 0 0 {name=CW45 m=1 value=2f}
C {lab_pin.sym} 3620 4070 0 0 {name=l503 lab=PUR}
C {lab_pin.sym} 3620 4130 0 0 {name=l504 lab=VSS}
C {capa.sym} 3700 4100 0 0 {name=CW46 m=1 value=2f}
C {lab_pin.sym} 3700 4070 0 0 {name=l505 lab=PDN}
C {lab_pin.sym} 3700 4130 0 0 {name=l506 lab=VSS}
C {capa.sym} 3780 4100 0 0 {name=CW47 m=1 value=2f}
C {lab_pin.sym} 3780 4070 0 0 {name=l507 lab=NDR}
C {lab_pin.sym} 3780 4130 0 0 {name=l508 lab=VSS}
