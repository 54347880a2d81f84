* SETTLED START
* In the operating point this source holds the output common mode at VOCM through the CMFB's
* control node, where the CMFB's switched steady state puts it, and it carries nothing from
* the first time step on. The CMFB then refreshes for a few clocks before the first write,
* and the measurement rejects any read whose common mode sits more than 5 mV from VOCM.
BSTART 0 xcol.cmc i=(time <= 0) ? 1m*((v(outp) + v(outn))/2 - v(xcol.vocm)) : 0

* SOLVER
* KLU orders the matrix once for good; the operating point goes straight to gmin stepping,
* where the plain Newton start failed in every whole-column bench. doc/ci_budget.rst
* compares both.
.options klu noopiter
