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
 IREF ─► kursa_bias ─► IBUF, IAMP, VCMS, VRA, VSR            kursa_amp ─► VCMB, VOCM ─► kursa_cmfb
 CLK ─► kursa_drivers ─► CLKL ─► kursa_pointer (SystemVerilog) ─► selects ─► kursa_drivers ─► BP, WR, WRN, RD, RST, SMP
```

## Results

The figures below come from `signoff run signoff/kursa_array.toml` and `signoff run
signoff/kursa.toml` on the sources of commit 26a34ac (42.3 minutes, 251.4 core-minutes on this
host, doc/ci_budget.rst). Its circuit is that of commit c6cc53b, and every figure but the noise
rows equals the single-bench runs of c6cc53b and the whole run of 9d570f9 to the last digit
printed. The noise rows come from the noise bench on the column's own capacitances. The
"Before" column gives the whole run of 38e302b, with the first cut's amplifier. In the source
column, "extracted array" means the bench simulated kursa_array as extracted from its layout
(Magic, capacitance only) with the other blocks as schematics with estimated wire loads and
junction areas; "schematic" means a bench of blocks that stay schematics; "model" means the
real-number model against a short transistor column with the extracted array. doc/datasheet.rst
gives every row's minimum, typical and maximum over the corners.

| Row | Limit | tt | Worst corner | Before, 38e302b | Source | Status |
|---|---|---|---|---|---|---|
| Pedestal rms over 32 cells, 3 samples | 0.5 mV | 0.147 mV (sample 3) | 0.225 mV (ff_hot, sample 2) | 0.204 mV (ff_hot) | extracted array | met |
| Pedestal rms, stretch | 0.2 mV | 0.147 mV | 0.225 mV (ff_hot, sample 2) | 0.204 mV | extracted array | printed, over at ff_hot |
| Ripple error, 3 samples | 1 mV | 1.11 mV (sample 1) | 1.34 mV (fs_hot, sample 1) | 0.96 mV (fs_hot); no figure at ss_cold and sf_cold | extracted array | open, on signoff/pending; met at ff_hot only |
| Write-read INL | 3 mV | 1.25 mV | 1.51 mV (ss_cold) | 2.48 mV (ss_cold) | extracted array | met |
| Read settling at 20 ns | 0.2% | 0.009% | 0.117% (ss_cold) | 0.33% (ss_cold) | extracted array | met |
| Read settling, designed margin | 0.16% | 0.009% | 0.117% (ss_cold) | | extracted array | met |
| Read settling at the strobe, 21.5 to 23.0 ns after RD | | 0.001% | 0.084% (ss_cold) | 0.21% (ss_cold) | extracted array | printed |
| Droop over 1 us at 85 C; dominated by a full-scale write-bus step's coupling into the short-hold read, not the hold, so a read whose transfer meets such a step moves by up to about this | 1 mV | 0.83 mV | 0.92 mV (fs_hot) | 1.41 mV (ss_cold) | extracted array | met |
| Input-referred noise, .noise and kT/C estimate | 400 uV | 362.8 uV | 418.4 uV (ff_hot), 401.2 uV (fs_hot); 423.3 uV at ff, 1.08 V, 85 C, best-case passives (doc/crossings.rst) | 388 uV (ff_hot), on nominal capacitances | extracted array | open, on signoff/pending |
| Noise, designed margin | 360 uV | 362.8 uV | 418.4 uV (ff_hot) | | extracted array | open, on signoff/pending |
| Power at tt | 1.8 mW | 1.56 mW | | 1.37 mW | extracted array | met |
| Power, designed margin | 1.6 mW | 1.56 mW | | | extracted array | met |
| Column, reads off the transfer line by more than 15 mV | 0 | 0 of 34 | 0 at every corner | 0 | extracted array | met |
| Differential loop phase margin | 60 deg | 87.8 deg | 86.7 deg (ff_hot) | 85.2 deg | schematic | met |
| Common-mode loop phase margin | 45 deg | 57.6 deg | 54.7 deg (sf_cold) | 59.3 deg | schematic | met |
| Start-up after a 1 us supply ramp | 2 us | 0.95 us | 1.06 us (ss_cold) | 0.26 us | extracted array | met |
| Cascode headroom at full-scale output | 30 mV | 35.4 mV | 32.0 mV (sf_cold); 30.5 mV at ff, 1.08 V, 85 C | -11.0 mV (ss_cold) | schematic | met |
| Next read after a 3-cell read at twice full scale | 1 mV | 0.02 mV | 0.24 mV (ss_cold) | | extracted array | met |
| Cell write and read common modes apart | 20 mV | 1.7 mV | 8.1 mV (ff_hot) | | schematic | met |
| R_MRA + R_MRB, gates at VDD | 1.5 kOhm | 0.61 kOhm | 1.39 kOhm (ss_cold) | 3.79 kOhm (ss_cold, design review) | schematic | met |
| R_MB, gate at VDD | 1 kOhm | 0.34 kOhm | 0.92 kOhm (ss_cold) | 1.52 kOhm | schematic | met |
| RD closed to the end of SMP | 20 ns | 22.3 ns | 21.2 ns (ss_cold) | 21.2 ns | schematic | met |
| Slowest gate-line edge | 0.3 ns | 0.20 ns | 0.25 ns (ss_cold) | 0.27 ns | schematic | met |
| Write buffer gain | 0.98 | 0.989 | 0.986 (ss_cold) | 0.986 | schematic | met |
| Array: P-to-N difference of a cell's effective sampling capacitance | 0.02% | 0.0008% | 0.0009% (ff_hot) | 0.0008% | extracted array | met |
| Array: DRC errors, LVS | 0, match | | | | layout | met |
| Model against the transistor column, worst read | 1 mV | 0.40 mV | row at tt | 0.48 mV | model | met |
| Column gain, from the model's block runs | 0.98 to 1.02 | 1.0039 | row at tt | 1.0038 | extracted array, model's block runs | met |
| Logic bench around the model, failed checks | 0 | 0 of 173,875 | | 0 | logic, Icarus | met |
| Unknown outputs after reset, 256 releases | 0 | 0 | | 0 | logic, Icarus | met |
| Flow: worst setup slack, slow and fast, 5% derate | 0 ns | | 0.498 ns | 0.498 ns | routed logic, OpenSTA | met |
| Flow: worst hold slack | 0 ns | | 0.161 ns (fast) | 0.161 ns | routed logic, OpenSTA | met |
| Flow: routing DRC and antenna violations | 0 | | 0 | 0 | routed logic | met |

The array rows come from `signoff run signoff/kursa_array.toml` on the sources of 26a34ac,
which also prints the write-bus coupling into the summing nodes, -0.72 fF at tt and down to
-1.10 fF at ff_hot (doc/layout.rst). The whole run's table (build/signoff/kursa/spec/table.md of a CI
run) gives every row at every corner. doc/crossings.rst gives the blocks' shortest benches at the crossings of
process, supply, temperature and passives.

The noise estimate runs the whole column with the extracted array and every gate line at a
static level, at the corner's own capacitances, which it measures by AC. It adds three terms,
each from .noise over 10 kHz to 100 GHz. The sampling term is kT/C of the written cell on each
side and the noise that the follower puts on its plates. The reset term is the charge frozen on
the summing nodes when RST opens, (C_sum V_sum - Cf V_out)/Cf, with the output short and the
amplifier. The transfer term is the output with a cell read, in which the currents into the
summing nodes (the off switches, gate leakage and junction currents) are weighted by
4 sin^2(pi f T) over the 23.7 ns from RST opening to the strobe, because the reset clears
them. Every term is referred to the input through the follower's gain and a read gain of one.
ngspice has no periodic noise analysis, so the figure is an estimate from .noise and kT/C.

Every bench that plays the logic takes its selects, XFER and VALID from flops clocked by the
drivers' own CLKL. Each whole-column bench but startup holds the output common mode at VOCM
in its operating point (benches/start.inc) and refreshes the CMFB for 4 clocks before its
first write (the column bench writes 12 unread samples instead). The measurement rejects a
run in which any read's output common mode lies more than 5 mV from VOCM, or in which RD
closes other than once before a read's strobe. Only the overrange bench's reads past full
scale are exempt from the common-mode check, because the output range clips them.

The whole-column benches solve with KLU, and the pedestal and column benches run with a
relative tolerance of 5e-3 instead of 1e-3, which moved their figures by at most 1.3% of the
limits at tt and ss_cold. On the schematic array at ff_hot the INL read 0.34 mV, against
0.45 mV at the default tolerance and 0.48 mV at 5e-4; doc/ci_budget.rst gives every
comparison. These comparisons were made before the layout and were not repeated on the
extracted array.

## Set-up

Two commands do all the set-up on a fresh machine of this project's kind (ngspice 45 with
d_cosim, Icarus Verilog, Yosys, KLayout with the kit's PCells, Magic, Netgen and the IHP SG13G2
kit under `$PDK_ROOT`):

| Command | What it does |
|---|---|
| `make column` | builds the logic, the bench inputs and the array's layout, then runs the column bench at the typical corner |
| `make test` | installs pytest if it is missing, then runs the project's own tests beside `signoff run signoff/kursa_array.toml` and `signoff run signoff/kursa.toml` |

`make test` is what `.ci/run` calls. It also installs matplotlib, which the datasheet's plot
script and its tests import. Three targets run outside CI:

| Command | What it does | Record |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives that the locked corners leave out | doc/crossings.rst |
| `make model-records` | the model bench at every corner, the model's transfer over 601 levels with each corner's parameters, and the logic bench over 10^5 triggers | doc/model_records.rst |
| `make plots` | the column, pedestal and settle benches whose records doc/plots.py draws for the datasheet | doc/*.png |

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
| kursa_amp | spice/kursa_amp.sp | SUMP SUMN OUTP OUTN RST RSTB CMC VCMB VOCM IB VSR VDD VSS |
| kursa_cmfb | spice/kursa_cmfb.sp | OUTP OUTN CMC VOCM VCMB RST RSTB VDD VSS |
| kursa_bias | spice/kursa_bias.sp | IREF IBUF IAMP VCMS VRA VSR VDD VSS |
| kursa_column | spice/kursa_column.sp | INP INN OUTP OUTN SMP IREF CLK CLKL XFER VALID WSEL0-31 WSELN0-31 RSELN0-31 AVDD VSS |
| kursa_pointer | rtl/kursa_pointer.sv | clk rst_n trigger latency[4:0] three_cell wsel[31:0] wsel_n[31:0] rsel_n[31:0] xfer valid error read_address[4:0] |

Ports that differ from the plan, and why:

| Port | Change | Reason |
|---|---|---|
| kursa_array WRN0-31 | added | MW is a PMOS, so its gate line is active low, and the dummy on plate A takes the complement WR |
| kursa_amp VCMB | output of the amplifier, not of kursa_bias | it is a replica of the amplifier's own CMFB-controlled source and must track its current density |
| kursa_amp VOCM | output of the amplifier, not of kursa_bias | it is the centre of the amplifier's own output range, taken from followers on its replica's cascode gate and on VCP, filtered |
| kursa_bias IBUF, IAMP | named current outputs | each sinks 10 uA from the buffer's or the amplifier's own bias diode |
| kursa_drivers WSEL, WSELN, RSELN, XFER, VALID, CLKL | the logic's selects and phases | the drivers combine one-hot selects with their own phase windows, and clock the logic with CLKL, which rises about 2.8 ns after CLK and falls about 0.7 ns after it at tt, so every select changes inside a blanking window |
| kursa_column SMP | added | the next stage's sampling strobe, VALID and CLK, which ends before RD opens and before RST closes |
| kursa_column AVDD | supply renamed | on an instance line of about 100 nodes, ngspice's parameter substitution turns a node named like the parameter vdd into a new node |

## Cell array layout

kursa_array is drawn by `layout/kursa_array.py` with the kit's PCells (`make layout`, part of
`make all`): 32 cells and a dummy cell at each end in one column, 68.0 um by 986.0 um
(67,048 um^2). Each cell's four 200 fF units sit in a cross-quad, P upper left and lower
right, and the two sides' switches, buses and plate wiring are mirrored about the column's
axis. `signoff run signoff/kursa_array.toml` checks it on its own: DRC with the kit's KLayout
deck, LVS against spice/kursa_array.sp, Magic's capacitance extraction, the P-to-N difference
of a cell's effective sampling capacitance from a short bench of the extracted array, and a
planted layout fault. Every whole-column bench simulates the extracted array. doc/layout.rst
gives the floorplan, the checks and the wiring capacitance of each net.

![Lower end of the column: dummy cell and the first two cells](doc/kursa_array_layout.png)

## Timing of a clock period

CLK runs at 40 MHz. Times are at tt from the drivers bench; only their order and the read
window must hold at every corner, and the drivers bench checks both.

| Edge | Time |
|---|---|
| BP of the sampling cell low (sampling instant) | CLK rise + 0.45 ns |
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

The logic's own bench, benches/logic_tb.sv, runs kursa_pointer around the column model in
Icarus. Every sample carries its own input level, and every read is checked against the
sample written at its clock, over the design review's trigger sequences (first clock after
reset, latencies 0, 1 and 29 to 31, reserved cells ahead of the write pointer, overlapping
3-cell windows, a full queue) and a fixed-seed random stream of 15,000 clocks. A second bench
releases reset 256 times, from every state of the inputs, and counts any X or Z on an output.
benches/logic.sh runs both as the command bench `logic`; tests/rtl runs the first again on
yosys' generic gates. flow/run.sh takes the logic through the kit's OpenROAD flow and times
it at the slow and fast corners with a 5% derate, as the command bench `flow`.

## Model

model/kursa_column.sv is a real-number model of the column with the pointer's ports. Each
cell holds the input difference delayed by the write path at its CLK rise and drifts at the
held rate, and a read returns gain * v + cubic * v^3 plus the cell's pedestal. The model
bench, benches/model.py, takes every parameter from its own block runs of the whole column at
the corner (a pedestal read of the 32 cells and a calibration pattern of levels, pulse edges
and long holds), then reads the same shaped pulses at random latencies and modes on the
transistor column and in the model and prints the worst difference. doc/model_records.rst
gives its parameters and agreement at every corner.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| drivers_wr_phase_early_tap | the WR phase gate takes the delay line's early tap | sampling_order at every corner |
| array_plate_a_via_missing | a missing Via4 under the upper units' bottom plates | LVS of the array |
| buffer_follower_body_on_supply | the followers' bodies tied to the supply | buffer_gain at every corner, and column_gain, the gain that the model takes from its block runs (0.868 against 1.0038 at tt) |
| logic_latency_off_by_one | the trigger asks for the sample one clock older | logic_bench |

Each patch in tests/faults begins with a line saying that it is a deliberate test bug; the
sign-off applies it to a copy.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file |
| layout/ | the array's layout script and the script of its picture |
| rtl/ | the pointer logic, its d_cosim top and its make rules |
| benches/ | ngspice decks, the measurement code that turns their records into figures, and the generator of their inputs |
| model/ | the real-number model of the column |
| flow/ | the logic's script, configuration and SDC for the kit's OpenROAD flow |
| tests/ | tests of the measurement code; tests/rtl holds the d_cosim smoke deck and the gate-level run of the logic bench; tests/cases holds the bench inputs that benches/make_pattern.py generates; tests/faults holds the planted faults |
| signoff/ | the configuration, the copy of the locked limits and the list of open items |
| crossings/ | the configuration and make rules of the crossings that run outside CI |
| doc/ | datasheet and its plot scripts, design review, design notes, model records, layout, CI budget, crossings |
