v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_filter.sch    loop capacitor on VCTRL} -200 -220 0 0 0.4 0.4 {}
T {two 52 x 52 um MIMs at 2 fF/um2 give 10.8 pF: the detector and pump give about twice the DC charge near lock, and at 5.4 pF the pump codes that held beta were 2 to 4 units, too coarse a step} 60 -60 0 0 0.25 0.25 {}
T {bottom plate (M3) on VSS keeps its substrate capacitance off VCTRL} 60 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=52 L=52 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -200 -140 0 0 {name=p2 lab=VSS}
