KURSA gate-line drivers at 40 MHz with array loads

* SUPPLY AND CLOCK
* The supply net is not called VDD because ngspice turns a node named like a
* parameter (vdd) into a floating '{vdd}' node on an instance line of about 100 nodes.
VSUP VDDA 0 {vdd}
VSS VSS 0 0
VCLK CLKSRC 0 PULSE(0 {vdd} 5n 0.2n 0.2n 12.3n 25n)
RCLK CLKSRC CLK 50

* ARRAY SIDE LEVELS
* kursa_bias's levels at ss_cold
VCMS VCMS 0 0.36
VRA VRA 0 0.42
VSR VSR 0 0.039
VBUS BUS 0 0.7
VLOGIC LOGIC1 0 {vdd}

* LOGIC STAND-IN
* The flops are clocked by the drivers' own CLKL, as the pointer logic is, and
* launch 0.3 ns after it. Their data patterns change midway between clock edges.
.model clkin adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model patin adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=0.3n set_delay=0.3n reset_delay=0.3n rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)

ACLKL [CLKL] [dclk] clkin
ACLKN dclk dclkn invert

* next-state patterns: cells 0 to 3 written in turn, cell 1 from the clock at 30 ns,
* XFER toggling, cell 5 read in the transfer from about 45 to 70 ns

VNW0 NW0 0 PULSE(0 1 92.1n 0.1n 0.1n 24.9n 100n)
VNW1 NW1 0 PULSE(0 1 17.1n 0.1n 0.1n 24.9n 100n)
VNW2 NW2 0 PULSE(0 1 42.1n 0.1n 0.1n 24.9n 100n)
VNW3 NW3 0 PULSE(0 1 67.1n 0.1n 0.1n 24.9n 100n)
VNX NX 0 PULSE(0 1 25.1n 0.1n 0.1n 24.9n 50n)
VNR NR 0 PWL(0 1 25n 1 25.1n 0 50n 0 50.1n 1)
VNV NV 0 PWL(0 0 25n 0 25.1n 1 50n 1 50.1n 0)
APAT [NW0 NW1 NW2 NW3 NX NR NV] [dw0 dw1 dw2 dw3 dx dr dv] patin

AW0 dw0 dclk NULL NULL qw0 qwn0 flop
AW1 dw1 dclk NULL NULL qw1 qwn1 flop
AW2 dw2 dclk NULL NULL qw2 qwn2 flop
AW3 dw3 dclk NULL NULL qw3 qwn3 flop
AX dx dclkn NULL NULL qx qxn flop
AR dr dclkn NULL NULL qr qrn flop
AV dv dclkn NULL NULL qv qvn flop
AOUT [qw0 qw1 qw2 qw3 qwn0 qwn1 qwn2 qwn3 qx qr qv]
+ [LW0 LW1 LW2 LW3 LWN0 LWN1 LWN2 LWN3 LX LR LV] drive

RW0 LW0 WSEL0 200
RW1 LW1 WSEL1 200
RW2 LW2 WSEL2 200
RW3 LW3 WSEL3 200
RWN0 LWN0 WSELN0 200
RWN1 LWN1 WSELN1 200
RWN2 LWN2 WSELN2 200
RWN3 LWN3 WSELN3 200
RX LX XFER 200
RR LR RSELN5 200
RV LV VALID 200

