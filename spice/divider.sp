* ----------------------------------------------------------------------------
* divider.sp  TSPC divide-by-5 and XOR phase detector
* ----------------------------------------------------------------------------

* ============================================================================
* TSPC flip-flop with static reset
* ============================================================================
* Rising-edge TSPC stage. rst pulls the second stage low and cuts its
* precharge, so qb is driven high and the state holds with the clock stopped.
* A clock edge counts only when rst fell at least one precharge time before
* it, because the precharge device is off while clk is high.
.subckt divider_tspc d clk rst q vdd vss

* sampling stage, x = not d while clk is low
* minimum NMOS, each two-high PMOS stack wider to match it
xs_pd   m       d       vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xs_pc   x       clk     m       vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xs_n    x       d       vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* evaluation stage with reset
xe_pr   n       rst     vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xe_pc   y       clk     n       vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xe_nx   y       x       k       vss  sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xe_nc   k       clk     vss     vss  sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xe_nr   y       rst     vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* output stage, qb = not y while clk is high
xo_p    qb      y       vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xo_nc   qb      clk     j       vss  sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xo_ny   j       y       vss     vss  sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u

* static output
xq_p    q       qb      vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xq_n    q       qb      vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends divider_tspc

.subckt divider_inv a y vdd vss
xp      y       a       vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xn      y       a       vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends divider_inv

* ============================================================================
* Divider and phase detector
* ============================================================================
.subckt divider clk rst ref div xor vdd vss

* ring tap load, identical on every tap
xin_p   clk_b   clk     vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xin_n   clk_b   clk     vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* clock driver for thirteen clocked gates
xck_p   clk_i   clk_b   vdd     vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xck_n   clk_i   clk_b   vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* ----------------------------------------------------------------------------
* Divide by 5
* ----------------------------------------------------------------------------
* q1 q2 q3 runs 000 100 110 011 001, and every unused state falls into it
* within two cycles. rst holds 000, and q2 goes high on the second rising clk
* edge after rst falls, high for two cycles out of five.
xff1    d1      clk_i   rst     q1      vdd vss divider_tspc
xff2    q1      clk_i   rst     q2      vdd vss divider_tspc
xff3    q2      clk_i   rst     q3      vdd vss divider_tspc

* d1 = not (q2 or q3), PMOS stack of two at 0.8u
xnr_pa  nr      q2      vdd     vdd  sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xnr_pb  d1      q3      nr      vdd  sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xnr_na  d1      q2      vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xnr_nb  d1      q3      vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* ----------------------------------------------------------------------------
* Half-cycle stretch
* ----------------------------------------------------------------------------
* div_b falls with q2 and rises only on the first falling clock edge after q2
* has fallen, so div is high for two and a half ring cycles out of five. The
* high level of div_b is dynamic while clk_i is high (half a ring cycle at
* most), and rst holds it high with the clock stopped.
xst_pq  st      q2      vdd     vdd  sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u $ stack of two, rise near the fall
xst_pc  div_b   clk_i   st      vdd  sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
xst_n   div_b   q2      vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xst_r   div_b   rst_b   vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ q2 is low in reset, no fight
xrst_b  rst     rst_b   vdd vss divider_inv

* divided clock, and a separate copy for the pin
xdiv_i  div_b   div_i   vdd vss divider_inv
xdiv_o  div_b   div     vdd vss divider_inv

* ----------------------------------------------------------------------------
* XOR phase detector
* ----------------------------------------------------------------------------
xref_b  ref     ref_b   vdd vss divider_inv

* xnor = not (div ^ ref), stacks of two with the PMOS at twice the NMOS
xx_pa   xp1     div_i   vdd     vdd  sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xx_pb   xp1     ref_b   vdd     vdd  sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xx_pc   xnor    div_b   xp1     vdd  sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xx_pd   xnor    ref     xp1     vdd  sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xx_na   xnor    div_i   xn1     vss  sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xx_nb   xn1     ref_b   vss     vss  sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xx_nc   xnor    div_b   xn2     vss  sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xx_nd   xn2     ref     vss     vss  sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u

* R1 driver. Equal rise and fall resistance keeps the XOR average on vdd/2
* at 90 degrees.
xo_p    xor     xnor    vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xo_n    xor     xnor    vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ============================================================================
* Wire loads
* ============================================================================
xw_clk  clk_i   vss cparasitic c=4f
xw_rst  rst     vss cparasitic c=3f
xw_q2   q2      vss cparasitic c=2f
xw_divb div_b   vss cparasitic c=2f
xw_div  div_i   vss cparasitic c=2f
.ends divider
