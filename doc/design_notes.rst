============
Design notes
============

Each note records a failure met while designing, its cause and the fix. Runs
are named by their bench and corner.

1 Sign-off and benches
======================

1.1 Transient cost of the PSP models
------------------------------------

A nine-stage test ring of 27 PSP devices took 117 s for 1 us when the print
step was 5 ps, because ngspice then holds every step at 5 ps. Matrix load is
almost all of the time (about 9 us per device and Newton iteration), so the
cost of a run is the device count times the iterations. The benches now let
the step float under a stated maximum step, and save only the nodes that they
measure.

1.2 No operating point at the slow corner
-----------------------------------------

The transmit bench stopped at the slow corner with "Transient op failed,
timestep too small" (transmit, slow), both with pd low and with pd high at
time zero, and with the logic replaced by DC sources. Removing either the
combiner or the divider let the operating point converge, so no single block
is at fault, and gmin and rshunt did not help. The bench now powers the macro
up as a chip does, with the supply ramped over 20 ns from zero (uic) and pd
high, and every node settles on its own before the first release.

1.3 Whole-circuit run time
--------------------------

The first transmit runs had not finished after 95 minutes of CPU at a 100 ps
step limit (transmit, tt and fast), because every deck with a d_cosim device
ran with trtol cut to 1. With xtrtol at 7, gear at reltol 1e-3 and a 20 ps
limit, a profile of 400 ns of the whole circuit at tt took 39 s of CPU per
100 ns at 2.6 Newton iterations a time point, 85 % of it in device loading,
so the run time is the device count times the time points. The pulse
generator went from 62 to 18 devices and the combiner from 91 to 66, and the
whole circuit now holds 453 MOS. In the CI run of 2026-12-22, with nine
whole-circuit runs on eight cores, transmit took 2006, 2016 and 2124 s at tt,
slow and fast (33 to 35 minutes), and the extracted-ring transmit 2062 s,
against the 30 minutes asked, and 2104 to 2248 s in the second CI run that
day. The search bench took 1422, 1210 and 1618 s, and 1260 to 1711 s. At
a 150 ps limit it rejected 29 % of its time steps at the ring edges and ran
30 % slower than at 60 ps, which it now uses. The transmit run now uses the
KLU solver, which took 244 s against 271 s for the default sparse one over
the first 0.6 us of its deck at tt, with the same time points. In the CI run
of 2026-12-22 with KLU the transmit runs took 1619, 1617 and 1648 s at tt,
slow and fast and the extracted-ring transmit of ring.toml 1588 s, and the
search runs 1013 and 959 s at tt and slow, inside the 30 minutes. In the
CI run at f6e0d1e, after the band pick and the model's ring decks moved to
20 ps (notes 7.9 and 4.18), the transmit runs took 1911, 1939 and 1979 s
and the extracted-ring transmit 1914 s, and the search runs 1111, 1038 and
1199 s, with the whole CI at 46 minutes. The transmit deck without the vpre
capacitor took 1475 s at tt and at slow when it ran under signoff sim beside
at most seven other ngspice runs, so eight runs on eight cores stretch each one's CPU time by
about 30 %. Other work on the host stretches them further, so each bench's
time-out is now about twice its longest run with every core busy: 80 minutes
for the whole-circuit runs, 30 for the power-down run and 15 to 20 for the
block benches. In the CI run at commit 0cd832e the transmit runs took 1869 to
1896 s, the extracted-ring transmit 1879 s, the search runs 1491 to 1693 s and the
three wake-up runs of schematic.toml 1179 to 1355 s, and the whole CI
82 minutes on 8 cores, over the 50 minutes it took before: the three
schematic wake-up runs add about 3900 s of CPU, the faults check runs the
power-down and loop benches again, and the eight cores carry some 28000 s of
CPU in all. In the CI run at 76c4da2, with the band search cells' deck of
about 16 CPU minutes beside the tt transmit run, the transmit runs took 2362
to 2413 s, the extracted-ring transmit 2383 s, the search runs 1101 to
1235 s and the whole CI again 82 minutes. Shortening it (fewer whole-circuit
runs, or wake-up runs that stop at lock) is not done.

1.4 reltol of the power-up run
------------------------------

At reltol 1e-3 the power-up bench ran at tt and fast (311 s and 285 s), but
stopped at slow with 'timestep too small' 1.75 ns after pd fell, while
vdd_core came back under the early clock edge. rshunt did not help, so that
bench runs at reltol 1e-4.

1.5 Clock edges counted twice through the bridge
------------------------------------------------

The first whole-circuit search at slow kept code 6, three codes slow, with the
ring 6.6 % under its target (search bench, slow), and three of its six count
windows lasted 15 reference cycles instead of 16. The adc_bridge gives an
unknown between its thresholds, then 0.45 and 0.55 vdd, and Verilog takes
both 0 to x and x to 1 as rising edges, so a time step that landed inside that
band clocked the band search twice. Three slow 2 ns ramps through such a
bridge were counted as six by an Icarus counter, and as three with both
thresholds at vdd/2, which the benches now use.

1.6 Time reversal in the d_cosim shim
-------------------------------------

In the CI run of 2026-12-22 (note 1.3) the search bench failed at fast,
because the log held "time reversal in Icarus Shim VPI" at 305 ns and
6.26 us. The same runs with the sparse solver gave it at 305 ns at fast and
at 2.52 us at tt (search, signoff sim), so the solver is not the cause.
ngspice stepped back by 1.8 to 2.7 ps after it had handed a time to Icarus,
and the shim rejects any step back longer than one tick of the Verilog time
precision, then 1 ps. The RTL's time precision is now 10 ps, so its input
edges land on a 10 ps grid, far finer than the 4.9 ns between ring edges
that the search counts.

2 Glue
======

2.1 Reference activity in power-down
------------------------------------

The glue alone drew 1.4 uA in power-down at tt with the reference running
(glue block test), against a 2 uA row for the whole macro at the fast corner.
The reference buffer, the latch clock gate of the logic and the release
flip-flop switch about 55 fF each reference cycle. The logic clock is now
gated by a NAND on pd, and the reference path uses the smallest inverters,
which brought it to 0.94 uA.

2.2 Leakage of the search logic
-------------------------------

The first power-down run at fast gave 4.63 uA (powerdown bench, fast). The
synthesised band search alone leaks 2.95 uA there (401 kit cells, cell
netlist held static at fast). The RTL is now split into a search core and a
band register. The core sits on vdd_core behind a PMOS header that opens in
power-down, and the register, with pd gating every signal that leaves the
core, stays on vdd.

2.3 Clock load of the release flip-flop
---------------------------------------

The kit's flip-flop with reset switched about 20 fF inside on every reference
edge in power-down (0.5 uA at tt), because its own clock inverters toggle
whatever its data. The release flip-flop is now a C2MOS master and slave
clocked from the two nodes of the reference pin buffer. With its data held
low in power-down no inner node moves, and the glue's power-down current fell
to 0.52 uA at tt and 0.79 uA at fast (glue block test).

2.4 Injection pulse against the ring edge
-----------------------------------------

With the divider clocked from cell 0's tap, the block benches put p0's
falling edge about 4.75 ns after the reference edge at lock, where the
pulse generator's 2 ns alignment delay misses it. The divider now takes cell
4's tap, whose load equals every other tap's, and the search counter takes
cell 0's. That moves p0's falling edge to about 2.5 ns, next to the pulse,
with no more delay stages.

2.5 Logic clock driver
----------------------

One inv_1 drove 63 clock pins, and lclk rose in 1.5 ns (powerup bench, tt).
That run stopped with 'timestep too small' during an lclk edge. The inv_8
driver gives 211 to 393 ps over the corners and adds 33 nA of power-down
leakage at fast (operating point of both inverters, fast).

3 Ring
======

3.1 Band spread with the fixed starving gate at vdd
---------------------------------------------------

With the fixed starving device's gate at vdd, the code-16 frequency at slow
was 0.63 of typical and at fast 1.38 (reach bench, all corners). That 2.2x
spread is more than a 5-bit bank with 2.8 % steps covers (about 1.86x). The
fixed gate was then biased near two PMOS gate-source voltages, which held its
overdrive nearly constant over process and supply. That bias followed the
supply and temperature, and a referenced one replaced it (note 11.2).

3.2 Fine-gate level shift clamping at the slow corner
-----------------------------------------------------

