ser2_1g25_tb ser2 at 1.25 GHz with PRBS7 data into a 4:2 stage
* ------------------------------------------------------------------
* ser2_1g25_tb.sp  8:4 serializer at 1.25 GHz
* ------------------------------------------------------------------
.include ../../ip/cml_latch.sp
.include ../../ip/ser2.sp
.option warn=1
.param skew=0

* supplies and bias
* The operating point of this bench does not converge reliably, so the
* supplies ramp up in 200 ps and every run starts from zero (uic). The bias
* reference is a hundred units at 10 mA and vbn starts near its value, so
* the tails settle within 1 ns.
* The block under test has its own supply source, so i(vdut) is its current.
vcc   vcc  0    pwl(0 0 200p {vcc})
vdut  vccd 0    pwl(0 0 200p {vcc})
ibias vcc  vbn  10m
xmb   vbn  vbn  0  0  sg13_hv_nmos w=10u l=1u ng=2 m=100 ad=1.9p as=3.4p pd=10.8u ps=21.4u
.ic   v(vbn)=1.05

* 1.25 GHz clock, 50 ohm, 30 ps edges, rising crossings at 15 ps + k x 800 ps
vckp  sckp vcc  pulse(-0.3 0 0 30p 30p 370p 800p)
vckn  sckn vcc  pulse(0 -0.3 0 30p 30p 370p 800p)
rckp  sckp ckp  50
rckn  sckn ckn  50

* 2.5 GHz clock of the load
vclp  sclp vcc  pulse(-0.3 0 0 30p 30p 170p 400p)
vcln  scln vcc  pulse(0 -0.3 0 30p 30p 170p 400p)
rclp  sclp clp  50
rcln  scln cln  50

* data, a the even and b the odd bits of PRBS7 from its bit 31, 50 ohm,
* 40 ps edges, moving at the falling clock crossings
vdap  sap  vcc  pwl(0p 0 1195p 0 1235p -0.3 1995p -0.3 2035p 0 2795p 0 2835p -0.3
+              3595p -0.3 3635p 0 5195p 0 5235p -0.3 5995p -0.3 6035p 0 9195p 0
+              9235p -0.3 9995p -0.3 10035p 0 11595p 0 11635p -0.3 13995p -0.3
+              14035p 0 15595p 0 15635p -0.3 16395p -0.3 16435p 0 17195p 0
+              17235p -0.3 18795p -0.3 18835p 0 19595p 0 19635p -0.3 20395p -0.3
+              20435p 0 22795p 0 22835p -0.3) td={skew}
vdan  san  vcc  pwl(0p -0.3 1195p -0.3 1235p 0 1995p 0 2035p -0.3 2795p -0.3 2835p 0
+              3595p 0 3635p -0.3 5195p -0.3 5235p 0 5995p 0 6035p -0.3
+              9195p -0.3 9235p 0 9995p 0 10035p -0.3 11595p -0.3 11635p 0
+              13995p 0 14035p -0.3 15595p -0.3 15635p 0 16395p 0 16435p -0.3
+              17195p -0.3 17235p 0 18795p 0 18835p -0.3 19595p -0.3 19635p 0
+              20395p 0 20435p -0.3 22795p -0.3 22835p 0) td={skew}
vdbp  sbp  vcc  pwl(0p 0 1195p 0 1235p -0.3 4395p -0.3 4435p 0 5195p 0 5235p -0.3
+              5995p -0.3 6035p 0 6795p 0 6835p -0.3 9195p -0.3 9235p 0 12395p 0
+              12435p -0.3 13995p -0.3 14035p 0 14795p 0 14835p -0.3 17195p -0.3
+              17235p 0 17995p 0 18035p -0.3 18795p -0.3 18835p 0 20395p 0
+              20435p -0.3 21995p -0.3 22035p 0) td={skew}
vdbn  sbn  vcc  pwl(0p -0.3 1195p -0.3 1235p 0 4395p 0 4435p -0.3 5195p -0.3 5235p 0
+              5995p 0 6035p -0.3 6795p -0.3 6835p 0 9195p 0 9235p -0.3
+              12395p -0.3 12435p 0 13995p 0 14035p -0.3 14795p -0.3 14835p 0
+              17195p 0 17235p -0.3 17995p -0.3 18035p 0 18795p 0 18835p -0.3
+              20395p -0.3 20435p 0 21995p 0 22035p -0.3) td={skew}
rdap  sap  ap   50
rdan  san  an   50
rdbp  sbp  bp   50
rdbn  sbn  bn   50

