* ------------------------------------------------------------------
* ser2.sp  behavioural stand-in, CML 2:1, a first
* ------------------------------------------------------------------
.subckt ser2 ap an bp bn ckp ckn qp qn vcc vss vbn units=2

* CML to logic
bdataa  dataa   vss      v = v(ap) - v(an)
bdatab  datab   vss      v = v(bp) - v(bn)
bclock  clock   vss      v = v(ckp) - v(ckn)
ainput  [dataa datab clock] [a b ck] cml_in

* both inputs taken on the falling clock, a sent while it is low
ainvert ck   ckb  inverter
aflopa  a    ckb  null null ra rab flop
aflopb  b    ckb  null null rb rbb flop

* The select lags the flops by a few picoseconds to avoid a glitch of the old a at the falling clock.
adelay  ck   ckd  select
ainvsel ckd  ckdb inverter
aselect [ra ckdb] picka and
aselecb [rb ckd ] pickb and
aor     [picka pickb] out or
ainvout out  outb inverter

* logic to CML
aoutp   [out]  [qp] cml_out
aoutn   [outb] [qn] cml_out

.model cml_in   adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model select   d_buffer(rise_delay=8p fall_delay=8p)
.model and      d_and(rise_delay=1p fall_delay=1p)
.model or       d_or(rise_delay=1p fall_delay=1p)
.model flop     d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)
.model cml_out  dac_bridge(out_low={vcc-0.3} out_high={vcc} out_undef={vcc-0.15} t_rise=20p t_fall=20p)
.ends
