KURSA cell array alone: P-to-N match of the effective sampling capacitance

* TIMING AND LEVELS
* Each operation writes one cell and then reads it: BP high for the write window, WR 1 ns
* longer, RD from 2 ns after WR opens. Each measured cell gets two operations, at VA1 then VA2.
* Both windows are longer than the column's so that a write at 0.55 V settles at ss_cold;
* 45 ns windows move the figure by under 1e-5 %.
.param edge=0.2n write=30n gap=1n read=30n
.param op={write + gap + 2n + read + 2n}
.param va1=0.55 va2=0.85
.csparam va1={va1}
.csparam va2={va2}
.param t_step={2n + 12*op + 5n}
.csparam t_step={t_step}
.csparam t_stop={t_step + 30n}

* TIME STEP
* The default charge tolerance, 10 fC, is a tenth of the charge that a read moves, and
* leaves the figure 3e-5 % from a run at reltol 1e-5, chgtol 1e-17 and 50 ps steps.
* At 0.1 fC it stays within 5e-6 % of that run.
.options chgtol=1e-16

* SUPPLY AND REFERENCES
* The supply net is not called VDD because ngspice turns a node named like a
* parameter (vdd) into a floating '{vdd}' node on an instance line of about 100 nodes.
VSUP VDDA 0 {vdd}
* VCMS, VRA and the summing nodes sit at kursa_bias's levels at ss_cold.
VCMSS CMSS 0 0.36
RCMS CMSS VCMS 100
CCMS VCMS 0 10p
VRAS RAS 0 0.42
RRA RAS VRA 100
CRA VRA 0 10p

* WRITE BUSES
* Both sides at one level. It changes between operations, after RD has opened: in the
* extracted array a step during a read reaches the summing nodes through the idle cells'
* plates, and added 6 fF to the capacitance.
VBUS BUS 0 PULSE({va1} {va2} {op + 0.5n} 1n 1n {op - 1n} {2*op})
RBUSP BUSP WBP 300
RBUSN BUSN WBN 300

* BUS STEP
* After the last read, with every cell idle, the buses step 0.3 V apart, as a full-scale
* input change does while another cell is read.
VSTEPP BUSP BUS PWL(0 0 {t_step} 0 {t_step + 1n} 0.15)
VSTEPN BUSN BUS PWL(0 0 {t_step} 0 {t_step + 1n} -0.15)

* SUMMING NODES AND CHARGE METERS
* A capacitor on a copy of each source's current integrates it with the simulator's own
* weights. Trapezoids over the saved points (meas integ) are not that integration, and
* moved the capacitance by 1 fF with the step limit. The meters start from zero, since the
* 1 TOhm shunt would hold them at tens of volts, where meas keeps too few digits.
VSUMP SUMP 0 0.039
VSUMN SUMN 0 0.039
FQP QP 0 VSUMP 1
FQN QN 0 VSUMN 1
CQP QP 0 1p
CQN QN 0 1p
.ic v(qp)=0 v(qn)=0

* GATE LINES
.subckt bench_lines BP WR WRN RD start=0
VBP BPS 0 PULSE(0 {vdd} {start} {edge} {edge} {write - edge} {op} 2)
VWR WRS 0 PULSE(0 {vdd} {start} {edge} {edge} {write + gap - edge} {op} 2)
VWRN WRNS 0 PULSE({vdd} 0 {start} {edge} {edge} {write + gap - edge} {op} 2)
VRD RDS 0 PULSE(0 {vdd} {start + write + gap + 2n} {edge} {edge} {read - edge} {op} 2)
RBP BPS BP 200
RWR WRS WR 200
RWRN WRNS WRN 200
RRD RDS RD 200
.ends bench_lines

XL0 BP0 WR0 WRN0 RD0 bench_lines start={2n}
XL1 BP1 WR1 WRN1 RD1 bench_lines start={2n + 2*op}
XL15 BP15 WR15 WRN15 RD15 bench_lines start={2n + 4*op}
XL16 BP16 WR16 WRN16 RD16 bench_lines start={2n + 6*op}
XL30 BP30 WR30 WRN30 RD30 bench_lines start={2n + 8*op}
XL31 BP31 WR31 WRN31 RD31 bench_lines start={2n + 10*op}

