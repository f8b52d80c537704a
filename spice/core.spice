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

* feedback units
* C1 is split into three units, each clocked by its own ring node five
* stages apart, so a packet of C1/6 leaves every five ring edges instead of
* C1/2 every fifteen. Each dip at sum and each step of vctrl is a third as
* large for the same loop gain per period. ring2, ring7 and ring12 carry one
* buffer input more than the other ring nodes.
* The C1 top plates leave each unit as ports so that the offset bench, which
* holds the units without the core, can give them their drawn wiring.
xclock_buffer0 vdda vssa ring2 fb_clk0 phase_buffer
xnopg0 vdda vssa fb_clk0 en phi1_0 phi1b_0 phi2_0 phi2b_0 nopg
xswitch0 vdda vssa sum phi1_0 phi1b_0 phi2_0 phi2b_0 topa_0 topb_0 fc_switch
xclock_buffer1 vdda vssa ring7 fb_clk1 phase_buffer
xnopg1 vdda vssa fb_clk1 en phi1_1 phi1b_1 phi2_1 phi2b_1 nopg
xswitch1 vdda vssa sum phi1_1 phi1b_1 phi2_1 phi2b_1 topa_1 topb_1 fc_switch
xclock_buffer2 vdda vssa ring12 fb_clk2 phase_buffer
xnopg2 vdda vssa fb_clk2 en phi1_2 phi1b_2 phi2_2 phi2b_2 nopg
xswitch2 vdda vssa sum phi1_2 phi1b_2 phi2_2 phi2b_2 topa_2 topb_2 fc_switch

.ends core
