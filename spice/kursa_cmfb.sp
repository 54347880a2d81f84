.subckt kursa_cmfb OUTP OUTN CMC VOCM VCMB RST RSTB VDD VSS

* SENSE CAPACITORS
XSENSEP CMC OUTP cap_cmim w=7.25u l=7.25u ; 80 fF
XSENSEN CMC OUTN cap_cmim w=7.25u l=7.25u

* REFRESH CAPACITORS
XREFRESHP HIGHP LOWP cap_cmim w=10.27u l=10.27u ; 160 fF, twice the sense capacitor for a fast cold start
XREFRESHN HIGHN LOWN cap_cmim w=10.27u l=10.27u

* REFRESH SWITCHES
XN1 HIGHP RST VOCM VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1 HIGHP RSTB VOCM VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2 LOWP RST VCMB VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 LOWP RSTB VCMB VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN3 HIGHN RST VOCM VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3 HIGHN RSTB VOCM VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN4 LOWN RST VCMB VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4 LOWN RSTB VCMB VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TRANSFER SWITCHES
XN5 HIGHP RSTB OUTP VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5 HIGHP RST OUTP VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN6 LOWP RSTB CMC VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP6 LOWP RST CMC VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN7 HIGHN RSTB OUTN VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP7 HIGHN RST OUTN VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN8 LOWN RSTB CMC VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP8 LOWN RST CMC VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
C1 CMC VSS 5f

.ends kursa_cmfb
