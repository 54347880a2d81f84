# KURSA

KURSA is a fully differential 40 MS/s analog pipeline column for a silicon-strip readout
chip, on IHP SG13G2 (sg13_lv MOS, cap_cmim, 1.2 V). A pair of PMOS source followers writes
the shaper output into 32 differential cells of 400 fF with bottom-plate sampling. On a
trigger, one cell or three consecutive cells are read at 20 MHz through a folded-cascode
charge amplifier onto 400 fF feedback capacitors, which drives the next stage's 1 pF per
side directly.

Each cell stores its sample differentially. In each cell and on each side, an NMOS switch
(BP) ties plate B, the plate facing the amplifier, to VCMS and opens first, so the sampling
instant and its charge injection do not depend on the signal. The PMOS write switch (WR)
opens about 1 ns later, and a half-size dummy on plate A takes back its channel charge. Both
sides share one BP, WR and RD line, so injection and supply noise stay common mode.

```
 shaper     kursa_buffer        kursa_array: 32 cells, P side shown           kursa_amp
 INP ─1k─► PMOS follower ─► WBP ─[MW]─ A ═|400f|═ B ─[MRB]─► SUMP ─► folded cascode ─► OUTP ─► 1 pF
 INN ─1k─► (body = source)  WBN        │   [dummy]   │              Cf 400 fF, reset    OUTN ─► 1 pF
                                      [MRA]         [MB]                  ▲
                                       │             │              kursa_cmfb
                                      VRA           VCMS
 IREF ─► kursa_bias ─► IBUF, IAMP, VCMS, VRA, VSR, VOCM
 CLK ─► kursa_drivers ─► CLKL ─► kursa_pointer (SystemVerilog) ─► selects ─► kursa_drivers ─► BP, WR, WRN, RD, RST, SMP
```

## Results

Every figure below comes from the schematics with estimated wire loads and junction areas.
Nothing here comes from an extracted layout or from the model, neither of which is built yet.
"Whole run" is one `.ci/run` (`signoff run signoff/kursa.toml`) from a fresh clone of commit
a4ebb7d, with an empty HOME; it took 27.9 minutes. The same benches took 31.0 minutes at
236261f on a slower host, so the 30-minute aim stays open on signoff/pending.

| Row | Limit | tt | Worst corner | Status | Run |
|---|---|---|---|---|---|
| Pedestal rms over 32 cells, 3 samples | 0.5 mV | 0.136 mV (sample 1) | 0.202 mV (ff_hot, sample 2) | met | whole run |
| Pedestal rms, stretch | 0.2 mV | 0.136 mV | 0.202 mV (ff_hot, sample 2) | printed, over by 0.9%; 0.199 mV in the whole run of 6474a49, before the pedestal bench's looser tolerance (doc/ci_budget.rst) | whole run |
| Ripple error, 3 samples | 1 mV | 0.86 mV (sample 3) | 1.01 mV (fs_hot, sample 2) | open: over the limit at fs_hot; ss_cold and sf_cold give no figure (the transfer-phase pass lifts the read common mode 5.1 to 5.7 mV above VOCM, the strobe-phase pass pulls it 5.3 to 8.7 mV below) | whole run |
| Write-read INL | 3 mV | 0.22 mV | 1.17 mV (ss_cold) | met | whole run |
| Read settling at 20 ns | 0.2% | 0.024% | 0.30% (ss_cold) | open; at most 0.083% at the other corners | whole run |
| Read settling at the strobe, 21.2 to 22.8 ns after RD | | 0.005% | 0.19% (ss_cold) | printed | whole run |
| Droop over 1 us at 85 C | 1 mV | 0.22 mV | 0.64 mV (ss_cold) | met | whole run |
| Input-referred noise, .noise and kT/C estimate | 400 uV | 343 uV | 388 uV (ff_hot) | met | whole run |
| Power at tt | 1.8 mW | 1.37 mW | | met | whole run |
| Column, reads off the transfer line by more than 15 mV | 0 | 0 of 34 | 0 at every corner | met | whole run |
| Differential loop phase margin | 60 deg | 86.9 deg | 85.2 deg (ff_hot) | met | whole run |
| Common-mode loop phase margin | 45 deg | 62.9 deg | 59.3 deg (sf_cold) | met | whole run |
| Start-up after a 1 us supply ramp | 2 us | 0.055 us | 0.21 us (ss_cold, sf_cold) | met | whole run |
| Cascode headroom at full-scale output | 30 mV | 45.5 mV | -11.0 mV (ss_cold) | open | whole run |
| RD closed to the end of SMP | 20 ns | 22.3 ns | 21.2 ns (ss_cold) | met | whole run |
| Write buffer gain | 0.98 | 0.989 | 0.986 (ss_cold) | met | whole run |
| Model, logic bench, flow | | | | not built | |

