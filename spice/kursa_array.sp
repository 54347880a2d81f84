.subckt kursa_cell WBP WBN SUMP SUMN VCMS VRA BP WR WRN RD VSS

* SAMPLING CAPACITORS
* Two 200 fF units a side, so the layout can place both sides on one centroid.
* PLUS is the MIM top plate (plate B, facing the amplifier), MINUS the bottom plate (plate A).
XCP1 PLBP PLAP cap_cmim w=11.49u l=11.49u
XCP2 PLBP PLAP cap_cmim w=11.49u l=11.49u
XCN1 PLBN PLAN cap_cmim w=11.49u l=11.49u
XCN2 PLBN PLAN cap_cmim w=11.49u l=11.49u

* WRITE SWITCHES
* Long channel for a lower |Vth| at -20 C, wide for the 20 ns write window
XMWP PLAP WRN WBP WBP sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMWN PLAN WRN WBN WBN sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PLATE A DUMMIES
* Half of MW, clocked against it, so it takes back MW's channel charge.
* Its own n-well sits on plate A, to avoid a second junction from the bus onto the plate.
XMDP PLAP WR PLAP PLAP sg13_lv_pmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMDN PLAN WR PLAN PLAN sg13_lv_pmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* BOTTOM-PLATE SWITCHES
* Opens first, with its source on VCMS, so its charge does not depend on the signal.
* 4 um for 1 kOhm at VCMS 0.36 V and a 1.08 V gate.
XMBP PLBP BP VCMS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBN PLBN BP VCMS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* READ SWITCHES
* MRA sits at VRA, 0.42 V plus a 12 mV kick at ss_cold, and MRB near ground on VSR.
* At 7 um and 2 um the pair is 1.4 kOhm there.
XMRAP PLAP RD VRA VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMRAN PLAN RD VRA VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMRBP PLBP RD SUMP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRBN PLBN RD SUMN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends kursa_cell

* DUMMY CELL
* Drawn like a cell at each end of the column, so that the end cells see the same
* neighbours. Plate A is tied to VSS and plate B to VCMS, and every switch is held off.
.subckt kursa_dummy WBP WBN SUMP SUMN VCMS VRA VDD VSS
XCP1 VCMS VSS cap_cmim w=11.49u l=11.49u
XCP2 VCMS VSS cap_cmim w=11.49u l=11.49u
XCN1 VCMS VSS cap_cmim w=11.49u l=11.49u
XCN2 VCMS VSS cap_cmim w=11.49u l=11.49u
XMWP VSS VDD WBP WBP sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMWN VSS VDD WBN WBN sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMDP VSS VDD VSS VSS sg13_lv_pmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMDN VSS VDD VSS VSS sg13_lv_pmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMBP VCMS VSS VCMS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBN VCMS VSS VCMS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRAP VSS VSS VRA VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMRAN VSS VSS VRA VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMRBP VCMS VSS SUMP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRBN VCMS VSS SUMN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends kursa_dummy

.subckt kursa_array WBP WBN SUMP SUMN VCMS VRA
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 BP15
+ BP16 BP17 BP18 BP19 BP20 BP21 BP22 BP23 BP24 BP25 BP26 BP27 BP28 BP29 BP30 BP31
+ WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ WR16 WR17 WR18 WR19 WR20 WR21 WR22 WR23 WR24 WR25 WR26 WR27 WR28 WR29 WR30 WR31
+ WRN0 WRN1 WRN2 WRN3 WRN4 WRN5 WRN6 WRN7 WRN8 WRN9 WRN10 WRN11 WRN12 WRN13 WRN14 WRN15
+ WRN16 WRN17 WRN18 WRN19 WRN20 WRN21 WRN22 WRN23 WRN24 WRN25 WRN26 WRN27 WRN28 WRN29 WRN30 WRN31
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ RD16 RD17 RD18 RD19 RD20 RD21 RD22 RD23 RD24 RD25 RD26 RD27 RD28 RD29 RD30 RD31
+ VDD VSS

