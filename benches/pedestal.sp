KURSA column: zero input into every cell, read back, pedestal spread
.include benches/dut.inc
.include benches/logic.inc
.include tests/cases/pedestal_pattern.inc

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5

* CLOCK
VCK clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 12.3n 25n)

.csparam supply={vdd}
.control
set num_threads=1
save v(outp) v(outn) v(smp) v(ra0) v(ra1) v(ra2) v(ra3) v(ra4) v(error)
tran 0.2n $&t_stop
let vout = v(outp) - v(outn)
let raddr = (v(ra0) + 2*v(ra1) + 4*v(ra2) + 8*v(ra3) + 16*v(ra4)) / supply
let smp = v(smp)
let err = v(error)
set wr_singlescale
set wr_vecnames
wrdata pedestal.dat vout smp raddr err
.endc
.end
