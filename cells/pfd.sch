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
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=XFLOPUP VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=REF}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=CLEARB}
C {lab_pin.sym} 90 -20 0 1 {name=l4 lab=UPQ}
T {kit reset flop, D high} -60 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 300 0 0 {name=XFLOPDN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 280 0 0 {name=l5 lab=FB}
C {lab_pin.sym} -90 300 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -90 320 0 0 {name=l7 lab=CLEARB}
C {lab_pin.sym} 90 280 0 1 {name=l8 lab=DNQ}
T {kit reset flop, D high} -60 340 0 0 0.2 0.2 {}
T {two a21oi with swapped inputs load UPQ and DNQ alike} 300 -100 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_1.sym} 400 0 0 0 {name=XCLEAR1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 320 -40 0 0 {name=l9 lab=UPQ}
C {lab_pin.sym} 320 0 0 0 {name=l10 lab=DNQ}
C {lab_pin.sym} 320 40 0 0 {name=l11 lab=RST}
C {lab_pin.sym} 480 0 0 1 {name=l12 lab=CLEARB}
T {overlap or RSTB clears both flops} 340 40 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_1.sym} 400 200 0 0 {name=XCLEAR2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 320 160 0 0 {name=l13 lab=DNQ}
C {lab_pin.sym} 320 200 0 0 {name=l14 lab=UPQ}
C {lab_pin.sym} 320 240 0 0 {name=l15 lab=RST}
C {lab_pin.sym} 480 200 0 1 {name=l16 lab=CLEARB}
T {mirror of XCLEAR1} 340 240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 400 0 0 {name=XRSTB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 400 0 0 {name=l17 lab=RSTB}
C {lab_pin.sym} 440 400 0 1 {name=l18 lab=RST}
T {static reset inversion} 340 440 0 0 0.2 0.2 {}
T {the loop through the a21oi and the flop's reset-to-Q sets the 220 ps overlap} 300 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MUP1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l20 lab=UPQ}
C {lab_pin.sym} 820 -70 0 1 {name=l21 lab=UPI}
C {lab_pin.sym} 820 -100 0 1 {name=l22 lab=VDD}
T {first stage, light load} 860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MUP1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l23 lab=UPI}
C {lab_pin.sym} 780 0 0 0 {name=l24 lab=UPQ}
C {lab_pin.sym} 820 30 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MUP2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=l28 lab=UPI}
C {lab_pin.sym} 1020 -70 0 1 {name=l29 lab=UP}
C {lab_pin.sym} 1020 -100 0 1 {name=l30 lab=VDD}
T {drives a pump switch and 20 fF} 1060 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MUP2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l31 lab=UP}
C {lab_pin.sym} 980 0 0 0 {name=l32 lab=UPI}
C {lab_pin.sym} 1020 30 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MUPTN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l35 lab=UPQ}
C {lab_pin.sym} 780 200 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 820 230 0 1 {name=l37 lab=UPT}
C {lab_pin.sym} 820 200 0 1 {name=l38 lab=VSS}
T {pass gate matches the first inverter's delay} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MUPTP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l39 lab=UPT}
C {lab_pin.sym} 780 300 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 820 330 0 1 {name=l41 lab=UPQ}
C {lab_pin.sym} 820 300 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MUP3P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l44 lab=UPT}
C {lab_pin.sym} 1020 230 0 1 {name=l45 lab=UPB}
C {lab_pin.sym} 1020 200 0 1 {name=l46 lab=VDD}
T {copy of the true output stage} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MUP3N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l47 lab=UPB}
C {lab_pin.sym} 980 300 0 0 {name=l48 lab=UPT}
C {lab_pin.sym} 1020 330 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=MDN1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1680 -100 0 0 {name=l52 lab=DNQ}
C {lab_pin.sym} 1720 -70 0 1 {name=l53 lab=DNI}
C {lab_pin.sym} 1720 -100 0 1 {name=l54 lab=VDD}
T {first stage, light load} 1760 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MDN1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l55 lab=DNI}
C {lab_pin.sym} 1680 0 0 0 {name=l56 lab=DNQ}
C {lab_pin.sym} 1720 30 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -100 0 0 {name=MDN2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1880 -100 0 0 {name=l60 lab=DNI}
C {lab_pin.sym} 1920 -70 0 1 {name=l61 lab=DN}
C {lab_pin.sym} 1920 -100 0 1 {name=l62 lab=VDD}
T {drives a pump switch and 20 fF} 1960 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MDN2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l63 lab=DN}
C {lab_pin.sym} 1880 0 0 0 {name=l64 lab=DNI}
C {lab_pin.sym} 1920 30 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1920 0 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MDNTN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l67 lab=DNQ}
C {lab_pin.sym} 1680 200 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 1720 230 0 1 {name=l69 lab=DNT}
C {lab_pin.sym} 1720 200 0 1 {name=l70 lab=VSS}
T {pass gate matches the first inverter's delay} 1760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=MDNTP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l71 lab=DNT}
C {lab_pin.sym} 1680 300 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1720 330 0 1 {name=l73 lab=DNQ}
C {lab_pin.sym} 1720 300 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 200 0 0 {name=MDN3P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1880 200 0 0 {name=l76 lab=DNT}
C {lab_pin.sym} 1920 230 0 1 {name=l77 lab=DNB}
C {lab_pin.sym} 1920 200 0 1 {name=l78 lab=VDD}
T {copy of the true output stage} 1960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=MDN3N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l79 lab=DNB}
C {lab_pin.sym} 1880 300 0 0 {name=l80 lab=DNT}
C {lab_pin.sym} 1920 330 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1920 300 0 1 {name=l82 lab=VSS}
T {wire estimate} 800 500 0 0 0.2 0.2 {}
C {capa.sym} 800 580 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 800 550 0 1 {name=l83 lab=UPQ}
C {lab_pin.sym} 800 610 0 1 {name=l84 lab=VSS}
C {capa.sym} 900 580 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 900 550 0 1 {name=l85 lab=DNQ}
C {lab_pin.sym} 900 610 0 1 {name=l86 lab=VSS}
C {capa.sym} 1000 580 0 0 {name=C3 m=1 value=2f}
C {lab_pin.sym} 1000 550 0 1 {name=l87 lab=CLEARB}
C {lab_pin.sym} 1000 610 0 1 {name=l88 lab=VSS}
C {capa.sym} 1100 580 0 0 {name=C4 m=1 value=2f}
C {lab_pin.sym} 1100 550 0 1 {name=l89 lab=RST}
C {lab_pin.sym} 1100 610 0 1 {name=l90 lab=VSS}
C {capa.sym} 1200 580 0 0 {name=C5 m=1 value=2f}
C {lab_pin.sym} 1200 550 0 1 {name=l91 lab=UPI}
C {lab_pin.sym} 1200 610 0 1 {name=l92 lab=VSS}
C {capa.sym} 1300 580 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 1300 550 0 1 {name=l93 lab=UPT}
C {lab_pin.sym} 1300 610 0 1 {name=l94 lab=VSS}
C {capa.sym} 1400 580 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 1400 550 0 1 {name=l95 lab=DNI}
C {lab_pin.sym} 1400 610 0 1 {name=l96 lab=VSS}
C {capa.sym} 1500 580 0 0 {name=C8 m=1 value=2f}
C {lab_pin.sym} 1500 550 0 1 {name=l97 lab=DNT}
C {lab_pin.sym} 1500 610 0 1 {name=l98 lab=VSS}