* IDLE SELECTS
RSR0 RSELN0 LOGIC1 100
RSR1 RSELN1 LOGIC1 100
RSR2 RSELN2 LOGIC1 100
RSR3 RSELN3 LOGIC1 100
RSW4 WSEL4 VSS 100
RSWN4 WSELN4 LOGIC1 100
RSR4 RSELN4 LOGIC1 100
RSW5 WSEL5 VSS 100
RSWN5 WSELN5 LOGIC1 100
RSW6 WSEL6 VSS 100
RSWN6 WSELN6 LOGIC1 100
RSR6 RSELN6 LOGIC1 100
RSW7 WSEL7 VSS 100
RSWN7 WSELN7 LOGIC1 100
RSR7 RSELN7 LOGIC1 100
RSW8 WSEL8 VSS 100
RSWN8 WSELN8 LOGIC1 100
RSR8 RSELN8 LOGIC1 100
RSW9 WSEL9 VSS 100
RSWN9 WSELN9 LOGIC1 100
RSR9 RSELN9 LOGIC1 100
RSW10 WSEL10 VSS 100
RSWN10 WSELN10 LOGIC1 100
RSR10 RSELN10 LOGIC1 100
RSW11 WSEL11 VSS 100
RSWN11 WSELN11 LOGIC1 100
RSR11 RSELN11 LOGIC1 100
RSW12 WSEL12 VSS 100
RSWN12 WSELN12 LOGIC1 100
RSR12 RSELN12 LOGIC1 100
RSW13 WSEL13 VSS 100
RSWN13 WSELN13 LOGIC1 100
RSR13 RSELN13 LOGIC1 100
RSW14 WSEL14 VSS 100
RSWN14 WSELN14 LOGIC1 100
RSR14 RSELN14 LOGIC1 100
RSW15 WSEL15 VSS 100
RSWN15 WSELN15 LOGIC1 100
RSR15 RSELN15 LOGIC1 100
RSW16 WSEL16 VSS 100
RSWN16 WSELN16 LOGIC1 100
RSR16 RSELN16 LOGIC1 100
RSW17 WSEL17 VSS 100
RSWN17 WSELN17 LOGIC1 100
RSR17 RSELN17 LOGIC1 100
RSW18 WSEL18 VSS 100
RSWN18 WSELN18 LOGIC1 100
RSR18 RSELN18 LOGIC1 100
RSW19 WSEL19 VSS 100
RSWN19 WSELN19 LOGIC1 100
RSR19 RSELN19 LOGIC1 100
RSW20 WSEL20 VSS 100
RSWN20 WSELN20 LOGIC1 100
RSR20 RSELN20 LOGIC1 100
RSW21 WSEL21 VSS 100
RSWN21 WSELN21 LOGIC1 100
RSR21 RSELN21 LOGIC1 100
RSW22 WSEL22 VSS 100
RSWN22 WSELN22 LOGIC1 100
RSR22 RSELN22 LOGIC1 100
RSW23 WSEL23 VSS 100
RSWN23 WSELN23 LOGIC1 100
RSR23 RSELN23 LOGIC1 100
RSW24 WSEL24 VSS 100
RSWN24 WSELN24 LOGIC1 100
RSR24 RSELN24 LOGIC1 100
RSW25 WSEL25 VSS 100
RSWN25 WSELN25 LOGIC1 100
RSR25 RSELN25 LOGIC1 100
RSW26 WSEL26 VSS 100
RSWN26 WSELN26 LOGIC1 100
RSR26 RSELN26 LOGIC1 100
RSW27 WSEL27 VSS 100
RSWN27 WSELN27 LOGIC1 100
RSR27 RSELN27 LOGIC1 100
RSW28 WSEL28 VSS 100
RSWN28 WSELN28 LOGIC1 100
RSR28 RSELN28 LOGIC1 100
RSW29 WSEL29 VSS 100
RSWN29 WSELN29 LOGIC1 100
RSR29 RSELN29 LOGIC1 100
RSW30 WSEL30 VSS 100
RSWN30 WSELN30 LOGIC1 100
RSR30 RSELN30 LOGIC1 100
RSW31 WSEL31 VSS 100
RSWN31 WSELN31 LOGIC1 100
RSR31 RSELN31 LOGIC1 100

