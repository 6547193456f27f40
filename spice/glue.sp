* ----------------------------------------------------------------------------
* glue.sp  Input buffers, release flip-flop, sequencing and vpre
* ----------------------------------------------------------------------------

* ============================================================================
* Release flip-flop
* ============================================================================
* C2MOS master and slave clocked by the two reference nodes of the pin
* buffer, so no inverter inside toggles with the clock. With d held low in
* power-down no inner node moves either, and the reference costs only the four
* clocked gates. rst clears q at once when pd rises.
.subckt glue_release d clk clk_b rst q q_b vdd vss

* master, open while clk is low
xm_p1   m1    d      vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
xm_p2   mb    clk    m1    vdd  sg13_lv_pmos w=0.6u  l=0.13u as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
xm_n2   mb    clk_b  m2    vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
xm_n1   m2    d      vss   vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u

* slave, open while clk is high, and held off during reset
xs_p1   s1    mb     vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
xs_p2   s2    clk_b  s1    vdd  sg13_lv_pmos w=0.6u  l=0.13u as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
xs_p3   qi    rst    s2    vdd  sg13_lv_pmos w=0.6u  l=0.13u as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
xs_n2   qi    clk    s3    vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
xs_n1   s3    mb     vss   vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
xs_rst  qi    rst    vss   vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u

* output, with a weak keeper on qi for the half cycle the slave is shut
xo_p1   q_b   qi     vdd   vdd  sg13_lv_pmos w=1u    l=0.13u as=0.29p   ad=0.29p   ps=2.58u pd=2.58u
xo_n1   q_b   qi     vss   vss  sg13_lv_nmos w=0.5u  l=0.13u as=0.145p  ad=0.145p  ps=1.58u pd=1.58u
xk_p    qi    q_b    vdd   vdd  sg13_lv_pmos w=0.15u l=1u    as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xk_n    qi    q_b    vss   vss  sg13_lv_nmos w=0.15u l=1u    as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xo_p2   q     q_b    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u as=0.58p   ad=0.58p   ps=4.58u pd=4.58u
xo_n2   q     q_b    vss   vss  sg13_lv_nmos w=1u    l=0.13u as=0.29p   ad=0.29p   ps=2.58u pd=2.58u
.ends glue_release

.subckt glue ref data pd search rst_n ready
+ refl run close close_b den vpre tap_search c4 c3 c2 c1 c0
+ lclk ring_clk pd_l search_l rst_n_l
+ code_l4 code_l3 code_l2 code_l1 code_l0 ready_l searching_l park_l window_l
+ vdd_core vdd vss

* ============================================================================
* Pin buffers
* ============================================================================
* Small devices on the reference path, because it toggles in power-down and
* its switched capacitance sets most of the power-down current there.
xref_in_p ref_n   ref   vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xref_in_n ref_n   ref   vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xref_b_p  refb    ref_n vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
xref_b_n  refb    ref_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xdata_in  data_n  data    vdd vss sg13g2_inv_1
xdata_buf datab   data_n  vdd vss sg13g2_inv_1
xpd_in    pd_n    pd      vdd vss sg13g2_inv_1
xpd_buf   pd_l    pd_n    vdd vss sg13g2_inv_1
xsrch_in  srch_n  search  vdd vss sg13g2_inv_1
xsrch_buf search_l srch_n vdd vss sg13g2_inv_1
xrst_in   rst_nn  rst_n   vdd vss sg13g2_inv_1
xrst_buf  rst_n_l rst_nn  vdd vss sg13g2_inv_1
xready    ready   ready_l vdd vss sg13g2_buf_1

* ============================================================================
* Release flip-flop
* ============================================================================
* The ring, divider, pulse generator and loop all start on the reference edge
* that this flip-flop takes, so every wake-up begins in the same phase.
xrel_d    rel_d   pd_l park_l      vdd vss sg13g2_nor2_1
xrelease  rel_d refb ref_n pd_l run run_b vdd vss glue_release

* loop closed only while running and not searching
xclose    close   run_b searching_l vdd vss sg13g2_nor2_1
xclose_b  close_b close             vdd vss sg13g2_inv_1

* reference to the loop only while it is closed
xrefl_n   refl_n  refb close        vdd vss sg13g2_nand2_1
xrefl     refl    refl_n            vdd vss sg13g2_inv_2

* data gated by the loop state, so no branch conducts while held or searching
xden_n    den_n   datab close       vdd vss sg13g2_nand2_1
xden      den     den_n             vdd vss sg13g2_inv_1

