* ----------------------------------------------------------------------------
* kaitrim.spice    Kaitrim top: loop, output buffer and dividers
* ----------------------------------------------------------------------------
* The controller is not part of this netlist. Its outputs are ports here, and
* benches drive them with static codes or kit buffers. VCTRL is brought out as
* an analog test port, left open in operation.

.subckt kaitrim VDD VSS EN PUMP_EN RSTB RSTB_PFD RSTB_DIV PRESET OE OE_DIV REF
+ N4 N3 N2 N1 N0 ICP4 ICP3 ICP2 ICP1 ICP0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BAND2 BAND1 BAND0
+ SEL5 SEL1 SEL0 CLKOUT CLKDIV EARLY QHI QMID QLO VCTRL

xcore   VDD VSS EN PUMP_EN RSTB RSTB_PFD PRESET REF N4 N3 N2 N1 N0
+       ICP4 ICP3 ICP2 ICP1 ICP0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+       BAND2 BAND1 BAND0 OUT DLO FB VCTRL EARLY QHI QMID QLO kaitrim_core

* outputs, off the ring node behind the ring buffer
xringbuf VDD VSS OUT OUTBUF ring_buffer
xbuffer  VDD VSS OE OUTBUF CLKOUT output_buffer
xodd     VDD VSS RSTB_DIV OUTBUF SEL5 CLKO35 odd_divider
xdivmux  VDD VSS RSTB_DIV OE_DIV OUTBUF CLKO35 SEL1 SEL0 CLKDIV divider_mux

* wire estimates, nets between blocks
cw_outbuf OUTBUF VSS 20f
cw_clko35 CLKO35 VSS 20f
.ends kaitrim
