KURSA pointer logic through d_cosim

.param vdd=1.2
.include build/rtl/kursa_pointer_cosim.inc

* SUPPLY AND STIMULUS
VDD VDD 0 {vdd}
VCLK CLKL_S 0 pulse(0 {vdd} 5n 0.2n 0.2n 12.3n 25n)
VRST RST_N_S 0 pwl(0 0 45n 0 45.2n {vdd})
* single trigger at the rising edge of sample 12, 3-cell at sample 20, a refused one at 24
VTRIG TRIGGER_S 0 pwl(0 0 345n 0 345.2n {vdd} 365n {vdd} 365.2n 0
+ 545n 0 545.2n {vdd} 565n {vdd} 565.2n 0 645n 0 645.2n {vdd} 665n {vdd} 665.2n 0)
VTHREE THREE_CELL_S 0 pwl(0 0 445n 0 445.2n {vdd})
* latency 5, then 4, then 31
VLAT0 LAT0_S 0 pwl(0 {vdd} 445n {vdd} 445.2n 0 645n 0 645.2n {vdd})
VLAT1 LAT1_S 0 pwl(0 0 645n 0 645.2n {vdd})
VLAT2 LAT2_S 0 {vdd}
VLAT3 LAT3_S 0 pwl(0 0 645n 0 645.2n {vdd})
VLAT4 LAT4_S 0 pwl(0 0 645n 0 645.2n {vdd})
RCLKL CLKL_S CLKL 200
CCLKL CLKL 0 10f
RRST_N RST_N_S RST_N 200
CRST_N RST_N 0 10f
RTRIGGER TRIGGER_S TRIGGER 200
CTRIGGER TRIGGER 0 10f
RTHREE_CELL THREE_CELL_S THREE_CELL 200
CTHREE_CELL THREE_CELL 0 10f
RLAT0 LAT0_S LAT0 200
CLAT0 LAT0 0 10f
RLAT1 LAT1_S LAT1 200
CLAT1 LAT1 0 10f
RLAT2 LAT2_S LAT2 200
CLAT2 LAT2 0 10f
RLAT3 LAT3_S LAT3 200
CLAT3 LAT3 0 10f
RLAT4 LAT4_S LAT4 200
CLAT4 LAT4 0 10f

