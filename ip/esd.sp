* ------------------------------------------------------------------
* esd.sp  kit ESD diodes at one pad
* ------------------------------------------------------------------
.subckt esd pad vcc vss

* 2 kV cells, the smaller kit size, to keep the pad within 200 fF
xup    vcc  pad  vss  diodevdd_2kv   $ 28 fF at 0.2 V reverse
xdown  vcc  pad  vss  diodevss_2kv   $ 21 fF at 2.3 V reverse
.ends
