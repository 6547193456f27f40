* ----------------------------------------------------------------------------
* ring_bias.sp  Referenced starving bias, fine transconductor, PMOS replica
* ----------------------------------------------------------------------------

.subckt ring_bias vctrl vpre run nbias pbias fine vdd vss

xrun_bp run_b run    vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u  pd=1.18u
xrun_bn run_b run    vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u  pd=0.88u

* ----------------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------------
* The follower holds xm1's gate-source voltage across the resistor, and the
* mirror makes xm1 carry the resistor's current. xm1 runs at its
* zero-temperature-coefficient density, where its gate-source voltage moves
* with process as the rppd does, so the current holds within about 3 % over
* process, supply and temperature with each process's own passives. The
* rppd's own corner moves it by about 23 %.
xm1     refy  refx   vss    vss  sg13_lv_nmos w=1u    l=2u    ng=1 as=0.29p   ad=0.29p   ps=2.58u  pd=2.58u  $ about 0.47 V at 5 uA, its zero-temperature-coefficient point
xm2     refg  refy   refx   vss  sg13_lv_nmos w=4u    l=0.5u  ng=1 as=1.16p   ad=1.16p   ps=8.58u  pd=8.58u  $ wide, little drain headroom under refg at 1.08 V
xr      refx  vss    vss    rppd w=0.5u l=180u                                                                $ 94 kohm, 5.2 uA
xmp1    refg  refg   vdd    vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 as=1.16p   ad=1.16p   ps=8.58u  pd=8.58u
xmp2    refy  refg   vdd    vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 as=1.16p   ad=1.16p   ps=8.58u  pd=8.58u
xcy     refy  vss    cap_cmim w=1.14u l=1.145u                                                                 $ dominant pole of the loop

* Power-down opens both branches. The follower's gate is pulled low and the
* mirror's gate high, so no branch conducts.
xoffg   refg  run    vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u  pd=1.18u
xoffy   refy  run_b  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u  pd=1.18u

* Start-up. kick stays high from power-down until refx rises, lifting the
* follower's gate and drawing refg down through the resistor, because refg's
* gate load would take about 8 ns to charge at the resistor's own current.
xkickp  kick  vss    vdd    vdd  sg13_lv_pmos w=0.15u l=8u    ng=1 as=0.0435p ad=0.0435p ps=0.88u  pd=0.88u  $ weak, about 0.3 uA once started
xkickn  kick  refx   vss    vss  sg13_lv_nmos w=1u    l=0.5u  ng=1 as=0.29p   ad=0.29p   ps=2.58u  pd=2.58u
xstsup  stsup run_b  vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.145p  ad=0.145p  ps=1.58u  pd=1.58u
xstart  stsup kick   refy   vss  sg13_lv_nmos w=0.3u  l=0.5u  ng=1 as=0.087p  ad=0.087p  ps=1.18u  pd=1.18u
xpull   refg  kick   pullm  vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.435p  ad=0.435p  ps=3.58u  pd=3.58u
xpullen pullm run    refx   vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.435p  ad=0.435p  ps=3.58u  pd=3.58u

* ----------------------------------------------------------------------------
* Fixed starving current
* ----------------------------------------------------------------------------
* Every NMOS branch returns through this footer, and power-down pulls nbias to
* vdd, so the cells' own starving devices hold the ring nodes with no current.
xcopyn  nbias refg   vdd    vdd  sg13_lv_pmos w=8.1u  l=0.5u  ng=1 as=2.349p  ad=2.349p  ps=16.78u pd=16.78u $ twice the reference, 10.5 uA
xndiode nbias nbias  foot   vss  sg13_lv_nmos w=0.18u l=0.5u  ng=1 as=0.0522p ad=0.0522p ps=0.94u  pd=0.94u  $ a sixteenth of a cell's fixed device
xnpark  nbias run    vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u  pd=1.18u
xfoot   foot  run    vss    vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u

