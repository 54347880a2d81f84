.subckt kursa_buffer INP INN WBP WBN IB VDD VSS
* Wide devices are split into 10 um fingers because a single sg13_lv finger
* much wider than 10 um loses most of its current in the model.

* BIAS DIODE
XMD IB IB VDD VDD sg13_lv_pmos w=8u l=0.3u m=6 as=2.72p ad=2.72p ps=16.68u pd=16.68u     ; 10 uA, 1:10 to the sources
XCIB IB VDD cap_cmim w=51.6u l=51.6u                                                       ; 4 pF

* CURRENT SOURCES
XCSP WBP IB VDD VDD sg13_lv_pmos w=10u l=0.3u m=48 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 100 uA, Vdsat 0.098 V at ss_cold
XCSN WBN IB VDD VDD sg13_lv_pmos w=10u l=0.3u m=48 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* FOLLOWERS
* Bodies sit on the sources in their own n-wells, so the gain has no body-effect loss.
XSFP VSS INP WBP WBP sg13_lv_pmos w=10u l=0.13u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; Vsg 0.48 V at 100 uA, bus centre 0.68 V
XSFN VSS INN WBN WBN sg13_lv_pmos w=10u l=0.13u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* WIRE LOADS
XCWP WBP VSS cap_cmim w=4.42u l=4.42u                                                      ; 30 fF to the array edge
XCWN WBN VSS cap_cmim w=4.42u l=4.42u
XCWI IB VSS cap_cmim w=4.42u l=4.42u
.ends kursa_buffer