A PMOS follower in every cell lifted vctrl by about 0.40 V at slow, so above
0.65 V of vctrl the fine gate clamped near vdd and the up reach was +2.54 %
(reach bench, slow). The shift was replaced by one shared transconductor with
an NMOS input for the top of the range and a PMOS input for the bottom, and
the up reach at slow rose to +3.26 %. That was still short, because the
transconductor's 1u/1u mirror diode dropped 0.69 V at the slow corner and left
the NMOS input in triode at the top of the range. The mirror is now 2u/0.5u
and the NMOS input's degeneration 40 um of rhigh instead of 60 um, for +4.64 %
and -5.37 % at slow (reach bench, slow).

3.3 Kvco spread and loop phase margin
-------------------------------------

Kvco at the searched code is 32 MHz/V at tt, 21 MHz/V at slow and 53 MHz/V at
fast (reach bench), against the 14 MHz/V that the loop filter was designed
for. The spread follows from the reach, which must hold at the slow corner.
A linear estimate from the filter's component values gives a loop crossing of
1.7 MHz with 31 degrees of phase margin at tt and 2.7 MHz with 20 degrees at
fast, against the 45 degrees of the loop-stability row. The fix, a fine
current that is a fixed fraction of the ring's own bias current, or a lead-lag
filter, is for the loop-model work that also judges that row.

3.4 Bias branches in power-down
-------------------------------

The first cut biased each cell on its own with two always-on branches, about
7 to 11 uA in power-down against the 2 uA row (estimate from the cell's DC
operating point at fast). The bias moved into one shared block whose branches
all return through a footer on run. With run low, bias rises to vdd and a
small PMOS parks the fine gate at vdd, so cells 0 to 7 hold their levels with
no static current (0.19 uA for the ring at fast, reach bench).

3.5 Slow bias settling after release
------------------------------------

A weak shared bias stack (0.15u/10u load) driving nine fixed-device gates took
over 60 ns to settle after run rose, and the first ring periods at fast were
30 % short. The starving devices were shortened to cut the gate load, and the
bias diodes run at a few microamps, which settles bias and fine in 9 to 18 ns
(reach bench, all corners).

3.6 Unstarved delay masking the starving current
------------------------------------------------

Code 0 ran at 114 MHz at slow and 166 MHz at fast, because the input NMOS and
the pull-up set much of the delay. The input NMOS was widened from 1.5u to 3u
and the pull-up from 4u to 6u, so the starving devices dominate again.

3.7 Combiner window set by the unstarved edge
---------------------------------------------

With only the pull-down starved, each combiner branch conducted for the short
unstarved rising delay (185 ps at tt), and the locked whole circuit gave
-20.8, -28.7 and -49.9 dBm at tt, slow and fast. Every cell now has a PMOS
starving device whose gate comes from a replica in ring_bias, where a
sixteenth of one cell's fixed and fine devices sinks from a PMOS diode, so the
rising edge carries the same current as the falling one. A PMOS starving
length of 0.25 um left the edges 10.7 % apart at fast, because channel-length
modulation let the cell's device run above its diode. At 0.4 um and a ratio
of 15.3 to the diode the rising delay is within +1.6, +4.8 and -8.0 % of the
falling delay at tt, slow and fast (reach bench).

3.8 Replica drawing current in power-down
-----------------------------------------

The first replica pulled pbias to vss in power-down, as the ring must keep
every node driven there, but the replica's NMOS devices have their gates at
vdd in power-down and joined pbias to the bias footer node. Every bias branch
then conducted, 9.8 to 14.2 uA (reach bench, all corners). The replica's
drain now opens on run (xrcut), and the diode's own supply opens with it
(xrsw), which gives 0.23 uA for the ring at fast.

3.9 Fine current and band spread
--------------------------------

The complementary fine transconductor's current at vpre depended on the
corner through both input devices' gate-source voltages. With the both-edge
starving it pushed the fast corner's code to 29 and left the slow corner at
98.3 MHz with code 0, below the target, and Kvco was 11.7, 21.8 and
27.3 %/V at slow, tt and fast (reach bench). The fine current now comes from
a pair that compares vctrl with vpre and steers a tail current that is a
fixed share of the fixed starving current. At vpre the fine current is the
same share at every corner, and the slope follows only the pair, which runs
in weak inversion because vpre leaves about 0.16 V under it at the slow
corner. Kvco is 33.3, 34.7 and 38.0 %/V at slow, tt and fast, within a factor
of 1.14, and the searched codes are 1, 16 and 25 (reach bench).

The slow corner sits at code 1, because the fast-to-slow spread of the
starving current (about 1.6 in frequency at code 0, with ss and wcs against
ff and bcs) nearly fills the bank's range of about 1.8. A 5-bit bank with
steps of at most 2.8 % covers no more than 1.87.

3.10 Bias settling with larger starving gates
---------------------------------------------

The larger starving devices of the both-edge cell doubled the load on nbias,
and the bias took 35 to 47 ns to settle after release, with the first ring
periods at fast 20 % short. The nbias load device was widened from 0.3u/4u to
0.5u/2u, which settles nbias and fine in 10 to 19 ns (reach bench).

4 Divider, pulse generator and loop filter
==========================================

4.1 Switch pins in the wrong order
----------------------------------

The first loop-filter switches were written with drain, source and gate in the
wrong order, so vpre sat at 1.18 V and the filter's response was -67 dB
(filter AC bench, tt). The pins were put in the kit's order (d g s b).

4.2 Unequal loop switch resistance
----------------------------------

With both switch devices at 0.3u/0.3u, the PMOS passing a high was about
10 kohm weaker than the NMOS passing a low. The XOR average at R1's input
moved by 30 mV, about 4.5 degrees of lock phase. The switch is now NMOS 0.5u
and PMOS 1u at 0.13u, and the mean at tt is 0.598 V.

4.3 Loop-filter phase lag
-------------------------

The first C1 of 0.35 pF, with the real load and the rppd parasitics, gave 45
degrees of lag at 1 MHz at tt, and the null sat at 19.4 MHz. C1 is now 0.25 pF
and the twin-T capacitors were trimmed by 1 %, which centres the null between
the wcs and bcs passives (16.4 and 23.7 MHz) and leaves 40 degrees of lag at
1 MHz at tt and 45 degrees at slow.

4.4 Ripple at twice the reference
---------------------------------

The 20.33 MHz ripple at vctrl meets 3 mV at every corner (0.8 to 2.5 mV,
filter transient bench), but the XOR's 40.66 MHz content is not in the
notch, and about 11 mV of it remains at vctrl. It does not bear on the rows at
+-20.33 and +-101.7 MHz, and it averages out over a reference cycle, so it
does not move the wake-up figure. It does put sidebands near -35 dBc at
+-40.66 MHz, which the spur model must report once it is built.

4.5 Reference term of the two-in-five divider
---------------------------------------------

The divide-by-5 put q2 out directly, high for two ring cycles in five, so the
XOR drove 0.196 vdd at 20.33 MHz into R1 and only the notch held it back,
whose null moves with the wcs and bcs passives. div_b now comes from a half
latch on q2: it falls with q2 and rises only at the first falling clock edge
after q2 has fallen, so div is high for two and a half ring cycles. The latch
is dynamic while the clock is high, and a PMOS on rst_b holds div_b high in
reset, because the clock stops high in power-down. The duty is 49.66 to 49.85
% and the 20.33 MHz term at R1 is 0.0017 to 0.0034 vdd (divider block bench,
tt, slow, fast and both crossings), which leaves 0.013 to 0.052 mV at vctrl
(filter bench, all corners).

4.6 Injection pulse against the ring edge after the duty change
---------------------------------------------------------------

A 50 % divider locks the XOR at 90 degrees instead of about 110, which moved
p0's falling edge at lock to 0.1 ns ahead of the reference edge with the
divider on cell 4's tap (injection bench, tt, edge at 9.64 ns on a 9.76 ns
period). The eleven-stage delay put the pulse 2.1 ns after the reference edge,
where it moved the ring by less than 0.2 ps. No delay that starts on the
reference edge reaches that edge short of a whole ring period. With the
divider on cell 2's tap the edge comes two stage delays later, at 1.04 ns (tt)
and 0.83 ns (slow), and one long-channel inverter (1.4u) replaces the eleven
stages. The pulse centre then sits 0.44 ns ahead of p0's mid-supply crossing
at tt, where the step is largest, and on it at slow (injection bench, tt and
slow).

