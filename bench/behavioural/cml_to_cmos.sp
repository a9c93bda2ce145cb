* ------------------------------------------------------------------
* cml_to_cmos.sp  behavioural stand-in, CML clock to CMOS
* ------------------------------------------------------------------
.subckt cml_to_cmos ckp ckn ck ckb vcc vdd vss vbn

bclock  clock   vss      v = v(ckp) - v(ckn)
aclock  [clock] [clk] cml_in
aoutp   [clk]   [ck]  cmos_out
ainvert clk     clkb  inverter
aoutn   [clkb]  [ckb] cmos_out

.model cml_in   adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=20p fall_delay=20p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model cmos_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
.ends
