.subckt kursa_amp SUMP SUMN OUTP OUTN RST RSTB CMC VCMB IB VSR VDD VSS
Xota SUMP SUMN OUTP OUTN CMC VCMB IB VDD VSS kursa_ota
Xfeedback SUMP SUMN OUTP OUTN RST RSTB VSR VDD VSS kursa_amp_feedback
.ends kursa_amp

.subckt kursa_ota SUMP SUMN OUTP OUTN CMC VCMB IB VDD VSS

* BIAS
XPB IB IB VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA diode, 2.5 uA/um
XNB VBL VCMB VSS VSS sg13_lv_nmos w=2.25u l=0.5u as=0.765p ad=0.765p ps=5.18u pd=5.18u ; about 8 uA, same finger width as the folding sources
XPBL VBL VBL VDD VDD sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; loads run 8 times this
XNM VCP VCMB VSS VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPVC VCP VCP VDD VDD sg13_lv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; the loads keep about 40 mV over Vdsat at ss_cold, fs_hot and tt

* SUPPLY BYPASS
* The PMOS bias gates follow VDD through these, so a supply edge leaves the loads' and the
* tail's Vsg alone and the output common mode keeps the CMFB's last refresh.
XCVCP VCP VDD cap_cmim w=25.8u l=25.8u ; 1 pF, against 1.3 pF of cascode gates to LN and LP
XCVBL VBL VDD cap_cmim w=18.2u l=18.2u ; 0.5 pF
XCIB IB VDD cap_cmim w=18.2u l=18.2u ; 0.5 pF

* REPLICA
* Four thirteenths of a half amplifier, with every device but the cascodes at the core's Vds,
* so that VCMB is the gate level the folding sources need at the core's own operating point.
* Its folding node is held by its own boost, as the core's, and its input devices see the
* summing nodes. Four units rather than one halve its Vt mismatch, which sets the output
* common mode under mismatch one for one.
XPR1 TAILR IB VDD VDD sg13_lv_pmos w=5.54u l=0.5u as=1.884p ad=1.884p ps=11.76u pd=11.76u m=4 ; half tail, 4/13
XPRP FOLDR SUMP TAILR TAILR sg13_lv_pmos w=2.46u l=0.13u as=0.836p ad=0.836p ps=5.6u pd=5.6u m=4 ; input device, 4/13, half on each summing node
XPRN FOLDR SUMN TAILR TAILR sg13_lv_pmos w=2.46u l=0.13u as=0.836p ad=0.836p ps=5.6u pd=5.6u m=4
XPR2 LOADR VBL VDD VDD sg13_lv_pmos w=3.69u l=0.5u as=1.255p ad=1.255p ps=8.06u pd=8.06u m=4 ; load, 4/13
XPKR VCMB VCP LOADR VDD sg13_lv_pmos w=9.85u l=0.5u as=3.349p ad=3.349p ps=20.38u pd=20.38u m=4 ; cascode, 4/13
XNKR VCMB VCNR FOLDR VSS sg13_lv_nmos w=3.69u l=0.3u as=1.255p ad=1.255p ps=8.06u pd=8.06u m=4 ; cascode, 4/13, its drain at VCMB rather than the output level
XNR FOLDR VCMB VSS VSS sg13_lv_nmos w=2.92u l=0.5u as=0.993p ad=0.993p ps=6.52u pd=6.52u m=8 ; both folding sources, 4/13, less 2.7% against the charge of the CMFB switches
XNAR VCNR FOLDR VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; the core's boost device at its current
XPAR VCNR IB VDD VDD sg13_lv_pmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u m=2
XCAR VCNR VSS cap_cmim w=11.5u l=11.5u
XDVCMB VCMB VSS cap_cmim w=18.2u l=18.2u ; 0.5 pF, holds VCMB against the CMFB refresh

* INPUT PAIR
XPT TAIL IB VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=36 ; 360 uA tail
XP1 FN SUMP TAIL TAIL sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=8 ; gm about 2.8 mS at 180 uA, body on the tail
XP2 FP SUMN TAIL TAIL sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=8

* FOLDING SOURCES
* The CMFB drives all of the folding current. With half of it on VCMB, an error of VCMB
* moved the output common mode twice over.
XNC1 FN CMC VSS VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=26 ; 240 uA, wide for Vdsat 0.17 V at ff_hot
XNC2 FP CMC VSS VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=26

* CASCODES
* Keep the cascode branches near 65 uA. At 48 uA a full-scale transfer overshoots by
* 20% and misses 0.2% settling, although the small-signal margin is unchanged.
XNK1 OUTN VCN1 FN VSS sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=6 ; wide for Vdsat at the low full-scale output
XNK2 OUTP VCN2 FP VSS sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=6
XPK1 OUTN VCP LN VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=16 ; long for gm/gds near 70, wide to keep Vdsat
XPK2 OUTP VCP LP VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=16
XPL1 LN VBL VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=12 ; about 65 uA loads, wide for Vdsat at fs_hot
XPL2 LP VBL VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=12

* CASCODE BOOST
* The kit's NMOS reaches a gm/gds of only 15 to 25 at any length, so the NMOS cascodes are
* regulated. Each folding node sits at the Vgs of its auxiliary device, 0.21 V at ff_hot
* and 0.34 V at ss_cold, which keeps folding sources and cascodes saturated.
XNA1 VCN1 FN VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; narrow enough to hold the folding node 30 mV over Vdsat at ff_hot
XNA2 VCN2 FP VSS VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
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