4.7 Injection strength
----------------------

The 0.3u/0.13u injection device with a 158 ps pulse moved the ring by up to 83
ps ahead and 75 ps back (injection bench, tt, first starved-both-edges ring).
A long device cuts the current, but its channel charge is pushed into p0 at
the pulse's rise and pulled back at its fall: at 0.15u/4u that charge turned
the step negative just after p0's fall and gave -11 ps near p0's rise
(injection bench, slow). The device is now 0.15u/2u with a pulse of three
minimum inverters (113 ps at tt, 190 ps at slow), which gives 5.5 ps at tt and
7.5 ps at slow.

4.8 Pulse positions from the reach bench's frequency
----------------------------------------------------

The first sweep took the ring frequency from the band pick, which runs at a
100 ps step limit and read the period 71 ps long against the 20 ps limit. The
pulses then walked 0.26 ns per reference cycle instead of 0.61 ns and covered
4 ns of the ring period (injection bench, tt). The bench now runs the ring
free at the 20 ps limit first and places every pulse from its edges.

4.9 Free-running period drift under the step
--------------------------------------------

The free period still changed by about 1.5 ps between 45 and 340 ns after
release (injection bench, tt, ring with the 4.5 um fixed capacitor), so a step
taken over five periods against the period measured before the first pulse
read about 1.3 ps too large per period of window. Each step is now taken
against the local period of the undisturbed edges on both sides of its pulse.
A run with the pulses cut from the ring reads 0.04 to 0.17 ps, with one
reading of 1.2 ps where a pulse edge forced short time steps during p0's rise,
which sets the resolution of the bench at about 1 ps.

4.10 Ripple at twice the reference with the transconductor load
---------------------------------------------------------------

With nine fine gates on vctrl the 40.66 MHz ripple was 11 mV. The real load is
now ring_bias's input pair, which is much lighter, and the ripple is 17.5 to
18.8 mV (filter bench, all corners) against an aim of 4 mV. A second twin-T at
40.66 MHz would take it under the aim at every corner, but costs about 11
degrees of lag at 2 MHz, so it is left to the loop model to judge against the
phase margin.

4.11 Injection bench run time
-----------------------------

The first injection bench carried the divider and the eleven-stage pulse
generator through the whole sweep and took 408 s for the sweep alone (tt). The
divider's delay and the locked phase now come from a short run of the divider,
loop filter and pulse generator without the ring, the pulse generator has 18
devices instead of 62, and the bench takes 210 to 230 s of CPU a corner.

4.12 No operating point with ring_bias on vctrl at the slow corner
-------------------------------------------------------------------

Once ring_bias took the place of the nine fine gates on vctrl, the divider and
power-down block benches stopped at the slow corner with "Transient op failed,
timestep too small" (loop block benches, slow and slow at 1.32 V). After gmin
and source stepping every node was NaN, while each part alone converged. The
loop block and filter decks now go straight to gmin stepping (option
noopiter), which converges at every corner and leaves the results at tt and
fast unchanged. The injection bench's timing deck failed the same way at slow
with mismatch seed 2. It now starts from zero with the supplies ramping (uic)
and the loop filter precharged to vpre until the release.

4.13 Loop gain against the filter's lag
---------------------------------------

With the whole XOR swing on R1, the loop crossed near 2 MHz, where C1 and the
twin-T lag by over 60 degrees, so the margin was about 27 degrees (linear
estimate from the reach and filter benches) and the loop rang after every
disturbance. A lag-lead filter reached only about 50 degrees with a 4 pF
capacitor and settled more slowly. R1 now feeds node1 against a switched
rhigh divider to mid-supply, which passes 0.45 of the XOR at tt, 0.51 at
slow and 0.37 at fast (filter bench, DC gain -6.9, -5.8 and -8.6 dB). The
loop bench gives 54.2 degrees at 1.12 MHz at tt with the extracted ring,
and 50.2 and 57.0 degrees at slow and fast with the schematic ring. The
40.66 MHz ripple fell from 18.8 to 13.3 mV at tt, and wake-up fell to 0.83,
1.30 and 0.68 us at tt, slow and fast (transmit runs of 2026-12-22 outside
CI). The divider draws about 2.8 uA with the loop closed and none in
power-down.

4.14 Injection off its slope at lock
------------------------------------

The loop holds vctrl 13 mV under vpre to take out the +0.48 % free-running
offset at vpre, and the type-I loop pays for it with 0.59 ns of static
phase. That puts the pulse 0.31 ns after p0's falling edge, on the flat part
of the injection's phase response, where one pulse removes 5.2e-5 of a phase
error, and at most 1.3 % at the steepest slope. The injection therefore does
not shape the phase noise inside the 1.12 MHz crossover (ring_noise, tt,
2026-12-22, outside CI, ring before note 6.9). Not fixed.

4.15 Phase noise from the replica diode
---------------------------------------

The free-running carrier is estimated at -82.3 dBc/Hz at 1 MHz, and 95 % of
that comes from the shared bias, 65 % from the flicker noise of the PMOS
replica diode (xrdiode, 0.34 by 0.4 um) alone. The diode sets pbias for all
nine PMOS starving devices, so its noise moves all eighteen edges of a period
together (ring_noise, tt, 2026-12-22, outside CI, ring before note 6.9). A larger diode, with the
starving devices scaled to keep the ratio, would lower that share roughly
with area. Not fixed.

4.16 Spurs bench run time
-------------------------

The spurs bench took 346 s of CPU at tt, 162 s of it in the 16-position
injection sweep. The loop settles within about 10 ps of its position with no
pulses, because its pull is about 40 times steeper than the injection's phase
response, so the bench now settles the loop without pulses and measures the
step there and 1/40 of a ring period to each side. It also shortens its free,
timing, ripple and window runs, and takes 153 s (spurs bench, tt, seed 1,
extracted ring, 2026-12-22, outside CI). The old settled step of -0.39 ps was
interpolated across a 1.9 ns gap in the sweep. The measured step is 0.18 ps,
which moved the reference spur from 67.6 to 73.4 dBc. The pulses are now
placed from the reference source's own latency, because placing them from
the driven reference had put them 0.147 ns late.

4.17 Injection slope at the settled pulse
-----------------------------------------

On the present ring the ring_noise bench stopped with a share of -4.7e-4 of
a phase error a cycle (ring_noise, tt, extracted ring, 2026-12-22, outside
CI). It took the share from the whole-period injection sweep, whose points
near the edge lie a fortieth of a ring period apart, and refused any share
that was not positive. The bench now sweeps five more pulses within a
hundredth of a ring period of the settled pulse and fits the slope to every
measured point within 123 ps of it. A share of either sign is used as long
as the loop with it keeps a positive phase margin, and a pulse that settles
where the measured points do not lie on both sides of it stops the bench.
With the model's ring decks at 100 ps the pulse settled 1.10 ns ahead of
p0's falling edge with a slope of -3.8e-4 and a standard error of 1.4e-3.
With the decks at 20 ps (notes 7.9 and 4.18) it settles 0.19 ns ahead of the
edge, on the falling flank, where one pulse removes 0.89 % of a phase error
and the phase noise at 100 kHz and 1 MHz falls by 0.2 dB (same bench and
date). The whole-period sweep alone had given 1.3 % there, because its
nearest points bracket the steepest part of the response.

4.18 vpre step at release
-------------------------

With the band pick's ring decks at 20 ps (note 7.9) the model's ring decks
were moved to 20 ps as well. The transmit bench at tt then gave a modelled
wake-up of 0.935 us against 0.681 us on the transistors, 37 % against the
20 % row, and 14.2 % at slow (transmit, signoff sim, extracted ring,
2026-12-22). Through the first ten reference cycles the transistors' ring
ran about 0.5 % faster than the model's at the same vctrl, and it held vctrl
12 mV lower at lock.

vpre fell from 0.600 to 0.585 V within 10 ns of each release and came back
through the 2 x 4.4 Mohm divider over about 1.5 us (transmit, tt). The ring
bias steers the fine current with vctrl against vpre, so the ring ran about
0.5 % fast until vpre recovered, which the model, holding vpre at half the
supply, did not see. The ring decks also load each phase with a replica of
the combiner's buffer, and the combiner itself with data low runs the ring
0.50 % faster (102.25 against 101.74 MHz at code 16, tt, both at 20 ps).

