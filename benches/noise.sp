KURSA input-referred differential noise estimate
.include benches/dut.inc
.include tests/cases/noise_pattern.inc

* SUPPLY AND INPUT
VSUP avdd 0 {vdd}
VSHP shp_p 0 dc 0.2 ac 0.5
VSHN shp_n 0 dc 0.2 ac 0.5 180

* PHASE
* XFER high: the written cell on the write bus and the read cell on the summing bus.
* XFER low: the reset.
VXFER xfer 0 {vdd}

* OUTPUT COMMON MODE
* The CMFB's control node has no DC path in either phase, so this noiseless source holds the
* output common mode at VOCM. It sees the common mode alone.
BHOLD 0 xcol.cmc i=1m*((v(outp) + v(outn))/2 - v(xcol.vocm))

* SUMMING NODES IN THE TRANSFER
* The summing nodes float in the transfer. Each gets a DC path to VSR through 1 GH, six
* decades above the node's own impedance from 10 kHz up, so the AC runs see them floating.
RDCP xcol.sump dcp 10meg noisy=0
LDCP dcp xcol.vsr 1e9
RDCN xcol.sumn dcn 10meg noisy=0
LDCN dcn xcol.vsr 1e9

* SUMMING NODE CAPACITANCE
* Differential test current into the summing nodes, with the outputs held by 1 F in that run
ISUMP 0 xcol.sump dc 0 ac 0
ISUMN 0 xcol.sumn dc 0 ac 0 180
CHOLDP outp 0 1e-18
CHOLDN outn 0 1e-18

* PROBES
* Cell 16 is written and cell 15 read (tests/cases/noise_pattern.inc). The written cell's
* plate difference on each side, and the charge frozen on the summing nodes when the reset
* opens, referred to the output through Cf. EQSUM's gain is set to C_sum/Cf once C_sum is
* known.
EWP samplep 0 xcol.xarr.xc16_plap xcol.xarr.xc16_plbp 1
EWN samplen 0 xcol.xarr.xc16_plan xcol.xarr.xc16_plbn 1
EQSUM qsum 0 xcol.sump xcol.sumn 1
EQOUT qout 0 outp outn 1

* CORNER CAPACITANCES
* The feedback capacitor and the cell's two units, as the kit gives them at the corner
VCF cftest 0 dc 0 ac 1
XCF cftest 0 cap_cmim w=16.27u l=16.27u
VCS cstest 0 dc 0 ac 1
XCS1 cstest 0 cap_cmim w=11.49u l=11.49u
XCS2 cstest 0 cap_cmim w=11.49u l=11.49u

* TEMPERATURE
BTEMP celsius 0 v=temper

* SOLVER
* KLU does not run .noise. With Sparse's default pivoting every operating point went
* through gmin stepping, about 30 s each.
.options noopiter pivrel=1e-2

.control
set num_threads=1
set failed = 0

* OPERATING POINT OF THE TRANSFER
* A probe on a net that the extracted array lacks would read 0 V, so each plate A must sit at
* its write bus and each plate B at VCMS.
op
let kelvin = v(celsius) + 273.15
set kelvin = "$&kelvin"
let plate_a_error = abs(v(xcol.xarr.xc16_plap) - v(xcol.wbp)) + abs(v(xcol.xarr.xc16_plan) - v(xcol.wbn))
let plate_b_error = abs(v(xcol.xarr.xc16_plbp) - v(xcol.vcms)) + abs(v(xcol.xarr.xc16_plbn) - v(xcol.vcms))
let vcms = v(xcol.vcms)
if ( plate_a_error > 1m or plate_b_error > 1m or vcms < 0.1 )
  echo "error: written cell's plates not found at the bus and VCMS"
  set failed = 1
end
if ( v(xcol.rd15) lt 0.9*v(avdd) or v(xcol.rst) gt 0.1*v(avdd) )
  echo "error: read cell's RD open or RST closed in the transfer"
  set failed = 1
end

* GAINS AND CAPACITANCES
ac lin 1 1Meg 1Meg
let follower_gain = mag(v(xcol.wbp) - v(xcol.wbn))
let cf = abs(imag(i(vcf)))/(2*pi*1Meg)
let cs = abs(imag(i(vcs)))/(2*pi*1Meg)
set follower_gain = "$&follower_gain"
set cf = "$&cf"
set cs = "$&cs"

* SAMPLING AND TRANSFER
* Every device's share is kept (ptspersum) for the measurement, which takes the sampling
* switches at kT/C and weights the currents of the off switches on the summing nodes.
noise v(samplep,samplen) VSHP dec 20 10k 100G 1
setplot previous
write sampling.raw
noise v(outp,outn) VSHP dec 20 10k 100G 1
setplot previous
write transfer.raw

* OPERATING POINT OF THE RESET
alter VXFER dc=0
op
if ( v(xcol.rst) lt 0.9*v(avdd) or v(xcol.rd15) gt 0.1*v(avdd) )
  echo "error: RST open or the read cell's RD closed in the reset"
  set failed = 1
end

* SUMMING NODE CAPACITANCE AT RESET
alter CHOLDP c=1
alter CHOLDN c=1
alter ISUMP acmag=1
alter ISUMN acmag=1
alter VSHP acmag=0
alter VSHN acmag=0
ac lin 1 1Meg 1Meg
let summing_cap = imag(1/v(xcol.sump))/(2*pi*1Meg)
set summing_cap = "$&summing_cap"
alter CHOLDP c=1e-18
alter CHOLDN c=1e-18
alter ISUMP acmag=0
alter ISUMN acmag=0
alter VSHP acmag=0.5
alter VSHN acmag=0.5

* CHARGE FROZEN AT RESET
* (C_sum V_sum - Cf V_out)/Cf, P less N, over the whole band
let ratio = $summing_cap/$cf
alter EQSUM gain=$&ratio
set reset_out = -1
noise v(qsum,qout) VSHP dec 20 10k 100G
if ( length(onoise_total) = 1 )
  let reset_out = onoise_total
  set reset_out = "$&reset_out"
end
if ( $reset_out < 0 )
  echo "error: reset noise analysis returned nothing"
  set failed = 1
end

* FIGURES FOR THE MEASUREMENT
if ( $failed = 0 )
  echo "kelvin = $kelvin" > noise_levels.txt
  echo "follower_gain = $follower_gain" >> noise_levels.txt
  echo "cf = $cf" >> noise_levels.txt
  echo "cs = $cs" >> noise_levels.txt
  echo "summing_cap = $summing_cap" >> noise_levels.txt
  echo "reset_out = $reset_out" >> noise_levels.txt
end
.endc
.end
