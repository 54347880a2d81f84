.subckt kursa_bias IREF IBUF IAMP VCMS VRA VSR VDD VSS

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
XVRA VRA PB VDD VSS kursa_bias_follower rlen=289.2u w2=0.5u cside=85.5u rzlen=384u wb=13u   ; 0.42 V at ss_cold, 11 pF
XVCMS VCMS PB VDD VSS kursa_bias_follower rlen=240u w2=0.5u cside=52u rzlen=192u wb=17u     ; 0.36 V at ss_cold, 4 pF
* VSR sits one write-bus follower Vsg below VRA + VCMS - 0.2 V, so the cell's read common
* mode VRA - VSR follows its write common mode VA_CM - VCMS across the corners.
XVSR VSR PB VDD VSS kursa_bias_replica rlen=403.5u                                        ; 0.039 V at ss_cold

* VRA SOURCE CURRENT
* An extra 10 uA into VRA raises the shunt current, so VRA recovers as fast from a
* kick down as from a kick up.
XPE VRA PB VDD VDD sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* WIRE LOADS
XCWB IBUF VSS cap_cmim w=4.42u l=4.42u                                                 ; 30 fF to the buffer
XCWA IAMP VSS cap_cmim w=4.42u l=4.42u                                                 ; 30 fF to the amplifier
.ends kursa_bias

* WRITE BUS REPLICA
* XMP is one finger of the buffer's follower at its current density, body on source and drain
* on VSS. The amplifier XNA-XNB holds its source S on LEVEL, so its gate COPY is LEVEL less the
* bus follower's Vsg.
.subckt kursa_bias_replica OUT PB VDD VSS rlen=400u w1=10u w2=4u l2=0.13u cside=52u rzlen=192u wb=19u
XPR LEVEL PB VDD VDD sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u           ; 5 uA, as the level followers
XRL LEVEL VSS VSS rppd w=1u l={rlen}
XPS S PB VDD VDD sg13_lv_pmos w=8.13u l=1u as=2.76p ad=2.76p ps=16.94u pd=16.94u          ; 8.13 uA, 13 x IREF over 16 fingers
XMP VSS COPY S S sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ERROR AMPLIFIER
* Both pair drains sit on diodes and the output mirrors see alike Vds, so the
* systematic offset stays within 2 mV.
XNA DA LEVEL T VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u             ; long for a lower Vth, the tail keeps 0.15 V
XNB DB S T VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRT T VSS VSS rppd w=1u l=80u                                                              ; 22 kOhm tail
XLA DA DA VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLB DB DB VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA Y DA VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB M DB VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMM M M VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMY Y M VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCY Y VSS cap_cmim w=24u l=24u                                                             ; 0.86 pF, dominant pole, holds Y through a kick

* OUTPUT
* The flipped follower of kursa_bias_follower, with its gate on Y. XN2 sinks the reset's
* charge on OUT within about 10 ns.
XPB X PB VDD VDD sg13_lv_pmos w={wb/2} l=1u m=2 as={wb*0.17e-6} ad={wb*0.17e-6} ps={wb+0.68e-6} pd={wb+0.68e-6}
XN1 X Y OUT VSS sg13_lv_nmos w={w1/2} l=0.5u m=2 as={w1*0.17e-6} ad={w1*0.17e-6} ps={w1+0.68e-6} pd={w1+0.68e-6}
XN2 OUT X VSS VSS sg13_lv_nmos w={w2/2} l={l2} m=2 as={w2*0.17e-6} ad={w2*0.17e-6} ps={w2+0.68e-6} pd={w2+0.68e-6}   ; in triode at 0.04 V, so wide
XRZ X OUT VSS rppd w=1u l={rzlen}
XCD OUT VSS cap_cmim w={cside} l={cside}                                                   ; 4 pF

* OUTPUT COPY
* The loop senses a half-size copy of the output stage on the same Y, so OUT follows COPY at
* every corner while the reset's charge on OUT stays out of the loop. With XMP on OUT itself
* the loop integrated each kick and held OUT 0.4 mV off for 30 ns after it.
XPBC XC PB VDD VDD sg13_lv_pmos w={wb/2} l=1u as={wb*0.17e-6} ad={wb*0.17e-6} ps={wb+0.68e-6} pd={wb+0.68e-6}
XN1C XC Y COPY VSS sg13_lv_nmos w={w1/2} l=0.5u as={w1*0.17e-6} ad={w1*0.17e-6} ps={w1+0.68e-6} pd={w1+0.68e-6}
XN2C COPY XC VSS VSS sg13_lv_nmos w={w2/2} l={l2} as={w2*0.17e-6} ad={w2*0.17e-6} ps={w2+0.68e-6} pd={w2+0.68e-6}
XRZC XC COPY VSS rppd w=1u l={2*rzlen}
XCDC COPY VSS cap_cmim w={cside*0.7071} l={cside*0.7071}                                   ; half of XCD, so the local loops match
.ends kursa_bias_replica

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
