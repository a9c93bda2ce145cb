* ------------------------------------------------------------------
* ss_bcs_hot.spi  models, temperature and supplies of crossed corner ss_bcs_hot
* ------------------------------------------------------------------
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib   res_bcs
.lib cornerCAP.lib   cap_bcs
.lib cornerHBT.lib   hbt_bcs
.lib cornerDIO.lib   dio_ss
.include sg13g2_bondpad.lib
.temp  105
.param vdd=1.14 vcc=2.375
