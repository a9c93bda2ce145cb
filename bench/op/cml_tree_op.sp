cml_tree_op operating point of the CML serializer tree
* ------------------------------------------------------------------
* cml_tree_op.sp  8:4, 4:2 and 2:1 CML stages, clocks held
* ------------------------------------------------------------------
.include ../../ip/cml_latch.sp
.include ../../ip/ser2.sp
.include ../../ip/mux2_halfrate.sp
.option warn=1
.param vbn_volts=1.0

* supplies and tail gate
vvcc   vcc  0  {vcc}
vvbn   vbn  0  {vbn_volts}

* clocks held with every ckp low, data at zero from the converters
vck1p  ck1g25p 0 {vcc-0.3}
vck1n  ck1g25n 0 {vcc}
vck2p  ck2g5p  0 {vcc-0.3}
vck2n  ck2g5n  0 {vcc}
vck5p  ck5p    0 {vcc-0.25}
vck5n  ck5n    0 {vcc}
vlow   low     0 {vcc-0.3}

* 8:4 at 1.25 GHz, clock inverted and delayed as in the serializer
xrd84p  ck1g25p d1g25p  0  rppd  w=1u  l=7u
xrd84n  ck1g25n d1g25n  0  rppd  w=1u  l=7u
xser84_0  low vcc  low vcc  d1g25n d1g25p  half0p half0n  vcc 0 vbn  ser2
xser84_1  low vcc  low vcc  d1g25n d1g25p  half1p half1n  vcc 0 vbn  ser2
xser84_2  low vcc  low vcc  d1g25n d1g25p  half2p half2n  vcc 0 vbn  ser2
xser84_3  low vcc  low vcc  d1g25n d1g25p  half3p half3n  vcc 0 vbn  ser2

* 4:2 at 2.5 GHz
xser42_0  half0p half0n  half1p half1n  ck2g5p ck2g5n  quarter0p quarter0n  vcc 0 vbn  ser2 units=3
xser42_1  half2p half2n  half3p half3n  ck2g5p ck2g5n  quarter1p quarter1n  vcc 0 vbn  ser2 units=3

* 2:1 at 5 GHz
xfinal quarter0p quarter0n  quarter1p quarter1n  ck5p ck5n  qp qn  vcc 0 vbn  mux2_halfrate

* held states
* Half the latches hold while the clocks are static. Every latch is set to
* the zero that all its inputs carry, so none is left metastable.
.nodeset v(xser84_0.a1p)={vcc-0.3} v(xser84_0.a1n)={vcc} v(xser84_0.arp)={vcc-0.3} v(xser84_0.arn)={vcc} v(xser84_0.b1p)={vcc-0.3} v(xser84_0.b1n)={vcc}
.nodeset v(xser84_0.b2p)={vcc-0.3} v(xser84_0.b2n)={vcc} v(xser84_0.brp)={vcc-0.3} v(xser84_0.brn)={vcc}
.nodeset v(xser84_1.a1p)={vcc-0.3} v(xser84_1.a1n)={vcc} v(xser84_1.arp)={vcc-0.3} v(xser84_1.arn)={vcc} v(xser84_1.b1p)={vcc-0.3} v(xser84_1.b1n)={vcc}
.nodeset v(xser84_1.b2p)={vcc-0.3} v(xser84_1.b2n)={vcc} v(xser84_1.brp)={vcc-0.3} v(xser84_1.brn)={vcc}
.nodeset v(xser84_2.a1p)={vcc-0.3} v(xser84_2.a1n)={vcc} v(xser84_2.arp)={vcc-0.3} v(xser84_2.arn)={vcc} v(xser84_2.b1p)={vcc-0.3} v(xser84_2.b1n)={vcc}
.nodeset v(xser84_2.b2p)={vcc-0.3} v(xser84_2.b2n)={vcc} v(xser84_2.brp)={vcc-0.3} v(xser84_2.brn)={vcc}
.nodeset v(xser84_3.a1p)={vcc-0.3} v(xser84_3.a1n)={vcc} v(xser84_3.arp)={vcc-0.3} v(xser84_3.arn)={vcc} v(xser84_3.b1p)={vcc-0.3} v(xser84_3.b1n)={vcc}
.nodeset v(xser84_3.b2p)={vcc-0.3} v(xser84_3.b2n)={vcc} v(xser84_3.brp)={vcc-0.3} v(xser84_3.brn)={vcc}
.nodeset v(xser42_0.a1p)={vcc-0.3} v(xser42_0.a1n)={vcc} v(xser42_0.arp)={vcc-0.3} v(xser42_0.arn)={vcc} v(xser42_0.b1p)={vcc-0.3} v(xser42_0.b1n)={vcc}
.nodeset v(xser42_0.b2p)={vcc-0.3} v(xser42_0.b2n)={vcc} v(xser42_0.brp)={vcc-0.3} v(xser42_0.brn)={vcc}
.nodeset v(xser42_1.a1p)={vcc-0.3} v(xser42_1.a1n)={vcc} v(xser42_1.arp)={vcc-0.3} v(xser42_1.arn)={vcc} v(xser42_1.b1p)={vcc-0.3} v(xser42_1.b1n)={vcc}
.nodeset v(xser42_1.b2p)={vcc-0.3} v(xser42_1.b2n)={vcc} v(xser42_1.brp)={vcc-0.3} v(xser42_1.brn)={vcc}
.nodeset v(xfinal.a1p)={vcc-0.3} v(xfinal.a1n)={vcc} v(xfinal.arp)={vcc-0.3} v(xfinal.arn)={vcc} v(xfinal.b1p)={vcc-0.3} v(xfinal.b1n)={vcc}
.nodeset v(xfinal.b2p)={vcc-0.3} v(xfinal.b2n)={vcc} v(xfinal.brp)={vcc-0.3} v(xfinal.brn)={vcc}
.nodeset v(half0p)={vcc-0.3} v(half0n)={vcc} v(half1p)={vcc-0.3} v(half1n)={vcc} v(half2p)={vcc-0.3} v(half2n)={vcc} v(half3p)={vcc-0.3} v(half3n)={vcc}
.nodeset v(quarter0p)={vcc-0.3} v(quarter0n)={vcc} v(quarter1p)={vcc-0.3} v(quarter1n)={vcc} v(qp)={vcc-0.3} v(qn)={vcc}

.control
op
print all
.endc
.end
