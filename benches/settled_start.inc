* SETTLED START
* The CMFB's control node has no DC path. A 1 GOhm start resistor gives it one, and its
* source is set where the output common mode sits at VOCM, as after many refresh periods.
* Its time constant, 0.17 ms, is far beyond any bench.
VSTART start 0 0.4
RSTART xcol.cmc start 1g

.control
save v(outp) v(outn) v(xcol.vocm)
let coarse_level = -1
let start_level = -1

* COARSE, THEN FINE SWEEP
dc vstart 0.2 0.7 20m
let offset = (v(outp) + v(outn)) / 2 - v(xcol.vocm)
meas dc coarse_level when offset=0
if ( coarse_level > 0 )
  let low = coarse_level - 20m
  let high = coarse_level + 20m
  dc vstart $&low $&high 0.5m
  let offset = (v(outp) + v(outn)) / 2 - v(xcol.vocm)
  meas dc start_level when offset=0
end
if ( start_level > 0 )
  alter vstart dc = $&start_level
else
  echo "error: no start level puts the output common mode at VOCM"
end
destroy all
.endc