vpre now carries 0.5 pF of MIM in the glue, which holds the step at release
to 4.2, 3.2 and 6.0 mV at tt, slow and fast. The modelled wake-up is then
0.935, 1.082 and 0.639 us against 0.868, 1.035 and 0.622 us on the
transistors, errors of 7.7, 4.6 and 2.8 % (transmit, signoff sim, extracted
ring, 2026-12-22, outside CI). The transistors' wake-up at tt grew from 0.681
to 0.868 us, because the ring no longer starts fast. The locked pulse sits
0.50 ns after p0's falling edge at tt, 0.99 ns after it at slow and 0.13 to
0.18 ns ahead of it at fast. The loop's phase margin is 54.0, 49.7 and 59.6
degrees, and the R1 decade fault gives 44.2, 44.2 and 43.6 degrees (loop,
signoff sim, with and without the fault's patch, 2026-12-22). The capacitor
lengthens the precharge from power-on to 15.1, 21.7 and 9.1 us at tt, slow
and fast (scripts/plot_datasheet.py precharge, 2026-12-22), so the minimum
power-down time after power-on is now 22 us. The combiner's load on the ring
is not yet in the model's ring decks.

5 Combiner and match
====================

5.1 Branch width for the slow corner
------------------------------------

Branches of 2.6 um gave -18.05 dBm at slow (combiner block bench), because
gates driven from vdd carry only about 0.59 of the typical current at 1.08 V
and -20 C. They are 3.0 um wide now, for -16.9 dBm at slow. The branches then
take 254 uA at tt, above the 230 uA budget, and the whole macro is still
inside the 540 uA row.

5.2 Tank tuning against the corners
-----------------------------------

C1 was first tuned for the slow corner (0.71 pF), and the slow corner with bcs
passives then fell to -18.2 dBm, because the on-chip capacitance moves by
10 % between corners and shifts the tank by about 1.3 %. C1 is now 0.73 pF,
centred at typical, which gives -17.1 dBm there and -16.9 dBm at slow.

5.3 Branch current set by headroom
----------------------------------

With 2 um switches, an 8 um cascode and one 16u/0.26u current source, the
source's drain peaked at 0.10 V during a pulse, the cascode took 0.71 V and the
two switches 0.39 V, so the stack resistance set the current and the output was
-18.0 dBm (combiner block bench, tt). The cascode is now 16 um, the switches
8 um and the source 36 um, which leaves the source 0.30 V at tt and 0.19 V at
slow.

5.4 Reference current at the slow corner
----------------------------------------

A 0.15u/1.8u device on nbias with a 2 um PMOS mirror gave 7.5, 6.4 and 7.4 uA
at tt, slow and fast, because the mirror diode's drop left it in triode at slow
(operating point of ring_bias and the combiner with one branch held on). It is
now 0.3u/3.6u with a 4 um mirror, for 8.0, 7.6 and 7.1 uA.

5.5 Leakage with den low
------------------------

The running ring opens a branch for half of every carrier period, and in
power-down p7 and p8 hold one open, so the current source holds off the pad
with about vdd across it. A single 36u/0.4u source leaked 0.48 uA at fast
(combiner block bench, fast, den low). Two stacked 36u/0.2u halves leak 56 nA.

5.6 Windows narrowed by the buffer
----------------------------------

The minimum buffer on the slow ring edge delayed the gate's rise by 41 ps more
than its fall at tt and 85 ps at slow, and the windows covered 0.459 and 0.412
of the carrier period (combiner block bench, tt and slow). The driver's PMOS
is now 3.6u against a 1.4u NMOS, for 0.477 and 0.438.

5.7 Slow corner power off the tank
----------------------------------

At vctrl = vdd/2 the slow ring ran at code 0, 1.5 % fast, because the count
tie kept the faster code. The carrier then sat at 937 MHz against a tank that
peaks near 907 MHz, and the bench read -19.66 dBm (combiner block bench,
slow). The same deck with vctrl at 0.44 vdd gave 912.6 MHz and -16.83 dBm.
The locked whole circuit judges the output power row.

5.8 Pulse spacing under mismatch
--------------------------------

The spacing standard deviation is 8.2 to 18.9 ps for seeds 1 to 5, against the
3.3 ps of the plan (ring_mismatch, tt, schematic ring). With the ring's devices
held to nominal the combiner alone gives 15.6 ps (seed 1), almost all from the
minimum buffer, whose threshold mismatch falls on a ring edge of about 1 mV/ps.
The ring alone gives 2.8 to 7.3 ps, more from the 0.13 um switching pair than
from the starving devices. A 2.4u/4.8u buffer at 0.5 um, with the ring's fixed
MIM reduced to keep the node load, gives 3.2 to 7.1 ps. The tap buffer is
now 0.3u/1.2u at 0.5 um with a 2 um driver PMOS, which gives windows of 0.50
and 0.46 of the carrier period at tt and slow (note 5.11).

5.9 Carrier error with data on
------------------------------

The carrier error over the two leading ones was 180, 65 and 258 ppm at tt,
slow and fast against the 100 ppm row (transmit, CI run of 2026-12-22). Two
causes were found. The combiner's reference branch was switched by den, and
its gate charge pulled nbias down 10 mV at every carrier turn-on, which
slowed the ring by 1.1 % for one period and 137 ps in all (ring and combiner
with a den step, vctrl held, tt). The branch now runs with run, and the same
step moves the ring by 0.3 ps. It draws about 8 uA whenever the ring runs,
with data low too, which the active-current row (data high) already held.
The loop then rang that phase out at about 2 MHz for over a microsecond,
because it had 27 degrees of phase margin (note 4.13). With both repairs the carrier error is 40.8, 59.1 and 17.4 ppm
at tt, slow and fast, with the extracted ring (transmit runs of 2026-12-22
outside CI, one corner a run).

5.10 Window spread from the extraction
--------------------------------------

With the schematic ring the nine windows agreed within 0.8 ps (combiner block
bench, tt). With the extracted ring and no mismatch they spread by 10, 15, 14
and 24 ps at the four crossings (combiner block bench, crossings). The nodes
carry 21.9 to 23.6 fF of wiring, and nodes on neighbouring metal rows couple
with phase relations that differ from node to node. This adds to the
mismatch spread of 14.2 to 18.2 ps (ring_mismatch, five seeds, tt) that the
ring-rate spur row of the model must judge.

5.11 Ring-rate spur from the bias tracks
----------------------------------------

With the extracted ring the ring-rate spur was 24.2 to 35.3 dBc over five
seeds at tt and 23.7 and 23.3 dBc at slow and fast (spurs bench, seed 1),
and 25.1 dBc with no mismatch, against the 30 dBc row. The stages' total
delays agreed within about 2 %, but their rise-minus-fall split ranged from
-4 to +24 ps, because ring nodes on the outer rows coupled 1.0 to 1.7 fF into
fine or pbias and the others 0.2 to 0.8 fF, so the bias lines were kicked at
some ring edges only. With those couplings moved to vss in the extracted
netlist the spur was 57.9 dBc. vss shields now run beside every ring row
(note 6.9), which gives 56.8 dBc with no mismatch, and the combiner's tap
buffer is 0.3u/1.2u at 0.5 um for matching (note 5.8). The spur is then 30.3
to 36.2 dBc at tt, 30.2 to 42.3 dBc at slow and 28.8 to 34.5 dBc at fast over
five seeds (spurs bench under signoff sim, 2026-12-22, extracted ring), so two
fast seeds still miss the row on mismatch. The ring-rate sidebands of the
transmit run rose from 35.7 to 66.8 dBc at tt (transmit, tt, outside CI).

5.12 Ring-rate spur carried by the ring's devices
-------------------------------------------------

After note 5.11 the ring-rate spur was 28.8 and 29.8 dBc for fast seeds 2
and 3 against the 30 dBc row (CI run of 2026-12-22). Each device group was
held to nominal in turn in the spurs bench's ring and combiner deck, and the
upper sideband, the worse one in every run, was split into one phasor a
group. The groups were held with copies of the kit's device subcircuits that
take their random draws and discard them, because a device with mm_ok=0
takes no draw and every later device then receives another sample.

The table below gives each group's contribution as the root mean square over
seeds 1 to 5, in thousandths of the carrier, against 31.6 for the 30 dBc row
(extracted ring, each seed at the code and model header of its CI run,
2026-12-22, outside CI).

.. list-table::
   :header-rows: 1

   * - Group
     - fast
     - tt
     - slow
   * - Starving devices
     - 19.7
     - 15.7
     - 15.1
   * - Switching pair
     - 20.7
     - 19.2
     - 18.1
   * - Combiner tap buffer
     - 10.1
     - 10.2
     - 12.4
   * - Combiner gate driver
     - 4.4
     - 5.0
     - 7.4

Every other group gives 0.7 or less. At fast the fixed NMOS acts through its
threshold and the PMOS starving device mostly through the kit's 2 nm length
mismatch on its 0.4 um channel. In the pair the NMOS acts through its
threshold and the 0.13 um PMOS mostly through length mismatch (fast, seeds 1
to 3). With no mismatch in the combiner at all, seed 2 still gives 27.3, 29.0
and 29.2 dBc at fast, tt and slow, so the row cannot be met in the combiner.

With the sizes unchanged and the draws scaled in the deck, half the mismatch
of the starving devices, 0.7 of the pair's, 0.6 of the buffer NMOS's and half
of the driver's give 33.3 to 42.0 dBc for every seed at the three corners.
That takes four times the area of the starving devices, whose longer
channels move their current off the ring_bias replicas (the starving devices
at twice their width and length ran the ring 11 % fast at code 26, fast,
seed 1). It also takes twice the pair's gate area, about 9 fF more on every
ring node (estimate), and so more ring current for the same band. A 0.2 um
PMOS in the pair alone gave 30.6 to 40.1 dBc for the five fast seeds, but
slowed the ring by 10.7 % at a fixed code, which the slow corner's band
(code 2, 6 % above the target at code 0) cannot give up. This redesign of the
ring cell, its bias and its layout was not made.

With every device at nominal the same deck gives a pulse-spacing spread of
3.50 to 5.11 ps at tt (codes 15 to 17), so the extracted ring misses the
3.3 ps ring_spacing row without mismatch.

Standalone runs with SIGNOFF_SEED set had drawn no mismatch for the
resistors and capacitors, so the MOS devices took other samples than under
signoff (fast seed 2 gave 45.9 dBc standalone and 28.8 under signoff). The
model header written outside signoff now loads the passives' mismatch
sections too.

6 Ring layout
=============

6.1 Via columns of the MOS generator
------------------------------------

Magic's MOS generator, with Via1 on source, drain and gate, drew a 0.3 um
device whose Via1 columns crowded the gate contact (M1.b, M2.b and V1.b in the
kit's KLayout deck, on a one-inverter test cell). The ring's devices keep
source and drain on Metal1, and Via1 is placed on the strips outside the
active.

6.2 No Vmim on a 1.14 um MIM
----------------------------

With its default 0.2 um inset of the contact area, the cap_cmim generator drew
a 1.14 um wide MIM with no Vmim, because one 0.42 um via needs 0.36 um of MIM
on each side. The top plate would have been open. The capacitors are drawn
with cap_surround 0, which gives one Vmim across a 1.14 um plate.

6.3 Area of the least significant MIM
-------------------------------------

At 1.14 by 1.14 um the least significant bank capacitor has 1.2996 um2 and
failed MIM.f (at least 1.30 um2) in all nine stages (signoff drc of the drawn
ring). It is now 1.145 um long, and the other bank lengths keep the binary
ratio on the 5 nm grid.

6.4 TopMetal1 at the slice edge
-------------------------------

The generator puts 1.64 um of TopMetal1 on a 1.14 um MIM, so it overhangs by
0.25 um. With a narrow column 1.47 um from the slice edge, the TopMetal1 of
mirrored neighbours came 1.3 um apart (38 TM1.b errors, signoff drc of the
first drawn ring). The fixed capacitor sits at one slice edge, the narrow
columns keep their TopMetal1 0.83 um from the other, and the drawn plate
covers every overhang.

6.5 Well taps at the ends of the row
------------------------------------

The ntap strip ran to the slice edge, so at both ends of the row it had no
NWell around it (NW.e). The strip now stops 0.25 um short of each slice edge.

6.6 Coupling between ring nodes
-------------------------------

The first extraction gave 27 to 31 fF of wiring on each ring node, against the
4 fF estimated. p0 and p8, which leave and feed the same stage, ran side by
side for 29 um on Metal3 rows 0.5 um apart (5.8 fF between them), and p1 and
p3 ran beside pbias. The ring rows are now 1 um apart with pbias one track
further up, and nodes one stage apart meet only at their ends, for 22.6 to
24.4 fF per node (signoff extract of the ring).

6.7 Extracted load against the band
-----------------------------------

The extra 20 fF on each node moved the searched codes from 16, 1 and 25 to 7,
below range and 15, and the slow corner ran at 83.9 MHz at code 0 (reach bench
on the extracted ring). The fixed MIM was cut from 4.5 to 2.55 um square,
which brings the codes to 18, 3 and 28 at tt, slow and fast, with the largest
step near the pick at 3.2 % at the slow corner (reach bench on the extracted
ring).

6.8 Long injection channel
--------------------------

With xinj at 0.15 by 2 um, signoff extract of the ring reported every ring
node shorted to the substrate and cap_cmim devices missing. xinj sat in the
NMOS row between xsw4 and xsw2, where the neighbouring strips left room for a
gate of about 0.5 um at most, and at 2 um its out contact landed on the gate
and active of xsw4. Shorter gates passed lvs but not drc, and a copy at 0.3 um
already failed Act.b and M1.b against xsw4 (signoff drc of the drawn ring).

xinj now stands alone in the gate band under the injection line. Its source
reaches the vss rail on Metal1 through the column it left in the row, and its
drain lands on the tap gate column, which carries out. The move also showed a
fault in the MOS generator. On a 0.15 um device with a gate under about
0.55 um, it widens the Metal1 under the gate via into the corners of the
source and drain contacts (36 M1.b errors at 0.5 um), so xinj takes its own
Via1 on a tall Metal1 pad. The cell keeps its size, and the ring passes drc,
lvs and pex with xinj from 0.13 to 2.5 um long and 0.15 to 1 um wide. The
Metal3 out row no longer reaches the old strip, so the wiring on each ring
node fell from 22.8 to 24.6 fF to 21.9 to 23.6 fF (signoff extract of the
ring).

6.9 Shields beside the ring rows
--------------------------------

vss Metal3 tracks run beside every ring row and are tied to the vss lines of
the injection gates (note 5.11). They add about 6.5 fF to each node and the
longer tap buffer about 6 fF, so the fixed MIM is now the least legal one
(1.14 by 1.145 um). The codes are 16, 2 and 24 at tt, slow and fast (reach
bench, extracted ring), and the ring passes drc, lvs and pex.

7 Band search logic
===================

7.1 Search core waking with a released reset
--------------------------------------------

The search core sits on vdd_core, which is off in power-down, but it made its
reset from rst_n and pd inside that domain, so its flip-flops came back with
the reset already released. The reset test loads unknown or random values into
every core register while pd is high. On the first-cut RTL it gave 8520
failures and 786,930 unknown output samples over 581 wake-ups: searches that
started by themselves, changed retained codes and searching stuck high. The
reset is now made in the band register on vdd, cleared by rst_n or pd and
released by a three-stage synchroniser on the logic clock, and every core
output, the commit included, is gated with it. The test then gives no failure
and no unknown output on the RTL and on the cells.

7.2 Length of the core's reset synchroniser
-------------------------------------------

When pd falls while the reference is high, the clock gate passes the rest of
that pulse as an early edge. With two stages the core left reset 32.5 ns after
pd fell (reset test with two stages). Three stages hold it 1.5 to 3 reference
cycles. In transistors the early edge came before the flip-flops' reset was
removed and was not taken, and the core left reset 2.72 cycles after pd fell
(powerup bench, all corners).

7.3 Search request counted from pd
----------------------------------

A synchroniser inside the core would still be in reset when a request rises
100 ns after pd falls, and the request would be taken as a level already high
and dropped. The synchroniser now sits in the band register and is released
with pd. A request is caught when search is low for 51.2 ns after pd falls
and then high for 51.2 ns (100 of 100 in the reset test, 97 of 100 at 4 ns
shorter).

7.4 Reset already low at time zero
----------------------------------

Icarus and d_cosim's Icarus shim both set inputs before any process waits, so
negedge rst_n never fired. The register stayed unknown until the first logic
clock edge, and in power-down there is none. d_cosim never passes the unknown
on, so the code lines sat at 0 V, which looks like a valid code. The reset
levels now pass through always_comb, which runs once at time zero after every
process has started.

7.5 Ring counter clear on a level
---------------------------------

Hardware clears the counter on the level of its clear, while the RTL cleared
it only on the clear's edge, so a counter that came up random under a clear
already high counted on from that value. Searches then ended on wrong codes
and gave unknown trial codes (14 failures in the reset test). The clear now
drops for the settle and rises again in CLEAR.

7.6 ready within the wake-up
----------------------------

ready rose 64 cycles (3.15 us) after release. The lock counter now starts at 2
and ready rises 58.5 to 60 cycles (2.88 to 2.95 us) after pd falls, and 59
cycles after a search ends.

7.7 Stock flow
--------------

The band search is taken through the kit's stock OpenROAD flow by
scripts/search_flow.sh (flow/search/config.mk), with a 105 by 102 um core in
a 145 um die, and the flow repairs it at the slow and fast Liberty corners.
ring_clk is constrained at 5 ns, because the counter is clocked at every
trial code of a search and code 0 at the fast corner runs at 170.5 MHz
(reach bench). The count crosses to the reference domain on paths held to
20 ns, since it is read one reference cycle after the window closes. With
the flow's cluster settings the clock root drove 16 leaf buffers against the
Liberty fanout limit of 8, so the tree is built with a 10 um branch-point
buffer distance. Single runs outside CI gave no route violation and slacks
of 0.396 ns at slow and 0.138 ns at fast with a 5 % derate (607 cells, about
2.2 CPU minutes on two cores).

7.8 Counter clear released before the window
--------------------------------------------

The counter clear was released on the reference edge that opened the
window. The first gated ring edge can follow the window's rise at once, and
the clear reached the counter 0.63 ns after that edge at slow against 0.26 to
0.37 ns of recovery time (stock flow timing reports), so a count could come
out one low. The clear is now released one reference cycle before the window
opens. A window comes every 19 reference cycles instead of 18, the first 10
cycles after searching rises, and a search of six windows holds searching for
124 cycles (6.10 us) instead of 118, which is over the 6 us that the plan
gives for the search. The count rule, the tie rule and the timing of ready
are unchanged. The clear now reaches the counter 0.67 ns after its edge at
slow and 0.29 ns at fast, against recovery times of 0.27 and 0.10 ns, with
48 ns left before the window opens (search_flow, 2026-12-22, routed netlist at
the slow and fast Liberty corners, the clear path timed on its own). The logic
bench checks that every window opens at least a reference cycle after the
clear is released, and gave 1548 failures on the old RTL and none on the new.
The whole-circuit search at tt then gave code 19, a residual of +0.17 % and a
code offset of 1, from a tie at a count of 80 (search, tt, 1312 s).

7.9 Code offset at fast
-----------------------

With the shielded ring and the 10 ps RTL precision the search found code 26
at fast, where the pre-run's count rule picked 24, against the project row of
an offset of 0 or 1 (search, signoff sim, 2026-12-22). The search's windows
put code 24 at +1.11 % and code 25 at +0.21 %, while the pre-run put code
24 at +0.05 %. The pre-run's ring decks ran at a 100 ps step, and the same
deck for code 24 gave +0.05, +0.50, +0.79, +0.82 and +0.84 % at 100, 60, 20,
10 and 5 ps (fast, extracted ring). At 100 ps the ring ran 0.8 % slow, more
than half a count of the 16-cycle window. The reach bench's ring decks, and
so every band pick, now run at a 20 ps step, which costs about 100 CPU s
more a pick. The pick at fast is then 25, and the search found 26, 17 and 2
against picks of 25, 16 and 2 at fast, tt and slow, offsets of 1, 1 and 0,
with residuals of -0.72, -1.10 and +0.33 % (search, signoff sim, one corner
a run, 2026-12-22). At tt and fast the offset of one comes from the count's
own quantization, because code 17 at tt (-1.10 %, 79.1 cycles) and code 26
at fast (-0.72 %, 79.4 cycles) each counted 80 in a window.

7.10 Logic clock with data high
-------------------------------

The whole-circuit benches run the band search as RTL through d_cosim, which
draws no supply current, so the active-current row never counted the logic.
The glue gated lclk with pd alone, and the 63 flip-flops of the band search
on the reference clock were clocked whenever the macro was awake. A deck of
the synthesised cells beside the glue (benches/logic_supply.py: the glue
driving the cells against a second glue with its logic inputs tied, each on
its own supply, a release, no search, data high from 3 us after release)
gave 24.43 uA more with data high after the lock count, and 26.38 uA while
the core counts (tt, 1 ns step limit, 2026-12-24, outside CI, logic and glue
as at 0cd832e). With the 528.7 uA of the CI run at 0cd832e that is 553.1 uA
against 540. At a 0.2 ns step limit the same deck gave 26.06 uA with data
high, so the deck's figure moves by some 6 % with the step.

The band register now gates the logic clock for the core: a latch open while
the clock is low and an AND give core_clk, which runs while the core is in
reset, from a request's start edge, through a search and until the lock
count is done. The retained code and the core's reset synchroniser take
core_clk too, so with the count done only the search request's synchroniser
and the gate see lclk, 14 fF of pins, and its glue driver went from inv_8 to
inv_2. The synthesised netlist has no clock tree, and the and2_1 alone on 60
clock pins stopped the deck with 'timestep too small' at a 1 ns step limit
as the clock started, so the netlist writer puts one buf_8 in place of that
tree. The deck then gave 1.82 uA with data high and 28.37 uA while the core
counts (tt, 1 ns, 2026-12-24, outside CI; 1.81 and 29.96 uA at a 0.2 ns step
limit), and the transmit bench at tt 528.01 uA for the whole circuit with
the RTL, 529.83 uA with the cells' 1.82 uA added (transmit, signoff sim,
2026-12-24). The CI run at 76c4da2 gave the same 529.83 uA for the row, with
the transmit runs at 2362 to 2413 CPU s and the cells' deck beside the tt
run. The logic bench checks that no core clock edge comes once the latest
ready time has passed with no search (2125 reference edges checked, no
failure; 389 failures with the gate held open), and its other cases, the
request rule and ready at 58.5 to 60 cycles after pd falls among them, gave
no failure. The routed block gave no violation and slacks of 0.404 ns at
slow and 0.140 ns at fast (search_flow, 2026-12-24, outside CI), and the
power-down current at fast 1.846 uA against 1.805 uA before (powerdown,
signoff sim, 2026-12-24), with the gate's latch, AND and buffer now on the
always-on supply.

8 Crossings
===========

The block benches ran once at the six crossings of the specification's
ranges that wadil/spice.py lists, outside the sign-off, with the extracted
ring (scripts/crossings.py, 2026-12-23): slow transistors cold at high
supply and fast transistors hot at low supply, each process with the other
end's passives, and the two ends that move the ring furthest, fast
transistors cold at high supply and slow transistors hot at low supply. The
table below gives the figures that bear on a row. The output power is from
the combiner block bench with vctrl set for a 914.85 MHz carrier (note 11.4).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Reach down / up (%)
     - Edge balance (%)
     - Output power (dBm)
     - Pad trough (V)
   * - ss, -20 C, 1.32 V, wcs
     - 15
     - -6.05 / +7.02
     - +9.25
     - -13.04
     - 0.558
   * - ff, 85 C, 1.08 V, bcs
     - 16
     - -8.17 / +5.91
     - -8.06
     - -14.45
     - 0.441
   * - ff, 85 C, 1.32 V, wcs
     - 2
     - -12.09 / +10.98
     - -5.01
     - -14.37
     - 0.675
   * - ss, -20 C, 1.08 V, bcs
     - 13
     - -4.28 / +4.07
     - +1.69
     - -14.87
     - 0.469
   * - ff, -20 C, 1.32 V, bcs
     - 16
     - -10.43 / +9.77
     - +3.49
     - -11.68
     - 0.454
   * - ss, 85 C, 1.08 V, wcs
     - 5
     - start check fails
     -
     - -17.03
     - 0.595

With ss transistors at 85 C and 1.08 V the reach bench stops at its start
check, because the reference starts slowly there (note 11.2), and gives no
reach; the code is the combiner bench's pick. The referenced bias follows the
rppd's corner, so ff transistors with wcs passives run the ring at code 2,
and ss transistors with bcs passives leave code 31 with the fine reach only
2.88 % below the target at 1.32 V and -20 C (reach bench's band margin),
still inside. The power-up bench of the glue and the logic cells ran at
every crossing with no failure and no undefined point, and the filter bench
ran there with the divider to mid-supply (null 16.1 to 24.3 MHz, 40.66 MHz
ripple 10.7 to 16.1 mV).

8.1 Whole circuit at the two ends
---------------------------------

The whole circuit with the extracted ring ran at the two ends that move the
ring furthest, with the code that the band pick gives by the search's rule
(make transmit_crossings, 2026-12-23, outside CI, 2470 and 2561 s of CPU).

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, -20 C, 1.32 V, bcs
     - ss, 85 C, 1.08 V, wcs
   * - Code
     - 16
     - 5
   * - Wake-up (us)
     - 0.484
     - 1.128
   * - Model's wake-up against the transistors' (%)
     - 21.9
     - 0.3
   * - Carrier error, data rising 3 us after release (ppm)
     - 57.4
     - 57.3
   * - Output power into 50 ohms (dBm)
     - -11.69
     - -17.05
   * - Supply current, data high (uA)
     - 650.6
     - 395.2
   * - OOK bit errors, divide errors
     - 0, 0
     - 0, 0
   * - Reference sidebands, +-20.33 MHz (dBc)
     - 60.0
     - 79.2
   * - Pad trough (V), cascode peak (V)
     - 0.453, 1.335
     - 0.593, 0.940

At fast transistors, 1.32 V and -20 C the model's wake-up, 0.590 us, is
21.9 % over the transistors' 0.484 us, past the 20 % that the model's row
holds at the corners. The case stands in signoff/pending.

9 Slow-corner transmit waveforms
================================

The waveforms of one slow-corner transmit run (code 3, extracted ring, run of
2026-12-22 outside CI with the injection node saved) were read at the ring's
start, the control line, the injection against the p0 edge and the load
envelope.

The ring starts at once. p0 first rises 8.5 ns after pd falls, and the first
periods are 9.35 to 9.56 ns against the 9.84 ns target, so the ring starts
3 to 5 % fast while the starving bias settles and the code's offset at vpre
adds to it. vctrl swings down to 0.44 V after ten reference cycles, settles
at 0.474 V, 66 mV under vpre, by the fifteenth, and carries 22 mV peak to
peak at 40.66 MHz from then on (note 4.10).

The injection pulses are 177 ps wide at half the supply and reach 0.98 V.
Once the loop has settled, each pulse is centred 3.0 to 3.5 ns after p0's
falling edge, when p0 is already low, so the injection device acts on no
edge. The 66 mV that the loop holds under vpre costs about 2.9 ns of
reference phase at this corner's loop gain, and that static phase moves the
locked pulse off the edge where the injection bench places it at vpre. The
injection therefore does nothing at lock at slow, as at tt (note 4.14). This
is listed as pending.

The load carries 91 mV peak to peak on each one and nothing on the zero. The
envelope starts 12.5 ns after the data edge and reaches 90 % 30 ns after it,
well inside a 333 ns bit, and there is no carrier before the first one.

10 Search and mode changes on the whole circuit
================================================

10.1 Search then data without power-down
----------------------------------------

The search_data bench runs a search from reset with pd low and then sends
1 1 0 1 at 3 Mb/s once ready is high, with no power-down in between. The
search kept code 16 after windows at codes 16, 24, 20, 18, 17 and 16, and
searching fell 126.5 reference cycles after the request. The last p0 edge
came 51 ns before searching fell and the next 50 ns after it, so the park
held the ring as planned. The first periods after the park were 8.78, 9.63
and 9.72 ns against 9.84 ns. The ring locked 0.723 us after the search ended,
and ready rose 2.902 us (59 reference cycles) after it, 2.18 us after lock.
The divider made no divide error after lock, no bit was wrong, and the two
leading ones gave -14.11 dBm with a carrier error of 44.9 ppm. The load
carried no carrier during the search or the wake-up. The run used 3844 s of
CPU time, because one ngspice transient takes one step limit, so the 20 ps of
the transmit bench holds over the search as well (search_data, tt, extracted
ring, 2026-12-22, outside CI, before the vpre capacitor of note 4.18).

10.2 Search aborted by pd
-------------------------

The search_abort bench starts a search from reset and raises pd at 2.12 us,
in the middle of the second counting window, while the bank carries the
trial code 24. It holds pd high for 250 ns and releases it with data low.
The reset code was the band pick, code 16. The bank returned from 24 to 16
0.2 ns after pd crossed half the supply, and it held 16 through the
power-down and the wake-up. searching fell with the abort and stayed low,
and ready stayed low because no search had completed. The ring locked
0.803 us after release, and the divider made no divide error (search_abort,
tt, extracted ring, 2026-12-22, outside CI, 1943 s, before the vpre
capacitor of note 4.18).

11 Supply and temperature ends
==============================

11.1 Band out of reach at the supply and temperature ends
---------------------------------------------------------

The slow corner pairs low supply with cold and the fast corner high supply
with heat, and for the ring those drifts cancel, so the two conditions that
move it furthest were never run: fast transistors at 1.32 V and -20 C, and
slow transistors at 1.08 V and 85 C. The ring bias then held nbias near two
PMOS gate-source voltages, so at a fixed code the ring moved by about +1.4 %
per 10 mV and -2.2 % per 10 C. The reach bench now runs code 31 with vctrl at
a quarter of the supply at 1.32 V and -20 C, and code 0 with vctrl at three
quarters at 1.08 V and 85 C, at each corner's process (rows band_cold_high
and band_hot_low). On the design at commit ab0d981 code 31 ran 18.1 % above
101.65 MHz at fast and 0.8 % above it at tt, and code 0 6.3 % below it at
slow (reach, signoff sim, extracted ring).

The ring's starving current now comes from a reference of its own (note
11.2), and the starving devices run at a low overdrive: the PMOS is 10.55u
by 0.4u and the fixed NMOS 2.9u by 0.5u, twice their former widths, so the
switches keep their headroom at 1.08 V and the delay follows the bias current
rather than the supply. Code 31 with the fine reach down now lies 25.8,
27.5 and 26.1 % below the target at 1.32 V and -20 C, and code 0 with the
reach up 37.6, 22.4 and 48.1 % above it at 1.08 V and 85 C, at tt, slow and
fast, and the fine reach at vpre is -7.61 / +6.99, -4.79 / +4.92 and
-10.57 / +9.10 % (reach, CI run at 0cd832e). At the searched code
the ring now moves by +0.41, +1.54 and -0.19 % per 10 mV and by +0.16, +0.04
and +0.08 % per 10 C at tt, slow and fast (datasheet section 5.3): at slow,
1.08 V leaves the switches little headroom, and the delay still follows the
supply there.