* DEVICE UNDER TEST
XDRV
+ CLK XFER VALID
+ WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9 WSEL10 WSEL11 WSEL12 WSEL13 WSEL14 WSEL15 WSEL16 WSEL17 WSEL18 WSEL19 WSEL20 WSEL21 WSEL22 WSEL23 WSEL24 WSEL25 WSEL26 WSEL27 WSEL28 WSEL29 WSEL30 WSEL31
+ WSELN0 WSELN1 WSELN2 WSELN3 WSELN4 WSELN5 WSELN6 WSELN7 WSELN8 WSELN9 WSELN10 WSELN11 WSELN12 WSELN13 WSELN14 WSELN15 WSELN16 WSELN17 WSELN18 WSELN19 WSELN20 WSELN21 WSELN22 WSELN23 WSELN24 WSELN25 WSELN26 WSELN27 WSELN28 WSELN29 WSELN30 WSELN31
+ RSELN0 RSELN1 RSELN2 RSELN3 RSELN4 RSELN5 RSELN6 RSELN7 RSELN8 RSELN9 RSELN10 RSELN11 RSELN12 RSELN13 RSELN14 RSELN15 RSELN16 RSELN17 RSELN18 RSELN19 RSELN20 RSELN21 RSELN22 RSELN23 RSELN24 RSELN25 RSELN26 RSELN27 RSELN28 RSELN29 RSELN30 RSELN31
+ CLKL
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 BP15 BP16 BP17 BP18 BP19 BP20 BP21 BP22 BP23 BP24 BP25 BP26 BP27 BP28 BP29 BP30 BP31
+ WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15 WR16 WR17 WR18 WR19 WR20 WR21 WR22 WR23 WR24 WR25 WR26 WR27 WR28 WR29 WR30 WR31
+ WRN0 WRN1 WRN2 WRN3 WRN4 WRN5 WRN6 WRN7 WRN8 WRN9 WRN10 WRN11 WRN12 WRN13 WRN14 WRN15 WRN16 WRN17 WRN18 WRN19 WRN20 WRN21 WRN22 WRN23 WRN24 WRN25 WRN26 WRN27 WRN28 WRN29 WRN30 WRN31
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 RD16 RD17 RD18 RD19 RD20 RD21 RD22 RD23 RD24 RD25 RD26 RD27 RD28 RD29 RD30 RD31
+ RST RSTB SMP VDDA VSS
+ kursa_drivers

* OUTPUT LOADS
XCRST RST VSS cap_cmim w=8.11u l=8.11u
XCRSTB RSTB VSS cap_cmim w=8.11u l=8.11u
XCSMP SMP VSS cap_cmim w=5.7u l=5.7u
XCCLKL CLKL VSS cap_cmim w=3.6u l=3.6u

