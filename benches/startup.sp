KURSA column: 1 us supply ramp with the clock running
.include benches/dut.inc
.include benches/player.inc
.include tests/cases/startup_pattern.inc

* SUPPLY
VSUP vsup 0 pwl(0 0 1u {vdd})
RSUP vsup avdd 0.5

* SOLVER
* KLU orders the matrix once for good (doc/ci_budget.rst)
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(xcol.vra) v(xcol.vcms) v(xcol.vsr) v(xcol.vocm) i(vsup) v(clk)
tran 1n $&t_stop
let vcm = (v(outp) + v(outn)) / 2
let vra = v(xcol.vra)
let vcms = v(xcol.vcms)
let vsr = v(xcol.vsr)
let vocm = v(xcol.vocm)
let isup = -i(vsup)
let clk = v(clk)
let ramp = 0 * vcm + t_ramp
set wr_singlescale
set wr_vecnames
wrdata startup.dat vcm vra vcms vsr vocm isup clk ramp
.endc
.end