* block under test
xdut  ap an bp bn ckp ckn qp qn vccd 0 vbn ser2 units=2

* load, the a input of a 4:2 stage with its b input held
xrbr  vcc  bref 0  rppd w=1u l=11.4u
xmbr  bref vbn  0  0  sg13_hv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xload qp qn vcc bref clp cln lp ln vcc 0 vbn ser2 units=3
cwqp  qp 0 10f
cwqn  qn 0 10f

* ------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------
.control
let period = 800p
let ui     = period/2
let edge0  = 15p
let first  = 4
let cycles = 30
let brief  = 9
let start  = edge0+first*period+ui
let nbits  = 2*(cycles-first-1)
let nshort = 2*(brief-first-1)
let m0     = 2*first
let bestphase = 0
let current   = 0
let setupt    = ui
let holdt     = ui
compose prbs values 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1

* full pattern at zero skew
tran 1p 24n 0 2p uic
meas tran idut avg i(vdut) from=3.2n to=24n
let const.current = -1000*idut
linearize v(qp) v(qn)
let out   = v(qp)-v(qn)
let dt    = time[1]-time[0]

* eye over the sampling phase
let best  = -1
let bestphase = 0
let width = 0
let phase = 0
if length(time) < 100
  let phase = ui
end
while phase < ui
  let top    = 1
  let bottom = -1
  let m = 0
  while m < nbits
    let v = out[floor((start+m*ui+phase)/dt+0.5)]
    if prbs[m0+m] > 0.5
      if v < top
        let top = v
      end
    else
      if v > bottom
        let bottom = v
      end
    end
    let m = m+1
  end
  if top-bottom > 0
    let width = width+2p
  end
  if top-bottom > best
    let best = top-bottom
    let bestphase = phase
  end
  let phase = phase+2p
end
let const.bestphase = bestphase

* bit order at the best phase
* Bits are counted as right only when read, so a run without data fails.
let right = 0
let m = 0
while m < nbits
  if length(time) > 100
    let v = out[floor((start+m*ui+bestphase)/dt+0.5)]
    if abs((v > 0)-prbs[m0+m]) < 0.5
      let right = right+1
    end
  end
  let m = m+1
end
let errors = nbits-right

* output crossings after the clock edge that starts each bit
let crossmin = ui
let crossmax = 0
let m = 1
while m < nbits
  if abs(prbs[m0+m]-prbs[m0+m-1]) > 0.5
    let edge = start+m*ui
    let sign = 2*prbs[m0+m]-1
    let i = floor(edge/dt)
    let last = i+floor(ui/dt)
    while out[i]*sign < 0
      let i = i+1
      if i > last
        break
      end
    end
    let cross = time[i-1]+dt*out[i-1]/(out[i-1]-out[i])-edge
    if cross < crossmin
      let crossmin = cross
    end
    if cross > crossmax
      let crossmax = cross
    end
  end
  let m = m+1
end

let eye_height_mv = best*1000
let eye_width_ps  = width*1e12
let eye_phase_ps  = bestphase*1e12
let cross_min_ps  = crossmin*1e12
let cross_max_ps  = crossmax*1e12
let bits_checked  = nbits
let current_ma    = current
print eye_height_mv eye_width_ps eye_phase_ps cross_min_ps cross_max_ps
print bits_checked errors current_ma

* input window, data moved towards the capturing edge
* A skew s puts the data edges at s - period/2 from the capturing clock edge.
foreach sk 340p 370p 385p 400p 415p -340p -370p -385p -400p -415p
  alterparam skew=$sk
  reset
  tran 1p 7.2n 0 2p uic
  linearize v(qp) v(qn)
  let out = v(qp)-v(qn)
  let dt  = time[1]-time[0]
  let right = 0
  let m = 0
  while m < nshort
    if length(time) > 100
      let v = out[floor((start+m*ui+bestphase)/dt+0.5)]
      if abs((v > 0)-prbs[m0+m]) < 0.5
        let right = right+1
      end
    end
    let m = m+1
  end
  let fails = nshort-right
  let shift = $sk
  if fails = 0
    if shift > 0
      if ui-shift < setupt
        let const.setupt = ui-shift
      end
    else
      if ui+shift < holdt
        let const.holdt = ui+shift
      end
    end
  end
  echo "skew $sk fails $&fails"
end
let setup_ps = setupt*1e12
let hold_ps  = holdt*1e12
print setup_ps hold_ps
.endc
.end
