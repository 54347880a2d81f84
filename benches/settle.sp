KURSA column: full-scale reads with a 200 ns transfer, settling at 20 ns
.include benches/dut.inc
.include tests/cases/settle_pattern.inc

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup avdd 0.5

.include benches/settled_start.inc

.control
set num_threads=1
save v(outp) v(outn) v(xcol.rd0) v(xcol.rd1) v(xcol.vra) v(xcol.sump) v(xcol.sumn)
tran 0.2n $&t_stop
let vout = v(outp) - v(outn)
let rd0 = v(xcol.rd0)
let rd1 = v(xcol.rd1)
let vra = v(xcol.vra)
let sumcm = (v(xcol.sump) + v(xcol.sumn)) / 2
set wr_singlescale
set wr_vecnames
wrdata settle.dat vout rd0 rd1 vra sumcm
.endc
.end