* CELLS
XD0 WBP WBN SUMP SUMN VCMS VRA VDD VSS kursa_dummy
XC0 WBP WBN SUMP SUMN VCMS VRA BP0 WR0 WRN0 RD0 VSS kursa_cell
XC1 WBP WBN SUMP SUMN VCMS VRA BP1 WR1 WRN1 RD1 VSS kursa_cell
XC2 WBP WBN SUMP SUMN VCMS VRA BP2 WR2 WRN2 RD2 VSS kursa_cell
XC3 WBP WBN SUMP SUMN VCMS VRA BP3 WR3 WRN3 RD3 VSS kursa_cell
XC4 WBP WBN SUMP SUMN VCMS VRA BP4 WR4 WRN4 RD4 VSS kursa_cell
XC5 WBP WBN SUMP SUMN VCMS VRA BP5 WR5 WRN5 RD5 VSS kursa_cell
XC6 WBP WBN SUMP SUMN VCMS VRA BP6 WR6 WRN6 RD6 VSS kursa_cell
XC7 WBP WBN SUMP SUMN VCMS VRA BP7 WR7 WRN7 RD7 VSS kursa_cell
XC8 WBP WBN SUMP SUMN VCMS VRA BP8 WR8 WRN8 RD8 VSS kursa_cell
XC9 WBP WBN SUMP SUMN VCMS VRA BP9 WR9 WRN9 RD9 VSS kursa_cell
XC10 WBP WBN SUMP SUMN VCMS VRA BP10 WR10 WRN10 RD10 VSS kursa_cell
XC11 WBP WBN SUMP SUMN VCMS VRA BP11 WR11 WRN11 RD11 VSS kursa_cell
XC12 WBP WBN SUMP SUMN VCMS VRA BP12 WR12 WRN12 RD12 VSS kursa_cell
XC13 WBP WBN SUMP SUMN VCMS VRA BP13 WR13 WRN13 RD13 VSS kursa_cell
XC14 WBP WBN SUMP SUMN VCMS VRA BP14 WR14 WRN14 RD14 VSS kursa_cell
XC15 WBP WBN SUMP SUMN VCMS VRA BP15 WR15 WRN15 RD15 VSS kursa_cell
XC16 WBP WBN SUMP SUMN VCMS VRA BP16 WR16 WRN16 RD16 VSS kursa_cell
XC17 WBP WBN SUMP SUMN VCMS VRA BP17 WR17 WRN17 RD17 VSS kursa_cell
XC18 WBP WBN SUMP SUMN VCMS VRA BP18 WR18 WRN18 RD18 VSS kursa_cell
XC19 WBP WBN SUMP SUMN VCMS VRA BP19 WR19 WRN19 RD19 VSS kursa_cell
XC20 WBP WBN SUMP SUMN VCMS VRA BP20 WR20 WRN20 RD20 VSS kursa_cell
XC21 WBP WBN SUMP SUMN VCMS VRA BP21 WR21 WRN21 RD21 VSS kursa_cell
XC22 WBP WBN SUMP SUMN VCMS VRA BP22 WR22 WRN22 RD22 VSS kursa_cell
XC23 WBP WBN SUMP SUMN VCMS VRA BP23 WR23 WRN23 RD23 VSS kursa_cell
XC24 WBP WBN SUMP SUMN VCMS VRA BP24 WR24 WRN24 RD24 VSS kursa_cell
XC25 WBP WBN SUMP SUMN VCMS VRA BP25 WR25 WRN25 RD25 VSS kursa_cell
XC26 WBP WBN SUMP SUMN VCMS VRA BP26 WR26 WRN26 RD26 VSS kursa_cell
XC27 WBP WBN SUMP SUMN VCMS VRA BP27 WR27 WRN27 RD27 VSS kursa_cell
XC28 WBP WBN SUMP SUMN VCMS VRA BP28 WR28 WRN28 RD28 VSS kursa_cell
XC29 WBP WBN SUMP SUMN VCMS VRA BP29 WR29 WRN29 RD29 VSS kursa_cell
XC30 WBP WBN SUMP SUMN VCMS VRA BP30 WR30 WRN30 RD30 VSS kursa_cell
XC31 WBP WBN SUMP SUMN VCMS VRA BP31 WR31 WRN31 RD31 VSS kursa_cell
XD1 WBP WBN SUMP SUMN VCMS VRA VDD VSS kursa_dummy

.ends kursa_array
