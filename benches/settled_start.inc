* SETTLED START
* The CMFB's control node has no DC path. A 1 GOhm start resistor gives it one, and its
* source is set where the output common mode sits at VOCM at DC. Its time constant, 0.17 ms,
* is far beyond any bench. The pattern's lead-in then refreshes the CMFB into its switched
* steady state, and the measurement rejects any read whose common mode is still off VOCM,
* so a search that finds nothing leaves the source at 0.4 V and only slows the start.
VSTART start 0 0.4
RSTART xcol.cmc start 1g

.control
save v(outp) v(outn) v(xcol.vocm)
let coarse_level = -1
let fine_level = -1
let start_level = -1

* COARSE, FINE AND FINEST SWEEP
* The output common mode moves about 100 mV for 1 mV of start level, so the last sweep's
* steps are 20 uV.
* Both coarse sweeps start near every corner's level, because far from it the operating
* point fails to converge at ss_cold.
dc vstart 0.42 0.22 -20m
let offset = (v(outp) + v(outn)) / 2 - v(xcol.vocm)
meas dc coarse_level when offset=0
if ( coarse_level < 0 )
  dc vstart 0.42 0.72 20m
  let offset = (v(outp) + v(outn)) / 2 - v(xcol.vocm)
  meas dc coarse_level when offset=0
end
if ( coarse_level > 0 )
  let low = coarse_level - 20m
  let high = coarse_level + 20m
  dc vstart $&low $&high 1m
  let offset = (v(outp) + v(outn)) / 2 - v(xcol.vocm)
  meas dc fine_level when offset=0
end
if ( fine_level > 0 )
  let low = fine_level - 1m
  let high = fine_level + 1m
  dc vstart $&low $&high 20u
  let offset = (v(outp) + v(outn)) / 2 - v(xcol.vocm)
  meas dc start_level when offset=0
end
if ( start_level > 0 )
  alter vstart dc = $&start_level
end
destroy all
.endc
