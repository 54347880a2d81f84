KURSA write buffer settling into one cell per side

* SUPPLY AND LEVELS
* A 20 mV supply step with a 1 ns edge at 265 ns, once every cell is settled
VSUP VDD 0 PWL(0 {vdd} 265n {vdd} 266n {vdd + 0.02})
VSS VSS 0 0
* Levels are kursa_bias's at ss_cold.
VCMS VCMS 0 0.36
VRA VRA 0 0.42
VSR VSR 0 0.039
VIDLE IDLE 0 0.6
IB IB 0 10u

* SHAPER MODEL
* -300 mV in the first clock, +300 mV from 31.5 ns, after the first cell has opened.
VINP SHP 0 PWL(0 0.05 31.4n 0.05 31.6n 0.35)
VINN SHN 0 PWL(0 0.35 31.4n 0.35 31.6n 0.05)
RINP SHP INP 1k
RINN SHN INN 1k

XBUF INP INN WBP WBN IB VDD VSS kursa_buffer

* GATE PHASES
* Clock edges at 5, 30 and 55 ns. Cell 1 is written in the first clock and again in the
* third. Cell 2 is read until 20 ns and written in the second clock.
VWRN1 WRN1 0 PWL(0 0 6.1n 0 6.3n {vdd} 59.4n {vdd} 59.6n 0)
VWR1 WR1 0 PWL(0 {vdd} 6.1n {vdd} 6.3n 0 59.4n 0 59.6n {vdd})
VBP1 BP1 0 PWL(0 {vdd} 5.1n {vdd} 5.3n 0 58.9n 0 59.1n {vdd})
VRD2 RD2 0 PWL(0 {vdd} 19.9n {vdd} 20.1n 0)
VWRN2 WRN2 0 PWL(0 {vdd} 34.4n {vdd} 34.6n 0 56.1n 0 56.3n {vdd})
VWR2 WR2 0 PWL(0 0 34.4n 0 34.6n {vdd} 56.1n {vdd} 56.3n 0)
VBP2 BP2 0 PWL(0 0 33.9n 0 34.1n {vdd} 55.1n {vdd} 55.3n 0)

* CELLS UNDER WRITE
.subckt bench_cell BUS WR WRN BP RD VCMS VRA VSR PLATEA PLATEB VSS
XMW BUS WRN PLATEA BUS sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMD PLATEA WR PLATEA PLATEA sg13_lv_pmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMB PLATEB BP VCMS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRA PLATEA RD VRA VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMRB PLATEB RD VSR VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC PLATEB PLATEA cap_cmim w=16.27u l=16.27u
* estimated plate parasitics, 40 fF and 10 fF
XCPA PLATEA VSS cap_cmim w=5.1u l=5.1u
XCPB PLATEB VSS cap_cmim w=2.5u l=2.5u
.ends bench_cell

XP1 WBP WR1 WRN1 BP1 0 VCMS VRA VSR AP1 BP1P VSS bench_cell
XN1 WBN WR1 WRN1 BP1 0 VCMS VRA VSR AN1 BN1P VSS bench_cell
XP2 WBP WR2 WRN2 BP2 RD2 VCMS VRA VSR AP2 BP2P VSS bench_cell
XN2 WBN WR2 WRN2 BP2 RD2 VCMS VRA VSR AN2 BN2P VSS bench_cell

* IDLE SWITCHES AND BUS WIRE
XIDLEP WBP VDD IDLE WBP sg13_lv_pmos w=10u l=0.3u m=30 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XIDLEN WBN VDD IDLE WBN sg13_lv_pmos w=10u l=0.3u m=30 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XBUSP WBP VSS cap_cmim w=14.1u l=14.1u
XBUSN WBN VSS cap_cmim w=14.1u l=14.1u

.control
set num_threads=1
save v(wbp) v(wbn) v(ap1) v(an1) v(bp1p) v(bn1p) v(ap2) v(an2) v(bp2p) v(bn2p) v(vdd)
+ @n.xbuf.xcsp.nsg13_lv_pmos[vdss] @n.xbuf.xcsn.nsg13_lv_pmos[vdss]
+ @n.xbuf.xcsp.nsg13_lv_pmos[vds] @n.xbuf.xcsn.nsg13_lv_pmos[vds]
tran 0.1n 290n 0 0.1n
let missing = 0
let cell1 = (v(ap1) - v(bp1p)) - (v(an1) - v(bn1p))
let cell2 = (v(ap2) - v(bp2p)) - (v(an2) - v(bn2p))

