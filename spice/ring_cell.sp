* ----------------------------------------------------------------------------
* ring_cell.sp  Ring stage starved on both edges, with capacitor bank
* ----------------------------------------------------------------------------

.subckt ring_cell in out tap nbias fine pbias en hold_b inj b4 b3 b2 b1 b0 vdd vss

* ----------------------------------------------------------------------------
* Starved inverter
* ----------------------------------------------------------------------------
* The PMOS starving device copies the replica in ring_bias, which carries the
* fixed and fine currents together, so the rising and falling delays stay equal
* over the tuning range and the corners. The starving devices run at a low
* overdrive, so the switches keep their headroom at 1.08 V and the stage
* delay follows the bias current rather than the supply.
xstarve top   pbias  vdd   vdd  sg13_lv_pmos w=10.55u l=0.4u ng=1 as=3.06p   ad=3.06p   ps=21.68u pd=21.68u $ 13.5 times the replica diode, which centres the edge balance over the corners and crossings
xpu     out   in     top   vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 as=1.74p   ad=1.74p   ps=12.58u pd=12.58u $ small drop under the starving device
xpd     out   in     mid   vss  sg13_lv_nmos w=3u    l=0.13u ng=1 as=0.87p   ad=0.87p   ps=6.58u  pd=6.58u  $ small drop above the starved pair
xfixed  mid   nbias  foot  vss  sg13_lv_nmos w=2.9u  l=0.5u  ng=1 as=0.841p  ad=0.841p  ps=6.38u  pd=6.38u  $ most of the current, 16 times the nbias diode
xfine   mid   fine   foot  vss  sg13_lv_nmos w=1.8u  l=0.5u  ng=1 as=0.522p  ad=0.522p  ps=4.18u  pd=4.18u  $ six times the fine diode, twelve times its replica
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

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* From the drawn ring's capacitance-only extraction (printed by
* scripts/wire_loads.py): each node's wiring to the rails and to nodes outside
* its own stage, the median over the nine stages. The layout's extraction
* replaces them.
xw_out   out   vss cparasitic c=23.5f
xw_mid   mid   vss cparasitic c=1.6f
xw_top   top   vss cparasitic c=1.4f
xw_foot  foot  vss cparasitic c=2.2f
xw_bank0 bank0 vss cparasitic c=2.6f
xw_bank1 bank1 vss cparasitic c=1.9f
xw_bank2 bank2 vss cparasitic c=1.9f
xw_bank3 bank3 vss cparasitic c=2.2f
xw_bank4 bank4 vss cparasitic c=3.7f
xw_tap   tap   vss cparasitic c=8.5f

.ends ring_cell
