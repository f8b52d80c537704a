* core: V-to-I, 15-stage starved NAND ring, phase buffers, nopg and the switched capacitor

.subckt core vdda vssa vctrl sum ibias en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14

xvi vdda vssa vctrl ibias en vbp vbn vco_bias

* ring
* Stage 0 takes the enable, so a disabled ring rests with every node at a rail.
xstage0 vdda vssa ring14 en ring0 vbp vbn vco_cell
xstage1 vdda vssa ring0 vdda ring1 vbp vbn vco_cell
xstage2 vdda vssa ring1 vdda ring2 vbp vbn vco_cell
xstage3 vdda vssa ring2 vdda ring3 vbp vbn vco_cell
xstage4 vdda vssa ring3 vdda ring4 vbp vbn vco_cell
xstage5 vdda vssa ring4 vdda ring5 vbp vbn vco_cell
xstage6 vdda vssa ring5 vdda ring6 vbp vbn vco_cell
xstage7 vdda vssa ring6 vdda ring7 vbp vbn vco_cell
xstage8 vdda vssa ring7 vdda ring8 vbp vbn vco_cell
xstage9 vdda vssa ring8 vdda ring9 vbp vbn vco_cell
xstage10 vdda vssa ring9 vdda ring10 vbp vbn vco_cell
xstage11 vdda vssa ring10 vdda ring11 vbp vbn vco_cell
xstage12 vdda vssa ring11 vdda ring12 vbp vbn vco_cell
xstage13 vdda vssa ring12 vdda ring13 vbp vbn vco_cell
xstage14 vdda vssa ring13 vdda ring14 vbp vbn vco_cell

* phase buffers
xbuffer0 vdda vssa ring0 ph0 phase_buffer
xbuffer1 vdda vssa ring1 ph1 phase_buffer
xbuffer2 vdda vssa ring2 ph2 phase_buffer
xbuffer3 vdda vssa ring3 ph3 phase_buffer
xbuffer4 vdda vssa ring4 ph4 phase_buffer
xbuffer5 vdda vssa ring5 ph5 phase_buffer
xbuffer6 vdda vssa ring6 ph6 phase_buffer
xbuffer7 vdda vssa ring7 ph7 phase_buffer
xbuffer8 vdda vssa ring8 ph8 phase_buffer
xbuffer9 vdda vssa ring9 ph9 phase_buffer
xbuffer10 vdda vssa ring10 ph10 phase_buffer
xbuffer11 vdda vssa ring11 ph11 phase_buffer
xbuffer12 vdda vssa ring12 ph12 phase_buffer
xbuffer13 vdda vssa ring13 ph13 phase_buffer
xbuffer14 vdda vssa ring14 ph14 phase_buffer

* feedback clock
* The nopg has its own buffer on ring7, so ph0 to ph14 all drive alike;
* ring7 carries one buffer input more than the other ring nodes.
xclock_buffer vdda vssa ring7 fb_clk phase_buffer
xnopg vdda vssa fb_clk en phi1 phi1b phi2 phi2b nopg
xswitch vdda vssa sum phi1 phi1b phi2 phi2b fc_switch

* estimated wire loads
cw_ring0 ring0 vssa 5f
cw_ring1 ring1 vssa 5f
cw_ring2 ring2 vssa 5f
cw_ring3 ring3 vssa 5f
cw_ring4 ring4 vssa 5f
cw_ring5 ring5 vssa 5f
cw_ring6 ring6 vssa 5f
cw_ring7 ring7 vssa 5f
cw_ring8 ring8 vssa 5f
cw_ring9 ring9 vssa 5f
cw_ring10 ring10 vssa 5f
cw_ring11 ring11 vssa 5f
cw_ring12 ring12 vssa 5f
cw_ring13 ring13 vssa 5f
cw_ring14 ring14 vssa 5f
cw_fb_clk fb_clk vssa 10f
cw_phi1 phi1 vssa 10f
cw_phi1b phi1b vssa 10f
cw_phi2 phi2 vssa 10f
cw_phi2b phi2b vssa 10f
cw_vbp vbp vssa 30f
cw_vbn vbn vssa 30f

.ends core
