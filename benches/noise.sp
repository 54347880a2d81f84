kursa input-referred differential noise estimate

* SUPPLY AND BIAS
VDD VDD 0 {vdd}
VSS VSS 0 0
IIB IB VSS 10u
RIB IB VSS 10Meg noisy=0
VSRS VSRS 0 0.05
RSR VSRS VSR 100
VOCS VOCS 0 0.55
ROC VOCS VOCM 100
VRST RST 0 0
VRSTB RSTB 0 {vdd}

* AMPLIFIER IN TRANSFER
Xamp SUMP SUMN OUTP OUTN RST RSTB CMC VCMB IB VSR VDD VSS kursa_amp
Xcmfb OUTP OUTN CMC VOCM VCMB RST RSTB VDD VSS kursa_cmfb

* READ CELLS
VRAS VRAS 0 0.45
VRAP VRAPS VRAS dc 0 ac 0.5
VRAN VRANS VRAS dc 0 ac 0.5 180
RRAP VRAPS VRAP 100 noisy=0
RRAN VRANS VRAN 100 noisy=0
XRBP SUMP VDD PLATEBP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRAP PLATEAP VDD VRAP VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCP PLATEBP PLATEAP cap_cmim w=16.27u l=16.27u
XRBN SUMN VDD PLATEBN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRAN PLATEAN VDD VRAN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCN PLATEBN PLATEAN cap_cmim w=16.27u l=16.27u

* BUS AND NEXT STAGE
XBUSP SUMP VSS cap_cmim w=14.09u l=14.09u
XBUSN SUMN VSS cap_cmim w=14.09u l=14.09u
XNEXTP OUTP VSS cap_cmim w=25.77u l=25.77u
XNEXTN OUTN VSS cap_cmim w=25.77u l=25.77u

* WRITE PATH
* One written cell on each side of the bus, MW closed and MB holding plate B at VCMS
VINS VINS 0 0.2
VINP VINPS VINS dc 0 ac 0.5
VINN VINNS VINS dc 0 ac 0.5 180
RINP VINPS INP 100 noisy=0
RINN VINNS INN 100 noisy=0
IIBB IBB VSS 10u
RIBB IBB VSS 10Meg noisy=0
VCMSS VCMS 0 0.3
Xbuffer INP INN WBP WBN IBB VDD VSS kursa_buffer
XWP WBP VSS WAP WBP sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XWCP WAP WBBP cap_cmim w=16.27u l=16.27u
XBP WBBP VDD VCMS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWN WBN VSS WAN WBN sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XWCN WAN WBBN cap_cmim w=16.27u l=16.27u
XBN WBBN VDD VCMS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* THERMOMETER
* The noise of a plain 1 MOhm resistor gives the bench temperature for the kT/C terms.
ITH 0 THERMO dc 0 ac 0
RTH THERMO 0 1Meg

* DC STATE
* The summing nodes and CMC hold their levels on capacitors alone. These noiseless
* resistors give them DC paths, and HOLD is searched until the output common mode
* sits at VOCM.
RSUMP SUMP VSR 10Meg noisy=0
RSUMN SUMN VSR 10Meg noisy=0
RDCP SUMP OUTN 1G noisy=0
RDCN SUMN OUTP 1G noisy=0
VHOLD HOLD 0 0.4
RHOLD HOLD CMC 10Meg noisy=0

.control
set num_threads=1
save none

* OPERATING POINT
save v(outp) v(outn)
let lo = 0.0
let hi = 1.0
let hold = 0
repeat 30
  let hold = (lo + hi)/2
  alter VHOLD dc = $&hold
  op
  if ( (v(outp) + v(outn))/2 > 0.55 )
    let lo = hold
  else
    let hi = hold
  end
end
set failed = 0

* TEMPERATURE
save all
set kelvin = -1
destroy all
noise v(thermo) ITH lin 2 1k 2k
if ( length(onoise_total) = 1 )
  let kelvin = onoise_total^2/(4*1.380649e-23*1e6*1e3)
  set kelvin = "$&kelvin"
end
if ( $kelvin < 0 )
  echo "error: thermometer noise missing"
  set failed = 1
end

* GAINS
save v(outp) v(outn) v(wbp) v(wbn)
ac lin 1 1Meg 1Meg
let closed_gain = mag(v(outp) - v(outn))
let follower_gain = mag(v(wbp) - v(wbn))
set closed_gain = "$&closed_gain"
set follower_gain = "$&follower_gain"

* AMPLIFIER AND READ SWITCHES
* Integration starts at 1 MHz. Slower disturbances on the summing nodes (leakage
* noise integrating on Cf) are cleared by the reset every 50 ns.
save all
set amp_out = -1
destroy all
noise v(outp,outn) VRAP dec 20 1Meg 10G
if ( length(onoise_total) = 1 )
  let amp_out = onoise_total
  set amp_out = "$&amp_out"
end

* FOLLOWER ON THE WRITTEN CELL
* The cell samples the bus through the follower output resistance and MW, so the
* follower noise is integrated up to the noise bandwidth 1/(4 R C) of that path.
let write_r = 1/@n.xbuffer.xsfp.nsg13_lv_pmos[gm] + 1/@n.xwp.nsg13_lv_pmos[gds]
let write_bw = 1/(4*400f*write_r)
set write_bw = "$&write_bw"
set follower_out = -1
destroy all
noise v(wbp,wbn) VINP dec 20 1Meg $write_bw
if ( length(onoise_total) = 1 )
  let follower_out = onoise_total
  set follower_out = "$&follower_out"
end

* KT/C TERMS AND SUM
if ( $amp_out < 0 or $follower_out < 0 )
  echo "error: a noise analysis returned nothing"
  set failed = 1
end
if ( $failed = 0 )
  let boltzmann = 1.380649e-23
  let kt = boltzmann*$kelvin
  let sampling_uv = 1e6*sqrt(2*kt/400f)
  let reset_uv = 1e6*sqrt(2*kt*(400f + 310f))/400f
  let amp_uv = 1e6*$amp_out/$closed_gain
  let follower_uv = 1e6*$follower_out/$follower_gain
  let input_uv = sqrt(sampling_uv^2 + reset_uv^2 + amp_uv^2 + follower_uv^2)
  let temperature_c = $kelvin - 273.15
  echo "temperature_c = $&temperature_c"
  echo "closed_gain = $closed_gain"
  let write_bw_mhz = $write_bw/1e6
  echo "write_bw_mhz = $&write_bw_mhz"
  echo "sampling_uv = $&sampling_uv"
  echo "reset_uv = $&reset_uv"
  echo "amp_uv = $&amp_uv"
  echo "follower_uv = $&follower_uv"
  echo "input_uv = $&input_uv"
end
.endc
.end