11.2 Referenced bias
--------------------

The reference holds xm1's gate-source voltage across 94 kohm of rppd with a
follower and a PMOS mirror. xm1 runs at its zero-temperature-coefficient
density, where its gate-source voltage moves with process as the rppd does.
The reference current is 4.94 to 5.26 uA at the three corners and at the
crossings with each process's own passives, and 3.86 and 6.14 uA with ff
transistors and wcs passives and with ss transistors and bcs passives
(operating points of ring_bias alone, 2026-12-23). nbias is a mirror of it
into a diode a sixteenth of a cell's fixed device, and the fine pair's tail a
fixed share of it.

The loop has a state with no current. In power-down the follower's gate is
held low and the mirror's gate high. At release a weak PMOS holds kick high
until refx rises, which lifts the follower's gate through an NMOS follower
and draws the mirror's gate down through the resistor, because the mirror's
gate load would take about 8 ns to charge at the resistor's own current.

The first ring period after release spans the start of the bias, with nbias
falling from the supply, so the reach bench's start check, which rejects a
ring started in a harmonic mode, judges the median of the first three
periods, since a harmonic mode shortens every one of them, and the bench's
first segment runs 40 ns longer while the bias settles. With ss transistors
at 1.08 V and 85 C the check still fails: the first three periods are 12.51,
10.95 and 9.20 ns against 8.45 ns settled, because the reference takes about
30 ns to pull its mirror gate down from the supply, and nbias dips from 0.80
to 0.62 V meanwhile (scripts/crossings.py, extracted ring, 2026-12-23). The
ring starts in its fundamental mode, slowly. A faster start of the reference
is not built, and the case stands in signoff/pending.

