* ------------------------------------------------------------------
* driver_core.sp  drawn output driver, predriver to pad straps
* ------------------------------------------------------------------
.subckt driver_core ip in padp padn pk0 pk1 pk2 pk3 cb0 cb1 cb2 cb3 cb4 vcc vss vbn

* signal path
xpre  ip  in  op  on  pk0 pk1 pk2 pk3  vcc vss vbn  predriver
xout  op  on  padp padn  vcc vss vbn  output_stage

* pull-up legs
xpup  padp  cb0 cb1 cb2 cb3 cb4  vcc  pullup
xpun  padn  cb0 cb1 cb2 cb3 cb4  vcc  pullup
.ends