* DEVICE UNDER TEST
* Idle cells have BP, WR and RD on ground and WRN on the supply.
XARR WBP WBN SUMP SUMN VCMS VRA
+ BP0 BP1 0 0 0 0 0 0 0 0 0 0 0 0 0 BP15 BP16 0 0 0 0 0 0 0 0 0 0 0 0 0 BP30 BP31
+ WR0 WR1 0 0 0 0 0 0 0 0 0 0 0 0 0 WR15 WR16 0 0 0 0 0 0 0 0 0 0 0 0 0 WR30 WR31
+ WRN0 WRN1 VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA WRN15
+ WRN16 VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA WRN30 WRN31
+ RD0 RD1 0 0 0 0 0 0 0 0 0 0 0 0 0 RD15 RD16 0 0 0 0 0 0 0 0 0 0 0 0 0 RD30 RD31
+ VDDA 0 kursa_array

.control
set num_threads=1
save v(vdda) v(qp) v(qn) v(rd0) v(rd1) v(rd15) v(rd16) v(rd30) v(rd31)
tran 1n $&t_stop
let vmid = v(vdda)[0]/2
let missing = 0
let worst = 0
let total = 0

foreach cell 0 1 15 16 30 31

* CHARGE OF EACH READ
* The window opens 1 ns before RD's rising midpoint and closes 1 ns before its falling
* one, so both reads of a cell take in the same length of leakage.
  foreach level 1 2
    let t_on = 0
    let t_off = 0
    meas tran t_on when v(rd$cell)=$&vmid rise=$level
    meas tran t_off when v(rd$cell)=$&vmid fall=$level
    if t_on = 0 or t_off = 0
      echo "error: read $level of cell $cell not found"
      let missing = 1
    end
    let t_from = t_on - 1e-9
    let t_to = t_off - 1e-9
    let qp_from = 0
    let qp_to = 0
    let qn_from = 0
    let qn_to = 0
    meas tran qp_from find v(qp) at=$&t_from
    meas tran qp_to find v(qp) at=$&t_to
    meas tran qn_from find v(qn) at=$&t_from
    meas tran qn_to find v(qn) at=$&t_to
    if qp_from = 0 or qp_to = 0 or qn_from = 0 or qn_to = 0
      echo "error: charge of read $level of cell $cell not measured"
      let missing = 1
    end
    let q_p$level = (qp_to - qp_from)*1e-12
    let q_n$level = (qn_to - qn_from)*1e-12
  end

* CAPACITANCE OF EACH SIDE
  if missing = 0
    let c_p = (q_p1 - q_p2)/(va1 - va2)
    let c_n = (q_n1 - q_n2)/(va1 - va2)
    let diff = 200*abs(c_p - c_n)/(c_p + c_n)
    let c_p_ff = c_p*1e15
    let c_n_ff = c_n*1e15
    echo "cell $cell: P $&c_p_ff fF, N $&c_n_ff fF"
    if diff > worst
      let worst = diff
    end
    let total = total + c_p + c_n
  end
end

* CHARGE OF THE BUS STEP
let t_from = t_step - 1e-9
let t_to = t_step + 25e-9
let qp_from = 0
let qp_to = 0
let qn_from = 0
let qn_to = 0
meas tran qp_from find v(qp) at=$&t_from
meas tran qp_to find v(qp) at=$&t_to
meas tran qn_from find v(qn) at=$&t_from
meas tran qn_to find v(qn) at=$&t_to
if qp_from = 0 or qp_to = 0 or qn_from = 0 or qn_to = 0
  echo "error: charge of the bus step not measured"
  let missing = 1
end
let coupling = ((qp_to - qp_from) - (qn_to - qn_from))*1e-12/0.3*1e15

let cap = total/12*1e15
if missing = 0
  echo "pn_cap_diff_pct = $&worst"
  echo "cap_ff = $&cap"
  echo "bus_coupling_ff = $&coupling"
end
.endc
.end