11.3 Edge balance at the crossings
----------------------------------

With the PMOS starving device at 10.4u the rising delay exceeded the falling
one by 10.04 % with ss transistors at 1.32 V and -20 C, against the +-10 %
of the ring_edge_balance row, and fell to -7.39 % with ff transistors at
1.08 V and 85 C (scripts/crossings.py, extracted ring, 2026-12-23). The
device is now 10.55u, 1.4 % more current, and the balance at those two
crossings is +9.25 and -8.06 % (scripts/crossings.py, extracted ring,
2026-12-23).

11.4 Output power at low supply and heat
----------------------------------------

With slow transistors at 1.08 V and 85 C the output power fell to
-19.51 dBm in the whole circuit on the design at commit ab0d981, with the
ring's schematic standing in for the extracted ring, which could not reach
the target there. The branch reference followed the ring bias, which
followed supply and temperature. The combiner block bench now runs the carrier at 1.08 V and
85 C at each corner's process (row output_power_hot_low), and at 1.32 V and
-20 C for the pad trough and cascode stress (rows pad_trough_cold_high and
cascode_stress_cold_high). The branch reference xref is now a copy of the
referenced nbias diode, so its current no longer follows the supply and
temperature.

With vctrl held at half the supply, as the block bench first ran, the row
still missed at slow: -19.07 dBm, and -19.66 dBm once the PMOS starving
device was trimmed (note 11.3). There the carrier sat at the code's own
frequency, 937.5 MHz, 2.5 % above 914.85 MHz and off the tank. The same deck
with vctrl at 0.44 V put the carrier at 917.0 MHz and gave -17.24 dBm
(combiner block bench deck, slow, 1.08 V, 85 C, extracted ring, 2026-12-23,
outside CI). The carrier is on only after ready, when the loop holds it at
914.85 MHz, so the bench now sets vctrl where the ring runs at 101.65 MHz
at the picked code, from a quadratic through ring runs at three vctrl
levels, corrects it once for the combiner's pull on the ring, and fails when
the carrier lies more than 0.5 % off. It gives -15.13, -17.03 and
-14.45 dBm at tt, slow and fast at 1.08 V and 85 C, with the pad trough at
0.486, 0.558 and 0.454 V and the cascode stress at 1.334, 1.288 and 1.335 V
at 1.32 V and -20 C (combiner block bench --ends, extracted ring,
2026-12-23, outside CI). On the design at ab0d981 the bench finds no vctrl
that puts code 0 on the target at slow (the band fault of note 11.1), and
the row fails there.

