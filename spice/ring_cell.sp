* ----------------------------------------------------------------------------
* ring_cell.sp  Ring stage starved on both edges, with capacitor bank
* ----------------------------------------------------------------------------

.subckt ring_cell in out tap nbias fine pbias en hold_b inj b4 b3 b2 b1 b0 vdd vss

* ----------------------------------------------------------------------------
* Starved inverter
* ----------------------------------------------------------------------------
* The PMOS starving device copies the replica in ring_bias, which carries the
* fixed and fine currents together, so the rising and falling delays stay equal
* over the tuning range and the corners.
xstarve top   pbias  vdd   vdd  sg13_lv_pmos w=5.2u  l=0.4u  ng=1 as=1.508p  ad=1.508p  ps=10.98u pd=10.98u $ 15.3 times the replica diode, centres the edge balance over the corners
xpu     out   in     top   vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 as=1.74p   ad=1.74p   ps=12.58u pd=12.58u $ small drop under the starving device
xpd     out   in     mid   vss  sg13_lv_nmos w=3u    l=0.13u ng=1 as=0.87p   ad=0.87p   ps=6.58u  pd=6.58u  $ small drop above the starved pair
xfixed  mid   nbias  foot  vss  sg13_lv_nmos w=1.45u l=0.5u  ng=1 as=0.421p  ad=0.421p  ps=3.48u  pd=3.48u  $ most of the current, 16 times its replica
xfine   mid   fine   foot  vss  sg13_lv_nmos w=0.9u  l=0.5u  ng=1 as=0.261p  ad=0.261p  ps=2.38u  pd=2.38u  $ nine times the fine diode, 16 times its replica
xen     foot  en     vss   vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u  $ negligible drop at full current

* ----------------------------------------------------------------------------
* Capacitor bank
* ----------------------------------------------------------------------------
* One MIM of the least legal area per LSB. Lengths at 1.14u width keep the
* binary ratio with the perimeter term included, on the 5 nm grid.
xcb0    out   bank0  cap_cmim w=1.14u l=1.145u
xcb1    out   bank1  cap_cmim w=1.14u l=2.34u
xcb2    out   bank2  cap_cmim w=1.14u l=4.735u
xcb3    out   bank3  cap_cmim w=1.14u l=9.515u
xcb4    out   bank4  cap_cmim w=1.14u l=19.085u
xsw0    bank0 b0     vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u  pd=1.18u  $ switch width scales with its capacitor
xsw1    bank1 b1     vss   vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u  pd=1.78u
xsw2    bank2 b2     vss   vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1 as=0.348p  ad=0.348p  ps=2.98u  pd=2.98u
xsw3    bank3 b3     vss   vss  sg13_lv_nmos w=2.4u  l=0.13u ng=1 as=0.696p  ad=0.696p  ps=5.38u  pd=5.38u
xsw4    bank4 b4     vss   vss  sg13_lv_nmos w=4.8u  l=0.13u ng=1 as=1.392p  ad=1.392p  ps=10.18u pd=10.18u

* Fixed load sets the largest bank step. It is the least legal MIM, because
* the shields beside the ring rows add about 6 fF of wiring to every node and
* the combiner's long buffer about 6 fF of gate.
xcfixed out   vss    cap_cmim w=1.14u l=1.145u

* ----------------------------------------------------------------------------
* Injection, hold and tap
* ----------------------------------------------------------------------------
xinj    out   inj    vss   vss  sg13_lv_nmos w=0.15u l=2u    ng=1 as=0.1005p ad=0.1005p ps=1.34u  pd=1.34u  $ about 5 ps of ring phase a pulse, short enough that its channel charge stays small
xhold   out   hold_b vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u  pd=1.18u
xtapp   tap   out    vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u  pd=1.78u
xtapn   tap   out    vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u  pd=1.18u

.ends ring_cell
