kursa charge amplifier differential and common-mode loop gain

* SUPPLY AND REFERENCE
VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 10u
RREF VDD IREF 10Meg
VRST RST 0 0
VRSTB RSTB 0 {vdd}

* LEVELS
* One kursa_bias feeds both copies of the amplifier, each from its own current output.
XBIAS IREF IB2 IB VCMS VRA VSR VDD VSS kursa_bias

* AMPLIFIER BROKEN AT THE OTA OUTPUT
Xota SUMP SUMN OTAP OTAN CMCO VCMB VOCM IB VDD VSS kursa_ota
Xfeedback SUMP SUMN OUTP OUTN RST RSTB VSR VDD VSS kursa_amp_feedback
VPROBEP OUTP OTAP dc 0 ac 0
VPROBEN OUTN OTAN dc 0 ac 0
IPROBEP 0 OUTP dc 0 ac 0
IPROBEN 0 OUTN dc 0 ac 0

* CMFB BROKEN AT CMC
Xcmfb OUTP OUTN CMCF VOCM VCMB RST RSTB VDD VSS kursa_cmfb
VPROBEC CMCO CMCF dc 0 ac 0
IPROBEC 0 CMCO dc 0 ac 0

* READ CELLS
XRBP SUMP VDD PLATEBP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRAP PLATEAP VDD VRA VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCP PLATEBP PLATEAP cap_cmim w=16.27u l=16.27u
XRBN SUMN VDD PLATEBN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRAN PLATEAN VDD VRA VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCN PLATEBN PLATEAN cap_cmim w=16.27u l=16.27u

* BUS AND NEXT STAGE
* The summing bus: 106 fF of wire, as extracted from the drawn array, and the other 31 cells'
* read switches, off, with their plates B near VCMS
CBUSP SUMP VSS 106f
CBUSN SUMN VSS 106f
XIDLEP SUMP VSS VCMS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=31
XIDLEN SUMN VSS VCMS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=31
XNEXTP OUTP VSS cap_cmim w=25.77u l=25.77u
XNEXTN OUTN VSS cap_cmim w=25.77u l=25.77u

* CLOSED-LOOP COPY
Xamp CSUMP CSUMN COUTP COUTN RST RSTB CCMC VCMB2 VOCM2 IB2 VSR VDD VSS kursa_amp
Xcmfb2 COUTP COUTN CCMC VOCM2 VCMB2 RST RSTB VDD VSS kursa_cmfb
VRAP VRAPS VRA dc 0 ac 0.5
VRAN VRANS VRA dc 0 ac 0.5 180
RRAP VRAPS VRAP2 100
RRAN VRANS VRAN2 100
XCRBP CSUMP VDD CPLATEBP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCRAP CPLATEAP VDD VRAP2 VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCCP CPLATEBP CPLATEAP cap_cmim w=16.27u l=16.27u
XCRBN CSUMN VDD CPLATEBN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCRAN CPLATEAN VDD VRAN2 VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCCN CPLATEBN CPLATEAN cap_cmim w=16.27u l=16.27u
CCBUSP CSUMP VSS 106f
CCBUSN CSUMN VSS 106f
XCIDLEP CSUMP VSS VCMS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=31
XCIDLEN CSUMN VSS VCMS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=31
XCNEXTP COUTP VSS cap_cmim w=25.77u l=25.77u
XCNEXTN COUTN VSS cap_cmim w=25.77u l=25.77u

* DC STATE
* The summing nodes and CMC hold their levels on capacitors alone, so an
* operating point needs DC paths. The 1G pair across Cf keeps the open
* differential loop from latching, and HOLD is searched until the output
* common mode sits at VOCM, as the refreshed CMFB capacitors would hold it.
RSUMP SUMP VSR 10Meg
RSUMN SUMN VSR 10Meg
RDCP SUMP OUTN 1G
RDCN SUMN OUTP 1G
RCDCP CSUMP COUTN 1G
RCDCN CSUMN COUTP 1G
VHOLD HOLD 0 0.4
RHOLD HOLD CMCF 10Meg
RCSUMP CSUMP VSR 10Meg
RCSUMN CSUMN VSR 10Meg
RCHOLD HOLD CCMC 10Meg

.control
set num_threads=1
save none

* OPERATING POINT
save v(outp) v(outn) v(vocm)
let lo = 0.0
let hi = 1.0
let hold = 0
repeat 40
  let hold = (lo + hi)/2
  alter VHOLD dc = $&hold
  op
  if ( (v(outp) + v(outn))/2 > v(vocm) )
    let lo = hold
  else
    let hi = hold
  end
