* The supply is AVDD because ngspice's parameter substitution turns a node named vdd,
* the corner's supply parameter, into a new node on instance lines of about 100 nodes.
.subckt kursa_column INP INN OUTP OUTN SMP IREF CLK CLKL XFER VALID
+ WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9 WSEL10 WSEL11 WSEL12 WSEL13 WSEL14 WSEL15
+ WSEL16 WSEL17 WSEL18 WSEL19 WSEL20 WSEL21 WSEL22 WSEL23 WSEL24 WSEL25 WSEL26 WSEL27 WSEL28 WSEL29 WSEL30 WSEL31
+ WSELN0 WSELN1 WSELN2 WSELN3 WSELN4 WSELN5 WSELN6 WSELN7 WSELN8 WSELN9 WSELN10 WSELN11 WSELN12 WSELN13 WSELN14 WSELN15
+ WSELN16 WSELN17 WSELN18 WSELN19 WSELN20 WSELN21 WSELN22 WSELN23 WSELN24 WSELN25 WSELN26 WSELN27 WSELN28 WSELN29 WSELN30 WSELN31
+ RSELN0 RSELN1 RSELN2 RSELN3 RSELN4 RSELN5 RSELN6 RSELN7 RSELN8 RSELN9 RSELN10 RSELN11 RSELN12 RSELN13 RSELN14 RSELN15
+ RSELN16 RSELN17 RSELN18 RSELN19 RSELN20 RSELN21 RSELN22 RSELN23 RSELN24 RSELN25 RSELN26 RSELN27 RSELN28 RSELN29 RSELN30 RSELN31
+ AVDD VSS

* WRITE PATH
XBUF INP INN WBP WBN IBBUF AVDD VSS kursa_buffer

* CELLS
XARR WBP WBN SUMP SUMN VCMS VRA
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 BP15
+ BP16 BP17 BP18 BP19 BP20 BP21 BP22 BP23 BP24 BP25 BP26 BP27 BP28 BP29 BP30 BP31
+ WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ WR16 WR17 WR18 WR19 WR20 WR21 WR22 WR23 WR24 WR25 WR26 WR27 WR28 WR29 WR30 WR31
+ WRN0 WRN1 WRN2 WRN3 WRN4 WRN5 WRN6 WRN7 WRN8 WRN9 WRN10 WRN11 WRN12 WRN13 WRN14 WRN15
+ WRN16 WRN17 WRN18 WRN19 WRN20 WRN21 WRN22 WRN23 WRN24 WRN25 WRN26 WRN27 WRN28 WRN29 WRN30 WRN31
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ RD16 RD17 RD18 RD19 RD20 RD21 RD22 RD23 RD24 RD25 RD26 RD27 RD28 RD29 RD30 RD31
+ AVDD VSS kursa_array

* GATE-LINE DRIVERS
XDRV CLK XFER VALID
+ WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9 WSEL10 WSEL11 WSEL12 WSEL13 WSEL14 WSEL15
+ WSEL16 WSEL17 WSEL18 WSEL19 WSEL20 WSEL21 WSEL22 WSEL23 WSEL24 WSEL25 WSEL26 WSEL27 WSEL28 WSEL29 WSEL30 WSEL31
+ WSELN0 WSELN1 WSELN2 WSELN3 WSELN4 WSELN5 WSELN6 WSELN7 WSELN8 WSELN9 WSELN10 WSELN11 WSELN12 WSELN13 WSELN14 WSELN15
+ WSELN16 WSELN17 WSELN18 WSELN19 WSELN20 WSELN21 WSELN22 WSELN23 WSELN24 WSELN25 WSELN26 WSELN27 WSELN28 WSELN29 WSELN30 WSELN31
+ RSELN0 RSELN1 RSELN2 RSELN3 RSELN4 RSELN5 RSELN6 RSELN7 RSELN8 RSELN9 RSELN10 RSELN11 RSELN12 RSELN13 RSELN14 RSELN15
+ RSELN16 RSELN17 RSELN18 RSELN19 RSELN20 RSELN21 RSELN22 RSELN23 RSELN24 RSELN25 RSELN26 RSELN27 RSELN28 RSELN29 RSELN30 RSELN31
+ CLKL
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 BP15
+ BP16 BP17 BP18 BP19 BP20 BP21 BP22 BP23 BP24 BP25 BP26 BP27 BP28 BP29 BP30 BP31
+ WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ WR16 WR17 WR18 WR19 WR20 WR21 WR22 WR23 WR24 WR25 WR26 WR27 WR28 WR29 WR30 WR31
+ WRN0 WRN1 WRN2 WRN3 WRN4 WRN5 WRN6 WRN7 WRN8 WRN9 WRN10 WRN11 WRN12 WRN13 WRN14 WRN15
+ WRN16 WRN17 WRN18 WRN19 WRN20 WRN21 WRN22 WRN23 WRN24 WRN25 WRN26 WRN27 WRN28 WRN29 WRN30 WRN31
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ RD16 RD17 RD18 RD19 RD20 RD21 RD22 RD23 RD24 RD25 RD26 RD27 RD28 RD29 RD30 RD31
+ RST RSTB SMP AVDD VSS kursa_drivers

* CHARGE AMPLIFIER
* Plate B of the P side lands on SUMP, whose feedback capacitor faces OUTN, so the outputs are
* named here for a positive gain from INP - INN to OUTP - OUTN.
XAMP SUMP SUMN OUTN OUTP RST RSTB CMC VCMB VOCM IBAMP VSR AVDD VSS kursa_amp
XCMFB OUTP OUTN CMC VOCM VCMB RST RSTB AVDD VSS kursa_cmfb

* BIAS
XBIAS IREF IBBUF IBAMP VCMS VRA VSR AVDD VSS kursa_bias

* NEXT STAGE
* Its sampling capacitors, 1 pF a side
XLP OUTP VSS cap_cmim w=25.77u l=25.77u
XLN OUTN VSS cap_cmim w=25.77u l=25.77u
.ends kursa_column
