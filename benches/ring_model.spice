* ----------------------------------------------------------------------------
* ring_model.spice    behavioural ring for the lock bench's settling run
* ----------------------------------------------------------------------------
* Stands in for delay_line, injection_mux and select_counter in the settling
* run alone. Its N-cycle period is the whole IP's free-running ring, fitted
* at the run's corner: T(V) = period + slope (V - vlock) + curve (V - vlock)^2.
* No OUT toggles, so the run costs the detector's, pump's and controller's
* edges only. The edges that reach the transistor blocks pass kit buffers.
*
* Each REF rise restarts the ring's phase, as an injection does. Two phase
* integrators take turns by the parity of REF's rising edges, so that an FB
* edge later than its REF edge is still given: each integrator runs from its
* REF rise until the second half of the next reference cycle, and is cleared
* while the other runs.

.subckt ring_model VDD VSS RSTB REF VCTRL FB REFD DLO SELREQ FBEN OUT WINB ICOPY
+ ratio=16 period=1.25n slope=-1n curve=0 vlock=0.9

* parity of REF's rising edges
xpar   REF PARB VSS VSS VDD VDD PAR sky130_fd_sc_hd__dfxtp_1
xparb  PAR VSS VSS VDD VDD PARB sky130_fd_sc_hd__inv_1

* logic levels of RSTB, PAR and REF, sharp so that a level a few millivolts
* from its rail does not leak the running integrator away
bgo    GO   VSS V = 0.5 * (1 + tanh((V(RSTB) / V(VDD) - 0.5) / 0.04))
bpar   P    VSS V = 0.5 * (1 + tanh((V(PAR) / V(VDD) - 0.5) / 0.04))
bref   R    VSS V = 0.5 * (1 + tanh((V(REF) / V(VDD) - 0.5) / 0.04))

* running flags, 0 while cleared
brun_a RUN_A VSS V = V(GO) * (1 - V(P) * (1 - V(R)))
brun_b RUN_B VSS V = V(GO) * (1 - (1 - V(P)) * (1 - V(R)))

* ring rate, reference cycles a second at N ring periods
brate  RATE VSS V = 1 / (ratio * max(0.2 * period, period + slope * (min(1.6, max(0.3, V(VCTRL))) - vlock) + curve * (min(1.6, max(0.3, V(VCTRL))) - vlock) * (min(1.6, max(0.3, V(VCTRL))) - vlock)))

* phase integrators, 1 V per N ring periods from -1 V, so that FB comes
* where the node is near 0 V and the solver's relative tolerance is finest;
* cleared in about 100 ps
cph_a  PH_A VSS 1p
bph_a  VSS PH_A I = 1p * (V(RUN_A) * V(RATE) - (1 - V(RUN_A)) * 1e10 * (V(PH_A) + 1))
cph_b  PH_B VSS 1p
bph_b  VSS PH_B I = 1p * (V(RUN_B) * V(RATE) - (1 - V(RUN_B)) * 1e10 * (V(PH_B) + 1))

* FB: the ring's edge at N periods, half a ring period wide
bfb    FB_SRC VSS V = V(VDD) * min(1,
+      0.25 * (1 + tanh(V(PH_A) / 1.5m)) * (1 + tanh((0.5 / ratio - V(PH_A)) / 1.5m))
+    + 0.25 * (1 + tanh(V(PH_B) / 1.5m)) * (1 + tanh((0.5 / ratio - V(PH_B)) / 1.5m)))

* counter's window, from a ring period before FB to the end of FB
bwin   WIN_SRC VSS V = V(VDD) * min(1,
+      0.25 * (1 + tanh((V(PH_A) + 1 / ratio) / 1.5m)) * (1 + tanh((0.5 / ratio - V(PH_A)) / 1.5m))
+    + 0.25 * (1 + tanh((V(PH_B) + 1 / ratio) / 1.5m)) * (1 + tanh((0.5 / ratio - V(PH_B)) / 1.5m)))

* The edges pass an RC of 30 ps before their buffers: the time step is
* controlled by the charge on capacitors, and a B source's own node carries
* none, so without it a long step could pass over an edge.
rfb    FB_SRC  FB_RC  10k
cfb    FB_RC   VSS    3f
rwin   WIN_SRC WIN_RC 10k
cwin   WIN_RC  VSS    3f

* outputs through kit buffers; REFD takes the same buffer as FB
xfb    FB_RC   VSS VSS VDD VDD FB     sky130_fd_sc_hd__buf_2
xdlo   FB_RC   VSS VSS VDD VDD DLO    sky130_fd_sc_hd__buf_2
xrefd  REF     VSS VSS VDD VDD REFD   sky130_fd_sc_hd__buf_2
xsel   WIN_RC  VSS VSS VDD VDD SELREQ sky130_fd_sc_hd__buf_2
xfben  WIN_RC  VSS VSS VDD VDD FBEN   sky130_fd_sc_hd__buf_2

* VCTRL's load: the V-to-I's gate
xvi    VSS VCTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1

* nets of the replaced blocks, held at ground
rout   OUT   VSS 100k
rwinb  WINB  VSS 100k
ricopy ICOPY VSS 100k
.ends ring_model
