* ----------------------------------------------------------------------------
* pulse_generator.sp  Aligned injection pulse on each reference edge
* ----------------------------------------------------------------------------

.subckt pulse_generator_inv a y vdd vss
xp      y       a       vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
xn      y       a       vss     vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
.ends pulse_generator_inv

.subckt pulse_generator_delay a y vdd vss
xp      y       a       vdd     vdd  sg13_lv_pmos w=1.2u  l=0.13u as=0.348p  ad=0.348p  ps=2.98u pd=2.98u
xn      y       a       vss     vss  sg13_lv_nmos w=0.6u  l=0.13u as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
.ends pulse_generator_delay

* ============================================================================
* Pulse generator
* ============================================================================
.subckt pulse_generator ref en inj vdd vss

* ----------------------------------------------------------------------------
* Alignment delay
* ----------------------------------------------------------------------------
* One long-channel inverter sets the delay, because its delay moves far less
* over the corners than a chain of short stages does.
xal_p   ref_b   ref     vdd     vdd  sg13_lv_pmos w=0.3u  l=1.4u  as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
xal_n   ref_b   ref     vss     vss  sg13_lv_nmos w=0.15u l=1.4u  as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ its fall on the rising ref edge sets the delay
xedge   ref_b   edge    vdd vss pulse_generator_inv

* ----------------------------------------------------------------------------
* Pulse former
* ----------------------------------------------------------------------------
* Three inverters at twice the minimum set the width, about 105 ps at typical
* and 175 ps at slow. The starved ring takes a larger step from a given pulse
* at slow, so the width is kept short there.
xdl1    edge    dl1     vdd vss pulse_generator_delay
xdl2    dl1     dl2     vdd vss pulse_generator_delay
xdl3    dl2     late_b  vdd vss pulse_generator_delay

* nand3 of edge, late_b and en, NMOS stack of three at 0.9u
xnd_pa  pulse_b edge    vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
xnd_pb  pulse_b late_b  vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
xnd_pc  pulse_b en      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
xnd_na  pulse_b edge    na      vss  sg13_lv_nmos w=0.9u  l=0.13u as=0.261p  ad=0.261p  ps=2.38u pd=2.38u
xnd_nb  na      late_b  nb      vss  sg13_lv_nmos w=0.9u  l=0.13u as=0.261p  ad=0.261p  ps=2.38u pd=2.38u
xnd_nc  nb      en      vss     vss  sg13_lv_nmos w=0.9u  l=0.13u as=0.261p  ad=0.261p  ps=2.38u pd=2.38u

* driver for the injection gate and its wire
xo_p    inj     pulse_b vdd     vdd  sg13_lv_pmos w=1.2u  l=0.13u as=0.348p  ad=0.348p  ps=2.98u pd=2.98u
xo_n    inj     pulse_b vss     vss  sg13_lv_nmos w=0.6u  l=0.13u as=0.174p  ad=0.174p  ps=1.78u pd=1.78u

* ============================================================================
* Wire loads
* ============================================================================
xw_refb ref_b   vss cparasitic c=1f
xw_edge edge    vss cparasitic c=2f
xw_en   en      vss cparasitic c=3f
.ends pulse_generator
