.include build/rtl/kursa_pointer_cosim.inc

* LOGIC INPUTS
* Bench levels reach the logic through 200 Ohm, as from an input pad
RRST rst_src rst_n 200
CRST rst_n 0 10f
RTRG trig_src trigger 200
CTRG trigger 0 10f
RTHR three_src three_cell 200
CTHR three_cell 0 10f
RLAT0 lat0_src lat0 200
CLAT0 lat0 0 10f
RLAT1 lat1_src lat1 200
CLAT1 lat1 0 10f
RLAT2 lat2_src lat2 200
CLAT2 lat2 0 10f
RLAT3 lat3_src lat3 200
CLAT3 lat3 0 10f
RLAT4 lat4_src lat4 200
CLAT4 lat4 0 10f

* LOGIC
ALOGIC_IN [clkl rst_n trigger three_cell lat0 lat1 lat2 lat3 lat4]
+ [d_clkl d_rst_n d_trigger d_three_cell d_lat0 d_lat1 d_lat2 d_lat3 d_lat4] kursa_logic_in
ALOGIC [d_clkl d_rst_n d_trigger d_three_cell d_lat0 d_lat1 d_lat2 d_lat3 d_lat4]
+ [d_wsel0 d_wsel1 d_wsel2 d_wsel3 d_wsel4 d_wsel5 d_wsel6 d_wsel7 d_wsel8 d_wsel9
+ d_wsel10 d_wsel11 d_wsel12 d_wsel13 d_wsel14 d_wsel15 d_wsel16 d_wsel17 d_wsel18 d_wsel19
+ d_wsel20 d_wsel21 d_wsel22 d_wsel23 d_wsel24 d_wsel25 d_wsel26 d_wsel27 d_wsel28 d_wsel29
+ d_wsel30 d_wsel31 d_wseln0 d_wseln1 d_wseln2 d_wseln3 d_wseln4 d_wseln5 d_wseln6 d_wseln7
+ d_wseln8 d_wseln9 d_wseln10 d_wseln11 d_wseln12 d_wseln13 d_wseln14 d_wseln15 d_wseln16 d_wseln17
+ d_wseln18 d_wseln19 d_wseln20 d_wseln21 d_wseln22 d_wseln23 d_wseln24 d_wseln25 d_wseln26 d_wseln27
+ d_wseln28 d_wseln29 d_wseln30 d_wseln31 d_rseln0 d_rseln1 d_rseln2 d_rseln3 d_rseln4 d_rseln5
+ d_rseln6 d_rseln7 d_rseln8 d_rseln9 d_rseln10 d_rseln11 d_rseln12 d_rseln13 d_rseln14 d_rseln15
+ d_rseln16 d_rseln17 d_rseln18 d_rseln19 d_rseln20 d_rseln21 d_rseln22 d_rseln23 d_rseln24 d_rseln25
+ d_rseln26 d_rseln27 d_rseln28 d_rseln29 d_rseln30 d_rseln31 d_xfer d_valid d_error d_ra0
+ d_ra1 d_ra2 d_ra3 d_ra4] kursa_pointer_logic
ALOGIC_OUT [d_wsel0 d_wsel1 d_wsel2 d_wsel3 d_wsel4 d_wsel5 d_wsel6 d_wsel7 d_wsel8 d_wsel9
+ d_wsel10 d_wsel11 d_wsel12 d_wsel13 d_wsel14 d_wsel15 d_wsel16 d_wsel17 d_wsel18 d_wsel19
+ d_wsel20 d_wsel21 d_wsel22 d_wsel23 d_wsel24 d_wsel25 d_wsel26 d_wsel27 d_wsel28 d_wsel29
+ d_wsel30 d_wsel31 d_wseln0 d_wseln1 d_wseln2 d_wseln3 d_wseln4 d_wseln5 d_wseln6 d_wseln7
+ d_wseln8 d_wseln9 d_wseln10 d_wseln11 d_wseln12 d_wseln13 d_wseln14 d_wseln15 d_wseln16 d_wseln17
+ d_wseln18 d_wseln19 d_wseln20 d_wseln21 d_wseln22 d_wseln23 d_wseln24 d_wseln25 d_wseln26 d_wseln27
+ d_wseln28 d_wseln29 d_wseln30 d_wseln31 d_rseln0 d_rseln1 d_rseln2 d_rseln3 d_rseln4 d_rseln5
+ d_rseln6 d_rseln7 d_rseln8 d_rseln9 d_rseln10 d_rseln11 d_rseln12 d_rseln13 d_rseln14 d_rseln15
+ d_rseln16 d_rseln17 d_rseln18 d_rseln19 d_rseln20 d_rseln21 d_rseln22 d_rseln23 d_rseln24 d_rseln25
+ d_rseln26 d_rseln27 d_rseln28 d_rseln29 d_rseln30 d_rseln31 d_xfer d_valid d_error d_ra0
+ d_ra1 d_ra2 d_ra3 d_ra4]
+ [wsel0_s wsel1_s wsel2_s wsel3_s wsel4_s wsel5_s wsel6_s wsel7_s wsel8_s wsel9_s
+ wsel10_s wsel11_s wsel12_s wsel13_s wsel14_s wsel15_s wsel16_s wsel17_s wsel18_s wsel19_s
+ wsel20_s wsel21_s wsel22_s wsel23_s wsel24_s wsel25_s wsel26_s wsel27_s wsel28_s wsel29_s
+ wsel30_s wsel31_s wseln0_s wseln1_s wseln2_s wseln3_s wseln4_s wseln5_s wseln6_s wseln7_s
+ wseln8_s wseln9_s wseln10_s wseln11_s wseln12_s wseln13_s wseln14_s wseln15_s wseln16_s wseln17_s
+ wseln18_s wseln19_s wseln20_s wseln21_s wseln22_s wseln23_s wseln24_s wseln25_s wseln26_s wseln27_s
+ wseln28_s wseln29_s wseln30_s wseln31_s rseln0_s rseln1_s rseln2_s rseln3_s rseln4_s rseln5_s
+ rseln6_s rseln7_s rseln8_s rseln9_s rseln10_s rseln11_s rseln12_s rseln13_s rseln14_s rseln15_s
+ rseln16_s rseln17_s rseln18_s rseln19_s rseln20_s rseln21_s rseln22_s rseln23_s rseln24_s rseln25_s
+ rseln26_s rseln27_s rseln28_s rseln29_s rseln30_s rseln31_s xfer_s valid_s error_s ra0_s
+ ra1_s ra2_s ra3_s ra4_s] kursa_logic_out

