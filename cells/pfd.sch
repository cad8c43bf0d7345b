v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd.sch    tristate phase detector with delayed reset} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=RSTB}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=REF}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=FB}
C {opin.sym} -400 -340 0 0 {name=p6 lab=UP}
C {opin.sym} -400 -320 0 0 {name=p7 lab=UPB}
C {opin.sym} -400 -300 0 0 {name=p8 lab=DN}
C {opin.sym} -400 -280 0 0 {name=p9 lab=DNB}
T {REF and FB see identical flops, loads and drivers, so their paths match} -400 -560 0 0 0.25 0.25 {}
C {sky130_stdcells/dfrtp_2.sym} 0 0 0 0 {name=XFLOPUP VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=REF}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=CLEARB}
C {lab_pin.sym} 90 -20 0 1 {name=l4 lab=UPQ}
T {kit reset flop, D high} -60 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_2.sym} 0 300 0 0 {name=XFLOPDN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 280 0 0 {name=l5 lab=FB}
C {lab_pin.sym} -90 300 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -90 320 0 0 {name=l7 lab=CLEARB}
C {lab_pin.sym} 90 280 0 1 {name=l8 lab=DNQ}
T {kit reset flop, D high} -60 340 0 0 0.2 0.2 {}
T {two a21oi with swapped inputs load UPQ and DNQ alike} 300 -100 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_2.sym} 400 0 0 0 {name=XCLEAR1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 320 -40 0 0 {name=l9 lab=UPQ}
C {lab_pin.sym} 320 0 0 0 {name=l10 lab=DNQ}
C {lab_pin.sym} 320 40 0 0 {name=l11 lab=RST}
C {lab_pin.sym} 480 0 0 1 {name=l12 lab=CLEARB}
T {overlap or RSTB clears both flops} 340 40 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_2.sym} 400 200 0 0 {name=XCLEAR2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 320 160 0 0 {name=l13 lab=DNQ}
C {lab_pin.sym} 320 200 0 0 {name=l14 lab=UPQ}
C {lab_pin.sym} 320 240 0 0 {name=l15 lab=RST}
C {lab_pin.sym} 480 200 0 1 {name=l16 lab=CLEARB}
T {mirror of XCLEAR1} 340 240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 400 0 0 {name=XRSTB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 400 0 0 {name=l17 lab=RSTB}
C {lab_pin.sym} 440 400 0 1 {name=l18 lab=RST}
T {static reset inversion} 340 440 0 0 0.2 0.2 {}
T {the a21oi and the flop reset-to-Q set the overlap, 230 ps at tt_025C_1v80} 300 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MUP0P L=0.15 W=1.33 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l20 lab=UPQ}
C {lab_pin.sym} 820 -70 0 1 {name=l21 lab=UPA0}
C {lab_pin.sym} 820 -100 0 1 {name=l22 lab=VDD}
T {extra inversion of the true path} 860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MUP0N L=0.15 W=0.54 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l23 lab=UPA0}
C {lab_pin.sym} 780 0 0 0 {name=l24 lab=UPQ}
C {lab_pin.sym} 820 30 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MUPTN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l27 lab=UPQ}
C {lab_pin.sym} 780 200 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 820 230 0 1 {name=l29 lab=UPB0}
C {lab_pin.sym} 820 200 0 1 {name=l30 lab=VSS}
T {pass gate matches the extra inversion} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MUPTP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l31 lab=UPB0}
C {lab_pin.sym} 780 300 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=UPQ}
C {lab_pin.sym} 820 300 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -100 0 0 {name=MUPA1P L=0.15 W=1.83 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -130 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1030 -100 0 0 {name=l36 lab=UPA0}
C {lab_pin.sym} 1070 -70 0 1 {name=l37 lab=UPA1}
C {lab_pin.sym} 1070 -100 0 1 {name=l38 lab=VDD}
T {taper, fanout about 3} 1110 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=MUPA1N L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 1 {name=l39 lab=UPA1}
C {lab_pin.sym} 1030 0 0 0 {name=l40 lab=UPA0}
C {lab_pin.sym} 1070 30 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1070 0 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1050 200 0 0 {name=MUPB1P L=0.15 W=1.83 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 170 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1030 200 0 0 {name=l44 lab=UPB0}
C {lab_pin.sym} 1070 230 0 1 {name=l45 lab=UPB1}
C {lab_pin.sym} 1070 200 0 1 {name=l46 lab=VDD}
T {copy of the true path} 1110 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 300 0 0 {name=MUPB1N L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 270 0 1 {name=l47 lab=UPB1}
C {lab_pin.sym} 1030 300 0 0 {name=l48 lab=UPB0}
C {lab_pin.sym} 1070 330 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1070 300 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MUPA2P L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1280 -100 0 0 {name=l52 lab=UPA1}
C {lab_pin.sym} 1320 -70 0 1 {name=l53 lab=UPA2}
C {lab_pin.sym} 1320 -100 0 1 {name=l54 lab=VDD}
T {taper, fanout about 3} 1360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MUPA2N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l55 lab=UPA2}
C {lab_pin.sym} 1280 0 0 0 {name=l56 lab=UPA1}
C {lab_pin.sym} 1320 30 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MUPB2P L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l60 lab=UPB1}
C {lab_pin.sym} 1320 230 0 1 {name=l61 lab=UPB2}
C {lab_pin.sym} 1320 200 0 1 {name=l62 lab=VDD}
T {copy of the true path} 1360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MUPB2N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l63 lab=UPB2}
C {lab_pin.sym} 1280 300 0 0 {name=l64 lab=UPB1}
C {lab_pin.sym} 1320 330 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1320 300 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -100 0 0 {name=MUPA3P L=0.15 W=14.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -130 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1530 -100 0 0 {name=l68 lab=UPA2}
C {lab_pin.sym} 1570 -70 0 1 {name=l69 lab=UP}
C {lab_pin.sym} 1570 -100 0 1 {name=l70 lab=VDD}
T {drives a 40 um steering gate and 20 fF} 1610 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 0 0 0 {name=MUPA3N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -30 0 1 {name=l71 lab=UP}
C {lab_pin.sym} 1530 0 0 0 {name=l72 lab=UPA2}
C {lab_pin.sym} 1570 30 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1570 0 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1550 200 0 0 {name=MUPB3P L=0.15 W=14.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 170 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1530 200 0 0 {name=l76 lab=UPB2}
C {lab_pin.sym} 1570 230 0 1 {name=l77 lab=UPB}
C {lab_pin.sym} 1570 200 0 1 {name=l78 lab=VDD}
T {copy of the true path} 1610 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 300 0 0 {name=MUPB3N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 270 0 1 {name=l79 lab=UPB}
C {lab_pin.sym} 1530 300 0 0 {name=l80 lab=UPB2}
C {lab_pin.sym} 1570 330 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1570 300 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -100 0 0 {name=MUPK0P L=0.15 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1880 -100 0 0 {name=l84 lab=UPA2}
C {lab_pin.sym} 1920 -70 0 1 {name=l85 lab=UPB2}
C {lab_pin.sym} 1920 -100 0 1 {name=l86 lab=VDD}
T {cross-coupled pair pulls the late side along} 1960 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MUPK0N L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l87 lab=UPB2}
C {lab_pin.sym} 1880 0 0 0 {name=l88 lab=UPA2}
C {lab_pin.sym} 1920 30 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1920 0 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=MUPK1P L=0.15 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2080 -100 0 0 {name=l92 lab=UPB2}
C {lab_pin.sym} 2120 -70 0 1 {name=l93 lab=UPA2}
C {lab_pin.sym} 2120 -100 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MUPK1N L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l95 lab=UPA2}
C {lab_pin.sym} 2080 0 0 0 {name=l96 lab=UPB2}
C {lab_pin.sym} 2120 30 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=MDN0P L=0.15 W=1.33 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 2180 -100 0 0 {name=l100 lab=DNQ}
C {lab_pin.sym} 2220 -70 0 1 {name=l101 lab=DNA0}
C {lab_pin.sym} 2220 -100 0 1 {name=l102 lab=VDD}
T {extra inversion of the true path} 2260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MDN0N L=0.15 W=0.54 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l103 lab=DNA0}
C {lab_pin.sym} 2180 0 0 0 {name=l104 lab=DNQ}
C {lab_pin.sym} 2220 30 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 2220 0 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MDNTN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l107 lab=DNQ}
C {lab_pin.sym} 2180 200 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 2220 230 0 1 {name=l109 lab=DNB0}
C {lab_pin.sym} 2220 200 0 1 {name=l110 lab=VSS}
T {pass gate matches the extra inversion} 2260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=MDNTP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l111 lab=DNB0}
C {lab_pin.sym} 2180 300 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 2220 330 0 1 {name=l113 lab=DNQ}
C {lab_pin.sym} 2220 300 0 1 {name=l114 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -100 0 0 {name=MDNA1P L=0.15 W=1.83 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 -130 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2430 -100 0 0 {name=l116 lab=DNA0}
C {lab_pin.sym} 2470 -70 0 1 {name=l117 lab=DNA1}
C {lab_pin.sym} 2470 -100 0 1 {name=l118 lab=VDD}
T {taper, fanout about 3} 2510 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 0 0 0 {name=MDNA1N L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 -30 0 1 {name=l119 lab=DNA1}
C {lab_pin.sym} 2430 0 0 0 {name=l120 lab=DNA0}
C {lab_pin.sym} 2470 30 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 2470 0 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2450 200 0 0 {name=MDNB1P L=0.15 W=1.83 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 170 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 2430 200 0 0 {name=l124 lab=DNB0}
C {lab_pin.sym} 2470 230 0 1 {name=l125 lab=DNB1}
C {lab_pin.sym} 2470 200 0 1 {name=l126 lab=VDD}
T {copy of the true path} 2510 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 300 0 0 {name=MDNB1N L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 270 0 1 {name=l127 lab=DNB1}
C {lab_pin.sym} 2430 300 0 0 {name=l128 lab=DNB0}
C {lab_pin.sym} 2470 330 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 2470 300 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -100 0 0 {name=MDNA2P L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 2680 -100 0 0 {name=l132 lab=DNA1}
C {lab_pin.sym} 2720 -70 0 1 {name=l133 lab=DNA2}
C {lab_pin.sym} 2720 -100 0 1 {name=l134 lab=VDD}
T {taper, fanout about 3} 2760 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MDNA2N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l135 lab=DNA2}
C {lab_pin.sym} 2680 0 0 0 {name=l136 lab=DNA1}
C {lab_pin.sym} 2720 30 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 2720 0 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 200 0 0 {name=MDNB2P L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 2680 200 0 0 {name=l140 lab=DNB1}
C {lab_pin.sym} 2720 230 0 1 {name=l141 lab=DNB2}
C {lab_pin.sym} 2720 200 0 1 {name=l142 lab=VDD}
T {copy of the true path} 2760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=MDNB2N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=l143 lab=DNB2}
C {lab_pin.sym} 2680 300 0 0 {name=l144 lab=DNB1}
C {lab_pin.sym} 2720 330 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 2720 300 0 1 {name=l146 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2950 -100 0 0 {name=MDNA3P L=0.15 W=14.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 -130 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 2930 -100 0 0 {name=l148 lab=DNA2}
C {lab_pin.sym} 2970 -70 0 1 {name=l149 lab=DN}
C {lab_pin.sym} 2970 -100 0 1 {name=l150 lab=VDD}
T {drives a 40 um steering gate and 20 fF} 3010 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2950 0 0 0 {name=MDNA3N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 -30 0 1 {name=l151 lab=DN}
C {lab_pin.sym} 2930 0 0 0 {name=l152 lab=DNA2}
C {lab_pin.sym} 2970 30 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 2970 0 0 1 {name=l154 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2950 200 0 0 {name=MDNB3P L=0.15 W=14.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 170 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 2930 200 0 0 {name=l156 lab=DNB2}
C {lab_pin.sym} 2970 230 0 1 {name=l157 lab=DNB}
C {lab_pin.sym} 2970 200 0 1 {name=l158 lab=VDD}
T {copy of the true path} 3010 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2950 300 0 0 {name=MDNB3N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 270 0 1 {name=l159 lab=DNB}
C {lab_pin.sym} 2930 300 0 0 {name=l160 lab=DNB2}
C {lab_pin.sym} 2970 330 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 2970 300 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -100 0 0 {name=MDNK0P L=0.15 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -130 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 3280 -100 0 0 {name=l164 lab=DNA2}
C {lab_pin.sym} 3320 -70 0 1 {name=l165 lab=DNB2}
C {lab_pin.sym} 3320 -100 0 1 {name=l166 lab=VDD}
T {cross-coupled pair pulls the late side along} 3360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 0 0 0 {name=MDNK0N L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l167 lab=DNB2}
C {lab_pin.sym} 3280 0 0 0 {name=l168 lab=DNA2}
C {lab_pin.sym} 3320 30 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 3320 0 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -100 0 0 {name=MDNK1P L=0.15 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -130 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 3480 -100 0 0 {name=l172 lab=DNB2}
C {lab_pin.sym} 3520 -70 0 1 {name=l173 lab=DNA2}
C {lab_pin.sym} 3520 -100 0 1 {name=l174 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MDNK1N L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l175 lab=DNA2}
C {lab_pin.sym} 3480 0 0 0 {name=l176 lab=DNB2}
C {lab_pin.sym} 3520 30 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 3520 0 0 1 {name=l178 lab=VSS}
T {wire estimate} 800 500 0 0 0.2 0.2 {}
C {capa.sym} 800 580 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 800 550 0 1 {name=l179 lab=UPQ}
C {lab_pin.sym} 800 610 0 1 {name=l180 lab=VSS}
C {capa.sym} 900 580 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 900 550 0 1 {name=l181 lab=DNQ}
C {lab_pin.sym} 900 610 0 1 {name=l182 lab=VSS}
C {capa.sym} 1000 580 0 0 {name=C3 m=1 value=2f}
C {lab_pin.sym} 1000 550 0 1 {name=l183 lab=CLEARB}
C {lab_pin.sym} 1000 610 0 1 {name=l184 lab=VSS}
C {capa.sym} 1100 580 0 0 {name=C4 m=1 value=2f}
C {lab_pin.sym} 1100 550 0 1 {name=l185 lab=RST}
C {lab_pin.sym} 1100 610 0 1 {name=l186 lab=VSS}
C {capa.sym} 1200 580 0 0 {name=C5 m=1 value=2f}
C {lab_pin.sym} 1200 550 0 1 {name=l187 lab=UPA0}
C {lab_pin.sym} 1200 610 0 1 {name=l188 lab=VSS}
C {capa.sym} 1300 580 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 1300 550 0 1 {name=l189 lab=UPB0}
C {lab_pin.sym} 1300 610 0 1 {name=l190 lab=VSS}
C {capa.sym} 1400 580 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 1400 550 0 1 {name=l191 lab=UPA1}
C {lab_pin.sym} 1400 610 0 1 {name=l192 lab=VSS}
C {capa.sym} 1500 580 0 0 {name=C8 m=1 value=2f}
C {lab_pin.sym} 1500 550 0 1 {name=l193 lab=UPB1}
C {lab_pin.sym} 1500 610 0 1 {name=l194 lab=VSS}
C {capa.sym} 1600 580 0 0 {name=C9 m=1 value=2f}
C {lab_pin.sym} 1600 550 0 1 {name=l195 lab=UPA2}
C {lab_pin.sym} 1600 610 0 1 {name=l196 lab=VSS}
C {capa.sym} 1700 580 0 0 {name=C10 m=1 value=2f}
C {lab_pin.sym} 1700 550 0 1 {name=l197 lab=UPB2}
C {lab_pin.sym} 1700 610 0 1 {name=l198 lab=VSS}
C {capa.sym} 1800 580 0 0 {name=C11 m=1 value=2f}
C {lab_pin.sym} 1800 550 0 1 {name=l199 lab=DNA0}
C {lab_pin.sym} 1800 610 0 1 {name=l200 lab=VSS}
C {capa.sym} 1900 580 0 0 {name=C12 m=1 value=2f}
C {lab_pin.sym} 1900 550 0 1 {name=l201 lab=DNB0}
C {lab_pin.sym} 1900 610 0 1 {name=l202 lab=VSS}
C {capa.sym} 2000 580 0 0 {name=C13 m=1 value=2f}
C {lab_pin.sym} 2000 550 0 1 {name=l203 lab=DNA1}
C {lab_pin.sym} 2000 610 0 1 {name=l204 lab=VSS}
C {capa.sym} 2100 580 0 0 {name=C14 m=1 value=2f}
C {lab_pin.sym} 2100 550 0 1 {name=l205 lab=DNB1}
C {lab_pin.sym} 2100 610 0 1 {name=l206 lab=VSS}
C {capa.sym} 2200 580 0 0 {name=C15 m=1 value=2f}
C {lab_pin.sym} 2200 550 0 1 {name=l207 lab=DNA2}
C {lab_pin.sym} 2200 610 0 1 {name=l208 lab=VSS}
C {capa.sym} 2300 580 0 0 {name=C16 m=1 value=2f}
C {lab_pin.sym} 2300 550 0 1 {name=l209 lab=DNB2}
C {lab_pin.sym} 2300 610 0 1 {name=l210 lab=VSS}