* LOGIC
ALOGIC_IN [CLKL RST_N TRIGGER THREE_CELL LAT0 LAT1 LAT2 LAT3 LAT4]
+ [d_clkl d_rst_n d_trigger d_three_cell d_lat0 d_lat1 d_lat2 d_lat3 d_lat4] kursa_logic_in
ALOGIC [d_clkl d_rst_n d_trigger d_three_cell d_lat0 d_lat1 d_lat2 d_lat3 d_lat4]
+ [d_wsel0 d_wsel1 d_wsel2 d_wsel3 d_wsel4 d_wsel5 d_wsel6 d_wsel7 d_wsel8 d_wsel9 d_wsel10
+ d_wsel11 d_wsel12 d_wsel13 d_wsel14 d_wsel15 d_wsel16 d_wsel17 d_wsel18 d_wsel19 d_wsel20
+ d_wsel21 d_wsel22 d_wsel23 d_wsel24 d_wsel25 d_wsel26 d_wsel27 d_wsel28 d_wsel29 d_wsel30
+ d_wsel31 d_wseln0 d_wseln1 d_wseln2 d_wseln3 d_wseln4 d_wseln5 d_wseln6 d_wseln7 d_wseln8
+ d_wseln9 d_wseln10 d_wseln11 d_wseln12 d_wseln13 d_wseln14 d_wseln15 d_wseln16 d_wseln17
+ d_wseln18 d_wseln19 d_wseln20 d_wseln21 d_wseln22 d_wseln23 d_wseln24 d_wseln25 d_wseln26
+ d_wseln27 d_wseln28 d_wseln29 d_wseln30 d_wseln31 d_rseln0 d_rseln1 d_rseln2 d_rseln3 d_rseln4
+ d_rseln5 d_rseln6 d_rseln7 d_rseln8 d_rseln9 d_rseln10 d_rseln11 d_rseln12 d_rseln13 d_rseln14
+ d_rseln15 d_rseln16 d_rseln17 d_rseln18 d_rseln19 d_rseln20 d_rseln21 d_rseln22 d_rseln23
+ d_rseln24 d_rseln25 d_rseln26 d_rseln27 d_rseln28 d_rseln29 d_rseln30 d_rseln31 d_xfer d_valid
+ d_error d_ra0 d_ra1 d_ra2 d_ra3 d_ra4] kursa_pointer_logic
ALOGIC_OUT [d_wsel0 d_wsel1 d_wsel2 d_wsel3 d_wsel4 d_wsel5 d_wsel6 d_wsel7 d_wsel8 d_wsel9
+ d_wsel10 d_wsel11 d_wsel12 d_wsel13 d_wsel14 d_wsel15 d_wsel16 d_wsel17 d_wsel18 d_wsel19
+ d_wsel20 d_wsel21 d_wsel22 d_wsel23 d_wsel24 d_wsel25 d_wsel26 d_wsel27 d_wsel28 d_wsel29
+ d_wsel30 d_wsel31 d_wseln0 d_wseln1 d_wseln2 d_wseln3 d_wseln4 d_wseln5 d_wseln6 d_wseln7
+ d_wseln8 d_wseln9 d_wseln10 d_wseln11 d_wseln12 d_wseln13 d_wseln14 d_wseln15 d_wseln16 d_wseln17
+ d_wseln18 d_wseln19 d_wseln20 d_wseln21 d_wseln22 d_wseln23 d_wseln24 d_wseln25 d_wseln26
+ d_wseln27 d_wseln28 d_wseln29 d_wseln30 d_wseln31 d_rseln0 d_rseln1 d_rseln2 d_rseln3 d_rseln4
+ d_rseln5 d_rseln6 d_rseln7 d_rseln8 d_rseln9 d_rseln10 d_rseln11 d_rseln12 d_rseln13 d_rseln14
+ d_rseln15 d_rseln16 d_rseln17 d_rseln18 d_rseln19 d_rseln20 d_rseln21 d_rseln22 d_rseln23
+ d_rseln24 d_rseln25 d_rseln26 d_rseln27 d_rseln28 d_rseln29 d_rseln30 d_rseln31 d_xfer d_valid
+ d_error d_ra0 d_ra1 d_ra2 d_ra3 d_ra4]
+ [WSEL0_S WSEL1_S WSEL2_S WSEL3_S WSEL4_S WSEL5_S WSEL6_S WSEL7_S WSEL8_S WSEL9_S WSEL10_S
+ WSEL11_S WSEL12_S WSEL13_S WSEL14_S WSEL15_S WSEL16_S WSEL17_S WSEL18_S WSEL19_S WSEL20_S
+ WSEL21_S WSEL22_S WSEL23_S WSEL24_S WSEL25_S WSEL26_S WSEL27_S WSEL28_S WSEL29_S WSEL30_S
+ WSEL31_S WSELN0_S WSELN1_S WSELN2_S WSELN3_S WSELN4_S WSELN5_S WSELN6_S WSELN7_S WSELN8_S
+ WSELN9_S WSELN10_S WSELN11_S WSELN12_S WSELN13_S WSELN14_S WSELN15_S WSELN16_S WSELN17_S
+ WSELN18_S WSELN19_S WSELN20_S WSELN21_S WSELN22_S WSELN23_S WSELN24_S WSELN25_S WSELN26_S
+ WSELN27_S WSELN28_S WSELN29_S WSELN30_S WSELN31_S RSELN0_S RSELN1_S RSELN2_S RSELN3_S RSELN4_S
+ RSELN5_S RSELN6_S RSELN7_S RSELN8_S RSELN9_S RSELN10_S RSELN11_S RSELN12_S RSELN13_S RSELN14_S
+ RSELN15_S RSELN16_S RSELN17_S RSELN18_S RSELN19_S RSELN20_S RSELN21_S RSELN22_S RSELN23_S
+ RSELN24_S RSELN25_S RSELN26_S RSELN27_S RSELN28_S RSELN29_S RSELN30_S RSELN31_S XFER_S VALID_S
+ ERROR_S RA0_S RA1_S RA2_S RA3_S RA4_S] kursa_logic_out

