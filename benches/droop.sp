KURSA column: +300 mV held 1 us with the write bus at -300 mV, against one clock of hold
.include benches/dut.inc
.include tests/cases/droop_pattern.inc

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup avdd 0.5

.include benches/settled_start.inc

.control
set num_threads=1
save v(outp) v(outn) v(smp) v(xcol.xarr.xc1.plbp) v(xcol.xarr.xc1.plbn) v(xcol.xarr.xc1.plap) v(xcol.xarr.xc1.plan)
tran 1n $&t_stop
let vout = v(outp) - v(outn)
let smp = v(smp)
let hold = 0 * vout + t_hold
let plbp = v(xcol.xarr.xc1.plbp)
let plbn = v(xcol.xarr.xc1.plbn)
let plap = v(xcol.xarr.xc1.plap)
let plan = v(xcol.xarr.xc1.plan)
set wr_singlescale
set wr_vecnames
wrdata droop.dat vout smp plbp plbn plap plan hold
.endc
.end
