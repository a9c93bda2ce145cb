ROVEX channel pulse response
* ------------------------------------------------------------------
* channel_pulse.sp  one-bit pulse through pads and channel
* ------------------------------------------------------------------
.include ../../channel/channel_6db.sp
.include ../../channel/channel_2db.sp
.include ../../channel/pads.sp
.include ../../ip/esd.sp
.option warn=1

* supplies
vcc    vcc  0  {vcc}
vss    vss  0  0

* ==================================================================
* one 100 ps bit from a 50 ohm source
* ==================================================================
* Each side swings the launch amplitude open-circuit, so 200 mV reaches
* a matched 100 ohm load. The pads sit 0.2 V below VCC as at the driver.
.param launch = 0.2
.param pad_bias = {vcc-0.2}
vbitp  bitp  0  pulse({pad_bias} {pad_bias+launch} 100p 25p 25p 75p 10n)
vbitn  bitn  0  pulse({pad_bias} {pad_bias-launch} 100p 25p 25p 75p 10n)

* ==================================================================
* 6 dB channel
* ==================================================================
rsrc6p  bitp  tx6p  50
rsrc6n  bitn  tx6n  50
xpad6   tx6p  tx6n  vss  pad_tx
xesd6p  tx6p  vcc   vss  esd
xesd6n  tx6n  vcc   vss  esd
xline6  tx6p  tx6n  rx6p  rx6n  vss  channel_6db
xend6   rx6p  rx6n  vss  far_end

* ==================================================================
* 2 dB channel
* ==================================================================
rsrc2p  bitp  tx2p  50
rsrc2n  bitn  tx2n  50
xpad2   tx2p  tx2n  vss  pad_tx
xesd2p  tx2p  vcc   vss  esd
xesd2n  tx2n  vcc   vss  esd
xline2  tx2p  tx2n  rx2p  rx2n  vss  channel_2db
xend2   rx2p  rx2n  vss  far_end

.tran 0.5p 3n 0 0.5p

* main cursor per volt launched
.meas tran peak_6db  max  par('v(rx6p)-v(rx6n)')
.meas tran peak_2db  max  par('v(rx2p)-v(rx2n)')
.meas tran main_6db  param='peak_6db/launch'
.meas tran main_2db  param='peak_2db/launch'

.control
set wr_singlescale
set wr_vecnames
run
wrdata channel_pulse.txt v(rx6p,rx6n) v(rx2p,rx2n)
quit
.endc
.end