* ============================================================================
* Logic clocks
* ============================================================================
* A plain gate stops the logic clock in power-down, because a latch gate would
* cost 0.3 uA there. If pd falls while the reference is high, the gate passes
* an early edge that can be a runt. It only meets flip-flops leaving reset:
* synchroniser first stages, which may take it or not, and flip-flops whose
* reset value is at D.
xlclk_n   lclk_n  refb pd_n         vdd vss sg13g2_nand2_1
* lclk reaches the band search's core clock gate and the three flip-flops of
* its search request synchroniser, 14 fF of pins beside the wire; the
* gate drives the other 60 that the reference clocks
xlclk     lclk    lclk_n            vdd vss sg13g2_inv_2

* the search tap sees the same input inverter as every other ring tap
xtap_p    tap_b   tap_search vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xtap_n    tap_b   tap_search vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* the ring count clock is gated by a latch, because a runt would be counted
xring_clk ring_clk tap_b window_l  vdd vss sg13g2_lgcp_1

* ============================================================================
* Code drivers
* ============================================================================
* each line drives nine bank switch gates and a long wire
xcode4    c4      code_l4           vdd vss sg13g2_buf_2
xcode3    c3      code_l3           vdd vss sg13g2_buf_2
xcode2    c2      code_l2           vdd vss sg13g2_buf_2
xcode1    c1      code_l1           vdd vss sg13g2_buf_2
xcode0    c0      code_l0           vdd vss sg13g2_buf_2

* ============================================================================
* vpre source
* ============================================================================
* Weak divider, always on: 2 x 4.4 Mohm of rhigh draws 0.15 uA at 1.32 V and
* only has to hold the precharged loop-filter capacitors in power-down.
xvpre_hi  vdd     vpre  vss rhigh w=0.5u l=1620u
xvpre_lo  vpre    vss   vss rhigh w=0.5u l=1620u

* Stiff divider during the search: 2 x 50 kohm of rppd settles the loop
* filter to vpre within the eight settle cycles (tau about 80 ns).
xsearch_n search_b searching_l vdd vss sg13g2_inv_1
* switches at the rails get full gate drive at the slow corner
xsw_hi    stiff_hi search_b    vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xstiff_hi stiff_hi vpre     vss rppd w=0.5u l=96u
xstiff_lo vpre     stiff_lo vss rppd w=0.5u l=96u
xsw_lo    stiff_lo searching_l vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* Each release pulled vpre down 15 mV, and the weak divider took over a
* microsecond to restore it, so the ring ran 0.5 % fast through the wake-up.
* 0.5 pF holds the step to 3 to 6 mV.
xvpre_dec vpre     vss      cap_cmim w=18u l=18u

* ============================================================================
* Search core supply
* ============================================================================
* The search core leaks about 3 uA at the fast corner, so its supply is
* switched off in power-down. Only the band register stays on vdd.
xheader   vdd_core pd_l vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=1.45p ad=1.45p ps=12.9u pd=12.9u
* decoupling for the core's clock edges, 0.5 pF
xcore_dec vdd_core vss cap_cmim w=18u l=18u

* ============================================================================
* Wire loads
* ============================================================================
xw_refb   refb    vss cparasitic c=4f
xw_refl   refl    vss cparasitic c=12f
xw_run    run     vss cparasitic c=8f
xw_close  close   vss cparasitic c=15f
xw_closeb close_b vss cparasitic c=10f
xw_den    den     vss cparasitic c=20f
xw_vpre   vpre    vss cparasitic c=10f
xw_c4     c4      vss cparasitic c=25f
xw_c3     c3      vss cparasitic c=25f
xw_c2     c2      vss cparasitic c=25f
xw_c1     c1      vss cparasitic c=25f
xw_c0     c0      vss cparasitic c=25f
xw_ring   ring_clk vss cparasitic c=5f
xw_lclk   lclk    vss cparasitic c=20f
xw_core   vdd_core vss cparasitic c=20f

* short runs to the band search logic beside the glue
xw_pd_l        pd_l        vss cparasitic c=3f
xw_search_l    search_l    vss cparasitic c=3f
xw_rst_n_l     rst_n_l     vss cparasitic c=3f
xw_code_l4     code_l4     vss cparasitic c=3f
xw_code_l3     code_l3     vss cparasitic c=3f
xw_code_l2     code_l2     vss cparasitic c=3f
xw_code_l1     code_l1     vss cparasitic c=3f
xw_code_l0     code_l0     vss cparasitic c=3f
xw_ready_l     ready_l     vss cparasitic c=3f
xw_searching_l searching_l vss cparasitic c=3f
xw_park_l      park_l      vss cparasitic c=3f
xw_window_l    window_l    vss cparasitic c=3f
.ends glue
