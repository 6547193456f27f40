* ----------------------------------------------------------------------------
* combiner.sp  NAND edge-combining power amplifier
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* One phase: ring buffer, data NAND and branch gate driver
* ----------------------------------------------------------------------------
* The gate output is the inverted phase while den is high and stays low
* while den is low.
.subckt combiner_phase p den gate vdd vss

* ring buffer
xbn  buf  p    vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ the ring's design load
xbp  buf  p    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ twice n for a mid-rail threshold
xcb  buf  vss  cparasitic c=2f

* data NAND
xna  nand buf  mid  vss  sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ phase input next to the output
xnb  mid  den  vss  vss  sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ two high, twice the buffer n
xpa  nand buf  vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ matches the stacked pull-down
xpb  nand den  vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ static while den is high
xcn  nand vss  cparasitic c=2f

* gate driver
xdn  gate nand vss  vss  sg13_lv_nmos w=1.0u l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u $ two branch gates and the row wire
xdp  gate nand vdd  vdd  sg13_lv_pmos w=2.0u l=0.13u as=0.58p  ad=0.58p  ps=4.58u pd=4.58u $ rise matched to fall
xcg  gate vss  cparasitic c=8f                                                             $ run along the branch row
.ends combiner_phase

* ----------------------------------------------------------------------------
* One branch: two-high switch, on while both gates are high
* ----------------------------------------------------------------------------
* The width sets the peak branch current. It is sized for the slow corner,
* where the current is 0.6 times that at tt and must still give -17 dBm.
.subckt combiner_branch drain first second vss
xtop drain second stack vss sg13_lv_nmos w=3.0u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ ends each pulse
xbot stack first  vss   vss sg13_lv_nmos w=3.0u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ starts each pulse
.ends combiner_branch

* ----------------------------------------------------------------------------
* Combiner
* ----------------------------------------------------------------------------
.subckt combiner p0 p1 p2 p3 p4 p5 p6 p7 p8 den rf vdd vss

* phases
xph0 p0 den g0 vdd vss combiner_phase
xph1 p1 den g1 vdd vss combiner_phase
xph2 p2 den g2 vdd vss combiner_phase
xph3 p3 den g3 vdd vss combiner_phase
xph4 p4 den g4 vdd vss combiner_phase
xph5 p5 den g5 vdd vss combiner_phase
xph6 p6 den g6 vdd vss combiner_phase
xph7 p7 den g7 vdd vss combiner_phase
xph8 p8 den g8 vdd vss combiner_phase

* branches, k on while phases k and k+1 are both low
xbr0 tail g0 g1 vss combiner_branch
xbr1 tail g1 g2 vss combiner_branch
xbr2 tail g2 g3 vss combiner_branch
xbr3 tail g3 g4 vss combiner_branch
xbr4 tail g4 g5 vss combiner_branch
xbr5 tail g5 g6 vss combiner_branch
xbr6 tail g6 g7 vss combiner_branch
xbr7 tail g7 g8 vss combiner_branch
xbr8 tail g8 g0 vss combiner_branch

* pad cascode
* The gate sits at vdd, so the branches stay below vdd while the pad swings
* up to about twice vdd.
xcas rf vdd tail vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u $ twice a branch, small drop at peak current

* wire loads
xwden  den  vss cparasitic c=25f $ nine NAND inputs along the row
xwtail tail vss cparasitic c=30f $ nine branch drains
xwrf   rf   vss cparasitic c=30f $ wide run to the pad
.ends combiner
