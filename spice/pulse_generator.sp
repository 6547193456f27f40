* ----------------------------------------------------------------------------
* pulse_generator.sp  Aligned injection pulse on each reference edge
* ----------------------------------------------------------------------------

* ============================================================================
* Alignment stage
* ============================================================================
* Non-inverting, so the chain length can be any count. The long channels
* set the delay at little current.
.subckt pulse_generator_stage a y vdd vss
xa_p    m       a       vdd     vdd  sg13_lv_pmos w=0.6u l=0.5u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xa_n    m       a       vss     vss  sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xb_p    y       m       vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xb_n    y       m       vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends pulse_generator_stage

.subckt pulse_generator_inv a y vdd vss
xp      y       a       vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xn      y       a       vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends pulse_generator_inv

* ============================================================================
* Pulse generator
* ============================================================================
.subckt pulse_generator ref en inj vdd vss

* minimum input load on ref
xin     ref     ref_b   vdd vss pulse_generator_inv

* ----------------------------------------------------------------------------
* Alignment delay
* ----------------------------------------------------------------------------
* Eleven stages for about 2 ns at typical. Add or remove instances, renumbering
* the nets, to move the pulse against the ring edge.
xal1    ref_b   al1     vdd vss pulse_generator_stage
xal2    al1     al2     vdd vss pulse_generator_stage
xal3    al2     al3     vdd vss pulse_generator_stage
xal4    al3     al4     vdd vss pulse_generator_stage
xal5    al4     al5     vdd vss pulse_generator_stage
xal6    al5     al6     vdd vss pulse_generator_stage
xal7    al6     al7     vdd vss pulse_generator_stage
xal8    al7     al8     vdd vss pulse_generator_stage
xal9    al8     al9     vdd vss pulse_generator_stage
xal10   al9     al10    vdd vss pulse_generator_stage
xal11   al10    al11    vdd vss pulse_generator_stage
xedge   al11    edge    vdd vss pulse_generator_inv

* ----------------------------------------------------------------------------
* Pulse former
* ----------------------------------------------------------------------------
* three inverters set the width, the long middle one trims it to 150 ps
xdl1    edge    dl1     vdd vss pulse_generator_inv
xdl2_p  dl2     dl1     vdd     vdd  sg13_lv_pmos w=0.6u l=0.25u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdl2_n  dl2     dl1     vss     vss  sg13_lv_nmos w=0.3u l=0.25u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdl3    dl2     late_b  vdd vss pulse_generator_inv

* nand3 of edge, late_b and en, NMOS stack of three at 0.9u
xnd_pa  pulse_b edge    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnd_pb  pulse_b late_b  vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnd_pc  pulse_b en      vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnd_na  pulse_b edge    na      vss  sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnd_nb  na      late_b  nb      vss  sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnd_nc  nb      en      vss     vss  sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u

* driver for the injection gate and its wire
xo_p    inj     pulse_b vdd     vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xo_n    inj     pulse_b vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* ============================================================================
* Wire loads
* ============================================================================
xw_edge edge    vss cparasitic c=2f
xw_en   en      vss cparasitic c=3f
.ends pulse_generator