* LOGIC OUTPUTS
* 200 Ohm of output driver into each select input of the drivers
RWSEL0 wsel0_s wsel0 200
RWSEL1 wsel1_s wsel1 200
RWSEL2 wsel2_s wsel2 200
RWSEL3 wsel3_s wsel3 200
RWSEL4 wsel4_s wsel4 200
RWSEL5 wsel5_s wsel5 200
RWSEL6 wsel6_s wsel6 200
RWSEL7 wsel7_s wsel7 200
RWSEL8 wsel8_s wsel8 200
RWSEL9 wsel9_s wsel9 200
RWSEL10 wsel10_s wsel10 200
RWSEL11 wsel11_s wsel11 200
RWSEL12 wsel12_s wsel12 200
RWSEL13 wsel13_s wsel13 200
RWSEL14 wsel14_s wsel14 200
RWSEL15 wsel15_s wsel15 200
RWSEL16 wsel16_s wsel16 200
RWSEL17 wsel17_s wsel17 200
RWSEL18 wsel18_s wsel18 200
RWSEL19 wsel19_s wsel19 200
RWSEL20 wsel20_s wsel20 200
RWSEL21 wsel21_s wsel21 200
RWSEL22 wsel22_s wsel22 200
RWSEL23 wsel23_s wsel23 200
RWSEL24 wsel24_s wsel24 200
RWSEL25 wsel25_s wsel25 200
RWSEL26 wsel26_s wsel26 200
RWSEL27 wsel27_s wsel27 200
RWSEL28 wsel28_s wsel28 200
RWSEL29 wsel29_s wsel29 200
RWSEL30 wsel30_s wsel30 200
RWSEL31 wsel31_s wsel31 200
RWSELN0 wseln0_s wseln0 200
RWSELN1 wseln1_s wseln1 200
RWSELN2 wseln2_s wseln2 200
RWSELN3 wseln3_s wseln3 200
RWSELN4 wseln4_s wseln4 200
RWSELN5 wseln5_s wseln5 200
RWSELN6 wseln6_s wseln6 200
RWSELN7 wseln7_s wseln7 200
RWSELN8 wseln8_s wseln8 200
RWSELN9 wseln9_s wseln9 200
RWSELN10 wseln10_s wseln10 200
RWSELN11 wseln11_s wseln11 200
RWSELN12 wseln12_s wseln12 200
RWSELN13 wseln13_s wseln13 200
RWSELN14 wseln14_s wseln14 200
RWSELN15 wseln15_s wseln15 200
RWSELN16 wseln16_s wseln16 200
RWSELN17 wseln17_s wseln17 200
RWSELN18 wseln18_s wseln18 200
RWSELN19 wseln19_s wseln19 200
RWSELN20 wseln20_s wseln20 200
RWSELN21 wseln21_s wseln21 200
RWSELN22 wseln22_s wseln22 200
RWSELN23 wseln23_s wseln23 200
RWSELN24 wseln24_s wseln24 200
RWSELN25 wseln25_s wseln25 200
RWSELN26 wseln26_s wseln26 200
RWSELN27 wseln27_s wseln27 200
RWSELN28 wseln28_s wseln28 200
RWSELN29 wseln29_s wseln29 200
RWSELN30 wseln30_s wseln30 200
RWSELN31 wseln31_s wseln31 200
RRSELN0 rseln0_s rseln0 200
RRSELN1 rseln1_s rseln1 200
RRSELN2 rseln2_s rseln2 200
RRSELN3 rseln3_s rseln3 200
RRSELN4 rseln4_s rseln4 200
RRSELN5 rseln5_s rseln5 200
RRSELN6 rseln6_s rseln6 200
RRSELN7 rseln7_s rseln7 200
RRSELN8 rseln8_s rseln8 200
RRSELN9 rseln9_s rseln9 200
RRSELN10 rseln10_s rseln10 200
RRSELN11 rseln11_s rseln11 200
RRSELN12 rseln12_s rseln12 200
RRSELN13 rseln13_s rseln13 200
RRSELN14 rseln14_s rseln14 200
RRSELN15 rseln15_s rseln15 200
RRSELN16 rseln16_s rseln16 200
RRSELN17 rseln17_s rseln17 200
RRSELN18 rseln18_s rseln18 200
RRSELN19 rseln19_s rseln19 200
RRSELN20 rseln20_s rseln20 200
RRSELN21 rseln21_s rseln21 200
RRSELN22 rseln22_s rseln22 200
RRSELN23 rseln23_s rseln23 200
RRSELN24 rseln24_s rseln24 200
RRSELN25 rseln25_s rseln25 200
RRSELN26 rseln26_s rseln26 200
RRSELN27 rseln27_s rseln27 200
RRSELN28 rseln28_s rseln28 200
RRSELN29 rseln29_s rseln29 200
RRSELN30 rseln30_s rseln30 200
RRSELN31 rseln31_s rseln31 200
RXFER xfer_s xfer 200
RVALID valid_s valid 200
RERROR error_s error 200
* status lines, probed only
RRA0 ra0_s ra0 200
CRA0 ra0 0 10f
RRA1 ra1_s ra1 200
CRA1 ra1 0 10f
RRA2 ra2_s ra2 200
CRA2 ra2 0 10f
RRA3 ra3_s ra3 200
CRA3 ra3 0 10f
RRA4 ra4_s ra4 200
CRA4 ra4 0 10f