* LOADS
* A series resistor and about 10 fF of driver input stand for each gate input.
RWSEL0 WSEL0_S WSEL0 200
RWSEL1 WSEL1_S WSEL1 200
RWSEL2 WSEL2_S WSEL2 200
RWSEL3 WSEL3_S WSEL3 200
RWSEL4 WSEL4_S WSEL4 200
RWSEL5 WSEL5_S WSEL5 200
RWSEL6 WSEL6_S WSEL6 200
RWSEL7 WSEL7_S WSEL7 200
RWSEL8 WSEL8_S WSEL8 200
RWSEL9 WSEL9_S WSEL9 200
RWSEL10 WSEL10_S WSEL10 200
RWSEL11 WSEL11_S WSEL11 200
RWSEL12 WSEL12_S WSEL12 200
RWSEL13 WSEL13_S WSEL13 200
RWSEL14 WSEL14_S WSEL14 200
RWSEL15 WSEL15_S WSEL15 200
RWSEL16 WSEL16_S WSEL16 200
RWSEL17 WSEL17_S WSEL17 200
RWSEL18 WSEL18_S WSEL18 200
RWSEL19 WSEL19_S WSEL19 200
RWSEL20 WSEL20_S WSEL20 200
RWSEL21 WSEL21_S WSEL21 200
RWSEL22 WSEL22_S WSEL22 200
RWSEL23 WSEL23_S WSEL23 200
RWSEL24 WSEL24_S WSEL24 200
RWSEL25 WSEL25_S WSEL25 200
RWSEL26 WSEL26_S WSEL26 200
RWSEL27 WSEL27_S WSEL27 200
RWSEL28 WSEL28_S WSEL28 200
RWSEL29 WSEL29_S WSEL29 200
RWSEL30 WSEL30_S WSEL30 200
RWSEL31 WSEL31_S WSEL31 200
RWSELN0 WSELN0_S WSELN0 200
RWSELN1 WSELN1_S WSELN1 200
RWSELN2 WSELN2_S WSELN2 200
RWSELN3 WSELN3_S WSELN3 200
RWSELN4 WSELN4_S WSELN4 200
RWSELN5 WSELN5_S WSELN5 200
RWSELN6 WSELN6_S WSELN6 200
RWSELN7 WSELN7_S WSELN7 200
RWSELN8 WSELN8_S WSELN8 200
RWSELN9 WSELN9_S WSELN9 200
RWSELN10 WSELN10_S WSELN10 200
RWSELN11 WSELN11_S WSELN11 200
RWSELN12 WSELN12_S WSELN12 200
RWSELN13 WSELN13_S WSELN13 200
RWSELN14 WSELN14_S WSELN14 200
RWSELN15 WSELN15_S WSELN15 200
RWSELN16 WSELN16_S WSELN16 200
RWSELN17 WSELN17_S WSELN17 200
RWSELN18 WSELN18_S WSELN18 200
RWSELN19 WSELN19_S WSELN19 200
RWSELN20 WSELN20_S WSELN20 200
RWSELN21 WSELN21_S WSELN21 200
RWSELN22 WSELN22_S WSELN22 200
RWSELN23 WSELN23_S WSELN23 200
RWSELN24 WSELN24_S WSELN24 200
RWSELN25 WSELN25_S WSELN25 200
RWSELN26 WSELN26_S WSELN26 200
RWSELN27 WSELN27_S WSELN27 200
RWSELN28 WSELN28_S WSELN28 200
RWSELN29 WSELN29_S WSELN29 200
RWSELN30 WSELN30_S WSELN30 200
RWSELN31 WSELN31_S WSELN31 200
RRSELN0 RSELN0_S RSELN0 200
RRSELN1 RSELN1_S RSELN1 200
RRSELN2 RSELN2_S RSELN2 200
RRSELN3 RSELN3_S RSELN3 200
RRSELN4 RSELN4_S RSELN4 200
RRSELN5 RSELN5_S RSELN5 200
RRSELN6 RSELN6_S RSELN6 200
RRSELN7 RSELN7_S RSELN7 200
RRSELN8 RSELN8_S RSELN8 200
RRSELN9 RSELN9_S RSELN9 200
RRSELN10 RSELN10_S RSELN10 200
RRSELN11 RSELN11_S RSELN11 200
RRSELN12 RSELN12_S RSELN12 200
RRSELN13 RSELN13_S RSELN13 200
RRSELN14 RSELN14_S RSELN14 200
RRSELN15 RSELN15_S RSELN15 200
RRSELN16 RSELN16_S RSELN16 200
RRSELN17 RSELN17_S RSELN17 200
RRSELN18 RSELN18_S RSELN18 200
RRSELN19 RSELN19_S RSELN19 200
RRSELN20 RSELN20_S RSELN20 200
RRSELN21 RSELN21_S RSELN21 200
RRSELN22 RSELN22_S RSELN22 200
RRSELN23 RSELN23_S RSELN23 200
RRSELN24 RSELN24_S RSELN24 200
RRSELN25 RSELN25_S RSELN25 200
RRSELN26 RSELN26_S RSELN26 200
RRSELN27 RSELN27_S RSELN27 200
RRSELN28 RSELN28_S RSELN28 200
RRSELN29 RSELN29_S RSELN29 200
RRSELN30 RSELN30_S RSELN30 200
RRSELN31 RSELN31_S RSELN31 200
RXFER XFER_S XFER 200
RVALID VALID_S VALID 200
RERROR ERROR_S ERROR 200
RRA0 RA0_S RA0 200
RRA1 RA1_S RA1 200
RRA2 RA2_S RA2 200
RRA3 RA3_S RA3 200
RRA4 RA4_S RA4 200
CWSEL0 WSEL0 0 10f
CWSEL1 WSEL1 0 10f
CWSEL2 WSEL2 0 10f
CWSEL3 WSEL3 0 10f
CWSEL4 WSEL4 0 10f
CWSEL5 WSEL5 0 10f
CWSEL6 WSEL6 0 10f
CWSEL7 WSEL7 0 10f
CWSEL8 WSEL8 0 10f
CWSEL9 WSEL9 0 10f
CWSEL10 WSEL10 0 10f
CWSEL11 WSEL11 0 10f
CWSEL12 WSEL12 0 10f
CWSEL13 WSEL13 0 10f
CWSEL14 WSEL14 0 10f
CWSEL15 WSEL15 0 10f
CWSEL16 WSEL16 0 10f
CWSEL17 WSEL17 0 10f
CWSEL18 WSEL18 0 10f
CWSEL19 WSEL19 0 10f
CWSEL20 WSEL20 0 10f
CWSEL21 WSEL21 0 10f
CWSEL22 WSEL22 0 10f
CWSEL23 WSEL23 0 10f
CWSEL24 WSEL24 0 10f
CWSEL25 WSEL25 0 10f
CWSEL26 WSEL26 0 10f
CWSEL27 WSEL27 0 10f
CWSEL28 WSEL28 0 10f
CWSEL29 WSEL29 0 10f
CWSEL30 WSEL30 0 10f
CWSEL31 WSEL31 0 10f
CWSELN0 WSELN0 0 10f
CWSELN1 WSELN1 0 10f
CWSELN2 WSELN2 0 10f
CWSELN3 WSELN3 0 10f
CWSELN4 WSELN4 0 10f
CWSELN5 WSELN5 0 10f
CWSELN6 WSELN6 0 10f
CWSELN7 WSELN7 0 10f
CWSELN8 WSELN8 0 10f
CWSELN9 WSELN9 0 10f
CWSELN10 WSELN10 0 10f
CWSELN11 WSELN11 0 10f
CWSELN12 WSELN12 0 10f
CWSELN13 WSELN13 0 10f
CWSELN14 WSELN14 0 10f
CWSELN15 WSELN15 0 10f
CWSELN16 WSELN16 0 10f
CWSELN17 WSELN17 0 10f
CWSELN18 WSELN18 0 10f
CWSELN19 WSELN19 0 10f
CWSELN20 WSELN20 0 10f
CWSELN21 WSELN21 0 10f
CWSELN22 WSELN22 0 10f
CWSELN23 WSELN23 0 10f
CWSELN24 WSELN24 0 10f
CWSELN25 WSELN25 0 10f
CWSELN26 WSELN26 0 10f
CWSELN27 WSELN27 0 10f
CWSELN28 WSELN28 0 10f
CWSELN29 WSELN29 0 10f
CWSELN30 WSELN30 0 10f
CWSELN31 WSELN31 0 10f
CRSELN0 RSELN0 0 10f
CRSELN1 RSELN1 0 10f
CRSELN2 RSELN2 0 10f
CRSELN3 RSELN3 0 10f
CRSELN4 RSELN4 0 10f
CRSELN5 RSELN5 0 10f
CRSELN6 RSELN6 0 10f
CRSELN7 RSELN7 0 10f
CRSELN8 RSELN8 0 10f
CRSELN9 RSELN9 0 10f
CRSELN10 RSELN10 0 10f
CRSELN11 RSELN11 0 10f
CRSELN12 RSELN12 0 10f
CRSELN13 RSELN13 0 10f
CRSELN14 RSELN14 0 10f
CRSELN15 RSELN15 0 10f
CRSELN16 RSELN16 0 10f
CRSELN17 RSELN17 0 10f
CRSELN18 RSELN18 0 10f
CRSELN19 RSELN19 0 10f
CRSELN20 RSELN20 0 10f
CRSELN21 RSELN21 0 10f
CRSELN22 RSELN22 0 10f
CRSELN23 RSELN23 0 10f
CRSELN24 RSELN24 0 10f
CRSELN25 RSELN25 0 10f
CRSELN26 RSELN26 0 10f
CRSELN27 RSELN27 0 10f
CRSELN28 RSELN28 0 10f
CRSELN29 RSELN29 0 10f
CRSELN30 RSELN30 0 10f
CRSELN31 RSELN31 0 10f
CXFER XFER 0 10f
CVALID VALID 0 10f
CERROR ERROR 0 10f
CRA0 RA0 0 10f
CRA1 RA1 0 10f
CRA2 RA2 0 10f
CRA3 RA3 0 10f
CRA4 RA4 0 10f

