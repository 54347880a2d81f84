KURSA cell common mode at write and read, and the on-resistance of one cell's switches

* SUPPLY AND REFERENCE
VSUP VDD 0 {vdd}
VSS VSS 0 0
IREF 0 IREF 10u

* SHAPER MODEL
* Zero differential input at the 0.2 V common mode, through the shaper's 1 kOhm
VSHAPER SHAPER 0 0.2
RINP SHAPER INP 1k
RINN SHAPER INN 1k

XBIAS IREF IBUF IAMP VCMS VRA VSR VDD VSS kursa_bias
XBUF INP INN WBP WBN IBUF VDD VSS kursa_buffer

* AMPLIFIER BIAS LOAD
VSAMP VDD DAMP 0
XDAMP IAMP IAMP DAMP DAMP sg13_lv_pmos w=8u l=0.3u m=6 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ONE CELL'S SWITCHES
* Sizes as in the array. Each switch has its source on its level and 1 mV across it, in a
* loop of its own, so the test current never reaches the bias outputs.
.param kick=12m probe=1m
VKICK VRAK VRA {kick}
VPRA PLATEA VRAK {probe}
XMRA PLATEA VDD VRAK VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
VPRB PLATEB VSR {probe}
XMRB PLATEB VDD VSR VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VPB PLATEBW VCMS {probe}
XMB PLATEBW VDD VCMS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* KNOWN ANSWER
* 1 kOhm read the same way, so a wrong sign or scale in the readout shows.
VPREF REFTOP REF {probe}
RREF REFTOP REF 1k
VREFLEVEL REF 0 0.3

.control
set num_threads=1
op
let missing = 0

let va_cm = (v(wbp) + v(wbn))/2
let write_cm = va_cm - v(vcms)
let read_cm = v(vra) - v(vsr)
let cell_cm_mismatch_mv = abs(write_cm - read_cm)*1e3

let reference_ohm = -1m/i(vpref)
let r_mra = -1m/i(vpra)
let r_mrb = -1m/i(vprb)
let r_mb = -1m/i(vpb)
let read_switch_kohm = (r_mra + r_mrb)/1e3
let bottom_switch_kohm = r_mb/1e3
let vra_v = v(vra)
let vcms_v = v(vcms)
let vsr_v = v(vsr)
let va_cm_v = va_cm

if abs(reference_ohm - 1k) > 1
  echo "error: the known 1 kOhm reads $&reference_ohm Ohm"
  let missing = 1
end
if r_mra <= 0 or r_mrb <= 0 or r_mb <= 0
  echo "error: a switch reads no positive resistance"
  let missing = 1
end
if vsr_v <= 0 or vcms_v <= 0 or vra_v <= 0
  echo "error: a level at or below ground"
  let missing = 1
end

if missing = 0
  echo "cell_cm_mismatch_mv = $&cell_cm_mismatch_mv"
  echo "read_switch_kohm = $&read_switch_kohm"
  echo "bottom_switch_kohm = $&bottom_switch_kohm"
  echo "vra_v = $&vra_v"
  echo "vcms_v = $&vcms_v"
  echo "vsr_v = $&vsr_v"
  echo "va_cm_v = $&va_cm_v"
end
.endc
.end