* ARRAY GATE LOADS
* Lines 1, 2 and 5 switch and carry the real gates. Idle lines carry only their wire.
XCWBP0 BP0 VSS cap_cmim w=4.42u l=4.42u
XCWWRN0 WRN0 VSS cap_cmim w=4.42u l=4.42u
XCWWR0 WR0 VSS cap_cmim w=4.42u l=4.42u
XCWRD0 RD0 VSS cap_cmim w=4.42u l=4.42u
XLB1A VCMS BP1 VCMS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLB1B VCMS BP1 VCMS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLW1A BUS WRN1 BUS BUS sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLW1B BUS WRN1 BUS BUS sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLD1A BUS WR1 BUS BUS sg13_lv_pmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLD1B BUS WR1 BUS BUS sg13_lv_pmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLRA1A VRA RD1 VRA VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XLRA1B VRA RD1 VRA VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XLRB1A VSR RD1 VSR VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLRB1B VSR RD1 VSR VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCWBP1 BP1 VSS cap_cmim w=4.42u l=4.42u
XCWWRN1 WRN1 VSS cap_cmim w=4.42u l=4.42u
XCWWR1 WR1 VSS cap_cmim w=4.42u l=4.42u
XCWRD1 RD1 VSS cap_cmim w=4.42u l=4.42u
XLB2A VCMS BP2 VCMS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLB2B VCMS BP2 VCMS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLW2A BUS WRN2 BUS BUS sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLW2B BUS WRN2 BUS BUS sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLD2A BUS WR2 BUS BUS sg13_lv_pmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLD2B BUS WR2 BUS BUS sg13_lv_pmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLRA2A VRA RD2 VRA VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XLRA2B VRA RD2 VRA VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XLRB2A VSR RD2 VSR VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLRB2B VSR RD2 VSR VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCWBP2 BP2 VSS cap_cmim w=4.42u l=4.42u
XCWWRN2 WRN2 VSS cap_cmim w=4.42u l=4.42u
XCWWR2 WR2 VSS cap_cmim w=4.42u l=4.42u
XCWRD2 RD2 VSS cap_cmim w=4.42u l=4.42u
XCWBP3 BP3 VSS cap_cmim w=4.42u l=4.42u
XCWWRN3 WRN3 VSS cap_cmim w=4.42u l=4.42u
XCWWR3 WR3 VSS cap_cmim w=4.42u l=4.42u
XCWRD3 RD3 VSS cap_cmim w=4.42u l=4.42u
XCWBP4 BP4 VSS cap_cmim w=4.42u l=4.42u
XCWWRN4 WRN4 VSS cap_cmim w=4.42u l=4.42u
XCWWR4 WR4 VSS cap_cmim w=4.42u l=4.42u
XCWRD4 RD4 VSS cap_cmim w=4.42u l=4.42u
XLB5A VCMS BP5 VCMS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLB5B VCMS BP5 VCMS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLW5A BUS WRN5 BUS BUS sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLW5B BUS WRN5 BUS BUS sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLD5A BUS WR5 BUS BUS sg13_lv_pmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLD5B BUS WR5 BUS BUS sg13_lv_pmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLRA5A VRA RD5 VRA VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XLRA5B VRA RD5 VRA VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XLRB5A VSR RD5 VSR VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLRB5B VSR RD5 VSR VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCWBP5 BP5 VSS cap_cmim w=4.42u l=4.42u
XCWWRN5 WRN5 VSS cap_cmim w=4.42u l=4.42u
XCWWR5 WR5 VSS cap_cmim w=4.42u l=4.42u
XCWRD5 RD5 VSS cap_cmim w=4.42u l=4.42u
XCWBP6 BP6 VSS cap_cmim w=4.42u l=4.42u
XCWWRN6 WRN6 VSS cap_cmim w=4.42u l=4.42u
XCWWR6 WR6 VSS cap_cmim w=4.42u l=4.42u
XCWRD6 RD6 VSS cap_cmim w=4.42u l=4.42u
XCWBP7 BP7 VSS cap_cmim w=4.42u l=4.42u
XCWWRN7 WRN7 VSS cap_cmim w=4.42u l=4.42u
XCWWR7 WR7 VSS cap_cmim w=4.42u l=4.42u
XCWRD7 RD7 VSS cap_cmim w=4.42u l=4.42u
XCWBP8 BP8 VSS cap_cmim w=4.42u l=4.42u
XCWWRN8 WRN8 VSS cap_cmim w=4.42u l=4.42u
XCWWR8 WR8 VSS cap_cmim w=4.42u l=4.42u
XCWRD8 RD8 VSS cap_cmim w=4.42u l=4.42u
XCWBP9 BP9 VSS cap_cmim w=4.42u l=4.42u
XCWWRN9 WRN9 VSS cap_cmim w=4.42u l=4.42u
XCWWR9 WR9 VSS cap_cmim w=4.42u l=4.42u
XCWRD9 RD9 VSS cap_cmim w=4.42u l=4.42u
XCWBP10 BP10 VSS cap_cmim w=4.42u l=4.42u
XCWWRN10 WRN10 VSS cap_cmim w=4.42u l=4.42u
XCWWR10 WR10 VSS cap_cmim w=4.42u l=4.42u
XCWRD10 RD10 VSS cap_cmim w=4.42u l=4.42u
XCWBP11 BP11 VSS cap_cmim w=4.42u l=4.42u
XCWWRN11 WRN11 VSS cap_cmim w=4.42u l=4.42u
XCWWR11 WR11 VSS cap_cmim w=4.42u l=4.42u
XCWRD11 RD11 VSS cap_cmim w=4.42u l=4.42u
XCWBP12 BP12 VSS cap_cmim w=4.42u l=4.42u
XCWWRN12 WRN12 VSS cap_cmim w=4.42u l=4.42u
XCWWR12 WR12 VSS cap_cmim w=4.42u l=4.42u
XCWRD12 RD12 VSS cap_cmim w=4.42u l=4.42u
XCWBP13 BP13 VSS cap_cmim w=4.42u l=4.42u
XCWWRN13 WRN13 VSS cap_cmim w=4.42u l=4.42u
XCWWR13 WR13 VSS cap_cmim w=4.42u l=4.42u
XCWRD13 RD13 VSS cap_cmim w=4.42u l=4.42u
XCWBP14 BP14 VSS cap_cmim w=4.42u l=4.42u
XCWWRN14 WRN14 VSS cap_cmim w=4.42u l=4.42u
XCWWR14 WR14 VSS cap_cmim w=4.42u l=4.42u
XCWRD14 RD14 VSS cap_cmim w=4.42u l=4.42u
XCWBP15 BP15 VSS cap_cmim w=4.42u l=4.42u
XCWWRN15 WRN15 VSS cap_cmim w=4.42u l=4.42u
XCWWR15 WR15 VSS cap_cmim w=4.42u l=4.42u
XCWRD15 RD15 VSS cap_cmim w=4.42u l=4.42u
XCWBP16 BP16 VSS cap_cmim w=4.42u l=4.42u
XCWWRN16 WRN16 VSS cap_cmim w=4.42u l=4.42u
XCWWR16 WR16 VSS cap_cmim w=4.42u l=4.42u
XCWRD16 RD16 VSS cap_cmim w=4.42u l=4.42u
XCWBP17 BP17 VSS cap_cmim w=4.42u l=4.42u
XCWWRN17 WRN17 VSS cap_cmim w=4.42u l=4.42u
XCWWR17 WR17 VSS cap_cmim w=4.42u l=4.42u
XCWRD17 RD17 VSS cap_cmim w=4.42u l=4.42u
XCWBP18 BP18 VSS cap_cmim w=4.42u l=4.42u
XCWWRN18 WRN18 VSS cap_cmim w=4.42u l=4.42u
XCWWR18 WR18 VSS cap_cmim w=4.42u l=4.42u
XCWRD18 RD18 VSS cap_cmim w=4.42u l=4.42u
XCWBP19 BP19 VSS cap_cmim w=4.42u l=4.42u
XCWWRN19 WRN19 VSS cap_cmim w=4.42u l=4.42u
XCWWR19 WR19 VSS cap_cmim w=4.42u l=4.42u
XCWRD19 RD19 VSS cap_cmim w=4.42u l=4.42u
XCWBP20 BP20 VSS cap_cmim w=4.42u l=4.42u
XCWWRN20 WRN20 VSS cap_cmim w=4.42u l=4.42u
XCWWR20 WR20 VSS cap_cmim w=4.42u l=4.42u
XCWRD20 RD20 VSS cap_cmim w=4.42u l=4.42u
XCWBP21 BP21 VSS cap_cmim w=4.42u l=4.42u
XCWWRN21 WRN21 VSS cap_cmim w=4.42u l=4.42u
XCWWR21 WR21 VSS cap_cmim w=4.42u l=4.42u
XCWRD21 RD21 VSS cap_cmim w=4.42u l=4.42u
XCWBP22 BP22 VSS cap_cmim w=4.42u l=4.42u
XCWWRN22 WRN22 VSS cap_cmim w=4.42u l=4.42u
XCWWR22 WR22 VSS cap_cmim w=4.42u l=4.42u
XCWRD22 RD22 VSS cap_cmim w=4.42u l=4.42u
XCWBP23 BP23 VSS cap_cmim w=4.42u l=4.42u
XCWWRN23 WRN23 VSS cap_cmim w=4.42u l=4.42u
XCWWR23 WR23 VSS cap_cmim w=4.42u l=4.42u
XCWRD23 RD23 VSS cap_cmim w=4.42u l=4.42u
XCWBP24 BP24 VSS cap_cmim w=4.42u l=4.42u
XCWWRN24 WRN24 VSS cap_cmim w=4.42u l=4.42u
XCWWR24 WR24 VSS cap_cmim w=4.42u l=4.42u
XCWRD24 RD24 VSS cap_cmim w=4.42u l=4.42u
XCWBP25 BP25 VSS cap_cmim w=4.42u l=4.42u
XCWWRN25 WRN25 VSS cap_cmim w=4.42u l=4.42u
XCWWR25 WR25 VSS cap_cmim w=4.42u l=4.42u
XCWRD25 RD25 VSS cap_cmim w=4.42u l=4.42u
XCWBP26 BP26 VSS cap_cmim w=4.42u l=4.42u
XCWWRN26 WRN26 VSS cap_cmim w=4.42u l=4.42u
XCWWR26 WR26 VSS cap_cmim w=4.42u l=4.42u
XCWRD26 RD26 VSS cap_cmim w=4.42u l=4.42u
XCWBP27 BP27 VSS cap_cmim w=4.42u l=4.42u
XCWWRN27 WRN27 VSS cap_cmim w=4.42u l=4.42u
XCWWR27 WR27 VSS cap_cmim w=4.42u l=4.42u
XCWRD27 RD27 VSS cap_cmim w=4.42u l=4.42u
XCWBP28 BP28 VSS cap_cmim w=4.42u l=4.42u
XCWWRN28 WRN28 VSS cap_cmim w=4.42u l=4.42u
XCWWR28 WR28 VSS cap_cmim w=4.42u l=4.42u
XCWRD28 RD28 VSS cap_cmim w=4.42u l=4.42u
XCWBP29 BP29 VSS cap_cmim w=4.42u l=4.42u
XCWWRN29 WRN29 VSS cap_cmim w=4.42u l=4.42u
XCWWR29 WR29 VSS cap_cmim w=4.42u l=4.42u
XCWRD29 RD29 VSS cap_cmim w=4.42u l=4.42u
XCWBP30 BP30 VSS cap_cmim w=4.42u l=4.42u
XCWWRN30 WRN30 VSS cap_cmim w=4.42u l=4.42u
XCWWR30 WR30 VSS cap_cmim w=4.42u l=4.42u
XCWRD30 RD30 VSS cap_cmim w=4.42u l=4.42u
XCWBP31 BP31 VSS cap_cmim w=4.42u l=4.42u
XCWWRN31 WRN31 VSS cap_cmim w=4.42u l=4.42u
XCWWR31 WR31 VSS cap_cmim w=4.42u l=4.42u
XCWRD31 RD31 VSS cap_cmim w=4.42u l=4.42u

