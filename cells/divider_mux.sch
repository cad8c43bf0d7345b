v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider_mux.sch    divider select and gate} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -200 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p3 lab=RSTB}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=OE}
C {ipin.sym} -200 -260 0 0 {name=p5 lab=CLK}
C {ipin.sym} -200 -240 0 0 {name=p6 lab=CLKO35}
C {ipin.sym} -200 -220 0 0 {name=p7 lab=SEL1}
C {ipin.sym} -200 -200 0 0 {name=p8 lab=SEL0}
C {opin.sym} -200 -180 0 0 {name=p9 lab=CLKDIV}
C {sky130_stdcells/clkinv_1.sym} 0 0 0 0 {name=XIN1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=CKB}
T {smallest clock inverter, light load on the ring node} -60 80 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_2.sym} 300 0 0 0 {name=XIN2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 0 0 0 {name=l3 lab=CKB}
C {lab_pin.sym} 340 0 0 0 {name=l4 lab=CK}
T {undivided clock} 240 80 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 300 0 0 {name=XT VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 280 0 0 {name=l5 lab=CK}
C {lab_pin.sym} -90 300 0 0 {name=l6 lab=TB}
C {lab_pin.sym} -90 320 0 0 {name=l7 lab=RSTB}
C {lab_pin.sym} 90 280 0 0 {name=l8 lab=T}
T {toggle flop for /2} -60 380 0 0 0.2 0.2 {}
T {dfrtp_1, as its Q rises and falls within a few ps of each other at every corner.} -60 410 0 0 0.25 0.25 {}
T {The Q of dfrbp_1 does not, and put /2 off 50% by more than CLKDIV allows.} -60 435 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 300 500 0 0 {name=XTI VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 500 0 0 {name=l9 lab=T}
C {lab_pin.sym} 340 500 0 0 {name=l12 lab=TB}
T {toggle feedback, smallest inverter} 240 580 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 1100 0 0 {name=XS0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1100 0 0 {name=l10 lab=SEL0}
C {lab_pin.sym} 40 1100 0 0 {name=l11 lab=SEL0B}
T {static select} -60 1180 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 0 1300 0 0 {name=XE1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1280 0 0 {name=l13 lab=SEL1}
C {lab_pin.sym} -60 1320 0 0 {name=l99 lab=SEL0}
C {lab_pin.sym} 60 1300 0 0 {name=l100 lab=EN1}
T {/1 enable, static} -60 1380 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 0 1500 0 0 {name=XE2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1480 0 0 {name=l101 lab=SEL1}
C {lab_pin.sym} -60 1520 0 0 {name=l102 lab=SEL0B}
C {lab_pin.sym} 60 1500 0 0 {name=l103 lab=EN2}
T {/2 enable, static} -60 1580 0 0 0.2 0.2 {}
T {Each leg is enabled at its own ratio alone, so CK and T stop at XM0A and XM0B at /3 and /5.} -60 1620 0 0 0.25 0.25 {}
T {M0 = CK at /1 and T at /2, a NAND-NAND like MX. A mux2_1 here made CLKDIV several} 240 1000 0 0 0.25 0.25 {}
T {percent wider at /1 and /2, as its inner node rises through two series 0.42 um PMOS.} 240 1025 0 0 0.25 0.25 {}
T {CK enters XM0C at B, so the /1 leg has the slow stacked fall of the CLKO35 leg into XM1C,} 240 1050 0 0 0.25 0.25 {}
T {which offsets the gate chain after MX. With CK at A, CLKDIV at /1 was too wide.} 240 1075 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_2.sym} 300 1200 0 0 {name=XM0A VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 1180 0 0 {name=l83 lab=CK}
C {lab_pin.sym} 240 1220 0 0 {name=l84 lab=EN1}
C {lab_pin.sym} 360 1200 0 0 {name=l85 lab=M0A}
T {/1 leg, as XM1B} 240 1280 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 300 1400 0 0 {name=XM0B VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 1380 0 0 {name=l86 lab=T}
C {lab_pin.sym} 240 1420 0 0 {name=l87 lab=EN2}
C {lab_pin.sym} 360 1400 0 0 {name=l88 lab=M0B}
T {/2 leg, as XM0A} 240 1480 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 600 1300 0 0 {name=XM0C VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 1280 0 0 {name=l89 lab=M0B}
C {lab_pin.sym} 540 1320 0 0 {name=l90 lab=M0A}
C {lab_pin.sym} 660 1300 0 0 {name=l91 lab=M0}
T {as XM1C, into XM1A alone} 540 1380 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 700 300 0 0 {name=XS1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 300 0 0 {name=l14 lab=SEL1}
C {lab_pin.sym} 740 300 0 0 {name=l15 lab=SEL1B}
T {static select} 640 380 0 0 0.2 0.2 {}
T {MX = M0 for SEL1 low, CLKO35 for SEL1 high, as NAND-NAND so each edge has one stacked fall} 700 220 0 0 0.25 0.25 {}
T {a mux2_1 here slowed the fall of MX at sf and widened the /3 high phase} 700 245 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_2.sym} 1000 300 0 0 {name=XM1A VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 280 0 0 {name=l16 lab=M0}
C {lab_pin.sym} 940 320 0 0 {name=l17 lab=SEL1B}
C {lab_pin.sym} 1060 300 0 0 {name=l18 lab=MA}
T {/1 or /2 leg, 2x as XM1C, so the pair's rise and fall delays cancel} 940 380 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 1000 500 0 0 {name=XM1B VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 480 0 0 {name=l19 lab=CLKO35}
C {lab_pin.sym} 940 520 0 0 {name=l20 lab=SEL1}
C {lab_pin.sym} 1060 500 0 0 {name=l21 lab=MB}
T {odd divider leg, twice the drive for a sharper MB} 940 580 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 1300 400 0 0 {name=XM1C VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1240 380 0 0 {name=l22 lab=MA}
C {lab_pin.sym} 1240 420 0 0 {name=l23 lab=MB}
C {lab_pin.sym} 1360 400 0 0 {name=l24 lab=MX}
T {drives XI1, the head of the gate chain} 1240 480 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_2.sym} 1600 400 0 0 {name=XI1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1560 400 0 0 {name=l25 lab=MX}
C {lab_pin.sym} 1640 400 0 0 {name=l26 lab=MXB}
T {2x for sharp MXB edges, as 1x left CLKDIV 0.41% narrower at ss} 1540 480 0 0 0.2 0.2 {}
C {sky130_stdcells/dlclkp_1.sym} 1900 400 0 0 {name=XGM VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1810 390 0 0 {name=l27 lab=MXB}
C {lab_pin.sym} 1810 410 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1990 390 0 0 {name=l47 lab=GM}
T {copy of XG, always enabled, on the inverted clock} 1840 480 0 0 0.2 0.2 {}
T {XGM gives CLKDIV's falling edge the same stacked-NMOS delay that XG gives its rising edge.} 1540 520 0 0 0.25 0.25 {}
T {With XG alone, CLKDIV was about 1% narrower than CLKO. XGM comes first because its latch} 1540 545 0 0 0.25 0.25 {}
T {loads only while its clock is low, and after XG it would never load while the gate is closed.} 1540 570 0 0 0.25 0.25 {}
C {sky130_stdcells/clkinv_1.sym} 2200 400 0 0 {name=XI2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2160 400 0 0 {name=l48 lab=GM}
C {lab_pin.sym} 2240 400 0 0 {name=l49 lab=GCK}
T {smallest clock inverter, drives XG alone} 2140 480 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_1.sym} 2200 700 0 0 {name=XI3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2160 700 0 0 {name=l50 lab=GM}
C {lab_pin.sym} 2240 700 0 0 {name=l51 lab=FCK}
T {flop clock apart from GCK, so XG and XGM see equal loads} 2140 780 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 2500 -200 0 0 {name=XF1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2410 -220 0 0 {name=l59 lab=FCK}
C {lab_pin.sym} 2410 -200 0 0 {name=l60 lab=OE}
C {lab_pin.sym} 2410 -180 0 0 {name=l61 lab=RSTB}
C {lab_pin.sym} 2590 -220 0 0 {name=l62 lab=OE1}
C {sky130_stdcells/dfrtp_1.sym} 2800 -200 0 0 {name=XF2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2710 -220 0 0 {name=l63 lab=FCK}
C {lab_pin.sym} 2710 -200 0 0 {name=l64 lab=OE1}
C {lab_pin.sym} 2710 -180 0 0 {name=l65 lab=RSTB}
C {lab_pin.sym} 2890 -220 0 0 {name=l66 lab=OES}
T {OE synchroniser, smallest reset flops} 2440 -120 0 0 0.2 0.2 {}
T {OE comes from the REF domain. The flops change OES just after GCK rises, so XG's latch,} 2440 -90 0 0 0.25 0.25 {}
T {open while GCK is low, never sees it change near its closing edge. The reset clears OES} 2440 -65 0 0 0.25 0.25 {}
T {only after the controller has closed the gate.} 2440 -40 0 0 0.25 0.25 {}
C {sky130_stdcells/dlclkp_1.sym} 2500 400 0 0 {name=XG VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2410 390 0 0 {name=l52 lab=GCK}
C {lab_pin.sym} 2410 410 0 0 {name=l53 lab=OES}
C {lab_pin.sym} 2590 390 0 0 {name=l54 lab=G}
T {clock gate, 1x, load equal to XGM's} 2440 480 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_2.sym} 2800 400 0 0 {name=XO1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2760 400 0 0 {name=l55 lab=G}
C {lab_pin.sym} 2840 400 0 0 {name=l56 lab=DIVB}
T {input as XI2 and XI3 together} 2740 480 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_8.sym} 3100 400 0 0 {name=XO2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3060 400 0 0 {name=l57 lab=DIVB}
C {lab_pin.sym} 3140 400 0 0 {name=l58 lab=CLKDIV}
T {drives 50 fF and the CLKDIV tree} 3040 480 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 0 770 0 0 {name=l28 lab=CKB}
C {lab_pin.sym} 0 830 0 0 {name=l29 lab=VSS}
C {capa.sym} 80 800 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 80 770 0 0 {name=l30 lab=CK}
C {lab_pin.sym} 80 830 0 0 {name=l31 lab=VSS}
C {capa.sym} 160 800 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 160 770 0 0 {name=l32 lab=T}
C {lab_pin.sym} 160 830 0 0 {name=l33 lab=VSS}
C {capa.sym} 240 800 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 240 770 0 0 {name=l34 lab=TB}
C {lab_pin.sym} 240 830 0 0 {name=l35 lab=VSS}
C {capa.sym} 320 800 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 320 770 0 0 {name=l36 lab=M0}
C {lab_pin.sym} 320 830 0 0 {name=l37 lab=VSS}
C {capa.sym} 400 800 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 400 770 0 0 {name=l38 lab=SEL1B}
C {lab_pin.sym} 400 830 0 0 {name=l39 lab=VSS}
C {capa.sym} 480 800 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 480 770 0 0 {name=l40 lab=MA}
C {lab_pin.sym} 480 830 0 0 {name=l41 lab=VSS}
C {capa.sym} 560 800 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 560 770 0 0 {name=l42 lab=MB}
C {lab_pin.sym} 560 830 0 0 {name=l43 lab=VSS}
C {capa.sym} 640 800 0 0 {name=CW9 m=1 value=2f}
C {lab_pin.sym} 640 770 0 0 {name=l44 lab=MX}
C {lab_pin.sym} 640 830 0 0 {name=l45 lab=VSS}
C {capa.sym} 720 800 0 0 {name=CW10 m=1 value=2f}
C {lab_pin.sym} 720 770 0 0 {name=l67 lab=MXB}
C {lab_pin.sym} 720 830 0 0 {name=l68 lab=VSS}
C {capa.sym} 800 800 0 0 {name=CW11 m=1 value=2f}
C {lab_pin.sym} 800 770 0 0 {name=l69 lab=GM}
C {lab_pin.sym} 800 830 0 0 {name=l70 lab=VSS}
C {capa.sym} 880 800 0 0 {name=CW12 m=1 value=2f}
C {lab_pin.sym} 880 770 0 0 {name=l71 lab=GCK}
C {lab_pin.sym} 880 830 0 0 {name=l72 lab=VSS}
C {capa.sym} 960 800 0 0 {name=CW13 m=1 value=2f}
C {lab_pin.sym} 960 770 0 0 {name=l73 lab=FCK}
C {lab_pin.sym} 960 830 0 0 {name=l74 lab=VSS}
C {capa.sym} 1040 800 0 0 {name=CW14 m=1 value=2f}
C {lab_pin.sym} 1040 770 0 0 {name=l75 lab=G}
C {lab_pin.sym} 1040 830 0 0 {name=l76 lab=VSS}
C {capa.sym} 1120 800 0 0 {name=CW15 m=1 value=2f}
C {lab_pin.sym} 1120 770 0 0 {name=l77 lab=DIVB}
C {lab_pin.sym} 1120 830 0 0 {name=l78 lab=VSS}
C {capa.sym} 1200 800 0 0 {name=CW16 m=1 value=2f}
C {lab_pin.sym} 1200 770 0 0 {name=l79 lab=OE1}
C {lab_pin.sym} 1200 830 0 0 {name=l80 lab=VSS}
C {capa.sym} 1280 800 0 0 {name=CW17 m=1 value=2f}
C {lab_pin.sym} 1280 770 0 0 {name=l81 lab=OES}
C {lab_pin.sym} 1280 830 0 0 {name=l82 lab=VSS}
C {capa.sym} 1360 800 0 0 {name=CW18 m=1 value=2f}
C {lab_pin.sym} 1360 770 0 0 {name=l92 lab=SEL0B}
C {lab_pin.sym} 1360 830 0 0 {name=l93 lab=VSS}
C {capa.sym} 1440 800 0 0 {name=CW19 m=1 value=2f}
C {lab_pin.sym} 1440 770 0 0 {name=l94 lab=M0A}
C {lab_pin.sym} 1440 830 0 0 {name=l95 lab=VSS}
C {capa.sym} 1520 800 0 0 {name=CW20 m=1 value=2f}
C {lab_pin.sym} 1520 770 0 0 {name=l96 lab=M0B}
C {lab_pin.sym} 1520 830 0 0 {name=l97 lab=VSS}
C {capa.sym} 1600 800 0 0 {name=CW21 m=1 value=2f}
C {lab_pin.sym} 1600 770 0 0 {name=l104 lab=EN1}
C {lab_pin.sym} 1600 830 0 0 {name=l105 lab=VSS}
C {capa.sym} 1680 800 0 0 {name=CW22 m=1 value=2f}
C {lab_pin.sym} 1680 770 0 0 {name=l106 lab=EN2}
C {lab_pin.sym} 1680 830 0 0 {name=l107 lab=VSS}
T {wire estimate} 0 860 0 0 0.2 0.2 {}
