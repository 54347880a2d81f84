KURSA column: zero input into every cell, read back, pedestal spread
.include benches/dut.inc
.include tests/cases/pedestal_pattern.inc

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup avdd 0.5

* SETTLED START
* The CMFB's control node has no DC path, so the benches start it at the replica level
* (VCMB, 0.365 V at tt) with the outputs at VOCM, as after many refresh periods.
.ic v(xcol.cmc)=0.365 v(outp)=0.55 v(outn)=0.55

.control
set num_threads=1
save v(outp) v(outn) v(smp)
tran 1n $&t_stop
let vout = v(outp) - v(outn)
let smp = v(smp)
set wr_singlescale
set wr_vecnames
wrdata pedestal.dat vout smp
.endc
.end
