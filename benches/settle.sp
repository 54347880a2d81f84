KURSA column: a normal read, then full-scale reads with a 200 ns transfer
.include benches/dut.inc
.include benches/start.inc
.include benches/player.inc
.include tests/cases/settle_pattern.inc

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup avdd 0.5

.control
set num_threads=1
save v(outp) v(outn) v(smp) v(xcol.vocm) v(xcol.rd0) v(xcol.rd1) v(xcol.rd2) v(xcol.vra)
tran 0.2n $&t_stop
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vocm = v(xcol.vocm)
let smp = v(smp)
let rd0 = v(xcol.rd0)
let rd1 = v(xcol.rd1)
let rd2 = v(xcol.rd2)
let vra = v(xcol.vra)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vout vcm vocm smp rd0 rd1 rd2 vra
.endc
.end