end
save v(outp) v(outn) v(cmcf) v(vcmb) v(sump)
op
let output_cm = (v(outp) + v(outn))/2
let cmc_minus_vcmb = v(cmcf) - v(vcmb)
let output_dm = v(outp) - v(outn)
print output_cm output_dm cmc_minus_vcmb v(sump)

* DIFFERENTIAL LOOP
save v(outp) v(outn) v(sump) v(sumn) v(otap) v(otan) vprobep#branch
alter VPROBEP acmag = 1
alter VPROBEN acmag = 1
alter @VPROBEN[acphase] = 180
alter VRAP acmag = 0
alter VRAN acmag = 0
ac dec 40 1 10G
let vf1 = v(outp)
let is1 = -vprobep#branch
set dmrun = $curplot
alter VPROBEP acmag = 0
alter VPROBEN acmag = 0
alter IPROBEP acmag = 1
alter IPROBEN acmag = 1
alter @IPROBEN[acphase] = 180
ac dec 40 1 10G
let v2 = v(outp)
let tdm = {$dmrun}.vf1/({$dmrun}.vf1*{$dmrun}.vf1 + {$dmrun}.is1*v2) - 1
let tdm_mag = mag(tdm)
let tdm_phase = 180*cph(tdm)/pi
let ugf_hz = 1e30
let dm_phase = 1e30
meas ac ugf_hz when tdm_mag=1 fall=1
meas ac dm_phase find tdm_phase when tdm_mag=1 fall=1
if ( ugf_hz > 1e29 or dm_phase > 1e29 )
  echo "error: differential loop gain never crosses unity"
else
  let ugf_mhz = ugf_hz/1e6
  let dm_phase_margin_deg = 180 + dm_phase
  echo "ugf_mhz = $&ugf_mhz"
  echo "dm_phase_margin_deg = $&dm_phase_margin_deg"
end
alter IPROBEP acmag = 0
alter IPROBEN acmag = 0

* CLOSED LOOP
save v(coutp) v(coutn) v(csump) v(csumn)
alter VRAP acmag = 0.5
alter VRAN acmag = 0.5
ac dec 40 1 10G
let closed = mag(v(coutp) - v(coutn))
let gain_ota = (v(coutp) - v(coutn))/(v(csump) - v(csumn))
let dc_gain_db = db(gain_ota[80])
echo "dc_gain_db = $&dc_gain_db"
* Gain times frequency at 10 MHz, on the single-pole slope, into the transfer load
let gain_bw = mag(gain_ota)*frequency
let gbw_hz = 1e30
meas ac gbw_hz find gain_bw at=10e6
if ( gbw_hz > 1e29 )
  echo "error: gain-bandwidth not found"
else
  let gbw_mhz = gbw_hz/1e6
  echo "gbw_mhz = $&gbw_mhz"
end
let closed_gain = closed[240]
let closed_3db = closed_gain/sqrt(2)
let closed_bw_hz = 1e30
meas ac closed_bw_hz when closed=closed_3db fall=last
if ( closed_bw_hz > 1e29 )
  echo "error: closed-loop bandwidth not found"
else
  let closed_bw_mhz = closed_bw_hz/1e6
  echo "closed_gain = $&closed_gain"
  echo "closed_bw_mhz = $&closed_bw_mhz"
end
alter VRAP acmag = 0
alter VRAN acmag = 0

* COMMON-MODE LOOP
save v(cmcf) v(cmco) vprobec#branch
alter VPROBEC acmag = 1
ac dec 40 1 10G
let vfc1 = v(cmco)
let isc1 = -vprobec#branch
set cmrun = $curplot
alter VPROBEC acmag = 0
alter IPROBEC acmag = 1
ac dec 40 1 10G
let vc2 = v(cmco)
let tcm = {$cmrun}.vfc1/({$cmrun}.vfc1*{$cmrun}.vfc1 + {$cmrun}.isc1*vc2) - 1
let tcm_mag = mag(tcm)
let tcm_phase = 180*cph(tcm)/pi
let cm_ugf_hz = 1e30
let cm_phase = 1e30
meas ac cm_ugf_hz when tcm_mag=1 fall=1
meas ac cm_phase find tcm_phase when tcm_mag=1 fall=1

if ( cm_ugf_hz > 1e29 or cm_phase > 1e29 )
  echo "error: common-mode loop gain never crosses unity"
else
  let cm_ugf_mhz = cm_ugf_hz/1e6
  let cm_phase_margin_deg = 180 + cm_phase
  echo "cm_ugf_mhz = $&cm_ugf_mhz"
  echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
end
.endc
.end
