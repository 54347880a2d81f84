KURSA column: zero input into every cell, read back, pedestal spread
.include benches/dut.inc
.include benches/start.inc
.include benches/player.inc
.include tests/cases/pedestal_pattern.inc

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup avdd 0.5

* TIME STEP
* Every read here is the same zero-input operation, so the spread is insensitive to the
* time step's charge and relative tolerances: the looser charge tolerance cuts its time points
* by a third and the relative one its iterations further. doc/ci_budget.rst compares them with
* the configuration's own at tt and ss_cold.
.options chgtol=1e-13 reltol=5e-3

.control
set num_threads=1
save v(outp) v(outn) v(smp) v(xcol.vocm) v(rdany)
tran 1n $&t_stop 0 2n
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vocm = v(xcol.vocm)
let smp = v(smp)
let rdany = v(rdany)
set wr_singlescale
set wr_vecnames
wrdata pedestal.dat vout vcm vocm smp rdany
.endc
.end
