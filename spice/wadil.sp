* ----------------------------------------------------------------------------
* wadil.sp  Wadil transmit macro, top level
* ----------------------------------------------------------------------------
* The band search logic sits outside this subcircuit on the lclk .. window
* nets, so a bench can attach the RTL through d_cosim or the synthesised cells.

.subckt wadil vdd vss ref data pd search rst_n rf ready
+ lclk ring_clk pd_l search_l rst_n_l
+ code_l4 code_l3 code_l2 code_l1 code_l0 ready_l searching_l park_l window_l vdd_core

* ============================================================================
* Sequencing and pins
* ============================================================================
xglue ref data pd search rst_n ready
+ refl run close close_b den vpre tap0 c4 c3 c2 c1 c0
+ lclk ring_clk pd_l search_l rst_n_l
+ code_l4 code_l3 code_l2 code_l1 code_l0 ready_l searching_l park_l window_l
+ vdd_core vdd vss glue

* ============================================================================
* Ring and loop
* ============================================================================
* The divider takes cell 2's tap and the search counter cell 0's. At lock
* that puts p0's falling edge about 1.0 ns after the reference edge (0.8 ns at
* slow), where the single alignment inverter places the injection pulse.
xbias  vctrl vpre run nbias pbias fine vdd vss ring_bias
xring  nbias pbias fine run inj c4 c3 c2 c1 c0 p0 p1 p2 p3 p4 p5 p6 p7 p8 tap0 tap2 vdd vss ring
xpulse refl close inj vdd vss pulse_generator
xdiv   tap2 close_b refl div xor vdd vss divider
xloop  xor vctrl vpre close vdd vss loop_filter

* ============================================================================
* Output
* ============================================================================
xcomb  p0 p1 p2 p3 p4 p5 p6 p7 p8 den run rf nbias vdd vss combiner

* ============================================================================
* Wire loads between blocks
* ============================================================================
xw_vctrl vctrl vss cparasitic c=8f
xw_xor   xor   vss cparasitic c=6f
xw_inj   inj   vss cparasitic c=5f
.ends wadil
