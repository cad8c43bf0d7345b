v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_buffer.sch    buffer from the ring node to the outputs} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -220 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=IN}
C {opin.sym} -400 -160 0 0 {name=p4 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {about 3 fF on the ring node} -40 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MN1 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=MID}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VSS}
T {half of MP1} 200 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MP2 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=VDD}
T {output buffer flops and gate, dividers, 20 fF of wire} 440 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=VSS}
T {half of MP2} 680 50 0 0 0.15 0.15 {}
C {capa.sym} 960 0 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 960 -30 0 0 {name=l17 lab=MID}
C {lab_pin.sym} 960 30 0 0 {name=l18 lab=VSS}
T {wire estimate} 920 50 0 0 0.15 0.15 {}
