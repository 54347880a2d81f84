kursa charge amplifier output common mode at the end of a transfer

* SUPPLY AND REFERENCE
VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 10u
RREF VDD IREF 10Meg

* PHASES
* RST is high for the 25 ns reset period of every 50 ns read. The edges are as fast as the
* drivers' (about 60 ps), and RSTB leads RST by 30 ps, as in the drivers at tt.
VRSTS RSTS 0 pulse(0 {vdd} 30p 50p 50p 24.95n 50n)
VRSTBS RSTBS 0 pulse({vdd} 0 0 50p 50p 24.95n 50n)
RRST RSTS RST 50
RRSTB RSTBS RSTB 50

* LEVELS
XBIAS IREF VDD IBAMP VCMS VRA VSR VDD VSS kursa_bias

* AMPLIFIER AND CMFB
Xamp SUMP SUMN OUTP OUTN RST RSTB CMC VCMB VOCM IBAMP VSR VDD VSS kursa_amp
Xcmfb OUTP OUTN CMC VOCM VCMB RST RSTB VDD VSS kursa_cmfb

* READ CELLS
* Plate A steps by half the differential level 1 ns into each transfer and returns in reset
.param level=0.3
VSTEPP PLATEAPS VRA pulse(0 {level/2} 26n 0.5n 0.5n 23n 50n)
VSTEPN PLATEANS VRA pulse(0 {-level/2} 26n 0.5n 0.5n 23n 50n)
XRBP SUMP VDD PLATEBP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRAP PLATEAP VDD PLATEAPS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCP PLATEBP PLATEAP cap_cmim w=16.27u l=16.27u
XRBN SUMN VDD PLATEBN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRAN PLATEAN VDD PLATEANS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCN PLATEBN PLATEAN cap_cmim w=16.27u l=16.27u

* BUS AND NEXT STAGE
XBUSP SUMP VSS cap_cmim w=14.09u l=14.09u
XBUSN SUMN VSS cap_cmim w=14.09u l=14.09u
XNEXTP OUTP VSS cap_cmim w=25.77u l=25.77u
XNEXTN OUTN VSS cap_cmim w=25.77u l=25.77u

* START
* CMC starts through 1 GOhm from the level that puts the output common mode at VOCM
VSTART START 0 0.4
RSTART CMC START 1g

.options method=gear reltol=1e-4
.control
set num_threads=1
save none
save v(outp) v(outn) v(vocm)
let start_level = -1
dc VSTART 0.2 0.7 5m
let offset = (v(outp) + v(outn))/2 - v(vocm)
meas dc start_level when offset=0
if ( start_level > 0 )
  alter VSTART dc = $&start_level
else
  echo "error: no start level puts the output common mode at VOCM"
end
destroy all

save v(outp) v(outn) v(vocm) v(cmc) v(vcmb)
set names = ( full_scale zero )
foreach level 0.3 0
  alterparam level = $level
  reset
  tran 0.1n 0.8u
  let offset = (v(outp) + v(outn))/2 - v(vocm)
  let needed = v(cmc) - v(vcmb)
  meas tran late find offset at=0.749u
  meas tran early find offset at=0.549u
  meas tran transfer_needed find needed at=0.749u
  meas tran reset_offset find offset at=0.724u
  let late_mv = 1e3*late
  let drift_mv = 1e3*(late - early)
  let needed_mv = 1e3*transfer_needed
  let reset_mv = 1e3*reset_offset
  echo "level $level: end of reset $&reset_mv mV, cmc - vcmb $&needed_mv mV"
  echo "$names[1]_cm_mv = $&late_mv"
  echo "$names[1]_drift_mv = $&drift_mv"
  shift names
end
.endc
.end
