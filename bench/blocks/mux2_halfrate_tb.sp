mux2_halfrate_tb half-rate mux at 5 GHz with PRBS7 data into the predriver input
* ------------------------------------------------------------------
* mux2_halfrate_tb.sp  Half-rate mux at 5 GHz
* ------------------------------------------------------------------
.include ../../ip/cml_latch.sp
.include ../../ip/mux2_halfrate.sp
.option warn=1
.param skew=0

* predriver input stage, degenerated pair at 2 mA
.subckt predriver_input ip in vcc vss vbn
xr1  vcc  o1   vss  rppd w=2u l=1.0u
xr2  vcc  o2   vss  rppd w=2u l=1.0u
xq1  o1   ip   e1   vss  npn13G2 Nx=2
xq2  o2   in   e2   vss  npn13G2 Nx=2
xre1 e1   t    vss  rppd w=2u l=0.5u
xre2 e2   t    vss  rppd w=2u l=0.5u
xm1  t    vbn  vss vss  sg13_hv_nmos w=10u l=1u ng=2 m=20 ad=1.9p as=3.4p pd=10.8u ps=21.4u
cw1  ip   vss  10f
cw2  in   vss  10f
.ends predriver_input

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

* 5 GHz clock, 50 ohm, 30 ps edges, rising crossings at 15 ps + k x 200 ps
vckp  sckp vcc  pulse(-0.3 0 0 30p 30p 70p 200p)
vckn  sckn vcc  pulse(0 -0.3 0 30p 30p 70p 200p)
rckp  sckp ckp  50
rckn  sckn ckn  50

* data, a the even and b the odd bits of PRBS7 from its bit 31, 50 ohm,
* 30 ps edges, moving at the falling clock crossings
vdap  sap  vcc  pwl(0p 0 300p 0 330p -0.3 500p -0.3 530p 0 700p 0 730p -0.3 900p -0.3
+              930p 0 1300p 0 1330p -0.3 1500p -0.3 1530p 0 2300p 0 2330p -0.3
+              2500p -0.3 2530p 0 2900p 0 2930p -0.3 3500p -0.3 3530p 0 3900p 0
+              3930p -0.3 4100p -0.3 4130p 0 4300p 0 4330p -0.3 4700p -0.3
+              4730p 0 4900p 0 4930p -0.3 5100p -0.3 5130p 0 5700p 0 5730p -0.3
+              5900p -0.3 5930p 0 6500p 0 6530p -0.3 6900p -0.3 6930p 0 7300p 0
+              7330p -0.3 7700p -0.3 7730p 0 7900p 0 7930p -0.3 8100p -0.3
+              8130p 0 8300p 0 8330p -0.3 8500p -0.3 8530p 0 8700p 0 8730p -0.3
+              8900p -0.3 8930p 0) td={skew}
vdan  san  vcc  pwl(0p -0.3 300p -0.3 330p 0 500p 0 530p -0.3 700p -0.3 730p 0 900p 0
+              930p -0.3 1300p -0.3 1330p 0 1500p 0 1530p -0.3 2300p -0.3 2330p 0
+              2500p 0 2530p -0.3 2900p -0.3 2930p 0 3500p 0 3530p -0.3
+              3900p -0.3 3930p 0 4100p 0 4130p -0.3 4300p -0.3 4330p 0 4700p 0
+              4730p -0.3 4900p -0.3 4930p 0 5100p 0 5130p -0.3 5700p -0.3
+              5730p 0 5900p 0 5930p -0.3 6500p -0.3 6530p 0 6900p 0 6930p -0.3
+              7300p -0.3 7330p 0 7700p 0 7730p -0.3 7900p -0.3 7930p 0 8100p 0
+              8130p -0.3 8300p -0.3 8330p 0 8500p 0 8530p -0.3 8700p -0.3
+              8730p 0 8900p 0 8930p -0.3) td={skew}
vdbp  sbp  vcc  pwl(0p 0 300p 0 330p -0.3 1100p -0.3 1130p 0 1300p 0 1330p -0.3
+              1500p -0.3 1530p 0 1700p 0 1730p -0.3 2300p -0.3 2330p 0 3100p 0
+              3130p -0.3 3500p -0.3 3530p 0 3700p 0 3730p -0.3 4300p -0.3
+              4330p 0 4500p 0 4530p -0.3 4700p -0.3 4730p 0 5100p 0 5130p -0.3
+              5500p -0.3 5530p 0 6100p 0 6130p -0.3 6300p -0.3 6330p 0 6500p 0
+              6530p -0.3 6700p -0.3 6730p 0 6900p 0 6930p -0.3 7300p -0.3
+              7330p 0 8300p 0 8330p -0.3 8500p -0.3 8530p 0 8700p 0 8730p -0.3) td={skew}
vdbn  sbn  vcc  pwl(0p -0.3 300p -0.3 330p 0 1100p 0 1130p -0.3 1300p -0.3 1330p 0
+              1500p 0 1530p -0.3 1700p -0.3 1730p 0 2300p 0 2330p -0.3
+              3100p -0.3 3130p 0 3500p 0 3530p -0.3 3700p -0.3 3730p 0 4300p 0
+              4330p -0.3 4500p -0.3 4530p 0 4700p 0 4730p -0.3 5100p -0.3
+              5130p 0 5500p 0 5530p -0.3 6100p -0.3 6130p 0 6300p 0 6330p -0.3
+              6500p -0.3 6530p 0 6700p 0 6730p -0.3 6900p -0.3 6930p 0 7300p 0
+              7330p -0.3 8300p -0.3 8330p 0 8500p 0 8530p -0.3 8700p -0.3
+              8730p 0) td={skew}
rdap  sap  ap   50
rdan  san  an   50
rdbp  sbp  bp   50
rdbn  sbn  bn   50

* block under test
xdut  ap an bp bn ckp ckn qp qn vccd 0 vbn mux2_halfrate

* load
xload qp qn vcc 0 vbn predriver_input

* ------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------
.control
let period = 200p
let ui     = period/2
let edge0  = 15p
let first  = 10
let cycles = 46
let brief  = 15
let start  = edge0+first*period+ui
let nbits  = 2*(cycles-first-1)
let nshort = 2*(brief-first-1)
let m0     = 2*first
let bestphase = 0
let current   = 0
let setupt    = ui
let holdt     = ui
compose prbs values 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0

* full pattern at zero skew
tran 0.5p 9.2n 0 1p uic
meas tran idut avg i(vdut) from=2n to=9.2n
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
foreach sk 70p 80p 90p 95p 100p 105p -70p -80p -90p -95p -100p -105p
  alterparam skew=$sk
  reset
  tran 0.5p 3n 0 1p uic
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
