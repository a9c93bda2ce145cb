ser2_2g5_tb ser2 at 2.5 GHz with PRBS7 data into the half-rate mux
* ------------------------------------------------------------------
* ser2_2g5_tb.sp  4:2 serializer at 2.5 GHz
* ------------------------------------------------------------------
.include ../../ip/cml_latch.sp
.include ../../ip/ser2.sp
.include ../../ip/mux2_halfrate.sp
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

* 2.5 GHz clock, 50 ohm, 30 ps edges, rising crossings at 15 ps + k x 400 ps
vckp  sckp vcc  pulse(-0.3 0 0 30p 30p 170p 400p)
vckn  sckn vcc  pulse(0 -0.3 0 30p 30p 170p 400p)
rckp  sckp ckp  50
rckn  sckn ckn  50

* 5 GHz clock of the load
vclp  sclp vcc  pulse(-0.3 0 0 30p 30p 70p 200p)
vcln  scln vcc  pulse(0 -0.3 0 30p 30p 70p 200p)
rclp  sclp clp  50
rcln  scln cln  50

* data, a the even and b the odd bits of PRBS7 from its bit 31, 50 ohm,
* 30 ps edges, moving at the falling clock crossings
vdap  sap  vcc  pwl(0p 0 600p 0 630p -0.3 1000p -0.3 1030p 0 1400p 0 1430p -0.3
+              1800p -0.3 1830p 0 2600p 0 2630p -0.3 3000p -0.3 3030p 0 4600p 0
+              4630p -0.3 5000p -0.3 5030p 0 5800p 0 5830p -0.3 7000p -0.3
+              7030p 0 7800p 0 7830p -0.3 8200p -0.3 8230p 0 8600p 0 8630p -0.3
+              9400p -0.3 9430p 0 9800p 0 9830p -0.3 10200p -0.3 10230p 0
+              11400p 0 11430p -0.3 11800p -0.3 11830p 0 13000p 0 13030p -0.3
+              13800p -0.3 13830p 0) td={skew}
vdan  san  vcc  pwl(0p -0.3 600p -0.3 630p 0 1000p 0 1030p -0.3 1400p -0.3 1430p 0
+              1800p 0 1830p -0.3 2600p -0.3 2630p 0 3000p 0 3030p -0.3
+              4600p -0.3 4630p 0 5000p 0 5030p -0.3 5800p -0.3 5830p 0 7000p 0
+              7030p -0.3 7800p -0.3 7830p 0 8200p 0 8230p -0.3 8600p -0.3
+              8630p 0 9400p 0 9430p -0.3 9800p -0.3 9830p 0 10200p 0 10230p -0.3
+              11400p -0.3 11430p 0 11800p 0 11830p -0.3 13000p -0.3 13030p 0
+              13800p 0 13830p -0.3) td={skew}
vdbp  sbp  vcc  pwl(0p 0 600p 0 630p -0.3 2200p -0.3 2230p 0 2600p 0 2630p -0.3
+              3000p -0.3 3030p 0 3400p 0 3430p -0.3 4600p -0.3 4630p 0 6200p 0
+              6230p -0.3 7000p -0.3 7030p 0 7400p 0 7430p -0.3 8600p -0.3
+              8630p 0 9000p 0 9030p -0.3 9400p -0.3 9430p 0 10200p 0 10230p -0.3
+              11000p -0.3 11030p 0 12200p 0 12230p -0.3 12600p -0.3 12630p 0
+              13000p 0 13030p -0.3 13400p -0.3 13430p 0 13800p 0 13830p -0.3) td={skew}
vdbn  sbn  vcc  pwl(0p -0.3 600p -0.3 630p 0 2200p 0 2230p -0.3 2600p -0.3 2630p 0
+              3000p 0 3030p -0.3 3400p -0.3 3430p 0 4600p 0 4630p -0.3
+              6200p -0.3 6230p 0 7000p 0 7030p -0.3 7400p -0.3 7430p 0 8600p 0
+              8630p -0.3 9000p -0.3 9030p 0 9400p 0 9430p -0.3 10200p -0.3
+              10230p 0 11000p 0 11030p -0.3 12200p -0.3 12230p 0 12600p 0
+              12630p -0.3 13000p -0.3 13030p 0 13400p 0 13430p -0.3 13800p -0.3
+              13830p 0) td={skew}
rdap  sap  ap   50
rdan  san  an   50
rdbp  sbp  bp   50
rdbn  sbn  bn   50

* block under test
xdut  ap an bp bn ckp ckn qp qn vccd 0 vbn ser2 units=3

* load, the a input of the half-rate mux with its b input held
xrbr  vcc  bref 0  rppd w=1u l=11.4u
xmbr  bref vbn  0  0  sg13_hv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xload qp qn vcc bref clp cln lp ln vcc 0 vbn mux2_halfrate
cwqp  qp 0 10f
cwqn  qn 0 10f

* ------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------
.control
let period = 400p
let ui     = period/2
let edge0  = 15p
let first  = 4
let cycles = 36
let brief  = 9
let start  = edge0+first*period+ui
let nbits  = 2*(cycles-first-1)
let nshort = 2*(brief-first-1)
let m0     = 2*first
let bestphase = 0
let current   = 0
let setupt    = ui
let holdt     = ui
compose prbs values 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0

* full pattern at zero skew
tran 1p 14.4n 0 1p uic
meas tran idut avg i(vdut) from=1.6n to=14.4n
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
foreach sk 160p 180p 190p 200p 210p -160p -180p -190p -200p -210p
  alterparam skew=$sk
  reset
  tran 1p 3.6n 0 1p uic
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