.control
set num_threads=1
save VDD CLKL WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSELN1 RSELN7 RSELN16 RSELN17 RSELN18
+ XFER VALID ERROR RA0 RA1 RA2 RA3 RA4
tran 0.1n 720n

* PROBES
set nodes  = ( WSEL0 WSEL1 WSEL0 WSEL1 WSELN1 WSEL1 WSEL2 WSEL2 WSEL3 WSEL4 )
set times  = ( 50n   50n   65n   65n   65n    90n   90n   115n  115n  140n  )
set levels = ( 1     0     0     1     0      0     1     0     1     1     )
set nodes  = ( $nodes  XFER VALID RSELN7 RA0  RA1  RA2  RA3  RA4  ERROR VALID XFER RSELN7 )
set times  = ( $times  380n 380n  380n   380n 380n 380n 380n 380n 380n  405n  405n 405n   )
set levels = ( $levels 1    1     0      1    1    1    0    0    0     0     0    1      )
set nodes  = ( $nodes  VALID RSELN16 RA0  RA4  RSELN17 RA0  RA4  RSELN18 RA0  RA1  RA4  ERROR ERROR )
set times  = ( $times  580n  580n    580n 580n 630n    630n 630n 680n    680n 680n 680n 670n  690n  )
set levels = ( $levels 1     0       0    1    0       1    1    0       0    1    1    1     0     )

let supply = -1
meas tran supply find v(VDD) at=1n
let half = supply / 2

let failures = 0
let index = 0
foreach node $nodes
  let index = index + 1
  set time = $times[$&index]
  set level = $levels[$&index]
  let probe = -1
  meas tran probe find v($node) at=$time
  if abs(probe / supply - $level) > 0.2
    echo "miss: $node at $time is not $level"
    let failures = failures + 1
  end
end

* WRITE SELECT DELAY
let wsel_delay = -1
meas tran wsel_delay trig v(CLKL) val=$&half rise=3 targ v(WSEL1) val=$&half rise=1
if wsel_delay < 0
  echo "miss: no WSEL1 edge after the first sampling edge"
  let failures = failures + 1
else
  let wsel_delay_ns = wsel_delay * 1e9
  echo "wsel_delay_ns = $&wsel_delay_ns"
end

echo "cosim_failures = $&failures"
.endc

.end
