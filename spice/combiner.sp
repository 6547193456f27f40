* ----------------------------------------------------------------------------
* combiner.sp  Edge combiner with referenced branch current
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* One phase: ring buffer and branch gate driver
* ----------------------------------------------------------------------------
.subckt combiner_phase p gate vdd vss

* ring buffer
* Its threshold sets a window edge on a ring edge of about 1 mV/ps, so its
* mismatch is a timing error. Both devices are long for matching, and the
* ring's fixed MIM gives up their extra gate load.
xbn  buf  p    vss  vss  sg13_lv_nmos w=0.3u l=0.5u  as=0.087p ad=0.087p ps=1.18u pd=1.18u $ 3.8 times the area of a minimum device
xbp  buf  p    vdd  vdd  sg13_lv_pmos w=1.2u l=0.5u  as=0.348p ad=0.348p ps=2.98u pd=2.98u $ four times the NMOS, so the buffer switches near vdd/2
xcb  buf  vss  cparasitic c=2f

* gate driver
* A PMOS stronger than the NMOS raises the driver's threshold, so the gate
* rises earlier and falls later. That widens every window back toward half
* the carrier period, which the buffer on the slow ring edge narrows.
xdn  gate buf  vss  vss  sg13_lv_nmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u $ two switch gates and the row wire
xdp  gate buf  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u as=0.58p  ad=0.58p  ps=4.58u pd=4.58u $ windows of 0.46 of the carrier period at slow
xcg  gate vss  cparasitic c=8f                                                             $ run along the branch row
.ends combiner_phase

* ----------------------------------------------------------------------------
* One branch: two-high switch, on while both gates are high
* ----------------------------------------------------------------------------
* The switches share the headroom under the cascode with the current source,
* and at the slow corner they are wide so the source stays near saturation.
.subckt combiner_branch drain first second source vss
xtop drain second stack  vss sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ ends each pulse
xbot stack first  source vss sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ starts each pulse
.ends combiner_branch

* ----------------------------------------------------------------------------
* Combiner
* ----------------------------------------------------------------------------
.subckt combiner p0 p1 p2 p3 p4 p5 p6 p7 p8 den run rf nbias vdd vss

* phases
xph0 p0 g0 vdd vss combiner_phase
xph1 p1 g1 vdd vss combiner_phase
xph2 p2 g2 vdd vss combiner_phase
xph3 p3 g3 vdd vss combiner_phase
xph4 p4 g4 vdd vss combiner_phase
xph5 p5 g5 vdd vss combiner_phase
xph6 p6 g6 vdd vss combiner_phase
xph7 p7 g7 vdd vss combiner_phase
xph8 p8 g8 vdd vss combiner_phase

* branches, k on while phases k and k+1 are both high
xbr0 tail g0 g1 source vss combiner_branch
xbr1 tail g1 g2 source vss combiner_branch
xbr2 tail g2 g3 source vss combiner_branch
xbr3 tail g3 g4 source vss combiner_branch
xbr4 tail g4 g5 source vss combiner_branch
xbr5 tail g5 g6 source vss combiner_branch
xbr6 tail g6 g7 source vss combiner_branch
xbr7 tail g7 g8 source vss combiner_branch
xbr8 tail g8 g0 source vss combiner_branch

* ----------------------------------------------------------------------------
* Branch current reference
* ----------------------------------------------------------------------------
* A copy of the ring bias's nbias diode, at its length, so the branch current
* follows the referenced bias current and neither the supply nor the
* temperature. In power-down nbias rises to vdd and run is low, which opens
* the reference branch. The branch runs with the ring, not with den: switched
* by den, its gate charge pulled nbias down at every carrier turn-on and
* slowed the ring for a period, which the loop then rang out for over a
* microsecond (design notes, carrier error).
xref     mirror nbias  refsrc vss sg13_lv_nmos w=0.17u l=0.5u  as=0.0493p ad=0.0493p ps=0.92u pd=0.92u $ nearly the nbias diode, about 9.7 uA
xrefen   refsrc run    vss    vss sg13_lv_nmos w=0.5u  l=0.13u as=0.145p  ad=0.145p  ps=1.58u pd=1.58u
xmirror  mirror mirror vdd    vdd sg13_lv_pmos w=4u    l=0.5u  as=1.16p   ad=1.16p   ps=8.58u pd=8.58u $ wide, drain headroom for xref at slow
xcopy    vref   mirror vdd    vdd sg13_lv_pmos w=4u    l=0.5u  as=1.16p   ad=1.16p   ps=8.58u pd=8.58u
xreplica vref   vref   repmid vss sg13_lv_nmos w=1.06u l=0.2u  as=0.307p  ad=0.307p  ps=2.7u  pd=2.7u  $ a 34th of the current source, stacked like it
xreplow  repmid vref   vss    vss sg13_lv_nmos w=1.06u l=0.2u  as=0.307p  ad=0.307p  ps=2.7u  pd=2.7u

* The current source's drain falls to vss between pulses, and in triode its
* gate-drain capacitance kicks vref on every pulse, which raises the mean
* current. The MIM cuts the kick from 77 to 47 mV peak to peak, and is kept
* small because the reference current charges it at each den rise, which
* costs 8 ns of turn-on (combiner block bench with vref saved, tt).
xhold    vref   vss    cap_cmim w=8.2u l=8.2u

* den low holds the current source off
xdenbn   den_b  den    vss    vss sg13_lv_nmos w=0.3u  l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
xdenbp   den_b  den    vdd    vdd sg13_lv_pmos w=0.6u  l=0.13u as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
xoff     vref   den_b  vss    vss sg13_lv_nmos w=0.3u  l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u

* ----------------------------------------------------------------------------
* Current source and pad cascode
* ----------------------------------------------------------------------------
* The source is two stacked halves rather than one long device. With den low
* the running ring opens a branch for half of every carrier period, and in
* power-down p7 and p8 hold one open, so the source holds off the pad with
* about vdd across it. One 36u/0.4u device leaked 0.48 uA there at fast, the
* stack 56 nA (combiner block bench, fast, den low).
xsource  source vref   srcmid vss sg13_lv_nmos w=36u   l=0.2u  ng=9 as=5.8p  ad=4.64p ps=42.9u  pd=34.32u $ wide for a low saturation voltage at slow
xsrclow  srcmid vref   vss    vss sg13_lv_nmos w=36u   l=0.2u  ng=9 as=5.8p  ad=4.64p ps=42.9u  pd=34.32u

* The gate sits at vdd, so the branches stay below vdd while the pad swings
* up to about twice vdd.
xcas     rf     vdd    tail   vss sg13_lv_nmos w=16u   l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u $ wide, leaves the tail high at slow

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xwden    den    vss cparasitic c=10f $ from the glue
xwrun    run    vss cparasitic c=10f $ from the glue
xwnbias  nbias  vss cparasitic c=10f $ from the ring bias
xwtail   tail   vss cparasitic c=30f $ nine branch drains
xwsource source vss cparasitic c=30f $ nine branch sources
xwrf     rf     vss cparasitic c=30f $ wide run to the pad
.ends combiner