Before the bench held the carrier on the tank, five changes were tried at
slow with vctrl at half the supply: xref from 0.15u to 0.17u (+0.4 dB, kept),
switches of 12u and a cascode of 32u (+0.6 dB), a current source and replica
1.5 times wider (+0.67 dB, with 19 uA more at tt, past the 540 uA row), a
cascoded replica and a replica stacked with a copy of the switch path (no
gain). None but the first was kept.

11.5 Ring-rate spur with the low-overdrive starving devices
-----------------------------------------------------------

With the referenced bias the ring-rate spur fell to 28.0 to 43.5 dBc at tt,
27.6 to 40.7 at slow and 27.7 to 43.6 at fast over five seeds (spurs, CI run at
0cd832e), so tt and slow, which met the 30 dBc row before (30.3 and
30.2 dBc at worst), now miss it too, and the branch-pulse spacing spread at tt
is 6.82 to 10.16 ps against 5.14 to 12.25 ps before. The starving devices now
run at twice their width and the same length, so at a lower overdrive. The kit
draws a threshold step of 3.9 mV um for the NMOS and 2.2 mV um for the PMOS
over the root of the area, and a length step of 2 nm whatever the width: twice
the width takes a factor of 1.4 off the threshold step, the lower overdrive
puts about as much back on the current's sensitivity to it, and the length
step's share is unchanged.

