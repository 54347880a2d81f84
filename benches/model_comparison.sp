KURSA column: shaped pulses read at random latencies, for the model's comparison
.include benches/dut.inc
.include benches/start.inc
.include benches/logic.inc
.include tests/cases/model_comparison_pattern.inc

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup avdd 0.5

* CLOCK
VCK clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 12.3n 25n)

.csparam supply={vdd}

* TIME STEP
* As in the column bench, five times the default relative tolerance
.options reltol=5e-3

.control
set num_threads=1
save v(outp) v(outn) v(smp) v(xcol.vocm) v(rdany) v(ra0) v(ra1) v(ra2) v(ra3) v(ra4) v(error)
tran 0.5n $&t_stop 0 2n
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vocm = v(xcol.vocm)
let rdany = v(rdany)
let raddr = (v(ra0) + 2*v(ra1) + 4*v(ra2) + 8*v(ra3) + 16*v(ra4)) / supply
let smp = v(smp)
let err = v(error)
set wr_singlescale
set wr_vecnames
wrdata model_comparison.dat vout vcm vocm rdany smp raddr err
.endc
.end
