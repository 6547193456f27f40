* ----------------------------------------------------------------------------
* ring_bias.sp  Shared starving bias, fine transconductor and PMOS replica
* ----------------------------------------------------------------------------

.subckt ring_bias vctrl vpre run nbias pbias fine vdd vss

* Every NMOS branch returns through this footer, so power-down leaves no path
* from vdd to vss and nbias and fine rise to vdd through their own loads.
xfoot   foot  run    vss   vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u

* ----------------------------------------------------------------------------
* Fixed bias
* ----------------------------------------------------------------------------
* Two PMOS diodes put nbias near 2 |Vgs,p|. The starving overdrive then rises
* at the slow corner and falls at the fast one, which narrows the band spread.
xload   nbias vss    vdd   vdd  sg13_lv_pmos w=0.5u  l=2u    ng=1 as=0.145p  ad=0.145p  ps=1.58u  pd=1.58u  $ settles nbias within a few ring cycles of release
xupper  half  half   nbias nbias sg13_lv_pmos w=2u   l=0.5u  ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u
xlower  foot  foot   half  half sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u

* ----------------------------------------------------------------------------
* Fine tune
* ----------------------------------------------------------------------------
* A pair compares vctrl with vpre and steers a tail current that is a fixed
* share of the fixed starving current, so the fine current at vpre (where the
* band search counts) is the same share at every corner, and the tuning in
* percent per volt follows only the pair's own slope. The pair runs in weak
* inversion, because at the slow corner vpre leaves only about 0.16 V under
* its sources.
xtref   tref  nbias  foot  vss  sg13_lv_nmos w=0.15u l=2.35u ng=1 as=0.0435p ad=0.0435p ps=0.88u  pd=0.88u  $ sets the fine share and so the reach
xtpd    tref  tref   vdd   vdd  sg13_lv_pmos w=1u    l=1u    ng=1 as=0.29p   ad=0.29p   ps=2.58u  pd=2.58u
xtpc    tbias tref   vdd   vdd  sg13_lv_pmos w=1u    l=1u    ng=1 as=0.29p   ad=0.29p   ps=2.58u  pd=2.58u
xtnd    tbias tbias  foot  vss  sg13_lv_nmos w=4u    l=1u    ng=1 as=1.16p   ad=1.16p   ps=8.58u  pd=8.58u  $ weak inversion, low saturation voltage for the tail
xtail   tail  tbias  foot  vss  sg13_lv_nmos w=4u    l=1u    ng=1 as=1.16p   ad=1.16p   ps=8.58u  pd=8.58u
xina    fa    vctrl  tail  vss  sg13_lv_nmos w=2u    l=1u    ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u
xinb    fb    vpre   tail  vss  sg13_lv_nmos w=2u    l=1u    ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u
xloada  fa    fa     vdd   vdd  sg13_lv_pmos w=1u    l=1u    ng=1 as=0.29p   ad=0.29p   ps=2.58u  pd=2.58u
xloadb  fb    fb     vdd   vdd  sg13_lv_pmos w=1u    l=1u    ng=1 as=0.29p   ad=0.29p   ps=2.58u  pd=2.58u  $ keeps the pair's drains alike
xcopy   fine  fa     vdd   vdd  sg13_lv_pmos w=1u    l=1u    ng=1 as=0.29p   ad=0.29p   ps=2.58u  pd=2.58u
xdiode  fine  fine   foot  vss  sg13_lv_nmos w=0.15u l=0.75u ng=1 as=0.0435p ad=0.0435p ps=0.88u  pd=0.88u  $ a ninth of a cell's fine device
xpark   fine  run    vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u  pd=1.18u

* ----------------------------------------------------------------------------
* PMOS starving replica
* ----------------------------------------------------------------------------
* A sixteenth of one cell's fixed and fine devices sinks from a sixteenth of its
* PMOS starving device, so pbias makes every PMOS starving device carry the
* same current as the NMOS pair below it.
xrfixed rdrain nbias foot  vss  sg13_lv_nmos w=0.15u l=0.83u ng=1 as=0.0435p ad=0.0435p ps=0.88u  pd=0.88u
xrfine  rdrain fine  foot  vss  sg13_lv_nmos w=0.15u l=1.33u ng=1 as=0.0435p ad=0.0435p ps=0.88u  pd=0.88u  $ the same sixteenth at minimum width
xrcut   pbias  run   rdrain vss sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u  pd=2.58u
xrdiode pbias  pbias rsrc  vdd  sg13_lv_pmos w=0.34u l=0.4u  ng=1 as=0.0986p ad=0.0986p ps=1.26u  pd=1.26u

* Power-down pulls pbias to vss, so every PMOS starving device conducts and each
* ring node keeps a driven level. The diode's supply and the replica's drain
* open at the same time, because the pull-down would otherwise draw current
* through the diode and pull the shared footer node down through the replica.
xrun_bp run_b run    vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u  pd=1.18u
xrun_bn run_b run    vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u  pd=0.88u
xrsw    rsrc  run_b  vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u  $ wide, a few mV at the replica current
xphold  pbias run_b  vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u  pd=1.18u

.ends ring_bias
