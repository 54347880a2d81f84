* SETTLED START
* The CMFB's control node has no DC path, so the benches start it at the replica level
* (VCMB, 0.365 V at tt) with the outputs at VOCM, as after many refresh periods.
.ic v(xcol.cmc)=0.365 v(outp)=0.55 v(outn)=0.55
