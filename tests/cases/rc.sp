* RC step for the raw-file reader
v1 in 0 pulse(0 1 1n 1n 1n 10n 20n) ac 1
r1 in out 1k
c1 out 0 1p
.tran 0.1n 20n
.control
set filetype=binary
run
write rc_binary.raw v(in) v(out)
set filetype=ascii
write rc_ascii.raw v(in) v(out)
ac dec 5 1k 1g
write rc_ac.raw v(out)
.endc
.end
