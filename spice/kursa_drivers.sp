.subckt kursa_drivers CLK XFER VALID
+ WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9 WSEL10 WSEL11 WSEL12 WSEL13 WSEL14 WSEL15 WSEL16 WSEL17 WSEL18 WSEL19 WSEL20 WSEL21 WSEL22 WSEL23 WSEL24 WSEL25 WSEL26 WSEL27 WSEL28 WSEL29 WSEL30 WSEL31
+ WSELN0 WSELN1 WSELN2 WSELN3 WSELN4 WSELN5 WSELN6 WSELN7 WSELN8 WSELN9 WSELN10 WSELN11 WSELN12 WSELN13 WSELN14 WSELN15 WSELN16 WSELN17 WSELN18 WSELN19 WSELN20 WSELN21 WSELN22 WSELN23 WSELN24 WSELN25 WSELN26 WSELN27 WSELN28 WSELN29 WSELN30 WSELN31
+ RSELN0 RSELN1 RSELN2 RSELN3 RSELN4 RSELN5 RSELN6 RSELN7 RSELN8 RSELN9 RSELN10 RSELN11 RSELN12 RSELN13 RSELN14 RSELN15 RSELN16 RSELN17 RSELN18 RSELN19 RSELN20 RSELN21 RSELN22 RSELN23 RSELN24 RSELN25 RSELN26 RSELN27 RSELN28 RSELN29 RSELN30 RSELN31
+ CLKL
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 BP15 BP16 BP17 BP18 BP19 BP20 BP21 BP22 BP23 BP24 BP25 BP26 BP27 BP28 BP29 BP30 BP31
+ WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15 WR16 WR17 WR18 WR19 WR20 WR21 WR22 WR23 WR24 WR25 WR26 WR27 WR28 WR29 WR30 WR31
+ WRN0 WRN1 WRN2 WRN3 WRN4 WRN5 WRN6 WRN7 WRN8 WRN9 WRN10 WRN11 WRN12 WRN13 WRN14 WRN15 WRN16 WRN17 WRN18 WRN19 WRN20 WRN21 WRN22 WRN23 WRN24 WRN25 WRN26 WRN27 WRN28 WRN29 WRN30 WRN31
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 RD16 RD17 RD18 RD19 RD20 RD21 RD22 RD23 RD24 RD25 RD26 RD27 RD28 RD29 RD30 RD31
+ RST RSTB SMP VDD VSS

* CLOCK INPUT
XIN1 CLK CKB VDD VSS kursa_drivers_inv wn=1u wp=2u
XIN2 CKB D02 VDD VSS kursa_drivers_inv wn=1u wp=2u

* DELAY LINE
* Six stages of 0.45 to 1 ns each at tt, so a clock edge sets off few events. L is
* 0.3 um because with 0.4 um stages the operating point failed to converge at ss_cold.
XS1 D02 ND12 VDD VSS kursa_drivers_stage side=11.1u       ; WR opens 0.8 ns after BP at ff_hot
XS2 ND12 S2 VDD VSS kursa_drivers_stage side=5.9u
XS3 S2 ND25 VDD VSS kursa_drivers_stage side=5.9u
XS4 ND25 S4 VDD VSS kursa_drivers_stage side=6.6u
XS5 S4 ND40 VDD VSS kursa_drivers_stage side=6.6u
XS6 ND40 D45 VDD VSS kursa_drivers_stage side=2.74u

* PHASES
XPBX D02 ND40 PBX VDD VSS kursa_drivers_nand wn=2u wp=2u
XPBN PBX PBN VDD VSS kursa_drivers_inv wn=8u wp=16u nf=2      ; 0.4 pF of NOR inputs and wire
XPWX ND12 D45 PWX VDD VSS kursa_drivers_nor wn=2u wp=8u
XPW PWX PW VDD VSS kursa_drivers_inv wn=12u wp=24u nf=3       ; 0.65 pF of NAND inputs and wire
XCLKL NDE ND25 CLKL VDD VSS kursa_drivers_nor wn=1u wp=4u

* EARLY TAP
* CLKL rises on ND25 but falls on this short stage, so XFER and the read selects
* change soon after the falling clock edge and RD can close early in the transfer.
XSE D02 NDE VDD VSS kursa_drivers_stage side=5u         ; CLKL falls 0.5 to 1.1 ns after CLK

