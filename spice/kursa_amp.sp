.subckt kursa_amp SUMP SUMN OUTP OUTN RST RSTB CMC VCMB IB VSR VDD VSS
Xota SUMP SUMN OUTP OUTN CMC VCMB IB VDD VSS kursa_ota
Xfeedback SUMP SUMN OUTP OUTN RST RSTB VSR VDD VSS kursa_amp_feedback
.ends kursa_amp

.subckt kursa_ota SUMP SUMN OUTP OUTN CMC VCMB IB VDD VSS

* BIAS
XPB IB IB VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA diode, 2.5 uA/um
XNB VBL VCMB VSS VSS sg13_lv_nmos w=2.25u l=0.5u as=0.765p ad=0.765p ps=5.18u pd=5.18u ; about 8 uA, same finger width as the folding sources
XPBL VBL VBL VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; loads run 8 times this
XNM VCP VCMB VSS VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPVC VCP VCP VDD VDD sg13_lv_pmos w=1.6u l=1.3u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; sets about 0.2 V across the loads

* REPLICA
XPR1 VCMB IB VDD VDD sg13_lv_pmos w=5.2u l=0.5u as=1.768p ad=1.768p ps=11.08u pd=11.08u ; half tail over 13
XPR2 VCMB VBL VDD VDD sg13_lv_pmos w=2.46u l=0.5u as=0.836p ad=0.836p ps=5.6u pd=5.6u ; load over 13
XNR VCMB VCMB VSS VSS sg13_lv_nmos w=2.85u l=0.5u as=0.969p ad=0.969p ps=6.38u pd=6.38u m=2 ; folding source over 13, same finger width
XDVCMB VCMB VSS cap_cmim w=18.2u l=18.2u ; 0.5 pF, holds VCMB against the CMFB refresh

* INPUT PAIR
XPT TAIL IB VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=34 ; 340 uA tail
XP1 FN SUMP TAIL TAIL sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=8 ; gm about 2.7 mS at 170 uA, body on the tail
XP2 FP SUMN TAIL TAIL sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=8

* FOLDING SOURCES
XNF1 FN VCMB VSS VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=13 ; fixed half of 240 uA, wide for Vdsat 0.17 V at ff_hot
XNF2 FP VCMB VSS VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=13
XNC1 FN CMC VSS VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=13 ; CMFB half
XNC2 FP CMC VSS VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=13

* CASCODES
* Keep the cascode branches near 65 uA. At 48 uA a full-scale transfer overshoots by
* 20% and misses 0.2% settling, although the small-signal margin is unchanged.
XNK1 OUTN VCN1 FN VSS sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=2
XNK2 OUTP VCN2 FP VSS sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=2
XPK1 OUTN VCP LN VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=10 ; long for gm/gds near 70, wide to keep Vdsat
XPK2 OUTP VCP LP VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=10
XPL1 LN VBL VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8 ; about 65 uA loads
XPL2 LP VBL VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8

* CASCODE BOOST
* The kit's NMOS reaches a gm/gds of only 15 to 25 at any length, so the NMOS cascodes are
* regulated. Each folding node sits at the Vgs of its auxiliary device, 0.17 V at ff_hot
* and 0.31 V at ss_cold, which keeps folding sources and cascodes saturated.
XNA1 VCN1 FN VSS VSS sg13_lv_nmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; wide for a low Vgs, gain about 20
XNA2 VCN2 FP VSS VSS sg13_lv_nmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA1 VCN1 IB VDD VDD sg13_lv_pmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u m=2 ; 9 uA, halves the noise of the boost stage
XPA2 VCN2 IB VDD VDD sg13_lv_pmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u m=2
XCA1 VCN1 VSS cap_cmim w=11.5u l=11.5u ; 200 fF, the boost loop otherwise adds noise above 100 MHz
XCA2 VCN2 VSS cap_cmim w=11.5u l=11.5u

.ends kursa_ota

.subckt kursa_amp_feedback SUMP SUMN OUTP OUTN RST RSTB VSR VDD VSS

* FEEDBACK CAPACITORS
XFP SUMP OUTN cap_cmim w=16.27u l=16.27u ; 400 fF
XFN SUMN OUTP cap_cmim w=16.27u l=16.27u

* RESET
XRSP SUMP RST VSR VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRSN SUMN RST VSR VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRON OUTP RST OUTN VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; output short, long channel to conduct at mid-rail at ss
XROP OUTP RSTB OUTN VDD sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u m=2

* WIRE LOADS
XWSP SUMP VSS cap_cmim w=2.53u l=2.53u ; 10 fF summing node wire
XWSN SUMN VSS cap_cmim w=2.53u l=2.53u
XWOP OUTP VSS cap_cmim w=4.78u l=4.78u ; 35 fF output wire and Cf bottom plate to substrate
XWON OUTN VSS cap_cmim w=4.78u l=4.78u

.ends kursa_amp_feedback
