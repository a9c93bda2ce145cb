* ------------------------------------------------------------------
* cml_latch.sp  behavioural stand-in, CML D latch with reset
* ------------------------------------------------------------------
.subckt cml_latch dp dn ckp ckn rst qp qn vcc vss vbn

* CML to logic
bdata   data    vss      v = v(dp) - v(dn)
bclock  clock   vss      v = v(ckp) - v(ckn)
breset  reset   vss      v = v(rst) - v(vcc)
adata   [data clock reset] [d ck rst] cml_in

* latch, transparent while ckp is high
alatch  d ck null rst q qb latch

* logic to CML
aoutp   [q]  [qp] cml_out
aoutn   [qb] [qn] cml_out

.model cml_in  adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
.model latch   d_dlatch(data_delay=5p enable_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model cml_out dac_bridge(out_low={vcc-0.3} out_high={vcc} out_undef={vcc-0.15} t_rise=20p t_fall=20p)
.ends
