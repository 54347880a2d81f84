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
* Opens first, with its source on VCMS, so its charge does not depend on the signal
XMBP PLBP BP VCMS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBN PLBN BP VCMS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* READ SWITCHES
* MRA sees VRA + 0.1 V on its source, so it is twice the width of MRB
XMRAP PLAP RD VRA VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRAN PLAN RD VRA VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRBP PLBP RD SUMP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRBN PLBN RD SUMN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ESTIMATED WIRE LOADS
* Bottom plate over substrate (2 x 132 um^2 of Metal5) and the wires to the switches
CPAP PLAP VSS 6f
CPAN PLAN VSS 6f
CPBP PLBP VSS 2f
CPBN PLBN VSS 2f
* n-wells: MW's on the write bus, the dummy's on plate A
CWP WBP VSS 4f
CWN WBN VSS 4f
CDP PLAP VSS 2f
CDN PLAN VSS 2f
.ends kursa_cell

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

* ESTIMATED WIRE LOADS
* Buses run the full column, about 1 mm of Metal2 at 0.15 fF/um
CBWP WBP VSS 150f
CBWN WBN VSS 150f
CBSP SUMP VSS 150f
CBSN SUMN VSS 150f
* Gate lines from the drivers, about 100 um each
CLBP0 BP0 VSS 15f
CLBP1 BP1 VSS 15f
CLBP2 BP2 VSS 15f
CLBP3 BP3 VSS 15f
CLBP4 BP4 VSS 15f
CLBP5 BP5 VSS 15f
CLBP6 BP6 VSS 15f
CLBP7 BP7 VSS 15f
CLBP8 BP8 VSS 15f
CLBP9 BP9 VSS 15f
CLBP10 BP10 VSS 15f
CLBP11 BP11 VSS 15f
CLBP12 BP12 VSS 15f
CLBP13 BP13 VSS 15f
CLBP14 BP14 VSS 15f
CLBP15 BP15 VSS 15f
CLBP16 BP16 VSS 15f
CLBP17 BP17 VSS 15f
CLBP18 BP18 VSS 15f
CLBP19 BP19 VSS 15f
CLBP20 BP20 VSS 15f
CLBP21 BP21 VSS 15f
CLBP22 BP22 VSS 15f
CLBP23 BP23 VSS 15f
CLBP24 BP24 VSS 15f
CLBP25 BP25 VSS 15f
CLBP26 BP26 VSS 15f
CLBP27 BP27 VSS 15f
CLBP28 BP28 VSS 15f
CLBP29 BP29 VSS 15f
CLBP30 BP30 VSS 15f
CLBP31 BP31 VSS 15f
CLWR0 WR0 VSS 15f
CLWR1 WR1 VSS 15f
CLWR2 WR2 VSS 15f
CLWR3 WR3 VSS 15f
CLWR4 WR4 VSS 15f
CLWR5 WR5 VSS 15f
CLWR6 WR6 VSS 15f
CLWR7 WR7 VSS 15f
CLWR8 WR8 VSS 15f
CLWR9 WR9 VSS 15f
CLWR10 WR10 VSS 15f
CLWR11 WR11 VSS 15f
CLWR12 WR12 VSS 15f
CLWR13 WR13 VSS 15f
CLWR14 WR14 VSS 15f
CLWR15 WR15 VSS 15f
CLWR16 WR16 VSS 15f
CLWR17 WR17 VSS 15f
CLWR18 WR18 VSS 15f
CLWR19 WR19 VSS 15f
CLWR20 WR20 VSS 15f
CLWR21 WR21 VSS 15f
CLWR22 WR22 VSS 15f
CLWR23 WR23 VSS 15f
CLWR24 WR24 VSS 15f
CLWR25 WR25 VSS 15f
CLWR26 WR26 VSS 15f
CLWR27 WR27 VSS 15f
CLWR28 WR28 VSS 15f
CLWR29 WR29 VSS 15f
CLWR30 WR30 VSS 15f
CLWR31 WR31 VSS 15f
CLWRN0 WRN0 VSS 15f
CLWRN1 WRN1 VSS 15f
CLWRN2 WRN2 VSS 15f
CLWRN3 WRN3 VSS 15f
CLWRN4 WRN4 VSS 15f
CLWRN5 WRN5 VSS 15f
CLWRN6 WRN6 VSS 15f
CLWRN7 WRN7 VSS 15f
CLWRN8 WRN8 VSS 15f
CLWRN9 WRN9 VSS 15f
CLWRN10 WRN10 VSS 15f
CLWRN11 WRN11 VSS 15f
CLWRN12 WRN12 VSS 15f
CLWRN13 WRN13 VSS 15f
CLWRN14 WRN14 VSS 15f
CLWRN15 WRN15 VSS 15f
CLWRN16 WRN16 VSS 15f
CLWRN17 WRN17 VSS 15f
CLWRN18 WRN18 VSS 15f
CLWRN19 WRN19 VSS 15f
CLWRN20 WRN20 VSS 15f
CLWRN21 WRN21 VSS 15f
CLWRN22 WRN22 VSS 15f
CLWRN23 WRN23 VSS 15f
CLWRN24 WRN24 VSS 15f
CLWRN25 WRN25 VSS 15f
CLWRN26 WRN26 VSS 15f
CLWRN27 WRN27 VSS 15f
CLWRN28 WRN28 VSS 15f
CLWRN29 WRN29 VSS 15f
CLWRN30 WRN30 VSS 15f
CLWRN31 WRN31 VSS 15f
CLRD0 RD0 VSS 15f
CLRD1 RD1 VSS 15f
CLRD2 RD2 VSS 15f
CLRD3 RD3 VSS 15f
CLRD4 RD4 VSS 15f
CLRD5 RD5 VSS 15f
CLRD6 RD6 VSS 15f
CLRD7 RD7 VSS 15f
CLRD8 RD8 VSS 15f
CLRD9 RD9 VSS 15f
CLRD10 RD10 VSS 15f
CLRD11 RD11 VSS 15f
CLRD12 RD12 VSS 15f
CLRD13 RD13 VSS 15f
CLRD14 RD14 VSS 15f
CLRD15 RD15 VSS 15f
CLRD16 RD16 VSS 15f
CLRD17 RD17 VSS 15f
CLRD18 RD18 VSS 15f
CLRD19 RD19 VSS 15f
CLRD20 RD20 VSS 15f
CLRD21 RD21 VSS 15f
CLRD22 RD22 VSS 15f
CLRD23 RD23 VSS 15f
CLRD24 RD24 VSS 15f
CLRD25 RD25 VSS 15f
CLRD26 RD26 VSS 15f
CLRD27 RD27 VSS 15f
CLRD28 RD28 VSS 15f
CLRD29 RD29 VSS 15f
CLRD30 RD30 VSS 15f
CLRD31 RD31 VSS 15f
.ends kursa_array
