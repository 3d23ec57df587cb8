* a raw file as the transient writes it
* Written for tests/test_sca_run.py: a tiny transient of a known current drawn from VDD; ngspice
* writes its raw file as the transient gives it.
* Run as `ngspice -b raw_plain.sp` in a folder of its own; it writes out.raw there.
Vdd vdd 0 1.2
Isink vdd 0 pwl(0 0 1n 1m 2n 0 3n 0)
Vvv vvdd 0 pwl(0 1.18 3n 1.19)
.control
set filetype=binary
tran 10p 3n 0 100p
write out.raw i(vdd) v(vvdd)
.endc
.end
