KURSA column: 20 mV square supply ripple at 20 MHz against a clean supply
.include benches/dut.inc
.include benches/start.inc
.include benches/player.inc
.include tests/cases/ripple_pattern.inc

* SUPPLY
* The pattern's VSUP is clean for the first pass and then carries the ripple, its edges at
* one phase of the clock a pass
RSUP vsup avdd 0.5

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
wrdata ripple.dat vout vcm vocm smp rdany
.endc
.end