* SETTLED REFERENCE
* Cell 1 stays on the bus from 59.5 ns to the end, so its last value is the settled one.
meas tran final avg cell1 from=250n to=260n

* ERRORS 20 NS AFTER CLOSING
meas tran just_read find cell2 at=54.6n
meas tran opposite find cell1 at=79.6n
let error_read = abs(just_read - final)*1e3
let error_opposite = abs(opposite - final)*1e3
let write_error_mv = error_read
if error_opposite > error_read
  let write_error_mv = error_opposite
end

* BUS LEVELS AT FULL SCALE
meas tran wbp_low find v(wbp) at=30n
meas tran wbn_high find v(wbn) at=30n
meas tran wbp_high find v(wbp) at=250n
meas tran wbn_low find v(wbn) at=250n
let wb_min_v = wbp_low
if wbn_low < wb_min_v
  let wb_min_v = wbn_low
end
let wb_max_v = wbp_high
if wbn_high > wb_max_v
  let wb_max_v = wbn_high
end
meas tran vdsat_p find @n.xbuf.xcsp.nsg13_lv_pmos[vdss] at=250n
meas tran vdsat_n find @n.xbuf.xcsn.nsg13_lv_pmos[vdss] at=30n
meas tran vds_p find @n.xbuf.xcsp.nsg13_lv_pmos[vds] at=250n
meas tran vds_n find @n.xbuf.xcsn.nsg13_lv_pmos[vds] at=30n
let source_vdsat_v = vdsat_p
if vdsat_n > vdsat_p
  let source_vdsat_v = vdsat_n
end
let source_vds_min_v = abs(vds_p)
if abs(vds_n) < source_vds_min_v
  let source_vds_min_v = abs(vds_n)
end
let margin_p = abs(vds_p) - abs(vdsat_p)
let margin_n = abs(vds_n) - abs(vdsat_n)
let source_margin_v = margin_p
if margin_n < margin_p
  let source_margin_v = margin_n
end

* GAIN OVER FULL SCALE
* Bus difference at +300 mV against -300 mV, over the 600 mV between them
let gain = ((wbp_high - wbn_low) - (wbp_low - wbn_high))/0.6

* SUPPLY STEP
* Worst excursion of the bus common mode and difference in the 25 ns after the step,
* so any sampling instant that the step can meet is covered.
let bus_cm = (v(wbp) + v(wbn))/2
let bus_dm = v(wbp) - v(wbn)
meas tran cm_before find bus_cm at=264.9n
meas tran dm_before find bus_dm at=264.9n
meas tran cm_max max bus_cm from=265n to=290n
meas tran cm_min min bus_cm from=265n to=290n
meas tran dm_max max bus_dm from=265n to=290n
meas tran dm_min min bus_dm from=265n to=290n
let bus_ripple_cm_mv = 1e3*abs(cm_max - cm_before)
if abs(cm_min - cm_before) > abs(cm_max - cm_before)
  let bus_ripple_cm_mv = 1e3*abs(cm_min - cm_before)
end
let bus_ripple_dm_mv = 1e3*abs(dm_max - dm_before)
if abs(dm_min - dm_before) > abs(dm_max - dm_before)
  let bus_ripple_dm_mv = 1e3*abs(dm_min - dm_before)
end

echo "write_error_read_mv = $&error_read"
echo "write_error_opposite_mv = $&error_opposite"
echo "write_error_mv = $&write_error_mv"
echo "wb_min_v = $&wb_min_v"
echo "wb_max_v = $&wb_max_v"
echo "source_vds_min_v = $&source_vds_min_v"
echo "source_vdsat_v = $&source_vdsat_v"
echo "source_margin_v = $&source_margin_v"
echo "gain = $&gain"
echo "bus_ripple_cm_mv = $&bus_ripple_cm_mv"
echo "bus_ripple_dm_mv = $&bus_ripple_dm_mv"
.endc
.end
