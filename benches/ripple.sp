KURSA column: 20 mV square supply ripple at 20 MHz against a clean supply
.include benches/dut.inc
.include tests/cases/ripple_pattern.inc

* SUPPLY
* 20 MHz square, 1 ns edges; phase moves the edges against CLK (rising at 5 ns)
.param ripple=0 phase=0
VSUP vsup 0 pulse({vdd - ripple/2} {vdd + ripple/2} {phase} 1n 1n 24n 50n)
RSUP vsup avdd 0.5

.include benches/settled_start.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(smp)

* CLEAN, THEN EDGES ON: SAMPLING, TRANSFER START, 2 NS BEFORE THE STROBE, 2 NS BEFORE BP OPENS
set run = 0
foreach edge 0 4.7e-9 21.5e-9 15.2e-9 2.7e-9
  if $run > 0
    alterparam ripple=0.02
  end
  alterparam phase=$edge
  reset
  tran 1n $&t_stop
  let vout = v(outp) - v(outn)
  let smp = v(smp)
  wrdata ripple{$run}.dat vout smp
  let next = $run + 1
  set run = "$&next"
end
.endc
.end