* ----------------------------------------------------------------------------
* Fine tune
* ----------------------------------------------------------------------------
* A pair compares vctrl with vpre and steers a tail that is a fixed share of
* the reference, so the fine current at vpre (where the band search counts) is
* the same share at every corner. The pair runs in weak inversion, because at
* the slow corner vpre leaves only about 0.16 V under its sources.
xcopyt  tbias refg   vdd    vdd  sg13_lv_pmos w=4.8u  l=0.5u  ng=1 as=1.392p  ad=1.392p  ps=10.18u pd=10.18u  $ sets the fine share and so the reach
xtnd    tbias tbias  foot   vss  sg13_lv_nmos w=4u    l=1u    ng=1 as=1.16p   ad=1.16p   ps=8.58u  pd=8.58u  $ weak inversion, low saturation voltage for the tail
xtaila  taila tbias  foot   vss  sg13_lv_nmos w=2u    l=1u    ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u
xtailb  tailb tbias  foot   vss  sg13_lv_nmos w=2u    l=1u    ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u
xdegen  taila tailb  vss    rppd w=0.5u l=90u                                                                 $ spreads the steering over about 0.2 V, so Kvco stays near 35 %/V with the reach kept
xina    fa    vctrl  taila  vss  sg13_lv_nmos w=2u    l=1u    ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u
xinb    fb    vpre   tailb  vss  sg13_lv_nmos w=2u    l=1u    ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u
xloada  fa    fa     vdd    vdd  sg13_lv_pmos w=1u    l=1u    ng=1 as=0.29p   ad=0.29p   ps=2.58u  pd=2.58u
xloadb  fb    fb     vdd    vdd  sg13_lv_pmos w=1u    l=1u    ng=1 as=0.29p   ad=0.29p   ps=2.58u  pd=2.58u  $ keeps the pair's drains alike
xcopyf  fine  fa     vdd    vdd  sg13_lv_pmos w=1u    l=1u    ng=1 as=0.29p   ad=0.29p   ps=2.58u  pd=2.58u
xfdiode fine  fine   foot   vss  sg13_lv_nmos w=0.3u  l=0.5u  ng=1 as=0.087p  ad=0.087p  ps=1.18u  pd=1.18u  $ a sixth of a cell's fine device, settles fine within a ring period
xfpark  fine  run    vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u  pd=1.18u

* ----------------------------------------------------------------------------
* PMOS starving replica
* ----------------------------------------------------------------------------
* A twelfth of one cell's fixed and fine devices, at the cell's lengths, sinks
* from a twelfth of its PMOS starving device, so pbias makes every PMOS
* starving device carry the same current as the NMOS pair below it.
xrfixed rdrain nbias foot   vss  sg13_lv_nmos w=0.24u l=0.5u  ng=1 as=0.0696p ad=0.0696p ps=1.06u  pd=1.06u
xrfine  rdrain fine  foot   vss  sg13_lv_nmos w=0.15u l=0.5u  ng=1 as=0.0435p ad=0.0435p ps=0.88u  pd=0.88u
xrcut   pbias  run   rcas   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u  pd=2.58u
xrcas   rcas   nbias rdrain vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u  $ holds the replica's drain near a cell's mid node
xrdiode pbias  pbias rsrc   vdd  sg13_lv_pmos w=0.78u l=0.4u  ng=1 as=0.2262p ad=0.2262p ps=2.14u  pd=2.14u

* Power-down holds pbias at vpre, so every PMOS starving device conducts and
* each ring node keeps a driven level. The diode's supply and the replica's drain
* open at the same time, because the hold would otherwise draw current
* through the diode and drive the shared footer node through the replica.
xrsw    rsrc  run_b  vdd    vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.58p   ad=0.58p   ps=4.58u  pd=4.58u  $ wide, a few mV at the replica current
xphold  pbias run_b  vpre   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u  pd=1.18u

.ends ring_bias
