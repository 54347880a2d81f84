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
save v(xcol.sump) v(xcol.sumn)
save @n.xcol.xamp.xota.xnc1.nsg13_lv_nmos[vds] @n.xcol.xamp.xota.xnc1.nsg13_lv_nmos[vdss]
save @n.xcol.xamp.xota.xnc2.nsg13_lv_nmos[vds] @n.xcol.xamp.xota.xnc2.nsg13_lv_nmos[vdss]
save @n.xcol.xamp.xota.xnk1.nsg13_lv_nmos[vds] @n.xcol.xamp.xota.xnk1.nsg13_lv_nmos[vdss]
save @n.xcol.xamp.xota.xnk2.nsg13_lv_nmos[vds] @n.xcol.xamp.xota.xnk2.nsg13_lv_nmos[vdss]
tran 0.2n $&t_stop
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vocm = v(xcol.vocm)
let smp = v(smp)
let rd0 = v(xcol.rd0)
let rd1 = v(xcol.rd1)
let rd2 = v(xcol.rd2)
let vra = v(xcol.vra)
let sumcm = (v(xcol.sump) + v(xcol.sumn)) / 2

* CASCODE MARGINS
* Vds over Vdsat in volts, from PSP's operating-point values, which ngspice saves at every step
let xnc1 = @n.xcol.xamp.xota.xnc1.nsg13_lv_nmos[vds] - @n.xcol.xamp.xota.xnc1.nsg13_lv_nmos[vdss]
let xnc2 = @n.xcol.xamp.xota.xnc2.nsg13_lv_nmos[vds] - @n.xcol.xamp.xota.xnc2.nsg13_lv_nmos[vdss]
let xnk1 = @n.xcol.xamp.xota.xnk1.nsg13_lv_nmos[vds] - @n.xcol.xamp.xota.xnk1.nsg13_lv_nmos[vdss]
let xnk2 = @n.xcol.xamp.xota.xnk2.nsg13_lv_nmos[vds] - @n.xcol.xamp.xota.xnk2.nsg13_lv_nmos[vdss]

set wr_singlescale
set wr_vecnames
wrdata settle.dat vout vcm vocm smp rd0 rd1 rd2 vra sumcm xnc1 xnc2 xnk1 xnk2
.endc
.end
