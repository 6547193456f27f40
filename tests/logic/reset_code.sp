* Band search reset code through d_cosim, rst_n low from time zero
* ----------------------------------------------------------------------------
* reset_code.sp  Band search reset code through d_cosim
* ----------------------------------------------------------------------------
* band_search.vvp is compiled with a reset code other than 16. rst_n is low
* and pd high from time zero with no edge on either, and the logic clock stays
* low until after pd falls, as the glue's clock gate holds it.

* ============================================================================
* Pins
* ============================================================================
vref    ref    0 pulse(0 1.2 320n 100p 100p 24.494n 49.188n)
vrst    rst_n  0 pwl(0 0 150n 0 150.2n 1.2)
vpd     pd     0 pwl(0 1.2 300n 1.2 300.2n 0)
vsearch search 0 0
vring   ring   0 0

* ============================================================================
* Band search RTL
* ============================================================================
abridge_in  [ref ring rst_n pd search] [d_ref d_ring d_rst d_pd d_search] bridge_in
acosim      [d_ref d_ring d_rst d_pd d_search]
+           [d_c4 d_c3 d_c2 d_c1 d_c0 d_ready d_searching d_park d_window] band_search_rtl
abridge_out [d_c4 d_c3 d_c2 d_c1 d_c0 d_ready d_searching d_park d_window]
+           [c4 c3 c2 c1 c0 ready searching park window] bridge_out
.model bridge_in  adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6
+ t_rise=100p t_fall=100p input_load=1f
.model band_search_rtl d_cosim simulation="ivlng" sim_args=["band_search.vvp"] delay=10p

* ============================================================================
* Output loads
* ============================================================================
rc4     c4        0 100k
rc3     c3        0 100k
rc2     c2        0 100k
rc1     c1        0 100k
rc0     c0        0 100k
rready  ready     0 100k
rsearch searching 0 100k
rpark   park      0 100k
rwindow window    0 100k

.control
set num_threads=1
set xtrtol=7
tran 0.1n 500n 0 1n
wrdata reset_code.txt v(c4) v(c3) v(c2) v(c1) v(c0) v(ready) v(searching) v(park) v(window)
.endc
.end
