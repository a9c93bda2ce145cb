* ------------------------------------------------------------------
* ff_wcs_cold.spi  models, temperature and supplies of crossed corner ff_wcs_cold
* ------------------------------------------------------------------
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib   res_wcs
.lib cornerCAP.lib   cap_wcs
.lib cornerHBT.lib   hbt_wcs
.lib cornerDIO.lib   dio_ff
.include sg13g2_bondpad.lib
.temp  -20
.param vdd=1.14 vcc=2.375
