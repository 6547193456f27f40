* ----------------------------------------------------------------------------
* board.sp  Pad, bond wire and tapped-capacitor match to 50 ohms
* ----------------------------------------------------------------------------
.subckt board rf load vdd vss

* pad
* The kit's bondpad model is an empty placeholder, so its capacitance to the
* substrate is added beside it as an estimate for a full metal stack.
xpad  rf  bondpad
xcpad rf  vss  cparasitic c=200f

* bond wire
lbond rf   wire  1n
rbond wire tank  0.1

* coil, 33 nH with Q 30 at 914.85 MHz
lcoil vdd   coil  33n
rcoil coil  tank  6.32

* tapped-capacitor match, 50 ohms to about the coil's 5.7 kohm
* C1 is tuned with the carrier on at typical. The on-chip capacitance moves
* by 10 % at the wcs and bcs corners and shifts the tank by about 1.3 %, so
* C1 stays centred rather than tuned for the slow corner alone.
c1    tank  load  0.73p
c2    load  vss   6.2p
rload load  vss   50
.ends board
