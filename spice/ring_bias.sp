* ----------------------------------------------------------------------------
* ring_bias.sp  Shared starving bias and fine-tune transconductor
* ----------------------------------------------------------------------------

.subckt ring_bias vctrl run bias fine vdd vss

* Every branch returns through this footer, so power-down leaves no path
* from vdd to vss and bias and fine rise to vdd through their own loads.
xfoot   foot  run    vss   vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u

* ----------------------------------------------------------------------------
* Fixed bias
* ----------------------------------------------------------------------------
* Two PMOS diodes put bias near 2 |Vgs,p|. The starving overdrive then rises
* at the slow corner and falls at the fast one, which narrows the band spread.
xload   bias  vss    vdd   vdd  sg13_lv_pmos w=0.3u  l=4u    ng=1 as=0.087p  ad=0.087p  ps=1.18u  pd=1.18u
xupper  half  half   bias  bias sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u
xlower  foot  foot   half  half sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u

* ----------------------------------------------------------------------------
* Fine transconductor
* ----------------------------------------------------------------------------
* The NMOS input covers the top of the vctrl range and the PMOS input the
* bottom, because at the slow corner neither alone reaches both ends. The PMOS
* current is subtracted at the mirror node so that both raise the fine current.
* At the slow corner the mirror diode drop sets the NMOS input's drain headroom
* at the top of the range, so the mirror is kept wide and short.
xnin    mirror vctrl nsrc  vss  sg13_lv_nmos w=2u    l=0.5u  ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u
xrn     nsrc  foot   vss   rhigh w=0.5u l=40u                                                      $ sets the up reach at slow
xpin    mirror vctrl psrc  psrc sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u
xrp     vdd   psrc   vdd   rhigh w=0.5u l=60u
xoffset mirror bias  foot  vss  sg13_lv_nmos w=0.15u l=4u    ng=1 as=0.0435p ad=0.0435p ps=0.88u  pd=0.88u  $ exceeds the largest PMOS input current
xmirror mirror mirror vdd  vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u  $ wide and short for a low drop
xcopy   fine  mirror vdd   vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u  $ same as the mirror diode
xdiode  fine  fine   foot  vss  sg13_lv_nmos w=0.15u l=0.75u ng=1 as=0.0435p ad=0.0435p ps=0.88u  pd=0.88u  $ a fifth of a cell's fine device
xpark   fine  run    vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u  pd=1.18u

.ends ring_bias
