KURSA bias network: levels, currents, VRA kick and start-up

* SUPPLY AND REFERENCE
* Both ramp from zero over the first microsecond.
VSUP VDD 0 PWL(0 0 1u {vdd})
VSS VSS 0 0
IREF 0 IREF PWL(0 0 1u 10u)

* LOADS
* Diodes like those of the buffer and the amplifier, each with a sense source.
VSBUF VDD DBUF 0
XRBUF DBUF SBUF VSS rppd w=1u l=7.475u
XDBUF IBUF IBUF SBUF DBUF sg13_lv_pmos w=10u l=0.5u m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u
VSAMP VDD DAMP 0
XDAMP IAMP IAMP DAMP DAMP sg13_lv_pmos w=8u l=0.3u m=6 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* READ KICKS
* 150 fC into VRA at 3 us, then 150 fC out of it at 3.2 us.
IKICKP 0 VRA PULSE(0 150u 3u 0.1n 0.1n 0.9n 10u)
IKICKN VRA 0 PULSE(0 150u 3.2u 0.1n 0.1n 0.9n 10u)

XBIAS IREF IBUF IAMP VCMS VRA VSR VDD VSS kursa_bias

.control
set num_threads=1
save v(vcms) v(vra) v(vsr) i(vsbuf) i(vsamp) i(vsup)
tran 0.5n 3.3u 0 0.5n
let missing = 0

* FINAL LEVELS
meas tran final_vcms avg v(vcms) from=2.8u to=2.9u
meas tran final_vra avg v(vra) from=2.8u to=2.9u
meas tran final_vsr avg v(vsr) from=2.8u to=2.9u
meas tran avg_vsbuf avg i(vsbuf) from=2.8u to=2.9u
meas tran avg_vsamp avg i(vsamp) from=2.8u to=2.9u
meas tran isup avg i(vsup) from=2.8u to=2.9u
let ibuf_ua = avg_vsbuf*1e6
let iamp_ua = avg_vsamp*1e6
let supply_ua = -isup*1e6

* START-UP
* Ready is the last time before the kicks at which a level or current is outside its 1% band.
let early = time lt 2.95u
let ready = 1u
foreach node vcms vra vsr
  let band = 0.01*abs(final_$node)
  let last = vecmax(time*early*(abs(v($node) - final_$node) gt band))
  if last > ready
    let ready = last
  end
end
foreach source vsbuf vsamp
  let band = 0.01*abs(avg_$source)
  let last = vecmax(time*early*(abs(i($source) - avg_$source) gt band))
  if last > ready
    let ready = last
  end
end
let ready_us = (ready - 1u)*1e6

* KICK
let base = 0
let peakp = 0
let peakn = 0
meas tran base find v(vra) at=2.999u
meas tran peakp max v(vra) from=3u to=3.1u
meas tran peakn min v(vra) from=3.2u to=3.3u
* The residue is the largest deviation from 25 ns to 50 ns after each kick.
meas tran restp_max max v(vra) from=3.025u to=3.05u
meas tran restp_min min v(vra) from=3.025u to=3.05u
meas tran restn_max max v(vra) from=3.225u to=3.25u
meas tran restn_min min v(vra) from=3.225u to=3.25u
if base = 0 or peakp = 0 or peakn = 0
  echo "error: VRA kick not measured"
  let missing = 1
end
let kickp = (peakp - base)*1e3
let kickn = (base - peakn)*1e3
let vra_kick_mv = kickp
if kickn > kickp
  let vra_kick_mv = kickn
end
let residue = vector(4)
let residue[0] = abs(restp_max - base)
let residue[1] = abs(restp_min - base)
let residue[2] = abs(restn_max - base)
let residue[3] = abs(restn_min - base)
let vra_recover_mv = vecmax(residue)*1e3
if missing = 0
  echo "vra_kick_up_mv = $&kickp"
  echo "vra_kick_down_mv = $&kickn"
  echo "vcms_v = $&final_vcms"
  echo "vra_v = $&final_vra"
  echo "vsr_v = $&final_vsr"
  echo "ibuf_ua = $&ibuf_ua"
  echo "iamp_ua = $&iamp_ua"
  echo "supply_ua = $&supply_ua"
  echo "vra_kick_mv = $&vra_kick_mv"
  echo "vra_recover_mv = $&vra_recover_mv"
  echo "ready_us = $&ready_us"
end
.endc
.end