* CELL LINES
XL0 WSEL0 WSELN0 RSELN0 PBN PW PRN BP0 WRN0 WR0 RD0 VDD VSS kursa_drivers_line
XL1 WSEL1 WSELN1 RSELN1 PBN PW PRN BP1 WRN1 WR1 RD1 VDD VSS kursa_drivers_line
XL2 WSEL2 WSELN2 RSELN2 PBN PW PRN BP2 WRN2 WR2 RD2 VDD VSS kursa_drivers_line
XL3 WSEL3 WSELN3 RSELN3 PBN PW PRN BP3 WRN3 WR3 RD3 VDD VSS kursa_drivers_line
XL4 WSEL4 WSELN4 RSELN4 PBN PW PRN BP4 WRN4 WR4 RD4 VDD VSS kursa_drivers_line
XL5 WSEL5 WSELN5 RSELN5 PBN PW PRN BP5 WRN5 WR5 RD5 VDD VSS kursa_drivers_line
XL6 WSEL6 WSELN6 RSELN6 PBN PW PRN BP6 WRN6 WR6 RD6 VDD VSS kursa_drivers_line
XL7 WSEL7 WSELN7 RSELN7 PBN PW PRN BP7 WRN7 WR7 RD7 VDD VSS kursa_drivers_line
XL8 WSEL8 WSELN8 RSELN8 PBN PW PRN BP8 WRN8 WR8 RD8 VDD VSS kursa_drivers_line
XL9 WSEL9 WSELN9 RSELN9 PBN PW PRN BP9 WRN9 WR9 RD9 VDD VSS kursa_drivers_line
XL10 WSEL10 WSELN10 RSELN10 PBN PW PRN BP10 WRN10 WR10 RD10 VDD VSS kursa_drivers_line
XL11 WSEL11 WSELN11 RSELN11 PBN PW PRN BP11 WRN11 WR11 RD11 VDD VSS kursa_drivers_line
XL12 WSEL12 WSELN12 RSELN12 PBN PW PRN BP12 WRN12 WR12 RD12 VDD VSS kursa_drivers_line
XL13 WSEL13 WSELN13 RSELN13 PBN PW PRN BP13 WRN13 WR13 RD13 VDD VSS kursa_drivers_line
XL14 WSEL14 WSELN14 RSELN14 PBN PW PRN BP14 WRN14 WR14 RD14 VDD VSS kursa_drivers_line
XL15 WSEL15 WSELN15 RSELN15 PBN PW PRN BP15 WRN15 WR15 RD15 VDD VSS kursa_drivers_line
XL16 WSEL16 WSELN16 RSELN16 PBN PW PRN BP16 WRN16 WR16 RD16 VDD VSS kursa_drivers_line
XL17 WSEL17 WSELN17 RSELN17 PBN PW PRN BP17 WRN17 WR17 RD17 VDD VSS kursa_drivers_line
XL18 WSEL18 WSELN18 RSELN18 PBN PW PRN BP18 WRN18 WR18 RD18 VDD VSS kursa_drivers_line
XL19 WSEL19 WSELN19 RSELN19 PBN PW PRN BP19 WRN19 WR19 RD19 VDD VSS kursa_drivers_line
XL20 WSEL20 WSELN20 RSELN20 PBN PW PRN BP20 WRN20 WR20 RD20 VDD VSS kursa_drivers_line
XL21 WSEL21 WSELN21 RSELN21 PBN PW PRN BP21 WRN21 WR21 RD21 VDD VSS kursa_drivers_line
XL22 WSEL22 WSELN22 RSELN22 PBN PW PRN BP22 WRN22 WR22 RD22 VDD VSS kursa_drivers_line
XL23 WSEL23 WSELN23 RSELN23 PBN PW PRN BP23 WRN23 WR23 RD23 VDD VSS kursa_drivers_line
XL24 WSEL24 WSELN24 RSELN24 PBN PW PRN BP24 WRN24 WR24 RD24 VDD VSS kursa_drivers_line
XL25 WSEL25 WSELN25 RSELN25 PBN PW PRN BP25 WRN25 WR25 RD25 VDD VSS kursa_drivers_line
XL26 WSEL26 WSELN26 RSELN26 PBN PW PRN BP26 WRN26 WR26 RD26 VDD VSS kursa_drivers_line
XL27 WSEL27 WSELN27 RSELN27 PBN PW PRN BP27 WRN27 WR27 RD27 VDD VSS kursa_drivers_line
XL28 WSEL28 WSELN28 RSELN28 PBN PW PRN BP28 WRN28 WR28 RD28 VDD VSS kursa_drivers_line
XL29 WSEL29 WSELN29 RSELN29 PBN PW PRN BP29 WRN29 WR29 RD29 VDD VSS kursa_drivers_line
XL30 WSEL30 WSELN30 RSELN30 PBN PW PRN BP30 WRN30 WR30 RD30 VDD VSS kursa_drivers_line
XL31 WSEL31 WSELN31 RSELN31 PBN PW PRN BP31 WRN31 WR31 RD31 VDD VSS kursa_drivers_line

