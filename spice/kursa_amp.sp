.subckt kursa_amp SUMP SUMN OUTP OUTN RST RSTB CMC VCMB VOCM IB VSR VDD VSS
Xota SUMP SUMN OUTP OUTN CMC VCMB VOCM IB VDD VSS kursa_ota
Xfeedback SUMP SUMN OUTP OUTN RST RSTB VSR VDD VSS kursa_amp_feedback
.ends kursa_amp

.subckt kursa_ota SUMP SUMN OUTP OUTN CMC VCMB VOCM IB VDD VSS

* BIAS
XPB IB IB VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA diode, 2.5 uA/um
XNB VBL VCMB VSS VSS sg13_lv_nmos w=2.25u l=0.5u as=0.765p ad=0.765p ps=5.18u pd=5.18u ; about 8 uA, same finger width as the folding sources
XPBL VBL VBL VDD VDD sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; loads run 8 times this
XNM VCP VCMB VSS VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPVC VCP VCP VDD VDD sg13_lv_pmos w=2.15u l=0.5u as=0.731p ad=0.731p ps=4.98u pd=4.98u ; the loads keep about 40 mV over Vdsat at ss_cold, fs_hot and tt

* SUPPLY BYPASS
* The PMOS bias gates follow VDD through these, so a supply edge leaves the loads' and the
* tail's Vsg alone and the output common mode keeps the CMFB's last refresh.
XCVCP VCP VDD cap_cmim w=25.8u l=25.8u ; 1 pF, against 1.3 pF of cascode gates to LN and LP
XCVBL VBL VDD cap_cmim w=18.2u l=18.2u ; 0.5 pF
XCIB IB VDD cap_cmim w=18.2u l=18.2u ; 0.5 pF

* FOLDING REFERENCE
* XFB sits in triode under XFT, both on one gate, at six times the folding sources' current
* density, so its drain follows their Vdsat over the corners. The boost stages hold the
* folding nodes about 10 mV under FREF, 32 to 43 mV over that Vdsat.
XPFR FREFG IB VDD VDD sg13_lv_pmos w=3.7u l=0.5u as=1.258p ad=1.258p ps=8.08u pd=8.08u m=2 ; 18.5 uA
XFT FREFG FREFG FREF VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=9
XFB FREF FREFG VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 6 times the folding density
XCFR FREF VSS cap_cmim w=11.5u l=11.5u ; 200 fF

* BOOST SOURCE
* One source node for the three boost stages. XBQ is a stage with its gate on FREF and its
* drain on the sinks' diode, so every sink carries what a stage passes with its gate at FREF,
* and the stages balance with the folding nodes there. A differential swing leaves BOOSTS
* still. A follower on FREF held BOOSTS instead, but it took the current the stages left
* over, and the sinks' share put the folding nodes 30 mV below FREF.
XBFB BOOSTS IB VDD VDD sg13_lv_pmos w=6.25u l=0.5u as=2.125p ad=2.125p ps=13.18u pd=13.18u m=8 ; 125 uA for 25 units
* A common-mode swing of the folding nodes moves BOOSTS and weakens the boost stages for the
* common mode; with 200 fF here and XBQ of two units the common-mode loop kept 51 deg at
* ss_cold. A large capacitor alone (1 pF, 65 deg) held the sag of an overdriven read, and the
* next read's common mode came 7 to 9 mV off VOCM. XBQ of eight units keeps BOOSTS stiff
* instead.
XBQ VNB FREF BOOSTS BOOSTS sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
XNNB VNB VNB VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8 ; long, so the sinks' Vds matters little
XCBS BOOSTS VSS cap_cmim w=18.2u l=18.2u ; 500 fF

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
XPKR VCMB VCP LOADR VDD sg13_lv_pmos w=9.85u l=0.5u as=3.349p ad=3.349p ps=20.38u pd=20.38u m=8 ; cascode, 4/13
XNKR VCMB VCNR FOLDR VSS sg13_lv_nmos w=3.69u l=0.3u as=1.255p ad=1.255p ps=8.06u pd=8.06u m=6 ; cascode, 4/13, its drain at VCMB rather than the output level
XNR FOLDR VCMB VSS VSS sg13_lv_nmos w=2.98u l=0.5u as=1.013p ad=1.013p ps=6.64u pd=6.64u m=8 ; both folding sources, 4/13, less 0.7% against the charge of the CMFB switches
XBR FOLDR VCNR VNB BOOSTS VSS kursa_boost units=1
* The column woke from a supply ramp with FOLDR high, the boost PMOS off, XNKR off and VCMB
* too low to start the loads. XNST then lifts VCMB; in operation its gate sits 0.2 V under
* its source.
XNST VDD FOLDR VCMB VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDVCMB VCMB VSS cap_cmim w=18.2u l=18.2u ; 0.5 pF, holds VCMB against the CMFB refresh

* OUTPUT COMMON-MODE LEVEL
* The NMOS cascodes leave saturation below about VCN less their threshold, the PMOS
* cascodes above VCP plus theirs. Two followers on the replica's VCNR and on VCP copy the two
* ends, and the resistors average them into VOCM. The top end moves with VDD, so the filter's
* 250 ns holds a 20 mV supply step to under 1 mV of VOCM for a clock, and keeps the CMFB's
* refresh out of it.
XNOL LOWEND VCNR VDD VSS sg13_lv_nmos w=1.7u l=0.3u as=0.578p ad=0.578p ps=4.08u pd=4.08u
XNOLB LOWEND VNB VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2 ; 10 uA
XPOH HIGHEND VCP VSS VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=2
XPOHB HIGHEND IB VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA
XROL LOWEND VOCM VSS rppd w=0.5u l=192u ; 100 kOhm
XROH HIGHEND VOCM VSS rppd w=0.5u l=192u
XCOCM VOCM VSS cap_cmim w=58u l=58u ; 5 pF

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
* Both are wide, which brings the stack's Vdsat sum at 1.08 V and 85 C to 0.64 V.
XNK1 OUTN VCN1 FN VSS sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=9
XNK2 OUTP VCN2 FP VSS sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=9
XPK1 OUTN VCP LN VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=32 ; long for gm/gds near 70
XPK2 OUTP VCP LP VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=32
XPL1 LN VBL VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=12 ; about 65 uA loads, wide for Vdsat at fs_hot
XPL2 LP VBL VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=12

* CASCODE BOOST
* The kit's NMOS reaches a gm/gds of only 15 to 25 at any length, so the NMOS cascodes are
* regulated, each folding node to FREF.
XB1 FN VCN1 VNB BOOSTS VSS kursa_boost units=8
XB2 FP VCN2 VNB BOOSTS VSS kursa_boost units=8
* 100 fF on each boost output trims the stages' noise above the loop's band. 400 fF took
* 12 uV more off the noise at ff_hot but slowed the boost loops into the read, 0.21% at
* fs_hot.
XCA1 VCN1 VSS cap_cmim w=8.1u l=8.1u
XCA2 VCN2 VSS cap_cmim w=8.1u l=8.1u

.ends kursa_ota

* BOOST STAGE
* A common-source PMOS on the shared source BOOSTS, with an NMOS sink. The folding node's
* 0.15 to 0.2 V is below an NMOS gate's reach, and a PMOS with its source held one Vgs
* above FREF turns it into current directly.
.subckt kursa_boost FOLD OUT VNB BOOSTS VSS units=2
XPA OUT FOLD BOOSTS BOOSTS sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m={units} ; 5 uA a unit, as XBQ's
XNA OUT VNB VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u m={units}
.ends kursa_boost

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
