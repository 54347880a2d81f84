KURSA column: zero input into every cell, read back, pedestal spread
.include benches/dut.inc
.include tests/cases/pedestal_pattern.inc

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup avdd 0.5

.include benches/settled_start.inc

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
