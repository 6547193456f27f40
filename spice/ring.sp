* ----------------------------------------------------------------------------
* ring.sp  Nine-stage starved ring with balanced taps
* ----------------------------------------------------------------------------

.subckt ring nbias pbias fine run inj c4 c3 c2 c1 c0 p0 p1 p2 p3 p4 p5 p6 p7 p8 tap0 tap2 vdd vss

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------
* Cell 8 closes the ring. Its footer and hold device take run, so power-down
* holds p8 high and the other nodes alternate with no driver fighting a hold.
x0      p8 p0 tap0 nbias fine pbias vdd vdd inj c4 c3 c2 c1 c0 vdd vss ring_cell
x1      p0 p1 tap1 nbias fine pbias vdd vdd vss c4 c3 c2 c1 c0 vdd vss ring_cell
x2      p1 p2 tap2 nbias fine pbias vdd vdd vss c4 c3 c2 c1 c0 vdd vss ring_cell
x3      p2 p3 tap3 nbias fine pbias vdd vdd vss c4 c3 c2 c1 c0 vdd vss ring_cell
x4      p3 p4 tap4 nbias fine pbias vdd vdd vss c4 c3 c2 c1 c0 vdd vss ring_cell
x5      p4 p5 tap5 nbias fine pbias vdd vdd vss c4 c3 c2 c1 c0 vdd vss ring_cell
x6      p5 p6 tap6 nbias fine pbias vdd vdd vss c4 c3 c2 c1 c0 vdd vss ring_cell
x7      p6 p7 tap7 nbias fine pbias vdd vdd vss c4 c3 c2 c1 c0 vdd vss ring_cell
x8      p7 p8 tap8 nbias fine pbias run run vss c4 c3 c2 c1 c0 vdd vss ring_cell

* ----------------------------------------------------------------------------
* Tap dummies
* ----------------------------------------------------------------------------
* Each unused tap drives an input inverter like the divider and search taps
xdn1    dummy1 tap1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdp1    dummy1 tap1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdn3    dummy3 tap3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdp3    dummy3 tap3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdn4    dummy4 tap4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdp4    dummy4 tap4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdn5    dummy5 tap5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdp5    dummy5 tap5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdn6    dummy6 tap6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdp6    dummy6 tap6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdn7    dummy7 tap7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdp7    dummy7 tap7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdn8    dummy8 tap8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdp8    dummy8 tap8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u


* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* From the drawn ring's extraction (printed by scripts/wire_loads.py): the
* shared lines run along all nine cells, and each unloaded tap and its dummy
* inverter carry their whole wiring
xw_nbias nbias  vss cparasitic c=48.6f
xw_pbias pbias  vss cparasitic c=34.9f
xw_fine  fine   vss cparasitic c=39.3f
xw_c0    c0     vss cparasitic c=31.0f
xw_c1    c1     vss cparasitic c=44.9f
xw_c2    c2     vss cparasitic c=45.4f
xw_c3    c3     vss cparasitic c=45.2f
xw_c4    c4     vss cparasitic c=47.2f
xw_run   run    vss cparasitic c=5.8f
xw_inj   inj    vss cparasitic c=2.7f
xw_tap1  tap1   vss cparasitic c=6.1f
xw_tap3  tap3   vss cparasitic c=6.1f
xw_tap4  tap4   vss cparasitic c=6.0f
xw_tap5  tap5   vss cparasitic c=6.1f
xw_tap6  tap6   vss cparasitic c=6.1f
xw_tap7  tap7   vss cparasitic c=6.1f
xw_tap8  tap8   vss cparasitic c=6.1f
xw_dum1  dummy1 vss cparasitic c=12.8f
xw_dum3  dummy3 vss cparasitic c=12.8f
xw_dum4  dummy4 vss cparasitic c=11.8f
xw_dum5  dummy5 vss cparasitic c=12.8f
xw_dum6  dummy6 vss cparasitic c=11.9f
xw_dum7  dummy7 vss cparasitic c=12.8f
xw_dum8  dummy8 vss cparasitic c=11.9f

.ends ring
