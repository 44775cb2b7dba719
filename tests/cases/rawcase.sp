raw file fixtures for the measure tests
* ---------------------------------------------------------------------------
* rawcase.sp        writes the raw-file cases of the measure tests
* ---------------------------------------------------------------------------

* The measure tests run it with ngspice -b in a temporary folder, where it
* writes ramp_ascii.raw, ramp_binary.raw, lowpass_ascii.raw and
* lowpass_binary.raw.

V1 a 0 dc 0 ac 1 pwl(0 0 1u 1)
R1 a b 1k
C1 b 0 1n
.control
set num_threads=1
tran 0.1u 2u 0 0.1u
write ramp_binary.raw v(a) v(b)
set filetype=ascii
write ramp_ascii.raw v(a) v(b)
ac dec 2 1k 1meg
write lowpass_ascii.raw v(b)
set filetype=binary
write lowpass_binary.raw v(b)
.endc
.end
