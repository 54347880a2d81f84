.include spice/kursa_column.sp

* DEVICE UNDER TEST
XCOL inp inn outp outn smp iref clk clkl xfer valid
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ wsel16 wsel17 wsel18 wsel19 wsel20 wsel21 wsel22 wsel23 wsel24 wsel25 wsel26 wsel27 wsel28 wsel29 wsel30 wsel31
+ wseln0 wseln1 wseln2 wseln3 wseln4 wseln5 wseln6 wseln7 wseln8 wseln9 wseln10 wseln11 wseln12 wseln13 wseln14 wseln15
+ wseln16 wseln17 wseln18 wseln19 wseln20 wseln21 wseln22 wseln23 wseln24 wseln25 wseln26 wseln27 wseln28 wseln29 wseln30 wseln31
+ rseln0 rseln1 rseln2 rseln3 rseln4 rseln5 rseln6 rseln7 rseln8 rseln9 rseln10 rseln11 rseln12 rseln13 rseln14 rseln15
+ rseln16 rseln17 rseln18 rseln19 rseln20 rseln21 rseln22 rseln23 rseln24 rseln25 rseln26 rseln27 rseln28 rseln29 rseln30 rseln31
+ avdd 0 kursa_column

* SHAPER MODEL
* Output impedance of the shaper; its levels come from the pattern. Its noise is the shaper's
* and stays out of the column's estimate.
RSHP shp_p inp 1k noisy=0
RSHN shp_n inn 1k noisy=0

* CLOCK
RCK clk_src clk 50

* REFERENCE CURRENT
IREF avdd iref 10u
RREF avdd iref 10meg noisy=0

