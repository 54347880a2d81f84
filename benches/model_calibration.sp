KURSA column: block runs for the model, levels, ramps and long holds
.include benches/dut.inc
.include benches/start.inc
.include benches/player.inc
.include tests/cases/model_calibration_pattern.inc

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup avdd 0.5

* TIME STEP
* As in the column bench, five times the default relative tolerance
.options reltol=5e-3

.control
set num_threads=1
save v(outp) v(outn) v(smp) v(xcol.vocm) v(rdany)
tran 0.5n $&t_stop 0 2n
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vocm = v(xcol.vocm)
let smp = v(smp)
let rdany = v(rdany)
set wr_singlescale
set wr_vecnames
wrdata model_calibration.dat vout vcm vocm smp rdany
.endc
.end
