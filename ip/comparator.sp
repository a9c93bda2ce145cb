* ------------------------------------------------------------------
* comparator.sp  continuous calibration comparator, CMOS output
* ------------------------------------------------------------------
.subckt comparator cal inp inn out vcc vdd vss

* ------------------------------------------------------------------
* enable
* ------------------------------------------------------------------
xmip  calb cal  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin  calb cal  vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmen  hg   cal  vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrhg  vcc  hg   vss  rppd w=0.5u l=380u          $ 200 kohm, draws current only in CAL
xmhd  vsw  hg   vcc  vcc  sg13_hv_pmos w=10u  l=0.45u ng=2 as=2.7p ad=1.9p ps=16u pd=10.8u
xmvo  vsw  calb vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbo  nb   calb vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmyo  y    calb vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------
* bias
* ------------------------------------------------------------------
xrb   vsw  nb   vss  rppd w=0.5u l=330u          $ 170 kohm, 10 uA
xmb   nb   nb   vss  vss  sg13_hv_nmos w=10u l=1u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u

* ------------------------------------------------------------------
* input stage
* ------------------------------------------------------------------
* The inputs sit 0.2 V under VCC, above any hv PMOS source. The kit gives every
* HBT 10 % of emitter-area mismatch whatever its size (2.6 mV of V_BE), so an
* HBT pair would need about 40 devices a side for 0.5 mV. An hv NMOS pair of
* 400 um2 a side gives 0.5 mV.
xm1   an   inp  s1   vss  sg13_hv_nmos w=100u l=4u ng=10 as=17p ad=17p ps=111u pd=111u
xm2   ap   inn  s1   vss  sg13_hv_nmos w=100u l=4u ng=10 as=17p ad=17p ps=111u pd=111u
xrl1  vsw  an   vss  rppd w=2u l=230u            $ 30 kohm, 0.3 V at 10 uA
xrl2  vsw  ap   vss  rppd w=2u l=230u
xmt1  s1   nb   vss  vss  sg13_hv_nmos w=10u l=1u ng=2 m=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u

* second stage
xm3   bp   an   s2   vss  sg13_hv_nmos w=40u l=4u ng=4 as=7p ad=7p ps=46u pd=46u
xm4   bn   ap   s2   vss  sg13_hv_nmos w=40u l=4u ng=4 as=7p ad=7p ps=46u pd=46u
xrl3  vsw  bp   vss  rppd w=2u l=230u
xrl4  vsw  bn   vss  rppd w=2u l=230u
xmt2  s2   nb   vss  vss  sg13_hv_nmos w=10u l=1u ng=2 m=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u

* level shift
* Followers move the pair down one V_GS, so the third pair keeps its V_DS
* under the PMOS mirror.
xmfp  vsw  bp   fp   vss  sg13_hv_nmos w=10u l=1u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u
xmfn  vsw  bn   fn   vss  sg13_hv_nmos w=10u l=1u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u
xmkp  fp   nb   vss  vss  sg13_hv_nmos w=10u l=1u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u
xmkn  fn   nb   vss  vss  sg13_hv_nmos w=10u l=1u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u

* third stage, to one side
xm5   o3   fp   s3   vss  sg13_hv_nmos w=10u l=1u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u
xm6   o3d  fn   s3   vss  sg13_hv_nmos w=10u l=1u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u
xmp6  o3d  o3d  vsw  vsw  sg13_hv_pmos w=10u l=1u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u
xmp5  o3   o3d  vsw  vsw  sg13_hv_pmos w=10u l=1u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u
xmt3  s3   nb   vss  vss  sg13_hv_nmos w=10u l=1u ng=2 m=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u

* output stage, 0 to VCC
xmp7  y    o3   vsw  vsw  sg13_hv_pmos w=10u l=1u ng=2 m=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u
xmk7  y    nb   vss  vss  sg13_hv_nmos w=10u l=1u ng=2 m=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u

* ------------------------------------------------------------------
* level down to VDD
* ------------------------------------------------------------------
xmzp  z    y    vdd  vdd  sg13_hv_pmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmzn  z    y    vss  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmop  out  z    vdd  vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmon  out  z    vss  vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load
cwan  an   vss  5f
cwap  ap   vss  5f
cwy   y    vss  5f
cwout out  vss  5f
.ends
