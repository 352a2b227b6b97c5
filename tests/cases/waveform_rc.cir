* RC step for the waveform reader tests, tau = 10 ns
v1 in 0 pulse(0 1 10n 1p 1p 1 2)
r1 in out 1k
c1 out 0 10p
.control
tran 1n 120n
wrdata waveform_rc_pairs.txt v(out) v(in)
set wr_vecnames
wrdata waveform_rc_named.txt v(out) v(in)
set wr_singlescale
wrdata waveform_rc_single.txt v(out) v(in)
.endc
.end
