* ------------------------------------------------------------------
* slice.sp  small lane for the lv device walk of bias_off.tcl
* ------------------------------------------------------------------

.subckt lane_tx en rst vdd vcc vss
xbias   en ok vdd vss      bias
xclock  rst ck vdd vss     clock_chain
.ends

.subckt bias en ok vdd vss
xmp  ok en vdd vdd  sg13_lv_pmos w=1u l=0.13u
xmn  ok en vss vss  sg13_lv_nmos w=1u l=0.13u
xmh  ok en vss vss  sg13_hv_nmos w=1u l=0.45u
xrb  ok vss vss     rppd w=1u l=2u
.ends

.subckt clock_chain rst ck vdd vss
xrstn  rstb rst vss vss  sg13_lv_nmos w=1u l=0.13u
xdiv   rstb ck vdd vss   cmos_divider
.ends

.subckt cmos_divider rst ck vdd vss
xsy1  ck q vdd vss  sync
.ends

.subckt sync d q vdd vss
xt1n  q d 0 vss  sg13_lv_nmos w=1u l=0.13u
.ends
