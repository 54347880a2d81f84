kursa charge amplifier cascode headroom at full-scale output

* SUPPLY AND REFERENCE
VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 10u
RREF VDD IREF 10Meg
VRST RST 0 0
VRSTB RSTB 0 {vdd}

* LEVELS
* The buffer's current output is tied to VDD, where the buffer's bias diode would hold it.
XBIAS IREF VDD IBAMP VCMS VRA VSR VDD VSS kursa_bias

* AMPLIFIER IN TRANSFER
Xamp SUMP SUMN OUTP OUTN RST RSTB CMC VCMB VOCM IBAMP VSR VDD VSS kursa_amp
Xcmfb OUTP OUTN CMC VOCM VCMB RST RSTB VDD VSS kursa_cmfb

* READ CELLS
XRBP SUMP VDD PLATEBP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRAP PLATEAP VDD VRA VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCP PLATEBP PLATEAP cap_cmim w=16.27u l=16.27u
XRBN SUMN VDD PLATEBN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRAN PLATEAN VDD VRA VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCN PLATEBN PLATEAN cap_cmim w=16.27u l=16.27u

* BUS AND NEXT STAGE
XBUSP SUMP VSS cap_cmim w=14.09u l=14.09u
XBUSN SUMN VSS cap_cmim w=14.09u l=14.09u
XNEXTP OUTP VSS cap_cmim w=25.77u l=25.77u
XNEXTN OUTN VSS cap_cmim w=25.77u l=25.77u

* HELD STATE
* At the end of a transfer the charge on Cf holds the output and the refreshed CMFB
* capacitors hold its common mode. At DC both are open, so large resistors stand in
* for them: 1G across each Cf with SUMN driven off VSR through 10Meg, and CMC tied to
* the output average less SHIFT. DRIVE and SHIFT are swept until the outputs sit at
* VOCM plus and minus half the differential level. DC sweeps are used because every
* lone operating point at the cold corners needs gmin stepping.
RFBP SUMP OUTN 1G
RFBN SUMN OUTP 1G
RSUMP VSR SUMP 10Meg
VDRIVE DRIVE VSR 0
RSUMN DRIVE SUMN 10Meg
RSENSEP OUTP SENSE 100Meg
RSENSEN OUTN SENSE 100Meg
VSHIFT SENSE CMC 0.2

.control
set num_threads=1
save none
save v(outp) v(outn) v(vocm)

let margin_mv = 1e30
let failed = 0
let shift = 0.3
let drive = 0
foreach level 0.3 -0.3

  * SEARCH
  foreach span 0.3 0.01 0.001
    let lo = shift - $span
    let hi = shift + $span
    let step = (hi - lo)/200
    dc VSHIFT $&lo $&hi $&step
    let error = (v(outp) + v(outn))/2 - v(vocm)
    meas dc found when error=0
    if ( found > lo and found < hi )
      let shift = found
    else
      let failed = 1
    end
    alter VSHIFT dc = $&shift
    let lo = drive - $span/10
    let hi = drive + $span/10
    let step = (hi - lo)/200
    dc VDRIVE $&lo $&hi $&step
    let error = v(outp) - v(outn) - $level
    meas dc found when error=0
    if ( found > lo and found < hi )
      let drive = found
    else
      let failed = 1
    end
    alter VDRIVE dc = $&drive
  end
  * A lone operating point from scratch failed to converge at tt with the regulated folding
  * nodes; a one-point sweep at the found drive starts from the sweeps' solution.
  dc VDRIVE $&drive $&drive 1m
  let output_dm = v(outp) - v(outn)
  let output_cm = (v(outp) + v(outn))/2 - v(vocm)
  if ( abs(output_dm - $level) > 1m or abs(output_cm) > 1m )
    echo "error: outputs not held at $level V"
    let failed = 1
  end
  let vocm = v(vocm)
  let outp = v(outp)
  let outn = v(outn)
  echo "held at $level: vocm $&vocm outp $&outp outn $&outn"

  * MARGINS
  let vds = @n.xamp.xota.xnc1.nsg13_lv_nmos[vds]
  let vdsat = @n.xamp.xota.xnc1.nsg13_lv_nmos[vdss]
  let margin = 1e3*(vds - vdsat)
  echo "xnc1 vds $&vds vdsat $&vdsat margin_mv $&margin"
  let margin_mv = min(margin, margin_mv)
  let vds = @n.xamp.xota.xnc2.nsg13_lv_nmos[vds]
  let vdsat = @n.xamp.xota.xnc2.nsg13_lv_nmos[vdss]
  let margin = 1e3*(vds - vdsat)
  echo "xnc2 vds $&vds vdsat $&vdsat margin_mv $&margin"
  let margin_mv = min(margin, margin_mv)
  let vds = @n.xamp.xota.xnk1.nsg13_lv_nmos[vds]
  let vdsat = @n.xamp.xota.xnk1.nsg13_lv_nmos[vdss]
  let margin = 1e3*(vds - vdsat)
  echo "xnk1 vds $&vds vdsat $&vdsat margin_mv $&margin"
  let margin_mv = min(margin, margin_mv)
  let vds = @n.xamp.xota.xnk2.nsg13_lv_nmos[vds]
  let vdsat = @n.xamp.xota.xnk2.nsg13_lv_nmos[vdss]
  let margin = 1e3*(vds - vdsat)
  echo "xnk2 vds $&vds vdsat $&vdsat margin_mv $&margin"
  let margin_mv = min(margin, margin_mv)

  * PMOS STACK
  let vds = @n.xamp.xota.xpk1.nsg13_lv_pmos[vds]
  let vdsat = @n.xamp.xota.xpk1.nsg13_lv_pmos[vdss]
  let margin = 1e3*(abs(vds) - abs(vdsat))
  echo "xpk1 vds $&vds vdsat $&vdsat margin_mv $&margin"
  let margin_mv = min(margin, margin_mv)
  let vds = @n.xamp.xota.xpk2.nsg13_lv_pmos[vds]
  let vdsat = @n.xamp.xota.xpk2.nsg13_lv_pmos[vdss]
  let margin = 1e3*(abs(vds) - abs(vdsat))
  echo "xpk2 vds $&vds vdsat $&vdsat margin_mv $&margin"
  let margin_mv = min(margin, margin_mv)
  let vds = @n.xamp.xota.xpl1.nsg13_lv_pmos[vds]
  let vdsat = @n.xamp.xota.xpl1.nsg13_lv_pmos[vdss]
  let margin = 1e3*(abs(vds) - abs(vdsat))
  echo "xpl1 vds $&vds vdsat $&vdsat margin_mv $&margin"
  let margin_mv = min(margin, margin_mv)
  let vds = @n.xamp.xota.xpl2.nsg13_lv_pmos[vds]
  let vdsat = @n.xamp.xota.xpl2.nsg13_lv_pmos[vdss]
  let margin = 1e3*(abs(vds) - abs(vdsat))
  echo "xpl2 vds $&vds vdsat $&vdsat margin_mv $&margin"
  let margin_mv = min(margin, margin_mv)
end

if ( failed > 0 or margin_mv > 1e29 )
  echo "error: no headroom figure"
else
  echo "margin_mv = $&margin_mv"
end
.endc
.end