* RESET AND STROBE
XRS1 XFER XFERB VDD VSS kursa_drivers_inv wn=1u wp=2u
XRS2 XFERB XFERD VDD VSS kursa_drivers_inv wn=2u wp=4u
XRST XFERD RST VDD VSS kursa_drivers_inv wn=4u wp=8u                 ; 100 fF of switch gates
XRSTB XFERB RSTB VDD VSS kursa_drivers_inv wn=4u wp=8u
XSMX VALID CLK SMPB VDD VSS kursa_drivers_nand wn=2u wp=2u
XSMP SMPB SMP VDD VSS kursa_drivers_inv wn=2u wp=4u

* READ ENABLE
* RD closes a fixed delay after RST opens, taken from RST itself so that the order
* holds at every corner, and opens as soon as XFER falls. The logic moves the read
* selects together with XFER, so they settle while RD is still held open.
* The delay is a poly RC rather than a gate stage because the amplifier needs the
* most time after RST at the fast corners, where gates are quickest.
XRDR RST RSTF VSS rppd w=1u l=77u                        ; 20 kOhm
XRDC RSTF VSS cap_cmim w=6u l=6u                         ; 1.1 ns from RST to RD at ff_hot, 2.1 ns at ss_cold
XRD1 RSTF RSTDB VDD VSS kursa_drivers_inv wn=1u wp=2u
XRD2 RSTDB RSTD VDD VSS kursa_drivers_inv wn=1u wp=2u
XPRX XFERB RSTD PRX VDD VSS kursa_drivers_nor wn=2u wp=8u
XPRN PRX PRN VDD VSS kursa_drivers_inv wn=8u wp=16u nf=2      ; 0.5 pF of NOR inputs and wire

* WIRE LOADS
XCWPB PBN VSS cap_cmim w=8u l=8u                               ; 100 fF along the column
XCWPW PW VSS cap_cmim w=8u l=8u
XCWPR PRN VSS cap_cmim w=8u l=8u
.ends kursa_drivers

* ONE CELL LINE
.subckt kursa_drivers_line WSEL WSELN RSELN PBN PW PRN BP WRN WR RD VDD VSS
XBP WSELN PBN BP VDD VSS kursa_drivers_nor wn=1.2u wp=5u     ; 55 fF line with MB at 4 um, 1.8 kOhm pull-up
XWRN WSEL PW WRN VDD VSS kursa_drivers_nand wn=3.5u wp=4.5u ; 110 fF with the WR input, 1 kOhm pull-up
XWR WRN WR VDD VSS kursa_drivers_inv wn=1.8u wp=3.6u        ; 65 fF line
XRD RSELN PRN RD VDD VSS kursa_drivers_nor wn=1.5u wp=6.5u  ; 75 fF line with MRA at 7 um, 1.4 kOhm pull-up
.ends kursa_drivers_line

* DELAY STAGE
.subckt kursa_drivers_stage A Y VDD VSS side=6u
XINV A Y VDD VSS kursa_drivers_inv wn=0.5u wp=1u l=0.3u
XC Y VSS cap_cmim w={side} l={side}
.ends kursa_drivers_stage

* GATES
* A device wider than 10 um is split into nf equal fingers, because the model
* loses most of the current of a single finger much wider than 10 um.
.subckt kursa_drivers_inv A Y VDD VSS wn=1u wp=2u l=0.13u nf=1
XMP Y A VDD VDD sg13_lv_pmos w={wp/nf} l={l} m={nf} as={wp/nf*0.34e-6} ad={wp/nf*0.34e-6} ps={2*(wp/nf+0.34e-6)} pd={2*(wp/nf+0.34e-6)}
XMN Y A VSS VSS sg13_lv_nmos w={wn/nf} l={l} m={nf} as={wn/nf*0.34e-6} ad={wn/nf*0.34e-6} ps={2*(wn/nf+0.34e-6)} pd={2*(wn/nf+0.34e-6)}
.ends kursa_drivers_inv

* Input B is placed next to the output in both stacks. The phase lines drive B, so
* their edge does not wait for the inner stack node.
.subckt kursa_drivers_nand A B Y VDD VSS wn=2u wp=2u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMNB Y B STACK VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMNA STACK A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
.ends kursa_drivers_nand

.subckt kursa_drivers_nor A B Y VDD VSS wn=1u wp=4u
XMPA STACK A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMPB Y B STACK VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
.ends kursa_drivers_nor