The whole run's table (build/signoff/kursa/spec/table.md of a CI run) gives every row at
every corner. doc/crossings.rst gives the blocks' shortest benches at the crossings of
process, supply, temperature and passives.

The noise estimate integrates the amplifier and read switches from 10 kHz to 10 GHz at the
output and the follower from 10 kHz to its write-path noise bandwidth, 1/(4RC), and adds the
sampling and reset kT/C terms. Every term is referred to the input through the follower's
gain and the closed-loop gain, both read from the circuit. ngspice has no periodic noise
analysis, so the figure is an estimate from .noise and kT/C.

Every bench that plays the logic takes its selects, XFER and VALID from flops clocked by the
drivers' own CLKL. Each whole-column bench but startup holds the output common mode at VOCM
in its operating point (benches/start.inc) and refreshes the CMFB for 4 clocks before its
first write (the column bench writes 12 unread samples instead). The measurement rejects a
run in which any read's output common mode lies more than 5 mV from VOCM, or in which RD
closes other than once before a read's strobe.

The whole-column benches solve with KLU, and the pedestal and column benches run with a
relative tolerance of 5e-3 instead of 1e-3, which moved their figures by at most 1.3% of the
limits at tt and ss_cold. At ff_hot the INL reads 0.34 mV, against 0.45 mV at the default
tolerance and 0.48 mV at 5e-4; doc/ci_budget.rst gives every comparison.

## Set-up

