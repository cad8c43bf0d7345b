* ----------------------------------------------------------------------------
* kaitrim_core.spice    MDLL loop: ring, detector, pump, filter, sensors
* ----------------------------------------------------------------------------
* EN runs the bias and the delay line. PUMP_EN steers the pump into VCTRL,
* and the pump's mirrors stay biased while it is low, so standby cuts the
* steering alone.
* RSTB resets the mux, the select counter and the arbiter. The detector has
* its own reset, RSTB_PFD, so that it can be released after the first
* injected reference edge: with FBEN low out of reset that edge has no FB
* partner, and a detector running at that moment would hold UP for a whole
* reference cycle.

.subckt kaitrim_core VDD VSS EN PUMP_EN RSTB RSTB_PFD PRESET REF
+ N4 N3 N2 N1 N0 ICP4 ICP3 ICP2 ICP1 ICP0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BAND2 BAND1 BAND0
+ OUT DLO FB VCTRL EARLY QHI QMID QLO

* bias and references
xbias   VDD VSS EN IREF IFLOOR VMID VHI VLO bias

* detector, pump and filter
xpfd    VDD VSS RSTB_PFD REFD FB UP UPB DN DNB pfd
xpump   VDD VSS PUMP_EN UP UPB DN DNB IREF ICP4 ICP3 ICP2 ICP1 ICP0
+       TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PRESET VMID VCTRL charge_pump
xfilter VCTRL VSS loop_filter

* ring
xline   VDD VSS EN OUT DLO VCTRL IFLOOR BAND2 BAND1 BAND0 WINB ICOPY delay_line
* The pump keeps the bias's IREF: with the line's own copy as its unit the
* loop gain spread 8.8 times over the corners at the lock points, against 6.3
* on the bias (design notes, "The line's copy as the pump's unit"). The copy
* sees the load that the pump's reference diode would give it.
xcopy   ICOPY ICOPY VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=16
xmux    VDD VSS RSTB REF DLO SELREQ FBEN OUT FB REFD WINB injection_mux
xcount  VDD VSS RSTB OUT N4 N3 N2 N1 N0 SELREQ FBEN select_counter

* arbiter and window comparators
xbang   VDD VSS RSTB REF DLO SELREQ FBEN EARLY bang_bang
xhigh   VDD VSS REF VCTRL VHI QHI comparator_n
xmid    VDD VSS REF VCTRL VMID QMID comparator_n
xlow    VDD VSS REF VCTRL VLO QLO comparator_p

* wire estimates, nets between blocks
cw_ref    REF    VSS 20f
cw_out    OUT    VSS 20f
cw_dlo    DLO    VSS 20f
cw_fb     FB     VSS 20f
cw_refd   REFD   VSS 20f
cw_up     UP     VSS 20f
cw_upb    UPB    VSS 20f
cw_dn     DN     VSS 20f
cw_dnb    DNB    VSS 20f
cw_vctrl  VCTRL  VSS 20f
cw_iref   IREF   VSS 20f
cw_icopy  ICOPY  VSS 20f
cw_ifloor IFLOOR VSS 20f
cw_vmid   VMID   VSS 20f
cw_vhi    VHI    VSS 20f
cw_vlo    VLO    VSS 20f
cw_selreq SELREQ VSS 20f
cw_fben   FBEN   VSS 20f
cw_early  EARLY  VSS 20f
cw_qhi    QHI    VSS 20f
cw_qmid   QMID   VSS 20f
cw_qlo    QLO    VSS 20f
cw_winb   WINB   VSS 20f
.ends kaitrim_core