Three changes were tried on the referenced bias (ring_mismatch and spurs,
tt, 2026-12-23, outside CI):

- starving devices and their bias copies at twice the width and length (area
  four times): the bias lines then carried four times the gate load, and at
  130 ns after release the ring period was still moving by 0.5 % a period, so
  the bench's windows held no settled ring.
- the fixed NMOS and its copies alone at twice the width and length: the
  spacing spread rose from 5.66 to 10.93 ps to 7.45 to 12.91 ps (ring's
  schematic, five seeds).
- a 0.2 um PMOS in the switching pair: the spacing spread fell to 5.05 to
  9.87 ps on the schematic, but the spur on the extracted ring was 26.9 to
  36.1 dBc at tt, with the worst seed no better.

None was kept. The row is judged at the combiner's output; the plan holds it
at the 50 ohm port, where the match lowers the line by some 10 dB, and that
change is the next piece of work.

11.6 Wire loads on the ring's schematic
---------------------------------------

The ring's schematic carried junction areas but no wire loads, while the
drawn ring puts about 30 fF of wiring on every ring node. The schematic ring
therefore ran about 30 % faster than the extracted one at the same code: at
fast (ff, 1.32 V, 85 C) its slowest code ran at 116.6 MHz, and the whole
circuit with the ring's schematic never came within 0.05 % of the target.
No bench had run the ring's schematic in the whole circuit, because
wadil.toml declares the ring's layout. signoff/schematic.toml now runs the
transmit bench's wake-up at each corner on the ring's schematic (rows
wakeup_schematic and divider_count_schematic), and on the design at commit
ab0d981 with its new benches it failed at fast: the ring period never
settled within 0.05 % (last error 10.7 %).

ring_cell.sp and ring.sp now carry the wiring that scripts/wire_loads.py
reads from the drawn ring's capacitance-only extraction: for a cell node its
wiring to the rails and to nodes outside its stage, the median over the nine
stages, and for a shared line its whole wiring. Each is a cparasitic, the
kit's element for a wire load. Netgen takes cparasitic for a device that the
layout lacks, so make layout writes copies of the two schematics without the
wire loads (scripts/lvs_netlist.py) into build/lvs, which ring.toml compares
with the layout. On the ring's schematic the whole circuit now wakes in
0.787, 1.004 and 0.601 us at tt, slow and fast with no divide error, against
0.829, 1.257 and 0.671 us on the extracted ring (CI run at 0cd832e).

11.7 Phase noise of the referenced bias
---------------------------------------

The referenced bias raised the estimated carrier phase noise at tt with the
loop from -75.0 to -61.6 dBc/Hz at 100 kHz, from -82.6 to -68.5 dBc/Hz at
1 MHz and from -107.6 to -92.8 dBc/Hz at 10 MHz, and the rms jitter from
36.4 to 174.5 ps (ring_noise, tt, extracted ring, 2026-12-23, outside CI,
against the run of 2026-12-22). The bias now carries 99.7 % of the ring's
frequency noise at 1 MHz. Its noise comes from the small mirror devices that
carry 5 to 14 uA: the reference's PMOS mirror diode (26.5 % of it), the
nbias diode (12.9 %), the nbias copy (12.8 %), the PMOS replica diode
(9.6 %), the reference's second mirror device (6.9 %) and the resistor
(6.6 %). Every starving current copies these, so their noise moves all
eighteen edges of a period together. The specification sets no phase-noise
row. A low-pass on the bias lines at about 100 kHz would take some 10 pF on
nbias and on pbias, and a bypass at release to keep the bias settling within
the wake-up; larger mirror devices at a higher current would take supply
current that the 540 uA row does not leave. Neither was made, and the
finding stands in signoff/pending.

11.8 Planted loop fault after the referenced bias
-------------------------------------------------

The planted fault loop_r1_decade draws R1 a decade short, so the switched
divider passes about 0.89 of the XOR swing to node1 instead of 0.45. On the
design before the referenced bias it left 44.2, 44.2 and 43.6 deg of phase
margin, under the 45 deg row. With the referenced bias Kvco fell to 23.9 to
35.4 %/V, and the same fault leaves 49.1, 54.0 and 46.6 deg at tt, slow and
fast (its fault run in the CI run at commit cce025b), so the row no longer
catches it. The design is not made weaker for it: the fault stays in as a
listed miss in signoff/pending, and loop_divider_gates, which swaps the
gates of the divider's switches so that node1 takes the whole XOR swing,
is planted beside it. It gives 20.1 to 30.3 deg (loop, signoff sim with its
patch, 2026-12-23).
