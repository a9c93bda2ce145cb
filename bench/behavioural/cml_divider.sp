* ------------------------------------------------------------------
* cml_divider.sp  behavioural stand-in, CML divide by two
* ------------------------------------------------------------------
.subckt cml_divider ckp ckn rstp rstn qp qn vcc vss vbn

* CML to logic
bclock  clock   vss      v = v(ckp) - v(ckn)
breset  reset   vss      v = v(rstp) - v(rstn)
aclock  [clock reset] [ck rst] cml_in

* toggle on the rising clock, reset released synchronously
ainvert rst  rstb inverter
aand    [qb rstb] next and
aflop   next ck null null q qb flop

* logic to CML
aoutp   [q]  [qp] cml_out
aoutn   [qb] [qn] cml_out

.model cml_in   adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model and      d_and(rise_delay=1p fall_delay=1p)
.model flop     d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)
.model cml_out  dac_bridge(out_low={vcc-0.3} out_high={vcc} out_undef={vcc-0.15} t_rise=15p t_fall=15p)
.ends
