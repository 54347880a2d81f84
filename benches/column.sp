KURSA column: 32-level pattern written and read back in 1-cell and 3-cell modes
.include benches/dut.inc
.include benches/start.inc
.include benches/logic.inc
.include tests/cases/column_pattern.inc

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup avdd 0.5

* CLOCK
VCK clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 12.3n 25n)

.csparam supply={vdd}

* TIME STEP
* Every read is held to 15 mV, and the INL moved by 0.1% of its limit with a relative
* tolerance five times the default (doc/ci_budget.rst).
.options reltol=5e-3

.control
set num_threads=1
save v(outp) v(outn) v(smp) v(xcol.vocm) v(rdany) v(ra0) v(ra1) v(ra2) v(ra3) v(ra4) v(error) i(vsup)
save v(xcol.bp0) v(xcol.wrn0) v(xcol.bp1) v(xcol.wrn1) v(xcol.rst)
tran 0.5n $&t_stop 0 2n
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vocm = v(xcol.vocm)
let rdany = v(rdany)
let raddr = (v(ra0) + 2*v(ra1) + 4*v(ra2) + 8*v(ra3) + 16*v(ra4)) / supply
let smp = v(smp)
let err = v(error)
let rst = v(xcol.rst)
let bp0 = v(xcol.bp0)
let wrn0 = v(xcol.wrn0)
let bp1 = v(xcol.bp1)
let wrn1 = v(xcol.wrn1)
set wr_singlescale
set wr_vecnames
wrdata column.dat vout vcm vocm rdany smp raddr err rst bp0 wrn0 bp1 wrn1
meas tran supply_a avg i(vsup) from=100n to=$&t_stop
let power_mw = -supply_a * supply * 1000
print power_mw
.endc
.end