.control
set num_threads=1
save v(clk) v(clkl) v(bp1) v(bp2) v(wrn1) v(wrn2) v(wr1) v(rd5) v(smp) v(rst) v(rstb)
+ v(wsel2) v(wseln2) v(rseln5) v(xdrv.pbn) v(xdrv.pw) v(xdrv.prn) i(vsup) v(vdda)
tran 0.1n 82n

let vdd_v = v(vdda)[0]
let vmid = vdd_v/2
let v10 = 0.1*vdd_v
let v90 = 0.9*vdd_v
let missing = 0

* the clock edge at 55 ns ends the write of cell 1
let tclk = 0
let tclkl = 0
let tbp = 0
let twrn = 0
let tnbp = 0
let tnwr = 0
meas tran tclk when v(clk)=$&vmid rise=1 from=54n
meas tran tclkl when v(clkl)=$&vmid rise=1 from=54n
meas tran tbp when v(bp1)=$&vmid fall=1 from=54n
meas tran twrn when v(wrn1)=$&vmid rise=1 from=54n
meas tran tnbp when v(bp2)=$&vmid rise=1 from=54n
meas tran tnwr when v(wrn2)=$&vmid fall=1 from=54n
if tclk = 0 or tclkl = 0 or tbp = 0 or twrn = 0 or tnbp = 0 or tnwr = 0
  echo "error: write edges not found"
  let missing = 1
