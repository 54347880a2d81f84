.subckt kursa_cmfb OUTP OUTN CMC VOCM VCMB RST RSTB VDD VSS

* SENSE CAPACITORS
XSENSEP CMC OUTP cap_cmim w=7.25u l=7.25u ; 80 fF
XSENSEN CMC OUTN cap_cmim w=7.25u l=7.25u

* REFRESH CAPACITORS
XREFRESHP HIGHP LOWP cap_cmim w=10.27u l=10.27u ; 160 fF, twice the sense capacitor for a fast cold start
XREFRESHN HIGHN LOWN cap_cmim w=10.27u l=10.27u

* REFRESH SWITCHES
* The low plates sit near VCMB, where a PMOS barely conducts, so they have small NMOS switches
* alone. Their channel charge shifts the read common mode, by 6 mV at ff_hot with 1u/0.5u
* gates; 0.13 um ones left a 10 ns tail in the transfer at ss_cold.
XN1 HIGHP RSTD VOCM VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1 HIGHP RSTBD VOCM VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2 LOWP RST VCMB VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN3 HIGHN RSTD VOCM VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3 HIGHN RSTBD VOCM VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN4 LOWN RST VCMB VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TRANSFER SWITCHES
XN5 HIGHP RSTBD OUTP VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5 HIGHP RSTD OUTP VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN6 LOWP RSTB CMC VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN7 HIGHN RSTBD OUTN VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP7 HIGHN RSTD OUTN VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN8 LOWN RSTB CMC VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* HIGH-SIDE DELAY
* Every switch on the high plates runs about 0.6 ns behind RST, so the low plates open first
* and hold their charge whatever the high plates do. With all switches on RST, the high
* plates opened first and RSTB rising 30 ps ahead of RST's fall moved the read common mode
* by 10 mV.
XRDB RSTB RSTBD VSS rppd w=1u l=48u ; 12.5 kOhm
XCDB RSTBD VSS cap_cmim w=5u l=5u   ; 38 fF, about 0.6 ns with the gates
XRD RST RSTD VSS rppd w=1u l=48u
XCD RSTD VSS cap_cmim w=5u l=5u

* WIRE LOADS
C1 CMC VSS 5f

.ends kursa_cmfb
