serializer_op operating point of the serializer with its 4:1 cells
* ------------------------------------------------------------------
* serializer_op.sp  Serializer, clocks held in reset, words at zero
* ------------------------------------------------------------------
.include ../../ip/mux4_cmos.sp
.include ../../ip/cmos_to_cml.sp
.include ../../ip/cml_latch.sp
.include ../../ip/ser2.sp
.include ../../ip/mux2_halfrate.sp
.include ../../ip/serializer.sp
.option warn=1
.param vbn_volts=1.0

* supplies and tail gate
vvcc   vcc  0  {vcc}
vvdd   vdd  0  {vdd}
vvbn   vbn  0  {vbn_volts}

* clocks held as in reset, every ckp low, words at zero
vck312  ck312   0  0
vck625  ck625   0  0
vck1g25 ck1g25  0  0
vck1p   ck1g25p 0  {vcc-0.3}
vck1n   ck1g25n 0  {vcc}
vck2p   ck2g5p  0  {vcc-0.3}
vck2n   ck2g5n  0  {vcc}
vck5p   ck5p    0  {vcc-0.25}
vck5n   ck5n    0  {vcc}
vzero   zero    0  0

* serializer
xser
+ zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero
+ ck312 ck625 ck1g25 ck1g25p ck1g25n ck2g5p ck2g5n ck5p ck5n
+ serp sern vcc vdd 0 vbn serializer

* held latches at the zero that every input carries
.nodeset v(xser.xser84_0.a1p)={vcc-0.3} v(xser.xser84_0.a1n)={vcc} v(xser.xser84_0.arp)={vcc-0.3} v(xser.xser84_0.arn)={vcc} v(xser.xser84_0.b1p)={vcc-0.3} v(xser.xser84_0.b1n)={vcc}
.nodeset v(xser.xser84_0.b2p)={vcc-0.3} v(xser.xser84_0.b2n)={vcc} v(xser.xser84_0.brp)={vcc-0.3} v(xser.xser84_0.brn)={vcc}
.nodeset v(xser.xser84_1.a1p)={vcc-0.3} v(xser.xser84_1.a1n)={vcc} v(xser.xser84_1.arp)={vcc-0.3} v(xser.xser84_1.arn)={vcc} v(xser.xser84_1.b1p)={vcc-0.3} v(xser.xser84_1.b1n)={vcc}
.nodeset v(xser.xser84_1.b2p)={vcc-0.3} v(xser.xser84_1.b2n)={vcc} v(xser.xser84_1.brp)={vcc-0.3} v(xser.xser84_1.brn)={vcc}
.nodeset v(xser.xser84_2.a1p)={vcc-0.3} v(xser.xser84_2.a1n)={vcc} v(xser.xser84_2.arp)={vcc-0.3} v(xser.xser84_2.arn)={vcc} v(xser.xser84_2.b1p)={vcc-0.3} v(xser.xser84_2.b1n)={vcc}
.nodeset v(xser.xser84_2.b2p)={vcc-0.3} v(xser.xser84_2.b2n)={vcc} v(xser.xser84_2.brp)={vcc-0.3} v(xser.xser84_2.brn)={vcc}
.nodeset v(xser.xser84_3.a1p)={vcc-0.3} v(xser.xser84_3.a1n)={vcc} v(xser.xser84_3.arp)={vcc-0.3} v(xser.xser84_3.arn)={vcc} v(xser.xser84_3.b1p)={vcc-0.3} v(xser.xser84_3.b1n)={vcc}
.nodeset v(xser.xser84_3.b2p)={vcc-0.3} v(xser.xser84_3.b2n)={vcc} v(xser.xser84_3.brp)={vcc-0.3} v(xser.xser84_3.brn)={vcc}
.nodeset v(xser.xser42_0.a1p)={vcc-0.3} v(xser.xser42_0.a1n)={vcc} v(xser.xser42_0.arp)={vcc-0.3} v(xser.xser42_0.arn)={vcc} v(xser.xser42_0.b1p)={vcc-0.3} v(xser.xser42_0.b1n)={vcc}
.nodeset v(xser.xser42_0.b2p)={vcc-0.3} v(xser.xser42_0.b2n)={vcc} v(xser.xser42_0.brp)={vcc-0.3} v(xser.xser42_0.brn)={vcc}
.nodeset v(xser.xser42_1.a1p)={vcc-0.3} v(xser.xser42_1.a1n)={vcc} v(xser.xser42_1.arp)={vcc-0.3} v(xser.xser42_1.arn)={vcc} v(xser.xser42_1.b1p)={vcc-0.3} v(xser.xser42_1.b1n)={vcc}
.nodeset v(xser.xser42_1.b2p)={vcc-0.3} v(xser.xser42_1.b2n)={vcc} v(xser.xser42_1.brp)={vcc-0.3} v(xser.xser42_1.brn)={vcc}
.nodeset v(xser.xfinal.a1p)={vcc-0.3} v(xser.xfinal.a1n)={vcc} v(xser.xfinal.arp)={vcc-0.3} v(xser.xfinal.arn)={vcc} v(xser.xfinal.b1p)={vcc-0.3} v(xser.xfinal.b1n)={vcc}
.nodeset v(xser.xfinal.b2p)={vcc-0.3} v(xser.xfinal.b2n)={vcc} v(xser.xfinal.brp)={vcc-0.3} v(xser.xfinal.brn)={vcc}
.nodeset v(xser.half0p)={vcc-0.3} v(xser.half0n)={vcc} v(xser.half1p)={vcc-0.3} v(xser.half1n)={vcc} v(xser.half2p)={vcc-0.3} v(xser.half2n)={vcc} v(xser.half3p)={vcc-0.3} v(xser.half3n)={vcc}
.nodeset v(xser.quarter0p)={vcc-0.3} v(xser.quarter0n)={vcc} v(xser.quarter1p)={vcc-0.3} v(xser.quarter1n)={vcc} v(serp)={vcc-0.3} v(sern)={vcc}

.control
op
print all
.endc
.end
