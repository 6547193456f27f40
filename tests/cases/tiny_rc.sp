tiny RC and divider for the raw file reader
* ----------------------------------------------------------------------------
* tiny_rc.sp  RC step and divider for the raw-file tests
* ----------------------------------------------------------------------------
vsup vdd 0 1.2
vin  in  0 pulse(0 1 1n 10p 10p 6n 20n)
r1   in  out 1k
c1   out 0   1p
r2   vdd mid 2k
r3   mid 0   1k

.control
set num_threads=1
tran 10p 5n 0 10p
set filetype=binary
write tiny_rc.raw v(out) i(vsup) v(mid)
set filetype=ascii
write tiny_rc_ascii.raw v(out) i(vsup) v(mid)
.endc
.end
