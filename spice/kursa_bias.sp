.subckt kursa_bias IREF IBUF IAMP VCMS VRA VSR VOCM VDD VSS

* REFERENCE MIRROR
* XRC drops 0.25 V, so the mirror devices keep about 0.2 V of Vds under their cascodes.
XRC IREF Q VSS rppd w=1u l=96u                                                        ; 25 kOhm
XMC0 Q IREF S0 VSS sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM0 S0 Q VSS VSS sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u             ; Vgs 0.34 V at 10 uA, long for matching

* CURRENT OUTPUTS
XMC1 IBUF IREF S1 VSS sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u        ; works down to about 0.35 V
XM1 S1 Q VSS VSS sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMC2 IAMP IREF S2 VSS sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2 S2 Q VSS VSS sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* PMOS REFERENCE
XMC3 PB IREF S3 VSS sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM3 S3 Q VSS VSS sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPB PB PB VDD VDD sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u           ; 10 uA, Vsg 0.5 V

* LEVELS
XVRA VRA PB VDD VSS kursa_bias_follower rlen=329.95u w2=0.5u cside=85.5u rzlen=384u wb=13u  ; 85 kOhm at 5 uA, 11 pF
XVCMS VCMS PB VDD VSS kursa_bias_follower rlen=204.1u w2=0.5u cside=52u rzlen=192u wb=17u   ; 4 pF
XVSR VSR PB VDD VSS kursa_bias_follower rlen=32u w2=4u cside=52u rzlen=192u wb=19u      ; 0.07 V: zero common-mode step at tt; XN2 in triode, so wider
* VOCM tracks the amplifier's output range, whose ends move with the NMOS threshold
* through the folding node and with the supply, so it is 0.85 of an NMOS Vgs plus 0.15 of VDD.
XVOCM VOCM PB VDD VSS kursa_bias_tracking r1len=1224u r2len=244u wd=10u md=4 cside=52u rzlen=192u wb=17u ; 4 pF; the CMFB refresh draws on it every 50 ns

* VRA SOURCE CURRENT
* An extra 10 uA into VRA raises the shunt current, so VRA recovers as fast from a
* kick down as from a kick up.
XPE VRA PB VDD VDD sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* WIRE LOADS
XCWB IBUF VSS cap_cmim w=4.42u l=4.42u                                                 ; 30 fF to the buffer
XCWA IAMP VSS cap_cmim w=4.42u l=4.42u                                                 ; 30 fF to the amplifier
.ends kursa_bias

* LEVEL FOLLOWER
* XNR copies the Vgs of XN1 at the same current density and body bias, so OUT sits
* at the drop across XRL. XN2 is the shunt of a flipped follower and sinks the charge
* dumped on OUT. XRZ ties X to OUT, so the loop crosses over on the output capacitor
* with X resistive. A capacitor at X instead left two integrators and no phase margin.
.subckt kursa_bias_follower OUT PB VDD VSS rlen=100u w1=10u w2=0.5u l2=0.13u cside=40u rzlen=192u wb=15u
XPR G PB VDD VDD sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u           ; replica at 5 uA
XNR G G LEVEL VSS sg13_lv_nmos w={w1/2} l=0.5u as={w1*0.17e-6} ad={w1*0.17e-6} ps={w1+0.68e-6} pd={w1+0.68e-6}
XRL LEVEL VSS VSS rppd w=1u l={rlen}
XCG G VSS cap_cmim w=18u l=18u                                                       ; 0.5 pF, holds the gate through a kick
XPB X PB VDD VDD sg13_lv_pmos w={wb/2} l=1u m=2 as={wb*0.17e-6} ad={wb*0.17e-6} ps={wb+0.68e-6} pd={wb+0.68e-6}
XN1 X G OUT VSS sg13_lv_nmos w={w1} l=0.5u as={w1*0.34e-6} ad={w1*0.34e-6} ps={2*(w1+0.34e-6)} pd={2*(w1+0.34e-6)}
XN2 OUT X VSS VSS sg13_lv_nmos w={w2} l={l2} as={w2*0.34e-6} ad={w2*0.34e-6} ps={2*(w2+0.34e-6)} pd={2*(w2+0.34e-6)}
XRZ X OUT VSS rppd w=1u l={rzlen}
XCD OUT VSS cap_cmim w={cside} l={cside}
.ends kursa_bias_follower

* TRACKING LEVEL FOLLOWER
* As the level follower, with LEVEL fed from VDD through XRU and returned through XRD
* and the diode XND.
.subckt kursa_bias_tracking OUT PB VDD VSS r1len=200u r2len=100u wd=10u md=4 w1=10u w2=0.5u l2=0.13u cside=40u rzlen=192u wb=15u
XPR G PB VDD VDD sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u           ; replica at 5 uA
XNR G G LEVEL VSS sg13_lv_nmos w={w1/2} l=0.5u as={w1*0.17e-6} ad={w1*0.17e-6} ps={w1+0.68e-6} pd={w1+0.68e-6}
XRU VDD LEVEL VSS rppd w=1u l={r1len}
XRD LEVEL DIODE VSS rppd w=1u l={r2len}
XND DIODE DIODE VSS VSS sg13_lv_nmos w={wd} l=1u m={md} as={wd*0.34e-6} ad={wd*0.34e-6} ps={2*(wd+0.34e-6)} pd={2*(wd+0.34e-6)}
XCG G VSS cap_cmim w=18u l=18u                                                       ; 0.5 pF, holds the gate through a kick
XPB X PB VDD VDD sg13_lv_pmos w={wb/2} l=1u m=2 as={wb*0.17e-6} ad={wb*0.17e-6} ps={wb+0.68e-6} pd={wb+0.68e-6}
XN1 X G OUT VSS sg13_lv_nmos w={w1} l=0.5u as={w1*0.34e-6} ad={w1*0.34e-6} ps={2*(w1+0.34e-6)} pd={2*(w1+0.34e-6)}
XN2 OUT X VSS VSS sg13_lv_nmos w={w2} l={l2} as={w2*0.34e-6} ad={w2*0.34e-6} ps={2*(w2+0.34e-6)} pd={2*(w2+0.34e-6)}
XRZ X OUT VSS rppd w=1u l={rzlen}
XCD OUT VSS cap_cmim w={cside} l={cside}
.ends kursa_bias_tracking