end
let tnext = tnbp
if tnwr < tnbp
  let tnext = tnwr
end
let bp_to_wr = (twrn - tbp)*1e9
let bp_to_next = (tnext - tbp)*1e9
let wr_to_next = (tnext - twrn)*1e9
let clkl_delay = (tclkl - tclk)*1e9

* blanking windows around the write selects
let tpbr = 0
let tpbf = 0
let tpwf = 0
let tpwr = 0
let tsel = 0
let tseln = 0
meas tran tpbr when v(xdrv.pbn)=$&vmid rise=1 from=54n
meas tran tpbf when v(xdrv.pbn)=$&vmid fall=1 from=54n
meas tran tpwf when v(xdrv.pw)=$&vmid fall=1 from=54n
meas tran tpwr when v(xdrv.pw)=$&vmid rise=1 from=54n
meas tran tsel when v(wsel2)=$&vmid rise=1 from=54n
meas tran tseln when v(wseln2)=$&vmid fall=1 from=54n
if tpbr = 0 or tpbf = 0 or tpwf = 0 or tpwr = 0 or tsel = 0 or tseln = 0
  echo "error: write windows not found"
  let missing = 1
end
let margin = vector(4)
let margin[0] = tsel - tpwf
let margin[1] = tpwr - tsel
let margin[2] = tseln - tpbr
let margin[3] = tpbf - tseln

