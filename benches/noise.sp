kursa input-referred differential noise estimate

* SUPPLY AND REFERENCE
VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 10u
RREF VDD IREF 10Meg noisy=0
VRST RST 0 0
VRSTB RSTB 0 {vdd}

* LEVELS
XBIAS IREF IBB IB VCMS VRA VSR VDD VSS kursa_bias

* AMPLIFIER IN TRANSFER
Xamp SUMP SUMN OUTP OUTN RST RSTB CMC VCMB VOCM IB VSR VDD VSS kursa_amp
Xcmfb OUTP OUTN CMC VOCM VCMB RST RSTB VDD VSS kursa_cmfb

* READ CELLS
VRAP VRAPS VRA dc 0 ac 0.5
VRAN VRANS VRA dc 0 ac 0.5 180
RRAP VRAPS VRAP 100 noisy=0
RRAN VRANS VRAN 100 noisy=0
XRBP SUMP VDD PLATEBP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRAP PLATEAP VDD VRAP VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCP PLATEBP PLATEAP cap_cmim w=16.27u l=16.27u
XRBN SUMN VDD PLATEBN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRAN PLATEAN VDD VRAN VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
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

* WRITE PATH
* One written cell on each side of the bus, MW closed and MB holding plate B at VCMS
VINS VINS 0 0.2
VINP VINPS VINS dc 0 ac 0.5
VINN VINNS VINS dc 0 ac 0.5 180
RINP VINPS INP 100 noisy=0
RINN VINNS INN 100 noisy=0
Xbuffer INP INN WBP WBN IBB VDD VSS kursa_buffer
XWP WBP VSS WAP WBP sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XWCP WAP WBBP cap_cmim w=16.27u l=16.27u
XBP WBBP VDD VCMS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWN WBN VSS WAN WBN sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XWCN WAN WBBN cap_cmim w=16.27u l=16.27u
XBN WBBN VDD VCMS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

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

* RESET IN THE NOISE RUN
* The reset clears the charge on Cf every read, so noise currents into the summing
* nodes integrate only over a transfer (25 ns), as they would through a 50 ns RC.
* The amplifier's voltage noise is not cleared and keeps its noise gain 1/beta down to
* 10 kHz. Both hold when each Cf gets 125k and each summing node the resistance that
* repeats the capacitive divider. They are opened (1e15) until the noise run, and the
* blocking capacitors keep them out of the operating point.
RCLEARP SUMP CLEARP 1e15 noisy=0
CCLEARP CLEARP OUTN 1u
RCLEARN SUMN CLEARN 1e15 noisy=0
CCLEARN CLEARN OUTP 1u
RDIVP SUMP DIVP 1e15 noisy=0
CDIVP DIVP VSR 1u
RDIVN SUMN DIVN 1e15 noisy=0
CDIVN DIVN VSR 1u

.control
set num_threads=1
save none

* OPERATING POINT
save v(outp) v(outn) v(vocm)
let lo = 0.0
let hi = 1.0
let hold = 0
repeat 30
  let hold = (lo + hi)/2
  alter VHOLD dc = $&hold
  op
  if ( (v(outp) + v(outn))/2 > v(vocm) )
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

* SUMMING NODE AT RESET
* Bus wire 106 fF, amplifier wire 10 fF, the idle read switches' drain junctions and gate
* overlaps, and the input device's gate
let idle_cap = @n.xidlep.nsg13_lv_nmos[cjd] + @n.xidlep.nsg13_lv_nmos[cgdol]
let summing_cap = 116f + idle_cap + @n.xamp.xota.xp1.nsg13_lv_pmos[cgg]
set summing_cap = "$&summing_cap"

* AMPLIFIER AND READ SWITCHES
* The reset does not auto-zero the amplifier, so its noise is integrated from 10 kHz.
let clear_r = 50n/400f
let divider_r = clear_r*400f/(400f + $summing_cap)
alter RCLEARP = $&clear_r
alter RCLEARN = $&clear_r
alter RDIVP = $&divider_r
alter RDIVN = $&divider_r
save all
set amp_out = -1
destroy all
noise v(outp,outn) VRAP dec 20 10k 10G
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
noise v(wbp,wbn) VINP dec 20 10k $write_bw
if ( length(onoise_total) = 1 )
  let follower_out = onoise_total
  set follower_out = "$&follower_out"
end

* KT/C TERMS AND SUM
* Every term is referred to the follower's input through both gains.
if ( $amp_out < 0 or $follower_out < 0 )
  echo "error: a noise analysis returned nothing"
  set failed = 1
end
if ( $closed_gain < 0.5 or $follower_gain < 0.5 )
  echo "error: gains out of range"
  set failed = 1
end
if ( $failed = 0 )
  let boltzmann = 1.380649e-23
  let kt = boltzmann*$kelvin
  let input_gain = $closed_gain*$follower_gain
  let sampling_uv = 1e6*sqrt(2*kt/400f)/$follower_gain
  let reset_uv = 1e6*sqrt(2*kt*(400f + $summing_cap))/400f/input_gain
  let amp_uv = 1e6*$amp_out/input_gain
  let follower_uv = 1e6*$follower_out/$follower_gain
  let input_uv = sqrt(sampling_uv^2 + reset_uv^2 + amp_uv^2 + follower_uv^2)
  let temperature_c = $kelvin - 273.15
  let summing_ff = $summing_cap*1e15
  let write_bw_mhz = $write_bw/1e6
  echo "temperature_c = $&temperature_c"
  echo "closed_gain = $closed_gain"
  echo "follower_gain = $follower_gain"
  echo "summing_ff = $&summing_ff"
  echo "write_bw_mhz = $&write_bw_mhz"
  echo "sampling_uv = $&sampling_uv"
  echo "reset_uv = $&reset_uv"
  echo "amp_uv = $&amp_uv"
  echo "follower_uv = $&follower_uv"
  echo "input_uv = $&input_uv"
end
.endc
.end