Two commands do all the set-up on a fresh machine of this project's kind (ngspice 45 with
d_cosim, Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`):

| Command | What it does |
|---|---|
| `make column` | builds the logic and the bench inputs, then runs the column bench at the typical corner |
| `make test` | installs pytest if it is missing, then runs the project's own tests beside `signoff run signoff/kursa.toml` |

`make test` is what `.ci/run` calls. `make crossings` runs each block's shortest bench at the
crossings of process, supply, temperature and passives that the locked corners leave out; it
is not part of CI, and doc/crossings.rst records its results.

The project needs the sign-off command `signoff`, which is installed on the machine and
tested on its own (`signoff help`). It runs the benches at the corners of the locked limits
file and holds each figure to the specification. The last line of its output is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of
open items in `signoff/pending`.

## Blocks

| Block | File | Ports |
|---|---|---|
| kursa_buffer | spice/kursa_buffer.sp | INP INN WBP WBN IB VDD VSS |
| kursa_array | spice/kursa_array.sp | WBP WBN SUMP SUMN VCMS VRA BP0-31 WR0-31 WRN0-31 RD0-31 VDD VSS |
| kursa_drivers | spice/kursa_drivers.sp | CLK XFER VALID WSEL0-31 WSELN0-31 RSELN0-31 CLKL BP0-31 WR0-31 WRN0-31 RD0-31 RST RSTB SMP VDD VSS |
| kursa_amp | spice/kursa_amp.sp | SUMP SUMN OUTP OUTN RST RSTB CMC VCMB IB VSR VDD VSS |
| kursa_cmfb | spice/kursa_cmfb.sp | OUTP OUTN CMC VOCM VCMB RST RSTB VDD VSS |
| kursa_bias | spice/kursa_bias.sp | IREF IBUF IAMP VCMS VRA VSR VOCM VDD VSS |
| kursa_column | spice/kursa_column.sp | INP INN OUTP OUTN SMP IREF CLK CLKL XFER VALID WSEL0-31 WSELN0-31 RSELN0-31 AVDD VSS |
| kursa_pointer | rtl/kursa_pointer.sv | clk rst_n trigger latency[4:0] three_cell wsel[31:0] wsel_n[31:0] rsel_n[31:0] xfer valid error read_address[4:0] |

Ports that differ from the plan, and why:

| Port | Change | Reason |
|---|---|---|
| kursa_array WRN0-31 | added | MW is a PMOS, so its gate line is active low, and the dummy on plate A takes the complement WR |
| kursa_amp VCMB | output of the amplifier, not of kursa_bias | it is a replica of the amplifier's own CMFB-controlled source and must track its current density |
| kursa_bias IBUF, IAMP | named current outputs | each sinks 10 uA from the buffer's or the amplifier's own bias diode |
| kursa_drivers WSEL, WSELN, RSELN, XFER, VALID, CLKL | the logic's selects and phases | the drivers combine one-hot selects with their own phase windows, and clock the logic with CLKL, which rises about 2.8 ns after CLK and falls about 0.7 ns after it at tt, so every select changes inside a blanking window |
| kursa_column SMP | added | the next stage's sampling strobe, VALID and CLK, which ends before RD opens and before RST closes |
| kursa_column AVDD | supply renamed | on an instance line of about 100 nodes, ngspice's parameter substitution turns a node named like the parameter vdd into a new node |

## Timing of a clock period

CLK runs at 40 MHz. Times are at tt from the drivers bench; only their order and the read
window must hold at every corner, and the drivers bench checks both.

| Edge | Time |
|---|---|
| BP of the sampling cell low (sampling instant) | CLK rise + 0.4 ns |
| WR of the sampling cell open | 1.1 ns later |
| CLKL rise, write selects move | CLK rise + 2.8 ns |
| next cell's BP closed, then its WR | CLK rise + 4.6 ns, + 5.0 ns |
| SMP low, the next stage samples | CLK fall + 0.14 ns |
| CLKL fall, XFER and read selects move | CLK fall + 0.7 ns |
| RD open | CLK fall + 1.4 ns |
| RST closed (reset period) or open (transfer period) | CLK fall + 1.4 to 1.5 ns |
| RD closed, in a transfer period | 1.45 ns after RST opens, CLK fall + 2.9 ns |

RD closes a poly RC delay after RST opens, taken from RST itself, so the order holds at every
corner, and the next stage samples 22.3 ns after RD closes at tt (21.2 ns at ss_cold, the
least of the five corners).

A read takes two clock periods, a reset period (RST high) and a transfer period (RD high).
The logic toggles XFER every clock whether or not a read is queued, so the amplifier and its
switched-capacitor CMFB are refreshed every two clocks while the column waits for a trigger.

## Logic

kursa_pointer advances the write pointer every clock and skips cells that hold a sample
awaiting readout. Each cell keeps the clock stamp of its sample. A trigger asks for the sample
taken `latency` clocks earlier, or three consecutive samples in 3-cell mode. It is accepted
only if every sample asked for is still intact in a cell that no other trigger holds, and the
queue of four triggers has room; otherwise it is dropped and `error` is high for one clock.
A sample at latency L is intact only if at most 31 - L cells were skipped since it was written.

In the column bench the logic runs in ngspice through d_cosim on Icarus, with one input and
one output vector, and its outputs reach the drivers through 200 Ohm. `make rtl` builds it.
The logic can't run an operating-point search before its transient, nor a transfer with the
clock stopped, so the other whole-column benches play the logic with flops clocked by the
drivers' own CLKL (benches/player.inc), through the same bridges and 200 Ohm.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file |
| rtl/ | the pointer logic, its d_cosim top and its make rules |
| benches/ | ngspice decks, the measurement code that turns their records into figures, and the generator of their inputs |
| tests/ | tests of the measurement code; tests/rtl holds the logic's Icarus benches; tests/cases holds the bench inputs that benches/make_pattern.py generates; tests/faults holds the planted faults |
| signoff/ | the configuration, the copy of the locked limits and the list of open items |
| crossings/ | the configuration and make rules of the crossings that run outside CI |
| doc/ | design review, design notes, CI budget, crossings |
