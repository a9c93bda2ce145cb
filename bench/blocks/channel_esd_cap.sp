ROVEX ESD diode capacitance at the pad bias
* ------------------------------------------------------------------
* channel_esd_cap.sp  kit ESD diode capacitance at the pad bias
* ------------------------------------------------------------------
.include ../../ip/esd.sp
.option warn=1

* supplies
vcc    vcc  0  {vcc}
vss    vss  0  0

* pad 0.2 V below VCC
vpad   pad  0  dc {vcc-0.2} ac 1
xesd   pad  vcc  vss  esd

* pad current as a voltage
hsense  sense  0  vpad  1

.save v(sense)
.ac lin 50 100meg 5g

* capacitance from the imaginary part of the pad current
.meas ac esd_imag_100meg  find vi(sense) at=100meg
.meas ac esd_imag_5g      find vi(sense) at=5g
.meas ac esd_cap_ff       param='-esd_imag_100meg/6.2831853e8*1e15'
.meas ac esd_cap_5g_ff    param='-esd_imag_5g/3.14159265e10*1e15'
.end
