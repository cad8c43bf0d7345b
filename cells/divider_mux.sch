v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider_mux.sch    divider select and CLKDIV gate} -200 -420 0 0 0.4 0.4 {}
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
C {sky130_stdcells/dfrbp_1.sym} 0 300 0 0 {name=XT VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 280 0 0 {name=l5 lab=CK}
C {lab_pin.sym} -90 300 0 0 {name=l6 lab=TB}
C {lab_pin.sym} -90 320 0 0 {name=l7 lab=RSTB}
C {lab_pin.sym} 90 280 0 0 {name=l8 lab=T}
C {lab_pin.sym} 90 300 0 0 {name=l9 lab=TB}
T {toggle flop for /2} -60 380 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 400 300 0 0 {name=XM0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 280 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 360 320 0 0 {name=l11 lab=T}
C {lab_pin.sym} 360 360 0 0 {name=l12 lab=SEL0}
C {lab_pin.sym} 440 300 0 0 {name=l13 lab=M0}
T {/1 or /2} 340 380 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 700 300 0 0 {name=XM1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 280 0 0 {name=l14 lab=M0}
C {lab_pin.sym} 660 320 0 0 {name=l15 lab=CLKO35}
C {lab_pin.sym} 660 360 0 0 {name=l16 lab=SEL1}
C {lab_pin.sym} 740 300 0 0 {name=l17 lab=MX}
T {odd divider for /3 and /5} 640 380 0 0 0.2 0.2 {}
C {sky130_stdcells/dlclkp_4.sym} 1100 300 0 0 {name=XG VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1010 290 0 0 {name=l18 lab=MX}
C {lab_pin.sym} 1010 310 0 0 {name=l19 lab=OE}
C {lab_pin.sym} 1190 290 0 0 {name=l20 lab=CLKDIV}
T {clock gate clocked by the divided clock, drives the CLKDIV domain} 1040 380 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 0 570 0 0 {name=l21 lab=CKB}
C {lab_pin.sym} 0 630 0 0 {name=l22 lab=VSS}
C {capa.sym} 80 600 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 80 570 0 0 {name=l23 lab=CK}
C {lab_pin.sym} 80 630 0 0 {name=l24 lab=VSS}
C {capa.sym} 160 600 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 160 570 0 0 {name=l25 lab=T}
C {lab_pin.sym} 160 630 0 0 {name=l26 lab=VSS}
C {capa.sym} 240 600 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 240 570 0 0 {name=l27 lab=TB}
C {lab_pin.sym} 240 630 0 0 {name=l28 lab=VSS}
C {capa.sym} 320 600 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 320 570 0 0 {name=l29 lab=M0}
C {lab_pin.sym} 320 630 0 0 {name=l30 lab=VSS}
C {capa.sym} 400 600 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 400 570 0 0 {name=l31 lab=MX}
C {lab_pin.sym} 400 630 0 0 {name=l32 lab=VSS}
T {wire estimate} 0 660 0 0 0.2 0.2 {}
