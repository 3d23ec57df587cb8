* a raw file whose time falls
* Written for tests/test_sca_run.py: a tiny transient of a known current drawn from VDD; ngspice
* writes its raw file after the transient,
* with point 9 given the time of point 7.
* Run as `ngspice -b raw_time_falls.sp` in a folder of its own; it writes out.raw there.
Vdd vdd 0 1.2
Isink vdd 0 pwl(0 0 1n 1m 2n 0 3n 0)
Vvv vvdd 0 pwl(0 1.18 3n 1.19)
.control
set filetype=binary
tran 10p 3n 0 100p
let time[9] = time[7]
write out.raw i(vdd) v(vvdd)
.endc
.end
