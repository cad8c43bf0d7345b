v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch    beta-multiplier currents and reference ladder} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -380 0 0 {name=p4 lab=IREF}
C {opin.sym} -400 -360 0 0 {name=p5 lab=IFLOOR}
C {opin.sym} -400 -340 0 0 {name=p6 lab=VMID}
C {opin.sym} -400 -320 0 0 {name=p7 lab=VHI}
C {opin.sym} -400 -300 0 0 {name=p8 lab=VLO}
T {core} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MP1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=NG}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VDD}
T {lvt mirror keeps PG high enough for MN2} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=MP2 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -150 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 320 -120 0 1 {name=l7 lab=PG}
C {lab_pin.sym} 320 -150 0 1 {name=l8 lab=VDD}
T {diode of the mirror} 360 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MN1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l9 lab=NG}
C {lab_pin.sym} -20 50 0 0 {name=l10 lab=NG}
C {lab_pin.sym} 20 80 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l12 lab=VSS}
T {long unit NMOS, strong inversion} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 50 0 0 {name=MN2 L=4 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 20 0 1 {name=l13 lab=PG}
C {lab_pin.sym} 280 50 0 0 {name=l14 lab=NG}
C {lab_pin.sym} 320 80 0 1 {name=l15 lab=NR}
C {lab_pin.sym} 320 50 0 1 {name=l16 lab=VSS}
T {K = 4 copies of the unit} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 200 0 0 {name=RB L=26 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 1 {name=l17 lab=NR}
C {lab_pin.sym} 300 230 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l19 lab=VSS}
T {sets 10 uA with K = 4} 340 190 0 0 0.2 0.2 {}
T {outputs} 600 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -150 0 0 {name=MP3 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 580 -150 0 0 {name=l21 lab=PG}
C {lab_pin.sym} 620 -120 0 1 {name=l22 lab=IREF}
C {lab_pin.sym} 620 -150 0 1 {name=l23 lab=VDD}
T {copy of MP2 for the pump} 660 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -150 0 0 {name=MP4 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 880 -150 0 0 {name=l25 lab=PG}
C {lab_pin.sym} 920 -120 0 1 {name=l26 lab=IFLOOR}
C {lab_pin.sym} 920 -150 0 1 {name=l27 lab=VDD}
T {copy of MP2 for the delay line} 960 -160 0 0 0.2 0.2 {}
T {enable and start-up} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MEP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l29 lab=EN}
C {lab_pin.sym} 20 430 0 1 {name=l30 lab=ENB}
C {lab_pin.sym} 20 400 0 1 {name=l31 lab=VDD}
T {enable inverter} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MEN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l32 lab=ENB}
C {lab_pin.sym} -20 500 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 20 530 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MOFFP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l37 lab=EN}
C {lab_pin.sym} 320 430 0 1 {name=l38 lab=PG}
C {lab_pin.sym} 320 400 0 1 {name=l39 lab=VDD}
T {off, mirror gates high} 360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MOFFN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l40 lab=NG}
C {lab_pin.sym} 280 600 0 0 {name=l41 lab=ENB}
C {lab_pin.sym} 320 630 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l43 lab=VSS}
T {off, NMOS gates low} 360 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MS1 L=6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l45 lab=ENB}
C {lab_pin.sym} 620 430 0 1 {name=l46 lab=STA}
C {lab_pin.sym} 620 400 0 1 {name=l47 lab=VDD}
T {weak pull-up, three in series stay below 1 uA} 660 390 0 0 0.2 0.2 {}
T {L = 6 um because the 8 to 20 um bin fails the model check at ss} 660 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MS1B L=6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l94 lab=STA}
C {lab_pin.sym} 1480 400 0 0 {name=l95 lab=ENB}
C {lab_pin.sym} 1520 430 0 1 {name=l96 lab=STB}
C {lab_pin.sym} 1520 400 0 1 {name=l97 lab=VDD}
T {second of the pull-up stack} 1560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MS1C L=6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l98 lab=STB}
C {lab_pin.sym} 1480 600 0 0 {name=l99 lab=ENB}
C {lab_pin.sym} 1520 630 0 1 {name=l100 lab=ST}
C {lab_pin.sym} 1520 600 0 1 {name=l101 lab=VDD}
T {third of the pull-up stack} 1560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MS2 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l48 lab=ST}
C {lab_pin.sym} 580 600 0 0 {name=l49 lab=NG}
C {lab_pin.sym} 620 630 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l51 lab=VSS}
T {pulls ST down once the core runs} 660 590 0 0 0.2 0.2 {}
T {L = 4 um keeps the kick on until NG nears its final level} 660 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l52 lab=PG}
C {lab_pin.sym} 880 600 0 0 {name=l53 lab=ST}
C {lab_pin.sym} 920 630 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l55 lab=VSS}
T {kicks the mirror on} 960 590 0 0 0.2 0.2 {}
T {L = 0.15 um pulls PG down hard while ST is still low} 960 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l56 lab=ST}
C {lab_pin.sym} 880 400 0 0 {name=l57 lab=ENB}
C {lab_pin.sym} 920 430 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l59 lab=VSS}
T {holds ST low while off} 960 390 0 0 0.2 0.2 {}
T {ladder, gates only} 1200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MLAD L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l60 lab=LADDER_SWITCH}
C {lab_pin.sym} 1180 -150 0 0 {name=l61 lab=EN}
C {lab_pin.sym} 1220 -120 0 1 {name=l62 lab=VLO}
C {lab_pin.sym} 1220 -150 0 1 {name=l63 lab=VSS}
T {ladder switch, under 3 mV drop} 1260 -160 0 0 0.2 0.2 {}
T {The switch is placed between R3 and VLO rather than at the top. While off, VHI and VMID} 1260 -140 0 0 0.2 0.2 {}
T {rest at VDD and VLO at VSS, so the slow mode of the ladder starts at less than half} 1260 -125 0 0 0.2 0.2 {}
T {of its size from 0 V. It is an NMOS because a PMOS below VHI dropped 39 mV at sf.} 1260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 0 0 0 {name=R1 L=6.65 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1200 30 0 1 {name=l65 lab=VHI}
C {lab_pin.sym} 1180 0 0 0 {name=l66 lab=VSS}
T {0.55 V of 1.8 V} 1240 -10 0 0 0.2 0.2 {}
T {R1 to R4 carry 11 uA at tt, which with the 0.29 pF caps sets the settling time} 1240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 100 0 0 {name=R2 L=4.26 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 70 0 1 {name=l67 lab=VHI}
C {lab_pin.sym} 1200 130 0 1 {name=l68 lab=VMID}
C {lab_pin.sym} 1180 100 0 0 {name=l69 lab=VSS}
T {0.35 V} 1240 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 200 0 0 {name=R3 L=4.23 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 1 {name=l70 lab=VMID}
C {lab_pin.sym} 1200 230 0 1 {name=l71 lab=LADDER_SWITCH}
C {lab_pin.sym} 1180 200 0 0 {name=l72 lab=VSS}
T {0.35 V, less the switch drop} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 300 0 0 {name=R4 L=6.70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 1 {name=l73 lab=VLO}
C {lab_pin.sym} 1200 330 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1180 300 0 0 {name=l75 lab=VSS}
T {0.55 V} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 100 0 0 {name=CF1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l76 lab=VHI}
C {lab_pin.sym} 1500 130 0 1 {name=l77 lab=VSS}
T {0.29 pF holds off comparator kickback} 1540 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 100 0 0 {name=CF2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1650 70 0 1 {name=l78 lab=VMID}
C {lab_pin.sym} 1650 130 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 100 0 0 {name=CF3 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 70 0 1 {name=l80 lab=VLO}
C {lab_pin.sym} 1800 130 0 1 {name=l81 lab=VSS}
T {wire estimate} 0 750 0 0 0.2 0.2 {}
C {capa.sym} 0 830 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 0 800 0 1 {name=l82 lab=PG}
C {lab_pin.sym} 0 860 0 1 {name=l83 lab=VSS}
C {capa.sym} 100 830 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 100 800 0 1 {name=l84 lab=NG}
C {lab_pin.sym} 100 860 0 1 {name=l85 lab=VSS}
C {capa.sym} 200 830 0 0 {name=C3 m=1 value=2f}
C {lab_pin.sym} 200 800 0 1 {name=l86 lab=NR}
C {lab_pin.sym} 200 860 0 1 {name=l87 lab=VSS}
C {capa.sym} 300 830 0 0 {name=C4 m=1 value=2f}
C {lab_pin.sym} 300 800 0 1 {name=l88 lab=ENB}
C {lab_pin.sym} 300 860 0 1 {name=l89 lab=VSS}
C {capa.sym} 400 830 0 0 {name=C5 m=1 value=2f}
C {lab_pin.sym} 400 800 0 1 {name=l90 lab=ST}
C {lab_pin.sym} 400 860 0 1 {name=l91 lab=VSS}
C {capa.sym} 500 830 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 500 800 0 1 {name=l92 lab=LADDER_SWITCH}
C {lab_pin.sym} 500 860 0 1 {name=l93 lab=VSS}
C {capa.sym} 600 830 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 600 800 0 1 {name=l102 lab=STA}
C {lab_pin.sym} 600 860 0 1 {name=l103 lab=VSS}
C {capa.sym} 700 830 0 0 {name=C8 m=1 value=2f}
C {lab_pin.sym} 700 800 0 1 {name=l104 lab=STB}
C {lab_pin.sym} 700 860 0 1 {name=l105 lab=VSS}