* read of cell 5, transfer from about 45 ns to 70 ns
let tclkf1 = 0
let tclkf2 = 0
let trstf = 0
let trdr = 0
let tsmp = 0
let trdf = 0
let trstr = 0
let tprf1 = 0
let tprr2 = 0
let trsf = 0
let tclklf = 0
meas tran tclkf1 when v(clk)=$&vmid fall=1 from=40n
meas tran tclkf2 when v(clk)=$&vmid fall=1 from=62n
meas tran trstf when v(rst)=$&vmid fall=1 from=40n
meas tran trdr when v(rd5)=$&vmid rise=1 from=40n
meas tran tsmp when v(smp)=$&vmid fall=1 from=62n
meas tran trdf when v(rd5)=$&vmid fall=1 from=62n
meas tran trstr when v(rst)=$&vmid rise=1 from=62n
meas tran tprf1 when v(xdrv.prn)=$&vmid fall=1 from=40n
meas tran tprr2 when v(xdrv.prn)=$&vmid rise=1 from=62n
meas tran trsf when v(rseln5)=$&vmid fall=1 from=40n
meas tran tclklf when v(clkl)=$&vmid fall=1 from=40n
if tclkf1 = 0 or tclkf2 = 0 or trstf = 0 or trdr = 0 or tsmp = 0 or trdf = 0 or trstr = 0
  echo "error: read edges not found"
  let missing = 1
end
if tprf1 = 0 or tprr2 = 0 or trsf = 0 or tclklf = 0
  echo "error: read windows not found"
  let missing = 1
end
let smp_to_rd = (trdf - tsmp)*1e9
let smp_to_rst = (trstr - tsmp)*1e9
let rst_to_rd = (trdr - trstf)*1e9
let rd_to_smp = (tsmp - trdr)*1e9
let clkl_fall_delay = (tclklf - tclkf1)*1e9

