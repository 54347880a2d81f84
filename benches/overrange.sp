KURSA column: a pulse at twice full scale in one 3-cell read, then an in-range read, with and without the pulse
.include benches/dut.inc
.include benches/start.inc
.include benches/player.inc
.include tests/cases/overrange_pattern.inc

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup avdd 0.5

* PULSE HEIGHT
* The reference record is a second transient with the pulse at zero, from the same settled
* start. One longer record with a clean pass ahead of the pulse took 17% fewer iterations at
* ss_cold, but its two in-range reads differed by 0.24 mV with no pulse at all.
.param overrange=1

* TIME STEP
* The configuration's own tolerances are kept. At ss_cold reltol=5e-3 moved the figure from
* 0.19 to 0.38 mV, and chgtol=1e-13 on top of it read the first pulse cell 230 mV high.

.control
set num_threads=1
save v(outp) v(outn) v(smp) v(xcol.vocm) v(rdany) v(shp_p) v(shp_n)
set wr_singlescale
set wr_vecnames

* WITH THE PULSE
tran 1n $&t_stop 0 2n
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vocm = v(xcol.vocm)
let smp = v(smp)
let rdany = v(rdany)
let vinp = v(shp_p)
let vinn = v(shp_n)
wrdata overrange.dat vout vcm vocm smp rdany vinp vinn

* WITHOUT
alterparam overrange=0
reset
tran 1n $&t_stop 0 2n
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vocm = v(xcol.vocm)
let smp = v(smp)
let rdany = v(rdany)
let vinp = v(shp_p)
let vinn = v(shp_n)
wrdata reference.dat vout vcm vocm smp rdany vinp vinn
.endc
.end
