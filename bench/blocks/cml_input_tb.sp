cml_input_tb input capacitance of the CML divider, ser2 and half-rate mux
* ------------------------------------------------------------------
* cml_input_tb.sp  Input capacitance of the CML blocks
* ------------------------------------------------------------------
.include ../../ip/cml_latch.sp
.include ../../ip/cml_divider.sp
.include ../../ip/ser2.sp
.include ../../ip/mux2_halfrate.sp

* supplies and bias
vcc   vcc  0    {vcc}
ibias vcc  vbn  100u
xmb   vbn  vbn  0  0  sg13_hv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u

* static levels, high input driven with ac
vhigh hi   vcc  0
vlow  lo   vcc  -0.3
vdiv  dck  vcc  0 ac 1
vrst  drs  vcc  -0.3 ac 1
vs2d  s2d  vcc  0 ac 1
vs2c  s2c  vcc  0 ac 1
vs3d  s3d  vcc  0 ac 1
vs3c  s3c  vcc  0 ac 1
vmxd  mxd  vcc  0 ac 1
vmxc  mxc  vcc  0 ac 1

* blocks, each driven at one input
xdiv  dck  lo   lo   hi   dq   dqn  vcc 0 vbn  cml_divider
xdvr  hi   lo   drs  hi   rq   rqn  vcc 0 vbn  cml_divider
xs2d  s2d  lo   hi   lo   hi   lo   s2q  s2qn vcc 0 vbn ser2 units=2
xs2c  hi   lo   hi   lo   s2c  lo   s2r  s2rn vcc 0 vbn ser2 units=2
xs3d  s3d  lo   hi   lo   hi   lo   s3q  s3qn vcc 0 vbn ser2 units=3
xs3c  hi   lo   hi   lo   s3c  lo   s3r  s3rn vcc 0 vbn ser2 units=3
xmxd  mxd  lo   hi   lo   hi   lo   mq   mqn  vcc 0 vbn mux2_halfrate
xmxc  hi   lo   hi   lo   mxc  lo   mr   mrn  vcc 0 vbn mux2_halfrate

* ------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------
.control
ac lin 3 1g 5g
let w = 2*pi*frequency
let divider_clock_ff  = real(imag(i(vdiv))/w*-1e15)
let divider_reset_ff  = real(imag(i(vrst))/w*-1e15)
let ser2_2_data_ff    = real(imag(i(vs2d))/w*-1e15)
let ser2_2_clock_ff   = real(imag(i(vs2c))/w*-1e15)
let ser2_3_data_ff    = real(imag(i(vs3d))/w*-1e15)
let ser2_3_clock_ff   = real(imag(i(vs3c))/w*-1e15)
let mux2_data_ff      = real(imag(i(vmxd))/w*-1e15)
let mux2_clock_ff     = real(imag(i(vmxc))/w*-1e15)
print frequency divider_clock_ff divider_reset_ff
print frequency ser2_2_data_ff ser2_2_clock_ff ser2_3_data_ff
print frequency ser2_3_clock_ff mux2_data_ff mux2_clock_ff
.endc
.end
