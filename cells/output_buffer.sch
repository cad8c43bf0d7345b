v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_buffer.sch    gated taper} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -200 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p3 lab=OE}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=IN}
C {opin.sym} -200 -260 0 0 {name=p5 lab=CLKOUT}
C {sky130_stdcells/dfxtp_1.sym} -700 0 0 0 {name=XF1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -790 -10 0 0 {name=l12 lab=IN}
C {lab_pin.sym} -790 10 0 0 {name=l13 lab=OE}
C {lab_pin.sym} -610 -10 0 0 {name=l14 lab=OE1}
C {sky130_stdcells/dfxtp_1.sym} -400 0 0 0 {name=XF2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -490 -10 0 0 {name=l15 lab=IN}
C {lab_pin.sym} -490 10 0 0 {name=l16 lab=OE1}
C {lab_pin.sym} -310 -10 0 0 {name=l17 lab=OES}
T {OE synchroniser, smallest flops, clocked by IN} -760 80 0 0 0.2 0.2 {}
T {OE comes from the REF domain. Two flops on IN's rising edge change OES while IN is high,} -760 120 0 0 0.25 0.25 {}
T {so the gate's latch, open while IN is low, never sees it change near its closing edge.} -760 145 0 0 0.25 0.25 {}
T {The block has no reset, so OES is known only two IN cycles after the ring starts.} -760 170 0 0 0.25 0.25 {}
C {sky130_stdcells/dlclkp_2.sym} 0 0 0 0 {name=XG VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -10 0 0 {name=l1 lab=IN}
C {lab_pin.sym} -90 10 0 0 {name=l2 lab=OES}
C {lab_pin.sym} 90 -10 0 0 {name=l3 lab=G}
T {clock gate, CLK input as small as the 1x cell, twice its drive} -60 80 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_4.sym} 400 0 0 0 {name=XT1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 0 0 0 {name=l4 lab=G}
C {lab_pin.sym} 440 0 0 0 {name=l5 lab=GB}
T {taper, fanout about 5} 340 80 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_16.sym} 700 0 0 0 {name=XT2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 0 0 0 {name=l6 lab=GB}
C {lab_pin.sym} 740 0 0 0 {name=l7 lab=CLKOUT}
T {drives 200 fF} 640 80 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 0 270 0 0 {name=l8 lab=G}
C {lab_pin.sym} 0 330 0 0 {name=l9 lab=VSS}
C {capa.sym} 80 300 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 80 270 0 0 {name=l10 lab=GB}
C {lab_pin.sym} 80 330 0 0 {name=l11 lab=VSS}
C {capa.sym} 160 300 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 160 270 0 0 {name=l18 lab=OE1}
C {lab_pin.sym} 160 330 0 0 {name=l19 lab=VSS}
C {capa.sym} 240 300 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 240 270 0 0 {name=l20 lab=OES}
C {lab_pin.sym} 240 330 0 0 {name=l21 lab=VSS}
T {wire estimate} 0 360 0 0 0.2 0.2 {}