* The read select moves with XFER, so its only margin is to the end of the
* blanking that RST holds. At the end of a transfer XFER and the select both
* open RD, and neither can glitch it.
let clkl_margin = vecmin(margin)*1e9
let read_margin = (tprf1 - trsf)*1e9
if read_margin < clkl_margin
  let clkl_margin = read_margin
end

* blanking windows against CLK
let bp_blank_start = (tpbr - tclk)*1e9
let bp_blank_end = (tpbf - tclk)*1e9
let wr_blank_start = (tpwf - tclk)*1e9
let wr_blank_end = (tpwr - tclk)*1e9
let rd_blank_start = (tprr2 - tclkf2)*1e9
let rd_blank_end = (tprf1 - tclkf1)*1e9

* gate-line edges, 10 to 90 percent
let edges = vector(8)
let e0 = 0
let e1 = 0
let e2 = 0
let e3 = 0
let e4 = 0
let e5 = 0
let e6 = 0
let e7 = 0
meas tran e0 trig v(bp1) val=$&v90 fall=1 from=54n targ v(bp1) val=$&v10 fall=1 from=54n
meas tran e1 trig v(bp2) val=$&v10 rise=1 from=54n targ v(bp2) val=$&v90 rise=1 from=54n
meas tran e2 trig v(wrn1) val=$&v10 rise=1 from=54n targ v(wrn1) val=$&v90 rise=1 from=54n
meas tran e3 trig v(wrn2) val=$&v90 fall=1 from=54n targ v(wrn2) val=$&v10 fall=1 from=54n
meas tran e4 trig v(wr1) val=$&v90 fall=1 from=54n targ v(wr1) val=$&v10 fall=1 from=54n
meas tran e5 trig v(rd5) val=$&v10 rise=1 from=40n targ v(rd5) val=$&v90 rise=1 from=40n
meas tran e6 trig v(rd5) val=$&v90 fall=1 from=62n targ v(rd5) val=$&v10 fall=1 from=62n
meas tran e7 trig v(wr1) val=$&v10 rise=1 from=30n targ v(wr1) val=$&v90 rise=1 from=30n
if e0 = 0 or e1 = 0 or e2 = 0 or e3 = 0 or e4 = 0 or e5 = 0 or e6 = 0 or e7 = 0
  echo "error: gate-line edges not found"
  let missing = 1
end
let edges[0] = e0
let edges[1] = e1
let edges[2] = e2
let edges[3] = e3
let edges[4] = e4
let edges[5] = e5
let edges[6] = e6
let edges[7] = e7
let edge_max = vecmax(edges)*1e9

* supply over two clocks, writing and reading
let iavg = 0
meas tran iavg avg i(vsup) from=30.1n to=80.1n
if iavg = 0
  echo "error: supply current not measured"
  let missing = 1
end
let supply_ua = -iavg*1e6

if missing = 0
  echo "bp_to_wr_ns = $&bp_to_wr"
  echo "bp_to_next_ns = $&bp_to_next"
  echo "wr_to_next_ns = $&wr_to_next"
  echo "smp_to_rd_ns = $&smp_to_rd"
  echo "smp_to_rst_ns = $&smp_to_rst"
  echo "rst_to_rd_ns = $&rst_to_rd"
  echo "clkl_margin_ns = $&clkl_margin"
  echo "rd_to_smp_ns = $&rd_to_smp"
  echo "clkl_delay_ns = $&clkl_delay"
  echo "clkl_fall_delay_ns = $&clkl_fall_delay"
  echo "bp_blank_start_ns = $&bp_blank_start"
  echo "bp_blank_end_ns = $&bp_blank_end"
  echo "wr_blank_start_ns = $&wr_blank_start"
  echo "wr_blank_end_ns = $&wr_blank_end"
  echo "rd_blank_start_ns = $&rd_blank_start"
  echo "rd_blank_end_ns = $&rd_blank_end"
  echo "edge_max_ns = $&edge_max"
  echo "supply_ua = $&supply_ua"
end
.endc
.end
