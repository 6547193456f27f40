* ----------------------------------------------------------------------------
* loop_filter.sp  Pole, divider and twin-T notch with precharge
* ----------------------------------------------------------------------------

.subckt loop_filter xor vctrl vpre close vdd vss

* ============================================================================
* Switch drive
* ============================================================================
* minimum inverter, eight switch gates
xinv_p  close_b close   vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xinv_n  close_b close   vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* ============================================================================
* Loop switch
* ============================================================================
* The PMOS is twice the NMOS because any difference between the on resistance
* passing high and passing low shifts the average at C1 and so the lock phase.
xin_n   xor     close   r1in    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xin_p   xor     close_b r1in    vdd  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ============================================================================
* Pole and loop gain
* ============================================================================
* R1 and the switched divider to mid-supply pass 0.45 of the XOR to node1 at
* tt, so the loop crosses near 1.1 MHz with 54 to 64 deg of margin at the
* three corners (hand analysis from the reach and filter benches). With the
* whole XOR swing it crossed near 2 MHz with 27 deg, and rang for over a
* microsecond. The divider is rhigh, whose fall with heat and bcs lowers the
* share to 0.37 at fast, where Kvco and the XOR swing are largest, and raises
* it to 0.51 at slow. Its halves match each other, because their ratio sets
* where node1 rests.
xr1     r1in   node1  vss rppd w=0.5u l=262.2u
xc1     node1  vss    cap_cmim w=12.86u l=12.86u
xrup    up     node1  vss rhigh w=0.5u l=67.3u
xrdn    node1  dn     vss rhigh w=0.5u l=67.3u
xsw_up  up     close_b vdd  vdd  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw_dn  dn     close   vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ============================================================================
* Twin-T notch
* ============================================================================
* R is 160 kohm so that the twin-T barely loads C1. C is 48.5 fF, 1 % under
* 1/(2 pi 20.33 MHz R), because the resistor parasitics pull the null down
* and the null must sit midway between the wcs and bcs passives. The null
* holds for any load on vctrl, and the gate load only deepens it.
xra     node1  low    vss rppd w=0.5u l=311.4u
xrb     low    vctrl  vss rppd w=0.5u l=311.4u
xc2     low    vss    cap_cmim w=7.99u l=7.99u
xca     node1  high   cap_cmim w=5.63u l=5.63u
xcb     high   vctrl  cap_cmim w=5.63u l=5.63u
xrh     high   vss    vss rppd w=0.5u l=155.7u

* ============================================================================
* Precharge switches
* ============================================================================
* The slow corner leaves only 0.54 V of gate drive at vpre, so these are
* wider than the loop switch to settle C1 within 200 ns.
xpr_n0  vpre    close_b r1in    vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpr_p0  vpre    close   r1in    vdd  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpr_n1  vpre    close_b node1   vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpr_p1  vpre    close   node1   vdd  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpr_n2  vpre    close_b low     vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpr_p2  vpre    close   low     vdd  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpr_n3  vpre    close_b vctrl   vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpr_p3  vpre    close   vctrl   vdd  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ============================================================================
* Wire loads
* ============================================================================
xw_r1in  r1in   vss cparasitic c=2f
xw_node1 node1  vss cparasitic c=6f
xw_up    up     vss cparasitic c=1f
xw_dn    dn     vss cparasitic c=1f
xw_low   low    vss cparasitic c=3f
xw_high  high   vss cparasitic c=2f
xw_vpre  vpre   vss cparasitic c=4f
xw_close close_b vss cparasitic c=3f
.ends loop_filter
