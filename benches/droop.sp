KURSA column: +300 mV held 1 us with the write bus at -300 mV, against one clock of hold
.include benches/dut.inc
.include benches/start.inc
.include benches/player.inc
.include tests/cases/droop_pattern.inc

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup avdd 0.5

.control
set num_threads=1
save v(outp) v(outn) v(smp) v(xcol.vocm) v(rdany)
save v(xcol.xarr.xc1_plbp) v(xcol.xarr.xc1_plbn)
tran 1n $&t_stop 0 2n
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vocm = v(xcol.vocm)
let smp = v(smp)
let rdany = v(rdany)
let hold = 0 * vout + t_hold
let plbp = v(xcol.xarr.xc1_plbp)
let plbn = v(xcol.xarr.xc1_plbn)
set wr_singlescale
set wr_vecnames
wrdata droop.dat vout vcm vocm smp rdany plbp plbn hold
.endc
.end
