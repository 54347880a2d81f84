.subckt kursa_buffer INP INN WBP WBN IB VDD VSS
* Wide devices are split into 10 um fingers because a single sg13_lv finger
* much wider than 10 um loses most of its current in the model.

* BIAS DIODE
XMD IB IB SD VDD sg13_lv_pmos w=10u l=0.5u m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u     ; 10 uA, 1:13 to the sources
XRD VDD SD VSS rppd w=1u l=7.475u                                                        ; 2 kOhm, the sources' 20 mV drop
XCIB IB VDD cap_cmim w=51.6u l=51.6u                                                      ; 4 pF

* CURRENT SOURCES
* The rppd in each source lowers its noise current and its output conductance, which
* together with the long followers gives a gain of 0.986 or more at every corner.
XCSP WBP IB SP VDD sg13_lv_pmos w=10u l=0.5u m=104 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 130 uA, Vdsat 0.095 V at ss_cold
XRP VDD SP VSS rppd w=4u l=2.3u                                                          ; 170 Ohm
XCSN WBN IB SN VDD sg13_lv_pmos w=10u l=0.5u m=104 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRN VDD SN VSS rppd w=4u l=2.3u

* FOLLOWERS
* Bodies sit on the sources in their own n-wells, so the gain has no body-effect loss.
XSFP VSS INP WBP WBP sg13_lv_pmos w=10u l=1u m=16 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; long for gds, Vsg 0.48 V at 130 uA
XSFN VSS INN WBN WBN sg13_lv_pmos w=10u l=1u m=16 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* BUS CAPACITORS
* They limit the followers' noise bandwidth on the bus. At about 1.8 pF the upward slew
* of a full-scale step, carried by the source current alone, no longer fits the write
* window at fs_hot.
XCBP WBP VSS cap_cmim w=30u l=30u                                                          ; 1.35 pF
XCBN WBN VSS cap_cmim w=30u l=30u

* WIRE LOADS
XCWP WBP VSS cap_cmim w=4.42u l=4.42u                                                      ; 30 fF to the array edge
XCWN WBN VSS cap_cmim w=4.42u l=4.42u
XCWI IB VSS cap_cmim w=4.42u l=4.42u
.ends kursa_buffer
