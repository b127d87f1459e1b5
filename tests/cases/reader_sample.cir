reader sample with a node inside nested subcircuits
.subckt divider top bottom
R1 top inner 1k
R2 inner bottom 1k
.ends

.subckt chain top out
xdiv top out divider
R3 out 0 2k
.ends

V1 in 0 PWL(0 0 10n 1 20n 1 30n -0.5 40n 0.2)
xtop in out chain

.control
set num_threads=1
tran 0.5n 40n
let i_in = -i(v1)
let power = v(in) * i_in
write reader_binary.raw in out xtop.xdiv.inner i_in power
set filetype=ascii
write reader_ascii.raw in out xtop.xdiv.inner i_in power
.endc
.end
